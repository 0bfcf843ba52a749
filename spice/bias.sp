* bias: v/r reference current, ladder voltages and their buffers
.subckt bias VDD VSS EN IBN IBP VPM VPM_LO VPM_HI VMID

* enable
Nenb_p enb EN VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: static load only
Nenb_n enb EN VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: static load only

* ladder, 2 uA at 0.7 V
R1 VDD tap_hi {135k*rscale}
R2 tap_hi tap_pm {40k*rscale}
R3 tap_pm tap_mid {14k*rscale}
R4 tap_mid tap_lo {26k*rscale}
R5 tap_lo ladder_foot {135k*rscale}
Nladder ladder_foot EN VSS VSS nmos_lvt l=20n nfin=4 $ 4 fins: 2 mV drop, under 0.3 % of the taps

* servo, vdd/2 across rref sets iref
* the amplifier drives ibp itself, so the pumps copy the very units that carry iref, and cibp is its
* dominant pole
* the pair is split into eight units a side and its load is degenerated to keep the offset near 5 mV
Nservo_tail servo_tail IBN VSS VSS nmos_lvt l=40n nfin=2 $ 2 bias fins: 2.5 uA tail
Nservo_sense0 servo_load rr servo_tail VSS nmos_lvt l=40n nfin=1 $ 1 fin: an eighth of the pair
Nservo_sense1 servo_load rr servo_tail VSS nmos_lvt l=40n nfin=1 $ 1 fin: an eighth of the pair
Nservo_sense2 servo_load rr servo_tail VSS nmos_lvt l=40n nfin=1 $ 1 fin: an eighth of the pair
Nservo_sense3 servo_load rr servo_tail VSS nmos_lvt l=40n nfin=1 $ 1 fin: an eighth of the pair
Nservo_sense4 servo_load rr servo_tail VSS nmos_lvt l=40n nfin=1 $ 1 fin: an eighth of the pair
Nservo_sense5 servo_load rr servo_tail VSS nmos_lvt l=40n nfin=1 $ 1 fin: an eighth of the pair
Nservo_sense6 servo_load rr servo_tail VSS nmos_lvt l=40n nfin=1 $ 1 fin: an eighth of the pair
Nservo_sense7 servo_load rr servo_tail VSS nmos_lvt l=40n nfin=1 $ 1 fin: an eighth of the pair
Nservo_ref0 IBP tap_pm servo_tail VSS nmos_lvt l=40n nfin=1 $ 1 fin: an eighth of the pair
Nservo_ref1 IBP tap_pm servo_tail VSS nmos_lvt l=40n nfin=1 $ 1 fin: an eighth of the pair
Nservo_ref2 IBP tap_pm servo_tail VSS nmos_lvt l=40n nfin=1 $ 1 fin: an eighth of the pair
Nservo_ref3 IBP tap_pm servo_tail VSS nmos_lvt l=40n nfin=1 $ 1 fin: an eighth of the pair
Nservo_ref4 IBP tap_pm servo_tail VSS nmos_lvt l=40n nfin=1 $ 1 fin: an eighth of the pair
Nservo_ref5 IBP tap_pm servo_tail VSS nmos_lvt l=40n nfin=1 $ 1 fin: an eighth of the pair
Nservo_ref6 IBP tap_pm servo_tail VSS nmos_lvt l=40n nfin=1 $ 1 fin: an eighth of the pair
Nservo_ref7 IBP tap_pm servo_tail VSS nmos_lvt l=40n nfin=1 $ 1 fin: an eighth of the pair
Rservo_diode0 VDD servo_diode0_foot {200k*rscale}
Nservo_diode0 servo_load servo_load servo_diode0_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: a quarter of the load
Rservo_diode1 VDD servo_diode1_foot {200k*rscale}
Nservo_diode1 servo_load servo_load servo_diode1_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: a quarter of the load
Rservo_diode2 VDD servo_diode2_foot {200k*rscale}
Nservo_diode2 servo_load servo_load servo_diode2_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: a quarter of the load
Rservo_diode3 VDD servo_diode3_foot {200k*rscale}
Nservo_diode3 servo_load servo_load servo_diode3_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: a quarter of the load
Rservo_mirror0 VDD servo_mirror0_foot {200k*rscale}
Nservo_mirror0 IBP servo_load servo_mirror0_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: a quarter of the load
Rservo_mirror1 VDD servo_mirror1_foot {200k*rscale}
Nservo_mirror1 IBP servo_load servo_mirror1_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: a quarter of the load
Rservo_mirror2 VDD servo_mirror2_foot {200k*rscale}
Nservo_mirror2 IBP servo_load servo_mirror2_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: a quarter of the load
Rservo_mirror3 VDD servo_mirror3_foot {200k*rscale}
Nservo_mirror3 IBP servo_load servo_mirror3_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: a quarter of the load

