fosgami_core loop gain by double injection at vbp
.include cells/fosgami_core.spice
.param code=16

Vdd vdd 0 {vdd}
Vpd pd 0 0
Vlp lp 0 0
Vt0 trim0 0 {vdd*(code-2*floor(code/2))}
Vt1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vt4 trim4 0 {vdd*(floor(code/16)-2*floor(code/32))}

* loop opened between the pmos diode (vbp) and the m1 branch mirror gate (vbpm)
Xcore vdd 0 pd trim0 trim1 trim2 trim3 trim4 lp vbn vbnc vbp vbpm vbpc tg td sense fosgami_core
Vinj vbp vbpm dc 0 ac 1
Iinj 0 vbpm dc 0 ac 0
.nodeset v(vbn)=0.75 v(vbp)={vdd-1.3}

.control
op
let running_ua = 1e6*abs(i(vdd))
echo "running_ua = $&running_ua"
ac dec 20 1 10g
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1 10g

* middlebrook: gv from the voltage run, gi from the current run
let gv = ac1.v(vbp)/ac1.v(vbpm)
let iret = ac2.vinj#branch
let gi = iret/(iret + 1)
let loop = (gv*gi - 1)/(gv + gi - 2)
let gain_dc = real(loop[0])
let gain_peak = vecmax(mag(loop))
echo "gain_dc = $&gain_dc"
echo "gain_peak = $&gain_peak"
.endc
.end
