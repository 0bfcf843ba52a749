* ring: four-stage pseudo-differential oscillator

* ring_stage: one pseudo-differential delay stage, inverters Y = not A and Z = not B with a cross-coupled pair
.subckt ring_stage VR VDD VSS A B Y Z
Nyp Y A VR VDD pmos_slvt l=40n nfin=80 $ 80 fins: sets the power and the noise floor
Nyn Y A VSS VSS nmos_slvt l=40n nfin=80 $ 80 fins: matches the pmos
Nzp Z B VR VDD pmos_slvt l=40n nfin=80 $ 80 fins: sets the power and the noise floor
Nzn Z B VSS VSS nmos_slvt l=40n nfin=80 $ 80 fins: matches the pmos
Nykp Y Z VR VDD pmos_slvt l=40n nfin=60 $ 60 fins: 0.75 of the main, breaks the common-mode latch
Nykn Y Z VSS VSS nmos_slvt l=40n nfin=60 $ 60 fins: 0.75 of the main
Nzkp Z Y VR VDD pmos_slvt l=40n nfin=60 $ 60 fins: 0.75 of the main, breaks the common-mode latch
Nzkn Z Y VSS VSS nmos_slvt l=40n nfin=60 $ 60 fins: 0.75 of the main
.ends ring_stage

* ring_band_slice: the load of one phase, a fixed capacitor and four binary band capacitors
* A switch that is on ties its capacitor to VDD, so BAND high removes it and raises the frequency.
.subckt ring_band_slice VDD VSS PH BAND0 BAND1 BAND2 BAND3
Cf PH VSS {22f*cscale}
Cb0 PH BANK0 {12f*cscale}
Nsw0 BANK0 BAND0 VDD VDD pmos_lvt l=20n nfin=18 $ 18 fins: low rc keeps the gain even across bands
Cb1 PH BANK1 {24f*cscale}
Nsw1 BANK1 BAND1 VDD VDD pmos_lvt l=20n nfin=36 $ 36 fins: as bit 0, scaled with the capacitor
Cb2 PH BANK2 {48f*cscale}
Nsw2 BANK2 BAND2 VDD VDD pmos_lvt l=20n nfin=72 $ 72 fins: as bit 0, scaled with the capacitor
Cb3 PH BANK3 {96f*cscale}
Nsw3 BANK3 BAND3 VDD VDD pmos_lvt l=20n nfin=144 $ 144 fins: as bit 0, scaled with the capacitor
Cw_bank0 BANK0 VSS {cwire}
Cw_bank1 BANK1 VSS {cwire}
Cw_bank2 BANK2 VSS {cwire}
Cw_bank3 BANK3 VSS {cwire}
.ends ring_band_slice

.subckt ring VDD VSS EN VINT VPROP BAND0 BAND1 BAND2 BAND3 PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7

* enable
Nenp ENB EN VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: drives four gates only
Nenn ENB EN VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: drives four gates only

* header gates
* The header gates are switched rather than the supply, so no series device costs headroom. The
* pull-ups are long rvt devices because their leakage lands on the integral capacitor.
Ngintn GINT EN VINT VSS nmos_slvt l=20n nfin=4 $ 4 fins: header gate settles in 50 ps
Ngintp GINT ENB VINT VDD pmos_slvt l=20n nfin=4 $ 4 fins: conducts where the nmos half is weak
Ngintu GINT EN VDD VDD pmos_rvt l=40n nfin=1 $ 1 fin long: turns the header off with little leakage
Ngpropn GPROP EN VPROP VSS nmos_slvt l=20n nfin=4 $ 4 fins: header gate settles in 50 ps
Ngpropp GPROP ENB VPROP VDD pmos_slvt l=20n nfin=4 $ 4 fins: conducts where the nmos half is weak
Ngpropu GPROP EN VDD VDD pmos_rvt l=40n nfin=1 $ 1 fin long: turns the header off with little leakage

* headers
Nhint VR GINT VDD VDD pmos_slvt l=40n nfin=308 $ 308 fins: most of the ring current at vmid, kappa near 1.5 /v
Nhprop VR GPROP VDD VDD pmos_slvt l=40n nfin=176 $ 176 fins: a third of the current, kappa near 0.8 /v

* stop state
Nstopr VR ENB VSS VSS nmos_lvt l=20n nfin=4 $ 4 fins: empties the ring supply within 1 ns
* Holding PH0 low while stopped gives the start an asymmetry, so the ring always leaves the common mode.
Nstop0 PH0 ENB VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: holds PH0 low while stopped

* stages, the first with its inputs crossed
Xstage1 VR VDD VSS PH7 PH3 PH0 PH4 ring_stage
Xstage2 VR VDD VSS PH0 PH4 PH1 PH5 ring_stage
Xstage3 VR VDD VSS PH1 PH5 PH2 PH6 ring_stage
Xstage4 VR VDD VSS PH2 PH6 PH3 PH7 ring_stage

* phase loads and band bank
Xslice0 VDD VSS PH0 BAND0 BAND1 BAND2 BAND3 ring_band_slice
Xslice1 VDD VSS PH1 BAND0 BAND1 BAND2 BAND3 ring_band_slice
Xslice2 VDD VSS PH2 BAND0 BAND1 BAND2 BAND3 ring_band_slice
Xslice3 VDD VSS PH3 BAND0 BAND1 BAND2 BAND3 ring_band_slice
Xslice4 VDD VSS PH4 BAND0 BAND1 BAND2 BAND3 ring_band_slice
Xslice5 VDD VSS PH5 BAND0 BAND1 BAND2 BAND3 ring_band_slice
Xslice6 VDD VSS PH6 BAND0 BAND1 BAND2 BAND3 ring_band_slice
Xslice7 VDD VSS PH7 BAND0 BAND1 BAND2 BAND3 ring_band_slice

* wire load
Cw_enb ENB VSS {cwire}
Cw_gint GINT VSS {cwire}
Cw_gprop GPROP VSS {cwire}
Cw_vr VR VSS {cwire}
.ends ring
