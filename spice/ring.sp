* ring: four-stage pseudo-differential oscillator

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

* stage 1, inputs crossed
Nph0p PH0 PH7 VR VDD pmos_slvt l=40n nfin=80 $ 80 fins: sets the power and the noise floor
Nph0n PH0 PH7 VSS VSS nmos_slvt l=40n nfin=80 $ 80 fins: matches the pmos
Nph4p PH4 PH3 VR VDD pmos_slvt l=40n nfin=80 $ 80 fins: sets the power and the noise floor
Nph4n PH4 PH3 VSS VSS nmos_slvt l=40n nfin=80 $ 80 fins: matches the pmos
Nph0kp PH0 PH4 VR VDD pmos_slvt l=40n nfin=60 $ 60 fins: 0.75 of the main, breaks the common-mode latch
Nph0kn PH0 PH4 VSS VSS nmos_slvt l=40n nfin=60 $ 60 fins: 0.75 of the main
Nph4kp PH4 PH0 VR VDD pmos_slvt l=40n nfin=60 $ 60 fins: 0.75 of the main, breaks the common-mode latch
Nph4kn PH4 PH0 VSS VSS nmos_slvt l=40n nfin=60 $ 60 fins: 0.75 of the main

* stage 2
Nph1p PH1 PH0 VR VDD pmos_slvt l=40n nfin=80 $ 80 fins: sets the power and the noise floor
Nph1n PH1 PH0 VSS VSS nmos_slvt l=40n nfin=80 $ 80 fins: matches the pmos
Nph5p PH5 PH4 VR VDD pmos_slvt l=40n nfin=80 $ 80 fins: sets the power and the noise floor
Nph5n PH5 PH4 VSS VSS nmos_slvt l=40n nfin=80 $ 80 fins: matches the pmos
Nph1kp PH1 PH5 VR VDD pmos_slvt l=40n nfin=60 $ 60 fins: 0.75 of the main, breaks the common-mode latch
Nph1kn PH1 PH5 VSS VSS nmos_slvt l=40n nfin=60 $ 60 fins: 0.75 of the main
Nph5kp PH5 PH1 VR VDD pmos_slvt l=40n nfin=60 $ 60 fins: 0.75 of the main, breaks the common-mode latch
Nph5kn PH5 PH1 VSS VSS nmos_slvt l=40n nfin=60 $ 60 fins: 0.75 of the main

* stage 3
Nph2p PH2 PH1 VR VDD pmos_slvt l=40n nfin=80 $ 80 fins: sets the power and the noise floor
Nph2n PH2 PH1 VSS VSS nmos_slvt l=40n nfin=80 $ 80 fins: matches the pmos
Nph6p PH6 PH5 VR VDD pmos_slvt l=40n nfin=80 $ 80 fins: sets the power and the noise floor
Nph6n PH6 PH5 VSS VSS nmos_slvt l=40n nfin=80 $ 80 fins: matches the pmos
Nph2kp PH2 PH6 VR VDD pmos_slvt l=40n nfin=60 $ 60 fins: 0.75 of the main, breaks the common-mode latch
Nph2kn PH2 PH6 VSS VSS nmos_slvt l=40n nfin=60 $ 60 fins: 0.75 of the main
Nph6kp PH6 PH2 VR VDD pmos_slvt l=40n nfin=60 $ 60 fins: 0.75 of the main, breaks the common-mode latch
Nph6kn PH6 PH2 VSS VSS nmos_slvt l=40n nfin=60 $ 60 fins: 0.75 of the main

* stage 4
Nph3p PH3 PH2 VR VDD pmos_slvt l=40n nfin=80 $ 80 fins: sets the power and the noise floor
Nph3n PH3 PH2 VSS VSS nmos_slvt l=40n nfin=80 $ 80 fins: matches the pmos
Nph7p PH7 PH6 VR VDD pmos_slvt l=40n nfin=80 $ 80 fins: sets the power and the noise floor
Nph7n PH7 PH6 VSS VSS nmos_slvt l=40n nfin=80 $ 80 fins: matches the pmos
Nph3kp PH3 PH7 VR VDD pmos_slvt l=40n nfin=60 $ 60 fins: 0.75 of the main, breaks the common-mode latch
Nph3kn PH3 PH7 VSS VSS nmos_slvt l=40n nfin=60 $ 60 fins: 0.75 of the main
Nph7kp PH7 PH3 VR VDD pmos_slvt l=40n nfin=60 $ 60 fins: 0.75 of the main, breaks the common-mode latch
Nph7kn PH7 PH3 VSS VSS nmos_slvt l=40n nfin=60 $ 60 fins: 0.75 of the main

* fixed load
Cf0 PH0 VSS {22f*cscale}
Cf1 PH1 VSS {22f*cscale}
Cf2 PH2 VSS {22f*cscale}
Cf3 PH3 VSS {22f*cscale}
Cf4 PH4 VSS {22f*cscale}
Cf5 PH5 VSS {22f*cscale}
Cf6 PH6 VSS {22f*cscale}
Cf7 PH7 VSS {22f*cscale}

