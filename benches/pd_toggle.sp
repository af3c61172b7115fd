fosgami power-down pulses of 20 ns, 200 ns and 5 us while running
.include cells/fosgami.spice
.include benches/harness.spice
.param code=16
.param lp=0
.param tpower=1u

* powered from zero with pd high, as the die is, so the first operating point is all zeros
Vdd vdd 0 PWL(0 0 {tpower} {vdd})
Vio vio 0 PWL(0 0 {tpower} {vdd})
Vload vload 0 PWL(0 0 {tpower} {vdd})
Vpd pdin 0 PWL(0 0 {tpower} {vdd} 2u {vdd} 2.01u 0
+ 20u 0 20.01u {vdd} 20.02u {vdd} 20.03u 0
+ 35u 0 35.01u {vdd} 35.2u {vdd} 35.21u 0
+ 50u 0 50.01u {vdd} 55u {vdd} 55.01u 0)
Blp lpin 0 v={lp}*v(vio)
Xtb vdd vio vload pdin lpin bias_ok tg td fosgami_loaded code={code}

.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16
.control
* at most 50 ns a step between events; each edge sets its own smaller steps
tran 2n 75u 0 50n
let points = length(v(vdd))
let last = points - 1
let before = points - 2
let vmid = v(vdd)[$&last]/2

* count the flag's rising edges, one per release
let high = v(bias_ok) gt vmid
let now = high[1,$&last]
let earlier = high[0,$&before]
let rises = floor(mean((now - earlier) gt 0.5)*(points - 1) + 0.5)

* worst output error at every rise against the final current
let errmax = 0
foreach out vsrc0 vsrc1 vsrc2 vsrc3 vsnk0 vsnk1
  meas tran fin avg i(v.xtb.$out) from=73u to=75u
  foreach edge 1 2 3 4
    if $edge <= rises
      meas tran tok when v(bias_ok)=$&vmid rise=$edge
      meas tran iok find i(v.xtb.$out) at=$&tok
      let err = 100*abs(iok/fin - 1)
      if err > errmax
        let errmax = err
      end
    end
  end
end
echo "rises = $&rises"
echo "error_pct = $&errmax"
.endc
.end
