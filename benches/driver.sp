* driver: two inverters of kit devices in place of a logic output cell
* The kit's extracted buffer cells carry milliohm resistors that cost about 15 Newton iterations a time
* point in the whole loop, so bench sources and the logic's bridges drive the blocks through this instead.
.subckt driver VDD VSS IN OUT
Nin_p mid IN VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: light load on the bridge or source resistance
Nin_n mid IN VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: light load on the bridge or source resistance
Nout_p OUT mid VDD VDD pmos_lvt l=20n nfin=4 $ 4 fins: a few fF in about 10 ps, like a x2 cell
Nout_n OUT mid VSS VSS nmos_lvt l=20n nfin=4 $ 4 fins: a few fF in about 10 ps, like a x2 cell
Cw_mid mid VSS {cwire}
.ends driver

* logic_output: the logic's own output stage, an INVx1 cell after its flop, of kit devices
* The logic drives P and CODE from INVx1_ASAP7_75t_R cells (3 fins, regular threshold) over a routed net,
* so its outputs are slower than the bench driver above. Loop decks drive those pins through this.
.subckt logic_output VDD VSS IN OUT
Nin_p mid IN VDD VDD pmos_rvt l=20n nfin=2 $ 2 fins: the flop's own output stage
Nin_n mid IN VSS VSS nmos_rvt l=20n nfin=2 $ 2 fins: the flop's own output stage
Nout_p OUT mid VDD VDD pmos_rvt l=20n nfin=3 $ 3 fins: as the INVx1 output cell
Nout_n OUT mid VSS VSS nmos_rvt l=20n nfin=3 $ 3 fins: as the INVx1 output cell
Cw_mid mid VSS {cwire}
Cw_out OUT VSS {cwire}
.ends logic_output
