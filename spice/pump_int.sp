* pump_int: integral charge pump, current steering onto ci
.subckt pump_int VDD VSS UP DN HOLD BAL0 BAL1 BAL2 BAL3 IBN IBP PRESET VMID VINT

* control
Nholdb_p holdb HOLD VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: static
Nholdb_n holdb HOLD VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: static
Nup_switch_pa up_switch UP VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: switch and inverter in 10 ps
Nup_switch_pb up_switch holdb VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: switch and inverter in 10 ps
Nup_switch_na up_switch UP up_stack VSS nmos_lvt l=20n nfin=4 $ stacked, twice the inverter
Nup_switch_nb up_stack holdb VSS VSS nmos_lvt l=20n nfin=4 $ stacked, twice the inverter
Nup_dump_p up_dump up_switch VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: one switch gate
Nup_dump_n up_dump up_switch VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: one switch gate
Ndown_dump_pa down_dump DN VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: switch and inverter in 10 ps
Ndown_dump_pb down_dump holdb VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: switch and inverter in 10 ps
Ndown_dump_na down_dump DN down_stack VSS nmos_lvt l=20n nfin=4 $ stacked, twice the inverter
Ndown_dump_nb down_stack holdb VSS VSS nmos_lvt l=20n nfin=4 $ stacked, twice the inverter
Ndown_switch_p down_switch down_dump VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: one switch gate
Ndown_switch_n down_switch down_dump VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: one switch gate
Nbalb0_p balb0 BAL0 VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: static
Nbalb0_n balb0 BAL0 VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: static
Nbalb1_p balb1 BAL1 VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: static
Nbalb1_n balb1 BAL1 VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: static
Nbalb2_p balb2 BAL2 VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: static
Nbalb2_n balb2 BAL2 VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: static
Nbalb3_p balb3 BAL3 VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: static
Nbalb3_n balb3 BAL3 VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: static
Npreb_p preb PRESET VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: preset gate
Npreb_n preb PRESET VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: preset gate

* up source, 8 uA and bal steps of 0.3 uA
* every source is self-cascoded, which keeps up and down equal over the compliance range
Nup_main up_main_mid IBP VDD VDD pmos_lvt l=40n nfin=7 $ 7 bias fins: 8 uA after the cascode's loss
Nup_main_top up_source IBP up_main_mid VDD pmos_slvt l=20n nfin=28 $ self-cascode, 4 to 1
Nstep_feed step_feed_mid IBN VSS VSS nmos_lvt l=40n nfin=1 $ 1 bias fin: 1.25 uA
Nstep_feed_top step_bias IBN step_feed_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Nstep_bias step_bias_mid step_bias VDD VDD pmos_lvt l=40n nfin=4 $ 4 fins: 0.31 uA a fin
Nstep_bias_top step_bias step_bias step_bias_mid VDD pmos_slvt l=20n nfin=16 $ self-cascode, 4 to 1
Nbal_leg0 bal_leg0_mid step_bias VDD VDD pmos_lvt l=40n nfin=1 $ 1 step
Nbal_leg0_top bal_leg0 step_bias bal_leg0_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Nbal_leg1 bal_leg1_mid step_bias VDD VDD pmos_lvt l=40n nfin=2 $ 2 steps
Nbal_leg1_top bal_leg1 step_bias bal_leg1_mid VDD pmos_slvt l=20n nfin=8 $ self-cascode, 4 to 1
Nbal_leg2 bal_leg2_mid step_bias VDD VDD pmos_lvt l=40n nfin=4 $ 4 steps
Nbal_leg2_top bal_leg2 step_bias bal_leg2_mid VDD pmos_slvt l=20n nfin=16 $ self-cascode, 4 to 1
Nbal_leg3 bal_leg3_mid step_bias VDD VDD pmos_lvt l=40n nfin=8 $ 8 steps
Nbal_leg3_top bal_leg3 step_bias bal_leg3_mid VDD pmos_slvt l=20n nfin=32 $ self-cascode, 4 to 1
Nbal0 up_source balb0 bal_leg0 VDD pmos_lvt l=20n nfin=1 $ 1 fin: 0.1 V at 2 uA
Nbal1 up_source balb1 bal_leg1 VDD pmos_lvt l=20n nfin=1 $ 1 fin: 0.1 V at 2 uA
Nbal2 up_source balb2 bal_leg2 VDD pmos_lvt l=20n nfin=1 $ 1 fin: 0.1 V at 2 uA
Nbal3 up_source balb3 bal_leg3 VDD pmos_lvt l=20n nfin=1 $ 1 fin: 0.1 V at 2 uA

* down sink
Ndown_main down_main_mid IBN VSS VSS nmos_lvt l=40n nfin=9 $ 9 bias fins: 10 uA after the cascode's loss
Ndown_main_top down_sink IBN down_main_mid VSS nmos_slvt l=20n nfin=36 $ self-cascode, 4 to 1

* steering switches
* idle current flows into vmid, which holds an open switch's source off the rail and cuts its leakage
Nout_up VINT up_switch up_source VDD pmos_slvt l=20n nfin=4 $ 4 fins: 10 uA down to 0.15 V
Ndump_up VMID up_dump up_source VDD pmos_slvt l=20n nfin=4 $ 4 fins: same as the output switch
Nout_down VINT down_switch down_sink VSS nmos_slvt l=20n nfin=2 $ 2 fins: 10 uA up to vdd-0.2 V
Ndump_down VMID down_dump down_sink VSS nmos_slvt l=20n nfin=2 $ 2 fins: same as the output switch

* preset
Npreset_n VINT PRESET VMID VSS nmos_slvt l=20n nfin=8 $ 8 fins: 700 ohm, ci in 7 ns
Npreset_p VINT preb VMID VDD pmos_slvt l=20n nfin=8 $ 8 fins: 700 ohm, ci in 7 ns

* integrating capacitor
Ci VINT VSS {10p*cscale}

* wire load
Cw_holdb holdb VSS {cwire}
Cw_up_switch up_switch VSS {cwire}
Cw_up_stack up_stack VSS {cwire}
Cw_up_dump up_dump VSS {cwire}
Cw_down_dump down_dump VSS {cwire}
Cw_down_stack down_stack VSS {cwire}
Cw_down_switch down_switch VSS {cwire}
Cw_preb preb VSS {cwire}
Cw_balb0 balb0 VSS {cwire}
Cw_balb1 balb1 VSS {cwire}
Cw_balb2 balb2 VSS {cwire}
Cw_balb3 balb3 VSS {cwire}
Cw_up_source up_source VSS {cwire}
Cw_step_bias step_bias VSS {cwire}
Cw_bal_leg0 bal_leg0 VSS {cwire}
Cw_bal_leg1 bal_leg1 VSS {cwire}
Cw_bal_leg2 bal_leg2 VSS {cwire}
Cw_bal_leg3 bal_leg3 VSS {cwire}
Cw_down_sink down_sink VSS {cwire}
Cw_up_main_mid up_main_mid VSS {cwire}
Cw_step_feed_mid step_feed_mid VSS {cwire}
Cw_step_bias_mid step_bias_mid VSS {cwire}
Cw_bal_leg0_mid bal_leg0_mid VSS {cwire}
Cw_bal_leg1_mid bal_leg1_mid VSS {cwire}
Cw_bal_leg2_mid bal_leg2_mid VSS {cwire}
Cw_bal_leg3_mid bal_leg3_mid VSS {cwire}
Cw_down_main_mid down_main_mid VSS {cwire}
.ends pump_int
