fosgami replica gm at code 16 in both ranges, read as the tester reads it
.include cells/fosgami.spice
.include benches/harness.spice
.param code=16
.param tpower=1u

* powered from zero with pd high, as the die is, so the first operating point is all zeros
* lp rises at 16 us, which restarts the macro in the low-power range
Vdd vdd 0 PWL(0 0 {tpower} {vdd})
Vio vio 0 PWL(0 0 {tpower} {vdd})
Vload vload 0 PWL(0 0 {tpower} {vdd})
Vpd pdin 0 PWL(0 0 {tpower} {vdd} 2u {vdd} 2.01u 0)
Vlp lpin 0 PWL(0 0 {tpower} 0 16u 0 16.01u {vdd})
Xtb vdd vio vload pdin lpin bias_ok tg td fosgami_loaded code={code}

* tester: a force-measure unit on tg, open until it forces, and td held at 1 V
Vtg force 0 0
Rtg force tg 1e15
Vtd td 0 1

.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16
.control
* each reading: tg at zero current twice, 1 us apart, then forced 5 mV below and above
* that value for 0.5 us each, then the unit opened again
let missing = 0
foreach start 13u 29u
  delete all
  stop when time > $start
  if $start = 13u
    tran 5n 32u 0 20n
  else
    resume
  end
  let last = length(time) - 1
  let before = v(tg)[$&last]
  let first = time[$&last]
  let later = first + 1u
  delete all
  stop when time > $&later
  resume
  let last = length(time) - 1
  let vbn = v(tg)[$&last]
  let drift = abs(vbn - before)
  if drift > 20u
    echo "tg moved $&drift V in the last us before the reading at $start, not settled"
    let missing = missing + 1
  end

  let low = vbn - 5m
  let high = vbn + 5m
  alter rtg = 1
  alter vtg dc = $&low
  let later = later + 0.5u
  delete all
  stop when time > $&later
  resume
  let last = length(time) - 1
  let vlow = v(tg)[$&last]
  let ilow = -i(vtd)[$&last]
  alter vtg dc = $&high
  let later = later + 0.5u
  delete all
  stop when time > $&later
  resume
  let last = length(time) - 1
  let vhigh = v(tg)[$&last]
  let ihigh = -i(vtd)[$&last]
  alter rtg = 1e15
  alter vtg dc = 0

  let gm = (ihigh - ilow)/(vhigh - vlow)
  if $start = 13u
    set gm_low = $&gm
    set vbn_low = $&vbn
  else
    set gm_high = $&gm
    set vbn_high = $&vbn
  end
end

* the low-power reading must follow the range change at the pin
let tedge = -1
meas tran tedge when v(xtb.lp)=1 rise=1
let gm_us = 1e6*$gm_low
let lp_gm_us = 1e6*$gm_high
let ratio = $gm_high/$gm_low
let vbn_shift = $vbn_low - $vbn_high
echo "vbn at code 16: $vbn_low V with lp low, $vbn_high V with lp high"
if missing = 0
  if tedge > 15u
    echo "gm_us = $&gm_us"
    echo "lp_gm_us = $&lp_gm_us"
    echo "ratio = $&ratio"
  end
end
.endc
.end
