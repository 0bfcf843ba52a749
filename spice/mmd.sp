* mmd: tspc 2/3-cell multi-modulus divider, ratios 11 to 20
.subckt mmd VDD VSS CK P0 P1 P2 P3 P4 REF_D SYNC FB

* input buffer
Nckin_p clkb CK VDD VDD pmos_rvt l=20n nfin=3 $ 3 fins: loads the ring phase no more than a kit inverter
Nckin_n clkb CK VSS VSS nmos_rvt l=20n nfin=3 $ 3 fins: loads the ring phase no more than a kit inverter
Nckdrv_g ck_s enlb VDD VDD pmos_rvt l=20n nfin=16 $ 16 fins: every clk rise passes it, so twice the switching device
Nckdrv_p clk clkb ck_s VDD pmos_rvt l=20n nfin=8 $ 8 fins: with the gate device in series, near the 6 fins it replaced
Nckdrv_n clk clkb VSS VSS nmos_rvt l=20n nfin=6 $ 6 fins: drives the three flops on clk
Nckhold_n clk enlb VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: only holds clk low while the clock is stopped

* sync: arm while SYNC is high and REF_D low, restart when REF_D then rises
* SYNC high stops clk after the next FB edge and starts it again at the next REF_D rising edge, so the FB edge
* after that comes one division cycle after the REF_D edge. SYNC low clears both states through static gates,
* so a tied-low SYNC holds them at zero at any operating point.
Nrefb_p refb REF_D VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: once a reference period
Nrefb_n refb REF_D VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: once a reference period
Narm_p0 armb SYNC VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: once a reference period
Narm_p1 arm_s refb VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: once a reference period
Narm_p2 armb arm arm_s VDD pmos_rvt l=20n nfin=1 $ 1 fin: once a reference period
Narm_n0 armb SYNC arm_t VSS nmos_rvt l=20n nfin=1 $ 1 fin: once a reference period
Narm_n1 arm_t refb VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: once a reference period
Narm_n2 arm_t arm VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: once a reference period
Narmi_p arm armb VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: once a reference period
Narmi_n arm armb VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: once a reference period
Nrst_p0 restartb SYNC VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: once a reference period
Nrst_p1 rst_s REF_D VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: once a reference period
Nrst_p2 rst_s arm VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: once a reference period
Nrst_p3 restartb restart rst_s VDD pmos_rvt l=20n nfin=1 $ 1 fin: once a reference period
Nrst_n0 restartb SYNC rst_t VSS nmos_rvt l=20n nfin=2 $ 2 fins: the restart edge sets the restart phase
Nrst_n1 rst_t REF_D rst_u VSS nmos_rvt l=20n nfin=2 $ 2 fins: the restart edge sets the restart phase
Nrst_n2 rst_u arm VSS VSS nmos_rvt l=20n nfin=2 $ 2 fins: the restart edge sets the restart phase
Nrst_n3 rst_t restart VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: once a reference period
Nrsti_p restart restartb VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: once a reference period
Nrsti_n restart restartb VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: once a reference period

* clock enable, low while SYNC is high, the restart has not come and fb is high
Nen_p0 en SYNC VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: settles within a clk period
Nen_p1 en restartb VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: settles within a clk period
Nen_p2 en fbq VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: settles within a clk period
Nen_n0 en SYNC en_s0 VSS nmos_rvt l=20n nfin=2 $ 2 fins: settles within a clk period
Nen_n1 en_s0 restartb en_s1 VSS nmos_rvt l=20n nfin=2 $ 2 fins: settles within a clk period
Nen_n2 en_s1 fbq VSS VSS nmos_rvt l=20n nfin=2 $ 2 fins: settles within a clk period

