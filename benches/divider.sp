* divider bench: ring clock, ratio sweep, alternating ratio and SYNC restart
.include driver.sp

* The ring runs first and clocks the divider. Its measured clock then sets a source that clocks the
* divider in the runs after it, and with ring_on at 0 the ring and output gate leave the circuit. The
* REF_D and SYNC drivers enter it with sync_on at 1, for the SYNC run only.
.param ring_on=1 sync_on=0
.param clock_low=0 clock_high=0.7 clock_rise=25p clock_fall=25p clock_width=40p clock_period=127p

* KLU: the sparse solver needs many more iterations a step on the extracted kit cells
* gear: under trap every start from zero at fast aborts 66 ps in with a time step too small at the PFD's
* watchdog capacitor, which loads FB here; gear moved the fast figures by 0.17 % in frequency and 0.17 ps
* in FB delay (2026-12-22)
.options method=gear klu minbreak=1e-16

vsupply vdd 0 {vdd}

.if (ring_on == 1)

* ring at band 15 with the integral header fully on, its highest frequency, on the divider's clock
vint vint 0 0.15
vprop vprop 0 {0.5*vdd}
xring vdd 0 vdd vint vprop vdd vdd vdd vdd ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ring
cw_ph1 ph1 0 {cwire}
cw_ph2 ph2 0 {cwire}
cw_ph3 ph3 0 {cwire}
cw_ph4 ph4 0 {cwire}
cw_ph5 ph5 0 {cwire}
cw_ph6 ph6 0 {cwire}
cw_ph7 ph7 0 {cwire}

* output gate on ph4, enabled and loaded as in the loop deck
xclkout vdd 0 ph4 vdd out clkout
cload out 0 {20f*cscale}
cw_out out 0 {cwire}

.else

* ph0 from a source of the ring's measured swing, edges and period, through the logic's source resistance
vclock clock_source 0 pulse({clock_low} {clock_high} 0.1n {clock_rise} {clock_fall} {clock_width} {clock_period})
rclock clock_source ph0 {200*rscale}

.endif

* divider under test, on its own supply for its current
vmmd vdd_mmd 0 {vdd}
xmmd vdd_mmd 0 ph0 p0 p1 p2 p3 p4 ref_pin sync_pin fb mmd

* fb loads: the pfd and the logic's clock input
* REF_D and ARM are held low, so the PFD keeps DN set after the first FB edge. Its FB input stage
* switches on every edge all the same, and that stage is the load the divider sees.
xpfd vdd 0 0 fb 0 pfd_up pfd_upb pfd_dn pfd_dnb pfd_sign pfd_upp pfd_uppb pfd_dnp pfd_dnpb pfd_trip pfd
xfb_logic vdd 0 fb fb_logic driver

.if (sync_on == 1)

* REF_D and SYNC from the logic, set by the SYNC run
vref ref_source 0 pwl(0 0)
vsync sync_source 0 pwl(0 0)
rref ref_source ref_in {200*rscale}
rsync sync_source sync_in {200*rscale}
xref vdd 0 ref_in ref_pin driver
xsync vdd 0 sync_in sync_pin driver
cw_ref_in ref_in 0 {cwire}
cw_sync_in sync_in 0 {cwire}

.else

* REF_D and SYNC held low
vref_low ref_pin 0 0
vsync_low sync_pin 0 0

.endif

* ratio from the logic, at the first ratio of 11 until the ratio run sets the steps
vp0 p0_source 0 pwl(0 {vdd})
vp1 p1_source 0 pwl(0 {vdd})
vp2 p2_source 0 pwl(0 0)
vp3 p3_source 0 pwl(0 {vdd})
vp4 p4_source 0 pwl(0 0)
rp0 p0_source p0_in {200*rscale}
rp1 p1_source p1_in {200*rscale}
rp2 p2_source p2_in {200*rscale}
rp3 p3_source p3_in {200*rscale}
rp4 p4_source p4_in {200*rscale}
xp0 vdd 0 p0_in p0 driver
xp1 vdd 0 p1_in p1 driver
xp2 vdd 0 p2_in p2 driver
xp3 vdd 0 p3_in p3 driver
xp4 vdd 0 p4_in p4 driver

