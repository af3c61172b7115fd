fosgami supply current with every output loaded
.include cells/fosgami.spice
.include benches/harness.spice
.param code=16

Vdd vdd 0 {vdd}
Vio vio 0 {vdd}
Vload vload 0 {vdd}
Vpd pdin 0 PWL(0 {vdd} 1u {vdd} 1.01u 0)
Xtb vdd vio vload pdin bias_ok tg td fosgami_loaded code={code}

.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16
.control
tran 10n 30u 0 50n
meas tran ivdd avg i(vdd) from=25u to=30u
let ivdd_ua = -1e6*ivdd
echo "ivdd_ua = $&ivdd_ua"
.endc
.end
