* ring bench: every band at seven points of VINT and VPROP
* The ring's start from its operating point stopped with a time step too small until every
* node had a 1 Tohm shunt to ground.
.options method=trap rshunt=1e12 minbreak=1e-16

* control points, held by sources since Ci and Cp hold VINT and VPROP still at the ring frequency
.param vmid={0.46*vdd} vpm={0.5*vdd} kappa_step=0.02 prop_step=0.04
.param vfast=0.15 vslow={vdd-0.2}

* Each point runs from its start (whole picoseconds, set per band by the control below) with a 20 ps edge,
* in the order mid, int_up, int_down, prop_up, prop_down, fast, slow.
.param band=15 start1=4025 start2=5200 start3=6375 start4=7550 start5=8725 start6=9900
.func bit(code, index) {floor(code/pow(2, index)) - 2*floor(code/pow(2, index + 1))}

* supplies and controls
vdd vdd 0 {vdd}
vload vload 0 {vdd}
ven en 0 {vdd}
vint vint 0 pwl(0 {vmid}
+ {start1*1p} {vmid} {(start1 + 20)*1p} {vmid + kappa_step}
+ {start2*1p} {vmid + kappa_step} {(start2 + 20)*1p} {vmid - kappa_step}
+ {start3*1p} {vmid - kappa_step} {(start3 + 20)*1p} {vmid}
+ {start4*1p} {vmid} {(start4 + 20)*1p} {vmid}
+ {start5*1p} {vmid} {(start5 + 20)*1p} {vfast}
+ {start6*1p} {vfast} {(start6 + 20)*1p} {vslow})
vprop vprop 0 pwl(0 {vpm}
+ {start1*1p} {vpm} {(start1 + 20)*1p} {vpm}
+ {start2*1p} {vpm} {(start2 + 20)*1p} {vpm}
+ {start3*1p} {vpm} {(start3 + 20)*1p} {vpm + prop_step}
+ {start4*1p} {vpm + prop_step} {(start4 + 20)*1p} {vpm - prop_step}
+ {start5*1p} {vpm - prop_step} {(start5 + 20)*1p} {vpm}
+ {start6*1p} {vpm} {(start6 + 20)*1p} {vpm})
vband0 band0_src 0 {vdd*bit(band, 0)}
vband1 band1_src 0 {vdd*bit(band, 1)}
vband2 band2_src 0 {vdd*bit(band, 2)}
vband3 band3_src 0 {vdd*bit(band, 3)}
rband0 band0_src band0 {1k*rscale}
rband1 band1_src band1 {1k*rscale}
rband2 band2_src band2 {1k*rscale}
rband3 band3_src band3 {1k*rscale}

xring vdd 0 en vint vprop band0 band1 band2 band3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ring

* divider and output gate clock inputs
Ndivider_p divider_in ph0 vload vload pmos_rvt l=20n nfin=3 $ 3 fins: the divider's clock input inverter
Ndivider_n divider_in ph0 0 0 nmos_rvt l=20n nfin=3 $ 3 fins: the divider's clock input inverter
Nbuffer_p buffer_in ph4 vload vload pmos_lvt l=20n nfin=2 $ 2 fins: the output gate's clock input inverter
Nbuffer_n buffer_in ph4 0 0 nmos_lvt l=20n nfin=2 $ 2 fins: the output gate's clock input inverter

* wire load
cw_ph0 ph0 0 {cwire}
cw_ph1 ph1 0 {cwire}
cw_ph2 ph2 0 {cwire}
cw_ph3 ph3 0 {cwire}
cw_ph4 ph4 0 {cwire}
cw_ph5 ph5 0 {cwire}
cw_ph6 ph6 0 {cwire}
cw_ph7 ph7 0 {cwire}
cw_divider divider_in 0 {cwire}
cw_buffer buffer_in 0 {cwire}

.control
set num_threads=1
set numdgt=10
save v(ph0) v(ph4) v(vint) v(vprop) i(vdd)
echo "* ring points: crossing times and windows in seconds, VINT in volts" > ring_points.txt