* enable latch, open while CK is low, so clk is stopped and started only between its pulses
Nckc_p cki clkb VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: latch clock only
Nckc_n cki clkb VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: latch clock only
Nlat_p0 lat_a cki VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: settles within half a clk period
Nlat_p1 enlb en lat_a VDD pmos_rvt l=20n nfin=1 $ 1 fin: settles within half a clk period
Nlat_n1 enlb en lat_b VSS nmos_rvt l=20n nfin=1 $ 1 fin: settles within half a clk period
Nlat_n0 lat_b clkb VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: settles within half a clk period
Nenl_p enl enlb VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: keeper only
Nenl_n enl enlb VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: keeper only
Nkeep_p0 keep_a clkb VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: keeper only
Nkeep_p1 enlb enl keep_a VDD pmos_rvt l=20n nfin=1 $ 1 fin: keeper only
Nkeep_n1 enlb enl keep_b VSS nmos_rvt l=20n nfin=1 $ 1 fin: keeper only
Nkeep_n0 keep_b cki VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: keeper only

* ratio inputs
* P3 is not read. Over ratios 11 to 20 it is the complement of P4, which selects the cell count.
Npin0_p p0b P0 VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: changes once a division cycle
Npin0_n p0b P0 VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: changes once a division cycle
Npin1_p p1b P1 VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: changes once a division cycle
Npin1_n p1b P1 VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: changes once a division cycle
Npin2_p p2b P2 VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: changes once a division cycle
Npin2_n p2b P2 VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: changes once a division cycle
Npin4_p p4b P4 VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: changes once a division cycle
Npin4_n p4b P4 VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: changes once a division cycle

* cell 0, on clk
Nq0_u0 q0_a0 q0 VDD VDD pmos_rvt l=20n nfin=3 $ 3 fins: three stacked pmos charge x within half a 7 GHz period
Nq0_u1 q0_a s0 q0_a0 VDD pmos_rvt l=20n nfin=3 $ 3 fins: three stacked pmos charge x within half a 7 GHz period
Nq0_uc q0_x clk q0_a VDD pmos_rvt l=20n nfin=3 $ 3 fins: three stacked pmos charge x within half a 7 GHz period
Nq0_d0 q0_x q0 VSS VSS nmos_rvt l=20n nfin=3 $ 3 fins: matches the pull-up
Nq0_d1 q0_x s0 VSS VSS nmos_rvt l=20n nfin=3 $ 3 fins: matches the pull-up
Nq0_yp q0_y clk VDD VDD pmos_rvt l=20n nfin=2 $ 2 fins: y settles early in the clk high phase
Nq0_yn q0_y q0_x q0_ys VSS nmos_rvt l=20n nfin=2 $ 2 fins: y settles early in the clk high phase
Nq0_yc q0_ys clk VSS VSS nmos_rvt l=20n nfin=2 $ 2 fins: y settles early in the clk high phase
Nq0_op q0 q0_y VDD VDD pmos_rvt l=20n nfin=4 $ 4 fins: clocks cell 1
Nq0_oc q0 clk q0_os VSS nmos_rvt l=20n nfin=4 $ 4 fins: clocks cell 1
Nq0_on q0_os q0_y VSS VSS nmos_rvt l=20n nfin=4 $ 4 fins: clocks cell 1
Ns0_u0 s0_a0 q0b VDD VDD pmos_rvt l=20n nfin=2 $ 2 fins: four stacked pmos charge x within half a 7 GHz period
Ns0_u1 s0_a1 m1b s0_a0 VDD pmos_rvt l=20n nfin=2 $ 2 fins: four stacked pmos charge x within half a 7 GHz period
Ns0_u2 s0_a p0b s0_a1 VDD pmos_rvt l=20n nfin=2 $ 2 fins: four stacked pmos charge x within half a 7 GHz period
Ns0_uc s0_x clk s0_a VDD pmos_rvt l=20n nfin=2 $ 2 fins: four stacked pmos charge x within half a 7 GHz period
Ns0_d0 s0_x q0b VSS VSS nmos_rvt l=20n nfin=2 $ 2 fins: matches the pull-up
Ns0_d1 s0_x m1b VSS VSS nmos_rvt l=20n nfin=2 $ 2 fins: matches the pull-up
Ns0_d2 s0_x p0b VSS VSS nmos_rvt l=20n nfin=2 $ 2 fins: matches the pull-up
Ns0_yp s0_y clk VDD VDD pmos_rvt l=20n nfin=2 $ 2 fins: y settles early in the clk high phase
Ns0_yn s0_y s0_x s0_ys VSS nmos_rvt l=20n nfin=2 $ 2 fins: y settles early in the clk high phase
Ns0_yc s0_ys clk VSS VSS nmos_rvt l=20n nfin=2 $ 2 fins: y settles early in the clk high phase
Ns0_op s0 s0_y VDD VDD pmos_rvt l=20n nfin=2 $ 2 fins: drives the q0 input
Ns0_oc s0 clk s0_os VSS nmos_rvt l=20n nfin=2 $ 2 fins: drives the q0 input
Ns0_on s0_os s0_y VSS VSS nmos_rvt l=20n nfin=2 $ 2 fins: drives the q0 input
Nq0i_p q0b q0 VDD VDD pmos_rvt l=20n nfin=2 $ 2 fins: s0 input at the clk rate
Nq0i_n q0b q0 VSS VSS nmos_rvt l=20n nfin=2 $ 2 fins: s0 input at the clk rate

