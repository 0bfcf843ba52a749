* bias: v/r reference current, ladder voltages and their buffers
.subckt bias VDD VSS EN IBN IBP VPM VPM_LO VPM_HI VMID

* enable
Nenb_p enb EN VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: static load only
Nenb_n enb EN VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: static load only

* precharge pulse, about 200 ns from en
* the delay is an rc, so it follows the passive corner, and enb empties it at once so that a quick
* restart gets the whole pulse
Rpre_delay EN pre_delay {1000k*rscale}
Cpre_delay pre_delay VSS {300f*cscale}
Npre_reset pre_delay enb VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: empties 300 fF within a few ns
Nearly_p early pre_delay VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: static load only
Nearly_n early pre_delay VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: static load only
Npre_b_p1 pre_b EN VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: drives two gates
Npre_b_p2 pre_b early VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: drives two gates
Npre_b_n1 pre_b EN pre_stack VSS nmos_lvt l=20n nfin=2 $ 2 fins: stacked pull-down as strong as a pull-up
Npre_b_n2 pre_stack early VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: stacked pull-down as strong as a pull-up
Npre_p pre pre_b VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: drives the bottom switch
Npre_n pre pre_b VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: drives the bottom switch

* ladder, 2 uA at 0.7 V
R1 VDD tap_hi {135k*rscale}
R2 tap_hi tap_pm {40k*rscale}
R3 tap_pm tap_mid {14k*rscale}
R4 tap_mid tap_lo {26k*rscale}
R5 tap_lo ladder_foot {135k*rscale}
Nladder ladder_foot EN VSS VSS nmos_lvt l=20n nfin=4 $ 4 fins: 2 mV drop, under 0.3 % of the taps

* vpm tap filter, 10 pF against the ladder's 87.5k, a 180 kHz corner
* the filter would take about 1 us to settle, so a copy of the tap with a 1k source resistance holds it
* during the precharge pulse
* the switches' leakage (45 nA out of the top one against 13 nA into the bottom one at slow) lifts the tap
* by 3 mV there, and weaker switches would slow the precharge by as much as they cut it
Cpm tap_pm VSS {10p*cscale}
Npre_top pre_top pre_b VDD VDD pmos_lvt l=20n nfin=18 $ 18 fins: about as strong as the bottom switch
Rpre_top pre_top tap_pm {2k*rscale}
Rpre_bottom tap_pm pre_bottom {2k*rscale}
Npre_bottom pre_bottom pre VSS VSS nmos_lvt l=20n nfin=12 $ 12 fins: drop small against 2k

* servo, vdd/2 across rref sets iref
* the amplifier drives ibp itself, so the pumps copy the very units that carry iref, and cibp is its
* dominant pole
* the pair has eight units a side and its load is degenerated to keep the offset near 5 mV
Nservo_tail servo_tail IBN VSS VSS nmos_lvt l=40n nfin=2 $ 2 bias fins: 2.5 uA tail
Nservo_sense servo_load rr servo_tail VSS nmos_lvt l=40n nfin=8 $ 8 units of servo_sense: 1 fin each
Nservo_ref IBP tap_pm servo_tail VSS nmos_lvt l=40n nfin=8 $ 8 units of servo_ref: 1 fin each
Rservo_diode VDD servo_diode_foot {50k*rscale}
Nservo_diode servo_load servo_load servo_diode_foot VDD pmos_lvt l=40n nfin=4 $ 4 units of servo_diode: 1 fin over 200k each
Rservo_mirror VDD servo_mirror_foot {50k*rscale}
Nservo_mirror IBP servo_load servo_mirror_foot VDD pmos_lvt l=40n nfin=4 $ 4 units of servo_mirror: 1 fin over 200k each

* reference units
* a unit is 1 fin at 1.25 uA over 40k of degeneration, self-cascoded 4 to 1 so that its current holds
* whatever the voltage below it
Rcopy_r VDD copy_r_foot {5k*rscale}
Ncopy_r copy_r_mid IBP copy_r_foot VDD pmos_lvt l=40n nfin=8 $ 8 units of copy_r: into rref
Ncopy_r_top rr IBP copy_r_mid VDD pmos_slvt l=20n nfin=32 $ 8 units of copy_r: cascode
Rref rr VSS {35k*rscale}

* ibn line
Rcopy_n VDD copy_n_foot {10k*rscale}
Ncopy_n copy_n_mid IBP copy_n_foot VDD pmos_lvt l=40n nfin=4 $ 4 units of copy_n: into ibn
Ncopy_n_top IBN IBP copy_n_mid VDD pmos_slvt l=20n nfin=16 $ 4 units of copy_n: cascode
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
* the input pair takes 60 of the 70 uA that the vpm_lo and vpm_hi buffers drew, since its noise reaches the
* ring through the proportional header
Nvpm_tail vpm_tail IBN VSS VSS nmos_lvt l=40n nfin=52 $ 52 bias fins: 65 uA tail
Nvpm_ref vpm_gate tap_pm vpm_tail VSS nmos_lvt l=40n nfin=16 $ 16 fins: input pair, 2 uA a fin
Nvpm_sense vpm_load VPM vpm_tail VSS nmos_lvt l=40n nfin=16 $ 16 fins: input pair, 2 uA a fin
Nvpm_diode vpm_load vpm_load VDD VDD pmos_lvt l=40n nfin=12 $ 12 fins: mirror load at the output device's gate voltage
Nvpm_mirror vpm_gate vpm_load VDD VDD pmos_lvt l=40n nfin=12 $ 12 fins: mirror load at the output device's gate voltage
Nvpm_source VPM vpm_gate VDD VDD pmos_lvt l=20n nfin=4 $ 4 fins: sources 30 uA with margin
Nvpm_sink VPM IBN VSS VSS nmos_lvt l=40n nfin=12 $ 12 bias fins: 15 uA sink
Nvpm_off vpm_gate EN VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: holds a gate
Cvpm VPM VSS {4p*cscale}

* vpm_lo and vpm_hi are no longer used, and stay as unbuffered ladder taps so that the port list holds
Rlo tap_lo VPM_LO {100k*rscale}
Rhi tap_hi VPM_HI {100k*rscale}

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
Cw_pre_delay pre_delay VSS {cwire}
Cw_early early VSS {cwire}
Cw_pre_b pre_b VSS {cwire}
Cw_pre_stack pre_stack VSS {cwire}
Cw_pre pre VSS {cwire}
Cw_pre_top pre_top VSS {cwire}
Cw_pre_bottom pre_bottom VSS {cwire}
Cw_vpm_tail vpm_tail VSS {cwire}
Cw_vpm_load vpm_load VSS {cwire}
Cw_vpm_gate vpm_gate VSS {cwire}
Cw_mid_tail mid_tail VSS {cwire}
Cw_mid_load mid_load VSS {cwire}
Cw_mid_gate mid_gate VSS {cwire}
Cw_copy_r_foot copy_r_foot VSS {cwire}
Cw_copy_r_mid copy_r_mid VSS {cwire}
Cw_copy_n_foot copy_n_foot VSS {cwire}
Cw_copy_n_mid copy_n_mid VSS {cwire}
Cw_servo_diode_foot servo_diode_foot VSS {cwire}
Cw_servo_mirror_foot servo_mirror_foot VSS {cwire}
.ends bias
