* pump_prop: proportional charge pump with geometric trim, into cp and rp
.subckt pump_prop VDD VSS UP DN EN TRIM0 TRIM1 TRIM2 TRIM3 IBN IBP PRESET VPM VPROP CUT FUP FDN

* static inverters
Xenb EN enb VDD VSS pump_prop_static
Npreb_p preb PRESET VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: preset gate
Npreb_n preb PRESET VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: preset gate
Xtrimb0 TRIM0 trimb0 VDD VSS pump_prop_static
Xtrimb1 TRIM1 trimb1 VDD VSS pump_prop_static
Xtrimb2 TRIM2 trimb2 VDD VSS pump_prop_static
Xtrimb3 TRIM3 trimb3 VDD VSS pump_prop_static

* controls ahead of the nands
* allow is high while EN is high and CUT low, and each forced input counts only while EN is high
Nallow_pa allow_pull CUT VDD VDD pmos_lvt l=20n nfin=2 $ stacked, twice the single pull-up
Nallow_pb allow enb allow_pull VDD pmos_lvt l=20n nfin=2 $ stacked, twice the single pull-up
Nallow_na allow CUT VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: static
Nallow_nb allow enb VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: static
Nforce_up_nand_pa force_up_b FUP VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: one inverter
Nforce_up_nand_pb force_up_b EN VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: one inverter
Nforce_up_nand_na force_up_b FUP force_up_stack VSS nmos_lvt l=20n nfin=2 $ stacked, twice the single pull-down
Nforce_up_nand_nb force_up_stack EN VSS VSS nmos_lvt l=20n nfin=2 $ stacked, twice the single pull-down
Nforce_up_p force_up force_up_b VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: 12 fins of forcing gates
Nforce_up_n force_up force_up_b VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: 12 fins of forcing gates
Nforce_down_nand_pa force_down_b FDN VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: one inverter
Nforce_down_nand_pb force_down_b EN VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: one inverter
Nforce_down_nand_na force_down_b FDN force_down_stack VSS nmos_lvt l=20n nfin=2 $ stacked, twice the single pull-down
Nforce_down_nand_nb force_down_stack EN VSS VSS nmos_lvt l=20n nfin=2 $ stacked, twice the single pull-down
Nforce_down_p force_down force_down_b VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: 12 fins of forcing gates
Nforce_down_n force_down force_down_b VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: 12 fins of forcing gates

* switch commands
* the integral pump's switch section at twice its current: each command passes a nand of the pulse and
* allow, then an inverter and a pass gate side by side, so both paths see the same three gates
* a forced input pulls the command low through its own leg and turns off a device in series with the
* nand's pull-up
* the dump switch moves first at both edges, because a break as the output switch opens leaves the
* source's charge on its node for the dump, while a break as it closes is paid back through the output
* the up path's dump gate comes from its inverter, so its pass gate is the slower one
Nup_nand_pf up_pull force_up VDD VDD pmos_lvt l=20n nfin=8 $ 8 fins: in series, keeps most of the pull-up
Nup_nand_pa up_command UP up_pull VDD pmos_lvt l=20n nfin=4 $ 4 fins: drives an inverter and a pass gate
Nup_nand_pb up_command allow up_pull VDD pmos_lvt l=20n nfin=4 $ 4 fins: drives an inverter and a pass gate
Nup_nand_na up_command UP up_stack VSS nmos_lvt l=20n nfin=8 $ stacked, twice the inverter
Nup_nand_nb up_stack allow VSS VSS nmos_lvt l=20n nfin=8 $ stacked, twice the inverter
Nup_force up_command force_up VSS VSS nmos_lvt l=20n nfin=4 $ 4 fins: as strong as the stack
Ndown_nand_pf down_pull force_down VDD VDD pmos_lvt l=20n nfin=8 $ 8 fins: in series, keeps most of the pull-up
Ndown_nand_pa down_command DN down_pull VDD pmos_lvt l=20n nfin=4 $ 4 fins: drives an inverter and a pass gate
Ndown_nand_pb down_command allow down_pull VDD pmos_lvt l=20n nfin=4 $ 4 fins: drives an inverter and a pass gate
Ndown_nand_na down_command DN down_stack VSS nmos_lvt l=20n nfin=8 $ stacked, twice the inverter
Ndown_nand_nb down_stack allow VSS VSS nmos_lvt l=20n nfin=8 $ stacked, twice the inverter
Ndown_force down_command force_down VSS VSS nmos_lvt l=20n nfin=4 $ 4 fins: as strong as the stack
Nup_inverter_p up_dump up_command VDD VDD pmos_lvt l=20n nfin=4 $ 4 fins: one switch gate
Nup_inverter_n up_dump up_command VSS VSS nmos_lvt l=20n nfin=4 $ 4 fins: one switch gate
Nup_pass_n up_command VDD up_switch VSS nmos_lvt l=40n nfin=2 $ 2 fins long: slower than the inverter
Nup_pass_p up_command VSS up_switch VDD pmos_lvt l=40n nfin=2 $ 2 fins long: slower than the inverter
Ndown_inverter_p down_switch down_command VDD VDD pmos_lvt l=20n nfin=4 $ 4 fins: one switch gate
Ndown_inverter_n down_switch down_command VSS VSS nmos_lvt l=20n nfin=4 $ 4 fins: one switch gate
Ndown_pass_n down_command VDD down_dump VSS nmos_lvt l=20n nfin=4 $ 4 fins: faster than the inverter
Ndown_pass_p down_command VSS down_dump VDD pmos_lvt l=20n nfin=4 $ 4 fins: faster than the inverter

