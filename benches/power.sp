* wake_drv power-state bench
* ==============================================================================
*  power.sp   supply ramps and the first pulse after power-up
* ==============================================================================

* ------------------------------------------------------------------------------
*  Sequence
* ------------------------------------------------------------------------------

* vddl_first = 0: VDDH ramps with VDDL at 0 V, is held, then VDDL ramps.
* vddl_first = 1: VDDL is up from the start and only VDDH ramps.
* Both orders keep the same timeline, so the first pulse starts at t_pulse.
.param vddl_first = 0
.param t_ramp     = 10u
.param t_vddl_on  = 20u
.param t_vddl     = 1u
.param t_pulse    = 24u
.param t_stop     = {t_pulse + 10n}

* The ramps need no finer step, and the pulse edges are found by the
* truncation-error control. At ss_cold seed 30 a 2 ns step moved off_ratio by
* 0.0007 and the first-pulse width error by 0.03 ps.
.param t_max      = 20n

* OUT/VDDH is judged only where VDDH is above this floor
.param vddh_floor = 0.2

.csparam order     = {vddl_first}
.csparam vddh_set  = {vdd}
.csparam vddl_set  = {vddl}
.csparam ramp_end  = {t_ramp}
.csparam vddl_on   = {t_vddl_on}
.csparam pulse_on  = {t_pulse}
.csparam vddh_min  = {vddh_floor}
.csparam dc_points = 264

* ------------------------------------------------------------------------------
*  Supplies, stimulus and load
* ------------------------------------------------------------------------------

VVDDH VDDH 0 DC 0 PWL(0 0 {t_ramp} {vdd})
VVDDL VDDL 0 PWL(0 {vddl * vddl_first} {t_vddl_on} {vddl * vddl_first} {t_vddl_on + t_vddl} {vddl})
VVSS  VSS  0 0

VIN   IN   0 PULSE(0 {vddl} {t_pulse} {tin} {tin} {width - tin} 1 1)
CLOAD OUT  0 {cload}

Xdut IN OUT VDDL VDDH VSS wake_drv

* ------------------------------------------------------------------------------
*  Analysis
* ------------------------------------------------------------------------------

* The shifter's inner nodes drift on fA to pA for 24 us before the first
* pulse, and that drift sets its delay. At the default tolerances the width
* error of ss_cold seed 30 read 300.5 ps, against 323.7 ps here and with
* reltol 1e-5.
.option method=gear abstol=1e-16 chgtol=1e-17 reltol=1e-4

* LOSTB is saved under its name in the extracted netlist, so the bench does
* not run with --schematic.
.save v(in) v(out) v(vddh) v(vddl) v(xdut.1_lostb)
.tran 1n {t_stop} 0 {t_max}

.control
set num_threads=1
run

* ------------------------------------------------------------------------------
*  Levels and windows
* ------------------------------------------------------------------------------

let t_end    = time[length(time) - 1]
let in_half  = 0.5 * vddl_set
let out_half = 0.5 * vddh_set
let out_low  = 0.1 * vddh_set
let out_high = 0.9 * vddh_set

meas tran in_rise when v(in)=$&in_half rise=1
meas tran in_fall when v(in)=$&in_half fall=1
let late = in_fall + 3n

* ------------------------------------------------------------------------------
*  OUT while VDDH comes up with IN low
* ------------------------------------------------------------------------------

* Points at or below the floor, or after VDDL starts to rise, are set to -1
* so that they never win the maximum. Their divisor is lifted by 1 V to keep
* it away from zero.
let judged    = (v(vddh) gt vddh_min) * (time lt vddl_on)
let divisor   = v(vddh) + (v(vddh) le vddh_min)
let ratio     = judged * v(out) / divisor - (1 - judged)
let max_ratio = vecmax(ratio)
let up_out    = v(out) - 2 * (time ge vddl_on)
let max_out   = vecmax(up_out)
let has_ratio = mean(judged) gt 0

* ------------------------------------------------------------------------------
*  First pulse
* ------------------------------------------------------------------------------

