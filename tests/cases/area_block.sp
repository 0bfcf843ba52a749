* area_block: known-answer netlist for the area estimate

.subckt area_pair A B VDD VSS
Npair_p B A VDD VDD pmos_slvt l=40n nfin=3 $ 3 fins long: two gate pitches each fin
Npair_n B A VSS VSS nmos_slvt l=20n nfin=2
.ends

.subckt area_block A Y VDD VSS
Nin Y A VSS VSS nmos_rvt l=20n nfin=4 $ 4 fins
Nwide Y A VDD VDD pmos_lvt l=20n
+ nfin=10 m=2
xpair A Y VDD VSS area_pair
xpairs A Y VDD VSS area_pair m=2
Chold Y VSS {500f*cscale}
Rload Y VDD {40k*rscale}
Cw_y Y VSS {cwire}
.ends
