fosgami range changes while running, lp toggled three times after wake-up
.include cells/fosgami.spice
.include benches/harness.spice
.param code=16
.param lp=0
.param tpower=1u

* powered from zero with pd high, as the die is, so the first operating point is all zeros
* lp starts at {lp} and changes at 20, 40 and 60 us
Vdd vdd 0 PWL(0 0 {tpower} {vdd})
Vio vio 0 PWL(0 0 {tpower} {vdd})
Vload vload 0 PWL(0 0 {tpower} {vdd})
Vpd pdin 0 PWL(0 0 {tpower} {vdd} 2u {vdd} 2.01u 0)
Vtoggle toggle 0 PWL(0 0 20u 0 20.01u 1 40u 1 40.01u 0 60u 0 60.01u 1)
Blp lpin 0 v=v(vio)*abs({lp}-v(toggle))
Xtb vdd vio vload pdin lpin bias_ok tg td fosgami_loaded code={code}

.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16
.control
* at most 20 ns a step between events; each edge sets its own smaller steps. at 50 ns, whose
* smallest step is 1e-11 of that, slow devices with low passives at -40 c and 2.7 v stopped with
* 'timestep too small' where pd is released
tran 2n 80u 0 20n
let points = length(v(vdd))
let last = points - 1
let before = points - 2
let vmid = v(vdd)[$&last]/2

* flag rises after the first change, one per edge
let high = v(bias_ok) gt vmid
let now = high[1,$&last]
let earlier = high[0,$&before]
let later = time[1,$&last] gt 19u
let rises = floor(mean(((now - earlier) gt 0.5)*later)*(points - 1) + 0.5)
echo "rises = $&rises"

* each event is looked for in its own window. a measure that finds nothing keeps its
* old value, so every one starts at -1 and counts as missing while it stays negative.
let missing = 0
let twake = -1
meas tran twake when v(bias_ok)=$&vmid rise=1 from=2u to=19u
if twake < 0
  let missing = missing + 1
end

* lp edges at the macro pin, each window ending at the next edge
let tedge1 = -1
let tedge2 = -1
let tedge3 = -1
meas tran tedge1 when v(xtb.lp)=$&vmid cross=1 from=19u to=21u
meas tran tedge2 when v(xtb.lp)=$&vmid cross=1 from=39u to=41u
meas tran tedge3 when v(xtb.lp)=$&vmid cross=1 from=59u to=61u
let tnext1 = 40u
let tnext2 = 60u
let tnext3 = 80u

* fall, rise, error at the rise and settling after each edge, against that range's final current
let fallmax = 0
let errmax = 0
let donemax = 0
foreach edge 1 2 3
  let tstart = tedge$edge
  let tstop = tnext$edge
  let tfall = -1
  let trise = -1
  if tstart < 0
    let missing = missing + 1
  else
    meas tran tfall when v(bias_ok)=$&vmid fall=1 from=$&tstart to=$&tstop
    meas tran trise when v(bias_ok)=$&vmid rise=1 from=$&tstart to=$&tstop
  end
  if tfall < 0
    let missing = missing + 1
  end
  if trise < 0
    let missing = missing + 1
  end
  if missing < 0.5
    if tfall - tstart > fallmax
      let fallmax = tfall - tstart
    end
    let tsettle = trise
    let tfrom = tstop - 2u
    let inside = (time gt tstart)*(time lt tstop)
    foreach out vsrc0 vsrc1 vsrc2 vsrc3 vsnk0 vsnk1
      meas tran fin avg i(v.xtb.$out) from=$&tfrom to=$&tstop
      meas tran iok find i(v.xtb.$out) at=$&trise
      let err = 100*abs(iok/fin - 1)
      if err > errmax
        let errmax = err
      end
      let late = vecmax(time*inside*(abs(i(v.xtb.$out)/fin - 1) gt 0.02))
      if late > tsettle
        let tsettle = late
      end
    end
    if tsettle - tstart > donemax
      let donemax = tsettle - tstart
    end
  end
end

if missing > 0.5
  echo "range_change: $&missing flag or lp events not found, no timing figures"
else
  let fall_ns = 1e9*fallmax
  let time_us = 1e6*donemax
  let wake_us = 1e6*(twake - 2u)
  echo "error_pct = $&errmax"
  echo "fall_ns = $&fall_ns"
  echo "time_us = $&time_us"
  echo "wake_us = $&wake_us"
end
.endc
.end
