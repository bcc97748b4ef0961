v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
*  wake_drv.sch   gated wake driver, level shifter and tapered chain
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {level shifter} -50 -170 0 0 0.3 0.3 {}
T {driver chain} 250 -170 0 0 0.3 0.3 {}
N -160 0 -80 0 {lab=IN}
N 80 0 150 0 {lab=LS}
N 150 0 220 0 {lab=LS}
N 380 0 460 0 {lab=OUT}
N -20 -80 -20 -120 {lab=VDDL}
N 20 -80 20 -120 {lab=VDDH}
N 0 80 0 120 {lab=VSS}
N 300 -80 300 -120 {lab=VDDH}
N 300 80 300 120 {lab=VSS}
N -240 -300 -200 -300 {lab=VDDL}
N -240 -270 -200 -270 {lab=VDDH}
N -240 -240 -200 -240 {lab=VSS}
C {ipin.sym} -160 0 0 0 {name=p1 lab=IN}
C {opin.sym} 460 0 0 0 {name=p2 lab=OUT}
C {iopin.sym} -240 -300 0 1 {name=p3 lab=VDDL}
C {iopin.sym} -240 -270 0 1 {name=p4 lab=VDDH}
C {iopin.sym} -240 -240 0 1 {name=p5 lab=VSS}
C {lab_pin.sym} -200 -300 0 1 {name=l1 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -200 -270 0 1 {name=l2 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} -200 -240 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {wake_lsb.sym} 0 0 0 0 {name=x1}
C {wake_chain.sym} 300 0 0 0 {name=x2}
C {lab_pin.sym} 150 0 3 0 {name=l4 sig_type=std_logic lab=LS}
C {lab_pin.sym} -20 -120 3 1 {name=l5 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 20 -120 3 1 {name=l6 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 0 120 1 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 -120 3 1 {name=l8 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 300 120 1 1 {name=l9 sig_type=std_logic lab=VSS}