* eight reference units into rref, 1 fin at 1.25 uA each over a degeneration resistor
Rcopy_r0 VDD copy_r0_foot {40k*rscale}
Ncopy_r0 copy_r0_mid IBP copy_r0_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: bias unit into rref
Ncopy_r0_top rr IBP copy_r0_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rcopy_r1 VDD copy_r1_foot {40k*rscale}
Ncopy_r1 copy_r1_mid IBP copy_r1_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: bias unit into rref
Ncopy_r1_top rr IBP copy_r1_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rcopy_r2 VDD copy_r2_foot {40k*rscale}
Ncopy_r2 copy_r2_mid IBP copy_r2_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: bias unit into rref
Ncopy_r2_top rr IBP copy_r2_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rcopy_r3 VDD copy_r3_foot {40k*rscale}
Ncopy_r3 copy_r3_mid IBP copy_r3_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: bias unit into rref
Ncopy_r3_top rr IBP copy_r3_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rcopy_r4 VDD copy_r4_foot {40k*rscale}
Ncopy_r4 copy_r4_mid IBP copy_r4_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: bias unit into rref
Ncopy_r4_top rr IBP copy_r4_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rcopy_r5 VDD copy_r5_foot {40k*rscale}
Ncopy_r5 copy_r5_mid IBP copy_r5_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: bias unit into rref
Ncopy_r5_top rr IBP copy_r5_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rcopy_r6 VDD copy_r6_foot {40k*rscale}
Ncopy_r6 copy_r6_mid IBP copy_r6_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: bias unit into rref
Ncopy_r6_top rr IBP copy_r6_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rcopy_r7 VDD copy_r7_foot {40k*rscale}
Ncopy_r7 copy_r7_mid IBP copy_r7_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: bias unit into rref
Ncopy_r7_top rr IBP copy_r7_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rref rr VSS {35k*rscale}

* ibn line
* the copy is self-cascoded, so ibn carries iref whatever its diode voltage
Rcopy_n0 VDD copy_n0_foot {40k*rscale}
Ncopy_n0 copy_n0_mid IBP copy_n0_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: bias unit into ibn
Ncopy_n0_top IBN IBP copy_n0_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rcopy_n1 VDD copy_n1_foot {40k*rscale}
Ncopy_n1 copy_n1_mid IBP copy_n1_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: bias unit into ibn
Ncopy_n1_top IBN IBP copy_n1_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rcopy_n2 VDD copy_n2_foot {40k*rscale}
Ncopy_n2 copy_n2_mid IBP copy_n2_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: bias unit into ibn
Ncopy_n2_top IBN IBP copy_n2_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rcopy_n3 VDD copy_n3_foot {40k*rscale}
Ncopy_n3 copy_n3_mid IBP copy_n3_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: bias unit into ibn
Ncopy_n3_top IBN IBP copy_n3_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Nibn IBN IBN VSS VSS nmos_lvt l=40n nfin=4 $ bias unit
Cibn IBN VSS {500f*cscale}
Cibp IBP VDD {500f*cscale}

* start-up
* the pull-up hangs from EN, so the leg draws nothing while the bias is off
Rstart EN kick {1000k*rscale}
Nsense kick IBN VSS VSS nmos_lvt l=40n nfin=1 $ 1 bias fin: sinks 1.25 uA against 0.7 uA
Nstart IBP kick VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: enough to lift iref off zero

* power-down
Noff_ibn IBN enb VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: holds the line
Noff_ibp IBP EN VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: holds the line against the servo