* cell 1, on q0
Nq1_u0 q1_a0 q1 VDD VDD pmos_rvt l=20n nfin=2 $ 2 fins: half the clk rate
Nq1_u1 q1_a s1 q1_a0 VDD pmos_rvt l=20n nfin=2 $ 2 fins: half the clk rate
Nq1_uc q1_x q0 q1_a VDD pmos_rvt l=20n nfin=2 $ 2 fins: half the clk rate
Nq1_d0 q1_x q1 VSS VSS nmos_rvt l=20n nfin=2 $ 2 fins: half the clk rate
Nq1_d1 q1_x s1 VSS VSS nmos_rvt l=20n nfin=2 $ 2 fins: half the clk rate
Nq1_yp q1_y q0 VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: half the clk rate
Nq1_yn q1_y q1_x q1_ys VSS nmos_rvt l=20n nfin=1 $ 1 fin: half the clk rate
Nq1_yc q1_ys q0 VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: half the clk rate
Nq1_op q1 q1_y VDD VDD pmos_rvt l=20n nfin=2 $ 2 fins: clocks cell 2
Nq1_oc q1 q0 q1_os VSS nmos_rvt l=20n nfin=2 $ 2 fins: clocks cell 2
Nq1_on q1_os q1_y VSS VSS nmos_rvt l=20n nfin=2 $ 2 fins: clocks cell 2
Ns1_u0 s1_a0 q1b VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: half the clk rate
Ns1_u1 s1_a1 m2b s1_a0 VDD pmos_rvt l=20n nfin=1 $ 1 fin: half the clk rate
Ns1_u2 s1_a p1b s1_a1 VDD pmos_rvt l=20n nfin=1 $ 1 fin: half the clk rate
Ns1_uc s1_x q0 s1_a VDD pmos_rvt l=20n nfin=1 $ 1 fin: half the clk rate
Ns1_d0 s1_x q1b VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: half the clk rate
Ns1_d1 s1_x m2b VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: half the clk rate
Ns1_d2 s1_x p1b VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: half the clk rate
Ns1_yp s1_y q0 VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: half the clk rate
Ns1_yn s1_y s1_x s1_ys VSS nmos_rvt l=20n nfin=1 $ 1 fin: half the clk rate
Ns1_yc s1_ys q0 VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: half the clk rate
Ns1_op s1 s1_y VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: half the clk rate
Ns1_oc s1 q0 s1_os VSS nmos_rvt l=20n nfin=1 $ 1 fin: half the clk rate
Ns1_on s1_os s1_y VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: half the clk rate
Nm1_u0 m1_a q1 VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: half the clk rate
Nm1_u1 m1_a m2 VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: half the clk rate
Nm1_uc m1_x q0 m1_a VDD pmos_rvt l=20n nfin=1 $ 1 fin: half the clk rate
Nm1_d0 m1_x q1 m1_d0s VSS nmos_rvt l=20n nfin=1 $ 1 fin: half the clk rate
Nm1_d1 m1_d0s m2 VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: half the clk rate
Nm1_yp m1_y q0 VDD VDD pmos_rvt l=20n nfin=2 $ 2 fins: y falls before the output stage can pull a held high m1b down
Nm1_yn m1_y m1_x m1_ys VSS nmos_rvt l=20n nfin=2 $ 2 fins: y falls before the output stage can pull a held high m1b down
Nm1_yc m1_ys q0 VSS VSS nmos_rvt l=20n nfin=2 $ 2 fins: y falls before the output stage can pull a held high m1b down
Nm1_op m1b m1_y VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: weaker than stage 2, so a held high output does not dip
Nm1_oc m1b q0 m1_os VSS nmos_rvt l=20n nfin=1 $ 1 fin: weaker than stage 2, so a held high output does not dip
Nm1_on m1_os m1_y VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: weaker than stage 2, so a held high output does not dip
Nq1i_p q1b q1 VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: half the clk rate
Nq1i_n q1b q1 VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: half the clk rate

