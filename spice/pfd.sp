* pfd: tri-state phase detector with sign sampler, watchdog and proportional pulse limit
.subckt pfd VDD VSS REF_D FB ARM UP UPB DN DNB SIGN UPP UPPB DNP DNPB TRIP

* reference clock buffers
Nri1p rin REF_D VDD VDD pmos_rvt l=20n nfin=3 $ 3 fins: light load on the dtc output
Nri1n rin REF_D VSS VSS nmos_rvt l=20n nfin=3 $ 3 fins: light load on the dtc output
Nri2p ckr rin VDD VDD pmos_rvt l=20n nfin=3 $ 3 fins: flop slave and master inverter
Nri2n ckr rin VSS VSS nmos_rvt l=20n nfin=3 $ 3 fins: flop slave and master inverter
Nri3p ckrb ckr VDD VDD pmos_rvt l=20n nfin=2 $ 2 fins: master clock only
Nri3n ckrb ckr VSS VSS nmos_rvt l=20n nfin=2 $ 2 fins: master clock only
Nri4p cks rin VDD VDD pmos_rvt l=20n nfin=2 $ 2 fins: sampler tail, precharge and latch
Nri4n cks rin VSS VSS nmos_rvt l=20n nfin=2 $ 2 fins: sampler tail, precharge and latch
Nri5p cksb cks VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: latch clock only
Nri5n cksb cks VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: latch clock only

* feedback clock buffers
Nfi1p fin FB VDD VDD pmos_rvt l=20n nfin=3 $ 3 fins: same input load as the reference
Nfi1n fin FB VSS VSS nmos_rvt l=20n nfin=3 $ 3 fins: same input load as the reference
Nfi2p ckf fin VDD VDD pmos_rvt l=20n nfin=3 $ 3 fins: same as the reference flop clock
Nfi2n ckf fin VSS VSS nmos_rvt l=20n nfin=3 $ 3 fins: same as the reference flop clock
Nfi3p ckfb ckf VDD VDD pmos_rvt l=20n nfin=2 $ 2 fins: master clock only
Nfi3n ckfb ckf VSS VSS nmos_rvt l=20n nfin=2 $ 2 fins: master clock only
Nfi4p sfa fin VDD VDD pmos_rvt l=20n nfin=2 $ 2 fins: same load on fin as cks on rin
Nfi4n sfa fin VSS VSS nmos_rvt l=20n nfin=2 $ 2 fins: same load on fin as cks on rin
Nfi5p sfb sfa VDD VDD pmos_rvt l=20n nfin=4 $ 4 fins: sets the sampler aperture
Nfi5n sfb sfa VSS VSS nmos_rvt l=20n nfin=4 $ 4 fins: sets the sampler aperture
Nfi6p sfc sfb VDD VDD pmos_rvt l=20n nfin=2 $ 2 fins: sampler input, true
Nfi6n sfc sfb VSS VSS nmos_rvt l=20n nfin=2 $ 2 fins: sampler input, true
Nfi7p sfd sfc VDD VDD pmos_rvt l=20n nfin=2 $ 2 fins: sampler input, inverted
Nfi7n sfd sfc VSS VSS nmos_rvt l=20n nfin=2 $ 2 fins: sampler input, inverted

* up flop, master
Nmu1 mub rstb mux VSS nmos_rvt l=20n nfin=2 $ 2 fins: minimum for a two-high stack
Nmu2 mux ckrb VSS VSS nmos_rvt l=20n nfin=2 $ 2 fins: minimum for a two-high stack
Nmu3 mux mu VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: hold path only
Nmu4 mub rstb VDD VDD pmos_rvt l=20n nfin=2 $ 2 fins: clears the master within the reset pulse
Nmu5 muy ckrb VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: hold path only
Nmu6 mub mu muy VDD pmos_rvt l=20n nfin=1 $ 1 fin: hold path only
Nmu7 mu mub VDD VDD pmos_rvt l=20n nfin=2 $ 2 fins: drives slave stack and hold gates
Nmu8 mu mub VSS VSS nmos_rvt l=20n nfin=2 $ 2 fins: drives slave stack and hold gates

