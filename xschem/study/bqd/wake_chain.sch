v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
*  wake_chain.sch   tapered four-stage inverter driver on VDDH
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {stage 1} -20 -200 0 0 0.3 0.3 {}
T {stage 2} 180 -200 0 0 0.3 0.3 {}
T {stage 3} 380 -200 0 0 0.3 0.3 {}
T {stage 4} 580 -200 0 0 0.3 0.3 {}
T {Even stage count, Y follows A} -160 180 0 0 0.2 0.2 {}
T {Stage widths from the sizing model, taper 3.64} -160 210 0 0 0.2 0.2 {}
N -100 0 -20 0 {lab=A}
N -20 -60 -20 0 {lab=A}
N -20 0 -20 60 {lab=A}
N 20 -30 20 0 {lab=S1}
N 20 0 20 30 {lab=S1}
N 20 -90 20 -120 {lab=VDDH}
N 20 -60 60 -60 {lab=VDDH}
N 20 90 20 120 {lab=VSS}
N 20 60 60 60 {lab=VSS}
N 20 0 100 0 {lab=S1}
N 100 0 180 0 {lab=S1}
N 180 -60 180 0 {lab=S1}
N 180 0 180 60 {lab=S1}
N 220 -30 220 0 {lab=S2}
N 220 0 220 30 {lab=S2}
N 220 -90 220 -120 {lab=VDDH}
N 220 -60 260 -60 {lab=VDDH}
N 220 90 220 120 {lab=VSS}
N 220 60 260 60 {lab=VSS}
N 220 0 300 0 {lab=S2}
N 300 0 380 0 {lab=S2}
N 380 -60 380 0 {lab=S2}
N 380 0 380 60 {lab=S2}
N 420 -30 420 0 {lab=S3}
N 420 0 420 30 {lab=S3}
N 420 -90 420 -120 {lab=VDDH}
N 420 -60 460 -60 {lab=VDDH}
N 420 90 420 120 {lab=VSS}
N 420 60 460 60 {lab=VSS}
N 420 0 500 0 {lab=S3}
N 500 0 580 0 {lab=S3}
N 580 -60 580 0 {lab=S3}
N 580 0 580 60 {lab=S3}
N 620 -30 620 0 {lab=Y}
N 620 0 620 30 {lab=Y}
N 620 -90 620 -120 {lab=VDDH}
N 620 -60 660 -60 {lab=VDDH}
N 620 90 620 120 {lab=VSS}
N 620 60 660 60 {lab=VSS}
N 620 0 700 0 {lab=Y}
N -160 -300 -120 -300 {lab=VDDH}
N -160 -270 -120 -270 {lab=VSS}
C {ipin.sym} -100 0 0 0 {name=p1 lab=A}
C {opin.sym} 700 0 0 0 {name=p2 lab=Y}
C {iopin.sym} -160 -300 0 1 {name=p3 lab=VDDH}
C {iopin.sym} -160 -270 0 1 {name=p4 lab=VSS}
C {lab_pin.sym} -120 -300 0 1 {name=l1 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} -120 -270 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -120 3 1 {name=l3 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 60 -60 0 1 {name=l4 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 20 120 1 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 60 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 0 3 0 {name=l7 sig_type=std_logic lab=S1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=MP2
l=0.13u
w=3.64u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MN2
l=0.13u
w=1.82u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -120 3 1 {name=l8 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 260 -60 0 1 {name=l9 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 220 120 1 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 60 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 0 3 0 {name=l12 sig_type=std_logic lab=S2}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=MP3
l=0.13u
w=13.23u
ng=7
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MN3
l=0.13u
w=6.6u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -120 3 1 {name=l13 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 460 -60 0 1 {name=l14 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 420 120 1 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 60 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 0 3 0 {name=l17 sig_type=std_logic lab=S3}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=MP4
l=0.13u
w=48.0u
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MN4
l=0.13u
w=24.0u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -120 3 1 {name=l18 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 660 -60 0 1 {name=l19 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 620 120 1 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 60 0 1 {name=l21 sig_type=std_logic lab=VSS}
