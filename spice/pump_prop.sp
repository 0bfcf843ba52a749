* pump_prop: proportional charge pump with geometric trim, into cp and rp
.subckt pump_prop VDD VSS UP DN EN TRIM0 TRIM1 TRIM2 TRIM3 IBN IBP PRESET VPM VPROP CUT FUP FDN

* static inverters
Ncutb_p cutb CUT VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: static
Ncutb_n cutb CUT VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: static
Npreb_p preb PRESET VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: preset gate
Npreb_n preb PRESET VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: preset gate
Ntrimb0_p trimb0 TRIM0 VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: static
Ntrimb0_n trimb0 TRIM0 VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: static
Ntrimb1_p trimb1 TRIM1 VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: static
Ntrimb1_n trimb1 TRIM1 VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: static
Ntrimb2_p trimb2 TRIM2 VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: static
Ntrimb2_n trimb2 TRIM2 VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: static
Ntrimb3_p trimb3 TRIM3 VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: static
Ntrimb3_n trimb3 TRIM3 VSS VSS nmos_lvt l=20n nfin=1 $ 1 fin: static

* switch commands
* a command is low while EN is high and either the pfd's pulse with CUT low or the forced input is high
* each command then passes an inverter and a pass gate side by side, so the output and dump switches
* of either path change together and both paths see the same three gates
Nup_gate_pa up_command EN VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: drives an inverter and a pass gate
Nup_gate_pb up_pull UP VDD VDD pmos_lvt l=20n nfin=4 $ stacked, twice the single pull-up
Nup_gate_pc up_pull cutb VDD VDD pmos_lvt l=20n nfin=4 $ stacked, twice the single pull-up
Nup_gate_pd up_command FUP up_pull VDD pmos_lvt l=20n nfin=4 $ stacked, twice the single pull-up
Nup_gate_na up_command EN up_stack VSS nmos_lvt l=20n nfin=4 $ stacked, twice the inverter
Nup_gate_nb up_stack UP up_cut VSS nmos_lvt l=20n nfin=6 $ three high, three times the inverter
Nup_gate_nc up_cut cutb VSS VSS nmos_lvt l=20n nfin=6 $ three high, three times the inverter
Nup_gate_nd up_stack FUP VSS VSS nmos_lvt l=20n nfin=4 $ stacked, twice the inverter
Ndown_gate_pa down_command EN VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: drives an inverter and a pass gate
Ndown_gate_pb down_pull DN VDD VDD pmos_lvt l=20n nfin=4 $ stacked, twice the single pull-up
Ndown_gate_pc down_pull cutb VDD VDD pmos_lvt l=20n nfin=4 $ stacked, twice the single pull-up
Ndown_gate_pd down_command FDN down_pull VDD pmos_lvt l=20n nfin=4 $ stacked, twice the single pull-up
Ndown_gate_na down_command EN down_stack VSS nmos_lvt l=20n nfin=4 $ stacked, twice the inverter
Ndown_gate_nb down_stack DN down_cut VSS nmos_lvt l=20n nfin=6 $ three high, three times the inverter
Ndown_gate_nc down_cut cutb VSS VSS nmos_lvt l=20n nfin=6 $ three high, three times the inverter
Ndown_gate_nd down_stack FDN VSS VSS nmos_lvt l=20n nfin=4 $ stacked, twice the inverter
Nup_inverter_p up_dump up_command VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: one switch gate
Nup_inverter_n up_dump up_command VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: one switch gate
Nup_pass_n up_command VDD up_switch VSS nmos_lvt l=20n nfin=2 $ 2 fins: same delay as the inverter
Nup_pass_p up_command VSS up_switch VDD pmos_lvt l=20n nfin=2 $ 2 fins: same delay as the inverter
Ndown_inverter_p down_switch down_command VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: one switch gate
Ndown_inverter_n down_switch down_command VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: one switch gate
Ndown_pass_n down_command VDD down_dump VSS nmos_lvt l=20n nfin=2 $ 2 fins: same delay as the inverter
Ndown_pass_p down_command VSS down_dump VDD pmos_lvt l=20n nfin=2 $ 2 fins: same delay as the inverter