* up flop, slave
Nsu1 qub rstb sux VSS nmos_rvt l=20n nfin=4 $ 4 fins: three-high stack on the critical edge
Nsu2 sux ckr suy VSS nmos_rvt l=20n nfin=4 $ 4 fins: three-high stack on the critical edge
Nsu3 suy mu VSS VSS nmos_rvt l=20n nfin=4 $ 4 fins: three-high stack on the critical edge
Nsu4 sux qu VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: hold path only
Nsu5 qub rstb VDD VDD pmos_rvt l=20n nfin=3 $ 3 fins: sets the reset edge
Nsu6 suz ckr VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: hold path only
Nsu7 suz mu VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: hold path only
Nsu8 qub qu suz VDD pmos_rvt l=20n nfin=1 $ 1 fin: hold path only
Nsu9 qu qub VDD VDD pmos_rvt l=20n nfin=3 $ 3 fins: drives reset gate, watchdog, limiter and output gates
Nsu10 qu qub VSS VSS nmos_rvt l=20n nfin=3 $ 3 fins: drives reset gate, watchdog, limiter and output gates

* dn flop, master
Nmd1 mdb rstb mdx VSS nmos_rvt l=20n nfin=2 $ 2 fins: minimum for a two-high stack
Nmd2 mdx ckfb VSS VSS nmos_rvt l=20n nfin=2 $ 2 fins: minimum for a two-high stack
Nmd3 mdx md VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: hold path only
Nmd4 mdb rstb VDD VDD pmos_rvt l=20n nfin=2 $ 2 fins: clears the master within the reset pulse
Nmd5 mdy ckfb VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: hold path only
Nmd6 mdb md mdy VDD pmos_rvt l=20n nfin=1 $ 1 fin: hold path only
Nmd7 md mdb VDD VDD pmos_rvt l=20n nfin=2 $ 2 fins: drives slave stack and hold gates
Nmd8 md mdb VSS VSS nmos_rvt l=20n nfin=2 $ 2 fins: drives slave stack and hold gates

* dn flop, slave
Nsd1 qdb rstb sdx VSS nmos_rvt l=20n nfin=4 $ 4 fins: three-high stack on the critical edge
Nsd2 sdx ckf sdy VSS nmos_rvt l=20n nfin=4 $ 4 fins: three-high stack on the critical edge
Nsd3 sdy md VSS VSS nmos_rvt l=20n nfin=4 $ 4 fins: three-high stack on the critical edge
Nsd4 sdx qd VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: hold path only
Nsd5 qdb rstb VDD VDD pmos_rvt l=20n nfin=3 $ 3 fins: sets the reset edge
Nsd6 sdz ckf VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: hold path only
Nsd7 sdz md VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: hold path only
Nsd8 qdb qd sdz VDD pmos_rvt l=20n nfin=1 $ 1 fin: hold path only
Nsd9 qd qdb VDD VDD pmos_rvt l=20n nfin=3 $ 3 fins: drives reset gate, watchdog, limiter and output gates
Nsd10 qd qdb VSS VSS nmos_rvt l=20n nfin=3 $ 3 fins: drives reset gate, watchdog, limiter and output gates

* reset gate and delay
Nra1 rsa qu rsx VSS nmos_rvt l=20n nfin=2 $ 2 fins: two-high stack
Nra2 rsx qd VSS VSS nmos_rvt l=20n nfin=2 $ 2 fins: two-high stack
Nra3 rsa qu VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: rising edge is not critical
Nra4 rsa qd VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: rising edge is not critical
Nrd1p rsc rsa VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: delay stage
Nrd1n rsc rsa VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: delay stage
Nrd2p rstb rsc VDD VDD pmos_rvt l=20n nfin=3 $ 3 fins: drives eight reset gates
Nrd2n rstb rsc VSS VSS nmos_rvt l=20n nfin=3 $ 3 fins: drives eight reset gates

* watchdog timer
* The timer charges a mos gate rather than an ideal capacitor, so that its delay follows rscale alone
* and not rscale times cscale.
Nwo1 wdx qu VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: slow edge is fine here
Nwo2 wdb qd wdx VDD pmos_rvt l=20n nfin=1 $ 1 fin: slow edge is fine here
Nwo3 wdb qu VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: slow edge is fine here
Nwo4 wdb qd VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: slow edge is fine here
Nwo5 wd wdb VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: drives the timing resistor
Nwo6 wd wdb VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: drives the timing resistor
Rwt wd wt {300k*rscale} $ 300 kohm: with the gate below sets the 0.5 ns timeout
Nwc VDD wt VDD VDD pmos_lvt l=40n nfin=16 $ 16 fins: gate capacitance sets the 0.5 ns timeout
Nwz wt wdb VSS VSS nmos_rvt l=20n nfin=2 $ 2 fins: empties the timer between pulses
Nwt1p wtb wt VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: threshold detector
Nwt1n wtb wt VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: threshold detector
Nwt2p wexp wtb VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: drives the kill gate
Nwt2n wexp wtb VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: drives the kill gate

