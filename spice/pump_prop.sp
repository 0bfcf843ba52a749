* pump_prop: proportional charge pump with geometric trim, into cp and rp
.subckt pump_prop VDD VSS UP DN EN TRIM0 TRIM1 TRIM2 TRIM3 IBN IBP PRESET VPM VPROP CUT FUP FDN

* pump control
* a command reaches a switch from the pfd while CUT is low, or from FUP and FDN, with EN over both
Ncutb_p cutb CUT VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: static
Ncutb_n cutb CUT VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: static
Npreb_p preb PRESET VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: preset gate
Npreb_n preb PRESET VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: preset gate
Nup_switch_pa up_switch EN VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: switch and inverter in 10 ps
Nup_switch_pb up_switch_mid UP VDD VDD pmos_lvt l=20n nfin=4 $ stacked, twice the single pull-up
Nup_switch_pc up_switch_mid cutb VDD VDD pmos_lvt l=20n nfin=4 $ stacked, twice the single pull-up
Nup_switch_pd up_switch FUP up_switch_mid VDD pmos_lvt l=20n nfin=4 $ stacked, twice the single pull-up
Nup_switch_na up_switch EN up_stack VSS nmos_lvt l=20n nfin=4 $ stacked, twice the inverter
Nup_switch_nb up_stack UP up_cut VSS nmos_lvt l=20n nfin=6 $ three high, three times the inverter
Nup_switch_nc up_cut cutb VSS VSS nmos_lvt l=20n nfin=6 $ three high, three times the inverter
Nup_switch_nd up_stack FUP VSS VSS nmos_lvt l=20n nfin=4 $ stacked, twice the inverter
Nup_dump_p up_dump up_switch VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: one switch gate
Nup_dump_n up_dump up_switch VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: one switch gate
Ndown_dump_pa down_dump EN VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: switch and inverter in 10 ps
Ndown_dump_pb down_dump_mid DN VDD VDD pmos_lvt l=20n nfin=4 $ stacked, twice the single pull-up
Ndown_dump_pc down_dump_mid cutb VDD VDD pmos_lvt l=20n nfin=4 $ stacked, twice the single pull-up
Ndown_dump_pd down_dump FDN down_dump_mid VDD pmos_lvt l=20n nfin=4 $ stacked, twice the single pull-up
Ndown_dump_na down_dump EN down_stack VSS nmos_lvt l=20n nfin=4 $ stacked, twice the inverter
Ndown_dump_nb down_stack DN down_cut VSS nmos_lvt l=20n nfin=6 $ three high, three times the inverter
Ndown_dump_nc down_cut cutb VSS VSS nmos_lvt l=20n nfin=6 $ three high, three times the inverter
Ndown_dump_nd down_stack FDN VSS VSS nmos_lvt l=20n nfin=4 $ stacked, twice the inverter
Ndown_switch_p down_switch down_dump VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: one switch gate
Ndown_switch_n down_switch down_dump VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: one switch gate
Ntrimb0_p trimb0 TRIM0 VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: static
Ntrimb0_n trimb0 TRIM0 VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: static
Ntrimb2_p trimb2 TRIM2 VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: static
Ntrimb2_n trimb2 TRIM2 VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: static

* trim bit 3, x13/9
* every mirror is self-cascoded, which holds its ratio while the stage voltages move over the corners
* the chain starts from ibn, so ibp is not used in this cell
Nbit3_fixed bit3_fixed_mid IBN VSS VSS nmos_lvt l=40n nfin=9 $ 9 bias fins: 11.25 uA
Nbit3_fixed_top stage1 IBN bit3_fixed_mid VSS nmos_slvt l=20n nfin=36 $ self-cascode, 4 to 1
Nbit3_leg bit3_leg_mid IBN VSS VSS nmos_lvt l=40n nfin=4 $ 4 bias fins: 5 uA
Nbit3_leg_top bit3_leg IBN bit3_leg_mid VSS nmos_slvt l=20n nfin=16 $ self-cascode, 4 to 1
Nbit3_switch stage1 TRIM3 bit3_leg VSS nmos_slvt l=20n nfin=4 $ 4 fins: small drop at 5 uA
Nstage1 stage1_mid stage1 VDD VDD pmos_lvt l=40n nfin=9 $ 9 fins: 1.25 uA a fin at code 0
Nstage1_top stage1 stage1 stage1_mid VDD pmos_slvt l=20n nfin=36 $ self-cascode, 4 to 1

