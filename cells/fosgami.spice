.subckt fosgami vdd vss pd trim0 trim1 trim2 trim3 trim4 lp bias_ok isrc0 isrc1 isrc2 isrc3 isnk0 isnk1 tg td
Xmode vdd vss pd lp pdi lpi fosgami_mode
Xcore vdd vss pdi trim0 trim1 trim2 trim3 trim4 lpi vbn vbnc vbp vbp vbpc tg td sense fosgami_core
Xout vdd vss pdi vbp vbpc vbn vbnc isrc0 isrc1 isrc2 isrc3 isnk0 isnk1 fosgami_out
Xready vdd vss pdi lpi vbp vbpc bias_ok sense fosgami_ready

* bias lines between blocks, wire estimates
Cvbp vbp vss 40f
Cvbpc vbpc vss 40f
Cvbn vbn vss 30f
Cvbnc vbnc vss 30f
.ends fosgami
