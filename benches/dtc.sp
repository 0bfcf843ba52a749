* dtc bench: a code and trim sweep, then code steps placed just after REF_D edges
.include driver.sp
.options method=trap minbreak=1e-16

* Codes and trims take the values c(k) and r(k) from the edges ta(k) to tb(k), about 0.5 ns after the
* reference falls, during reset. The sweep holds nine codes from 0 to 127 at trim 0, then codes 0 and 127
* at trim 3. Every pin's source has its corners at every edge, also where its bit stays, so that the
* breakpoints are those of the edges alone.
.param c0=0 c1=4 c2=16 c3=32 c4=63 c5=64 c6=71 c7=100 c8=127 c9=0 c10=127
.param r0=0 r1=0 r2=0 r3=0 r4=0 r5=0 r6=0 r7=0 r8=0 r9=3 r10=3
.param ta1=2.9875n ta2=6.9875n ta3=10.9875n ta4=14.9875n ta5=18.9875n ta6=22.9875n ta7=26.9875n ta8=30.9875n ta9=34.9875n ta10=38.9875n
.param tb1=3.0125n tb2=7.0125n tb3=11.0125n tb4=15.0125n tb5=19.0125n tb6=23.0125n tb7=27.0125n tb8=31.0125n tb9=35.0125n tb10=39.0125n
.func bit(code, index) {floor(code/pow(2, index)) - 2*floor(code/pow(2, index + 1))}

* supplies
vsupply vdd 0 {vdd}
vdtc vdd_dtc 0 {vdd}

* bias block, its IBN line feeds the trim bleed
xbias vdd 0 vdd ibn ibp vpm vpm_lo vpm_hi vmid bias
cw_ibn ibn 0 {cwire}
cw_ibp ibp 0 {cwire}
cw_vpm vpm 0 {cwire}
cw_vpm_lo vpm_lo 0 {cwire}
cw_vpm_hi vpm_hi 0 {cwire}
cw_vmid vmid 0 {cwire}

* reference, 250 MHz with 25 ps edges, through the source resistance and the kit-device driver
vref ref_source 0 pulse(0 {vdd} 0.5n 25p 25p 1.975n 4n)
rref ref_source ref_in {300*rscale}
cw_ref_in ref_in 0 {cwire}
xdrive_ref vdd 0 ref_in ref driver
cw_ref ref 0 {cwire}

* device under test
xdtc vdd_dtc 0 ref refd code0 code1 code2 code3 code4 code5 code6 trim0 trim1 ibn dtc

* pfd reference input
Nload_p load refd vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: the pfd's REF_D input inverter
Nload_n load refd 0 0 nmos_rvt l=20n nfin=3 $ 3 fins: the pfd's REF_D input inverter
cw_refd refd 0 {cwire}
cw_load load 0 {cwire}

* code and trim drivers
vcode0 code0_source 0 pwl(0 {vdd*bit(c0, 0)}
+ {ta1} {vdd*bit(c0, 0)} {tb1} {vdd*bit(c1, 0)}
+ {ta2} {vdd*bit(c1, 0)} {tb2} {vdd*bit(c2, 0)}
+ {ta3} {vdd*bit(c2, 0)} {tb3} {vdd*bit(c3, 0)}
+ {ta4} {vdd*bit(c3, 0)} {tb4} {vdd*bit(c4, 0)}
+ {ta5} {vdd*bit(c4, 0)} {tb5} {vdd*bit(c5, 0)}
+ {ta6} {vdd*bit(c5, 0)} {tb6} {vdd*bit(c6, 0)}
+ {ta7} {vdd*bit(c6, 0)} {tb7} {vdd*bit(c7, 0)}
+ {ta8} {vdd*bit(c7, 0)} {tb8} {vdd*bit(c8, 0)}
+ {ta9} {vdd*bit(c8, 0)} {tb9} {vdd*bit(c9, 0)}
+ {ta10} {vdd*bit(c9, 0)} {tb10} {vdd*bit(c10, 0)})
rcode0 code0_source code0_in {300*rscale}
cw_code0_in code0_in 0 {cwire}
xdrive_code0 vdd 0 code0_in code0 driver
cw_code0 code0 0 {cwire}

