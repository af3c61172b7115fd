* pin drivers, next-stage loads and the loaded macro shared by the fosgami testbenches

.subckt fosgami_pin_driver vio vss in out
XMN1 mid in vss vss sg13_hv_nmos w=2u l=0.45u as=1.36p ad=1.36p ps=5.36u pd=5.36u
XMP1 mid in vio vio sg13_hv_pmos w=4u l=0.45u as=2.72p ad=2.72p ps=9.36u pd=9.36u
XMN2 out mid vss vss sg13_hv_nmos w=2u l=0.45u as=1.36p ad=1.36p ps=5.36u pd=5.36u
XMP2 out mid vio vio sg13_hv_pmos w=4u l=0.45u as=2.72p ad=2.72p ps=9.36u pd=9.36u
Cwire out vss 20f
.ends fosgami_pin_driver

* a source output feeds a diode nmos unit with 1 pf of mim
.subckt fosgami_source_load node vss
XMN node node vss vss sg13_hv_nmos w=13.5u l=2u ng=2 as=4.59p ad=2.565p ps=28.36u pd=14.26u
XC node vss cap_cmim w=25.8u l=25.8u
.ends fosgami_source_load

* a sink output pulls from a diode pmos on the load supply with 1 pf of mim
.subckt fosgami_sink_load node vload vss
XMP node node vload vload sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XC node vss cap_cmim w=25.8u l=25.8u
.ends fosgami_sink_load

* the gate of a next-stage inverter on bias_ok
.subckt fosgami_flag_load node vio vss
XMN out node vss vss sg13_hv_nmos w=1u l=0.45u as=0.68p ad=0.68p ps=3.36u pd=3.36u
XMP out node vio vio sg13_hv_pmos w=2u l=0.45u as=1.36p ad=1.36p ps=5.36u pd=5.36u
Cwire node vss 30f
.ends fosgami_flag_load

* pd, lp and the trim pins driven from the io supply
* the trim bits follow the io supply, so a supply ramp keeps the code
.subckt fosgami_pins vio pdin lpin pd trim0 trim1 trim2 trim3 trim4 lp code=16
Bbit0 in0 0 v=v(vio)*({code}-2*floor({code}/2))
Bbit1 in1 0 v=v(vio)*(floor({code}/2)-2*floor({code}/4))
Bbit2 in2 0 v=v(vio)*(floor({code}/4)-2*floor({code}/8))
Bbit3 in3 0 v=v(vio)*(floor({code}/8)-2*floor({code}/16))
Bbit4 in4 0 v=v(vio)*(floor({code}/16)-2*floor({code}/32))
Xdrvpd vio 0 pdin pd fosgami_pin_driver
Xdrvlp vio 0 lpin lp fosgami_pin_driver
Xdrv0 vio 0 in0 trim0 fosgami_pin_driver
Xdrv1 vio 0 in1 trim1 fosgami_pin_driver
Xdrv2 vio 0 in2 trim2 fosgami_pin_driver
Xdrv3 vio 0 in3 trim3 fosgami_pin_driver
Xdrv4 vio 0 in4 trim4 fosgami_pin_driver
.ends fosgami_pins

* next-stage loads on the six outputs and on bias_ok
.subckt fosgami_loads vio vload bias_ok src0 src1 src2 src3 snk0 snk1
Xld0 src0 0 fosgami_source_load
Xld1 src1 0 fosgami_source_load
Xld2 src2 0 fosgami_source_load
Xld3 src3 0 fosgami_source_load
Xlk0 snk0 vload 0 fosgami_sink_load
Xlk1 snk1 vload 0 fosgami_sink_load
Xflag bias_ok vio 0 fosgami_flag_load
.ends fosgami_loads

* the macro with its pins driven and every output loaded
* vdd feeds the macro alone, so its current is the macro's own
.subckt fosgami_loaded vdd vio vload pdin lpin bias_ok tg td code=16
Xpins vio pdin lpin pd trim0 trim1 trim2 trim3 trim4 lp fosgami_pins code={code}
Xdut vdd 0 pd trim0 trim1 trim2 trim3 trim4 lp bias_ok src0 src1 src2 src3 snk0 snk1 tg td fosgami

* output ammeters, read as i(v.xtb.vsrc0) and so on
Vsrc0 src0 ld0 0
Vsrc1 src1 ld1 0
Vsrc2 src2 ld2 0
Vsrc3 src3 ld3 0
Vsnk0 lk0 snk0 0
Vsnk1 lk1 snk1 0
Xloads vio vload bias_ok ld0 ld1 ld2 ld3 lk0 lk1 fosgami_loads
.ends fosgami_loaded
