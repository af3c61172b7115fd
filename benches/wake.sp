fosgami wake-up from power-down with every output loaded
.include cells/fosgami.spice
.include benches/harness.spice
.param code=16
.param lp=0
.param trelease=2u
.param tstop=32u
.param tpower=1u

* powered from zero with pd high, as the die is, so the first operating point is all zeros
Vdd vdd 0 PWL(0 0 {tpower} {vdd})
Vio vio 0 PWL(0 0 {tpower} {vdd})
Vload vload 0 PWL(0 0 {tpower} {vdd})
Vpd pdin 0 PWL(0 0 {tpower} {vdd} {trelease} {vdd} {trelease+10n} 0)
Blp lpin 0 v={lp}*v(vio)
Xtb vdd vio vload pdin lpin bias_ok tg td fosgami_loaded code={code}

.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16
.control
tran 5n 32u 0 20n
let last = length(v(vdd)) - 1
let vmid = v(vdd)[$&last]/2
meas tran t_release when v(xtb.pd)=$&vmid fall=1
meas tran tok when v(bias_ok)=$&vmid rise=1
meas tran tcross when v(xtb.xdut.xready.cmp)=$&vmid rise=1

* worst output: error at the flag edge, and the last time outside 2 %
let errmax = 0
let tsettle = 0
let ifinal = 0
foreach out vsrc0 vsrc1 vsrc2 vsrc3 vsnk0 vsnk1
  meas tran fin avg i(v.xtb.$out) from=30u to=32u
  meas tran iok find i(v.xtb.$out) at=$&tok
  let err = 100*abs(iok/fin - 1)
  if err > errmax
    let errmax = err
  end
  let late = time*(abs(i(v.xtb.$out)/fin - 1) gt 0.02)
  let tlate = vecmax(late)
  if tlate > tsettle
    let tsettle = tlate
  end
  let ifinal = ifinal + fin/6
end

let tdone = tok
if tsettle > tok
  let tdone = tsettle
end
let t_us = 1e6*(tdone - t_release)
let ok_us = 1e6*(tok - t_release)
let settle_us = 1e6*(tsettle - t_release)
let cross_us = 1e6*(tcross - t_release)
let iout_ua = 1e6*ifinal
echo "ok_error_pct = $&errmax"
echo "t_us = $&t_us"
echo "ok_us = $&ok_us"
echo "settle_us = $&settle_us"
echo "cross_us = $&cross_us"
echo "iout_ua = $&iout_ua"
.endc
.end