vcode1 code1_source 0 pwl(0 {vdd*bit(c0, 1)}
+ {ta1} {vdd*bit(c0, 1)} {tb1} {vdd*bit(c1, 1)}
+ {ta2} {vdd*bit(c1, 1)} {tb2} {vdd*bit(c2, 1)}
+ {ta3} {vdd*bit(c2, 1)} {tb3} {vdd*bit(c3, 1)}
+ {ta4} {vdd*bit(c3, 1)} {tb4} {vdd*bit(c4, 1)}
+ {ta5} {vdd*bit(c4, 1)} {tb5} {vdd*bit(c5, 1)}
+ {ta6} {vdd*bit(c5, 1)} {tb6} {vdd*bit(c6, 1)}
+ {ta7} {vdd*bit(c6, 1)} {tb7} {vdd*bit(c7, 1)}
+ {ta8} {vdd*bit(c7, 1)} {tb8} {vdd*bit(c8, 1)}
+ {ta9} {vdd*bit(c8, 1)} {tb9} {vdd*bit(c9, 1)}
+ {ta10} {vdd*bit(c9, 1)} {tb10} {vdd*bit(c10, 1)})
rcode1 code1_source code1_in {300*rscale}
cw_code1_in code1_in 0 {cwire}
xdrive_code1 vdd 0 code1_in code1 driver
cw_code1 code1 0 {cwire}

vcode2 code2_source 0 pwl(0 {vdd*bit(c0, 2)}
+ {ta1} {vdd*bit(c0, 2)} {tb1} {vdd*bit(c1, 2)}
+ {ta2} {vdd*bit(c1, 2)} {tb2} {vdd*bit(c2, 2)}
+ {ta3} {vdd*bit(c2, 2)} {tb3} {vdd*bit(c3, 2)}
+ {ta4} {vdd*bit(c3, 2)} {tb4} {vdd*bit(c4, 2)}
+ {ta5} {vdd*bit(c4, 2)} {tb5} {vdd*bit(c5, 2)}
+ {ta6} {vdd*bit(c5, 2)} {tb6} {vdd*bit(c6, 2)}
+ {ta7} {vdd*bit(c6, 2)} {tb7} {vdd*bit(c7, 2)}
+ {ta8} {vdd*bit(c7, 2)} {tb8} {vdd*bit(c8, 2)}
+ {ta9} {vdd*bit(c8, 2)} {tb9} {vdd*bit(c9, 2)}
+ {ta10} {vdd*bit(c9, 2)} {tb10} {vdd*bit(c10, 2)})
rcode2 code2_source code2_in {300*rscale}
cw_code2_in code2_in 0 {cwire}
xdrive_code2 vdd 0 code2_in code2 driver
cw_code2 code2 0 {cwire}

vcode3 code3_source 0 pwl(0 {vdd*bit(c0, 3)}
+ {ta1} {vdd*bit(c0, 3)} {tb1} {vdd*bit(c1, 3)}
+ {ta2} {vdd*bit(c1, 3)} {tb2} {vdd*bit(c2, 3)}
+ {ta3} {vdd*bit(c2, 3)} {tb3} {vdd*bit(c3, 3)}
+ {ta4} {vdd*bit(c3, 3)} {tb4} {vdd*bit(c4, 3)}
+ {ta5} {vdd*bit(c4, 3)} {tb5} {vdd*bit(c5, 3)}
+ {ta6} {vdd*bit(c5, 3)} {tb6} {vdd*bit(c6, 3)}
+ {ta7} {vdd*bit(c6, 3)} {tb7} {vdd*bit(c7, 3)}
+ {ta8} {vdd*bit(c7, 3)} {tb8} {vdd*bit(c8, 3)}
+ {ta9} {vdd*bit(c8, 3)} {tb9} {vdd*bit(c9, 3)}
+ {ta10} {vdd*bit(c9, 3)} {tb10} {vdd*bit(c10, 3)})
rcode3 code3_source code3_in {300*rscale}
cw_code3_in code3_in 0 {cwire}
xdrive_code3 vdd 0 code3_in code3 driver
cw_code3 code3 0 {cwire}

