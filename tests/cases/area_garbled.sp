* area_garbled: a transistor line with its fin count missing

.subckt area_garbled A Y VDD VSS
Nin Y A VSS VSS nmos_rvt l=20n nfin=
.ends
