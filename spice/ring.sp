* ring: placeholder
.subckt ring VDD VSS EN VINT VPROP BAND0 BAND1 BAND2 BAND3 PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7
.ends ring
