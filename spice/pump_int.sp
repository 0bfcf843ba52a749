* pump_int: integral charge pump, current steering onto ci
.subckt pump_int VDD VSS UP DN HOLD BAL0 BAL1 BAL2 BAL3 IBN IBP PRESET VMID VINT

* control
Nholdb_p holdb HOLD VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: static
Nholdb_n holdb HOLD VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: static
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

* switch commands
* each command passes a nand, then an inverter and a pass gate side by side, so both paths see the same
* three gates
* the dump switch moves first at both edges, because a break as the output switch opens leaves the
* source's charge on its node for the dump, while a break as it closes is paid back through the output
* the up path's dump gate comes from its inverter, so its pass gate is the slower one
Nup_nand_pa up_command UP VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: drives an inverter and a pass gate
Nup_nand_pb up_command holdb VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: drives an inverter and a pass gate
Nup_nand_na up_command UP up_stack VSS nmos_lvt l=20n nfin=4 $ stacked, twice the inverter
Nup_nand_nb up_stack holdb VSS VSS nmos_lvt l=20n nfin=4 $ stacked, twice the inverter
Ndown_nand_pa down_command DN VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: drives an inverter and a pass gate
Ndown_nand_pb down_command holdb VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: drives an inverter and a pass gate
Ndown_nand_na down_command DN down_stack VSS nmos_lvt l=20n nfin=4 $ stacked, twice the inverter
Ndown_nand_nb down_stack holdb VSS VSS nmos_lvt l=20n nfin=4 $ stacked, twice the inverter
Nup_inverter_p up_dump up_command VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: one switch gate
Nup_inverter_n up_dump up_command VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: one switch gate
Nup_pass_n up_command VDD up_switch VSS nmos_lvt l=40n nfin=1 $ 1 fin long: slower than the inverter
Nup_pass_p up_command VSS up_switch VDD pmos_lvt l=40n nfin=1 $ 1 fin long: slower than the inverter
Ndown_inverter_p down_switch down_command VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: one switch gate
Ndown_inverter_n down_switch down_command VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: one switch gate
Ndown_pass_n down_command VDD down_dump VSS nmos_lvt l=20n nfin=2 $ 2 fins: faster than the inverter
Ndown_pass_p down_command VSS down_dump VDD pmos_lvt l=20n nfin=2 $ 2 fins: faster than the inverter

