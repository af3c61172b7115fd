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
Xmode vdd 0 pd lp pdi lpi fosgami_mode
Xcore vdd 0 pdi trim0 trim1 trim2 trim3 trim4 lpi vbn vbnc vbp vbpm vbpc tg td fosgami_core
Xout vdd 0 pdi vbp vbpc vbn vbnc src0 src1 src2 src3 snk0 snk1 fosgami_out
* the ready detector is held in power-down, where its gates still load vbp and
* vbpc, because its latches and its own self-biased loop often left the running
* operating point without a solution
Xready vdd 0 vdd lpi vbp vbpc bias_ok fosgami_ready
Cvbp vbp 0 40f
Cvbpc vbpc 0 40f
Cvbn vbn 0 30f
Cvbnc vbnc 0 30f
Xloads vio vload bias_ok src0 src1 src2 src3 snk0 snk1 fosgami_loads

* series voltage and shunt current injection at the break
Vinj vbp vclose dc 0 ac 1
Rclose vclose vbpm 1m
Iinj 0 vbpm dc 0 ac 0

* a driver that holds vbpm once the loop is opened at dc
Vdrive drive 0 {vdd-1.2}
Rdrive drive vbpm 1e12

.nodeset v(vbn)=0.75 v(vbp)={vdd-1.3}

* the extracted core's first operating point ran into nan at the default tolerances
.option reltol=1e-4 abstol=1e-13

.control
op
let running_ua = 1e6*abs(i(vdd))
echo "running_ua = $&running_ua"
let vtop = v(vdd) - 0.75
let vbottom = v(vdd) - 2.0
set vtop = $&vtop
set vbottom = $&vbottom
ac dec 20 1 10g
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1 10g

* middlebrook: gv from the voltage run, gi from the current run
let gv = ac1.v(vbp)/ac1.v(vbpm)
let iret = ac2.vinj#branch
let gi = iret/(iret + 1)
let loop = (gv*gi - 1)/(gv + gi - 2)
let gain_ac = real(loop[0])
let gain_peak = vecmax(mag(loop))
echo "gain_ac = $&gain_ac"
echo "gain_peak = $&gain_peak"

* dc gain with the loop opened and vbpm swept: the slope of vbp at the
* point where vbp returns vbpm, which is found even where that point is
* unstable and the closed loop would latch away from it
alter rclose resistance = 1e12
alter rdrive resistance = 1m
* swept down from the nearly idle end, because the first step is solved from
* scratch and the opened core found no operating point at the bottom end
dc vdrive $vtop $vbottom -1m
let error = v(vbp) - v(vbpm)
let slope = deriv(v(vbp))
meas dc vfixed when error=0 cross=1
meas dc fixed_slope find slope at=vfixed
let gain_dc = fixed_slope
echo "gain_dc = $&gain_dc"
.endc
.end