* cell 2, on q1
Nq2_u0 q2_a0 q2 VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: a quarter of the clk rate
Nq2_u1 q2_a s2 q2_a0 VDD pmos_rvt l=20n nfin=1 $ 1 fin: a quarter of the clk rate
Nq2_uc q2_x q1 q2_a VDD pmos_rvt l=20n nfin=1 $ 1 fin: a quarter of the clk rate
Nq2_d0 q2_x q2 VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: a quarter of the clk rate
Nq2_d1 q2_x s2 VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: a quarter of the clk rate
Nq2_yp q2_y q1 VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: a quarter of the clk rate
Nq2_yn q2_y q2_x q2_ys VSS nmos_rvt l=20n nfin=1 $ 1 fin: a quarter of the clk rate
Nq2_yc q2_ys q1 VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: a quarter of the clk rate
Nq2_op q2 q2_y VDD VDD pmos_rvt l=20n nfin=2 $ 2 fins: clocks cell 3 and the mode flop
Nq2_oc q2 q1 q2_os VSS nmos_rvt l=20n nfin=2 $ 2 fins: clocks cell 3 and the mode flop
Nq2_on q2_os q2_y VSS VSS nmos_rvt l=20n nfin=2 $ 2 fins: clocks cell 3 and the mode flop
Ns2_u0 s2_a0 q2b VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: a quarter of the clk rate
Ns2_u1 s2_a1 e2b s2_a0 VDD pmos_rvt l=20n nfin=1 $ 1 fin: a quarter of the clk rate
Ns2_u2 s2_a p2b s2_a1 VDD pmos_rvt l=20n nfin=1 $ 1 fin: a quarter of the clk rate
Ns2_uc s2_x q1 s2_a VDD pmos_rvt l=20n nfin=1 $ 1 fin: a quarter of the clk rate
Ns2_d0 s2_x q2b VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: a quarter of the clk rate
Ns2_d1 s2_x e2b VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: a quarter of the clk rate
Ns2_d2 s2_x p2b VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: a quarter of the clk rate
Ns2_yp s2_y q1 VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: a quarter of the clk rate
Ns2_yn s2_y s2_x s2_ys VSS nmos_rvt l=20n nfin=1 $ 1 fin: a quarter of the clk rate
Ns2_yc s2_ys q1 VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: a quarter of the clk rate
Ns2_op s2 s2_y VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: a quarter of the clk rate
Ns2_oc s2 q1 s2_os VSS nmos_rvt l=20n nfin=1 $ 1 fin: a quarter of the clk rate
Ns2_on s2_os s2_y VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: a quarter of the clk rate
Nm2_u0 m2_a0 q2b VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: a quarter of the clk rate
Nm2_u1 m2_a e2b m2_a0 VDD pmos_rvt l=20n nfin=1 $ 1 fin: a quarter of the clk rate
Nm2_uc m2_x q1 m2_a VDD pmos_rvt l=20n nfin=1 $ 1 fin: a quarter of the clk rate
Nm2_d0 m2_x q2b VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: a quarter of the clk rate
Nm2_d1 m2_x e2b VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: a quarter of the clk rate
Nm2_yp m2_y q1 VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: a quarter of the clk rate
Nm2_yn m2_y m2_x m2_ys VSS nmos_rvt l=20n nfin=1 $ 1 fin: a quarter of the clk rate
Nm2_yc m2_ys q1 VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: a quarter of the clk rate
Nm2_op m2 m2_y VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: a quarter of the clk rate
Nm2_oc m2 q1 m2_os VSS nmos_rvt l=20n nfin=1 $ 1 fin: a quarter of the clk rate
Nm2_on m2_os m2_y VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: a quarter of the clk rate
Nq2i_p q2b q2 VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: a quarter of the clk rate
Nq2i_n q2b q2 VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: a quarter of the clk rate
Nm2i_p m2b m2 VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: a quarter of the clk rate
Nm2i_n m2b m2 VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: a quarter of the clk rate

