fosgami start-up on a supply ramp with power-down held low
.include cells/fosgami.spice
.include benches/harness.spice
.param code=16
.param lp=0
.param tramp=1u

* the pins ramp with the supply, so pd stays low throughout
Vdd vdd 0 PWL(0 0 {tramp} {vdd})
Vio vio 0 PWL(0 0 {tramp} {vdd})
Vload vload 0 PWL(0 0 {tramp} {vdd})
Vpd pdin 0 0
Blp lpin 0 v={lp}*v(vio)
Xtb vdd vio vload pdin lpin bias_ok tg td fosgami_loaded code={code}
Vtramp ramp 0 {tramp}
Rtramp ramp 0 1meg

* breakpoints every 200th of a ramp shorter than 10 us hold its steps short while the 30 us
* after it is stepped at 50 ns. no width is zero, because ngspice reads a zero width as the default.
Vpace pace 0 PULSE(0 1 0 {tramp/200} {tramp/200} {tramp/200} {tramp/50} {tramp < 10u ? 50 : 1})
Rpace pace 0 1meg

.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16
.control
op
let tramp = v(ramp)
let tend = tramp + 30u
* a ramp is stepped at most 1/200 of its time and 500 ns, a short one through vpace; the core's start and the flag's edge set their own steps
let tmax = tramp/200
if tmax > 500n
  let tmax = 500n
end
if tmax < 50n
  let tmax = 50n
end
let tfrom = tend - 2u
set tstop = $&tend
set tfrom = $&tfrom
set tstep = $&tmax
tran 10n $tstop 0 $tstep

* smallest output at the end
let imin = 1
foreach out vsrc0 vsrc1 vsrc2 vsrc3 vsnk0 vsnk1
  meas tran fin avg i(v.xtb.$out) from=$tfrom to=$tstop
  if fin < imin
    let imin = fin
  end
end
let iout_min_ua = 1e6*imin
meas tran vok find v(bias_ok) at=$tstop
echo "iout_min_ua = $&iout_min_ua"
echo "flag_v = $&vok"
.endc
.end