* kill latch, cleared while arm is low
Nk1 killb ARM kx VSS nmos_rvt l=20n nfin=2 $ 2 fins: two-high stack
Nk2 kx wexp VSS VSS nmos_rvt l=20n nfin=2 $ 2 fins: two-high stack
Nk3 kx kill VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: hold path only
Nk4 killb ARM VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: release is not critical
Nk5 ky wexp VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: hold path only
Nk6 killb kill ky VDD pmos_rvt l=20n nfin=1 $ 1 fin: hold path only
Nk7 kill killb VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: feedback only
Nk8 kill killb VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: feedback only

* up outputs
Nou1 UPB qu oux VSS nmos_rvt l=20n nfin=4 $ 4 fins: two-high stack into the pump gates
Nou2 oux killb VSS VSS nmos_rvt l=20n nfin=4 $ 4 fins: two-high stack into the pump gates
Nou3 UPB qu VDD VDD pmos_rvt l=20n nfin=2 $ 2 fins: drives upb and the up inverter
Nou4 UPB killb VDD VDD pmos_rvt l=20n nfin=2 $ 2 fins: drives upb and the up inverter
Nou5 UP UPB VDD VDD pmos_rvt l=20n nfin=4 $ 4 fins: integral pump switch gates and wire
Nou6 UP UPB VSS VSS nmos_rvt l=20n nfin=4 $ 4 fins: integral pump switch gates and wire

* dn outputs
Nod1 DNB qd odx VSS nmos_rvt l=20n nfin=4 $ 4 fins: two-high stack into the pump gates
Nod2 odx killb VSS VSS nmos_rvt l=20n nfin=4 $ 4 fins: two-high stack into the pump gates
Nod3 DNB qd VDD VDD pmos_rvt l=20n nfin=2 $ 2 fins: drives dnb and the dn inverter
Nod4 DNB killb VDD VDD pmos_rvt l=20n nfin=2 $ 2 fins: drives dnb and the dn inverter
Nod5 DN DNB VDD VDD pmos_rvt l=20n nfin=4 $ 4 fins: integral pump switch gates and wire
Nod6 DN DNB VSS VSS nmos_rvt l=20n nfin=4 $ 4 fins: integral pump switch gates and wire

* proportional pulse limit, up timer
* Each timer starts with its own pulse and is emptied as the pulse ends, so the limit never latches and
* every pulse is timed afresh. ARM gates only the end of the pulse.
Nlu1p lub qu VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: light load on qu
Nlu1n lub qu VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: light load on qu
Nlu2p lud lub VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: drives the timing resistor
Nlu2n lud lub VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: drives the timing resistor
Rlut lud lut {123k*rscale} $ 123 kohm: with the gate below sets the 0.25 ns limit
Nluc VDD lut VDD VDD pmos_lvt l=40n nfin=16 $ 16 fins: gate capacitance sets the 0.25 ns limit
Nluz lut lub VSS VSS nmos_rvt l=20n nfin=2 $ 2 fins: empties the timer between pulses
Nlu3p lutb lut VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: threshold detector
Nlu3n lutb lut VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: threshold detector
Nlu4p lue lutb VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: sharpens the detector edge
Nlu4n lue lutb VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: sharpens the detector edge
Nlu5 lus ARM lux VSS nmos_rvt l=20n nfin=2 $ 2 fins: two-high stack
Nlu6 lux lue VSS VSS nmos_rvt l=20n nfin=2 $ 2 fins: two-high stack
Nlu7 lus ARM VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: release is not critical
Nlu8 lus lue VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: release is not critical

* proportional pulse limit, dn timer
Nld1p ldb qd VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: light load on qd
Nld1n ldb qd VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: light load on qd
Nld2p ldd ldb VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: drives the timing resistor
Nld2n ldd ldb VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: drives the timing resistor
Rldt ldd ldt {123k*rscale} $ 123 kohm: with the gate below sets the 0.25 ns limit
Nldc VDD ldt VDD VDD pmos_lvt l=40n nfin=16 $ 16 fins: gate capacitance sets the 0.25 ns limit
Nldz ldt ldb VSS VSS nmos_rvt l=20n nfin=2 $ 2 fins: empties the timer between pulses
Nld3p ldtb ldt VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: threshold detector
Nld3n ldtb ldt VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: threshold detector
Nld4p lde ldtb VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: sharpens the detector edge
Nld4n lde ldtb VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: sharpens the detector edge
Nld5 lds ARM ldx VSS nmos_rvt l=20n nfin=2 $ 2 fins: two-high stack
Nld6 ldx lde VSS VSS nmos_rvt l=20n nfin=2 $ 2 fins: two-high stack
Nld7 lds ARM VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: release is not critical
Nld8 lds lde VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: release is not critical