* trim bits 0 to 2, 18 units from the bias units on ibp and legs of 1, 2 and 4 units, steps of 1/18
* three binary legs on one stage stay within 1.4 % of a geometric trim and save the two mirrors of a
* multiplying bit 2, which set most of the spread of ip*rp under mismatch
* every unit is a 1-fin device at 40 nm over its resistor, degenerated by 50 mV on the pmos side and
* 50 to 70 mV on the nmos side, which halves each device's threshold error, under a self-cascode of
* 4 fins that raises its output resistance at little headroom
* units that always conduct together are merged, so n units are one device of n fins over R/n
* the chain starts from the bias units on ibp, so ibn is not used in this cell
Rfine_fixed VDD fine_fixed_foot {2.2222k*rscale}
Nfine_fixed fine_fixed_mid IBP fine_fixed_foot VDD pmos_lvt l=40n nfin=18 $ 18 units of fine_fixed: bias units, 1.25 uA each
Nfine_fixed_top fine IBP fine_fixed_mid VDD pmos_slvt l=20n nfin=72 $ 18 units of fine_fixed: self-cascode
Rfine_leg0 VDD fine_leg0_foot {40k*rscale}
Nfine_leg0 fine_leg0_mid IBP fine_leg0_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: a bias unit for bit 0
Nfine_leg0_top fine_leg0 IBP fine_leg0_mid VDD pmos_slvt l=20n nfin=4 $ 4 fins: self-cascode
Nfine_switch0 fine trimb0 fine_leg0 VDD pmos_slvt l=20n nfin=2 $ 2 fins: 5 mV at 1.25 uA
Rfine_leg1 VDD fine_leg1_foot {20k*rscale}
Nfine_leg1 fine_leg1_mid IBP fine_leg1_foot VDD pmos_lvt l=40n nfin=2 $ 2 units of fine_leg1: bias units for bit 1
Nfine_leg1_top fine_leg1 IBP fine_leg1_mid VDD pmos_slvt l=20n nfin=8 $ 2 units of fine_leg1: self-cascode
Nfine_switch1 fine trimb1 fine_leg1 VDD pmos_slvt l=20n nfin=4 $ 4 fins: 5 mV at 2.5 uA
Rfine_leg2 VDD fine_leg2_foot {10k*rscale}
Nfine_leg2 fine_leg2_mid IBP fine_leg2_foot VDD pmos_lvt l=40n nfin=4 $ 4 units of fine_leg2: bias units for bit 2
Nfine_leg2_top fine_leg2 IBP fine_leg2_mid VDD pmos_slvt l=20n nfin=16 $ 4 units of fine_leg2: self-cascode
Nfine_switch2 fine trimb2 fine_leg2 VDD pmos_slvt l=20n nfin=8 $ 8 fins: 5 mV at 5 uA
Rstage1 stage1_foot VSS {2.2857k*rscale}
Nstage1 stage1_mid fine stage1_foot VSS nmos_lvt l=40n nfin=14 $ 14 units of stage1: 1.6 uA each at code 0, 2.2 uA at code 7
Nstage1_top fine fine stage1_mid VSS nmos_slvt l=20n nfin=56 $ 14 units of stage1: self-cascode