* up source, 5 uA fixed and bal legs of 0.625 uA steps, 10 uA at code 8
* every unit copies a bias unit on ibp, 1 fin at 1.25 uA over 40k, and its 50 mV of degeneration
* divides each device's threshold error by about two
Rup_main0 VDD up_main0_foot {40k*rscale}
Nup_main0 up_main0_mid IBP up_main0_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit of ibp
Nup_main0_top up_source IBP up_main0_mid VDD pmos_slvt l=20n nfin=8 $ self-cascode, 8 to 1 for headroom
Rup_main1 VDD up_main1_foot {40k*rscale}
Nup_main1 up_main1_mid IBP up_main1_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit of ibp
Nup_main1_top up_source IBP up_main1_mid VDD pmos_slvt l=20n nfin=8 $ self-cascode, 8 to 1 for headroom
Rup_main2 VDD up_main2_foot {40k*rscale}
Nup_main2 up_main2_mid IBP up_main2_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit of ibp
Nup_main2_top up_source IBP up_main2_mid VDD pmos_slvt l=20n nfin=8 $ self-cascode, 8 to 1 for headroom
Rup_main3 VDD up_main3_foot {40k*rscale}
Nup_main3 up_main3_mid IBP up_main3_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit of ibp
Nup_main3_top up_source IBP up_main3_mid VDD pmos_slvt l=20n nfin=8 $ self-cascode, 8 to 1 for headroom
Rbal_leg0 VDD bal_leg0_foot {84k*rscale}
Nbal_leg0 bal_leg0_mid IBP bal_leg0_foot VDD pmos_lvt l=40n nfin=1 $ half a unit through its larger resistor
Nbal_leg0_top bal_leg0 IBP bal_leg0_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rbal_leg1_0 VDD bal_leg1_0_foot {40k*rscale}
Nbal_leg1_0 bal_leg1_0_mid IBP bal_leg1_0_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit of ibp
Nbal_leg1_0_top bal_leg1 IBP bal_leg1_0_mid VDD pmos_slvt l=20n nfin=8 $ self-cascode, 8 to 1 for headroom
Rbal_leg2_0 VDD bal_leg2_0_foot {40k*rscale}
Nbal_leg2_0 bal_leg2_0_mid IBP bal_leg2_0_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit of ibp
Nbal_leg2_0_top bal_leg2 IBP bal_leg2_0_mid VDD pmos_slvt l=20n nfin=8 $ self-cascode, 8 to 1 for headroom
Rbal_leg2_1 VDD bal_leg2_1_foot {40k*rscale}
Nbal_leg2_1 bal_leg2_1_mid IBP bal_leg2_1_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit of ibp
Nbal_leg2_1_top bal_leg2 IBP bal_leg2_1_mid VDD pmos_slvt l=20n nfin=8 $ self-cascode, 8 to 1 for headroom
Rbal_leg3_0 VDD bal_leg3_0_foot {40k*rscale}
Nbal_leg3_0 bal_leg3_0_mid IBP bal_leg3_0_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit of ibp
Nbal_leg3_0_top bal_leg3 IBP bal_leg3_0_mid VDD pmos_slvt l=20n nfin=8 $ self-cascode, 8 to 1 for headroom
Rbal_leg3_1 VDD bal_leg3_1_foot {40k*rscale}
Nbal_leg3_1 bal_leg3_1_mid IBP bal_leg3_1_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit of ibp
Nbal_leg3_1_top bal_leg3 IBP bal_leg3_1_mid VDD pmos_slvt l=20n nfin=8 $ self-cascode, 8 to 1 for headroom
Rbal_leg3_2 VDD bal_leg3_2_foot {40k*rscale}
Nbal_leg3_2 bal_leg3_2_mid IBP bal_leg3_2_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit of ibp
Nbal_leg3_2_top bal_leg3 IBP bal_leg3_2_mid VDD pmos_slvt l=20n nfin=8 $ self-cascode, 8 to 1 for headroom
Rbal_leg3_3 VDD bal_leg3_3_foot {40k*rscale}
Nbal_leg3_3 bal_leg3_3_mid IBP bal_leg3_3_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit of ibp
Nbal_leg3_3_top bal_leg3 IBP bal_leg3_3_mid VDD pmos_slvt l=20n nfin=8 $ self-cascode, 8 to 1 for headroom
Nbal0 up_source balb0 bal_leg0 VDD pmos_lvt l=20n nfin=1 $ 1 fin: 10 mV at 0.6 uA
Nbal1 up_source balb1 bal_leg1 VDD pmos_lvt l=20n nfin=1 $ 1 fin: 20 mV at 1.25 uA
Nbal2 up_source balb2 bal_leg2 VDD pmos_lvt l=20n nfin=2 $ 2 fins: 20 mV at 2.5 uA
Nbal3 up_source balb3 bal_leg3 VDD pmos_lvt l=20n nfin=4 $ 4 fins: 20 mV at 5 uA

