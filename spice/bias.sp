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
Nservo_tail servo_tail IBN VSS VSS nmos_lvt l=40n nfin=2 $ 2 bias fins: 2.5 uA tail
Nservo_ref servo_load tap_pm servo_tail VSS nmos_lvt l=40n nfin=2 $ 2 fins: offset small beside 350 mV
Nservo_sense servo rr servo_tail VSS nmos_lvt l=40n nfin=2 $ 2 fins: offset small beside 350 mV
Nservo_diode servo_load servo_load VDD VDD pmos_lvt l=40n nfin=2 $ 2 fins: mirror load
Nservo_mirror servo servo_load VDD VDD pmos_lvt l=40n nfin=2 $ 2 fins: mirror load
Cservo servo VSS {200f*cscale}
Ndrive pref servo VSS VSS nmos_rvt l=40n nfin=2 $ rvt: holds the servo output above the pair's tail
Npref pref_mid pref VDD VDD pmos_lvt l=40n nfin=4 $ bias unit
Npref_top pref pref pref_mid VDD pmos_slvt l=20n nfin=16 $ self-cascode, 4 to 1
Ncopy_r copy_r_mid pref VDD VDD pmos_lvt l=40n nfin=4 $ bias unit into rref
Ncopy_r_top rr pref copy_r_mid VDD pmos_slvt l=20n nfin=16 $ self-cascode, 4 to 1
Rref rr VSS {70k*rscale}

* bias lines
* the copies are self-cascoded, so ibn and ibp carry iref whatever their diode voltages
Ncopy_n copy_n_mid pref VDD VDD pmos_lvt l=40n nfin=4 $ bias unit into ibn
Ncopy_n_top IBN pref copy_n_mid VDD pmos_slvt l=20n nfin=16 $ self-cascode, 4 to 1
Nibn IBN IBN VSS VSS nmos_lvt l=40n nfin=4 $ bias unit
Ncopy_p copy_p_mid pref VDD VDD pmos_lvt l=40n nfin=4 $ bias unit into the ibp feed
Ncopy_p_top nref pref copy_p_mid VDD pmos_slvt l=20n nfin=16 $ self-cascode, 4 to 1
Nnref nref_mid nref VSS VSS nmos_lvt l=40n nfin=4 $ bias unit
Nnref_top nref nref nref_mid VSS nmos_slvt l=20n nfin=16 $ self-cascode, 4 to 1
Nibp_feed ibp_feed_mid nref VSS VSS nmos_lvt l=40n nfin=4 $ bias unit into ibp
Nibp_feed_top IBP nref ibp_feed_mid VSS nmos_slvt l=20n nfin=16 $ self-cascode, 4 to 1
Nibp IBP IBP VDD VDD pmos_lvt l=40n nfin=4 $ bias unit
Cibn IBN VSS {500f*cscale}
Cibp IBP VDD {500f*cscale}

* start-up
* the pull-up hangs from EN, so the leg draws nothing while the bias is off
Rstart EN kick {1000k*rscale}
Nsense kick IBN VSS VSS nmos_lvt l=40n nfin=1 $ 1 bias fin: sinks 1.25 uA against 0.7 uA
Nstart pref kick VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: enough to lift iref off zero

* power-down
Noff_servo servo enb VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: holds a gate
Noff_pref pref EN VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: holds a gate
Noff_ibn IBN enb VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: holds the line
Noff_nref nref enb VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: holds a gate
Noff_ibp IBP EN VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: holds the line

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
Cw_servo servo VSS {cwire}
Cw_pref pref VSS {cwire}
Cw_rr rr VSS {cwire}
Cw_kick kick VSS {cwire}
Cw_pref_mid pref_mid VSS {cwire}
Cw_copy_r_mid copy_r_mid VSS {cwire}
Cw_copy_n_mid copy_n_mid VSS {cwire}
Cw_copy_p_mid copy_p_mid VSS {cwire}
Cw_nref nref VSS {cwire}
Cw_nref_mid nref_mid VSS {cwire}
Cw_ibp_feed_mid ibp_feed_mid VSS {cwire}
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
.ends bias