* band bank
* A switch that is on ties its capacitor to VDD, so BAND high removes it and raises the frequency.
Cb0_0 PH0 BANK0_0 {12f*cscale}
Nsw0_0 BANK0_0 BAND0 VDD VDD pmos_lvt l=20n nfin=18 $ 18 fins: low rc keeps the gain even across bands
Cb0_1 PH0 BANK0_1 {24f*cscale}
Nsw0_1 BANK0_1 BAND1 VDD VDD pmos_lvt l=20n nfin=36 $ 36 fins: low rc keeps the gain even across bands
Cb0_2 PH0 BANK0_2 {48f*cscale}
Nsw0_2 BANK0_2 BAND2 VDD VDD pmos_lvt l=20n nfin=72 $ 72 fins: low rc keeps the gain even across bands
Cb0_3 PH0 BANK0_3 {96f*cscale}
Nsw0_3 BANK0_3 BAND3 VDD VDD pmos_lvt l=20n nfin=144 $ 144 fins: low rc keeps the gain even across bands
Cb1_0 PH1 BANK1_0 {12f*cscale}
Nsw1_0 BANK1_0 BAND0 VDD VDD pmos_lvt l=20n nfin=18 $ 18 fins: low rc keeps the gain even across bands
Cb1_1 PH1 BANK1_1 {24f*cscale}
Nsw1_1 BANK1_1 BAND1 VDD VDD pmos_lvt l=20n nfin=36 $ 36 fins: low rc keeps the gain even across bands
Cb1_2 PH1 BANK1_2 {48f*cscale}
Nsw1_2 BANK1_2 BAND2 VDD VDD pmos_lvt l=20n nfin=72 $ 72 fins: low rc keeps the gain even across bands
Cb1_3 PH1 BANK1_3 {96f*cscale}
Nsw1_3 BANK1_3 BAND3 VDD VDD pmos_lvt l=20n nfin=144 $ 144 fins: low rc keeps the gain even across bands
Cb2_0 PH2 BANK2_0 {12f*cscale}
Nsw2_0 BANK2_0 BAND0 VDD VDD pmos_lvt l=20n nfin=18 $ 18 fins: low rc keeps the gain even across bands
Cb2_1 PH2 BANK2_1 {24f*cscale}
Nsw2_1 BANK2_1 BAND1 VDD VDD pmos_lvt l=20n nfin=36 $ 36 fins: low rc keeps the gain even across bands
Cb2_2 PH2 BANK2_2 {48f*cscale}
Nsw2_2 BANK2_2 BAND2 VDD VDD pmos_lvt l=20n nfin=72 $ 72 fins: low rc keeps the gain even across bands
Cb2_3 PH2 BANK2_3 {96f*cscale}
Nsw2_3 BANK2_3 BAND3 VDD VDD pmos_lvt l=20n nfin=144 $ 144 fins: low rc keeps the gain even across bands
Cb3_0 PH3 BANK3_0 {12f*cscale}
Nsw3_0 BANK3_0 BAND0 VDD VDD pmos_lvt l=20n nfin=18 $ 18 fins: low rc keeps the gain even across bands
Cb3_1 PH3 BANK3_1 {24f*cscale}
Nsw3_1 BANK3_1 BAND1 VDD VDD pmos_lvt l=20n nfin=36 $ 36 fins: low rc keeps the gain even across bands
Cb3_2 PH3 BANK3_2 {48f*cscale}
Nsw3_2 BANK3_2 BAND2 VDD VDD pmos_lvt l=20n nfin=72 $ 72 fins: low rc keeps the gain even across bands
Cb3_3 PH3 BANK3_3 {96f*cscale}
Nsw3_3 BANK3_3 BAND3 VDD VDD pmos_lvt l=20n nfin=144 $ 144 fins: low rc keeps the gain even across bands
Cb4_0 PH4 BANK4_0 {12f*cscale}
Nsw4_0 BANK4_0 BAND0 VDD VDD pmos_lvt l=20n nfin=18 $ 18 fins: low rc keeps the gain even across bands
Cb4_1 PH4 BANK4_1 {24f*cscale}
Nsw4_1 BANK4_1 BAND1 VDD VDD pmos_lvt l=20n nfin=36 $ 36 fins: low rc keeps the gain even across bands
Cb4_2 PH4 BANK4_2 {48f*cscale}
Nsw4_2 BANK4_2 BAND2 VDD VDD pmos_lvt l=20n nfin=72 $ 72 fins: low rc keeps the gain even across bands
Cb4_3 PH4 BANK4_3 {96f*cscale}
Nsw4_3 BANK4_3 BAND3 VDD VDD pmos_lvt l=20n nfin=144 $ 144 fins: low rc keeps the gain even across bands
Cb5_0 PH5 BANK5_0 {12f*cscale}
Nsw5_0 BANK5_0 BAND0 VDD VDD pmos_lvt l=20n nfin=18 $ 18 fins: low rc keeps the gain even across bands
Cb5_1 PH5 BANK5_1 {24f*cscale}
Nsw5_1 BANK5_1 BAND1 VDD VDD pmos_lvt l=20n nfin=36 $ 36 fins: low rc keeps the gain even across bands
Cb5_2 PH5 BANK5_2 {48f*cscale}
Nsw5_2 BANK5_2 BAND2 VDD VDD pmos_lvt l=20n nfin=72 $ 72 fins: low rc keeps the gain even across bands
Cb5_3 PH5 BANK5_3 {96f*cscale}
Nsw5_3 BANK5_3 BAND3 VDD VDD pmos_lvt l=20n nfin=144 $ 144 fins: low rc keeps the gain even across bands
Cb6_0 PH6 BANK6_0 {12f*cscale}
Nsw6_0 BANK6_0 BAND0 VDD VDD pmos_lvt l=20n nfin=18 $ 18 fins: low rc keeps the gain even across bands
Cb6_1 PH6 BANK6_1 {24f*cscale}
Nsw6_1 BANK6_1 BAND1 VDD VDD pmos_lvt l=20n nfin=36 $ 36 fins: low rc keeps the gain even across bands
Cb6_2 PH6 BANK6_2 {48f*cscale}
Nsw6_2 BANK6_2 BAND2 VDD VDD pmos_lvt l=20n nfin=72 $ 72 fins: low rc keeps the gain even across bands
Cb6_3 PH6 BANK6_3 {96f*cscale}
Nsw6_3 BANK6_3 BAND3 VDD VDD pmos_lvt l=20n nfin=144 $ 144 fins: low rc keeps the gain even across bands
Cb7_0 PH7 BANK7_0 {12f*cscale}
Nsw7_0 BANK7_0 BAND0 VDD VDD pmos_lvt l=20n nfin=18 $ 18 fins: low rc keeps the gain even across bands
Cb7_1 PH7 BANK7_1 {24f*cscale}
Nsw7_1 BANK7_1 BAND1 VDD VDD pmos_lvt l=20n nfin=36 $ 36 fins: low rc keeps the gain even across bands
Cb7_2 PH7 BANK7_2 {48f*cscale}
Nsw7_2 BANK7_2 BAND2 VDD VDD pmos_lvt l=20n nfin=72 $ 72 fins: low rc keeps the gain even across bands
Cb7_3 PH7 BANK7_3 {96f*cscale}
Nsw7_3 BANK7_3 BAND3 VDD VDD pmos_lvt l=20n nfin=144 $ 144 fins: low rc keeps the gain even across bands

