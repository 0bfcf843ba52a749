* pump_prop stand-in: ideal 20 uA up and down currents into 300 fF and 10 kohm to VPM
.subckt pump_prop VDD VSS UP DN EN TRIM0 TRIM1 TRIM2 TRIM3 IBN IBP PRESET PSEL VPM VPM_LO VPM_HI VPROP

* up raises VPROP, as the transistor pump does
Bpump VPROP VSS I = 20u * (v(DN, VSS) - v(UP, VSS)) / {vdd} * v(EN, VSS) / {vdd}
Cp VPROP VSS 300f
Rp VPROP VPM 10k

* preset to VPM_LO or VPM_HI
Slow VPROP VPM_LO low VSS preset_switch
Shigh VPROP VPM_HI high VSS preset_switch
Blow low VSS V = v(PRESET, VSS) * (1 - v(PSEL, VSS) / {vdd})
Bhigh high VSS V = v(PRESET, VSS) * v(PSEL, VSS) / {vdd}
.model preset_switch sw vt={0.5 * vdd} vh=0.01 ron=1k roff=1e12
.ends pump_prop