* trim bit 2, x6/5
Nbit2_fixed bit2_fixed_mid stage1 VDD VDD pmos_lvt l=40n nfin=5 $ 5 fins: 6.25 uA
Nbit2_fixed_top stage2 stage1 bit2_fixed_mid VDD pmos_slvt l=20n nfin=20 $ self-cascode, 4 to 1
Nbit2_leg bit2_leg_mid stage1 VDD VDD pmos_lvt l=40n nfin=1 $ 1 fin: one fifth
Nbit2_leg_top bit2_leg stage1 bit2_leg_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Nbit2_switch stage2 trimb2 bit2_leg VDD pmos_lvt l=20n nfin=1 $ 1 fin: small drop at 1.5 uA
Nstage2 stage2_mid stage2 VSS VSS nmos_lvt l=40n nfin=5 $ 5 fins: 1.25 uA a fin at code 0
Nstage2_top stage2 stage2 stage2_mid VSS nmos_slvt l=20n nfin=20 $ self-cascode, 4 to 1

* trim bit 1, x11/10
Nbit1_fixed bit1_fixed_mid stage2 VSS VSS nmos_lvt l=40n nfin=10 $ 10 fins: 12.5 uA
Nbit1_fixed_top stage3 stage2 bit1_fixed_mid VSS nmos_slvt l=20n nfin=40 $ self-cascode, 4 to 1
Nbit1_leg bit1_leg_mid stage2 VSS VSS nmos_lvt l=40n nfin=1 $ 1 fin: one tenth
Nbit1_leg_top bit1_leg stage2 bit1_leg_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Nbit1_switch stage3 TRIM1 bit1_leg VSS nmos_slvt l=20n nfin=1 $ 1 fin: small drop at 1.5 uA
Nstage3 stage3_mid stage3 VDD VDD pmos_lvt l=40n nfin=17 $ 17 fins: 20 of them give 20 uA at code 8 after the ibn mirror's loss
Nstage3_top stage3 stage3 stage3_mid VDD pmos_slvt l=20n nfin=68 $ self-cascode, 4 to 1

* trim bit 0, x21/20, up source
Nbit0_up_fixed bit0_up_fixed_mid stage3 VDD VDD pmos_lvt l=40n nfin=20 $ 20 fins: 14 uA at code 0
Nbit0_up_fixed_top up_source stage3 bit0_up_fixed_mid VDD pmos_slvt l=20n nfin=80 $ self-cascode, 4 to 1
Nbit0_up_leg bit0_up_leg_mid stage3 VDD VDD pmos_lvt l=40n nfin=1 $ 1 fin: one twentieth
Nbit0_up_leg_top bit0_up_leg stage3 bit0_up_leg_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Nbit0_up_switch up_source trimb0 bit0_up_leg VDD pmos_lvt l=20n nfin=1 $ 1 fin: small drop at 1.5 uA

* trim bit 0, x21/20, down sink
Nbit0_down_fixed bit0_down_fixed_mid stage3 VDD VDD pmos_lvt l=40n nfin=20 $ 20 fins: copy of the up source
Nbit0_down_fixed_top stage4 stage3 bit0_down_fixed_mid VDD pmos_slvt l=20n nfin=80 $ self-cascode, 4 to 1
Nbit0_down_leg bit0_down_leg_mid stage3 VDD VDD pmos_lvt l=40n nfin=1 $ 1 fin: one twentieth
Nbit0_down_leg_top bit0_down_leg stage3 bit0_down_leg_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Nbit0_down_switch stage4 trimb0 bit0_down_leg VDD pmos_lvt l=20n nfin=1 $ 1 fin: small drop at 1.5 uA
Nstage4 stage4_mid stage4 VSS VSS nmos_lvt l=40n nfin=20 $ 20 fins: mirror into the sink
Nstage4_top stage4 stage4 stage4_mid VSS nmos_slvt l=20n nfin=80 $ self-cascode, 4 to 1
Ndown_main down_main_mid stage4 VSS VSS nmos_lvt l=40n nfin=20 $ 20 fins: equal to the up source
Ndown_main_top down_sink stage4 down_main_mid VSS nmos_slvt l=20n nfin=80 $ self-cascode, 4 to 1

