* clkout stand-in: ideal gated buffer
.subckt clkout VDD VSS CK EN OUT
Bout drive VSS V = v(CK, VSS) * v(EN, VSS) / {vdd}
Rout drive OUT 200
.ends clkout