* vpm, sinks or sources 8 uA of rp in preset
* each buffer's decoupling capacitor is its dominant pole, so the first stage has no miller capacitor
Nvpm_tail vpm_tail IBN VSS VSS nmos_lvt l=40n nfin=4 $ 4 bias fins: 5 uA tail
Nvpm_ref vpm_gate tap_pm vpm_tail VSS nmos_lvt l=40n nfin=2 $ 2 fins: input pair
Nvpm_sense vpm_load VPM vpm_tail VSS nmos_lvt l=40n nfin=2 $ 2 fins: input pair
Nvpm_diode vpm_load vpm_load VDD VDD pmos_lvt l=40n nfin=2 $ 2 fins: mirror load
Nvpm_mirror vpm_gate vpm_load VDD VDD pmos_lvt l=40n nfin=2 $ 2 fins: mirror load
Nvpm_source VPM vpm_gate VDD VDD pmos_lvt l=20n nfin=4 $ 4 fins: sources 30 uA with margin
Nvpm_sink VPM IBN VSS VSS nmos_lvt l=40n nfin=12 $ 12 bias fins: 15 uA sink
Nvpm_off vpm_gate EN VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: holds a gate
Cvpm VPM VSS {4p*cscale}

* vpm_lo, sinks 8 uA of rp in preset
Nlo_tail lo_tail IBN VSS VSS nmos_lvt l=40n nfin=4 $ 4 bias fins: 5 uA tail
Nlo_ref lo_gate tap_lo lo_tail VSS nmos_lvt l=40n nfin=2 $ 2 fins: input pair
Nlo_sense lo_load VPM_LO lo_tail VSS nmos_lvt l=40n nfin=2 $ 2 fins: input pair
Nlo_diode lo_load lo_load VDD VDD pmos_lvt l=40n nfin=2 $ 2 fins: mirror load
Nlo_mirror lo_gate lo_load VDD VDD pmos_lvt l=40n nfin=2 $ 2 fins: mirror load
Nlo_source VPM_LO lo_gate VDD VDD pmos_lvt l=20n nfin=8 $ 8 fins: sources 40 uA with margin
Nlo_sink VPM_LO IBN VSS VSS nmos_lvt l=40n nfin=24 $ 24 bias fins: 30 uA, halves the droop under the preset load
Nlo_off lo_gate EN VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: holds a gate
Clo VPM_LO VSS {2p*cscale}

* vpm_hi, sources 8 uA of rp in preset
Nhi_tail hi_tail IBN VSS VSS nmos_lvt l=40n nfin=4 $ 4 bias fins: 5 uA tail
Nhi_ref hi_gate tap_hi hi_tail VSS nmos_lvt l=40n nfin=2 $ 2 fins: input pair
Nhi_sense hi_load VPM_HI hi_tail VSS nmos_lvt l=40n nfin=2 $ 2 fins: input pair
Nhi_diode hi_load hi_load VDD VDD pmos_lvt l=40n nfin=2 $ 2 fins: mirror load
Nhi_mirror hi_gate hi_load VDD VDD pmos_lvt l=40n nfin=2 $ 2 fins: mirror load
Nhi_source VPM_HI hi_gate VDD VDD pmos_lvt l=20n nfin=8 $ 8 fins: sources 40 uA with margin
Nhi_sink VPM_HI IBN VSS VSS nmos_lvt l=40n nfin=24 $ 24 bias fins: 30 uA, halves the droop under the preset load
Nhi_off hi_gate EN VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: holds a gate
Chi VPM_HI VSS {2p*cscale}

* vmid, takes the integral pump's idle current and the 10 pF preset
Nmid_tail mid_tail IBN VSS VSS nmos_lvt l=40n nfin=4 $ 4 bias fins: 5 uA tail
Nmid_ref mid_gate tap_mid mid_tail VSS nmos_lvt l=40n nfin=2 $ 2 fins: input pair
Nmid_sense mid_load VMID mid_tail VSS nmos_lvt l=40n nfin=2 $ 2 fins: input pair
Nmid_diode mid_load mid_load VDD VDD pmos_lvt l=40n nfin=2 $ 2 fins: mirror load
Nmid_mirror mid_gate mid_load VDD VDD pmos_lvt l=40n nfin=2 $ 2 fins: mirror load
Nmid_source VMID mid_gate VDD VDD pmos_lvt l=20n nfin=12 $ 12 fins: sources the preset charge
Nmid_sink VMID IBN VSS VSS nmos_lvt l=40n nfin=32 $ 32 bias fins: 40 uA, 0.2 V off 10 pF in 50 ns
Nmid_off mid_gate EN VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: holds a gate
Cmid VMID VSS {2p*cscale}