vcode4 code4_source 0 pwl(0 {vdd*bit(c0, 4)}
+ {ta1} {vdd*bit(c0, 4)} {tb1} {vdd*bit(c1, 4)}
+ {ta2} {vdd*bit(c1, 4)} {tb2} {vdd*bit(c2, 4)}
+ {ta3} {vdd*bit(c2, 4)} {tb3} {vdd*bit(c3, 4)}
+ {ta4} {vdd*bit(c3, 4)} {tb4} {vdd*bit(c4, 4)}
+ {ta5} {vdd*bit(c4, 4)} {tb5} {vdd*bit(c5, 4)}
+ {ta6} {vdd*bit(c5, 4)} {tb6} {vdd*bit(c6, 4)}
+ {ta7} {vdd*bit(c6, 4)} {tb7} {vdd*bit(c7, 4)}
+ {ta8} {vdd*bit(c7, 4)} {tb8} {vdd*bit(c8, 4)}
+ {ta9} {vdd*bit(c8, 4)} {tb9} {vdd*bit(c9, 4)}
+ {ta10} {vdd*bit(c9, 4)} {tb10} {vdd*bit(c10, 4)})
rcode4 code4_source code4_in {300*rscale}
cw_code4_in code4_in 0 {cwire}
xdrive_code4 vdd 0 code4_in code4 driver
cw_code4 code4 0 {cwire}

vcode5 code5_source 0 pwl(0 {vdd*bit(c0, 5)}
+ {ta1} {vdd*bit(c0, 5)} {tb1} {vdd*bit(c1, 5)}
+ {ta2} {vdd*bit(c1, 5)} {tb2} {vdd*bit(c2, 5)}
+ {ta3} {vdd*bit(c2, 5)} {tb3} {vdd*bit(c3, 5)}
+ {ta4} {vdd*bit(c3, 5)} {tb4} {vdd*bit(c4, 5)}
+ {ta5} {vdd*bit(c4, 5)} {tb5} {vdd*bit(c5, 5)}
+ {ta6} {vdd*bit(c5, 5)} {tb6} {vdd*bit(c6, 5)}
+ {ta7} {vdd*bit(c6, 5)} {tb7} {vdd*bit(c7, 5)}
+ {ta8} {vdd*bit(c7, 5)} {tb8} {vdd*bit(c8, 5)}
+ {ta9} {vdd*bit(c8, 5)} {tb9} {vdd*bit(c9, 5)}
+ {ta10} {vdd*bit(c9, 5)} {tb10} {vdd*bit(c10, 5)})
rcode5 code5_source code5_in {300*rscale}
cw_code5_in code5_in 0 {cwire}
xdrive_code5 vdd 0 code5_in code5 driver
cw_code5 code5 0 {cwire}

vcode6 code6_source 0 pwl(0 {vdd*bit(c0, 6)}
+ {ta1} {vdd*bit(c0, 6)} {tb1} {vdd*bit(c1, 6)}
+ {ta2} {vdd*bit(c1, 6)} {tb2} {vdd*bit(c2, 6)}
+ {ta3} {vdd*bit(c2, 6)} {tb3} {vdd*bit(c3, 6)}
+ {ta4} {vdd*bit(c3, 6)} {tb4} {vdd*bit(c4, 6)}
+ {ta5} {vdd*bit(c4, 6)} {tb5} {vdd*bit(c5, 6)}
+ {ta6} {vdd*bit(c5, 6)} {tb6} {vdd*bit(c6, 6)}
+ {ta7} {vdd*bit(c6, 6)} {tb7} {vdd*bit(c7, 6)}
+ {ta8} {vdd*bit(c7, 6)} {tb8} {vdd*bit(c8, 6)}
+ {ta9} {vdd*bit(c8, 6)} {tb9} {vdd*bit(c9, 6)}
+ {ta10} {vdd*bit(c9, 6)} {tb10} {vdd*bit(c10, 6)})
rcode6 code6_source code6_in {300*rscale}
cw_code6_in code6_in 0 {cwire}
xdrive_code6 vdd 0 code6_in code6 driver
cw_code6 code6 0 {cwire}

