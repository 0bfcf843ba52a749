* dtc: variable-slope rc delay with 7-bit capacitor bank
.subckt dtc VDD VSS IN OUT CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 TRIM0 TRIM1 IB

* input buffer and reset predriver
Nina_p inb IN VDD VDD pmos_lvt l=20n nfin=3 $ 3 fins: light load on the reference line
Nina_n inb IN VSS VSS nmos_lvt l=20n nfin=3 $ 3 fins: light load on the reference line
Ninb_p clk inb VDD VDD pmos_lvt l=20n nfin=8 $ 8 fins: fans out to the 32-fin predriver
Ninb_n clk inb VSS VSS nmos_lvt l=20n nfin=8 $ 8 fins: fans out to the 32-fin predriver
Ninc_p rst clk VDD VDD pmos_lvt l=20n nfin=32 $ 32 fins: 160 fins of driver and reset gates in 15 ps
Ninc_n rst clk VSS VSS nmos_lvt l=20n nfin=32 $ 32 fins: 160 fins of driver and reset gates in 15 ps

* latch opening delay
* The latches open about 0.5 ns after IN falls, once the reset has pulled the ramp to ground. A bank
* bit that switched with the ramp still high would keep a bottom-plate charge into the next cycle.
Ndly1_p slow_b inb VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: the resistor sets the delay
Ndly1_n slow_b inb VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: the resistor sets the delay
R2 slow_b slow {80k*rscale}
C9 slow VSS {10f*cscale}
Ndly2_p late slow VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: slow input, small crowbar
Ndly2_n late slow VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: slow input, small crowbar

* latch clocks, open only while IN is low and the delay has run out
Nnand_pa shut inb VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: drives the inverter and 7 latch gates
Nnand_pb shut late VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: drives the inverter and 7 latch gates
Nnand_na shut inb stack VSS nmos_lvt l=20n nfin=4 $ 4 fins: series pair, closes the latches fast
Nnand_nb stack late VSS VSS nmos_lvt l=20n nfin=4 $ 4 fins: series pair, closes the latches fast
Nopen_p open shut VDD VDD pmos_lvt l=20n nfin=4 $ 4 fins: 14 latch gates
Nopen_n open shut VSS VSS nmos_lvt l=20n nfin=4 $ 4 fins: 14 latch gates

* driver, resistor and reset
Ndrive drive rst VDD VDD pmos_lvt l=20n nfin=64 $ 64 fins: 115 ohm, in series with the 620 ohm resistor
R1 drive ramp {620*rscale}
Nreset ramp rst VSS VSS nmos_lvt l=20n nfin=96 $ 96 fins: clears 2.4 pF to below 0.1 mV in 2 ns at slow

* fixed load
C1 ramp VSS {1p*cscale}

* capacitor bank, bottom-plate switches
C2 ramp b0 {7.8f*cscale}
C3 ramp b1 {15.6f*cscale}
C4 ramp b2 {31.2f*cscale}
C5 ramp b3 {62.4f*cscale}
C6 ramp b4 {124.8f*cscale}
C7 ramp b5 {249.6f*cscale}
C8 ramp b6 {499.2f*cscale}
Nbank0 b0 q0 VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: binary with the capacitor
Nbank1 b1 q1 VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: binary with the capacitor
Nbank2 b2 q2 VSS VSS nmos_lvt l=20n nfin=4 $ 4 fins: binary with the capacitor
Nbank3 b3 q3 VSS VSS nmos_lvt l=20n nfin=8 $ 8 fins: binary with the capacitor
Nbank4 b4 q4 VSS VSS nmos_lvt l=20n nfin=16 $ 16 fins: binary with the capacitor
Nbank5 b5 q5 VSS VSS nmos_lvt l=20n nfin=32 $ 32 fins: binary with the capacitor
Nbank6 b6 q6 VSS VSS nmos_lvt l=20n nfin=64 $ 64 fins: binary with the capacitor

