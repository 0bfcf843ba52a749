* dtc stand-in: ideal ramp from each REF rise, trip at 40 ps plus 3.85 ps a code
.subckt dtc VDD VSS IN OUT CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 TRIM0 TRIM1 IB

* input level
Blevel level VSS V = 0.5 * (1 + tanh((v(IN, VSS) - 0.5 * {vdd}) / 20m))

* ramp of 1 V a ns while IN is high, cleared through 10 ohm while it is low
Bramp VSS ramp I = 1m * v(level, VSS) - v(ramp, VSS) * 0.1 * (1 - v(level, VSS))
Cramp ramp VSS 1p

* code, tracked while IN is low and held while it is high
Bcode code VSS V = 1e9 * (40e-12 + 3.85e-12 * (
+ 1 * 0.5 * (1 + tanh((v(CODE0, VSS) - 0.5 * {vdd}) / 20m)) + 2 * 0.5 * (1 + tanh((v(CODE1, VSS) - 0.5 * {vdd}) / 20m))
+ + 4 * 0.5 * (1 + tanh((v(CODE2, VSS) - 0.5 * {vdd}) / 20m)) + 8 * 0.5 * (1 + tanh((v(CODE3, VSS) - 0.5 * {vdd}) / 20m))
+ + 16 * 0.5 * (1 + tanh((v(CODE4, VSS) - 0.5 * {vdd}) / 20m)) + 32 * 0.5 * (1 + tanh((v(CODE5, VSS) - 0.5 * {vdd}) / 20m))
+ + 64 * 0.5 * (1 + tanh((v(CODE6, VSS) - 0.5 * {vdd}) / 20m))))
Btrack VSS held I = (v(code, VSS) - v(held, VSS)) * 0.01 * (1 - v(level, VSS))
Cheld held VSS 1p

* trip
Bout drive VSS V = 0.5 * {vdd} * (1 + tanh((v(ramp, VSS) - v(held, VSS)) / 8m))
Rout drive OUT 200
.ends dtc
