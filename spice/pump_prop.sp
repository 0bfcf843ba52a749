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

* trim bits 1 and 0, 20 fins and legs of 1 and 2 from the bias units on ibp, steps of 1/20
* every stage is degenerated, by 50 mV on the pmos side and 60 mV on the inner nmos side, which halves
* each device's threshold error
* the chain starts from the bias units on ibp, so ibn is not used in this cell
Rfine_fixed0 VDD fine_fixed0_foot {20k*rscale}
Nfine_fixed0 fine_fixed0_mid IBP fine_fixed0_foot VDD pmos_lvt l=40n nfin=2 $ 2 fins: a tenth of 20 at 1.25 uA a fin
Nfine_fixed0_top fine IBP fine_fixed0_mid VDD pmos_slvt l=20n nfin=8 $ self-cascode, 4 to 1
Rfine_fixed1 VDD fine_fixed1_foot {20k*rscale}
Nfine_fixed1 fine_fixed1_mid IBP fine_fixed1_foot VDD pmos_lvt l=40n nfin=2 $ 2 fins: a tenth of 20 at 1.25 uA a fin
Nfine_fixed1_top fine IBP fine_fixed1_mid VDD pmos_slvt l=20n nfin=8 $ self-cascode, 4 to 1
Rfine_fixed2 VDD fine_fixed2_foot {20k*rscale}
Nfine_fixed2 fine_fixed2_mid IBP fine_fixed2_foot VDD pmos_lvt l=40n nfin=2 $ 2 fins: a tenth of 20 at 1.25 uA a fin
Nfine_fixed2_top fine IBP fine_fixed2_mid VDD pmos_slvt l=20n nfin=8 $ self-cascode, 4 to 1
Rfine_fixed3 VDD fine_fixed3_foot {20k*rscale}
Nfine_fixed3 fine_fixed3_mid IBP fine_fixed3_foot VDD pmos_lvt l=40n nfin=2 $ 2 fins: a tenth of 20 at 1.25 uA a fin
Nfine_fixed3_top fine IBP fine_fixed3_mid VDD pmos_slvt l=20n nfin=8 $ self-cascode, 4 to 1
Rfine_fixed4 VDD fine_fixed4_foot {20k*rscale}
Nfine_fixed4 fine_fixed4_mid IBP fine_fixed4_foot VDD pmos_lvt l=40n nfin=2 $ 2 fins: a tenth of 20 at 1.25 uA a fin
Nfine_fixed4_top fine IBP fine_fixed4_mid VDD pmos_slvt l=20n nfin=8 $ self-cascode, 4 to 1
Rfine_fixed5 VDD fine_fixed5_foot {20k*rscale}
Nfine_fixed5 fine_fixed5_mid IBP fine_fixed5_foot VDD pmos_lvt l=40n nfin=2 $ 2 fins: a tenth of 20 at 1.25 uA a fin
Nfine_fixed5_top fine IBP fine_fixed5_mid VDD pmos_slvt l=20n nfin=8 $ self-cascode, 4 to 1
Rfine_fixed6 VDD fine_fixed6_foot {20k*rscale}
Nfine_fixed6 fine_fixed6_mid IBP fine_fixed6_foot VDD pmos_lvt l=40n nfin=2 $ 2 fins: a tenth of 20 at 1.25 uA a fin
Nfine_fixed6_top fine IBP fine_fixed6_mid VDD pmos_slvt l=20n nfin=8 $ self-cascode, 4 to 1
Rfine_fixed7 VDD fine_fixed7_foot {20k*rscale}
Nfine_fixed7 fine_fixed7_mid IBP fine_fixed7_foot VDD pmos_lvt l=40n nfin=2 $ 2 fins: a tenth of 20 at 1.25 uA a fin
Nfine_fixed7_top fine IBP fine_fixed7_mid VDD pmos_slvt l=20n nfin=8 $ self-cascode, 4 to 1
Rfine_fixed8 VDD fine_fixed8_foot {20k*rscale}
Nfine_fixed8 fine_fixed8_mid IBP fine_fixed8_foot VDD pmos_lvt l=40n nfin=2 $ 2 fins: a tenth of 20 at 1.25 uA a fin
Nfine_fixed8_top fine IBP fine_fixed8_mid VDD pmos_slvt l=20n nfin=8 $ self-cascode, 4 to 1
Rfine_fixed9 VDD fine_fixed9_foot {20k*rscale}
Nfine_fixed9 fine_fixed9_mid IBP fine_fixed9_foot VDD pmos_lvt l=40n nfin=2 $ 2 fins: a tenth of 20 at 1.25 uA a fin
Nfine_fixed9_top fine IBP fine_fixed9_mid VDD pmos_slvt l=20n nfin=8 $ self-cascode, 4 to 1
Rfine_leg0 VDD fine_leg0_foot {40k*rscale}
Nfine_leg0 fine_leg0_mid IBP fine_leg0_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: one step
Nfine_leg0_top fine_leg0 IBP fine_leg0_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rfine_leg1 VDD fine_leg1_foot {20k*rscale}
Nfine_leg1 fine_leg1_mid IBP fine_leg1_foot VDD pmos_lvt l=40n nfin=2 $ 2 fins: two steps
Nfine_leg1_top fine_leg1 IBP fine_leg1_mid VDD pmos_slvt l=20n nfin=8 $ self-cascode, 4 to 1
Nfine_switch0 fine trimb0 fine_leg0 VDD pmos_slvt l=20n nfin=2 $ 2 fins: 5 mV at 1.25 uA, under the leg's headroom at slow
Nfine_switch1 fine trimb1 fine_leg1 VDD pmos_slvt l=20n nfin=4 $ 4 fins: same drop as the bit 0 switch
Rstage1_0 stage1_0_foot VSS {38.4k*rscale}
Nstage1_0 stage1_0_mid fine stage1_0_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: 1.56 uA at code 0
Nstage1_0_top fine fine stage1_0_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rstage1_1 stage1_1_foot VSS {38.4k*rscale}
Nstage1_1 stage1_1_mid fine stage1_1_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: 1.56 uA at code 0
Nstage1_1_top fine fine stage1_1_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rstage1_2 stage1_2_foot VSS {38.4k*rscale}
Nstage1_2 stage1_2_mid fine stage1_2_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: 1.56 uA at code 0
Nstage1_2_top fine fine stage1_2_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rstage1_3 stage1_3_foot VSS {38.4k*rscale}
Nstage1_3 stage1_3_mid fine stage1_3_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: 1.56 uA at code 0
Nstage1_3_top fine fine stage1_3_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rstage1_4 stage1_4_foot VSS {38.4k*rscale}
Nstage1_4 stage1_4_mid fine stage1_4_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: 1.56 uA at code 0
Nstage1_4_top fine fine stage1_4_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rstage1_5 stage1_5_foot VSS {38.4k*rscale}
Nstage1_5 stage1_5_mid fine stage1_5_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: 1.56 uA at code 0
Nstage1_5_top fine fine stage1_5_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rstage1_6 stage1_6_foot VSS {38.4k*rscale}
Nstage1_6 stage1_6_mid fine stage1_6_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: 1.56 uA at code 0
Nstage1_6_top fine fine stage1_6_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rstage1_7 stage1_7_foot VSS {38.4k*rscale}
Nstage1_7 stage1_7_mid fine stage1_7_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: 1.56 uA at code 0
Nstage1_7_top fine fine stage1_7_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rstage1_8 stage1_8_foot VSS {38.4k*rscale}
Nstage1_8 stage1_8_mid fine stage1_8_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: 1.56 uA at code 0
Nstage1_8_top fine fine stage1_8_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rstage1_9 stage1_9_foot VSS {38.4k*rscale}
Nstage1_9 stage1_9_mid fine stage1_9_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: 1.56 uA at code 0
Nstage1_9_top fine fine stage1_9_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rstage1_10 stage1_10_foot VSS {38.4k*rscale}
Nstage1_10 stage1_10_mid fine stage1_10_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: 1.56 uA at code 0
Nstage1_10_top fine fine stage1_10_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rstage1_11 stage1_11_foot VSS {38.4k*rscale}
Nstage1_11 stage1_11_mid fine stage1_11_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: 1.56 uA at code 0
Nstage1_11_top fine fine stage1_11_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rstage1_12 stage1_12_foot VSS {38.4k*rscale}
Nstage1_12 stage1_12_mid fine stage1_12_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: 1.56 uA at code 0
Nstage1_12_top fine fine stage1_12_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rstage1_13 stage1_13_foot VSS {38.4k*rscale}
Nstage1_13 stage1_13_mid fine stage1_13_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: 1.56 uA at code 0
Nstage1_13_top fine fine stage1_13_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rstage1_14 stage1_14_foot VSS {38.4k*rscale}
Nstage1_14 stage1_14_mid fine stage1_14_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: 1.56 uA at code 0
Nstage1_14_top fine fine stage1_14_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rstage1_15 stage1_15_foot VSS {38.4k*rscale}
Nstage1_15 stage1_15_mid fine stage1_15_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: 1.56 uA at code 0
Nstage1_15_top fine fine stage1_15_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1