meas tran out_before max v(out) from=$&ramp_end to=$&in_rise
meas tran out_during max v(out) from=$&in_rise  to=$&late
meas tran out_after  max v(out) from=$&late     to=$&t_end

* A measure that finds nothing leaves its vector as it was, so each one that
* may fail is preset to -1 and counts only when it is positive.
let out_second = -1
meas tran out_second when v(out)=$&out_half rise=2 from=$&ramp_end

let converted = (out_before lt out_low) and (out_during gt out_high) and (out_after lt out_low) and (out_second lt 0)

* Absolute times near 24 us keep only about 10 ps in a meas result, so every
* edge is taken as a TRIG and TARG difference instead.
let delay_rise = -1
let delay_fall = -1
let out_width  = -1
meas tran in_width   trig v(in)  val=$&in_half rise=1 targ v(in) val=$&in_half fall=1
meas tran delay_rise trig v(in)  val=$&in_half rise=1 targ v(out) val=$&out_half td=$&in_rise rise=1
meas tran delay_fall trig v(in)  val=$&in_half fall=1 targ v(out) val=$&out_half td=$&in_rise fall=1
meas tran out_width  trig v(out) val=$&out_half td=$&in_rise rise=1 targ v(out) val=$&out_half td=$&in_rise fall=1

let both_edges = (delay_rise gt 0) and (delay_fall gt 0) and (out_width gt 0)
if both_edges
  if delay_rise gt delay_fall
    let delay_ns = 1e9 * delay_rise
  else
    let delay_ns = 1e9 * delay_fall
  end
  let width_error_ps = 1e12 * abs(out_width - in_width)
end

* ------------------------------------------------------------------------------
*  Figures, VDDH first
* ------------------------------------------------------------------------------

if order eq 0
  let off_max_v = max_out
  let first_converted = converted
  print off_max_v first_converted
  if has_ratio
    let off_ratio = max_ratio
    print off_ratio
  end

  if both_edges
    let first_delay_ns       = delay_ns
    let first_width_error_ps = width_error_ps
    print first_delay_ns first_width_error_ps
  end

* The VDDL-loss reset must let QB go before the pulse, or release_ns is left out
  let lostb_half = -1
  meas tran lostb_half when v(xdut.1_lostb)=$&out_half rise=1 from=$&vddl_on to=$&pulse_on
  if lostb_half gt 0
    let release_ns = 1e9 * (lostb_half - vddl_on)
    print release_ns
  end

* The tight tolerances of the transient stall the DC sweep, so the defaults
* are set back first. Each DC point starts from the one below it, as VDDH
* comes up.
  option method=trap abstol=1e-12 chgtol=1e-14 reltol=1e-3
  let dc_step = vddh_set / dc_points
  dc vvddh 0 $&vddh_set $&dc_step

* A sweep that stops early leaves a short plot, or none, and then the
* transient's plot of about 2000 points is current, so both are refused.
  let dc_length = length(v(vddh))
  let dc_top    = v(vddh)[dc_length - 1]
  let dc_whole  = (dc_length le dc_points + 1) and (dc_top ge vddh_set * (1 - 1.5 / dc_points))
  let dc_judged  = (v(vddh) gt vddh_min)
  let dc_divisor = v(vddh) + (v(vddh) le vddh_min)
  let dc_ratio   = dc_judged * v(out) / dc_divisor - (1 - dc_judged)
  if dc_whole
    let off_ratio_dc = vecmax(dc_ratio)
    print off_ratio_dc
  end
end

* ------------------------------------------------------------------------------
*  Figures, VDDL first
* ------------------------------------------------------------------------------

if order eq 1
  let up_max_v     = max_out
  let up_converted = converted
  print up_max_v up_converted
  if has_ratio
    let up_max_ratio = max_ratio
    print up_max_ratio
  end

  if both_edges
    let up_delay_ns       = delay_ns
    let up_width_error_ps = width_error_ps
    print up_delay_ns up_width_error_ps
  end
end

quit
.endc
.end
