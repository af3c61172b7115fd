fosgami output line regulation from 2.7 to 3.6 V
.include cells/fosgami.spice
.include benches/harness.spice
.param code=16
.param lp=0
.param vlow=2.7
.param vhigh=3.6
.param tpower=1u

* powered from zero with pd high, as the die is, so the first operating point is all zeros
* every supply then steps together: the corner's own supply, then 2.7 V, then 3.6 V
Vdd vdd 0 PWL(0 0 {tpower} {vdd} 25u {vdd} 27u {vlow} 45u {vlow} 47u {vhigh})
Vio vio 0 PWL(0 0 {tpower} {vdd} 25u {vdd} 27u {vlow} 45u {vlow} 47u {vhigh})
Vload vload 0 PWL(0 0 {tpower} {vdd} 25u {vdd} 27u {vlow} 45u {vlow} 47u {vhigh})

* pd is pulsed for 0.3 us after each step, which precharges the ladders' gate rail to
* the new supply, so each reading is the settled value and not the rail's 35 us tail
Vpdlevel pdlevel 0 PWL(0 1 2u 1 2.01u 0 28u 0 28.01u 1 28.3u 1 28.31u 0 48u 0 48.01u 1 48.3u 1 48.31u 0)
Bpd pdin 0 v=v(vio)*v(pdlevel)
Blp lpin 0 v={lp}*v(vio)
Xtb vdd vio vload pdin lpin bias_ok tg td fosgami_loaded code={code}

.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16
.control
tran 10n 65u 0 200n

* change from 2.7 to 3.6 V as a share of the current at the corner's supply
let worst = 0
foreach out vsrc0 vsrc1 vsrc2 vsrc3 vsnk0 vsnk1
  meas tran inominal avg i(v.xtb.$out) from=21u to=25u
  meas tran ilow avg i(v.xtb.$out) from=41u to=45u
  meas tran ihigh avg i(v.xtb.$out) from=61u to=65u
  let reg = 100*abs(ihigh - ilow)/inominal/0.9
  if reg > worst
    let worst = reg
  end
end
echo "reg_pct_per_v = $&worst"
.endc
.end