* trim bit 2, x6/5
Rbit2_fixed0 bit2_fixed0_foot VSS {38.4k*rscale}
Nbit2_fixed0 bit2_fixed0_mid fine bit2_fixed0_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: unit
Nbit2_fixed0_top stage2 fine bit2_fixed0_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rbit2_fixed1 bit2_fixed1_foot VSS {38.4k*rscale}
Nbit2_fixed1 bit2_fixed1_mid fine bit2_fixed1_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: unit
Nbit2_fixed1_top stage2 fine bit2_fixed1_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rbit2_fixed2 bit2_fixed2_foot VSS {38.4k*rscale}
Nbit2_fixed2 bit2_fixed2_mid fine bit2_fixed2_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: unit
Nbit2_fixed2_top stage2 fine bit2_fixed2_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rbit2_fixed3 bit2_fixed3_foot VSS {38.4k*rscale}
Nbit2_fixed3 bit2_fixed3_mid fine bit2_fixed3_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: unit
Nbit2_fixed3_top stage2 fine bit2_fixed3_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rbit2_fixed4 bit2_fixed4_foot VSS {38.4k*rscale}
Nbit2_fixed4 bit2_fixed4_mid fine bit2_fixed4_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: unit
Nbit2_fixed4_top stage2 fine bit2_fixed4_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rbit2_fixed5 bit2_fixed5_foot VSS {38.4k*rscale}
Nbit2_fixed5 bit2_fixed5_mid fine bit2_fixed5_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: unit
Nbit2_fixed5_top stage2 fine bit2_fixed5_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rbit2_fixed6 bit2_fixed6_foot VSS {38.4k*rscale}
Nbit2_fixed6 bit2_fixed6_mid fine bit2_fixed6_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: unit
Nbit2_fixed6_top stage2 fine bit2_fixed6_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rbit2_fixed7 bit2_fixed7_foot VSS {38.4k*rscale}
Nbit2_fixed7 bit2_fixed7_mid fine bit2_fixed7_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: unit
Nbit2_fixed7_top stage2 fine bit2_fixed7_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rbit2_fixed8 bit2_fixed8_foot VSS {38.4k*rscale}
Nbit2_fixed8 bit2_fixed8_mid fine bit2_fixed8_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: unit
Nbit2_fixed8_top stage2 fine bit2_fixed8_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rbit2_fixed9 bit2_fixed9_foot VSS {38.4k*rscale}
Nbit2_fixed9 bit2_fixed9_mid fine bit2_fixed9_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: unit
Nbit2_fixed9_top stage2 fine bit2_fixed9_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rbit2_leg0 bit2_leg0_foot VSS {38.4k*rscale}
Nbit2_leg0 bit2_leg0_mid fine bit2_leg0_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: unit, 2 of them make 6/5
Nbit2_leg0_top bit2_leg fine bit2_leg0_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rbit2_leg1 bit2_leg1_foot VSS {38.4k*rscale}
Nbit2_leg1 bit2_leg1_mid fine bit2_leg1_foot VSS nmos_lvt l=40n nfin=1 $ 1 fin: unit, 2 of them make 6/5
Nbit2_leg1_top bit2_leg fine bit2_leg1_mid VSS nmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Nbit2_switch stage2 TRIM2 bit2_leg VSS nmos_slvt l=20n nfin=2 $ 2 fins: small drop at 3 uA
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
Rstage2_9 VDD stage2_9_foot {32k*rscale}
Nstage2_9 stage2_9_mid stage2 stage2_9_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit
Nstage2_9_top stage2 stage2 stage2_9_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1

