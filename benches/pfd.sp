* pfd bench: sign sweep, gain, proportional limit and watchdog runs
.include driver.sp

* supplies and stimulus through the source resistance and the kit-device driver
* The control section sets fb and arm for each run, and the reference count for the watchdog run.
vsupply vdd 0 {vdd}
vref ref_source 0 pulse(0 {vdd} 0.9875n 25p 25p 1.975n 4n)
vfb fb_source 0 pwl(0 0 1n 0)
varm arm_source 0 pwl(0 0 1n 0)
rref ref_source ref_in {300*rscale}
rfb fb_source fb_in {300*rscale}
rarm arm_source arm_in {300*rscale}
xdrive_ref vdd 0 ref_in ref_d driver
xdrive_fb vdd 0 fb_in fb driver
xdrive_arm vdd 0 arm_in arm driver

xdut vdd 0 ref_d fb arm up upb dn dnb sign upp uppb dnp dnpb trip pfd

* The runs start from these levels without an operating point. ngspice finds none for the
* kit flip-flop with its data high, so the sampler output starts low.
.ic v(xdut.slq)=0 v(xdut.slqb)={vdd} v(xdut.lat)={vdd} v(xdut.latf)=0 v(sign)=0

* pump switch gates, the integral pump on up and dn, the proportional pump on upp and dnp
Nup_int_p up_int up vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: integral pump switch inverter
Nup_int_n up_int up 0 0 nmos_lvt l=20n nfin=4 $ 4 fins: integral pump switch stack
Nup_prop_p up_prop upp vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: proportional pump nand
Nup_prop_n up_prop upp 0 0 nmos_lvt l=20n nfin=8 $ 8 fins: proportional pump nand stack
Ndn_int_p dn_int dn vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: integral pump switch inverter
Ndn_int_n dn_int dn 0 0 nmos_lvt l=20n nfin=4 $ 4 fins: integral pump switch stack
Ndn_prop_p dn_prop dnp vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: proportional pump nand
Ndn_prop_n dn_prop dnp 0 0 nmos_lvt l=20n nfin=8 $ 8 fins: proportional pump nand stack

* watchdog state read by the logic
Ntrip_p trip_logic trip vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: the logic bridge's input driver
Ntrip_n trip_logic trip 0 0 nmos_lvt l=20n nfin=2 $ 2 fins: the logic bridge's input driver

* sign read by the logic, clocked by fb through its clock buffers
xclock1 0 vdd fb fb_clock1 BUFx2_ASAP7_75t_R
xclock2 0 vdd fb_clock1 fb_clock BUFx2_ASAP7_75t_R
xread 0 vdd fb_clock sign qn DFFHQNx1_ASAP7_75t_R

* wire load
cw_ref_in ref_in 0 {cwire}
cw_fb_in fb_in 0 {cwire}
cw_arm_in arm_in 0 {cwire}
cw_ref_d ref_d 0 {cwire}
cw_fb fb 0 {cwire}
cw_arm arm 0 {cwire}
cw_up up 0 {cwire}
cw_upb upb 0 {cwire}
cw_dn dn 0 {cwire}
cw_dnb dnb 0 {cwire}
cw_upp upp 0 {cwire}
cw_uppb uppb 0 {cwire}
cw_dnp dnp 0 {cwire}
cw_dnpb dnpb 0 {cwire}
cw_trip trip 0 {cwire}
cw_trip_logic trip_logic 0 {cwire}
cw_up_int up_int 0 {cwire}
cw_up_prop up_prop 0 {cwire}
cw_dn_int dn_int 0 {cwire}
cw_dn_prop dn_prop 0 {cwire}
cw_sign sign 0 {cwire}
cw_fb_clock1 fb_clock1 0 {cwire}
cw_fb_clock fb_clock 0 {cwire}
cw_qn qn 0 {cwire}

* KLU: the sparse solver needs many more iterations a step on the extracted kit cells
.options method=trap klu minbreak=1e-16

