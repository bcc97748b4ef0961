* wake_drv pulse bench
* ==============================================================================
*  pulse.sp   conditioned gating pulse through wake_drv into cload
* ==============================================================================

* ------------------------------------------------------------------------------
*  Timing
* ------------------------------------------------------------------------------

* Two equal pulses, and every figure is the worse of the two. The first
* starts from the settled operating point, as after a long idle, and the
* second from where the first left the shifter's inner nodes.
.param t_on    = 1n
.param spacing = 10n
* The run ends 6 ns after the second pulse, 3 ns past the latest allowed fall.
.param t_stop  = {t_on + spacing + width + 6n}

* ------------------------------------------------------------------------------
*  Supplies, stimulus and load
* ------------------------------------------------------------------------------

VVDDH VDDH 0 {vdd}
VVDDL VDDL 0 {vddl}
VVSS  VSS  0 0

VIN   IN   0 PULSE(0 {vddl} {t_on} {tin} {tin} {width - tin} {spacing} 2)
CLOAD OUT  0 {cload}

Xdut IN OUT VDDL VDDH VSS wake_drv

.save v(in) v(out) v(vddh) v(vddl) i(vvddh) i(vvddl)
.tran 20p {t_stop}

.control
set num_threads=1
run

* ------------------------------------------------------------------------------
*  Levels and windows
* ------------------------------------------------------------------------------

* Braced parameters are not evaluated in this block, so the levels and the
* start and spacing of the pulses are read back from the sources themselves.
let vddh_level = @vvddh[dc]
let vddl_level = @vvddl[dc]
let stimulus   = @vin[pulse]
let t_first    = stimulus[2]
let t_second   = stimulus[2] + stimulus[6]
let t_end      = time[length(time) - 1]

let in_half    = 0.5 * vddl_level
let out_half   = 0.5 * vddh_level
let out_low    = 0.1 * vddh_level
let out_high   = 0.9 * vddh_level

meas tran conditioning_rise when v(in)=$&in_half rise=1
meas tran conditioning_fall when v(in)=$&in_half fall=1
meas tran in_rise           when v(in)=$&in_half rise=2
meas tran in_fall           when v(in)=$&in_half fall=2

* Each pulse window stays open for 3 ns after IN falls, the most delay that
* the specification allows, so that a slow but legal OUT still converts.
let quiet = conditioning_fall + 3n
let late  = in_fall + 3n

* ------------------------------------------------------------------------------
*  Conversion
* ------------------------------------------------------------------------------

* The conditioning pulse is a real pulse too, so it must lift OUT as well.
* OUT must stay low to the end of the run, and a MIN over the after window
* would pass an OUT that falls and then rises again when a cut-off mirror
* node recharges.
meas tran out_start  max v(out) from=0 to=$&conditioning_rise
meas tran out_first  max v(out) from=$&conditioning_rise to=$&quiet
meas tran out_before max v(out) from=$&quiet   to=$&in_rise
meas tran out_during max v(out) from=$&in_rise to=$&late
meas tran out_after  max v(out) from=$&late    to=$&t_end

* One rising crossing per pulse window, so the second search must find
* nothing. Both are preset to -1 because a measure that finds nothing leaves
* its vector as it was.
let first_again  = -1
let second_again = -1
meas tran first_again  when v(out)=$&out_half rise=2 from=0         to=$&quiet
meas tran second_again when v(out)=$&out_half rise=2 from=$&in_rise to=$&late
let single = (first_again lt 0) and (second_again lt 0)

let converted = (out_start lt out_low) and (out_first gt out_high) and (out_before lt out_low) and (out_during gt out_high) and (out_after lt out_low) and single
print converted

let after_ratio = abs(out_after) / vddh_level
print after_ratio

* ------------------------------------------------------------------------------
*  OUT crossings
* ------------------------------------------------------------------------------

* A measure that finds nothing leaves its vector as it was, so each one is
* preset to -1 and a crossing counts only when it is positive. The first
* pulse's searches end at in_rise and the second pulse's start there, so
* that no edge is taken for the other pulse's.
let first_rise      = -1
let first_fall      = -1
let first_rise_low  = -1
let first_rise_high = -1
let first_fall_high = -1
let first_fall_low  = -1
let out_rise        = -1
let out_fall        = -1
let out_rise_low    = -1
let out_rise_high   = -1
let out_fall_high   = -1
let out_fall_low    = -1