* trim bit 3, x13/9, up source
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

* trim bit 3, down sink through a copy of the up source
Rcopy_fixed0 VDD copy_fixed0_foot {32k*rscale}
Ncopy_fixed0 copy_fixed0_mid stage2 copy_fixed0_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit
Ncopy_fixed0_top stage3 stage2 copy_fixed0_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rcopy_fixed1 VDD copy_fixed1_foot {32k*rscale}
Ncopy_fixed1 copy_fixed1_mid stage2 copy_fixed1_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit
Ncopy_fixed1_top stage3 stage2 copy_fixed1_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rcopy_fixed2 VDD copy_fixed2_foot {32k*rscale}
Ncopy_fixed2 copy_fixed2_mid stage2 copy_fixed2_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit
Ncopy_fixed2_top stage3 stage2 copy_fixed2_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rcopy_fixed3 VDD copy_fixed3_foot {32k*rscale}
Ncopy_fixed3 copy_fixed3_mid stage2 copy_fixed3_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit
Ncopy_fixed3_top stage3 stage2 copy_fixed3_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rcopy_fixed4 VDD copy_fixed4_foot {32k*rscale}
Ncopy_fixed4 copy_fixed4_mid stage2 copy_fixed4_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit
Ncopy_fixed4_top stage3 stage2 copy_fixed4_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rcopy_fixed5 VDD copy_fixed5_foot {32k*rscale}
Ncopy_fixed5 copy_fixed5_mid stage2 copy_fixed5_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit
Ncopy_fixed5_top stage3 stage2 copy_fixed5_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rcopy_fixed6 VDD copy_fixed6_foot {32k*rscale}
Ncopy_fixed6 copy_fixed6_mid stage2 copy_fixed6_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit
Ncopy_fixed6_top stage3 stage2 copy_fixed6_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rcopy_fixed7 VDD copy_fixed7_foot {32k*rscale}
Ncopy_fixed7 copy_fixed7_mid stage2 copy_fixed7_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit
Ncopy_fixed7_top stage3 stage2 copy_fixed7_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rcopy_fixed8 VDD copy_fixed8_foot {32k*rscale}
Ncopy_fixed8 copy_fixed8_mid stage2 copy_fixed8_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit
Ncopy_fixed8_top stage3 stage2 copy_fixed8_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rcopy_leg0 VDD copy_leg0_foot {32k*rscale}
Ncopy_leg0 copy_leg0_mid stage2 copy_leg0_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit, 4 of them make 13/9
Ncopy_leg0_top copy_leg stage2 copy_leg0_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rcopy_leg1 VDD copy_leg1_foot {32k*rscale}
Ncopy_leg1 copy_leg1_mid stage2 copy_leg1_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit, 4 of them make 13/9
Ncopy_leg1_top copy_leg stage2 copy_leg1_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rcopy_leg2 VDD copy_leg2_foot {32k*rscale}
Ncopy_leg2 copy_leg2_mid stage2 copy_leg2_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit, 4 of them make 13/9
Ncopy_leg2_top copy_leg stage2 copy_leg2_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rcopy_leg3 VDD copy_leg3_foot {32k*rscale}
Ncopy_leg3 copy_leg3_mid stage2 copy_leg3_foot VDD pmos_lvt l=40n nfin=1 $ 1 fin: unit, 4 of them make 13/9
Ncopy_leg3_top copy_leg stage2 copy_leg3_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Ncopy_leg_switch stage3 trimb3 copy_leg VDD pmos_slvt l=20n nfin=8 $ 8 fins: same as the up leg switch
* down sink, its diode and output units degenerated by 40 mV at code 8
Rstage3_0 stage3_0_foot VSS {12k*rscale}
Nstage3_0 stage3_0_mid stage3 stage3_0_foot VSS nmos_lvt l=40n nfin=2 $ 2 fins: a sixth of the diode
Nstage3_0_top stage3 stage3 stage3_0_mid VSS nmos_slvt l=20n nfin=8 $ self-cascode, 4 to 1
Rstage3_1 stage3_1_foot VSS {12k*rscale}
Nstage3_1 stage3_1_mid stage3 stage3_1_foot VSS nmos_lvt l=40n nfin=2 $ 2 fins: a sixth of the diode
Nstage3_1_top stage3 stage3 stage3_1_mid VSS nmos_slvt l=20n nfin=8 $ self-cascode, 4 to 1
Rstage3_2 stage3_2_foot VSS {12k*rscale}
Nstage3_2 stage3_2_mid stage3 stage3_2_foot VSS nmos_lvt l=40n nfin=2 $ 2 fins: a sixth of the diode
Nstage3_2_top stage3 stage3 stage3_2_mid VSS nmos_slvt l=20n nfin=8 $ self-cascode, 4 to 1
Rstage3_3 stage3_3_foot VSS {12k*rscale}
Nstage3_3 stage3_3_mid stage3 stage3_3_foot VSS nmos_lvt l=40n nfin=2 $ 2 fins: a sixth of the diode
Nstage3_3_top stage3 stage3 stage3_3_mid VSS nmos_slvt l=20n nfin=8 $ self-cascode, 4 to 1
Rstage3_4 stage3_4_foot VSS {12k*rscale}
Nstage3_4 stage3_4_mid stage3 stage3_4_foot VSS nmos_lvt l=40n nfin=2 $ 2 fins: a sixth of the diode
Nstage3_4_top stage3 stage3 stage3_4_mid VSS nmos_slvt l=20n nfin=8 $ self-cascode, 4 to 1
Rstage3_5 stage3_5_foot VSS {12k*rscale}
Nstage3_5 stage3_5_mid stage3 stage3_5_foot VSS nmos_lvt l=40n nfin=2 $ 2 fins: a sixth of the diode
Nstage3_5_top stage3 stage3 stage3_5_mid VSS nmos_slvt l=20n nfin=8 $ self-cascode, 4 to 1
Rdown_main0 down_main0_foot VSS {12k*rscale}
Ndown_main0 down_main0_mid stage3 down_main0_foot VSS nmos_lvt l=40n nfin=2 $ 2 fins: a sixth of the sink
Ndown_main0_top down_sink stage3 down_main0_mid VSS nmos_slvt l=20n nfin=8 $ self-cascode, 4 to 1
Rdown_main1 down_main1_foot VSS {12k*rscale}
Ndown_main1 down_main1_mid stage3 down_main1_foot VSS nmos_lvt l=40n nfin=2 $ 2 fins: a sixth of the sink
Ndown_main1_top down_sink stage3 down_main1_mid VSS nmos_slvt l=20n nfin=8 $ self-cascode, 4 to 1
Rdown_main2 down_main2_foot VSS {12k*rscale}
Ndown_main2 down_main2_mid stage3 down_main2_foot VSS nmos_lvt l=40n nfin=2 $ 2 fins: a sixth of the sink
Ndown_main2_top down_sink stage3 down_main2_mid VSS nmos_slvt l=20n nfin=8 $ self-cascode, 4 to 1
Rdown_main3 down_main3_foot VSS {12k*rscale}
Ndown_main3 down_main3_mid stage3 down_main3_foot VSS nmos_lvt l=40n nfin=2 $ 2 fins: a sixth of the sink
Ndown_main3_top down_sink stage3 down_main3_mid VSS nmos_slvt l=20n nfin=8 $ self-cascode, 4 to 1
Rdown_main4 down_main4_foot VSS {12k*rscale}
Ndown_main4 down_main4_mid stage3 down_main4_foot VSS nmos_lvt l=40n nfin=2 $ 2 fins: a sixth of the sink
Ndown_main4_top down_sink stage3 down_main4_mid VSS nmos_slvt l=20n nfin=8 $ self-cascode, 4 to 1
Rdown_main5 down_main5_foot VSS {12k*rscale}
Ndown_main5 down_main5_mid stage3 down_main5_foot VSS nmos_lvt l=40n nfin=2 $ 2 fins: a sixth of the sink
Ndown_main5_top down_sink stage3 down_main5_mid VSS nmos_slvt l=20n nfin=8 $ self-cascode, 4 to 1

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
Cw_fine_leg0_foot fine_leg0_foot VSS {cwire}
Cw_fine_leg0_mid fine_leg0_mid VSS {cwire}
Cw_fine_leg1_foot fine_leg1_foot VSS {cwire}
Cw_fine_leg1_mid fine_leg1_mid VSS {cwire}
Cw_fine_leg0 fine_leg0 VSS {cwire}
Cw_fine_leg1 fine_leg1 VSS {cwire}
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
Cw_stage1_14_foot stage1_14_foot VSS {cwire}
Cw_stage1_14_mid stage1_14_mid VSS {cwire}
Cw_stage1_15_foot stage1_15_foot VSS {cwire}
Cw_stage1_15_mid stage1_15_mid VSS {cwire}
Cw_bit2_fixed0_foot bit2_fixed0_foot VSS {cwire}
Cw_bit2_fixed0_mid bit2_fixed0_mid VSS {cwire}
Cw_bit2_fixed1_foot bit2_fixed1_foot VSS {cwire}
Cw_bit2_fixed1_mid bit2_fixed1_mid VSS {cwire}
Cw_bit2_fixed2_foot bit2_fixed2_foot VSS {cwire}
Cw_bit2_fixed2_mid bit2_fixed2_mid VSS {cwire}
Cw_bit2_fixed3_foot bit2_fixed3_foot VSS {cwire}
Cw_bit2_fixed3_mid bit2_fixed3_mid VSS {cwire}
Cw_bit2_fixed4_foot bit2_fixed4_foot VSS {cwire}
Cw_bit2_fixed4_mid bit2_fixed4_mid VSS {cwire}
Cw_bit2_fixed5_foot bit2_fixed5_foot VSS {cwire}
Cw_bit2_fixed5_mid bit2_fixed5_mid VSS {cwire}
Cw_bit2_fixed6_foot bit2_fixed6_foot VSS {cwire}
Cw_bit2_fixed6_mid bit2_fixed6_mid VSS {cwire}
Cw_bit2_fixed7_foot bit2_fixed7_foot VSS {cwire}
Cw_bit2_fixed7_mid bit2_fixed7_mid VSS {cwire}
Cw_bit2_fixed8_foot bit2_fixed8_foot VSS {cwire}
Cw_bit2_fixed8_mid bit2_fixed8_mid VSS {cwire}
Cw_bit2_fixed9_foot bit2_fixed9_foot VSS {cwire}
Cw_bit2_fixed9_mid bit2_fixed9_mid VSS {cwire}
Cw_bit2_leg0_foot bit2_leg0_foot VSS {cwire}
Cw_bit2_leg0_mid bit2_leg0_mid VSS {cwire}
Cw_bit2_leg1_foot bit2_leg1_foot VSS {cwire}
Cw_bit2_leg1_mid bit2_leg1_mid VSS {cwire}
Cw_bit2_leg bit2_leg VSS {cwire}
Cw_stage2 stage2 VSS {cwire}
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
Cw_stage2_9_foot stage2_9_foot VSS {cwire}
Cw_stage2_9_mid stage2_9_mid VSS {cwire}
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
Cw_copy_fixed0_foot copy_fixed0_foot VSS {cwire}
Cw_copy_fixed0_mid copy_fixed0_mid VSS {cwire}
Cw_copy_fixed1_foot copy_fixed1_foot VSS {cwire}
Cw_copy_fixed1_mid copy_fixed1_mid VSS {cwire}
Cw_copy_fixed2_foot copy_fixed2_foot VSS {cwire}
Cw_copy_fixed2_mid copy_fixed2_mid VSS {cwire}
Cw_copy_fixed3_foot copy_fixed3_foot VSS {cwire}
Cw_copy_fixed3_mid copy_fixed3_mid VSS {cwire}
Cw_copy_fixed4_foot copy_fixed4_foot VSS {cwire}
Cw_copy_fixed4_mid copy_fixed4_mid VSS {cwire}
Cw_copy_fixed5_foot copy_fixed5_foot VSS {cwire}
Cw_copy_fixed5_mid copy_fixed5_mid VSS {cwire}
Cw_copy_fixed6_foot copy_fixed6_foot VSS {cwire}
Cw_copy_fixed6_mid copy_fixed6_mid VSS {cwire}
Cw_copy_fixed7_foot copy_fixed7_foot VSS {cwire}
Cw_copy_fixed7_mid copy_fixed7_mid VSS {cwire}
Cw_copy_fixed8_foot copy_fixed8_foot VSS {cwire}
Cw_copy_fixed8_mid copy_fixed8_mid VSS {cwire}
Cw_copy_leg0_foot copy_leg0_foot VSS {cwire}
Cw_copy_leg0_mid copy_leg0_mid VSS {cwire}
Cw_copy_leg1_foot copy_leg1_foot VSS {cwire}
Cw_copy_leg1_mid copy_leg1_mid VSS {cwire}
Cw_copy_leg2_foot copy_leg2_foot VSS {cwire}
Cw_copy_leg2_mid copy_leg2_mid VSS {cwire}
Cw_copy_leg3_foot copy_leg3_foot VSS {cwire}
Cw_copy_leg3_mid copy_leg3_mid VSS {cwire}
Cw_copy_leg copy_leg VSS {cwire}
Cw_stage3 stage3 VSS {cwire}
Cw_stage3_0_foot stage3_0_foot VSS {cwire}
Cw_stage3_0_mid stage3_0_mid VSS {cwire}
Cw_stage3_1_foot stage3_1_foot VSS {cwire}
Cw_stage3_1_mid stage3_1_mid VSS {cwire}
Cw_stage3_2_foot stage3_2_foot VSS {cwire}
Cw_stage3_2_mid stage3_2_mid VSS {cwire}
Cw_stage3_3_foot stage3_3_foot VSS {cwire}
Cw_stage3_3_mid stage3_3_mid VSS {cwire}
Cw_stage3_4_foot stage3_4_foot VSS {cwire}
Cw_stage3_4_mid stage3_4_mid VSS {cwire}
Cw_stage3_5_foot stage3_5_foot VSS {cwire}
Cw_stage3_5_mid stage3_5_mid VSS {cwire}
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
Cw_up_source up_source VSS {cwire}
Cw_down_sink down_sink VSS {cwire}
.ends pump_prop
