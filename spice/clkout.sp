* clkout: output buffer with latch-based clock gate
.subckt clkout VDD VSS CK EN OUT

* clock input
* the ring phase only reaches 0.42 to 0.58 V, so the first inverter is skewed to trip well below vdd/2
* and its pull-up still conducts a little while ck is high
Nck1_p ckb CK VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin, regular vt: weak, so the pull-down wins from a 0.42 V high
Nck1_n ckb CK VSS VSS nmos_slvt l=20n nfin=3 $ 3 fins, super-low vt: pulls ckb to ground from a 0.42 V high, 4 fins on ck as before
Nck2_p cki ckb VDD VDD pmos_lvt l=20n nfin=6 $ 6 fins: latch clocks and the nand in 10 ps
Nck2_n cki ckb VSS VSS nmos_lvt l=20n nfin=6 $ 6 fins: latch clocks and the nand in 10 ps
Nck3_p ckn cki VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: latch clocks only
Nck3_n ckn cki VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: latch clocks only

* sample latch, open while ck is high
* enable is caught half a cycle before the pass latch opens, so a late toggle settles before it reaches the nand
Nsample_n EN cki sample VSS nmos_lvt l=20n nfin=1 $ 1 fin: en changes rarely
Nsample_p EN ckn sample VDD pmos_lvt l=20n nfin=1 $ 1 fin: en changes rarely
Nheld_p held sample VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: drives the pass gate
Nheld_n held sample VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: drives the pass gate
Nkeep1_pa keep1_p held VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: weak keeper
Nkeep1_pb sample cki keep1_p VDD pmos_lvt l=20n nfin=1 $ 1 fin: weak keeper
Nkeep1_na sample ckn keep1_n VSS nmos_lvt l=20n nfin=1 $ 1 fin: weak keeper
Nkeep1_nb keep1_n held VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: weak keeper

* pass latch, open while ck is low
Npass_n held ckn pass VSS nmos_lvt l=20n nfin=2 $ 2 fins: settles well inside half a cycle
Npass_p held cki pass VDD pmos_lvt l=20n nfin=2 $ 2 fins: settles well inside half a cycle
Ngate_p gate pass VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: drives the nand
Ngate_n gate pass VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: drives the nand
Nkeep2_pa keep2_p gate VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: weak keeper
Nkeep2_pb pass ckn keep2_p VDD pmos_lvt l=20n nfin=1 $ 1 fin: weak keeper
Nkeep2_na pass cki keep2_n VSS nmos_lvt l=20n nfin=1 $ 1 fin: weak keeper
Nkeep2_nb keep2_n gate VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: weak keeper

* gate and driver
Nnand_pa outb cki VDD VDD pmos_lvt l=20n nfin=4 $ 4 fins: drives the 16-fin driver
Nnand_pb outb gate VDD VDD pmos_lvt l=20n nfin=4 $ 4 fins: drives the 16-fin driver
Nnand_na outb cki outb_stack VSS nmos_lvt l=20n nfin=8 $ stacked, twice the pull-up
Nnand_nb outb_stack gate VSS VSS nmos_lvt l=20n nfin=8 $ stacked, twice the pull-up
Ndrive_p OUT outb VDD VDD pmos_lvt l=20n nfin=8 $ 8 fins: 20 fF in 10 ps
Ndrive_n OUT outb VSS VSS nmos_lvt l=20n nfin=8 $ 8 fins: 20 fF in 10 ps

* wire load
Cw_ckb ckb VSS {cwire}
Cw_cki cki VSS {cwire}
Cw_ckn ckn VSS {cwire}
Cw_sample sample VSS {cwire}
Cw_held held VSS {cwire}
Cw_keep1_p keep1_p VSS {cwire}
Cw_keep1_n keep1_n VSS {cwire}
Cw_pass pass VSS {cwire}
Cw_gate gate VSS {cwire}
Cw_keep2_p keep2_p VSS {cwire}
Cw_keep2_n keep2_n VSS {cwire}
Cw_outb outb VSS {cwire}
Cw_outb_stack outb_stack VSS {cwire}
.ends clkout