* slope trim, bleed from the ramp
Ntrim0 ramp TRIM0 bleed0 VSS nmos_lvt l=20n nfin=4 $ 4 fins: 50 mV at 20 uA
Nbleed0 bleed0 IB VSS VSS nmos_lvt l=40n nfin=16 $ 4 bias units, 20 uA
Ntrim1 ramp TRIM1 bleed1 VSS nmos_lvt l=20n nfin=8 $ 8 fins: 50 mV at 40 uA
Nbleed1 bleed1 IB VSS VSS nmos_lvt l=40n nfin=32 $ 8 bias units, 40 uA

* threshold and output
Ntrip_p trip ramp VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: trips near half supply, small crowbar
Ntrip_n trip ramp VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: trips near half supply, small crowbar
Nout_p OUT trip VDD VDD pmos_lvt l=20n nfin=4 $ 4 fins: pfd input and wire
Nout_n OUT trip VSS VSS nmos_lvt l=20n nfin=4 $ 4 fins: pfd input and wire

* code latches
Npass0_n CODE0 open x0 VSS nmos_lvt l=20n nfin=1 $ 1 fin: minimum, one gate load
Npass0_p CODE0 shut x0 VDD pmos_lvt l=20n nfin=1 $ 1 fin: minimum, one gate load
Nhold0_n q0 shut x0 VSS nmos_lvt l=20n nfin=1 $ 1 fin: minimum, one gate load
Nhold0_p q0 open x0 VDD pmos_lvt l=20n nfin=1 $ 1 fin: minimum, one gate load
Nlat0_pa y0 x0 VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: minimum, one gate load
Nlat0_na y0 x0 VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: minimum, one gate load
Nlat0_pb q0 y0 VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: one-fin switch gate
Nlat0_nb q0 y0 VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: one-fin switch gate

Npass1_n CODE1 open x1 VSS nmos_lvt l=20n nfin=1 $ 1 fin: minimum, one gate load
Npass1_p CODE1 shut x1 VDD pmos_lvt l=20n nfin=1 $ 1 fin: minimum, one gate load
Nhold1_n q1 shut x1 VSS nmos_lvt l=20n nfin=1 $ 1 fin: minimum, one gate load
Nhold1_p q1 open x1 VDD pmos_lvt l=20n nfin=1 $ 1 fin: minimum, one gate load
Nlat1_pa y1 x1 VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: minimum, one gate load
Nlat1_na y1 x1 VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: minimum, one gate load
Nlat1_pb q1 y1 VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: two-fin switch gate
Nlat1_nb q1 y1 VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: two-fin switch gate

Npass2_n CODE2 open x2 VSS nmos_lvt l=20n nfin=1 $ 1 fin: minimum, one gate load
Npass2_p CODE2 shut x2 VDD pmos_lvt l=20n nfin=1 $ 1 fin: minimum, one gate load
Nhold2_n q2 shut x2 VSS nmos_lvt l=20n nfin=1 $ 1 fin: minimum, one gate load
Nhold2_p q2 open x2 VDD pmos_lvt l=20n nfin=1 $ 1 fin: minimum, one gate load
Nlat2_pa y2 x2 VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: minimum, one gate load
Nlat2_na y2 x2 VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: minimum, one gate load
Nlat2_pb q2 y2 VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: four-fin switch gate
Nlat2_nb q2 y2 VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: four-fin switch gate

Npass3_n CODE3 open x3 VSS nmos_lvt l=20n nfin=1 $ 1 fin: minimum, one gate load
Npass3_p CODE3 shut x3 VDD pmos_lvt l=20n nfin=1 $ 1 fin: minimum, one gate load
Nhold3_n q3 shut x3 VSS nmos_lvt l=20n nfin=1 $ 1 fin: minimum, one gate load
Nhold3_p q3 open x3 VDD pmos_lvt l=20n nfin=1 $ 1 fin: minimum, one gate load
Nlat3_pa y3 x3 VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: minimum, one gate load
Nlat3_na y3 x3 VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: minimum, one gate load
Nlat3_pb q3 y3 VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: eight-fin switch gate
Nlat3_nb q3 y3 VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: eight-fin switch gate

