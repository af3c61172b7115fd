fosgami short pd and lp pulses while running, 0.5 to 20 ns at the driver inputs
.include cells/fosgami.spice
.include benches/harness.spice
.param code=16
.param lp=0
.param tpower=1u

* powered from zero with pd high, as the die is, so the first operating point is all zeros
* pd pulses of 0.5, 1, 2, 5 and 20 ns start at 14, 26, 38, 50 and 62 us, lp pulses of the
* same widths at 74, 86, 98, 110 and 122 us. each width is taken at mid-supply, with 200 ps edges.
* with lp = 1 an lp pulse is a short low.
Vdd vdd 0 PWL(0 0 {tpower} {vdd})
Vio vio 0 PWL(0 0 {tpower} {vdd})
Vload vload 0 PWL(0 0 {tpower} {vdd})
Vpd pdin 0 PWL(0 0 {tpower} {vdd} 2u {vdd} 2.01u 0
+ 13999.9n 0 14000.1n {vdd} 14000.4n {vdd} 14000.6n 0
+ 25999.9n 0 26000.1n {vdd} 26000.9n {vdd} 26001.1n 0
+ 37999.9n 0 38000.1n {vdd} 38001.9n {vdd} 38002.1n 0
+ 49999.9n 0 50000.1n {vdd} 50004.9n {vdd} 50005.1n 0
+ 61999.9n 0 62000.1n {vdd} 62019.9n {vdd} 62020.1n 0)
Vlp lpin 0 PWL(0 0 {tpower} {lp*vdd}
+ 73999.9n {lp*vdd} 74000.1n {(1-lp)*vdd} 74000.4n {(1-lp)*vdd} 74000.6n {lp*vdd}
+ 85999.9n {lp*vdd} 86000.1n {(1-lp)*vdd} 86000.9n {(1-lp)*vdd} 86001.1n {lp*vdd}
+ 97999.9n {lp*vdd} 98000.1n {(1-lp)*vdd} 98001.9n {(1-lp)*vdd} 98002.1n {lp*vdd}
+ 109999.9n {lp*vdd} 110000.1n {(1-lp)*vdd} 110004.9n {(1-lp)*vdd} 110005.1n {lp*vdd}
+ 121999.9n {lp*vdd} 122000.1n {(1-lp)*vdd} 122019.9n {(1-lp)*vdd} 122020.1n {lp*vdd})
Xtb vdd vio vload pdin lpin bias_ok tg td fosgami_loaded code={code}

.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16
.control
* at most 50 ns a step between events; each edge sets its own smaller steps
tran 2n 134u 0 50n
let points = length(v(vdd))
let last = points - 1
let before = points - 2
let vmid = v(vdd)[$&last]/2
let tfinal = time[$&last]

let tbegin1 = 14u
let tbegin2 = 26u
let tbegin3 = 38u
let tbegin4 = 50u
let tbegin5 = 62u
let tbegin6 = 74u
let tbegin7 = 86u
let tbegin8 = 98u
let tbegin9 = 110u
let tbegin10 = 122u
let width1 = 0.5n
let width2 = 1n
let width3 = 2n
let width4 = 5n
let width5 = 20n
let width6 = 0.5n
let width7 = 1n
let width8 = 2n
let width9 = 5n
let width10 = 20n

* flag edges from the vectors, because a measure that finds no edge keeps its old value
let high = v(bias_ok) gt vmid
let tnext = time[1,$&last]
let rising = (high[1,$&last] - high[0,$&before]) gt 0.5

* each pulse is judged in its own window, from its start to the next pulse, against each
* output's mean from 1 us to 0.1 us before it. time is from the end of the pulse to the
* later of the last bias_ok rise and the last instant any output is outside 2 %. error is
* the largest output error while bias_ok is high after the pulse, from its last rise, or
* over the whole window if it never fell. a window whose last 0.2 us hold bias_ok low or
* an output outside 2 % counts as missing, so a stalled core gives no figure, and so does
* a transient that stops early.
let missing = 0
let timemax = 0
let errmax = 0
foreach pulse 1 2 3 4 5 6 7 8 9 10
  let tstart = tbegin$pulse
  let tend = tstart + width$pulse
  let tstop = tstart + 12u
  let tlast = tstop - 0.2u
  let tref = tstart - 1u
  let tpre = tstart - 0.1u
  let window = (time gt tstart)*(time lt tstop)
  let ending = (time gt tlast)*(time lt tstop)

  let fell = vecmax((1 - high)*window) gt 0.5
  let trise = vecmax(tnext*rising*(tnext gt tstart)*(tnext lt tstop))
  let lowend = vecmax((1 - high)*ending) gt 0.5
  let tfrom = tstart
  let tdone = tend
  if fell
    let tfrom = trise
    let tdone = trise
  end
  let stalled = lowend

  let flagged = window*(time ge tfrom)*high
  let errpulse = 0
  foreach out vsrc0 vsrc1 vsrc2 vsrc3 vsnk0 vsnk1
    meas tran before avg i(v.xtb.$out) from=$&tref to=$&tpre
    let error = abs(i(v.xtb.$out)/before - 1)
    if vecmax(ending*(error gt 0.02)) > 0.5
      let stalled = 1
    end
    let late = vecmax(time*window*(error gt 0.02))
    if late > tdone
      let tdone = late
    end
    let worst = 100*vecmax(flagged*error)
    if worst > errpulse
      let errpulse = worst
    end
  end

  let tpulse = 1e6*(tdone - tend)
  let wpulse = 1e9*width$pulse
  if stalled
    let missing = missing + 1
    echo "glitch pulse $pulse of $&wpulse ns: bias_ok low or an output outside 2 % at the end of its window"
  else
    echo "glitch pulse $pulse of $&wpulse ns: fell $&fell, settled after $&tpulse us, error $&errpulse %"
  end
  if tdone - tend > timemax
    let timemax = tdone - tend
  end
  if errpulse > errmax
    let errmax = errpulse
  end
end

if tfinal < 133.9u
  echo "glitch: the transient ended at $&tfinal s, no figures"
else
  if missing > 0.5
    echo "glitch: $&missing pulses leave bias_ok low or an output outside 2 %, no figures"
  else
    let time_us = 1e6*timemax
    echo "time_us = $&time_us"
    echo "error_pct = $&errmax"
  end
end
.endc
.end
