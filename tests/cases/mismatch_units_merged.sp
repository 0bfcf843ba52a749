* mismatch draw: the units of mismatch_units_flat.sp merged
.subckt pump VDD VSS IN OUT
Nbias bias bias VSS VSS nmos_lvt l=40n nfin=2 $ 2 fins: bias
Rmirror VDD mirror_foot {10k*rscale}
Nmirror mirror_mid IN mirror_foot VDD pmos_lvt l=40n nfin=4 $ 4 units of mirror: 1 fin each
Ncascode OUT IN mirror_mid VDD pmos_slvt l=20n nfin=16 $ 4 units of mirror: self-cascode, 4 to 1
Nsink OUT bias VSS VSS nmos_lvt l=40n nfin=2 $ 2 units: 1 fin each
Nafter OUT OUT VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: clamp
.ends pump