* proportional up outputs
Nopu1 UPPB qu opux VSS nmos_rvt l=20n nfin=4 $ 4 fins: three-high stack, light load on the flop output
Nopu2 opux killb opuy VSS nmos_rvt l=20n nfin=4 $ 4 fins: three-high stack
Nopu3 opuy lus VSS VSS nmos_rvt l=20n nfin=4 $ 4 fins: three-high stack
Nopu4 UPPB qu VDD VDD pmos_rvt l=20n nfin=2 $ 2 fins: same pull-up as the integral output gate
Nopu5 UPPB killb VDD VDD pmos_rvt l=20n nfin=2 $ 2 fins: same pull-up as the integral output gate
Nopu6 UPPB lus VDD VDD pmos_rvt l=20n nfin=2 $ 2 fins: ends the pulse at the limit
Nopu7 UPP UPPB VDD VDD pmos_rvt l=20n nfin=6 $ 6 fins: the proportional pump's 12-fin nand input and wire
Nopu8 UPP UPPB VSS VSS nmos_rvt l=20n nfin=6 $ 6 fins: the proportional pump's 12-fin nand input and wire

* proportional dn outputs
Nopd1 DNPB qd opdx VSS nmos_rvt l=20n nfin=4 $ 4 fins: three-high stack, light load on the flop output
Nopd2 opdx killb opdy VSS nmos_rvt l=20n nfin=4 $ 4 fins: three-high stack
Nopd3 opdy lds VSS VSS nmos_rvt l=20n nfin=4 $ 4 fins: three-high stack
Nopd4 DNPB qd VDD VDD pmos_rvt l=20n nfin=2 $ 2 fins: same pull-up as the integral output gate
Nopd5 DNPB killb VDD VDD pmos_rvt l=20n nfin=2 $ 2 fins: same pull-up as the integral output gate
Nopd6 DNPB lds VDD VDD pmos_rvt l=20n nfin=2 $ 2 fins: ends the pulse at the limit
Nopd7 DNP DNPB VDD VDD pmos_rvt l=20n nfin=6 $ 6 fins: the proportional pump's 12-fin nand input and wire
Nopd8 DNP DNPB VSS VSS nmos_rvt l=20n nfin=6 $ 6 fins: the proportional pump's 12-fin nand input and wire

* watchdog state for the logic
Ntr1p tripb kill VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: light load on the latch
Ntr1n tripb kill VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: light load on the latch
Ntr2p TRIP tripb VDD VDD pmos_rvt l=20n nfin=2 $ 2 fins: logic input and wire
Ntr2n TRIP tripb VSS VSS nmos_rvt l=20n nfin=2 $ 2 fins: logic input and wire

* sign sampler, strongarm
Nst sat cks VSS VSS nmos_lvt l=20n nfin=4 $ 4 fins: fast integration after the clock edge
Nsi1 sap sfc sat VSS nmos_lvt l=40n nfin=4 $ 4 fins at 40 nm: input pair matching
Nsi2 san sfd sat VSS nmos_lvt l=40n nfin=4 $ 4 fins at 40 nm: input pair matching
Nsn1 saon saop sap VSS nmos_lvt l=20n nfin=2 $ 2 fins: regeneration
Nsn2 saop saon san VSS nmos_lvt l=20n nfin=2 $ 2 fins: regeneration
Nsp1 saon saop VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: regeneration
Nsp2 saop saon VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins: regeneration
Nsr1 saon cks VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: precharge within half a period
Nsr2 saop cks VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: precharge within half a period
Nsr3 sap cks VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: precharge within half a period
Nsr4 san cks VDD VDD pmos_lvt l=20n nfin=1 $ 1 fin: precharge within half a period

* sampler set-reset latch
Nsl1 slq saon VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: nand2
Nsl2 slq slqb VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: nand2
Nsl3 slq saon slx VSS nmos_rvt l=20n nfin=2 $ 2 fins: two-high stack
Nsl4 slx slqb VSS VSS nmos_rvt l=20n nfin=2 $ 2 fins: two-high stack
Nsl5 slqb saop VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: nand2
Nsl6 slqb slq VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: nand2
Nsl7 slqb saop sly VSS nmos_rvt l=20n nfin=2 $ 2 fins: two-high stack
Nsl8 sly slq VSS VSS nmos_rvt l=20n nfin=2 $ 2 fins: two-high stack