* trim bits 0 to 2, 18 units from the bias units on ibp and legs of 1, 2 and 4 units, steps of 1/18
* three binary legs on one stage stay within 1.4 % of a geometric trim and save the two mirrors of a
* multiplying bit 2, which set most of the spread of ip*rp under mismatch
* every unit is degenerated, by 50 mV on the pmos side and 50 to 70 mV on the nmos side, which halves
* each device's threshold error
* the chain starts from the bias units on ibp, so ibn is not used in this cell
Rfine_fixed0 VDD fine_fixed0_foot {40k*rscale}
Nfine_fixed0 fine_fixed0_mid IBP fine_fixed0_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: a bias unit, 1.25 uA
Nfine_fixed0_top fine IBP fine_fixed0_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rfine_fixed1 VDD fine_fixed1_foot {40k*rscale}
Nfine_fixed1 fine_fixed1_mid IBP fine_fixed1_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: a bias unit, 1.25 uA
Nfine_fixed1_top fine IBP fine_fixed1_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rfine_fixed2 VDD fine_fixed2_foot {40k*rscale}
Nfine_fixed2 fine_fixed2_mid IBP fine_fixed2_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: a bias unit, 1.25 uA
Nfine_fixed2_top fine IBP fine_fixed2_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rfine_fixed3 VDD fine_fixed3_foot {40k*rscale}
Nfine_fixed3 fine_fixed3_mid IBP fine_fixed3_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: a bias unit, 1.25 uA
Nfine_fixed3_top fine IBP fine_fixed3_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rfine_fixed4 VDD fine_fixed4_foot {40k*rscale}
Nfine_fixed4 fine_fixed4_mid IBP fine_fixed4_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: a bias unit, 1.25 uA
Nfine_fixed4_top fine IBP fine_fixed4_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rfine_fixed5 VDD fine_fixed5_foot {40k*rscale}
Nfine_fixed5 fine_fixed5_mid IBP fine_fixed5_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: a bias unit, 1.25 uA
Nfine_fixed5_top fine IBP fine_fixed5_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rfine_fixed6 VDD fine_fixed6_foot {40k*rscale}
Nfine_fixed6 fine_fixed6_mid IBP fine_fixed6_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: a bias unit, 1.25 uA
Nfine_fixed6_top fine IBP fine_fixed6_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rfine_fixed7 VDD fine_fixed7_foot {40k*rscale}
Nfine_fixed7 fine_fixed7_mid IBP fine_fixed7_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: a bias unit, 1.25 uA
Nfine_fixed7_top fine IBP fine_fixed7_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rfine_fixed8 VDD fine_fixed8_foot {40k*rscale}
Nfine_fixed8 fine_fixed8_mid IBP fine_fixed8_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: a bias unit, 1.25 uA
Nfine_fixed8_top fine IBP fine_fixed8_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rfine_fixed9 VDD fine_fixed9_foot {40k*rscale}
Nfine_fixed9 fine_fixed9_mid IBP fine_fixed9_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: a bias unit, 1.25 uA
Nfine_fixed9_top fine IBP fine_fixed9_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rfine_fixed10 VDD fine_fixed10_foot {40k*rscale}
Nfine_fixed10 fine_fixed10_mid IBP fine_fixed10_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: a bias unit, 1.25 uA
Nfine_fixed10_top fine IBP fine_fixed10_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rfine_fixed11 VDD fine_fixed11_foot {40k*rscale}
Nfine_fixed11 fine_fixed11_mid IBP fine_fixed11_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: a bias unit, 1.25 uA
Nfine_fixed11_top fine IBP fine_fixed11_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rfine_fixed12 VDD fine_fixed12_foot {40k*rscale}
Nfine_fixed12 fine_fixed12_mid IBP fine_fixed12_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: a bias unit, 1.25 uA
Nfine_fixed12_top fine IBP fine_fixed12_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rfine_fixed13 VDD fine_fixed13_foot {40k*rscale}
Nfine_fixed13 fine_fixed13_mid IBP fine_fixed13_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: a bias unit, 1.25 uA
Nfine_fixed13_top fine IBP fine_fixed13_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rfine_fixed14 VDD fine_fixed14_foot {40k*rscale}
Nfine_fixed14 fine_fixed14_mid IBP fine_fixed14_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: a bias unit, 1.25 uA
Nfine_fixed14_top fine IBP fine_fixed14_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rfine_fixed15 VDD fine_fixed15_foot {40k*rscale}
Nfine_fixed15 fine_fixed15_mid IBP fine_fixed15_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: a bias unit, 1.25 uA
Nfine_fixed15_top fine IBP fine_fixed15_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rfine_fixed16 VDD fine_fixed16_foot {40k*rscale}
Nfine_fixed16 fine_fixed16_mid IBP fine_fixed16_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: a bias unit, 1.25 uA
Nfine_fixed16_top fine IBP fine_fixed16_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rfine_fixed17 VDD fine_fixed17_foot {40k*rscale}
Nfine_fixed17 fine_fixed17_mid IBP fine_fixed17_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: a bias unit, 1.25 uA
Nfine_fixed17_top fine IBP fine_fixed17_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rfine_leg0_0 VDD fine_leg0_0_foot {40k*rscale}
Nfine_leg0_0 fine_leg0_0_mid IBP fine_leg0_0_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: a bias unit, 1 for bit 0
Nfine_leg0_0_top fine_leg0 IBP fine_leg0_0_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Nfine_switch0 fine trimb0 fine_leg0 VDD pmos_slvt l=20n nfin=2 $ 2 fins: 5 mV at 1.25 uA
Rfine_leg1_0 VDD fine_leg1_0_foot {40k*rscale}
Nfine_leg1_0 fine_leg1_0_mid IBP fine_leg1_0_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: a bias unit, 2 for bit 1
Nfine_leg1_0_top fine_leg1 IBP fine_leg1_0_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rfine_leg1_1 VDD fine_leg1_1_foot {40k*rscale}
Nfine_leg1_1 fine_leg1_1_mid IBP fine_leg1_1_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: a bias unit, 2 for bit 1
Nfine_leg1_1_top fine_leg1 IBP fine_leg1_1_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Nfine_switch1 fine trimb1 fine_leg1 VDD pmos_slvt l=20n nfin=4 $ 4 fins: 5 mV at 2.5 uA
Rfine_leg2_0 VDD fine_leg2_0_foot {40k*rscale}
Nfine_leg2_0 fine_leg2_0_mid IBP fine_leg2_0_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: a bias unit, 4 for bit 2
Nfine_leg2_0_top fine_leg2 IBP fine_leg2_0_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rfine_leg2_1 VDD fine_leg2_1_foot {40k*rscale}
Nfine_leg2_1 fine_leg2_1_mid IBP fine_leg2_1_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: a bias unit, 4 for bit 2
Nfine_leg2_1_top fine_leg2 IBP fine_leg2_1_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rfine_leg2_2 VDD fine_leg2_2_foot {40k*rscale}
Nfine_leg2_2 fine_leg2_2_mid IBP fine_leg2_2_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: a bias unit, 4 for bit 2
Nfine_leg2_2_top fine_leg2 IBP fine_leg2_2_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rfine_leg2_3 VDD fine_leg2_3_foot {40k*rscale}
Nfine_leg2_3 fine_leg2_3_mid IBP fine_leg2_3_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: a bias unit, 4 for bit 2
Nfine_leg2_3_top fine_leg2 IBP fine_leg2_3_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Nfine_switch2 fine trimb2 fine_leg2 VDD pmos_slvt l=20n nfin=8 $ 8 fins: 5 mV at 5 uA
Rstage1_0 stage1_0_foot VSS {32k*rscale}
Nstage1_0 stage1_0_mid fine stage1_0_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: 1.6 uA at code 0, 2.2 uA at code 7
Nstage1_0_top fine fine stage1_0_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rstage1_1 stage1_1_foot VSS {32k*rscale}
Nstage1_1 stage1_1_mid fine stage1_1_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: 1.6 uA at code 0, 2.2 uA at code 7
Nstage1_1_top fine fine stage1_1_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rstage1_2 stage1_2_foot VSS {32k*rscale}
Nstage1_2 stage1_2_mid fine stage1_2_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: 1.6 uA at code 0, 2.2 uA at code 7
Nstage1_2_top fine fine stage1_2_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rstage1_3 stage1_3_foot VSS {32k*rscale}
Nstage1_3 stage1_3_mid fine stage1_3_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: 1.6 uA at code 0, 2.2 uA at code 7
Nstage1_3_top fine fine stage1_3_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rstage1_4 stage1_4_foot VSS {32k*rscale}
Nstage1_4 stage1_4_mid fine stage1_4_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: 1.6 uA at code 0, 2.2 uA at code 7
Nstage1_4_top fine fine stage1_4_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rstage1_5 stage1_5_foot VSS {32k*rscale}
Nstage1_5 stage1_5_mid fine stage1_5_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: 1.6 uA at code 0, 2.2 uA at code 7
Nstage1_5_top fine fine stage1_5_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rstage1_6 stage1_6_foot VSS {32k*rscale}
Nstage1_6 stage1_6_mid fine stage1_6_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: 1.6 uA at code 0, 2.2 uA at code 7
Nstage1_6_top fine fine stage1_6_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rstage1_7 stage1_7_foot VSS {32k*rscale}
Nstage1_7 stage1_7_mid fine stage1_7_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: 1.6 uA at code 0, 2.2 uA at code 7
Nstage1_7_top fine fine stage1_7_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rstage1_8 stage1_8_foot VSS {32k*rscale}
Nstage1_8 stage1_8_mid fine stage1_8_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: 1.6 uA at code 0, 2.2 uA at code 7
Nstage1_8_top fine fine stage1_8_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rstage1_9 stage1_9_foot VSS {32k*rscale}
Nstage1_9 stage1_9_mid fine stage1_9_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: 1.6 uA at code 0, 2.2 uA at code 7
Nstage1_9_top fine fine stage1_9_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rstage1_10 stage1_10_foot VSS {32k*rscale}
Nstage1_10 stage1_10_mid fine stage1_10_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: 1.6 uA at code 0, 2.2 uA at code 7
Nstage1_10_top fine fine stage1_10_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rstage1_11 stage1_11_foot VSS {32k*rscale}
Nstage1_11 stage1_11_mid fine stage1_11_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: 1.6 uA at code 0, 2.2 uA at code 7
Nstage1_11_top fine fine stage1_11_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rstage1_12 stage1_12_foot VSS {32k*rscale}
Nstage1_12 stage1_12_mid fine stage1_12_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: 1.6 uA at code 0, 2.2 uA at code 7
Nstage1_12_top fine fine stage1_12_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rstage1_13 stage1_13_foot VSS {32k*rscale}
Nstage1_13 stage1_13_mid fine stage1_13_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: 1.6 uA at code 0, 2.2 uA at code 7
Nstage1_13_top fine fine stage1_13_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1