Npass4_n CODE4 open x4 VSS nmos_lvt l=20n nfin=1 $ 1 fin: minimum, one gate load
Npass4_p CODE4 shut x4 VDD pmos_lvt l=20n nfin=1 $ 1 fin: minimum, one gate load
Nhold4_n q4 shut x4 VSS nmos_lvt l=20n nfin=1 $ 1 fin: minimum, one gate load
Nhold4_p q4 open x4 VDD pmos_lvt l=20n nfin=1 $ 1 fin: minimum, one gate load
Nlat4_pa y4 x4 VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: minimum, one gate load
Nlat4_na y4 x4 VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: minimum, one gate load
Nlat4_pb q4 y4 VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: 16-fin switch gate
Nlat4_nb q4 y4 VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: 16-fin switch gate

Npass5_n CODE5 open x5 VSS nmos_lvt l=20n nfin=1 $ 1 fin: minimum, one gate load
Npass5_p CODE5 shut x5 VDD pmos_lvt l=20n nfin=1 $ 1 fin: minimum, one gate load
Nhold5_n q5 shut x5 VSS nmos_lvt l=20n nfin=1 $ 1 fin: minimum, one gate load
Nhold5_p q5 open x5 VDD pmos_lvt l=20n nfin=1 $ 1 fin: minimum, one gate load
Nlat5_pa y5 x5 VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: minimum, one gate load
Nlat5_na y5 x5 VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: minimum, one gate load
Nlat5_pb q5 y5 VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: 32-fin switch gate
Nlat5_nb q5 y5 VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: 32-fin switch gate

Npass6_n CODE6 open x6 VSS nmos_lvt l=20n nfin=1 $ 1 fin: minimum, one gate load
Npass6_p CODE6 shut x6 VDD pmos_lvt l=20n nfin=1 $ 1 fin: minimum, one gate load
Nhold6_n q6 shut x6 VSS nmos_lvt l=20n nfin=1 $ 1 fin: minimum, one gate load
Nhold6_p q6 open x6 VDD pmos_lvt l=20n nfin=1 $ 1 fin: minimum, one gate load
Nlat6_pa y6 x6 VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: drives the larger last stage
Nlat6_na y6 x6 VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: drives the larger last stage
Nlat6_pb q6 y6 VDD VDD pmos_lvt l=20n nfin=4 $ 4 fins: 64-fin switch gate
Nlat6_nb q6 y6 VSS VSS nmos_lvt l=20n nfin=4 $ 4 fins: 64-fin switch gate

* wire load
Cw_inb inb VSS {cwire}
Cw_clk clk VSS {cwire}
Cw_rst rst VSS {cwire}
Cw_slow_b slow_b VSS {cwire}
Cw_slow slow VSS {cwire}
Cw_late late VSS {cwire}
Cw_shut shut VSS {cwire}
Cw_stack stack VSS {cwire}
Cw_open open VSS {cwire}
Cw_drive drive VSS {cwire}
Cw_ramp ramp VSS {cwire}
Cw_trip trip VSS {cwire}
Cw_bleed0 bleed0 VSS {cwire}
Cw_bleed1 bleed1 VSS {cwire}
Cw_b0 b0 VSS {cwire}
Cw_b1 b1 VSS {cwire}
Cw_b2 b2 VSS {cwire}
Cw_b3 b3 VSS {cwire}
Cw_b4 b4 VSS {cwire}
Cw_b5 b5 VSS {cwire}
Cw_b6 b6 VSS {cwire}
Cw_x0 x0 VSS {cwire}
Cw_x1 x1 VSS {cwire}
Cw_x2 x2 VSS {cwire}
Cw_x3 x3 VSS {cwire}
Cw_x4 x4 VSS {cwire}
Cw_x5 x5 VSS {cwire}
Cw_x6 x6 VSS {cwire}
Cw_y0 y0 VSS {cwire}
Cw_y1 y1 VSS {cwire}
Cw_y2 y2 VSS {cwire}
Cw_y3 y3 VSS {cwire}
Cw_y4 y4 VSS {cwire}
Cw_y5 y5 VSS {cwire}
Cw_y6 y6 VSS {cwire}
Cw_q0 q0 VSS {cwire}
Cw_q1 q1 VSS {cwire}
Cw_q2 q2 VSS {cwire}
Cw_q3 q3 VSS {cwire}
Cw_q4 q4 VSS {cwire}
Cw_q5 q5 VSS {cwire}
Cw_q6 q6 VSS {cwire}
.ends dtc
