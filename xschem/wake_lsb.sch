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
T {VDDL input inverter} -820 -280 0 0 0.3 0.3 {}
T {set half, fired by IN} -240 -280 0 0 0.3 0.3 {}
T {reset half, fired by INB} 440 -280 0 0 0.3 0.3 {}
T {latch, powers up with OUT low} 1120 -280 0 0 0.3 0.3 {}
T {MNSC and MNRC cut each half once the latch has flipped} -240 420 0 0 0.2 0.2 {}
T {MNQD and MNBD take their gates from the VDDL side, so with VDDL off} 1120 420 0 0 0.2 0.2 {}
T {only MNLW can pull a latch node down and OUT stays low} 1120 450 0 0 0.2 0.2 {}
T {VDDL-loss reset, VDDH domain} 1880 -280 0 0 0.3 0.3 {}
T {MNVS holds LOST low while VDDL is up. Without VDDL, the off-state leakage of MPVP} 1880 420 0 0 0.2 0.2 {}
T {and the gate current of MNVG raise LOST, and MPQV holds QB high so that MNLW pulls OUT low} 1880 450 0 0 0.2 0.2 {}
N -1000 -400 -960 -400 {lab=VDDL}
N -1000 -370 -960 -370 {lab=VDDH}
N -1000 -340 -960 -340 {lab=VSS}
N -780 -160 -820 -160 {lab=IN}
N -740 -190 -740 -220 {lab=VDDL}
N -740 -130 -740 -100 {lab=INB}
N -740 -160 -700 -160 {lab=VDDL}
N -780 80 -820 80 {lab=IN}
N -740 50 -740 20 {lab=INB}
N -740 110 -740 140 {lab=VSS}
N -740 80 -700 80 {lab=VSS}
N -220 -160 -260 -160 {lab=DS}
N -180 -190 -180 -220 {lab=VDDH}
N -180 -130 -180 -100 {lab=DS}
N -180 -160 -140 -160 {lab=VDDH}
N -20 -160 -60 -160 {lab=DS}
N 20 -190 20 -220 {lab=VDDH}
N 20 -130 20 -100 {lab=OUT}
N 20 -160 60 -160 {lab=VDDH}
N 180 -160 140 -160 {lab=QB}
N 220 -190 220 -220 {lab=VDDH}
N 220 -130 220 -100 {lab=DS}
N 220 -160 260 -160 {lab=VDDH}
N -220 80 -260 80 {lab=QB}
N -180 50 -180 20 {lab=DS}
N -180 110 -180 140 {lab=XS}
N -180 80 -140 80 {lab=VSS}
N -220 320 -260 320 {lab=IN}
N -180 290 -180 260 {lab=XS}
N -180 350 -180 380 {lab=VSS}
N -180 320 -140 320 {lab=VSS}
N 460 -160 420 -160 {lab=DR}
N 500 -190 500 -220 {lab=VDDH}
N 500 -130 500 -100 {lab=DR}
N 500 -160 540 -160 {lab=VDDH}
N 660 -160 620 -160 {lab=DR}
N 700 -190 700 -220 {lab=VDDH}
N 700 -130 700 -100 {lab=QB}
N 700 -160 740 -160 {lab=VDDH}
N 860 -160 820 -160 {lab=OUT}
N 900 -190 900 -220 {lab=VDDH}
N 900 -130 900 -100 {lab=DR}
N 900 -160 940 -160 {lab=VDDH}
N 460 80 420 80 {lab=OUT}
N 500 50 500 20 {lab=DR}
N 500 110 500 140 {lab=XR}
N 500 80 540 80 {lab=VSS}
N 460 320 420 320 {lab=INB}
N 500 290 500 260 {lab=XR}
N 500 350 500 380 {lab=VSS}
N 500 320 540 320 {lab=VSS}
N 1140 -160 1100 -160 {lab=QB}
N 1180 -190 1180 -220 {lab=VDDH}
N 1180 -130 1180 -100 {lab=OUT}
N 1180 -160 1220 -160 {lab=VDDH}
N 1140 80 1100 80 {lab=QB}
N 1180 50 1180 20 {lab=OUT}
N 1180 110 1180 140 {lab=YQ}
N 1180 80 1220 80 {lab=VSS}
N 1140 320 1100 320 {lab=INB}
N 1180 290 1180 260 {lab=YQ}
N 1180 350 1180 380 {lab=VSS}
N 1180 320 1220 320 {lab=VSS}
N 1340 80 1300 80 {lab=QB}
N 1380 50 1380 20 {lab=OUT}
N 1380 110 1380 140 {lab=VSS}
N 1380 80 1420 80 {lab=VSS}
N 1620 -160 1580 -160 {lab=OUT}
N 1660 -190 1660 -220 {lab=VDDH}
N 1660 -130 1660 -100 {lab=QB}
N 1660 -160 1700 -160 {lab=VDDH}
N 1620 80 1580 80 {lab=OUT}
N 1660 50 1660 20 {lab=QB}
N 1660 110 1660 140 {lab=YB}
N 1660 80 1700 80 {lab=VSS}
N 1620 320 1580 320 {lab=IN}
N 1660 290 1660 260 {lab=YB}
N 1660 350 1660 380 {lab=VSS}
N 1660 320 1700 320 {lab=VSS}
N 1940 -160 1900 -160 {lab=VDDH}
N 1980 -190 1980 -220 {lab=VDDH}
N 1980 -130 1980 -100 {lab=LOST}
N 1980 -160 2020 -160 {lab=VDDH}
N 1940 80 1900 80 {lab=VDDL}
N 1980 50 1980 20 {lab=LOST}
N 1980 110 1980 140 {lab=VSS}
N 1980 80 2020 80 {lab=VSS}
N 1940 320 1900 320 {lab=VDDH}
N 1980 290 1980 260 {lab=LOST}
N 1980 350 1980 380 {lab=LOST}
N 1980 320 2020 320 {lab=VSS}
N 2220 -160 2180 -160 {lab=LOST}
N 2260 -190 2260 -220 {lab=VDDH}
N 2260 -130 2260 -100 {lab=LOSTB}
N 2260 -160 2300 -160 {lab=VDDH}
N 2220 80 2180 80 {lab=LOST}
N 2260 50 2260 20 {lab=LOSTB}
N 2260 110 2260 140 {lab=VSS}
N 2260 80 2300 80 {lab=VSS}
N 2500 -160 2460 -160 {lab=LOSTB}
N 2540 -190 2540 -220 {lab=VDDH}
N 2540 -130 2540 -100 {lab=QB}
N 2540 -160 2580 -160 {lab=VDDH}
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
C {sg13g2_pr/sg13_lv_pmos.sym} -760 -160 0 0 {name=MPI
l=0.13u
w=3.0u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -760 80 0 0 {name=MNI
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -160 0 0 {name=MPS1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=MPS2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -160 0 0 {name=MPSR
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 80 0 0 {name=MNSC
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 320 0 0 {name=MNS
l=0.13u
w=2.0u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -160 0 0 {name=MPR1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -160 0 0 {name=MPR2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -160 0 0 {name=MPRR
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 80 0 0 {name=MNRC
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 320 0 0 {name=MNR
l=0.13u
w=2.0u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -160 0 0 {name=MPLQ
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 80 0 0 {name=MNLQ
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 320 0 0 {name=MNQD
l=0.25u
w=2.0u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 80 0 0 {name=MNLW
l=2.0u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -160 0 0 {name=MPLB
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 80 0 0 {name=MNLB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 320 0 0 {name=MNBD
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -160 0 0 {name=MPVP
l=0.13u
w=2.0u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 80 0 0 {name=MNVS
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 320 0 0 {name=MNVG
l=1.0u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -160 0 0 {name=MPVI
l=1.0u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 80 0 0 {name=MNVI
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 -160 0 0 {name=MPQV
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -820 -160 0 0 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} -740 -220 3 1 {name=l2 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -740 -100 1 1 {name=l3 sig_type=std_logic lab=INB}
C {lab_pin.sym} -700 -160 0 1 {name=l4 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -820 80 0 0 {name=l5 sig_type=std_logic lab=IN}
C {lab_pin.sym} -740 20 3 1 {name=l6 sig_type=std_logic lab=INB}
C {lab_pin.sym} -740 140 1 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -700 80 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -260 -160 0 0 {name=l9 sig_type=std_logic lab=DS}
C {lab_pin.sym} -180 -220 3 1 {name=l10 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} -180 -100 1 1 {name=l11 sig_type=std_logic lab=DS}
C {lab_pin.sym} -140 -160 0 1 {name=l12 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} -60 -160 0 0 {name=l13 sig_type=std_logic lab=DS}
C {lab_pin.sym} 20 -220 3 1 {name=l14 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 20 -100 1 1 {name=l15 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 60 -160 0 1 {name=l16 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 140 -160 0 0 {name=l17 sig_type=std_logic lab=QB}
C {lab_pin.sym} 220 -220 3 1 {name=l18 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 220 -100 1 1 {name=l19 sig_type=std_logic lab=DS}
C {lab_pin.sym} 260 -160 0 1 {name=l20 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} -260 80 0 0 {name=l21 sig_type=std_logic lab=QB}
C {lab_pin.sym} -180 20 3 1 {name=l22 sig_type=std_logic lab=DS}
C {lab_pin.sym} -180 140 1 1 {name=l23 sig_type=std_logic lab=XS}
C {lab_pin.sym} -140 80 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -260 320 0 0 {name=l25 sig_type=std_logic lab=IN}
C {lab_pin.sym} -180 260 3 1 {name=l26 sig_type=std_logic lab=XS}
C {lab_pin.sym} -180 380 1 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -140 320 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -160 0 0 {name=l29 sig_type=std_logic lab=DR}
C {lab_pin.sym} 500 -220 3 1 {name=l30 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 500 -100 1 1 {name=l31 sig_type=std_logic lab=DR}
C {lab_pin.sym} 540 -160 0 1 {name=l32 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 620 -160 0 0 {name=l33 sig_type=std_logic lab=DR}
C {lab_pin.sym} 700 -220 3 1 {name=l34 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 700 -100 1 1 {name=l35 sig_type=std_logic lab=QB}
C {lab_pin.sym} 740 -160 0 1 {name=l36 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 820 -160 0 0 {name=l37 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 900 -220 3 1 {name=l38 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 900 -100 1 1 {name=l39 sig_type=std_logic lab=DR}
C {lab_pin.sym} 940 -160 0 1 {name=l40 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 420 80 0 0 {name=l41 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 500 20 3 1 {name=l42 sig_type=std_logic lab=DR}
C {lab_pin.sym} 500 140 1 1 {name=l43 sig_type=std_logic lab=XR}
C {lab_pin.sym} 540 80 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 320 0 0 {name=l45 sig_type=std_logic lab=INB}
C {lab_pin.sym} 500 260 3 1 {name=l46 sig_type=std_logic lab=XR}
C {lab_pin.sym} 500 380 1 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 320 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 -160 0 0 {name=l49 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1180 -220 3 1 {name=l50 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1180 -100 1 1 {name=l51 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1220 -160 0 1 {name=l52 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1100 80 0 0 {name=l53 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1180 20 3 1 {name=l54 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1180 140 1 1 {name=l55 sig_type=std_logic lab=YQ}
C {lab_pin.sym} 1220 80 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 320 0 0 {name=l57 sig_type=std_logic lab=INB}
C {lab_pin.sym} 1180 260 3 1 {name=l58 sig_type=std_logic lab=YQ}
C {lab_pin.sym} 1180 380 1 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 320 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 80 0 0 {name=l61 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1380 20 3 1 {name=l62 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1380 140 1 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 80 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 -160 0 0 {name=l65 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1660 -220 3 1 {name=l66 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1660 -100 1 1 {name=l67 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1700 -160 0 1 {name=l68 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1580 80 0 0 {name=l69 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1660 20 3 1 {name=l70 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1660 140 1 1 {name=l71 sig_type=std_logic lab=YB}
C {lab_pin.sym} 1700 80 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 320 0 0 {name=l73 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1660 260 3 1 {name=l74 sig_type=std_logic lab=YB}
C {lab_pin.sym} 1660 380 1 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 320 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 -160 0 0 {name=l77 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1980 -220 3 1 {name=l78 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1980 -100 1 1 {name=l79 sig_type=std_logic lab=LOST}
C {lab_pin.sym} 2020 -160 0 1 {name=l80 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1900 80 0 0 {name=l81 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1980 20 3 1 {name=l82 sig_type=std_logic lab=LOST}
C {lab_pin.sym} 1980 140 1 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 80 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 320 0 0 {name=l85 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1980 260 3 1 {name=l86 sig_type=std_logic lab=LOST}
C {lab_pin.sym} 1980 380 1 1 {name=l87 sig_type=std_logic lab=LOST}
C {lab_pin.sym} 2020 320 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 -160 0 0 {name=l89 sig_type=std_logic lab=LOST}
C {lab_pin.sym} 2260 -220 3 1 {name=l90 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2260 -100 1 1 {name=l91 sig_type=std_logic lab=LOSTB}
C {lab_pin.sym} 2300 -160 0 1 {name=l92 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2180 80 0 0 {name=l93 sig_type=std_logic lab=LOST}
C {lab_pin.sym} 2260 20 3 1 {name=l94 sig_type=std_logic lab=LOSTB}
C {lab_pin.sym} 2260 140 1 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2300 80 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2460 -160 0 0 {name=l97 sig_type=std_logic lab=LOSTB}
C {lab_pin.sym} 2540 -220 3 1 {name=l98 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2540 -100 1 1 {name=l99 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2580 -160 0 1 {name=l100 sig_type=std_logic lab=VDDH}