* steering switches
* idle current flows into vpm, which holds an open switch's source near vprop and cuts its leakage
Nout_up VPROP up_switch up_source VDD pmos_slvt l=20n nfin=8 $ 8 fins: 28 uA down to 0.15 V
Ndump_up VPM up_dump up_source VDD pmos_slvt l=20n nfin=8 $ 8 fins: same as the output switch
Nout_down VPROP down_switch down_sink VSS nmos_slvt l=20n nfin=4 $ 4 fins: 28 uA up to 0.55 V
Ndump_down VPM down_dump down_sink VSS nmos_slvt l=20n nfin=4 $ 4 fins: same as the output switch

* preset to vpm
Npreset_n VPROP PRESET VPM VSS nmos_slvt l=20n nfin=64 $ 64 fins: 100 ohm, 1 % of rp
Npreset_p VPROP preb VPM VDD pmos_slvt l=20n nfin=64 $ 64 fins: 100 ohm, 1 % of rp

* filter
Rp VPROP VPM {10k*rscale}
Cp VPROP VPM {300f*cscale}

* wire load
Cw_cutb cutb VSS {cwire}
Cw_preb preb VSS {cwire}
Cw_up_switch up_switch VSS {cwire}
Cw_up_switch_mid up_switch_mid VSS {cwire}
Cw_up_cut up_cut VSS {cwire}
Cw_up_stack up_stack VSS {cwire}
Cw_up_dump up_dump VSS {cwire}
Cw_down_dump down_dump VSS {cwire}
Cw_down_dump_mid down_dump_mid VSS {cwire}
Cw_down_cut down_cut VSS {cwire}
Cw_down_stack down_stack VSS {cwire}
Cw_down_switch down_switch VSS {cwire}
Cw_trimb0 trimb0 VSS {cwire}
Cw_trimb2 trimb2 VSS {cwire}
Cw_bit3_fixed_mid bit3_fixed_mid VSS {cwire}
Cw_bit3_leg_mid bit3_leg_mid VSS {cwire}
Cw_bit3_leg bit3_leg VSS {cwire}
Cw_stage1_mid stage1_mid VSS {cwire}
Cw_stage1 stage1 VSS {cwire}
Cw_bit2_fixed_mid bit2_fixed_mid VSS {cwire}
Cw_bit2_leg_mid bit2_leg_mid VSS {cwire}
Cw_bit2_leg bit2_leg VSS {cwire}
Cw_stage2_mid stage2_mid VSS {cwire}
Cw_stage2 stage2 VSS {cwire}
Cw_bit1_fixed_mid bit1_fixed_mid VSS {cwire}
Cw_bit1_leg_mid bit1_leg_mid VSS {cwire}
Cw_bit1_leg bit1_leg VSS {cwire}
Cw_stage3_mid stage3_mid VSS {cwire}
Cw_stage3 stage3 VSS {cwire}
Cw_bit0_up_fixed_mid bit0_up_fixed_mid VSS {cwire}
Cw_bit0_up_leg_mid bit0_up_leg_mid VSS {cwire}
Cw_bit0_up_leg bit0_up_leg VSS {cwire}
Cw_bit0_down_fixed_mid bit0_down_fixed_mid VSS {cwire}
Cw_bit0_down_leg_mid bit0_down_leg_mid VSS {cwire}
Cw_bit0_down_leg bit0_down_leg VSS {cwire}
Cw_stage4_mid stage4_mid VSS {cwire}
Cw_stage4 stage4 VSS {cwire}
Cw_down_main_mid down_main_mid VSS {cwire}
Cw_up_source up_source VSS {cwire}
Cw_down_sink down_sink VSS {cwire}
.ends pump_prop
