v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
*  wake_lsx.sch   cross-coupled baseline level shifter, VDDL to VDDH
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {VDDL input inverter} -480 -160 0 0 0.3 0.3 {}
T {Cross-coupled shifter, VDDH} -80 -240 0 0 0.3 0.3 {}
T {Pull-downs sized against long-channel loads for VDDL 0.7 V} -80 -210 0 0 0.2 0.2 {}
N -380 -30 -380 0 {lab=INB}
N -380 0 -380 30 {lab=INB}
N -380 0 -300 0 {lab=INB}
N -420 -60 -420 0 {lab=IN}
N -420 0 -420 60 {lab=IN}
N -480 0 -420 0 {lab=IN}
N -380 -90 -380 -120 {lab=VDDL}
N -380 -60 -340 -60 {lab=VDDL}
N -380 90 -380 120 {lab=VSS}
N -380 60 -340 60 {lab=VSS}
N 20 -130 20 -160 {lab=VDDH}
N 20 -100 60 -100 {lab=VDDH}
N -60 -100 -20 -100 {lab=OUT}
N 20 -70 20 -20 {lab=OUTB}
N 20 -20 20 10 {lab=OUTB}
N 20 -20 80 -20 {lab=OUTB}
N -60 40 -20 40 {lab=IN}
N 20 70 20 100 {lab=VSS}
N 20 40 60 40 {lab=VSS}
N 220 -130 220 -160 {lab=VDDH}
N 220 -100 260 -100 {lab=VDDH}
N 140 -100 180 -100 {lab=OUTB}
N 220 -70 220 -20 {lab=OUT}
N 220 -20 220 10 {lab=OUT}
N 220 -20 320 -20 {lab=OUT}
N 140 40 180 40 {lab=INB}
N 220 70 220 100 {lab=VSS}
N 220 40 260 40 {lab=VSS}
N -560 -300 -520 -300 {lab=VDDL}
N -560 -270 -520 -270 {lab=VDDH}
N -560 -240 -520 -240 {lab=VSS}
C {ipin.sym} -480 0 0 0 {name=p1 lab=IN}
C {opin.sym} 320 -20 0 0 {name=p2 lab=OUT}
C {iopin.sym} -560 -300 0 1 {name=p3 lab=VDDL}
C {iopin.sym} -560 -270 0 1 {name=p4 lab=VDDH}
C {iopin.sym} -560 -240 0 1 {name=p5 lab=VSS}
C {lab_pin.sym} -520 -300 0 1 {name=l1 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -520 -270 0 1 {name=l2 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} -520 -240 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -60 0 0 {name=MPI
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 60 0 0 {name=MNI
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -300 0 0 1 {name=l4 sig_type=std_logic lab=INB}
C {lab_pin.sym} -380 -120 3 1 {name=l5 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -340 -60 0 1 {name=l6 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -380 120 1 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -340 60 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=MN1
l=0.13u
w=2.0u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MP2
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 40 0 0 {name=MN2
l=0.13u
w=2.0u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -160 3 1 {name=l9 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 60 -100 0 1 {name=l10 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} -60 -100 0 0 {name=l11 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 80 -20 0 1 {name=l12 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} -60 40 0 0 {name=l13 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 100 1 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 40 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -160 3 1 {name=l16 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 260 -100 0 1 {name=l17 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 140 -100 0 0 {name=l18 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 140 40 0 0 {name=l19 sig_type=std_logic lab=INB}
C {lab_pin.sym} 220 100 1 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 40 0 1 {name=l21 sig_type=std_logic lab=VSS}
