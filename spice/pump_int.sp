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
* a merged group of n units has n times the fins and 40k/n
Rup_main VDD up_main_foot {10k*rscale}
Nup_main up_main_mid IBP up_main_foot VDD pmos_lvt l=40n nfin=4 $ 4 units of up_main: 1 fin of ibp each, 50 mV degeneration
Nup_main_top up_source IBP up_main_mid VDD pmos_slvt l=20n nfin=32 $ 4 units of up_main: self-cascode, 8 to 1 for headroom
Rbal_leg0 VDD bal_leg0_foot {84k*rscale}
Nbal_leg0 bal_leg0_mid IBP bal_leg0_foot VDD pmos_lvt l=40n nfin=1 $ half a unit through its larger resistor
Nbal_leg0_top bal_leg0 IBP bal_leg0_mid VDD pmos_slvt l=20n nfin=4 $ self-cascode, 4 to 1
Rbal_leg1 VDD bal_leg1_foot {40k*rscale}
Nbal_leg1 bal_leg1_mid IBP bal_leg1_foot VDD pmos_lvt l=40n nfin=1 $ 1 unit of bal_leg1: as up_main
Nbal_leg1_top bal_leg1 IBP bal_leg1_mid VDD pmos_slvt l=20n nfin=8 $ 1 unit of bal_leg1: as up_main
Rbal_leg2 VDD bal_leg2_foot {20k*rscale}
Nbal_leg2 bal_leg2_mid IBP bal_leg2_foot VDD pmos_lvt l=40n nfin=2 $ 2 units of bal_leg2: as up_main
Nbal_leg2_top bal_leg2 IBP bal_leg2_mid VDD pmos_slvt l=20n nfin=16 $ 2 units of bal_leg2: as up_main
Rbal_leg3 VDD bal_leg3_foot {10k*rscale}
Nbal_leg3 bal_leg3_mid IBP bal_leg3_foot VDD pmos_lvt l=40n nfin=4 $ 4 units of bal_leg3: as up_main
Nbal_leg3_top bal_leg3 IBP bal_leg3_mid VDD pmos_slvt l=20n nfin=32 $ 4 units of bal_leg3: as up_main
Nbal0 up_source balb0 bal_leg0 VDD pmos_lvt l=20n nfin=1 $ 1 fin: 10 mV at 0.6 uA
Nbal1 up_source balb1 bal_leg1 VDD pmos_lvt l=20n nfin=1 $ 1 fin: 20 mV at 1.25 uA
Nbal2 up_source balb2 bal_leg2 VDD pmos_lvt l=20n nfin=2 $ 2 fins: 20 mV at 2.5 uA
Nbal3 up_source balb3 bal_leg3 VDD pmos_lvt l=20n nfin=4 $ 4 fins: 20 mV at 5 uA

* down sink, 10 uA from ibp into a local diode, 10 uA out
* up and down then share the bias error, and the ratio sees only the mirrors below
Rdown_feed VDD down_feed_foot {5k*rscale}
Ndown_feed down_feed_mid IBP down_feed_foot VDD pmos_lvt l=40n nfin=8 $ 8 units of down_feed: as up_main
Ndown_feed_top down_bias IBP down_feed_mid VDD pmos_slvt l=20n nfin=32 $ 8 units of down_feed: self-cascode, 4 to 1
* the sink has 0.15 V at the lowest vint, so its units carry 40 mV of degeneration over 32k and no more
Rdown_diode down_diode_foot VSS {4k*rscale}
Ndown_diode down_diode_mid down_bias down_diode_foot VSS nmos_lvt l=40n nfin=8 $ 8 units of down_diode: 1 fin at 1.25 uA each
Ndown_diode_top down_bias down_bias down_diode_mid VSS nmos_slvt l=20n nfin=32 $ 8 units of down_diode: self-cascode, 4 to 1
Rdown_main down_main_foot VSS {4k*rscale}
Ndown_main down_main_mid down_bias down_main_foot VSS nmos_lvt l=40n nfin=8 $ 8 units of down_main: as down_diode
Ndown_main_top down_sink down_bias down_main_mid VSS nmos_slvt l=20n nfin=32 $ 8 units of down_main: as down_diode