* trim bit 3, x13/9 on the down sink, which mirrors the stage 1 diode itself
Rdown_fixed down_fixed_foot VSS {3.5556k*rscale}
Ndown_fixed down_fixed_mid fine down_fixed_foot VSS nmos_lvt l=40n nfin=9 $ 9 units of down_fixed: stage 1 units
Ndown_fixed_top down_sink fine down_fixed_mid VSS nmos_slvt l=20n nfin=36 $ 9 units of down_fixed: self-cascode
Rdown_leg down_leg_foot VSS {8k*rscale}
Ndown_leg down_leg_mid fine down_leg_foot VSS nmos_lvt l=40n nfin=4 $ 4 units of down_leg: stage 1 units, 13/9 with the fixed 9
Ndown_leg_top down_leg fine down_leg_mid VSS nmos_slvt l=20n nfin=16 $ 4 units of down_leg: self-cascode
Ndown_leg_switch down_sink TRIM3 down_leg VSS nmos_slvt l=20n nfin=4 $ 4 fins: small drop at 9 uA

* up side, the stage 1 current turned into a pmos diode
Rturn turn_foot VSS {3.5556k*rscale}
Nturn turn_mid fine turn_foot VSS nmos_lvt l=40n nfin=9 $ 9 units of turn: stage 1 units
Nturn_top stage2 fine turn_mid VSS nmos_slvt l=20n nfin=36 $ 9 units of turn: self-cascode
Rstage2 VDD stage2_foot {3.5556k*rscale}
Nstage2 stage2_mid stage2 stage2_foot VDD pmos_lvt l=40n nfin=9 $ 9 units of stage2: diode of the turned current
Nstage2_top stage2 stage2 stage2_mid VDD pmos_slvt l=20n nfin=36 $ 9 units of stage2: self-cascode

* trim bit 3, x13/9 on the up source
Rup_fixed VDD up_fixed_foot {3.5556k*rscale}
Nup_fixed up_fixed_mid stage2 up_fixed_foot VDD pmos_lvt l=40n nfin=9 $ 9 units of up_fixed: stage 2 units
Nup_fixed_top up_source stage2 up_fixed_mid VDD pmos_slvt l=20n nfin=36 $ 9 units of up_fixed: self-cascode
Rup_leg VDD up_leg_foot {8k*rscale}
Nup_leg up_leg_mid stage2 up_leg_foot VDD pmos_lvt l=40n nfin=4 $ 4 units of up_leg: stage 2 units, 13/9 with the fixed 9
Nup_leg_top up_leg stage2 up_leg_mid VDD pmos_slvt l=20n nfin=16 $ 4 units of up_leg: self-cascode
Nup_leg_switch up_source trimb3 up_leg VDD pmos_slvt l=20n nfin=8 $ 8 fins: 5 mV at 9 uA

* steering switches
* idle current flows into vpm, which holds an open switch's source near vprop and cuts its leakage
Nout_up VPROP up_switch up_source VDD pmos_slvt l=20n nfin=16 $ 16 fins: the integral pump's at twice its current
Ndump_up VPM up_dump up_source VDD pmos_slvt l=20n nfin=16 $ 16 fins: same as the output switch
Nout_down VPROP down_switch down_sink VSS nmos_slvt l=20n nfin=16 $ 16 fins: channel charge equal to the up switch's
Ndump_down VPM down_dump down_sink VSS nmos_slvt l=20n nfin=16 $ 16 fins: same as the output switch

