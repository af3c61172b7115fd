fosgami supply current with every output loaded
.include cells/fosgami.spice
.include benches/harness.spice
.param code=16
.param lp=0
.param tpower=1u

* powered from zero with pd high, as the die is, so the first operating point is all zeros
Vdd vdd 0 PWL(0 0 {tpower} {vdd})
Vio vio 0 PWL(0 0 {tpower} {vdd})
Vload vload 0 PWL(0 0 {tpower} {vdd})
Vpd pdin 0 PWL(0 0 {tpower} {vdd} 2u {vdd} 2.01u 0)
Blp lpin 0 v={lp}*v(vio)
Xtb vdd vio vload pdin lpin bias_ok tg td fosgami_loaded code={code}

.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16
.control
tran 10n 30u 0 200n
meas tran ivdd avg i(vdd) from=25u to=30u
let ivdd_ua = -1e6*ivdd
echo "ivdd_ua = $&ivdd_ua"
.endc
.end