* range extension, on q2
* Cell 3 divides by 2 while mode is high and rests at q3 high otherwise. mode takes P4 when q2 falls,
* mid-cycle, so the restart edge of cell 3 never sees P4 move.
Nq3_u0 q3_a q3 VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: an eighth of the clk rate
Nq3_u1 q3_a mode VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: an eighth of the clk rate
Nq3_uc q3_x q2 q3_a VDD pmos_rvt l=20n nfin=1 $ 1 fin: an eighth of the clk rate
Nq3_d0 q3_x q3 q3_d0s VSS nmos_rvt l=20n nfin=1 $ 1 fin: an eighth of the clk rate
Nq3_d1 q3_d0s mode VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: an eighth of the clk rate
Nq3_yp q3_y q2 VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: an eighth of the clk rate
Nq3_yn q3_y q3_x q3_ys VSS nmos_rvt l=20n nfin=1 $ 1 fin: an eighth of the clk rate
Nq3_yc q3_ys q2 VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: an eighth of the clk rate
Nq3_op q3 q3_y VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: an eighth of the clk rate
Nq3_oc q3 q2 q3_os VSS nmos_rvt l=20n nfin=1 $ 1 fin: an eighth of the clk rate
Nq3_on q3_os q3_y VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: an eighth of the clk rate
Nmd_u0 md_a p4b VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: once a division cycle
Nmd_uc md_x q2b md_a VDD pmos_rvt l=20n nfin=1 $ 1 fin: once a division cycle
Nmd_d0 md_x p4b VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: once a division cycle
Nmd_yp md_y q2b VDD VDD pmos_rvt l=20n nfin=2 $ 2 fins: y falls before the output stage can pull a held high mode down
Nmd_yn md_y md_x md_ys VSS nmos_rvt l=20n nfin=2 $ 2 fins: y falls before the output stage can pull a held high mode down
Nmd_yc md_ys q2b VSS VSS nmos_rvt l=20n nfin=2 $ 2 fins: y falls before the output stage can pull a held high mode down
Nmd_op mode md_y VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: weaker than stage 2, so a held high output does not dip
Nmd_oc mode q2b md_os VSS nmos_rvt l=20n nfin=1 $ 1 fin: weaker than stage 2, so a held high output does not dip
Nmd_on md_os md_y VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: weaker than stage 2, so a held high output does not dip
Nq3i_p q3b q3 VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: an eighth of the clk rate
Nq3i_n q3b q3 VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: an eighth of the clk rate
Ne2_p0 e2_s0 q3b VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: an eighth of the clk rate
Ne2_p1 e2b p4b e2_s0 VDD pmos_rvt l=20n nfin=1 $ 1 fin: an eighth of the clk rate
Ne2_n0 e2b q3b VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: an eighth of the clk rate
Ne2_n1 e2b p4b VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: an eighth of the clk rate