* trim bit 3, x13/9 on the down sink, which mirrors the stage 1 diode itself
Rdown_fixed0 down_fixed0_foot VSS {32k*rscale}
Ndown_fixed0 down_fixed0_mid fine down_fixed0_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: a stage 1 unit
Ndown_fixed0_top down_sink fine down_fixed0_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rdown_fixed1 down_fixed1_foot VSS {32k*rscale}
Ndown_fixed1 down_fixed1_mid fine down_fixed1_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: a stage 1 unit
Ndown_fixed1_top down_sink fine down_fixed1_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rdown_fixed2 down_fixed2_foot VSS {32k*rscale}
Ndown_fixed2 down_fixed2_mid fine down_fixed2_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: a stage 1 unit
Ndown_fixed2_top down_sink fine down_fixed2_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rdown_fixed3 down_fixed3_foot VSS {32k*rscale}
Ndown_fixed3 down_fixed3_mid fine down_fixed3_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: a stage 1 unit
Ndown_fixed3_top down_sink fine down_fixed3_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rdown_fixed4 down_fixed4_foot VSS {32k*rscale}
Ndown_fixed4 down_fixed4_mid fine down_fixed4_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: a stage 1 unit
Ndown_fixed4_top down_sink fine down_fixed4_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rdown_fixed5 down_fixed5_foot VSS {32k*rscale}
Ndown_fixed5 down_fixed5_mid fine down_fixed5_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: a stage 1 unit
Ndown_fixed5_top down_sink fine down_fixed5_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rdown_fixed6 down_fixed6_foot VSS {32k*rscale}
Ndown_fixed6 down_fixed6_mid fine down_fixed6_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: a stage 1 unit
Ndown_fixed6_top down_sink fine down_fixed6_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rdown_fixed7 down_fixed7_foot VSS {32k*rscale}
Ndown_fixed7 down_fixed7_mid fine down_fixed7_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: a stage 1 unit
Ndown_fixed7_top down_sink fine down_fixed7_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rdown_fixed8 down_fixed8_foot VSS {32k*rscale}
Ndown_fixed8 down_fixed8_mid fine down_fixed8_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: a stage 1 unit
Ndown_fixed8_top down_sink fine down_fixed8_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rdown_leg0 down_leg0_foot VSS {32k*rscale}
Ndown_leg0 down_leg0_mid fine down_leg0_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: a stage 1 unit, 4 of them make 13/9
Ndown_leg0_top down_leg fine down_leg0_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rdown_leg1 down_leg1_foot VSS {32k*rscale}
Ndown_leg1 down_leg1_mid fine down_leg1_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: a stage 1 unit, 4 of them make 13/9
Ndown_leg1_top down_leg fine down_leg1_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rdown_leg2 down_leg2_foot VSS {32k*rscale}
Ndown_leg2 down_leg2_mid fine down_leg2_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: a stage 1 unit, 4 of them make 13/9
Ndown_leg2_top down_leg fine down_leg2_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rdown_leg3 down_leg3_foot VSS {32k*rscale}
Ndown_leg3 down_leg3_mid fine down_leg3_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: a stage 1 unit, 4 of them make 13/9
Ndown_leg3_top down_leg fine down_leg3_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Ndown_leg_switch down_sink TRIM3 down_leg VSS nmos_slvt l=20n nfin=4 $ 4 fins: small drop at 9 uA

