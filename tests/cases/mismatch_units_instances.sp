* mismatch draw: the mirror units of mismatch_units_flat.sp as instances of a unit subcircuit
.subckt pump_leg VDD IN OUT
Rmirror VDD mirror_foot {40k*rscale}
Nmirror mirror_mid IN mirror_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: mirror unit
Ncascode OUT IN mirror_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
.ends pump_leg

.subckt pump VDD VSS IN OUT
Nbias bias bias VSS VSS nmos_lvt l=40n nfin=2 $ 2 fins: bias
Xleg0 VDD IN OUT pump_leg
Xleg1 VDD IN OUT pump_leg
Xleg2 VDD IN OUT pump_leg
Xleg3 VDD IN OUT pump_leg
Nsink0 OUT bias VSS VSS nmos_lvt l=40n nfin=1 $ 1 fin: sink unit
Nsink1 OUT bias VSS VSS nmos_lvt l=40n nfin=1 $ 1 fin: sink unit
Nafter OUT OUT VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: clamp
.ends pump