* Each run writes its waves for benches/pfd_post.py, which holds the same offsets and times.
* Against a 1 ps run at typical (2026-12-21), a 2 ps step moved the sampler offset by 0.03 ps, the reset
* delay and pulse widths by at most 0.05 ps and the proportional limit spread by 0.06 ps, left the watchdog,
* trip and limit times as they were, and took half the CPU time. The step is 1.9997 ps, not 2 ps, because
* the stimulus edges lie whole numbers of 2 ps apart: equal steps then end a rounding error short of the
* next edge, and the limit run aborted there with a time step too small (typical, 2026-12-22). At 1.9998 ps
* the sweep run at fast aborted 26 ps after a reference edge, in Newton retries that ran away, and no run
* reruns at a finer step, so the step is one at which every run passed at the three corners.
* Stop times sit 0.7 ps off the step grid.
.control
set num_threads=1
* Compose reads a row of numbers as one sum, so each negative one stands in parentheses.
let level = @vsupply[dc]
let run = 0
while run < 4

  * sign sweep: fb steps about the sampler's offset that alternate early and late, then one on time
  if run = 0
    set name = sweep
    compose offsets values (-4.5p) (-6.5p) (-3.5p) (-7.5p) (-2.5p) (-8.5p) (-1.5p) (-9.5p) (-0.5p) (-10.5p) 0.5p (-11.5p) 0
    let stop = 51.0007n
    alter @varm[pwl] = [ 0 0 1n 0 ]
  end

  * gain: fb late, on time and early
  if run = 1
    set name = gain
    compose offsets values (-20p) 0 20p
    let stop = 10.2007n
  end

  * limit: long pulses of each sign with arm low, the same with arm high, then two that trip the watchdog
  * Arm rises midway through the cycle before the first armed one. After a cycle that trips the watchdog
  * it falls and rises again midway, which clears the kill latch for the next.
  if run = 2
    set name = limit
    compose offsets values 0 1n (-1n) 0.4n (-0.4n) 0.4n (-0.4n) 1n (-1n)
    let stop = 35.8007n
    alter @varm[pwl] = [ 0 0 18.9875n 0 19.0125n $&level 30.7875n $&level 30.8125n 0 31.1875n 0 31.2125n $&level 34.7875n $&level 34.8125n 0 ]
  end

  * watchdog: arm rises before the first edge, ref_d stops after two cycles, and arm falls after two more fb edges
  if run = 3
    set name = watchdog
    compose offsets values 0 0 0 0
    let stop = 15.4007n
    alter @varm[pwl] = [ 0 0 0.5n 0 0.525n $&level 14.6n $&level 14.625n 0 ]
    alter @vref[pulse] = [ 0 $&level 0.9875n 25p 25p 1.975n 4n 2 ]
  end

  * fb pulses one VCO period wide, cycle k's rising edge at offsets[k] from the reference edge
  let count = length(offsets)
  let fbwave = vector(2 + 8 * count)
  let fbwave[0] = 0
  let fbwave[1] = 0
  let k = 0
  while k < count
    let rise = 1n + k * 4n + offsets[k]
    let j = 2 + 8 * k
    let fbwave[j] = rise - 12.5p
    let fbwave[j + 1] = 0
    let fbwave[j + 2] = rise + 12.5p
    let fbwave[j + 3] = level
    let fbwave[j + 4] = rise + 237.5p
    let fbwave[j + 5] = level
    let fbwave[j + 6] = rise + 262.5p
    let fbwave[j + 7] = 0
    let k = k + 1
  end
  alter @vfb[pwl] = [ $&fbwave ]

  tran 1.9997p $&stop 0 1.9997p uic
  wrdata {$name}.txt v(ref_d) v(fb) v(arm) v(up) v(dn) v(upp) v(dnp) v(trip) v(sign) v(qn)

  * each tran makes its plot the current one, so the loop's vectors are kept in const
  setplot const
  let run = run + 1
end
.endc
.end