meas tran first_rise      when v(out)=$&out_half rise=1 from=0 to=$&in_rise
meas tran first_fall      when v(out)=$&out_half fall=1 from=0 to=$&in_rise
meas tran first_rise_low  when v(out)=$&out_low  rise=1 from=0 to=$&in_rise
meas tran first_rise_high when v(out)=$&out_high rise=1 from=0 to=$&in_rise
meas tran first_fall_high when v(out)=$&out_high fall=1 from=0 to=$&in_rise
meas tran first_fall_low  when v(out)=$&out_low  fall=1 from=0 to=$&in_rise
meas tran out_rise        when v(out)=$&out_half rise=1 from=$&in_rise
meas tran out_fall        when v(out)=$&out_half fall=1 from=$&in_rise
meas tran out_rise_low    when v(out)=$&out_low  rise=1 from=$&in_rise
meas tran out_rise_high   when v(out)=$&out_high rise=1 from=$&in_rise
meas tran out_fall_high   when v(out)=$&out_high fall=1 from=$&in_rise
meas tran out_fall_low    when v(out)=$&out_low  fall=1 from=$&in_rise

* ------------------------------------------------------------------------------
*  Delay, width and edge
* ------------------------------------------------------------------------------

* Each figure is printed for both pulses, and the worse of the two under the
* name that the rows judge.
if (first_rise gt 0) and (first_fall gt 0) and (out_rise gt 0) and (out_fall gt 0)
  let delay_first_ns  = 1e9 * (first_rise - conditioning_rise)
  if first_fall - conditioning_fall gt first_rise - conditioning_rise
    let delay_first_ns = 1e9 * (first_fall - conditioning_fall)
  end
  let delay_second_ns = 1e9 * (out_rise - in_rise)
  if out_fall - in_fall gt out_rise - in_rise
    let delay_second_ns = 1e9 * (out_fall - in_fall)
  end
  let width_first_ps  = 1e12 * abs((first_fall - first_rise) - (conditioning_fall - conditioning_rise))
  let width_second_ps = 1e12 * abs((out_fall - out_rise) - (in_fall - in_rise))

  let delay_ns = delay_second_ns
  if delay_first_ns gt delay_second_ns
    let delay_ns = delay_first_ns
  end
  let width_error_ps = width_second_ps
  if width_first_ps gt width_second_ps
    let width_error_ps = width_first_ps
  end
  print delay_first_ns delay_second_ns width_first_ps width_second_ps
  print delay_ns width_error_ps

  let first_edges  = (first_rise_low gt 0) and (first_rise_high gt 0) and (first_fall_high gt 0) and (first_fall_low gt 0)
  let second_edges = (out_rise_low gt 0) and (out_rise_high gt 0) and (out_fall_high gt 0) and (out_fall_low gt 0)
  if first_edges and second_edges
    let edge_ps = 1e12 * (first_rise_high - first_rise_low)
    if first_fall_low - first_fall_high gt first_rise_high - first_rise_low
      let edge_ps = 1e12 * (first_fall_low - first_fall_high)
    end
    if 1e12 * (out_rise_high - out_rise_low) gt edge_ps
      let edge_ps = 1e12 * (out_rise_high - out_rise_low)
    end
    if 1e12 * (out_fall_low - out_fall_high) gt edge_ps
      let edge_ps = 1e12 * (out_fall_low - out_fall_high)
    end
    print edge_ps
  end
end

* ------------------------------------------------------------------------------
*  Energy
* ------------------------------------------------------------------------------

* Each pulse is taken from the start of its IN edge to the start of the next
* pulse or the end of the run, less the idle current over that window.
* Source currents are negative while they deliver, hence the leading minus.
meas tran idle_vddh    avg   i(vvddh) from=0 to=$&t_first
meas tran idle_vddl    avg   i(vvddl) from=0 to=$&t_first
meas tran charge_vddh1 integ i(vvddh) from=$&t_first  to=$&t_second
meas tran charge_vddl1 integ i(vvddl) from=$&t_first  to=$&t_second
meas tran charge_vddh  integ i(vvddh) from=$&t_second to=$&t_end
meas tran charge_vddl  integ i(vvddl) from=$&t_second to=$&t_end

let window1   = t_second - t_first
let window    = t_end - t_second
let energy_first_pj  = -1e12 * (vddh_level * (charge_vddh1 - idle_vddh * window1) + vddl_level * (charge_vddl1 - idle_vddl * window1))
let energy_second_pj = -1e12 * (vddh_level * (charge_vddh - idle_vddh * window) + vddl_level * (charge_vddl - idle_vddl * window))
let energy_pj = energy_second_pj
if energy_first_pj gt energy_second_pj
  let energy_pj = energy_first_pj
end
print energy_first_pj energy_second_pj energy_pj

* ------------------------------------------------------------------------------
*  Waveform for the post script
* ------------------------------------------------------------------------------

write pulse.raw v(in) v(out) v(vddh) v(vddl)
quit
.endc
.end