* wire load
cw_ph0 ph0 0 {cwire}
cw_fb fb 0 {cwire}
cw_pfd_up pfd_up 0 {cwire}
cw_pfd_upb pfd_upb 0 {cwire}
cw_pfd_dn pfd_dn 0 {cwire}
cw_pfd_dnb pfd_dnb 0 {cwire}
cw_pfd_sign pfd_sign 0 {cwire}
cw_pfd_upp pfd_upp 0 {cwire}
cw_pfd_uppb pfd_uppb 0 {cwire}
cw_pfd_dnp pfd_dnp 0 {cwire}
cw_pfd_dnpb pfd_dnpb 0 {cwire}
cw_pfd_trip pfd_trip 0 {cwire}
cw_fb_logic fb_logic 0 {cwire}
cw_ref_pin ref_pin 0 {cwire}
cw_sync_pin sync_pin 0 {cwire}
cw_p0_in p0_in 0 {cwire}
cw_p1_in p1_in 0 {cwire}
cw_p2_in p2_in 0 {cwire}
cw_p3_in p3_in 0 {cwire}
cw_p4_in p4_in 0 {cwire}
cw_p0 p0 0 {cwire}
cw_p1 p1 0 {cwire}
cw_p2 p2 0 {cwire}
cw_p3 p3 0 {cwire}
cw_p4 p4 0 {cwire}

* The ring's period moves with the time step (0.12 % from 1 to 2 ps at typical), so the ring runs at
* 1 ps and the divider runs at 3 ps. Each run starts from zero, and stop times sit 0.35 of a step off the
* step grid, since a stop time on it aborts with a time step too small. benches/divider_post.py holds the
* same schedule and counts the divider's cycles from the waves written here.
.control
set num_threads=1
set numdgt=10

* divider runs' step and ratio schedule
* The sweep from 11 to 20 counts each ratio once, in the interval after the step to it, where P changes
* inside the count, and two alternations of 16 and 17 follow.
let step = 3p
compose schedule values 11 12 13 14 15 16 17 18 19 20 16 17 16 17

* Vectors made before the first run stay in the constant plot, where every run finds them.
let level = @vsupply[dc]
let settled = 1.5n
let count = 0
let cycles = 0
let found = 0
let k = 0
let j = 0
let first = 0
let last = 0
let middle = 0
let edge = 0
let started = 0
let lowest = 0
let highest = 0
let mid = 0
let low = 0
let high = 0
let swing = 0
let lows = 0
let highs = 0
let crossing = vector(64)
let edges = vector(384)
let period = 0
let rise = 0
let fall = 0
let high_time = 0
let duty = 0
let ramp_rise = 0
let ramp_fall = 0
let width = 0
let stop = 0
let extent = 0
let fb_start = 0
let fb_second = 0
let power = vector(5)
let wave = vector(64)
let points = 0
let ratio = 0
let bit = 0
let next_bit = 0
let previous = 0
let reference_period = 0
let reference_start = 0
let sync_rise = 0
let sync_fall = 0
let reference_wave = vector(26)
let sync_wave = vector(10)
let power[0] = 1
let power[1] = 2
let power[2] = 4
let power[3] = 8
let power[4] = 16

* ring run: the ring clocks the divider at the first ratio, with every load of the loop
* The ring starts from power-up, and its frequency has settled 1.5 ns after it. At typical
* (2026-12-21) the clock's period, swing and edges over 1 ns agreed with those over 2 ns to every
* printed digit.
tran 1p 2.50135n 0 1p uic
wrdata ring.txt v(ph0)

* clock shape over the whole cycles after settling, as clock_shape of pllsim/divider_meas.py measures it
let count = length(time)
let first = count - floor(mean(time ge settled)*count + 0.5)
let lowest = vecmin(v(ph0)[first, count - 1])
let highest = vecmax(v(ph0)[first, count - 1])
let mid = (lowest + highest)/2

* The window's sample pairs are marked by vector operations, so that the loops below, which the control
* language runs slowly, do little at a pair that no crossing spans.
let before = v(ph0)[first, count - 2]
let after = v(ph0)[first + 1, count - 1]
let before_time = time[first, count - 2]
let after_time = time[first + 1, count - 1]
let pairs = count - first - 1
let marks = (before lt mid)*(after ge mid)

* swing: the mean of each cycle's extremes between rising crossings of the mid-level
let cycles = 0
let lows = 0
let highs = 0
let started = 0
let m = 0
while m < pairs
  if marks[m] > 0
    if started > 0
      let lows = lows + vecmin(v(ph0)[started, first + m])
      let highs = highs + vecmax(v(ph0)[started, first + m])
      let cycles = cycles + 1
    end
    let started = first + m + 1
  end
  let m = m + 1
end
let low = lows/cycles
let high = highs/cycles
let swing = high - low

