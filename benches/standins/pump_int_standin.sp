* pump_int stand-in: ideal 10 uA up and down currents on 10 pF
.subckt pump_int VDD VSS UP DN HOLD BAL0 BAL1 BAL2 BAL3 IBN IBP PRESET VMID VINT

* up raises VINT, as the transistor pump does
Bpump VINT VSS I = 10u * (v(DN, VSS) - v(UP, VSS)) / {vdd} * (1 - v(HOLD, VSS) / {vdd})
Ci VINT VSS 10p

* preset
Spreset VINT VMID PRESET VSS preset_switch
.model preset_switch sw vt={0.5 * vdd} vh=0.01 ron=1k roff=1e12
.ends pump_int
