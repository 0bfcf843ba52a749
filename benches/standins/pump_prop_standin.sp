* pump_prop stand-in: ideal 20 uA up and down currents into 300 fF and 10 kohm to VPM
.subckt pump_prop VDD VSS UP DN EN TRIM0 TRIM1 TRIM2 TRIM3 IBN IBP PRESET VPM VPROP CUT FUP FDN

* up raises VPROP, as the transistor pump does
Bpump VPROP VSS I = 20u * (v(DN, VSS) - v(UP, VSS)) / {vdd} * v(EN, VSS) / {vdd}
Cp VPROP VSS 300f
Rp VPROP VPM 10k

* preset to VPM
Spreset VPROP VPM PRESET VSS preset_switch
.model preset_switch sw vt={0.5 * vdd} vh=0.01 ron=1k roff=1e12
.ends pump_prop