* crossings of the 10, 50 and 90 % levels, 64 places a slot in edges: rising in slots 0 to 2 and
* falling in slots 3 to 5, with their numbers in found0 to found5
let slope = (after_time - before_time)/(after - before + (after eq before))
let level10 = low + 0.1*swing
let level50 = low + 0.5*swing
let level90 = low + 0.9*swing
let rise10 = (before lt level10)*(after ge level10)
let rise50 = (before lt level50)*(after ge level50)
let rise90 = (before lt level90)*(after ge level90)
let fall10 = (before gt level10)*(after le level10)
let fall50 = (before gt level50)*(after le level50)
let fall90 = (before gt level90)*(after le level90)
let marks = rise10 + rise50 + rise90 + fall10 + fall50 + fall90
let found0 = 0
let found1 = 0
let found2 = 0
let found3 = 0
let found4 = 0
let found5 = 0
let m = 0
while m < pairs
  if marks[m] > 0
    if rise10[m] > 0
      let edges[found0] = before_time[m] + (level10 - before[m])*slope[m]
      let found0 = found0 + 1
    end
    if rise50[m] > 0
      let edges[64 + found1] = before_time[m] + (level50 - before[m])*slope[m]
      let found1 = found1 + 1
    end
    if rise90[m] > 0
      let edges[128 + found2] = before_time[m] + (level90 - before[m])*slope[m]
      let found2 = found2 + 1
    end
    if fall10[m] > 0
      let edges[192 + found3] = before_time[m] + (level10 - before[m])*slope[m]
      let found3 = found3 + 1
    end
    if fall50[m] > 0
      let edges[256 + found4] = before_time[m] + (level50 - before[m])*slope[m]
      let found4 = found4 + 1
    end
    if fall90[m] > 0
      let edges[320 + found5] = before_time[m] + (level90 - before[m])*slope[m]
      let found5 = found5 + 1
    end
  end
  let m = m + 1
end

* period over the mid-level rises after the first 10 % rise
let cycles = 0
let k = 0
while k < found1
  if edges[64 + k] > edges[0]
    let crossing[cycles] = edges[64 + k]
    let cycles = cycles + 1
  end
  let k = k + 1
end
let period = (crossing[cycles - 1] - crossing[0])/(cycles - 1)

* each whole cycle's 10 to 90 % edges and its time above mid-swing
let rise = 0
let fall = 0
let high_time = 0
let k = 0
while k < cycles - 1
  let first = crossing[k]
  let last = crossing[k + 1]
  let j = 0
  while edges[128 + j] < first
    let j = j + 1
  end
  let edge = edges[128 + j]
  let j = found0 - 1
  while edges[j] > first
    let j = j - 1
  end
  let rise = rise + edge - edges[j]
  let j = 0
  while edges[256 + j] < first
    let j = j + 1
  end
  let middle = edges[256 + j]
  let j = 0
  while edges[192 + j] < middle
    let j = j + 1
  end
  let edge = edges[192 + j]
  let j = found5 - 1
  while edges[320 + j] > middle
    let j = j - 1
  end
  let fall = fall + edge - edges[320 + j]
  let high_time = high_time + middle - first
  let k = k + 1
end
let rise = rise/(cycles - 1)
let fall = fall/(cycles - 1)
let duty = high_time/(cycles - 1)/period

let f_clk_ghz = 1/period/1e9
let clk_low_v = low
let clk_high_v = high
let clk_rise_ps = rise*1e12
let clk_fall_ps = fall*1e12
print f_clk_ghz clk_low_v clk_high_v clk_rise_ps clk_fall_ps

* source of the same swing, 10 to 90 % edges and mid-swing duty, whose whole ramps are 1/0.8 of those
let ramp_rise = rise/0.8
let ramp_fall = fall/0.8
let width = duty*period - (ramp_rise + ramp_fall)/2
alterparam ring_on = 0
alterparam clock_low = $&low
alterparam clock_high = $&high
alterparam clock_rise = $&ramp_rise
alterparam clock_fall = $&ramp_fall
alterparam clock_width = $&width
alterparam clock_period = $&period
reset

* placing run: the FB edge the steps are placed from, the last in 26 clock cycles
let stop = 0.1n + 26*period
let stop = (floor(stop/step) + 1.35)*step
tran $&step $&stop 0 $&step uic
wrdata placing.txt v(fb)
let count = length(time)
let mid = level/2
let before = v(fb)[0, count - 2]
let after = v(fb)[1, count - 1]
let marks = (before lt mid)*(after ge mid)
let cycles = 0
let m = 0
while m < count - 1
  if marks[m] > 0
    let edge = time[m] + (mid - before[m])/(after[m] - before[m])*(time[m + 1] - time[m])
    if cycles = 1
      let fb_second = edge
    end
    let fb_start = edge
    let cycles = cycles + 1
  end
  let m = m + 1