* preset to vpm
Npreset_n VPROP PRESET VPM VSS nmos_slvt l=20n nfin=64 $ 64 fins: 100 ohm, 1 % of rp
Npreset_p VPROP preb VPM VDD pmos_slvt l=20n nfin=64 $ 64 fins: 100 ohm, 1 % of rp

* filter
Rp VPROP VPM {10k*rscale}
Cp VPROP VPM {300f*cscale}

* wire load
Cw_enb enb VSS {cwire}
Cw_preb preb VSS {cwire}
Cw_trimb0 trimb0 VSS {cwire}
Cw_trimb1 trimb1 VSS {cwire}
Cw_trimb2 trimb2 VSS {cwire}
Cw_trimb3 trimb3 VSS {cwire}
Cw_allow allow VSS {cwire}
Cw_allow_pull allow_pull VSS {cwire}
Cw_force_up_b force_up_b VSS {cwire}
Cw_force_up_stack force_up_stack VSS {cwire}
Cw_force_up force_up VSS {cwire}
Cw_force_down_b force_down_b VSS {cwire}
Cw_force_down_stack force_down_stack VSS {cwire}
Cw_force_down force_down VSS {cwire}
Cw_up_command up_command VSS {cwire}
Cw_up_pull up_pull VSS {cwire}
Cw_up_stack up_stack VSS {cwire}
Cw_up_switch up_switch VSS {cwire}
Cw_up_dump up_dump VSS {cwire}
Cw_down_command down_command VSS {cwire}
Cw_down_pull down_pull VSS {cwire}
Cw_down_stack down_stack VSS {cwire}
Cw_down_switch down_switch VSS {cwire}
Cw_down_dump down_dump VSS {cwire}
Cw_up_source up_source VSS {cwire}
Cw_down_sink down_sink VSS {cwire}
Cw_fine_fixed_foot fine_fixed_foot VSS {cwire}
Cw_fine_fixed_mid fine_fixed_mid VSS {cwire}
Cw_fine_leg0_foot fine_leg0_foot VSS {cwire}
Cw_fine_leg0_mid fine_leg0_mid VSS {cwire}
Cw_fine_leg0 fine_leg0 VSS {cwire}
Cw_fine_leg1_foot fine_leg1_foot VSS {cwire}
Cw_fine_leg1_mid fine_leg1_mid VSS {cwire}
Cw_fine_leg1 fine_leg1 VSS {cwire}
Cw_fine_leg2_foot fine_leg2_foot VSS {cwire}
Cw_fine_leg2_mid fine_leg2_mid VSS {cwire}
Cw_fine_leg2 fine_leg2 VSS {cwire}
Cw_fine fine VSS {cwire}
Cw_stage1_foot stage1_foot VSS {cwire}
Cw_stage1_mid stage1_mid VSS {cwire}
Cw_down_fixed_foot down_fixed_foot VSS {cwire}
Cw_down_fixed_mid down_fixed_mid VSS {cwire}
Cw_down_leg_foot down_leg_foot VSS {cwire}
Cw_down_leg_mid down_leg_mid VSS {cwire}
Cw_down_leg down_leg VSS {cwire}
Cw_turn_foot turn_foot VSS {cwire}
Cw_turn_mid turn_mid VSS {cwire}
Cw_stage2_foot stage2_foot VSS {cwire}
Cw_stage2_mid stage2_mid VSS {cwire}
Cw_stage2 stage2 VSS {cwire}
Cw_up_fixed_foot up_fixed_foot VSS {cwire}
Cw_up_fixed_mid up_fixed_mid VSS {cwire}
Cw_up_leg_foot up_leg_foot VSS {cwire}
Cw_up_leg_mid up_leg_mid VSS {cwire}
Cw_up_leg up_leg VSS {cwire}
.ends pump_prop

* pump_prop_static: inverter of a control input that changes only between pulses
.subckt pump_prop_static IN OUT VDD VSS
Np OUT IN VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: static
Nn OUT IN VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: static
.ends pump_prop_static