* up side, the stage 1 current turned into a pmos diode
Rturn0 turn0_foot VSS {32k*rscale}
Nturn0 turn0_mid fine turn0_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: a stage 1 unit
Nturn0_top stage2 fine turn0_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rturn1 turn1_foot VSS {32k*rscale}
Nturn1 turn1_mid fine turn1_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: a stage 1 unit
Nturn1_top stage2 fine turn1_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rturn2 turn2_foot VSS {32k*rscale}
Nturn2 turn2_mid fine turn2_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: a stage 1 unit
Nturn2_top stage2 fine turn2_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rturn3 turn3_foot VSS {32k*rscale}
Nturn3 turn3_mid fine turn3_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: a stage 1 unit
Nturn3_top stage2 fine turn3_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rturn4 turn4_foot VSS {32k*rscale}
Nturn4 turn4_mid fine turn4_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: a stage 1 unit
Nturn4_top stage2 fine turn4_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rturn5 turn5_foot VSS {32k*rscale}
Nturn5 turn5_mid fine turn5_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: a stage 1 unit
Nturn5_top stage2 fine turn5_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rturn6 turn6_foot VSS {32k*rscale}
Nturn6 turn6_mid fine turn6_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: a stage 1 unit
Nturn6_top stage2 fine turn6_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rturn7 turn7_foot VSS {32k*rscale}
Nturn7 turn7_mid fine turn7_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: a stage 1 unit
Nturn7_top stage2 fine turn7_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rturn8 turn8_foot VSS {32k*rscale}
Nturn8 turn8_mid fine turn8_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: a stage 1 unit
Nturn8_top stage2 fine turn8_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rstage2_0 VDD stage2_0_foot {32k*rscale}
Nstage2_0 stage2_0_mid stage2 stage2_0_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit
Nstage2_0_top stage2 stage2 stage2_0_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rstage2_1 VDD stage2_1_foot {32k*rscale}
Nstage2_1 stage2_1_mid stage2 stage2_1_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit
Nstage2_1_top stage2 stage2 stage2_1_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rstage2_2 VDD stage2_2_foot {32k*rscale}
Nstage2_2 stage2_2_mid stage2 stage2_2_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit
Nstage2_2_top stage2 stage2 stage2_2_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rstage2_3 VDD stage2_3_foot {32k*rscale}
Nstage2_3 stage2_3_mid stage2 stage2_3_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit
Nstage2_3_top stage2 stage2 stage2_3_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rstage2_4 VDD stage2_4_foot {32k*rscale}
Nstage2_4 stage2_4_mid stage2 stage2_4_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit
Nstage2_4_top stage2 stage2 stage2_4_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rstage2_5 VDD stage2_5_foot {32k*rscale}
Nstage2_5 stage2_5_mid stage2 stage2_5_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit
Nstage2_5_top stage2 stage2 stage2_5_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rstage2_6 VDD stage2_6_foot {32k*rscale}
Nstage2_6 stage2_6_mid stage2 stage2_6_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit
Nstage2_6_top stage2 stage2 stage2_6_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rstage2_7 VDD stage2_7_foot {32k*rscale}
Nstage2_7 stage2_7_mid stage2 stage2_7_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit
Nstage2_7_top stage2 stage2 stage2_7_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rstage2_8 VDD stage2_8_foot {32k*rscale}
Nstage2_8 stage2_8_mid stage2 stage2_8_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit
Nstage2_8_top stage2 stage2 stage2_8_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1

