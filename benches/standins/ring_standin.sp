* ring stand-in: phase integrator with a linear frequency fit in VINT and VPROP
.subckt ring VDD VSS EN VINT VPROP BAND0 BAND1 BAND2 BAND3 PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7

* frequency fit
* ring_f0, ring_vint0, ring_gain_int, ring_vprop0 and ring_gain_prop are deck parameters set from a ring run of
* the corner, so the fit stands for the band that run used and BAND is not read.
Bfrequency frequency VSS V = ({ring_f0} + {ring_gain_int} * (v(VINT, VSS) - {ring_vint0})
+ + {ring_gain_prop} * (v(VPROP, VSS) - {ring_vprop0})) * 1e-9 * (v(EN, VSS) > 0.5 * {vdd})

* phase in cycles
* The node holds only the phase beyond ring_f0 * time, so its size stays small against the solver's
* relative tolerance over a long run. The integrator is idle at the operating point, where the resistor
* alone sets it to zero.
Bphase VSS excess I = (time > 0) * (v(frequency, VSS) * 1e9 - {ring_f0} * (v(EN, VSS) > 0.5 * {vdd}))
Cphase excess VSS 1
Rphase excess VSS 1e9

* eight phases, PH4..PH7 the complements of PH0..PH3
B0 d0 VSS V = 0.5 * {vdd} * (1 + tanh(3 * sin(2 * pi * ({ring_f0} * time + v(excess, VSS) - 0 / 8))))
B1 d1 VSS V = 0.5 * {vdd} * (1 + tanh(3 * sin(2 * pi * ({ring_f0} * time + v(excess, VSS) - 1 / 8))))
B2 d2 VSS V = 0.5 * {vdd} * (1 + tanh(3 * sin(2 * pi * ({ring_f0} * time + v(excess, VSS) - 2 / 8))))
B3 d3 VSS V = 0.5 * {vdd} * (1 + tanh(3 * sin(2 * pi * ({ring_f0} * time + v(excess, VSS) - 3 / 8))))
B4 d4 VSS V = {vdd} - v(d0, VSS)
B5 d5 VSS V = {vdd} - v(d1, VSS)
B6 d6 VSS V = {vdd} - v(d2, VSS)
B7 d7 VSS V = {vdd} - v(d3, VSS)
R0 d0 PH0 200
R1 d1 PH1 200
R2 d2 PH2 200
R3 d3 PH3 200
R4 d4 PH4 200
R5 d5 PH5 200
R6 d6 PH6 200
R7 d7 PH7 200
.ends ring