* wire load
Cw_enb ENB VSS {cwire}
Cw_gint GINT VSS {cwire}
Cw_gprop GPROP VSS {cwire}
Cw_vr VR VSS {cwire}
Cw_bank0_0 BANK0_0 VSS {cwire}
Cw_bank0_1 BANK0_1 VSS {cwire}
Cw_bank0_2 BANK0_2 VSS {cwire}
Cw_bank0_3 BANK0_3 VSS {cwire}
Cw_bank1_0 BANK1_0 VSS {cwire}
Cw_bank1_1 BANK1_1 VSS {cwire}
Cw_bank1_2 BANK1_2 VSS {cwire}
Cw_bank1_3 BANK1_3 VSS {cwire}
Cw_bank2_0 BANK2_0 VSS {cwire}
Cw_bank2_1 BANK2_1 VSS {cwire}
Cw_bank2_2 BANK2_2 VSS {cwire}
Cw_bank2_3 BANK2_3 VSS {cwire}
Cw_bank3_0 BANK3_0 VSS {cwire}
Cw_bank3_1 BANK3_1 VSS {cwire}
Cw_bank3_2 BANK3_2 VSS {cwire}
Cw_bank3_3 BANK3_3 VSS {cwire}
Cw_bank4_0 BANK4_0 VSS {cwire}
Cw_bank4_1 BANK4_1 VSS {cwire}
Cw_bank4_2 BANK4_2 VSS {cwire}
Cw_bank4_3 BANK4_3 VSS {cwire}
Cw_bank5_0 BANK5_0 VSS {cwire}
Cw_bank5_1 BANK5_1 VSS {cwire}
Cw_bank5_2 BANK5_2 VSS {cwire}
Cw_bank5_3 BANK5_3 VSS {cwire}
Cw_bank6_0 BANK6_0 VSS {cwire}
Cw_bank6_1 BANK6_1 VSS {cwire}
Cw_bank6_2 BANK6_2 VSS {cwire}
Cw_bank6_3 BANK6_3 VSS {cwire}
Cw_bank7_0 BANK7_0 VSS {cwire}
Cw_bank7_1 BANK7_1 VSS {cwire}
Cw_bank7_2 BANK7_2 VSS {cwire}
Cw_bank7_3 BANK7_3 VSS {cwire}
.ends ring