* trim bit 3, x13/9 on the up source
Rup_fixed0 VDD up_fixed0_foot {32k*rscale}
Nup_fixed0 up_fixed0_mid stage2 up_fixed0_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit
Nup_fixed0_top up_source stage2 up_fixed0_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rup_fixed1 VDD up_fixed1_foot {32k*rscale}
Nup_fixed1 up_fixed1_mid stage2 up_fixed1_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit
Nup_fixed1_top up_source stage2 up_fixed1_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rup_fixed2 VDD up_fixed2_foot {32k*rscale}
Nup_fixed2 up_fixed2_mid stage2 up_fixed2_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit
Nup_fixed2_top up_source stage2 up_fixed2_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rup_fixed3 VDD up_fixed3_foot {32k*rscale}
Nup_fixed3 up_fixed3_mid stage2 up_fixed3_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit
Nup_fixed3_top up_source stage2 up_fixed3_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rup_fixed4 VDD up_fixed4_foot {32k*rscale}
Nup_fixed4 up_fixed4_mid stage2 up_fixed4_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit
Nup_fixed4_top up_source stage2 up_fixed4_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rup_fixed5 VDD up_fixed5_foot {32k*rscale}
Nup_fixed5 up_fixed5_mid stage2 up_fixed5_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit
Nup_fixed5_top up_source stage2 up_fixed5_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rup_fixed6 VDD up_fixed6_foot {32k*rscale}
Nup_fixed6 up_fixed6_mid stage2 up_fixed6_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit
Nup_fixed6_top up_source stage2 up_fixed6_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rup_fixed7 VDD up_fixed7_foot {32k*rscale}
Nup_fixed7 up_fixed7_mid stage2 up_fixed7_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit
Nup_fixed7_top up_source stage2 up_fixed7_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rup_fixed8 VDD up_fixed8_foot {32k*rscale}
Nup_fixed8 up_fixed8_mid stage2 up_fixed8_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit
Nup_fixed8_top up_source stage2 up_fixed8_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rup_leg0 VDD up_leg0_foot {32k*rscale}
Nup_leg0 up_leg0_mid stage2 up_leg0_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit, 4 of them make 13/9
Nup_leg0_top up_leg stage2 up_leg0_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rup_leg1 VDD up_leg1_foot {32k*rscale}
Nup_leg1 up_leg1_mid stage2 up_leg1_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit, 4 of them make 13/9
Nup_leg1_top up_leg stage2 up_leg1_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rup_leg2 VDD up_leg2_foot {32k*rscale}
Nup_leg2 up_leg2_mid stage2 up_leg2_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit, 4 of them make 13/9
Nup_leg2_top up_leg stage2 up_leg2_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rup_leg3 VDD up_leg3_foot {32k*rscale}
Nup_leg3 up_leg3_mid stage2 up_leg3_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit, 4 of them make 13/9
Nup_leg3_top up_leg stage2 up_leg3_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Nup_leg_switch up_source trimb3 up_leg VDD pmos_slvt l=20n nfin=8 $ 8 fins: 5 mV at 9 uA