* steering switches
* idle current flows into a copy of vint, so a switch's source sits at vint whichever way it steers and
* the null does not move with the lock point
Nout_up VINT up_switch up_source VDD pmos_slvt l=20n nfin=8 $ 8 fins: 15 mV at 14 uA and the highest vint
Ndump_up dump up_dump up_source VDD pmos_slvt l=20n nfin=8 $ 8 fins: same as the output switch
Nout_down VINT down_switch down_sink VSS nmos_slvt l=20n nfin=8 $ 8 fins: channel charge equal to the up switch's
Ndump_down dump down_dump down_sink VSS nmos_slvt l=20n nfin=8 $ 8 fins: same as the output switch

* dump follower, unity gain from vint
* its load is the difference of the idle up and down currents, and up to 14 uA while one side pulses
* its offset moves the null by about 0.3 ps/mV, so the pair and the load are eight units a side
* the output device runs at the load's current density, so the two mirror drains sit at one voltage
* the capacitor on dump is the dominant pole and keeps dump within 0.05 mV of vint through a 20 ps pulse,
* because a switch's source left off vint by the other side's pulse shares its charge with vint when it closes
Nfollower_tail follower_tail IBN VSS VSS nmos_lvt l=40n nfin=8 $ 8 bias fins: 10 uA tail
Nfollower_sense follower_load dump follower_tail VSS nmos_slvt l=40n nfin=8 $ 8 units of follower_pair: 1 fin each, super-low vt for the lowest vint
Nfollower_input follower_gate VINT follower_tail VSS nmos_slvt l=40n nfin=8 $ 8 units of follower_pair: as the sense side
Rfollower_diode VDD follower_diode_foot {10k*rscale}
Nfollower_diode follower_load follower_load follower_diode_foot VDD pmos_lvt l=40n nfin=8 $ 8 units of follower_load: 1 fin over 80k each, 50 mV degeneration
Rfollower_mirror VDD follower_mirror_foot {10k*rscale}
Nfollower_mirror follower_gate follower_load follower_mirror_foot VDD pmos_lvt l=40n nfin=8 $ 8 units of follower_load: as the diode
Rfollower_source VDD follower_source_foot {2.5k*rscale}
Nfollower_source dump follower_gate follower_source_foot VDD pmos_lvt l=40n nfin=32 $ 32 fins over 2.5k: the load's density at 20 uA
Nfollower_sink dump IBN VSS VSS nmos_lvt l=40n nfin=16 $ 16 bias fins: 20 uA, above the largest up current
Cdump dump VSS {5p*cscale}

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
Cw_dump dump VSS {cwire}
Cw_follower_tail follower_tail VSS {cwire}
Cw_follower_load follower_load VSS {cwire}
Cw_follower_gate follower_gate VSS {cwire}
Cw_follower_diode_foot follower_diode_foot VSS {cwire}
Cw_follower_mirror_foot follower_mirror_foot VSS {cwire}
Cw_follower_source_foot follower_source_foot VSS {cwire}
Cw_up_main_foot up_main_foot VSS {cwire}
Cw_up_main_mid up_main_mid VSS {cwire}
Cw_bal_leg0_foot bal_leg0_foot VSS {cwire}
Cw_bal_leg0_mid bal_leg0_mid VSS {cwire}
Cw_bal_leg0 bal_leg0 VSS {cwire}
Cw_bal_leg1_foot bal_leg1_foot VSS {cwire}
Cw_bal_leg1_mid bal_leg1_mid VSS {cwire}
Cw_bal_leg1 bal_leg1 VSS {cwire}
Cw_bal_leg2_foot bal_leg2_foot VSS {cwire}
Cw_bal_leg2_mid bal_leg2_mid VSS {cwire}
Cw_bal_leg2 bal_leg2 VSS {cwire}
Cw_bal_leg3_foot bal_leg3_foot VSS {cwire}
Cw_bal_leg3_mid bal_leg3_mid VSS {cwire}
Cw_bal_leg3 bal_leg3 VSS {cwire}
Cw_down_feed_foot down_feed_foot VSS {cwire}
Cw_down_feed_mid down_feed_mid VSS {cwire}
Cw_down_diode_foot down_diode_foot VSS {cwire}
Cw_down_diode_mid down_diode_mid VSS {cwire}
Cw_down_main_foot down_main_foot VSS {cwire}
Cw_down_main_mid down_main_mid VSS {cwire}
.ends pump_int
