* wake_drv idle bench
* ==============================================================================
*  idle.sp   supply current of wake_drv with IN held
* ==============================================================================

* ------------------------------------------------------------------------------
*  Supplies and input
* ------------------------------------------------------------------------------

VVDDH VDDH 0 {vdd}
VVDDL VDDL 0 {vddl}
VVSS  VSS  0 0
VIN   IN   0 0

Xdut IN OUT VDDL VDDH VSS wake_drv

.control
set num_threads=1

* ------------------------------------------------------------------------------
*  IN low, then IN high
* ------------------------------------------------------------------------------

op
let vddl_level = @vvddl[dc]
let in_low     = abs(i(vvddh)) + abs(i(vvddl))

alter vin dc = $&vddl_level
op
let in_high    = abs(i(vvddh)) + abs(i(vvddl))

* ------------------------------------------------------------------------------
*  Worse state
* ------------------------------------------------------------------------------

* Each op opens a plot of its own, so the IN-low total is named by its plot.
if op1.in_low gt in_high
  let current_na = 1e9 * op1.in_low
else
  let current_na = 1e9 * in_high
end
print current_na
quit
.endc
.end