* steering switches
* idle current flows into vpm, which holds an open switch's source near vprop and cuts its leakage
Nout_up VPROP up_switch up_source VDD pmos_slvt l=20n nfin=8 $ 8 fins: 28 uA down to 0.15 V
Ndump_up VPM up_dump up_source VDD pmos_slvt l=20n nfin=8 $ 8 fins: same as the output switch
Nout_down VPROP down_switch down_sink VSS nmos_slvt l=20n nfin=8 $ 8 fins: channel charge equal to the up switch's
Ndump_down VPM down_dump down_sink VSS nmos_slvt l=20n nfin=8 $ 8 fins: same as the output switch

* preset to vpm
Npreset_n VPROP PRESET VPM VSS nmos_slvt l=20n nfin=64 $ 64 fins: 100 ohm, 1 % of rp
Npreset_p VPROP preb VPM VDD pmos_slvt l=20n nfin=64 $ 64 fins: 100 ohm, 1 % of rp

* filter
Rp VPROP VPM {10k*rscale}
Cp VPROP VPM {300f*cscale}

* wire load
Cw_cutb cutb VSS {cwire}
Cw_preb preb VSS {cwire}
Cw_trimb0 trimb0 VSS {cwire}
Cw_trimb1 trimb1 VSS {cwire}
Cw_trimb2 trimb2 VSS {cwire}
Cw_trimb3 trimb3 VSS {cwire}
Cw_up_command up_command VSS {cwire}
Cw_up_pull up_pull VSS {cwire}
Cw_up_stack up_stack VSS {cwire}
Cw_up_cut up_cut VSS {cwire}
Cw_up_switch up_switch VSS {cwire}
Cw_up_dump up_dump VSS {cwire}
Cw_down_command down_command VSS {cwire}
Cw_down_pull down_pull VSS {cwire}
Cw_down_stack down_stack VSS {cwire}
Cw_down_cut down_cut VSS {cwire}
Cw_down_switch down_switch VSS {cwire}
Cw_down_dump down_dump VSS {cwire}
Cw_up_source up_source VSS {cwire}
Cw_down_sink down_sink VSS {cwire}
Cw_fine_fixed0_foot fine_fixed0_foot VSS {cwire}
Cw_fine_fixed0_mid fine_fixed0_mid VSS {cwire}
Cw_fine_fixed1_foot fine_fixed1_foot VSS {cwire}
Cw_fine_fixed1_mid fine_fixed1_mid VSS {cwire}
Cw_fine_fixed2_foot fine_fixed2_foot VSS {cwire}
Cw_fine_fixed2_mid fine_fixed2_mid VSS {cwire}
Cw_fine_fixed3_foot fine_fixed3_foot VSS {cwire}
Cw_fine_fixed3_mid fine_fixed3_mid VSS {cwire}
Cw_fine_fixed4_foot fine_fixed4_foot VSS {cwire}
Cw_fine_fixed4_mid fine_fixed4_mid VSS {cwire}
Cw_fine_fixed5_foot fine_fixed5_foot VSS {cwire}
Cw_fine_fixed5_mid fine_fixed5_mid VSS {cwire}
Cw_fine_fixed6_foot fine_fixed6_foot VSS {cwire}
Cw_fine_fixed6_mid fine_fixed6_mid VSS {cwire}
Cw_fine_fixed7_foot fine_fixed7_foot VSS {cwire}
Cw_fine_fixed7_mid fine_fixed7_mid VSS {cwire}
Cw_fine_fixed8_foot fine_fixed8_foot VSS {cwire}
Cw_fine_fixed8_mid fine_fixed8_mid VSS {cwire}
Cw_fine_fixed9_foot fine_fixed9_foot VSS {cwire}
Cw_fine_fixed9_mid fine_fixed9_mid VSS {cwire}
Cw_fine_fixed10_foot fine_fixed10_foot VSS {cwire}
Cw_fine_fixed10_mid fine_fixed10_mid VSS {cwire}
Cw_fine_fixed11_foot fine_fixed11_foot VSS {cwire}
Cw_fine_fixed11_mid fine_fixed11_mid VSS {cwire}
Cw_fine_fixed12_foot fine_fixed12_foot VSS {cwire}
Cw_fine_fixed12_mid fine_fixed12_mid VSS {cwire}
Cw_fine_fixed13_foot fine_fixed13_foot VSS {cwire}
Cw_fine_fixed13_mid fine_fixed13_mid VSS {cwire}
Cw_fine_fixed14_foot fine_fixed14_foot VSS {cwire}
Cw_fine_fixed14_mid fine_fixed14_mid VSS {cwire}
Cw_fine_fixed15_foot fine_fixed15_foot VSS {cwire}
Cw_fine_fixed15_mid fine_fixed15_mid VSS {cwire}
Cw_fine_fixed16_foot fine_fixed16_foot VSS {cwire}
Cw_fine_fixed16_mid fine_fixed16_mid VSS {cwire}
Cw_fine_fixed17_foot fine_fixed17_foot VSS {cwire}
Cw_fine_fixed17_mid fine_fixed17_mid VSS {cwire}
Cw_fine_leg0_0_foot fine_leg0_0_foot VSS {cwire}
Cw_fine_leg0_0_mid fine_leg0_0_mid VSS {cwire}
Cw_fine_leg0 fine_leg0 VSS {cwire}
Cw_fine_leg1_0_foot fine_leg1_0_foot VSS {cwire}
Cw_fine_leg1_0_mid fine_leg1_0_mid VSS {cwire}
Cw_fine_leg1_1_foot fine_leg1_1_foot VSS {cwire}
Cw_fine_leg1_1_mid fine_leg1_1_mid VSS {cwire}
Cw_fine_leg1 fine_leg1 VSS {cwire}
Cw_fine_leg2_0_foot fine_leg2_0_foot VSS {cwire}
Cw_fine_leg2_0_mid fine_leg2_0_mid VSS {cwire}
Cw_fine_leg2_1_foot fine_leg2_1_foot VSS {cwire}
Cw_fine_leg2_1_mid fine_leg2_1_mid VSS {cwire}
Cw_fine_leg2_2_foot fine_leg2_2_foot VSS {cwire}
Cw_fine_leg2_2_mid fine_leg2_2_mid VSS {cwire}
Cw_fine_leg2_3_foot fine_leg2_3_foot VSS {cwire}
Cw_fine_leg2_3_mid fine_leg2_3_mid VSS {cwire}
Cw_fine_leg2 fine_leg2 VSS {cwire}
Cw_fine fine VSS {cwire}
Cw_stage1_0_foot stage1_0_foot VSS {cwire}
Cw_stage1_0_mid stage1_0_mid VSS {cwire}
Cw_stage1_1_foot stage1_1_foot VSS {cwire}
Cw_stage1_1_mid stage1_1_mid VSS {cwire}
Cw_stage1_2_foot stage1_2_foot VSS {cwire}
Cw_stage1_2_mid stage1_2_mid VSS {cwire}
Cw_stage1_3_foot stage1_3_foot VSS {cwire}
Cw_stage1_3_mid stage1_3_mid VSS {cwire}
Cw_stage1_4_foot stage1_4_foot VSS {cwire}
Cw_stage1_4_mid stage1_4_mid VSS {cwire}
Cw_stage1_5_foot stage1_5_foot VSS {cwire}
Cw_stage1_5_mid stage1_5_mid VSS {cwire}
Cw_stage1_6_foot stage1_6_foot VSS {cwire}
Cw_stage1_6_mid stage1_6_mid VSS {cwire}
Cw_stage1_7_foot stage1_7_foot VSS {cwire}
Cw_stage1_7_mid stage1_7_mid VSS {cwire}
Cw_stage1_8_foot stage1_8_foot VSS {cwire}
Cw_stage1_8_mid stage1_8_mid VSS {cwire}
Cw_stage1_9_foot stage1_9_foot VSS {cwire}
Cw_stage1_9_mid stage1_9_mid VSS {cwire}
Cw_stage1_10_foot stage1_10_foot VSS {cwire}
Cw_stage1_10_mid stage1_10_mid VSS {cwire}
Cw_stage1_11_foot stage1_11_foot VSS {cwire}
Cw_stage1_11_mid stage1_11_mid VSS {cwire}
Cw_stage1_12_foot stage1_12_foot VSS {cwire}
Cw_stage1_12_mid stage1_12_mid VSS {cwire}
Cw_stage1_13_foot stage1_13_foot VSS {cwire}
Cw_stage1_13_mid stage1_13_mid VSS {cwire}
Cw_down_fixed0_foot down_fixed0_foot VSS {cwire}
Cw_down_fixed0_mid down_fixed0_mid VSS {cwire}
Cw_down_fixed1_foot down_fixed1_foot VSS {cwire}
Cw_down_fixed1_mid down_fixed1_mid VSS {cwire}
Cw_down_fixed2_foot down_fixed2_foot VSS {cwire}
Cw_down_fixed2_mid down_fixed2_mid VSS {cwire}
Cw_down_fixed3_foot down_fixed3_foot VSS {cwire}
Cw_down_fixed3_mid down_fixed3_mid VSS {cwire}
Cw_down_fixed4_foot down_fixed4_foot VSS {cwire}
Cw_down_fixed4_mid down_fixed4_mid VSS {cwire}
Cw_down_fixed5_foot down_fixed5_foot VSS {cwire}
Cw_down_fixed5_mid down_fixed5_mid VSS {cwire}
Cw_down_fixed6_foot down_fixed6_foot VSS {cwire}
Cw_down_fixed6_mid down_fixed6_mid VSS {cwire}
Cw_down_fixed7_foot down_fixed7_foot VSS {cwire}
Cw_down_fixed7_mid down_fixed7_mid VSS {cwire}
Cw_down_fixed8_foot down_fixed8_foot VSS {cwire}
Cw_down_fixed8_mid down_fixed8_mid VSS {cwire}
Cw_down_leg0_foot down_leg0_foot VSS {cwire}
Cw_down_leg0_mid down_leg0_mid VSS {cwire}
Cw_down_leg1_foot down_leg1_foot VSS {cwire}
Cw_down_leg1_mid down_leg1_mid VSS {cwire}
Cw_down_leg2_foot down_leg2_foot VSS {cwire}
Cw_down_leg2_mid down_leg2_mid VSS {cwire}
Cw_down_leg3_foot down_leg3_foot VSS {cwire}
Cw_down_leg3_mid down_leg3_mid VSS {cwire}
Cw_down_leg down_leg VSS {cwire}
Cw_turn0_foot turn0_foot VSS {cwire}
Cw_turn0_mid turn0_mid VSS {cwire}
Cw_turn1_foot turn1_foot VSS {cwire}
Cw_turn1_mid turn1_mid VSS {cwire}
Cw_turn2_foot turn2_foot VSS {cwire}
Cw_turn2_mid turn2_mid VSS {cwire}
Cw_turn3_foot turn3_foot VSS {cwire}
Cw_turn3_mid turn3_mid VSS {cwire}
Cw_turn4_foot turn4_foot VSS {cwire}
Cw_turn4_mid turn4_mid VSS {cwire}
Cw_turn5_foot turn5_foot VSS {cwire}
Cw_turn5_mid turn5_mid VSS {cwire}
Cw_turn6_foot turn6_foot VSS {cwire}
Cw_turn6_mid turn6_mid VSS {cwire}
Cw_turn7_foot turn7_foot VSS {cwire}
Cw_turn7_mid turn7_mid VSS {cwire}
Cw_turn8_foot turn8_foot VSS {cwire}
Cw_turn8_mid turn8_mid VSS {cwire}
Cw_stage2_0_foot stage2_0_foot VSS {cwire}
Cw_stage2_0_mid stage2_0_mid VSS {cwire}
Cw_stage2_1_foot stage2_1_foot VSS {cwire}
Cw_stage2_1_mid stage2_1_mid VSS {cwire}
Cw_stage2_2_foot stage2_2_foot VSS {cwire}
Cw_stage2_2_mid stage2_2_mid VSS {cwire}
Cw_stage2_3_foot stage2_3_foot VSS {cwire}
Cw_stage2_3_mid stage2_3_mid VSS {cwire}
Cw_stage2_4_foot stage2_4_foot VSS {cwire}
Cw_stage2_4_mid stage2_4_mid VSS {cwire}
Cw_stage2_5_foot stage2_5_foot VSS {cwire}
Cw_stage2_5_mid stage2_5_mid VSS {cwire}
Cw_stage2_6_foot stage2_6_foot VSS {cwire}
Cw_stage2_6_mid stage2_6_mid VSS {cwire}
Cw_stage2_7_foot stage2_7_foot VSS {cwire}
Cw_stage2_7_mid stage2_7_mid VSS {cwire}
Cw_stage2_8_foot stage2_8_foot VSS {cwire}
Cw_stage2_8_mid stage2_8_mid VSS {cwire}
Cw_stage2 stage2 VSS {cwire}
Cw_up_fixed0_foot up_fixed0_foot VSS {cwire}
Cw_up_fixed0_mid up_fixed0_mid VSS {cwire}
Cw_up_fixed1_foot up_fixed1_foot VSS {cwire}
Cw_up_fixed1_mid up_fixed1_mid VSS {cwire}
Cw_up_fixed2_foot up_fixed2_foot VSS {cwire}
Cw_up_fixed2_mid up_fixed2_mid VSS {cwire}
Cw_up_fixed3_foot up_fixed3_foot VSS {cwire}
Cw_up_fixed3_mid up_fixed3_mid VSS {cwire}
Cw_up_fixed4_foot up_fixed4_foot VSS {cwire}
Cw_up_fixed4_mid up_fixed4_mid VSS {cwire}
Cw_up_fixed5_foot up_fixed5_foot VSS {cwire}
Cw_up_fixed5_mid up_fixed5_mid VSS {cwire}
Cw_up_fixed6_foot up_fixed6_foot VSS {cwire}
Cw_up_fixed6_mid up_fixed6_mid VSS {cwire}
Cw_up_fixed7_foot up_fixed7_foot VSS {cwire}
Cw_up_fixed7_mid up_fixed7_mid VSS {cwire}
Cw_up_fixed8_foot up_fixed8_foot VSS {cwire}
Cw_up_fixed8_mid up_fixed8_mid VSS {cwire}
Cw_up_leg0_foot up_leg0_foot VSS {cwire}
Cw_up_leg0_mid up_leg0_mid VSS {cwire}
Cw_up_leg1_foot up_leg1_foot VSS {cwire}
Cw_up_leg1_mid up_leg1_mid VSS {cwire}
Cw_up_leg2_foot up_leg2_foot VSS {cwire}
Cw_up_leg2_mid up_leg2_mid VSS {cwire}
Cw_up_leg3_foot up_leg3_foot VSS {cwire}
Cw_up_leg3_mid up_leg3_mid VSS {cwire}
Cw_up_leg up_leg VSS {cwire}
.ends pump_prop