* down sink, 10 uA from ibp into a local diode, 10 uA out
* up and down then share the bias error, and the ratio sees only the mirrors below
Rdown_feed0 VDD down_feed0_foot {40k*rscale}
Ndown_feed0 down_feed0_mid IBP down_feed0_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit of ibp
Ndown_feed0_top down_bias IBP down_feed0_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rdown_feed1 VDD down_feed1_foot {40k*rscale}
Ndown_feed1 down_feed1_mid IBP down_feed1_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit of ibp
Ndown_feed1_top down_bias IBP down_feed1_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rdown_feed2 VDD down_feed2_foot {40k*rscale}
Ndown_feed2 down_feed2_mid IBP down_feed2_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit of ibp
Ndown_feed2_top down_bias IBP down_feed2_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rdown_feed3 VDD down_feed3_foot {40k*rscale}
Ndown_feed3 down_feed3_mid IBP down_feed3_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit of ibp
Ndown_feed3_top down_bias IBP down_feed3_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rdown_feed4 VDD down_feed4_foot {40k*rscale}
Ndown_feed4 down_feed4_mid IBP down_feed4_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit of ibp
Ndown_feed4_top down_bias IBP down_feed4_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rdown_feed5 VDD down_feed5_foot {40k*rscale}
Ndown_feed5 down_feed5_mid IBP down_feed5_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit of ibp
Ndown_feed5_top down_bias IBP down_feed5_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rdown_feed6 VDD down_feed6_foot {40k*rscale}
Ndown_feed6 down_feed6_mid IBP down_feed6_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit of ibp
Ndown_feed6_top down_bias IBP down_feed6_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rdown_feed7 VDD down_feed7_foot {40k*rscale}
Ndown_feed7 down_feed7_mid IBP down_feed7_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit of ibp
Ndown_feed7_top down_bias IBP down_feed7_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
* the sink has 0.15 V at the lowest vint, so its units carry 40 mV of degeneration and no more
Rdown_diode0 down_diode0_foot VSS {32k*rscale}
Ndown_diode0 down_diode0_mid down_bias down_diode0_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: 1.25 uA unit
Ndown_diode0_top down_bias down_bias down_diode0_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rdown_diode1 down_diode1_foot VSS {32k*rscale}
Ndown_diode1 down_diode1_mid down_bias down_diode1_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: 1.25 uA unit
Ndown_diode1_top down_bias down_bias down_diode1_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rdown_diode2 down_diode2_foot VSS {32k*rscale}
Ndown_diode2 down_diode2_mid down_bias down_diode2_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: 1.25 uA unit
Ndown_diode2_top down_bias down_bias down_diode2_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rdown_diode3 down_diode3_foot VSS {32k*rscale}
Ndown_diode3 down_diode3_mid down_bias down_diode3_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: 1.25 uA unit
Ndown_diode3_top down_bias down_bias down_diode3_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rdown_diode4 down_diode4_foot VSS {32k*rscale}
Ndown_diode4 down_diode4_mid down_bias down_diode4_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: 1.25 uA unit
Ndown_diode4_top down_bias down_bias down_diode4_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rdown_diode5 down_diode5_foot VSS {32k*rscale}
Ndown_diode5 down_diode5_mid down_bias down_diode5_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: 1.25 uA unit
Ndown_diode5_top down_bias down_bias down_diode5_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rdown_diode6 down_diode6_foot VSS {32k*rscale}
Ndown_diode6 down_diode6_mid down_bias down_diode6_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: 1.25 uA unit
Ndown_diode6_top down_bias down_bias down_diode6_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rdown_diode7 down_diode7_foot VSS {32k*rscale}
Ndown_diode7 down_diode7_mid down_bias down_diode7_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: 1.25 uA unit
Ndown_diode7_top down_bias down_bias down_diode7_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rdown_main0 down_main0_foot VSS {32k*rscale}
Ndown_main0 down_main0_mid down_bias down_main0_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: 1.25 uA unit
Ndown_main0_top down_sink down_bias down_main0_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rdown_main1 down_main1_foot VSS {32k*rscale}
Ndown_main1 down_main1_mid down_bias down_main1_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: 1.25 uA unit
Ndown_main1_top down_sink down_bias down_main1_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rdown_main2 down_main2_foot VSS {32k*rscale}
Ndown_main2 down_main2_mid down_bias down_main2_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: 1.25 uA unit
Ndown_main2_top down_sink down_bias down_main2_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rdown_main3 down_main3_foot VSS {32k*rscale}
Ndown_main3 down_main3_mid down_bias down_main3_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: 1.25 uA unit
Ndown_main3_top down_sink down_bias down_main3_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rdown_main4 down_main4_foot VSS {32k*rscale}
Ndown_main4 down_main4_mid down_bias down_main4_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: 1.25 uA unit
Ndown_main4_top down_sink down_bias down_main4_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rdown_main5 down_main5_foot VSS {32k*rscale}
Ndown_main5 down_main5_mid down_bias down_main5_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: 1.25 uA unit
Ndown_main5_top down_sink down_bias down_main5_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rdown_main6 down_main6_foot VSS {32k*rscale}
Ndown_main6 down_main6_mid down_bias down_main6_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: 1.25 uA unit
Ndown_main6_top down_sink down_bias down_main6_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rdown_main7 down_main7_foot VSS {32k*rscale}
Ndown_main7 down_main7_mid down_bias down_main7_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: 1.25 uA unit
Ndown_main7_top down_sink down_bias down_main7_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1