* Vectors made before the first run stay in the constant plot, where every band's run finds them.

* guessed periods in ps of mid, int_up, int_down, prop_up, prop_down, fast and slow
let period = vector(7)*0 + 500
let period[6] = 1000
let code = 15
let elapsed = 0
let span = 0
let lead = 0
let tstep = 0
let tstop = 0
let start1 = 0
let start2 = 0
let start3 = 0
let start4 = 0
let start5 = 0
let start6 = 0
let mid_begin = 0
let int_up_begin = 0
let int_down_begin = 0
let prop_up_begin = 0
let prop_down_begin = 0
let fast_begin = 0
let slow_begin = 0

* The top band runs first at a 1 ps step. Each band below takes its windows from the band above, and
* the largest step, in half picoseconds up to 2.5 ps, that gives 100 steps a cycle at its fastest point.
* Against a 1 ps run at typical (2026-12-21) that gave f_high and the overlap of the 1 ps run, f_low
* 0.08 % higher and kappa_i and kappa_p within 0.4 %, at 53 % of the CPU time.
let max_step = 1
foreach tag 15 14 13 12 11 10 09 08 07 06 05 04 03 02 01 00

  * windows in whole picoseconds, since a step that landed a fraction of a picosecond away from a
  * breakpoint made ngspice stop with a time step too small
  let elapsed = 0
  let lead = 400 + 4*period[0]
  let span = floor(lead + 1.3*2.5*period[0] + 0.5)
  let mid_begin = (elapsed + floor(lead + 0.5))*1e-12
  let mid_end = (elapsed + span)*1e-12
  let elapsed = elapsed + span
  let start1 = elapsed
  alterparam start1 = $&start1
  let span = floor(200 + 1.3*1.5*period[1] + 0.5)
  let int_up_begin = (elapsed + floor(200 + 0.5))*1e-12
  let int_up_end = (elapsed + span)*1e-12
  let elapsed = elapsed + span
  let start2 = elapsed
  alterparam start2 = $&start2
  let span = floor(200 + 1.3*1.5*period[2] + 0.5)
  let int_down_begin = (elapsed + floor(200 + 0.5))*1e-12
  let int_down_end = (elapsed + span)*1e-12
  let elapsed = elapsed + span
  let start3 = elapsed
  alterparam start3 = $&start3
  let span = floor(200 + 1.3*1.5*period[3] + 0.5)
  let prop_up_begin = (elapsed + floor(200 + 0.5))*1e-12
  let prop_up_end = (elapsed + span)*1e-12
  let elapsed = elapsed + span
  let start4 = elapsed
  alterparam start4 = $&start4
  let span = floor(200 + 1.3*1.5*period[4] + 0.5)
  let prop_down_begin = (elapsed + floor(200 + 0.5))*1e-12
  let prop_down_end = (elapsed + span)*1e-12
  let elapsed = elapsed + span
  let start5 = elapsed
  alterparam start5 = $&start5
  let span = floor(200 + 1.3*1.5*period[5] + 0.5)
  let fast_begin = (elapsed + floor(200 + 0.5))*1e-12
  let fast_end = (elapsed + span)*1e-12
  let elapsed = elapsed + span
  let start6 = elapsed
  alterparam start6 = $&start6
  let span = floor(200 + 1.3*1.5*period[6] + 0.5)
  let slow_begin = (elapsed + floor(200 + 0.5))*1e-12
  let slow_end = (elapsed + span)*1e-12
  let elapsed = elapsed + span
  alterparam band = $&code
  reset

  let tstep = max_step*1e-12
  let tstop = (elapsed + 0.7)*1e-12
  tran $&tstep $&tstop 0 $&tstep
  let d = v(ph0) - v(ph4)
  meas tran mid_t0 when d=0 cross=1 td=$&mid_begin
  meas tran mid_t1 when d=0 cross=3 td=$&mid_begin
  meas tran mid_t2 when d=0 cross=5 td=$&mid_begin
  meas tran int_up_t0 when d=0 cross=1 td=$&int_up_begin
  meas tran int_up_t1 when d=0 cross=3 td=$&int_up_begin
  meas tran int_down_t0 when d=0 cross=1 td=$&int_down_begin
  meas tran int_down_t1 when d=0 cross=3 td=$&int_down_begin
  meas tran prop_up_t0 when d=0 cross=1 td=$&prop_up_begin
  meas tran prop_up_t1 when d=0 cross=3 td=$&prop_up_begin
  meas tran prop_down_t0 when d=0 cross=1 td=$&prop_down_begin
  meas tran prop_down_t1 when d=0 cross=3 td=$&prop_down_begin
  meas tran fast_t0 when d=0 cross=1 td=$&fast_begin
  meas tran fast_t1 when d=0 cross=3 td=$&fast_begin
  meas tran slow_t0 when d=0 cross=1 td=$&slow_begin
  meas tran slow_t1 when d=0 cross=3 td=$&slow_begin
  meas tran mid_vint find v(vint) at=$&mid_begin
  meas tran int_up_vint find v(vint) at=$&int_up_begin
  meas tran int_down_vint find v(vint) at=$&int_down_begin
  meas tran fast_vint find v(vint) at=$&fast_begin
  meas tran slow_vint find v(vint) at=$&slow_begin
  meas tran prop_up_vprop find v(vprop) at=$&prop_up_begin
  meas tran prop_down_vprop find v(vprop) at=$&prop_down_begin
  let supply = -v(vdd)*i(vdd)
  meas tran mid_power avg supply from=mid_t0 to=mid_t2

  * figures of the band
  let f_mid = 2/(mid_t2 - mid_t0)
  let f_int_up = 1/(int_up_t1 - int_up_t0)
  let f_int_down = 1/(int_down_t1 - int_down_t0)
  let f_prop_up = 1/(prop_up_t1 - prop_up_t0)
  let f_prop_down = 1/(prop_down_t1 - prop_down_t0)
  let f_fast = 1/(fast_t1 - fast_t0)
  let f_slow = 1/(slow_t1 - slow_t0)
  let f_mid_band{$tag}_ghz = f_mid/1e9
  let kappa_i_band{$tag} = -(f_int_up - f_int_down)/(int_up_vint - int_down_vint)/f_mid
  let kappa_p_band{$tag} = -(f_prop_up - f_prop_down)/(prop_up_vprop - prop_down_vprop)/f_mid
  print f_mid_band{$tag}_ghz kappa_i_band{$tag} kappa_p_band{$tag}
  if code = 15
    let power_mw = mid_power*1e3
    print power_mw
  end

  * crossings and windows for the post script
  echo "band = $&code" >> ring_points.txt
  print mid_begin mid_end int_up_begin int_up_end int_down_begin int_down_end prop_up_begin prop_up_end prop_down_begin prop_down_end fast_begin fast_end slow_begin slow_end >> ring_points.txt
  print mid_t0 mid_t1 mid_t2 int_up_t0 int_up_t1 int_down_t0 int_down_t1 prop_up_t0 prop_up_t1 prop_down_t0 prop_down_t1 fast_t0 fast_t1 slow_t0 slow_t1 >> ring_points.txt
  print mid_vint int_up_vint int_down_vint fast_vint slow_vint >> ring_points.txt

  * next band
  let period[0] = 1e12/f_mid
  let period[1] = 1e12/f_int_up
  let period[2] = 1e12/f_int_down
  let period[3] = 1e12/f_prop_up
  let period[4] = 1e12/f_prop_down
  let period[5] = 1e12/f_fast
  let period[6] = 1e12/f_slow
  let max_step = floor(vecmin(period)/100*2)/2
  if max_step > 2.5
    let max_step = 2.5
  end
  if max_step < 1
    let max_step = 1
  end
  let code = code - 1
end
shell python3 $ROOT/benches/ngspice_cpu.py
.endc
.end
