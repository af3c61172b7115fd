fosgami core loop gain by double injection at vbp
.include benches/harness.spice
.param code=16
.param lp=0

Vdd vdd 0 {vdd}
Vio vio 0 {vdd}
Vload vload 0 {vdd}
Vpd pdin 0 0
Vlp lpin 0 {lp*vdd}
Xpins vio pdin lpin pd trim0 trim1 trim2 trim3 trim4 lp fosgami_pins code={code}

* the macro's blocks wired as in fosgami, with the loop opened between the
* pmos diode (vbp) and the gate of the m1 branch mirror (vbpm)
* the mode block is left out and the pin drivers feed pd and lp to the blocks, as the
* mode block passes them while running, because its one-shot latch with the timer
* around it has a mid-supply equilibrium at dc that a solve from scratch can land on
Xcore vdd 0 pd trim0 trim1 trim2 trim3 trim4 lp vbn vbnc vbp vbpm vbpc tg td sense fosgami_core
Xout vdd 0 pd vbp vbpc vbn vbnc src0 src1 src2 src3 snk0 snk1 fosgami_out
* the ready detector is held in power-down, where its gates still load vbp and
* vbpc, because its latches and its own self-biased loop often left the running
* operating point without a solution
Xready vdd 0 vdd lp vbp vbpc bias_ok sense fosgami_ready

* the kick-start's sense node is held high, as the sense copy holds it at the running
* fixed point, because the detector's re-arm switch in power-down would otherwise pull
* it low and fire the kick, and at -40 C nothing else gives it a level on the idle end
Vsense sense 0 {vdd}
Cvbp vbp 0 40f
Cvbpc vbpc 0 40f
Cvbn vbn 0 30f
Cvbnc vbnc 0 30f
Xloads vio vload bias_ok src0 src1 src2 src3 snk0 snk1 fosgami_loads

* the loop opened at vbpm, which a driver holds; vbp then lacks only the gates of
* the m1 branch mirror, some 0.1 pf against the 1.9 pf on vbp
.param drive={vdd-0.75} drive_ac=0
Vdrive drive 0 {drive} ac {drive_ac}
Rdrive drive vbpm 1m

* guesses for the first operating point, replaced by the swept solution at the fixed point
.param guess_vbn=0.75 guess_vbp={vdd-1.3} guess_vbpc={vdd-1.6} guess_vbnc=1.1
.nodeset v(vbn)={guess_vbn} v(vbp)={guess_vbp} v(vbpc)={guess_vbpc} v(vbnc)={guess_vbnc}

* a 1 Tohm shunt on every node, because without it the first operating point of the
* sweep and of the frequency response depended on the extracted netlist's node order
.option reltol=1e-4 abstol=1e-13

.control
* dc gain: the slope of vbp at the point where vbp returns vbpm, which is found
* even where that point is unstable and the closed loop would latch away from it.
* the sweep runs down from the nearly idle end, where a first step from scratch
* converged at every corner, and every later step starts from the one before
let vtop = @vdd[dc] - 0.5
let vbottom = @vdd[dc] - 2.0
set vtop = $&vtop
set vbottom = $&vbottom
dc vdrive $vtop $vbottom -1m
let error = v(vbp) - v(vbpm)
let slope = deriv(v(vbp))
let supply = -i(vdd)
meas dc vfixed when error=0 cross=1
meas dc fixed_slope find slope at=vfixed
meas dc fixed_supply find supply at=vfixed
let gain_dc = fixed_slope
let running_ua = 1e6*fixed_supply
echo "gain_dc = $&gain_dc"
echo "running_ua = $&running_ua"

* the gate lines at the fixed point become the guesses, because the extracted
* core's running operating point from scratch often had no solution
meas dc at_vbn find v(vbn) at=vfixed
meas dc at_vbp find v(vbp) at=vfixed
meas dc at_vbpc find v(vbpc) at=vfixed
meas dc at_vbnc find v(vbnc) at=vfixed
alterparam guess_vbn = $&at_vbn
alterparam guess_vbp = $&at_vbp
alterparam guess_vbpc = $&at_vbpc
alterparam guess_vbnc = $&at_vbnc
alterparam drive = $&vfixed
alterparam drive_ac = 1
reset

* frequency response at that point, the loop still open
ac dec 20 1 10g
let loop = v(vbp)/v(vbpm)
let gain_ac = real(loop[0])
let gain_peak = vecmax(mag(loop))
echo "gain_ac = $&gain_ac"
echo "gain_peak = $&gain_peak"
.endc
.end
