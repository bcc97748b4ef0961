* run at ss, 1.08 V, -40 C
.lib /kit/models/cornerMOSlv.lib mos_ss
.temp -40
.param vdd=1.08
.param vddl=0.7
.param width=2n
.include cells.spice
VIN   IN   0 PULSE(0 {vddl} 1n 200p 200p {width - 200p} 10n 2)
Xdut IN OUT VDDL VDDH VSS wake_drv
.save v(in) v(out) v(vddh) v(vddl) i(vvddh) i(vvddl)
.tran 20p 19n
.control
run
write pulse.raw v(in) v(out) v(vddh) v(vddl)
quit
.endc
.end