* feedback edge
* fb rises one clk period before cells 1 to 3 restart, once every swallow of the cycle is done.
* The cells then read P at least five clk periods after FB, after the logic has updated it.
Nu1_p0 u1_s0 q1 VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: settles within a clk period
Nu1_p1 u1 s1 u1_s0 VDD pmos_rvt l=20n nfin=1 $ 1 fin: settles within a clk period
Nu1_n0 u1 q1 VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: settles within a clk period
Nu1_n1 u1 s1 VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: settles within a clk period
Nv2_p0 v2_s0 q2 VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: settles within a clk period
Nv2_p1 v2 s2 v2_s0 VDD pmos_rvt l=20n nfin=1 $ 1 fin: settles within a clk period
Nv2_n0 v2 q2 VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: settles within a clk period
Nv2_n1 v2 s2 VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: settles within a clk period
Nw3_p0 w3 q3 VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: settles within a clk period
Nw3_p1 w3 mode VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: settles within a clk period
Nw3_n0 w3 q3 w3_s0 VSS nmos_rvt l=20n nfin=1 $ 1 fin: settles within a clk period
Nw3_n1 w3_s0 mode VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: settles within a clk period
Nt_p0 tailb u1 VDD VDD pmos_rvt l=20n nfin=2 $ 2 fins: settles within a clk period
Nt_p1 tailb v2 VDD VDD pmos_rvt l=20n nfin=2 $ 2 fins: settles within a clk period
Nt_p2 tailb w3 VDD VDD pmos_rvt l=20n nfin=2 $ 2 fins: settles within a clk period
Nt_n0 tailb u1 t_s0 VSS nmos_rvt l=20n nfin=2 $ 2 fins: settles within a clk period
Nt_n1 t_s0 v2 t_s1 VSS nmos_rvt l=20n nfin=2 $ 2 fins: settles within a clk period
Nt_n2 t_s1 w3 VSS VSS nmos_rvt l=20n nfin=2 $ 2 fins: settles within a clk period
Nfb_u0 fb_a0 tailb VDD VDD pmos_rvt l=20n nfin=3 $ 3 fins: four stacked pmos charge x within half a 7 GHz period
Nfb_u1 fb_a1 q0_x fb_a0 VDD pmos_rvt l=20n nfin=3 $ 3 fins: four stacked pmos charge x within half a 7 GHz period
Nfb_u2 fb_a s0_x fb_a1 VDD pmos_rvt l=20n nfin=3 $ 3 fins: four stacked pmos charge x within half a 7 GHz period
Nfb_uc fb_x clk fb_a VDD pmos_rvt l=20n nfin=3 $ 3 fins: four stacked pmos charge x within half a 7 GHz period
Nfb_d0 fb_x tailb VSS VSS nmos_rvt l=20n nfin=3 $ 3 fins: matches the pull-up
Nfb_d1 fb_x q0_x VSS VSS nmos_rvt l=20n nfin=3 $ 3 fins: matches the pull-up
Nfb_d2 fb_x s0_x VSS VSS nmos_rvt l=20n nfin=3 $ 3 fins: matches the pull-up
Nfb_yp fb_y clk VDD VDD pmos_rvt l=20n nfin=2 $ 2 fins: y settles early in the clk high phase
Nfb_yn fb_y fb_x fb_ys VSS nmos_rvt l=20n nfin=2 $ 2 fins: y settles early in the clk high phase
Nfb_yc fb_ys clk VSS VSS nmos_rvt l=20n nfin=2 $ 2 fins: y settles early in the clk high phase
Nfb_op fbq fb_y VDD VDD pmos_rvt l=20n nfin=2 $ 2 fins: drives the output buffer
Nfb_oc fbq clk fb_os VSS nmos_rvt l=20n nfin=2 $ 2 fins: drives the output buffer
Nfb_on fb_os fb_y VSS VSS nmos_rvt l=20n nfin=2 $ 2 fins: drives the output buffer
Nfbi_p fbn fbq VDD VDD pmos_rvt l=20n nfin=2 $ 2 fins: drives the output inverter
Nfbi_n fbn fbq VSS VSS nmos_rvt l=20n nfin=2 $ 2 fins: drives the output inverter
Nfbo_p FB fbn VDD VDD pmos_rvt l=20n nfin=6 $ 6 fins: pfd input, logic clock pin and wire
Nfbo_n FB fbn VSS VSS nmos_rvt l=20n nfin=6 $ 6 fins: pfd input, logic clock pin and wire