* retiming latch, open while ref_d is low
Nlt1 slqb cksb lat VSS nmos_rvt l=20n nfin=1 $ 1 fin: pass gate
Nlt2 slqb cks lat VDD pmos_rvt l=20n nfin=1 $ 1 fin: pass gate
Nlk1p latf lat VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: keeper
Nlk1n latf lat VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: keeper
Nlk2 lky latf VDD VDD pmos_rvt l=20n nfin=1 $ 1 fin: clocked keeper
Nlk3 lat cksb lky VDD pmos_rvt l=20n nfin=1 $ 1 fin: clocked keeper
Nlk4 lat cks lkz VSS nmos_rvt l=20n nfin=1 $ 1 fin: clocked keeper
Nlk5 lkz latf VSS VSS nmos_rvt l=20n nfin=1 $ 1 fin: clocked keeper
Nso1 SIGN lat VDD VDD pmos_rvt l=20n nfin=2 $ 2 fins: logic flop input and wire
Nso2 SIGN lat VSS VSS nmos_rvt l=20n nfin=2 $ 2 fins: logic flop input and wire

* wire load
Cw_rin rin VSS {cwire}
Cw_ckr ckr VSS {cwire}
Cw_ckrb ckrb VSS {cwire}
Cw_fin fin VSS {cwire}
Cw_ckf ckf VSS {cwire}
Cw_ckfb ckfb VSS {cwire}
Cw_cks cks VSS {cwire}
Cw_cksb cksb VSS {cwire}
Cw_sfa sfa VSS {cwire}
Cw_sfb sfb VSS {cwire}
Cw_sfc sfc VSS {cwire}
Cw_sfd sfd VSS {cwire}
Cw_mub mub VSS {cwire}
Cw_mux mux VSS {cwire}
Cw_muy muy VSS {cwire}
Cw_mu mu VSS {cwire}
Cw_qub qub VSS {cwire}
Cw_sux sux VSS {cwire}
Cw_suy suy VSS {cwire}
Cw_suz suz VSS {cwire}
Cw_qu qu VSS {cwire}
Cw_mdb mdb VSS {cwire}
Cw_mdx mdx VSS {cwire}
Cw_mdy mdy VSS {cwire}
Cw_md md VSS {cwire}
Cw_qdb qdb VSS {cwire}
Cw_sdx sdx VSS {cwire}
Cw_sdy sdy VSS {cwire}
Cw_sdz sdz VSS {cwire}
Cw_qd qd VSS {cwire}
Cw_rsa rsa VSS {cwire}
Cw_rsx rsx VSS {cwire}
Cw_rsc rsc VSS {cwire}
Cw_rstb rstb VSS {cwire}
Cw_wdb wdb VSS {cwire}
Cw_wdx wdx VSS {cwire}
Cw_wd wd VSS {cwire}
Cw_wt wt VSS {cwire}
Cw_wtb wtb VSS {cwire}
Cw_wexp wexp VSS {cwire}
Cw_kx kx VSS {cwire}
Cw_ky ky VSS {cwire}
Cw_killb killb VSS {cwire}
Cw_kill kill VSS {cwire}
Cw_oux oux VSS {cwire}
Cw_odx odx VSS {cwire}
Cw_sat sat VSS {cwire}
Cw_sap sap VSS {cwire}
Cw_san san VSS {cwire}
Cw_saon saon VSS {cwire}
Cw_saop saop VSS {cwire}
Cw_slq slq VSS {cwire}
Cw_slx slx VSS {cwire}
Cw_slqb slqb VSS {cwire}
Cw_sly sly VSS {cwire}
Cw_lat lat VSS {cwire}
Cw_latf latf VSS {cwire}
Cw_lky lky VSS {cwire}
Cw_lkz lkz VSS {cwire}
Cw_lub lub VSS {cwire}
Cw_lud lud VSS {cwire}
Cw_lut lut VSS {cwire}
Cw_lutb lutb VSS {cwire}
Cw_lue lue VSS {cwire}
Cw_lus lus VSS {cwire}
Cw_lux lux VSS {cwire}
Cw_opux opux VSS {cwire}
Cw_opuy opuy VSS {cwire}
Cw_ldb ldb VSS {cwire}
Cw_ldd ldd VSS {cwire}
Cw_ldt ldt VSS {cwire}
Cw_ldtb ldtb VSS {cwire}
Cw_lde lde VSS {cwire}
Cw_lds lds VSS {cwire}
Cw_ldx ldx VSS {cwire}
Cw_opdx opdx VSS {cwire}
Cw_opdy opdy VSS {cwire}
Cw_tripb tripb VSS {cwire}
.ends pfd