end

* ratio run from the same start, so its FB edges match the placing run's until the first step
* The steps are placed from an FB edge of the placing run rather than triggered by FB, because a
* dac_bridge into the kit buffers of an earlier form of this bench stopped the ring run with a time step
* too small. P reaches the pins about 0.3 ns after FB rises, through the drivers, so the ratio of each
* interval is set 280 ps after the FB edge that starts the interval before it.
let found = length(schedule)
let j = 0
foreach pin 0 1 2 3 4
  let bit = floor(11/power[j]) - 2*floor(11/power[j]/2)
  let wave[0] = 0
  let wave[1] = bit*level
  let points = 1
  let edge = fb_start
  let previous = 11
  let k = 0
  while k < found
    let ratio = schedule[k]
    let next_bit = floor(ratio/power[j]) - 2*floor(ratio/power[j]/2)
    if ratio ne previous
      if next_bit ne bit
        let wave[2*points] = edge + 280p - 10p
        let wave[2*points + 1] = bit*level
        let wave[2*points + 2] = edge + 280p + 10p
        let wave[2*points + 3] = next_bit*level
        let points = points + 2
        let bit = next_bit
      end
    end
    let previous = ratio
    let edge = edge + ratio*period
    let k = k + 1
  end
  let steps = wave[0, 2*points - 1]
  alter @vp{$pin}[pwl] = [ $&steps ]
  let j = j + 1
end

* the schedule, then ten cycles of margin
let extent = fb_start + 10*period
let k = 0
while k < found
  let extent = extent + schedule[k]*period
  let k = k + 1
end
let stop = (floor(extent/step) + 1.35)*step
shell sh -c "python3 $ROOT/benches/ngspice_cpu.py > ratio_cpu_start.txt"
tran $&step $&stop 0 $&step uic
shell sh -c "python3 $ROOT/benches/ngspice_cpu.py > ratio_cpu_end.txt"
meas tran mmd_current avg i(vmmd) from=$&fb_start to=$&extent
let power_mw = -mmd_current*level*1e3
print power_mw
wrdata waves.txt v(ph0) v(fb) v(p0) v(p1) v(p2) v(p3) v(p4)

* SYNC run: REF_D half a division cycle off the free-running FB, placed from the placing run's second
* FB edge, since the run matches the placing run up to SYNC, and SYNC raised just after a REF_D edge
* for one and a half reference periods
alterparam sync_on = 1
reset
let reference_period = 11*period
let reference_start = fb_second + 0.5*reference_period
let sync_rise = reference_start + 0.1*reference_period
let sync_fall = sync_rise + 1.5*reference_period
let reference_wave[0] = 0
let reference_wave[1] = 0
let k = 0
while k < 3
  let edge = reference_start + k*reference_period
  let reference_wave[2 + 8*k] = edge - 10p
  let reference_wave[3 + 8*k] = 0
  let reference_wave[4 + 8*k] = edge + 10p
  let reference_wave[5 + 8*k] = level
  let reference_wave[6 + 8*k] = edge + reference_period/2 - 10p
  let reference_wave[7 + 8*k] = level
  let reference_wave[8 + 8*k] = edge + reference_period/2 + 10p
  let reference_wave[9 + 8*k] = 0
  let k = k + 1
end
alter @vref[pwl] = [ $&reference_wave ]
let sync_wave[0] = 0
let sync_wave[1] = 0
let sync_wave[2] = sync_rise - 10p
let sync_wave[3] = 0
let sync_wave[4] = sync_rise + 10p
let sync_wave[5] = level
let sync_wave[6] = sync_fall - 10p
let sync_wave[7] = level
let sync_wave[8] = sync_fall + 10p
let sync_wave[9] = 0
alter @vsync[pwl] = [ $&sync_wave ]
let stop = reference_start + 2.4*reference_period
let stop = (floor(stop/step) + 1.35)*step
tran $&step $&stop 0 $&step uic
wrdata sync.txt v(fb) v(ref_pin)

* times and the clock's shape for the post script
print period low high rise fall duty fb_start fb_second extent sync_rise > divider_times.txt
shell python3 $ROOT/benches/ngspice_cpu.py
.endc
.end