* wire load
Cw_clkb clkb VSS {cwire}
Cw_clk clk VSS {cwire}
Cw_ck_s ck_s VSS {cwire}
Cw_refb refb VSS {cwire}
Cw_armb armb VSS {cwire}
Cw_arm_s arm_s VSS {cwire}
Cw_arm_t arm_t VSS {cwire}
Cw_arm arm VSS {cwire}
Cw_restartb restartb VSS {cwire}
Cw_rst_s rst_s VSS {cwire}
Cw_rst_t rst_t VSS {cwire}
Cw_rst_u rst_u VSS {cwire}
Cw_restart restart VSS {cwire}
Cw_en en VSS {cwire}
Cw_en_s0 en_s0 VSS {cwire}
Cw_en_s1 en_s1 VSS {cwire}
Cw_cki cki VSS {cwire}
Cw_lat_a lat_a VSS {cwire}
Cw_lat_b lat_b VSS {cwire}
Cw_enlb enlb VSS {cwire}
Cw_enl enl VSS {cwire}
Cw_keep_a keep_a VSS {cwire}
Cw_keep_b keep_b VSS {cwire}
Cw_p0b p0b VSS {cwire}
Cw_p1b p1b VSS {cwire}
Cw_p2b p2b VSS {cwire}
Cw_p4b p4b VSS {cwire}
Cw_q0_a0 q0_a0 VSS {cwire}
Cw_q0_a q0_a VSS {cwire}
Cw_q0_x q0_x VSS {cwire}
Cw_q0_y q0_y VSS {cwire}
Cw_q0_ys q0_ys VSS {cwire}
Cw_q0_os q0_os VSS {cwire}
Cw_q0 q0 VSS {cwire}
Cw_s0_a0 s0_a0 VSS {cwire}
Cw_s0_a1 s0_a1 VSS {cwire}
Cw_s0_a s0_a VSS {cwire}
Cw_s0_x s0_x VSS {cwire}
Cw_s0_y s0_y VSS {cwire}
Cw_s0_ys s0_ys VSS {cwire}
Cw_s0_os s0_os VSS {cwire}
Cw_s0 s0 VSS {cwire}
Cw_q0b q0b VSS {cwire}
Cw_q1_a0 q1_a0 VSS {cwire}
Cw_q1_a q1_a VSS {cwire}
Cw_q1_x q1_x VSS {cwire}
Cw_q1_y q1_y VSS {cwire}
Cw_q1_ys q1_ys VSS {cwire}
Cw_q1_os q1_os VSS {cwire}
Cw_q1 q1 VSS {cwire}
Cw_s1_a0 s1_a0 VSS {cwire}
Cw_s1_a1 s1_a1 VSS {cwire}
Cw_s1_a s1_a VSS {cwire}
Cw_s1_x s1_x VSS {cwire}
Cw_s1_y s1_y VSS {cwire}
Cw_s1_ys s1_ys VSS {cwire}
Cw_s1_os s1_os VSS {cwire}
Cw_s1 s1 VSS {cwire}
Cw_m1_d0s m1_d0s VSS {cwire}
Cw_m1_a m1_a VSS {cwire}
Cw_m1_x m1_x VSS {cwire}
Cw_m1_y m1_y VSS {cwire}
Cw_m1_ys m1_ys VSS {cwire}
Cw_m1_os m1_os VSS {cwire}
Cw_m1b m1b VSS {cwire}
Cw_q1b q1b VSS {cwire}
Cw_q2_a0 q2_a0 VSS {cwire}
Cw_q2_a q2_a VSS {cwire}
Cw_q2_x q2_x VSS {cwire}
Cw_q2_y q2_y VSS {cwire}
Cw_q2_ys q2_ys VSS {cwire}
Cw_q2_os q2_os VSS {cwire}
Cw_q2 q2 VSS {cwire}
Cw_s2_a0 s2_a0 VSS {cwire}
Cw_s2_a1 s2_a1 VSS {cwire}
Cw_s2_a s2_a VSS {cwire}
Cw_s2_x s2_x VSS {cwire}
Cw_s2_y s2_y VSS {cwire}
Cw_s2_ys s2_ys VSS {cwire}
Cw_s2_os s2_os VSS {cwire}
Cw_s2 s2 VSS {cwire}
Cw_m2_a0 m2_a0 VSS {cwire}
Cw_m2_a m2_a VSS {cwire}
Cw_m2_x m2_x VSS {cwire}
Cw_m2_y m2_y VSS {cwire}
Cw_m2_ys m2_ys VSS {cwire}
Cw_m2_os m2_os VSS {cwire}
Cw_m2 m2 VSS {cwire}
Cw_q2b q2b VSS {cwire}
Cw_m2b m2b VSS {cwire}
Cw_q3_d0s q3_d0s VSS {cwire}
Cw_q3_a q3_a VSS {cwire}
Cw_q3_x q3_x VSS {cwire}
Cw_q3_y q3_y VSS {cwire}
Cw_q3_ys q3_ys VSS {cwire}
Cw_q3_os q3_os VSS {cwire}
Cw_q3 q3 VSS {cwire}
Cw_md_a md_a VSS {cwire}
Cw_md_x md_x VSS {cwire}
Cw_md_y md_y VSS {cwire}
Cw_md_ys md_ys VSS {cwire}
Cw_md_os md_os VSS {cwire}
Cw_mode mode VSS {cwire}
Cw_q3b q3b VSS {cwire}
Cw_e2_s0 e2_s0 VSS {cwire}
Cw_e2b e2b VSS {cwire}
Cw_u1_s0 u1_s0 VSS {cwire}
Cw_u1 u1 VSS {cwire}
Cw_v2_s0 v2_s0 VSS {cwire}
Cw_v2 v2 VSS {cwire}
Cw_w3_s0 w3_s0 VSS {cwire}
Cw_w3 w3 VSS {cwire}
Cw_t_s0 t_s0 VSS {cwire}
Cw_t_s1 t_s1 VSS {cwire}
Cw_tailb tailb VSS {cwire}
Cw_fb_a0 fb_a0 VSS {cwire}
Cw_fb_a1 fb_a1 VSS {cwire}
Cw_fb_a fb_a VSS {cwire}
Cw_fb_x fb_x VSS {cwire}
Cw_fb_y fb_y VSS {cwire}
Cw_fb_ys fb_ys VSS {cwire}
Cw_fb_os fb_os VSS {cwire}
Cw_fbq fbq VSS {cwire}
Cw_fbn fbn VSS {cwire}
.ends mmd