vtrim0 trim0_source 0 pwl(0 {vdd*bit(r0, 0)}
+ {ta1} {vdd*bit(r0, 0)} {tb1} {vdd*bit(r1, 0)}
+ {ta2} {vdd*bit(r1, 0)} {tb2} {vdd*bit(r2, 0)}
+ {ta3} {vdd*bit(r2, 0)} {tb3} {vdd*bit(r3, 0)}
+ {ta4} {vdd*bit(r3, 0)} {tb4} {vdd*bit(r4, 0)}
+ {ta5} {vdd*bit(r4, 0)} {tb5} {vdd*bit(r5, 0)}
+ {ta6} {vdd*bit(r5, 0)} {tb6} {vdd*bit(r6, 0)}
+ {ta7} {vdd*bit(r6, 0)} {tb7} {vdd*bit(r7, 0)}
+ {ta8} {vdd*bit(r7, 0)} {tb8} {vdd*bit(r8, 0)}
+ {ta9} {vdd*bit(r8, 0)} {tb9} {vdd*bit(r9, 0)}
+ {ta10} {vdd*bit(r9, 0)} {tb10} {vdd*bit(r10, 0)})
rtrim0 trim0_source trim0_in {300*rscale}
cw_trim0_in trim0_in 0 {cwire}
xdrive_trim0 vdd 0 trim0_in trim0 driver
cw_trim0 trim0 0 {cwire}

vtrim1 trim1_source 0 pwl(0 {vdd*bit(r0, 1)}
+ {ta1} {vdd*bit(r0, 1)} {tb1} {vdd*bit(r1, 1)}
+ {ta2} {vdd*bit(r1, 1)} {tb2} {vdd*bit(r2, 1)}
+ {ta3} {vdd*bit(r2, 1)} {tb3} {vdd*bit(r3, 1)}
+ {ta4} {vdd*bit(r3, 1)} {tb4} {vdd*bit(r4, 1)}
+ {ta5} {vdd*bit(r4, 1)} {tb5} {vdd*bit(r5, 1)}
+ {ta6} {vdd*bit(r5, 1)} {tb6} {vdd*bit(r6, 1)}
+ {ta7} {vdd*bit(r6, 1)} {tb7} {vdd*bit(r7, 1)}
+ {ta8} {vdd*bit(r7, 1)} {tb8} {vdd*bit(r8, 1)}
+ {ta9} {vdd*bit(r8, 1)} {tb9} {vdd*bit(r9, 1)}
+ {ta10} {vdd*bit(r9, 1)} {tb10} {vdd*bit(r10, 1)})
rtrim1 trim1_source trim1_in {300*rscale}
cw_trim1_in trim1_in 0 {cwire}
xdrive_trim1 vdd 0 trim1_in trim1 driver
cw_trim1 trim1 0 {cwire}

.control
set num_threads=1
set numdgt=10

