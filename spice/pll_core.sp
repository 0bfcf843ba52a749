* pll_core: blocks of the loop, connected

.subckt pll_core VDD VSS REF FB SIGN CLKOUT VINT VPROP P0 P1 P2 P3 P4 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 BAND0 BAND1 BAND2 BAND3 DTRIM0 DTRIM1 PTRIM0 PTRIM1 PTRIM2 PTRIM3 BAL0 BAL1 BAL2 BAL3 EN ARM HOLD PEN PRESET_INT PRESET_PROP CUT FUP FDN OEN TRIP
xbias VDD VSS EN IBN IBP VPM VPM_LO VPM_HI VMID bias
xdtc VDD VSS REF REF_D CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 DTRIM0 DTRIM1 IBN dtc
xpfd VDD VSS REF_D FB ARM UP UPB DN DNB SIGN UPP UPPB DNP DNPB TRIP pfd
* The pumps source current on their UP input, and the ring speeds up as its header gates fall,
* so the PFD's DN drives the pumps' UP and its UP drives their DN. The proportional pump takes the
* limited copies.
xpint VDD VSS DN UP HOLD BAL0 BAL1 BAL2 BAL3 IBN IBP PRESET_INT VMID VINT pump_int
xpprop VDD VSS DNP UPP PEN PTRIM0 PTRIM1 PTRIM2 PTRIM3 IBN IBP PRESET_PROP VPM VPROP CUT FUP FDN pump_prop
xring VDD VSS EN VINT VPROP BAND0 BAND1 BAND2 BAND3 PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 ring
* SYNC is held low until the logic drives it
xmmd VDD VSS PH0 P0 P1 P2 P3 P4 REF_D VSS FB mmd
xclkout VDD VSS PH4 OEN CLKOUT clkout

* wire load
cw_ref_d REF_D VSS {cwire}
cw_up UP VSS {cwire}
cw_upb UPB VSS {cwire}
cw_dn DN VSS {cwire}
cw_dnb DNB VSS {cwire}
cw_upp UPP VSS {cwire}
cw_uppb UPPB VSS {cwire}
cw_dnp DNP VSS {cwire}
cw_dnpb DNPB VSS {cwire}
cw_ibn IBN VSS {cwire}
cw_ibp IBP VSS {cwire}
cw_vpm VPM VSS {cwire}
cw_vpm_lo VPM_LO VSS {cwire}
cw_vpm_hi VPM_HI VSS {cwire}
cw_vmid VMID VSS {cwire}
cw_ph0 PH0 VSS {cwire}
cw_ph1 PH1 VSS {cwire}
cw_ph2 PH2 VSS {cwire}
cw_ph3 PH3 VSS {cwire}
cw_ph4 PH4 VSS {cwire}
cw_ph5 PH5 VSS {cwire}
cw_ph6 PH6 VSS {cwire}
cw_ph7 PH7 VSS {cwire}
cw_ref REF VSS {cwire}
cw_fb FB VSS {cwire}
cw_sign SIGN VSS {cwire}
cw_clkout CLKOUT VSS {cwire}
cw_vint VINT VSS {cwire}
cw_vprop VPROP VSS {cwire}
cw_trip TRIP VSS {cwire}
.ends pll_core