* wire load
Cw_enb enb VSS {cwire}
Cw_tap_hi tap_hi VSS {cwire}
Cw_tap_pm tap_pm VSS {cwire}
Cw_tap_mid tap_mid VSS {cwire}
Cw_tap_lo tap_lo VSS {cwire}
Cw_ladder_foot ladder_foot VSS {cwire}
Cw_servo_tail servo_tail VSS {cwire}
Cw_servo_load servo_load VSS {cwire}
Cw_rr rr VSS {cwire}
Cw_kick kick VSS {cwire}
Cw_vpm_tail vpm_tail VSS {cwire}
Cw_vpm_load vpm_load VSS {cwire}
Cw_vpm_gate vpm_gate VSS {cwire}
Cw_lo_tail lo_tail VSS {cwire}
Cw_lo_load lo_load VSS {cwire}
Cw_lo_gate lo_gate VSS {cwire}
Cw_hi_tail hi_tail VSS {cwire}
Cw_hi_load hi_load VSS {cwire}
Cw_hi_gate hi_gate VSS {cwire}
Cw_mid_tail mid_tail VSS {cwire}
Cw_mid_load mid_load VSS {cwire}
Cw_mid_gate mid_gate VSS {cwire}
Cw_copy_r0_foot copy_r0_foot VSS {cwire}
Cw_copy_r0_mid copy_r0_mid VSS {cwire}
Cw_copy_r1_foot copy_r1_foot VSS {cwire}
Cw_copy_r1_mid copy_r1_mid VSS {cwire}
Cw_copy_r2_foot copy_r2_foot VSS {cwire}
Cw_copy_r2_mid copy_r2_mid VSS {cwire}
Cw_copy_r3_foot copy_r3_foot VSS {cwire}
Cw_copy_r3_mid copy_r3_mid VSS {cwire}
Cw_copy_n0_foot copy_n0_foot VSS {cwire}
Cw_copy_n0_mid copy_n0_mid VSS {cwire}
Cw_copy_n1_foot copy_n1_foot VSS {cwire}
Cw_copy_n1_mid copy_n1_mid VSS {cwire}
Cw_copy_n2_foot copy_n2_foot VSS {cwire}
Cw_copy_n2_mid copy_n2_mid VSS {cwire}
Cw_copy_n3_foot copy_n3_foot VSS {cwire}
Cw_copy_n3_mid copy_n3_mid VSS {cwire}
Cw_copy_r4_foot copy_r4_foot VSS {cwire}
Cw_copy_r4_mid copy_r4_mid VSS {cwire}
Cw_copy_r5_foot copy_r5_foot VSS {cwire}
Cw_copy_r5_mid copy_r5_mid VSS {cwire}
Cw_copy_r6_foot copy_r6_foot VSS {cwire}
Cw_copy_r6_mid copy_r6_mid VSS {cwire}
Cw_copy_r7_foot copy_r7_foot VSS {cwire}
Cw_copy_r7_mid copy_r7_mid VSS {cwire}
Cw_servo_diode0_foot servo_diode0_foot VSS {cwire}
Cw_servo_diode1_foot servo_diode1_foot VSS {cwire}
Cw_servo_diode2_foot servo_diode2_foot VSS {cwire}
Cw_servo_diode3_foot servo_diode3_foot VSS {cwire}
Cw_servo_mirror0_foot servo_mirror0_foot VSS {cwire}
Cw_servo_mirror1_foot servo_mirror1_foot VSS {cwire}
Cw_servo_mirror2_foot servo_mirror2_foot VSS {cwire}
Cw_servo_mirror3_foot servo_mirror3_foot VSS {cwire}
.ends bias
