fosgami output ripple from a sine on vdd, every output loaded
.include cells/fosgami.spice
.include benches/harness.spice
.param code=16
.param lp=0
.param freq=100k
.param amplitude=50m
.param tpower=1u
.param tripple=20u

* powered from zero with pd high, as the die is, so the first operating point is all zeros
* the sine rides on the macro's vdd alone; vio and vload stay quiet
Vdd vdd ripple PWL(0 0 {tpower} {vdd})
Vripple ripple 0 SIN(0 {amplitude} {freq} {tripple})
Vio vio 0 PWL(0 0 {tpower} {vdd})
Vload vload 0 PWL(0 0 {tpower} {vdd})
Vpd pdin 0 PWL(0 0 {tpower} {vdd} 2u {vdd} 2.01u 0)
Blp lpin 0 v={lp}*v(vio)
Xtb vdd vio vload pdin lpin bias_ok tg td fosgami_loaded code={code}

* frequency and amplitude for the control block
Vfreq freq_value 0 {freq}
Rfreq freq_value 0 1meg
Vamplitude amplitude_value 0 {amplitude}
Ramplitude amplitude_value 0 1meg

.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16
.control
op
let freq = v(freq_value)
let swing = 2*v(amplitude_value)
set swing = $&swing

* forty periods let the slow gate rail settle before four periods are read. the wait stops
* at 240 us, seven of the rail's 35 us time constants, past which the ripple figure moves
* by less than 1e-4 of itself.
let wait = 40/freq
if wait > 240u
  let wait = 240u
end
let tfrom = 20u + wait
let tend = tfrom + 4/freq

* a 64th of a period is too coarse at 100 kHz, where it moves the ripple figure by 0.2 %
let tmax = 1/(64*freq)
if tmax > 50n
  let tmax = 50n
end
set tfrom = $&tfrom
set tend = $&tend
set tmax = $&tmax
tran 10n $tend 0 $tmax

* output ripple over its mean, per volt of supply ripple
let worst = 0
let failed = 0
foreach out vsrc0 vsrc1 vsrc2 vsrc3 vsnk0 vsnk1
  let imean = 0
  let ipp = -1
  meas tran imean avg i(v.xtb.$out) from=$tfrom to=$tend
  meas tran ipp pp i(v.xtb.$out) from=$tfrom to=$tend
  if imean <= 0 | ipp < 0
    let failed = 1
  else
    let ratio = 100*ipp/imean/$swing
    if ratio > worst
      let worst = ratio
    end
  end
end

meas tran vdd_pp pp v(vdd) from=$tfrom to=$tend
meas tran rail_pp pp v(xtb.xdut.xcore.gate_rail) from=$tfrom to=$tend
let vdd_pp_mv = 1000*vdd_pp
let rail_pp_mv = 1000*rail_pp
if failed = 0
  echo "ripple_pct_per_v = $&worst"
  echo "vdd_pp_mv = $&vdd_pp_mv"
  echo "rail_pp_mv = $&rail_pp_mv"
else
  echo "an output measure found no value"
end
.endc
.end