* steering switches
* idle current flows into vmid, which holds an open switch's source off the rail and cuts its leakage
Nout_up VINT up_switch up_source VDD pmos_slvt l=20n nfin=8 $ 8 fins: 15 mV at 14 uA and the highest vint
Ndump_up VMID up_dump up_source VDD pmos_slvt l=20n nfin=8 $ 8 fins: same as the output switch
Nout_down VINT down_switch down_sink VSS nmos_slvt l=20n nfin=8 $ 8 fins: channel charge equal to the up switch's
Ndump_down VMID down_dump down_sink VSS nmos_slvt l=20n nfin=8 $ 8 fins: same as the output switch

* preset
Npreset_n VINT PRESET VMID VSS nmos_slvt l=20n nfin=8 $ 8 fins: 700 ohm, ci in 7 ns
Npreset_p VINT preb VMID VDD pmos_slvt l=20n nfin=8 $ 8 fins: 700 ohm, ci in 7 ns

* integrating capacitor
Ci VINT VSS {10p*cscale}

* wire load
Cw_holdb holdb VSS {cwire}
Cw_balb0 balb0 VSS {cwire}
Cw_balb1 balb1 VSS {cwire}
Cw_balb2 balb2 VSS {cwire}
Cw_balb3 balb3 VSS {cwire}
Cw_preb preb VSS {cwire}
Cw_up_command up_command VSS {cwire}
Cw_up_stack up_stack VSS {cwire}
Cw_up_switch up_switch VSS {cwire}
Cw_up_dump up_dump VSS {cwire}
Cw_down_command down_command VSS {cwire}
Cw_down_stack down_stack VSS {cwire}
Cw_down_switch down_switch VSS {cwire}
Cw_down_dump down_dump VSS {cwire}
Cw_up_source up_source VSS {cwire}
Cw_down_bias down_bias VSS {cwire}
Cw_down_sink down_sink VSS {cwire}
Cw_up_main0_foot up_main0_foot VSS {cwire}
Cw_up_main0_mid up_main0_mid VSS {cwire}
Cw_up_main1_foot up_main1_foot VSS {cwire}
Cw_up_main1_mid up_main1_mid VSS {cwire}
Cw_up_main2_foot up_main2_foot VSS {cwire}
Cw_up_main2_mid up_main2_mid VSS {cwire}
Cw_up_main3_foot up_main3_foot VSS {cwire}
Cw_up_main3_mid up_main3_mid VSS {cwire}
Cw_bal_leg0_foot bal_leg0_foot VSS {cwire}
Cw_bal_leg0_mid bal_leg0_mid VSS {cwire}
Cw_bal_leg0 bal_leg0 VSS {cwire}
Cw_bal_leg1_0_foot bal_leg1_0_foot VSS {cwire}
Cw_bal_leg1_0_mid bal_leg1_0_mid VSS {cwire}
Cw_bal_leg1 bal_leg1 VSS {cwire}
Cw_bal_leg2_0_foot bal_leg2_0_foot VSS {cwire}
Cw_bal_leg2_0_mid bal_leg2_0_mid VSS {cwire}
Cw_bal_leg2_1_foot bal_leg2_1_foot VSS {cwire}
Cw_bal_leg2_1_mid bal_leg2_1_mid VSS {cwire}
Cw_bal_leg2 bal_leg2 VSS {cwire}
Cw_bal_leg3_0_foot bal_leg3_0_foot VSS {cwire}
Cw_bal_leg3_0_mid bal_leg3_0_mid VSS {cwire}
Cw_bal_leg3_1_foot bal_leg3_1_foot VSS {cwire}
Cw_bal_leg3_1_mid bal_leg3_1_mid VSS {cwire}
Cw_bal_leg3_2_foot bal_leg3_2_foot VSS {cwire}
Cw_bal_leg3_2_mid bal_leg3_2_mid VSS {cwire}
Cw_bal_leg3_3_foot bal_leg3_3_foot VSS {cwire}
Cw_bal_leg3_3_mid bal_leg3_3_mid VSS {cwire}
Cw_bal_leg3 bal_leg3 VSS {cwire}
Cw_down_feed0_foot down_feed0_foot VSS {cwire}
Cw_down_feed0_mid down_feed0_mid VSS {cwire}
Cw_down_feed1_foot down_feed1_foot VSS {cwire}
Cw_down_feed1_mid down_feed1_mid VSS {cwire}
Cw_down_feed2_foot down_feed2_foot VSS {cwire}
Cw_down_feed2_mid down_feed2_mid VSS {cwire}
Cw_down_feed3_foot down_feed3_foot VSS {cwire}
Cw_down_feed3_mid down_feed3_mid VSS {cwire}
Cw_down_feed4_foot down_feed4_foot VSS {cwire}
Cw_down_feed4_mid down_feed4_mid VSS {cwire}
Cw_down_feed5_foot down_feed5_foot VSS {cwire}
Cw_down_feed5_mid down_feed5_mid VSS {cwire}
Cw_down_feed6_foot down_feed6_foot VSS {cwire}
Cw_down_feed6_mid down_feed6_mid VSS {cwire}
Cw_down_feed7_foot down_feed7_foot VSS {cwire}
Cw_down_feed7_mid down_feed7_mid VSS {cwire}
Cw_down_diode0_foot down_diode0_foot VSS {cwire}
Cw_down_diode0_mid down_diode0_mid VSS {cwire}
Cw_down_diode1_foot down_diode1_foot VSS {cwire}
Cw_down_diode1_mid down_diode1_mid VSS {cwire}
Cw_down_diode2_foot down_diode2_foot VSS {cwire}
Cw_down_diode2_mid down_diode2_mid VSS {cwire}
Cw_down_diode3_foot down_diode3_foot VSS {cwire}
Cw_down_diode3_mid down_diode3_mid VSS {cwire}
Cw_down_diode4_foot down_diode4_foot VSS {cwire}
Cw_down_diode4_mid down_diode4_mid VSS {cwire}
Cw_down_diode5_foot down_diode5_foot VSS {cwire}
Cw_down_diode5_mid down_diode5_mid VSS {cwire}
Cw_down_diode6_foot down_diode6_foot VSS {cwire}
Cw_down_diode6_mid down_diode6_mid VSS {cwire}
Cw_down_diode7_foot down_diode7_foot VSS {cwire}
Cw_down_diode7_mid down_diode7_mid VSS {cwire}
Cw_down_main0_foot down_main0_foot VSS {cwire}
Cw_down_main0_mid down_main0_mid VSS {cwire}
Cw_down_main1_foot down_main1_foot VSS {cwire}
Cw_down_main1_mid down_main1_mid VSS {cwire}
Cw_down_main2_foot down_main2_foot VSS {cwire}
Cw_down_main2_mid down_main2_mid VSS {cwire}
Cw_down_main3_foot down_main3_foot VSS {cwire}
Cw_down_main3_mid down_main3_mid VSS {cwire}
Cw_down_main4_foot down_main4_foot VSS {cwire}
Cw_down_main4_mid down_main4_mid VSS {cwire}
Cw_down_main5_foot down_main5_foot VSS {cwire}
Cw_down_main5_mid down_main5_mid VSS {cwire}
Cw_down_main6_foot down_main6_foot VSS {cwire}
Cw_down_main6_mid down_main6_mid VSS {cwire}
Cw_down_main7_foot down_main7_foot VSS {cwire}
Cw_down_main7_mid down_main7_mid VSS {cwire}
.ends pump_int
