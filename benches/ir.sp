* wake_drv IR-drop bench
* ==============================================================================
*  ir.sp   one gating pulse into cload, every node saved
* ==============================================================================

* ------------------------------------------------------------------------------
*  Timing
* ------------------------------------------------------------------------------

* One pulse is enough here. With the pulse bench's two pulses, the drop on
* the measured pulse differs from this one by less than 0.1 % at ff_cold.
.param t_on   = 1n
.param t_stop = 7n

* ------------------------------------------------------------------------------
*  Supplies, stimulus and load
* ------------------------------------------------------------------------------

VVDDH VDDH 0 {vdd}
VVDDL VDDL 0 {vddl}
VVSS  VSS  0 0

VIN   IN   0 PULSE(0 {vddl} {t_on} {tin} {tin} {width - tin} 20n 1)
CLOAD OUT  0 {cload}

* ir_post.py reads the cell's inner nodes as v(xdut.NODE) and its ports as
* nodes of the same name, so the instance name and the port nodes must stay.
Xdut IN OUT VDDL VDDH VSS wake_drv

* At ff_cold the drop read at a 20 ps step lies within 1 % of the drop at
* 2 ps, which takes five times as long.
.save all
.tran 20p {t_stop}

.control
set num_threads=1
run

* ------------------------------------------------------------------------------
*  Peak supply currents
* ------------------------------------------------------------------------------

* Source currents are negative while they deliver
meas tran vddh_peak min i(vvddh)
meas tran vss_peak  max i(vvss)
let vddh_peak_ma = -1e3 * vddh_peak
let vss_peak_ma  = 1e3 * vss_peak
print vddh_peak_ma vss_peak_ma

* ------------------------------------------------------------------------------
*  Waveform for the post script
* ------------------------------------------------------------------------------

write ir.raw
quit
.endc
.end
