* wake_drv pulse bench
* ==============================================================================
*  pulse.sp   conditioned gating pulse through wake_drv into cload
* ==============================================================================

* ------------------------------------------------------------------------------
*  Timing
* ------------------------------------------------------------------------------

* Two equal pulses, and every figure is taken on the second. The shifter's
* inner nodes start higher after the operating point than after a pulse, so
* a first pulse runs faster than later ones and would flatter the block.
.param t_on    = 1n
.param spacing = 10n
.param t_stop  = 19n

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
* preset to -1 and a crossing counts only when it is positive. Every search
* starts at in_rise, so that no edge of the conditioning pulse is taken.
let out_rise      = -1
let out_fall      = -1
let out_rise_low  = -1
let out_rise_high = -1
let out_fall_high = -1
let out_fall_low  = -1

meas tran out_rise      when v(out)=$&out_half rise=1 from=$&in_rise
meas tran out_fall      when v(out)=$&out_half fall=1 from=$&in_rise
meas tran out_rise_low  when v(out)=$&out_low  rise=1 from=$&in_rise
meas tran out_rise_high when v(out)=$&out_high rise=1 from=$&in_rise
meas tran out_fall_high when v(out)=$&out_high fall=1 from=$&in_rise
meas tran out_fall_low  when v(out)=$&out_low  fall=1 from=$&in_rise

* ------------------------------------------------------------------------------
*  Delay, width and edge
* ------------------------------------------------------------------------------

if (out_rise gt 0) and (out_fall gt 0)
  let delay_rise = out_rise - in_rise
  let delay_fall = out_fall - in_fall
  if delay_rise gt delay_fall
    let delay_ns = 1e9 * delay_rise
  else
    let delay_ns = 1e9 * delay_fall
  end
  let width_error_ps = 1e12 * abs((out_fall - out_rise) - (in_fall - in_rise))
  print delay_ns width_error_ps

  if (out_rise_low gt 0) and (out_rise_high gt 0) and (out_fall_high gt 0) and (out_fall_low gt 0)
    let rise_time = out_rise_high - out_rise_low
    let fall_time = out_fall_low - out_fall_high
    if rise_time gt fall_time
      let edge_ps = 1e12 * rise_time
    else
      let edge_ps = 1e12 * fall_time
    end
    print edge_ps
  end
end

* ------------------------------------------------------------------------------
*  Energy
* ------------------------------------------------------------------------------

* Source currents are negative while they deliver, hence the leading minus.
meas tran charge_vddh integ i(vvddh) from=$&t_second to=$&t_end
meas tran charge_vddl integ i(vvddl) from=$&t_second to=$&t_end
meas tran idle_vddh   avg   i(vvddh) from=0 to=$&t_first
meas tran idle_vddl   avg   i(vvddl) from=0 to=$&t_first

let window    = t_end - t_second
let energy_pj = -1e12 * (vddh_level * (charge_vddh - idle_vddh * window) + vddl_level * (charge_vddl - idle_vddl * window))
print energy_pj

* ------------------------------------------------------------------------------
*  Waveform for the post script
* ------------------------------------------------------------------------------

write pulse.raw v(in) v(out) v(vddh) v(vddl)
quit
.endc
.end
