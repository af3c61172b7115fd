fosgami output line regulation from 2.7 to 3.6 V
.include cells/fosgami.spice
.include benches/harness.spice
.param code=16
.param vlow=2.7
.param vhigh=3.6

* every supply steps together, 2.7 V first, then 3.6 V
Vdd vdd 0 PWL(0 {vlow} 30u {vlow} 35u {vhigh})
Vio vio 0 PWL(0 {vlow} 30u {vlow} 35u {vhigh})
Vload vload 0 PWL(0 {vlow} 30u {vlow} 35u {vhigh})
Vpd pdin 0 PWL(0 {vlow} 1u {vlow} 1.01u 0)
Xtb vdd vio vload pdin bias_ok tg td fosgami_loaded code={code}

.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16
.control
tran 10n 60u 0 50n
let worst = 0
foreach out vsrc0 vsrc1 vsrc2 vsrc3 vsnk0 vsnk1
  meas tran ilow avg i(v.xtb.$out) from=26u to=30u
  meas tran ihigh avg i(v.xtb.$out) from=56u to=60u
  let reg = 100*abs(ihigh - ilow)/(0.5*(ihigh + ilow))/0.9
  if reg > worst
    let worst = reg
  end
end
echo "reg_pct_per_v = $&worst"
.endc
.end
