fosgami supply current in power-down
.include cells/fosgami.spice
.include benches/harness.spice
.param code=16
.param lp=0
.param tpower=1u

* powered from zero with pd high, as the die is, so the first operating point is all zeros
Vdd vdd 0 PWL(0 0 {tpower} {vdd})
Vio vio 0 PWL(0 0 {tpower} {vdd})
Vload vload 0 PWL(0 0 {tpower} {vdd})
Vpd pdin 0 PWL(0 0 {tpower} {vdd})
Blp lpin 0 v={lp}*v(vio)
Xtb vdd vio vload pdin lpin bias_ok tg td fosgami_loaded code={code}

* taken from a transient, because a failed operating point would pass unseen
.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16
.control
tran 10n 20u 0 100n

* an aborted transient still leaves a measure, so the figure is printed only when it ran to the end
let points = length(time)
let last = points - 1
let reached = time[$&last]
if reached < 19.99u
  echo "pd: the transient stopped at $&reached s"
else
  meas tran ivdd avg i(vdd) from=15u to=20u
  let ivdd_na = -1e9*ivdd
  echo "ivdd_na = $&ivdd_na"
end
.endc
.end
