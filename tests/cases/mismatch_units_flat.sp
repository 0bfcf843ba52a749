* mismatch draw: every unit written out
.subckt pump VDD VSS IN OUT
Nbias bias bias VSS VSS nmos_lvt l=40n nfin=2 $ 2 fins: bias
Rmirror0 VDD mirror0_foot {40k*rscale}
Nmirror0 mirror0_mid IN mirror0_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: mirror unit
Ncascode0 OUT IN mirror0_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rmirror1 VDD mirror1_foot {40k*rscale}
Nmirror1 mirror1_mid IN mirror1_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: mirror unit
Ncascode1 OUT IN mirror1_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rmirror2 VDD mirror2_foot {40k*rscale}
Nmirror2 mirror2_mid IN mirror2_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: mirror unit
Ncascode2 OUT IN mirror2_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rmirror3 VDD mirror3_foot {40k*rscale}
Nmirror3 mirror3_mid IN mirror3_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: mirror unit
Ncascode3 OUT IN mirror3_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Nsink0 OUT bias VSS VSS nmos_lvt l=40n nfin=1 $ 1 fin: sink unit
Nsink1 OUT bias VSS VSS nmos_lvt l=40n nfin=1 $ 1 fin: sink unit
Nafter OUT OUT VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: clamp
.ends pump
