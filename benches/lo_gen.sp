* sicrx LO generator on its real loads
.include $ROOT/spice/sicrx.spice

.option bypass=1
.option klu

.param flo=400e6
.csparam flo={flo}

* supply and reference current
vdd vdd 0 {vdd}
iref vdd ibias 20u

* reset, released before the clock starts
vrst rst_n 0 pwl(0 0 2n 0 2.05n {vdd})

* clk2x through 50 ohm: the smooth square wave of the other benches (the tanh of a cosine, 10 to 90%
* in 55 ps at 800 MHz)
bck ck_src 0 v = {vdd}/2*(1 + tanh(-8*cos(2*pi*2*flo*(time - 3n))))*(time > 3n)
rck ck_src clk2x 50

* ports through 50 ohm to 0.45 V, near vref, so little DC flows through the mixers
vport port_dc 0 0.45
rrf rf port_dc 50
rtx tx port_dc 50

* canceller at I code +31 and Q code 0, comparator clock idle
vc0 ci0 0 {vdd}
vc1 ci1 0 {vdd}
vc2 ci2 0 {vdd}
vc3 ci3 0 {vdd}
vc4 ci4 0 {vdd}
vcs si 0 0
vq0 cq0 0 0
vq1 cq1 0 0
vq2 cq2 0 0
vq3 cq3 0 0
vq4 cq4 0 0
vqs sq 0 0
vh half 0 0
vcc cmp_clk 0 0

xdut rf tx clk2x rst_n ibias ci0 ci1 ci2 ci3 ci4 si cq0 cq1 cq2 cq3 cq4 sq half cmp_clk
+ out_ip out_in out_qp out_qn cmp_i cmp_q lo_tx clk_cal vref vdd 0 sicrx
clotx lo_tx 0 100f

.control
set num_threads=1
save v(vdd) i(vdd) v(xdut.xcore.lo0) v(xdut.xcore.lo1) v(xdut.xcore.lo2) v(xdut.xcore.lo3) v(lo_tx) v(clk_cal)
echo "lo_gen: transient to 31 ns"
* A 10 ps step limit keeps the crossings within about 0.2 ps of a run without one, which takes seven
* times as long.
tran 1p 31n 0 10p

let half = 0.5*v(vdd)[0]
let period = 1/flo
let quarter = period/4
let degree = 360/period
let failed = 0

* Every meas goes to meas.log, so the figures below are the only name = value lines. Each vector is
* set to an impossible value before its meas, because a failed meas leaves the vector as it was.

* Phases in two LO periods after the first 20 ns
let window_min = 1
let window_max = 0
let overlap_max = -1
let centre_error = 0
let lotx_offset = 0
foreach start 22.5e-9 25e-9
  echo "lo_gen: LO period from $start s"

  * rising and falling crossings of lo0, lo1, lo2, lo3 and the next lo0
  let from = $start
  foreach k 0 1 2 3 4
    set node = xdut.xcore.lo$k
    if $k = 4
      set node = xdut.xcore.lo0
    end
    let rise = -1
    let fall = -1
    meas tran rise when v($node)=$&half rise=1 td=$&from >> meas.log
    if rise > 0
      meas tran fall when v($node)=$&half fall=1 td=$&rise >> meas.log
    end
    if fall < 0
      let failed = 1
    end
    let r$k = rise
    let f$k = fall
    let from = rise
  end

  * windows, overlaps of neighbours and centre spacing
  let windows = vector(4)
  let windows[0] = f0 - r0
  let windows[1] = f1 - r1
  let windows[2] = f2 - r2
  let windows[3] = f3 - r3
  let window_min = min(window_min, vecmin(windows))
  let window_max = max(window_max, vecmax(windows))
  let overlaps = vector(4)
  let overlaps[0] = f0 - r1
  let overlaps[1] = f1 - r2
  let overlaps[2] = f2 - r3
  let overlaps[3] = f3 - r4
  let overlap_max = max(overlap_max, vecmax(overlaps))
  let centres = vector(5)
  let centres[0] = (r0 + f0)/2
  let centres[1] = (r1 + f1)/2
  let centres[2] = (r2 + f2)/2
  let centres[3] = (r3 + f3)/2
  let centres[4] = (r4 + f4)/2
  foreach k 0 1 2 3
    let centre_error = max(centre_error, abs(centres[$k + 1] - centres[$k] - quarter))
  end
  let windows_ps = windows*1e12
  echo lo_gen: windows $&windows_ps ps

  * lo_tx pulse next to lo0's window
  let rise = -1
  let fall = -1
  let from = r0 - period/2
  meas tran rise when v(lo_tx)=$&half rise=1 td=$&from >> meas.log
  if rise > 0
    meas tran fall when v(lo_tx)=$&half fall=1 td=$&rise >> meas.log
  end
  if fall < 0
    let failed = 1
  end
  let offset = (rise + fall)/2 - centres[0]
  if abs(offset) > abs(lotx_offset)
    let lotx_offset = offset
  end
  let offset_ps = offset*1e12
  echo "lo_gen: lo_tx centre $&offset_ps ps after lo0's"
end

* clk_cal period and duty
echo "lo_gen: clk_cal"
let cal_rise = -1
let cal_fall = -1
let cal_next = -1
meas tran cal_rise when v(clk_cal)=$&half rise=1 td=10n >> meas.log
if cal_rise > 0
  meas tran cal_fall when v(clk_cal)=$&half fall=1 td=$&cal_rise >> meas.log
  meas tran cal_next when v(clk_cal)=$&half rise=1 td=$&cal_rise >> meas.log
end
if cal_fall < 0
  let failed = 1
end
if cal_next < 0
  let failed = 1
end

* Supply current with the LO stopped, then over 8 clk2x periods
* Every other block has static inputs here, so the rise in supply current is taken as lo_gen's power. It
* includes the little that the mixers and the reference draw once the LO runs.
echo "lo_gen: supply current"
let idle = 1
let running = 1
meas tran idle avg i(vdd) from=0.5n to=1.5n >> meas.log
meas tran running avg i(vdd) from=20n to=30n >> meas.log
if idle > 0
  let failed = 1
end
if running > 0
  let failed = 1
end

if failed > 0
  echo "lo_gen: a measurement failed, see meas.log; no figures"
  quit 1
end

let window_min_ps = window_min*1e12
let window_max_ps = window_max*1e12
let window_min_ratio = window_min/quarter
let overlap_max_ps = overlap_max*1e12
let centre_error_deg = centre_error*degree
let lotx_offset_deg = lotx_offset*degree
let clk_cal_mhz = 1e-6/(cal_next - cal_rise)
let clk_cal_duty = (cal_fall - cal_rise)/(cal_next - cal_rise)
let power_mw = 1000*v(vdd)[0]*(idle - running)
echo "window_min_ps = $&window_min_ps"
echo "window_max_ps = $&window_max_ps"
echo "window_min_ratio = $&window_min_ratio"
echo "overlap_max_ps = $&overlap_max_ps"
echo "centre_error_deg = $&centre_error_deg"
echo "lotx_offset_deg = $&lotx_offset_deg"
echo "clk_cal_mhz = $&clk_cal_mhz"
echo "clk_cal_duty = $&clk_cal_duty"
echo "power_mw = $&power_mw"
.endc
.end