* sweep
* Against a 1 ps run at typical (2026-12-21) a 2.5 ps step moved the range by 0.10 ps, the delay at code 0
* by 0.03 ps and the LSB by 0.02 %, at 40 % of the CPU time.
tran 2.5p 42.5007n 0 2.5p
let half = v(vdd)[0]/2
meas tran supply_current avg i(vdtc) from=0.5n to=36.5n
meas tran sweep_delay0 trig v(ref) val=$&half rise=1 targ v(refd) val=$&half rise=1
meas tran sweep_delay1 trig v(ref) val=$&half rise=2 targ v(refd) val=$&half rise=2
meas tran sweep_delay2 trig v(ref) val=$&half rise=3 targ v(refd) val=$&half rise=3
meas tran sweep_delay3 trig v(ref) val=$&half rise=4 targ v(refd) val=$&half rise=4
meas tran sweep_delay4 trig v(ref) val=$&half rise=5 targ v(refd) val=$&half rise=5
meas tran sweep_delay5 trig v(ref) val=$&half rise=6 targ v(refd) val=$&half rise=6
meas tran sweep_delay6 trig v(ref) val=$&half rise=7 targ v(refd) val=$&half rise=7
meas tran sweep_delay7 trig v(ref) val=$&half rise=8 targ v(refd) val=$&half rise=8
meas tran sweep_delay8 trig v(ref) val=$&half rise=9 targ v(refd) val=$&half rise=9
meas tran sweep_delay9 trig v(ref) val=$&half rise=10 targ v(refd) val=$&half rise=10
meas tran sweep_delay10 trig v(ref) val=$&half rise=11 targ v(refd) val=$&half rise=11
meas tran reference_edge when v(ref)=$&half rise=1
meas tran code_delay0 trig v(code0_source) val=$&half cross=1 targ v(code0) val=$&half cross=1
meas tran code_delay1 trig v(code0_source) val=$&half cross=2 targ v(code0) val=$&half cross=2
meas tran code_delay2 trig v(code0_source) val=$&half cross=3 targ v(code0) val=$&half cross=3
meas tran code_delay3 trig v(code0_source) val=$&half cross=4 targ v(code0) val=$&half cross=4
meas tran code_delay4 trig v(code0_source) val=$&half cross=5 targ v(code0) val=$&half cross=5
meas tran code_delay5 trig v(code0_source) val=$&half cross=6 targ v(code0) val=$&half cross=6
meas tran code_delay6 trig v(code0_source) val=$&half cross=7 targ v(code0) val=$&half cross=7
wrdata dtc_sweep.dat v(ref) v(refd) v(code0_source) v(code0)

let t0_ps = sweep_delay0*1e12
let range_ps = (sweep_delay8 - sweep_delay0)*1e12
let lsb_ps = range_ps/127
let lsb_trim3_ps = (sweep_delay10 - sweep_delay9)*1e12/127
let code_delay = (code_delay0 + code_delay1 + code_delay2 + code_delay3 + code_delay4 + code_delay5 + code_delay6)/7
let code_delay_ps = code_delay*1e12
let power_mw = -supply_current*v(vdd)[0]*1e3
print range_ps lsb_ps t0_ps lsb_trim3_ps code_delay_ps power_mw

* code steps 4, 71, 4, 71, each placed 100 ps behind a REF_D edge while the reference is high, from the
* sweep's delays at codes 4 and 71 and the drivers' delay
let step1 = reference_edge + sweep_delay1 + 100p - code_delay
let step2 = reference_edge + 4n + sweep_delay6 + 100p - code_delay
let step3 = reference_edge + 8n + sweep_delay1 + 100p - code_delay
let edge_a1 = step1 - 12.5p
let edge_b1 = step1 + 12.5p
let edge_a2 = step2 - 12.5p
let edge_b2 = step2 + 12.5p
let edge_a3 = step3 - 12.5p
let edge_b3 = step3 + 12.5p
alterparam ta1 = $&edge_a1
alterparam tb1 = $&edge_b1
alterparam ta2 = $&edge_a2
alterparam tb2 = $&edge_b2
alterparam ta3 = $&edge_a3
alterparam tb3 = $&edge_b3
alterparam c0 = 4
alterparam c1 = 71
alterparam c2 = 4
foreach k 3 4 5 6 7 8 9 10
  alterparam c{$k} = 71
end
foreach k 9 10
  alterparam r{$k} = 0
end
* the later edges move past the end of the run
foreach k 4 5 6 7 8 9 10
  alterparam ta{$k} = {$k}0n
  alterparam tb{$k} = {$k}0.025n
end
reset
tran 2.5p 14.5007n 0 2.5p
wrdata dtc_steps.dat v(ref) v(refd) v(code6)
shell python3 $ROOT/benches/ngspice_cpu.py
.endc
.end
