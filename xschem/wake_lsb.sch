v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
*  wake_lsb.sch   set/reset current-mirror level shifter
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {VDDL input inverter} -840 -280 0 0 0.3 0.3 {}
T {set half, fired by IN} -480 -280 0 0 0.3 0.3 {}
T {reset half, fired by INB} 80 -280 0 0 0.3 0.3 {}
T {latch, QB falls only while IN is high} 640 -280 0 0 0.3 0.3 {}
T {output inverter} 1400 -280 0 0 0.3 0.3 {}
T {VDDL-loss reset, VDDH domain} 1760 -280 0 0 0.3 0.3 {}
T {QB drives OUT through an inverter, so both OUT edges take one mirror step and one VDDL-side step} -820 420 0 0 0.2 0.2 {}
T {Input devices sit above the cut devices, so no cut shares charge with a mirror node} -820 450 0 0 0.2 0.2 {}
T {MNBV breaks the QB pull-down while VDDL is absent, so OUT stays low whatever IN does} -820 480 0 0 0.2 0.2 {}
T {MNBD has an odd finger count, so MNBV, MNBD and MNLB share one diffusion} -820 510 0 0 0.2 0.2 {}
N -1000 -400 -960 -400 {lab=VDDL}
N -1000 -370 -960 -370 {lab=VDDH}
N -1000 -340 -960 -340 {lab=VSS}
N -840 -160 -880 -160 {lab=IN}
N -800 -190 -800 -220 {lab=VDDL}
N -800 -130 -800 -100 {lab=INB}
N -800 -160 -760 -160 {lab=VDDL}
N -840 80 -880 80 {lab=IN}
N -800 50 -800 20 {lab=INB}
N -800 110 -800 140 {lab=VSS}
N -800 80 -760 80 {lab=VSS}
N -480 -160 -520 -160 {lab=DS}
N -440 -190 -440 -220 {lab=VDDH}
N -440 -130 -440 -100 {lab=DS}
N -440 -160 -400 -160 {lab=VDDH}
N -480 80 -520 80 {lab=IN}
N -440 50 -440 20 {lab=DS}
N -440 110 -440 140 {lab=XS}
N -440 80 -400 80 {lab=VSS}
N -480 320 -520 320 {lab=QB}
N -440 290 -440 260 {lab=XS}
N -440 350 -440 380 {lab=VSS}
N -440 320 -400 320 {lab=VSS}
N -280 -160 -320 -160 {lab=DS}
N -240 -190 -240 -220 {lab=VDDH}
N -240 -130 -240 -100 {lab=Q}
N -240 -160 -200 -160 {lab=VDDH}
N -280 80 -320 80 {lab=QB}
N -240 50 -240 20 {lab=VDDH}
N -240 110 -240 140 {lab=DS}
N -240 80 -200 80 {lab=VDDH}
N 80 -160 40 -160 {lab=DR}
N 120 -190 120 -220 {lab=VDDH}
N 120 -130 120 -100 {lab=DR}
N 120 -160 160 -160 {lab=VDDH}
N 80 80 40 80 {lab=INB}
N 120 50 120 20 {lab=DR}
N 120 110 120 140 {lab=XR}
N 120 80 160 80 {lab=VSS}
N 80 320 40 320 {lab=Q}
N 120 290 120 260 {lab=XR}
N 120 350 120 380 {lab=VSS}
N 120 320 160 320 {lab=VSS}
N 280 -160 240 -160 {lab=DR}
N 320 -190 320 -220 {lab=VDDH}
N 320 -130 320 -100 {lab=QB}
N 320 -160 360 -160 {lab=VDDH}
N 280 80 240 80 {lab=Q}
N 320 50 320 20 {lab=VDDH}
N 320 110 320 140 {lab=DR}
N 320 80 360 80 {lab=VDDH}
N 640 -160 600 -160 {lab=QB}
N 680 -190 680 -220 {lab=VDDH}
N 680 -130 680 -100 {lab=Q}
N 680 -160 720 -160 {lab=VDDH}
N 640 80 600 80 {lab=QB}
N 680 50 680 20 {lab=Q}
N 680 110 680 140 {lab=YQ}
N 680 80 720 80 {lab=VSS}
N 640 320 600 320 {lab=INB}
N 680 290 680 260 {lab=YQ}
N 680 350 680 380 {lab=VSS}
N 680 320 720 320 {lab=VSS}
N 840 -160 800 -160 {lab=Q}
N 880 -190 880 -220 {lab=VDDH}
N 880 -130 880 -100 {lab=QB}
N 880 -160 920 -160 {lab=VDDH}
N 840 80 800 80 {lab=Q}
N 880 50 880 20 {lab=QB}
N 880 110 880 140 {lab=YB}
N 880 80 920 80 {lab=VSS}
N 840 320 800 320 {lab=IN}
N 880 290 880 260 {lab=YB}
N 880 350 880 380 {lab=YV}
N 880 320 920 320 {lab=VSS}
N 1040 -160 1000 -160 {lab=QB}
N 1080 -190 1080 -220 {lab=Q}
N 1080 -130 1080 -100 {lab=VSS}
N 1080 -160 1120 -160 {lab=VSS}
N 1040 80 1000 80 {lab=LOSTB}
N 1080 50 1080 20 {lab=YV}
N 1080 110 1080 140 {lab=VSS}
N 1080 80 1120 80 {lab=VSS}
N 1400 -160 1360 -160 {lab=QB}
N 1440 -190 1440 -220 {lab=VDDH}
N 1440 -130 1440 -100 {lab=OUT}
N 1440 -160 1480 -160 {lab=VDDH}
N 1400 80 1360 80 {lab=QB}
N 1440 50 1440 20 {lab=OUT}
N 1440 110 1440 140 {lab=VSS}
N 1440 80 1480 80 {lab=VSS}
N 1760 -160 1720 -160 {lab=VDDH}
N 1800 -190 1800 -220 {lab=VDDH}
N 1800 -130 1800 -100 {lab=LOST}
N 1800 -160 1840 -160 {lab=VDDH}
N 1760 80 1720 80 {lab=VDDL}
N 1800 50 1800 20 {lab=LOST}
N 1800 110 1800 140 {lab=VSS}
N 1800 80 1840 80 {lab=VSS}
N 1760 320 1720 320 {lab=VDDH}
N 1800 290 1800 260 {lab=LOST}
N 1800 350 1800 380 {lab=LOST}
N 1800 320 1840 320 {lab=VSS}
N 1960 -160 1920 -160 {lab=LOST}
N 2000 -190 2000 -220 {lab=VDDH}
N 2000 -130 2000 -100 {lab=LOSTB}
N 2000 -160 2040 -160 {lab=VDDH}
N 1960 80 1920 80 {lab=LOST}
N 2000 50 2000 20 {lab=LOSTB}
N 2000 110 2000 140 {lab=VSS}
N 2000 80 2040 80 {lab=VSS}
N 1960 320 1920 320 {lab=LOSTB}
N 2000 290 2000 260 {lab=VDDH}
N 2000 350 2000 380 {lab=QB}
N 2000 320 2040 320 {lab=VDDH}
C {ipin.sym} -1000 -460 0 0 {name=p1 lab=IN}
C {opin.sym} -880 -460 0 0 {name=p2 lab=OUT}
C {iopin.sym} -1000 -400 0 1 {name=p3 lab=VDDL}
C {iopin.sym} -1000 -370 0 1 {name=p4 lab=VDDH}
C {iopin.sym} -1000 -340 0 1 {name=p5 lab=VSS}
C {lab_pin.sym} -960 -400 0 1 {name=lp1 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -960 -370 0 1 {name=lp2 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} -960 -340 0 1 {name=lp3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1000 -460 0 1 {name=lp4 sig_type=std_logic lab=IN}
C {lab_pin.sym} -880 -460 0 0 {name=lp5 sig_type=std_logic lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} -820 -160 0 0 {name=MPI
l=0.13u
w=6.0u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -820 80 0 0 {name=MNI
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 -160 0 0 {name=MPS1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 80 0 0 {name=MNS
l=0.13u
w=3.0u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 320 0 0 {name=MNSC
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 -160 0 0 {name=MPS2
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 80 0 0 {name=MPSR
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -160 0 0 {name=MPR1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 80 0 0 {name=MNR
l=0.13u
w=3.0u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 320 0 0 {name=MNRC
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -160 0 0 {name=MPR2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 80 0 0 {name=MPRR
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -160 0 0 {name=MPLQ
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 80 0 0 {name=MNLQ
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 320 0 0 {name=MNQD
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -160 0 0 {name=MPLB
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 80 0 0 {name=MNLB
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 320 0 0 {name=MNBD
l=0.13u
w=4.0u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -160 0 0 {name=MNLW
l=2.0u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 80 0 0 {name=MNBV
l=0.13u
w=4.0u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -160 0 0 {name=MPO
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 80 0 0 {name=MNO
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -160 0 0 {name=MPVP
l=0.13u
w=2.0u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 80 0 0 {name=MNVS
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 320 0 0 {name=MNVG
l=1.0u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -160 0 0 {name=MPVI
l=1.0u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 80 0 0 {name=MNVI
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 320 0 0 {name=MPQV
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -880 -160 0 0 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} -800 -220 3 1 {name=l2 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -800 -100 1 1 {name=l3 sig_type=std_logic lab=INB}
C {lab_pin.sym} -760 -160 0 1 {name=l4 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -880 80 0 0 {name=l5 sig_type=std_logic lab=IN}
C {lab_pin.sym} -800 20 3 1 {name=l6 sig_type=std_logic lab=INB}
C {lab_pin.sym} -800 140 1 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -760 80 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -520 -160 0 0 {name=l9 sig_type=std_logic lab=DS}
C {lab_pin.sym} -440 -220 3 1 {name=l10 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} -440 -100 1 1 {name=l11 sig_type=std_logic lab=DS}
C {lab_pin.sym} -400 -160 0 1 {name=l12 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} -520 80 0 0 {name=l13 sig_type=std_logic lab=IN}
C {lab_pin.sym} -440 20 3 1 {name=l14 sig_type=std_logic lab=DS}
C {lab_pin.sym} -440 140 1 1 {name=l15 sig_type=std_logic lab=XS}
C {lab_pin.sym} -400 80 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -520 320 0 0 {name=l17 sig_type=std_logic lab=QB}
C {lab_pin.sym} -440 260 3 1 {name=l18 sig_type=std_logic lab=XS}
C {lab_pin.sym} -440 380 1 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -400 320 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -320 -160 0 0 {name=l21 sig_type=std_logic lab=DS}
C {lab_pin.sym} -240 -220 3 1 {name=l22 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} -240 -100 1 1 {name=l23 sig_type=std_logic lab=Q}
C {lab_pin.sym} -200 -160 0 1 {name=l24 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} -320 80 0 0 {name=l25 sig_type=std_logic lab=QB}
C {lab_pin.sym} -240 20 3 1 {name=l26 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} -240 140 1 1 {name=l27 sig_type=std_logic lab=DS}
C {lab_pin.sym} -200 80 0 1 {name=l28 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 40 -160 0 0 {name=l29 sig_type=std_logic lab=DR}
C {lab_pin.sym} 120 -220 3 1 {name=l30 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 120 -100 1 1 {name=l31 sig_type=std_logic lab=DR}
C {lab_pin.sym} 160 -160 0 1 {name=l32 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 40 80 0 0 {name=l33 sig_type=std_logic lab=INB}
C {lab_pin.sym} 120 20 3 1 {name=l34 sig_type=std_logic lab=DR}
C {lab_pin.sym} 120 140 1 1 {name=l35 sig_type=std_logic lab=XR}
C {lab_pin.sym} 160 80 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 320 0 0 {name=l37 sig_type=std_logic lab=Q}
C {lab_pin.sym} 120 260 3 1 {name=l38 sig_type=std_logic lab=XR}
C {lab_pin.sym} 120 380 1 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 320 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 -160 0 0 {name=l41 sig_type=std_logic lab=DR}
C {lab_pin.sym} 320 -220 3 1 {name=l42 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 320 -100 1 1 {name=l43 sig_type=std_logic lab=QB}
C {lab_pin.sym} 360 -160 0 1 {name=l44 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 240 80 0 0 {name=l45 sig_type=std_logic lab=Q}
C {lab_pin.sym} 320 20 3 1 {name=l46 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 320 140 1 1 {name=l47 sig_type=std_logic lab=DR}
C {lab_pin.sym} 360 80 0 1 {name=l48 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 600 -160 0 0 {name=l49 sig_type=std_logic lab=QB}
C {lab_pin.sym} 680 -220 3 1 {name=l50 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 680 -100 1 1 {name=l51 sig_type=std_logic lab=Q}
C {lab_pin.sym} 720 -160 0 1 {name=l52 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 600 80 0 0 {name=l53 sig_type=std_logic lab=QB}
C {lab_pin.sym} 680 20 3 1 {name=l54 sig_type=std_logic lab=Q}
C {lab_pin.sym} 680 140 1 1 {name=l55 sig_type=std_logic lab=YQ}
C {lab_pin.sym} 720 80 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 320 0 0 {name=l57 sig_type=std_logic lab=INB}
C {lab_pin.sym} 680 260 3 1 {name=l58 sig_type=std_logic lab=YQ}
C {lab_pin.sym} 680 380 1 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 320 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 -160 0 0 {name=l61 sig_type=std_logic lab=Q}
C {lab_pin.sym} 880 -220 3 1 {name=l62 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 880 -100 1 1 {name=l63 sig_type=std_logic lab=QB}
C {lab_pin.sym} 920 -160 0 1 {name=l64 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 800 80 0 0 {name=l65 sig_type=std_logic lab=Q}
C {lab_pin.sym} 880 20 3 1 {name=l66 sig_type=std_logic lab=QB}
C {lab_pin.sym} 880 140 1 1 {name=l67 sig_type=std_logic lab=YB}
C {lab_pin.sym} 920 80 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 320 0 0 {name=l69 sig_type=std_logic lab=IN}
C {lab_pin.sym} 880 260 3 1 {name=l70 sig_type=std_logic lab=YB}
C {lab_pin.sym} 880 380 1 1 {name=l71 sig_type=std_logic lab=YV}
C {lab_pin.sym} 920 320 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 -160 0 0 {name=l73 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1080 -220 3 1 {name=l74 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1080 -100 1 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -160 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 80 0 0 {name=l77 sig_type=std_logic lab=LOSTB}
C {lab_pin.sym} 1080 20 3 1 {name=l78 sig_type=std_logic lab=YV}
C {lab_pin.sym} 1080 140 1 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 80 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 -160 0 0 {name=l81 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1440 -220 3 1 {name=l82 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1440 -100 1 1 {name=l83 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1480 -160 0 1 {name=l84 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1360 80 0 0 {name=l85 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1440 20 3 1 {name=l86 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1440 140 1 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 80 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 -160 0 0 {name=l89 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1800 -220 3 1 {name=l90 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1800 -100 1 1 {name=l91 sig_type=std_logic lab=LOST}
C {lab_pin.sym} 1840 -160 0 1 {name=l92 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1720 80 0 0 {name=l93 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1800 20 3 1 {name=l94 sig_type=std_logic lab=LOST}
C {lab_pin.sym} 1800 140 1 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 80 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 320 0 0 {name=l97 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1800 260 3 1 {name=l98 sig_type=std_logic lab=LOST}
C {lab_pin.sym} 1800 380 1 1 {name=l99 sig_type=std_logic lab=LOST}
C {lab_pin.sym} 1840 320 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 -160 0 0 {name=l101 sig_type=std_logic lab=LOST}
C {lab_pin.sym} 2000 -220 3 1 {name=l102 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2000 -100 1 1 {name=l103 sig_type=std_logic lab=LOSTB}
C {lab_pin.sym} 2040 -160 0 1 {name=l104 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1920 80 0 0 {name=l105 sig_type=std_logic lab=LOST}
C {lab_pin.sym} 2000 20 3 1 {name=l106 sig_type=std_logic lab=LOSTB}
C {lab_pin.sym} 2000 140 1 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2040 80 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 320 0 0 {name=l109 sig_type=std_logic lab=LOSTB}
C {lab_pin.sym} 2000 260 3 1 {name=l110 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2000 380 1 1 {name=l111 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2040 320 0 1 {name=l112 sig_type=std_logic lab=VDDH}
