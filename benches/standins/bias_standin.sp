* bias stand-in: ideal 5 uA references into the diode devices, rest voltages from vdd
.subckt bias VDD VSS EN IBN IBP VPM VPM_LO VPM_HI VMID
Bn VDD IBN I = 5u * (v(EN, VSS) > 0.5 * {vdd})
Ndn IBN IBN VSS VSS nmos_lvt l=40n nfin=4
Bp IBP VSS I = 5u * (v(EN, VSS) > 0.5 * {vdd})
Ndp IBP IBP VDD VDD pmos_lvt l=40n nfin=4

* rest voltages
Epm pm VSS VDD VSS 0.5
Rpm pm VPM 1k
Elo lo VSS VDD VSS 0.5
Vlo lo lo_shift 80m
Rlo lo_shift VPM_LO 1k
Ehi hi VSS VDD VSS 0.5
Vhi hi_shift hi 80m
Rhi hi_shift VPM_HI 1k
Emid mid VSS VDD VSS 0.46
Rmid mid VMID 1k
.ends bias
