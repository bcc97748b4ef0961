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
T {transmission gate matches the INB inverter} -480 -280 0 0 0.3 0.3 {}
T {set half, fired by IND} -120 -280 0 0 0.3 0.3 {}
T {reset half, fired by INB} 440 -280 0 0 0.3 0.3 {}
T {latch, powers up with OUT low} 1000 -280 0 0 0.3 0.3 {}
T {VDDL-loss reset, VDDH domain} 1760 -280 0 0 0.3 0.3 {}
T {MNBD and MNLB are widened so that QB falls early in every pulse} -820 420 0 0 0.2 0.2 {}
T {MPT and MNT delay the set half as the INB inverter delays the reset half} -820 450 0 0 0.2 0.2 {}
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
N -480 -160 -520 -160 {lab=VSS}
N -440 -190 -440 -220 {lab=IN}
N -440 -130 -440 -100 {lab=IND}
N -440 -160 -400 -160 {lab=VDDL}
N -480 80 -520 80 {lab=VDDL}
N -440 50 -440 20 {lab=IND}
N -440 110 -440 140 {lab=IN}
N -440 80 -400 80 {lab=VSS}
N -120 -160 -160 -160 {lab=DS}
N -80 -190 -80 -220 {lab=VDDH}
N -80 -130 -80 -100 {lab=DS}
N -80 -160 -40 -160 {lab=VDDH}
N -120 80 -160 80 {lab=QB}
N -80 50 -80 20 {lab=DS}
N -80 110 -80 140 {lab=XS}
N -80 80 -40 80 {lab=VSS}
N -120 320 -160 320 {lab=IND}
N -80 290 -80 260 {lab=XS}
N -80 350 -80 380 {lab=VSS}
N -80 320 -40 320 {lab=VSS}
N 80 -160 40 -160 {lab=DS}
N 120 -190 120 -220 {lab=VDDH}
N 120 -130 120 -100 {lab=OUT}
N 120 -160 160 -160 {lab=VDDH}
N 80 80 40 80 {lab=QB}
N 120 50 120 20 {lab=VDDH}
N 120 110 120 140 {lab=DS}
N 120 80 160 80 {lab=VDDH}
N 440 -160 400 -160 {lab=DR}
N 480 -190 480 -220 {lab=VDDH}
N 480 -130 480 -100 {lab=DR}
N 480 -160 520 -160 {lab=VDDH}
N 440 80 400 80 {lab=OUT}
N 480 50 480 20 {lab=DR}
N 480 110 480 140 {lab=XR}
N 480 80 520 80 {lab=VSS}
N 440 320 400 320 {lab=INB}
N 480 290 480 260 {lab=XR}
N 480 350 480 380 {lab=VSS}
N 480 320 520 320 {lab=VSS}
N 640 -160 600 -160 {lab=DR}
N 680 -190 680 -220 {lab=VDDH}
N 680 -130 680 -100 {lab=QB}
N 680 -160 720 -160 {lab=VDDH}
N 640 80 600 80 {lab=OUT}
N 680 50 680 20 {lab=VDDH}
N 680 110 680 140 {lab=DR}
N 680 80 720 80 {lab=VDDH}
N 1000 -160 960 -160 {lab=QB}
N 1040 -190 1040 -220 {lab=VDDH}
N 1040 -130 1040 -100 {lab=OUT}
N 1040 -160 1080 -160 {lab=VDDH}
N 1000 80 960 80 {lab=QB}
N 1040 50 1040 20 {lab=OUT}
N 1040 110 1040 140 {lab=YQ}
N 1040 80 1080 80 {lab=VSS}
N 1000 320 960 320 {lab=INB}
N 1040 290 1040 260 {lab=YQ}
N 1040 350 1040 380 {lab=VSS}
N 1040 320 1080 320 {lab=VSS}
N 1200 -160 1160 -160 {lab=OUT}
N 1240 -190 1240 -220 {lab=VDDH}
N 1240 -130 1240 -100 {lab=QB}
N 1240 -160 1280 -160 {lab=VDDH}
N 1200 80 1160 80 {lab=OUT}
N 1240 50 1240 20 {lab=QB}
N 1240 110 1240 140 {lab=YB}
N 1240 80 1280 80 {lab=VSS}
N 1200 320 1160 320 {lab=IN}
N 1240 290 1240 260 {lab=YB}
N 1240 350 1240 380 {lab=VSS}
N 1240 320 1280 320 {lab=VSS}
N 1400 -160 1360 -160 {lab=QB}
N 1440 -190 1440 -220 {lab=OUT}
N 1440 -130 1440 -100 {lab=VSS}
N 1440 -160 1480 -160 {lab=VSS}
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
w=3.0u
ng=2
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
C {sg13g2_pr/sg13_lv_pmos.sym} -460 -160 0 0 {name=MPT
l=0.13u
w=3.0u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 80 0 0 {name=MNT
l=0.13u
w=3.0u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -160 0 0 {name=MPS1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 80 0 0 {name=MNSC
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 320 0 0 {name=MNS
l=0.13u
w=2.0u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -160 0 0 {name=MPS2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 80 0 0 {name=MPSR
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -160 0 0 {name=MPR1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 80 0 0 {name=MNRC
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 320 0 0 {name=MNR
l=0.13u
w=2.0u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -160 0 0 {name=MPR2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 80 0 0 {name=MPRR
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -160 0 0 {name=MPLQ
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 80 0 0 {name=MNLQ
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 320 0 0 {name=MNQD
l=0.25u
w=2.0u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -160 0 0 {name=MPLB
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 80 0 0 {name=MNLB
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 320 0 0 {name=MNBD
l=0.13u
w=2.0u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -160 0 0 {name=MNLW
l=2.0u
w=0.15u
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
C {lab_pin.sym} -520 -160 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -440 -220 3 1 {name=l10 sig_type=std_logic lab=IN}
C {lab_pin.sym} -440 -100 1 1 {name=l11 sig_type=std_logic lab=IND}
C {lab_pin.sym} -400 -160 0 1 {name=l12 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -520 80 0 0 {name=l13 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -440 20 3 1 {name=l14 sig_type=std_logic lab=IND}
C {lab_pin.sym} -440 140 1 1 {name=l15 sig_type=std_logic lab=IN}
C {lab_pin.sym} -400 80 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -160 -160 0 0 {name=l17 sig_type=std_logic lab=DS}
C {lab_pin.sym} -80 -220 3 1 {name=l18 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} -80 -100 1 1 {name=l19 sig_type=std_logic lab=DS}
C {lab_pin.sym} -40 -160 0 1 {name=l20 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} -160 80 0 0 {name=l21 sig_type=std_logic lab=QB}
C {lab_pin.sym} -80 20 3 1 {name=l22 sig_type=std_logic lab=DS}
C {lab_pin.sym} -80 140 1 1 {name=l23 sig_type=std_logic lab=XS}
C {lab_pin.sym} -40 80 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -160 320 0 0 {name=l25 sig_type=std_logic lab=IND}
C {lab_pin.sym} -80 260 3 1 {name=l26 sig_type=std_logic lab=XS}
C {lab_pin.sym} -80 380 1 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 320 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 -160 0 0 {name=l29 sig_type=std_logic lab=DS}
C {lab_pin.sym} 120 -220 3 1 {name=l30 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 120 -100 1 1 {name=l31 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 160 -160 0 1 {name=l32 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 40 80 0 0 {name=l33 sig_type=std_logic lab=QB}
C {lab_pin.sym} 120 20 3 1 {name=l34 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 120 140 1 1 {name=l35 sig_type=std_logic lab=DS}
C {lab_pin.sym} 160 80 0 1 {name=l36 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 400 -160 0 0 {name=l37 sig_type=std_logic lab=DR}
C {lab_pin.sym} 480 -220 3 1 {name=l38 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 480 -100 1 1 {name=l39 sig_type=std_logic lab=DR}
C {lab_pin.sym} 520 -160 0 1 {name=l40 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 400 80 0 0 {name=l41 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 480 20 3 1 {name=l42 sig_type=std_logic lab=DR}
C {lab_pin.sym} 480 140 1 1 {name=l43 sig_type=std_logic lab=XR}
C {lab_pin.sym} 520 80 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 320 0 0 {name=l45 sig_type=std_logic lab=INB}
C {lab_pin.sym} 480 260 3 1 {name=l46 sig_type=std_logic lab=XR}
C {lab_pin.sym} 480 380 1 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 320 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 -160 0 0 {name=l49 sig_type=std_logic lab=DR}
C {lab_pin.sym} 680 -220 3 1 {name=l50 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 680 -100 1 1 {name=l51 sig_type=std_logic lab=QB}
C {lab_pin.sym} 720 -160 0 1 {name=l52 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 600 80 0 0 {name=l53 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 680 20 3 1 {name=l54 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 680 140 1 1 {name=l55 sig_type=std_logic lab=DR}
C {lab_pin.sym} 720 80 0 1 {name=l56 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 960 -160 0 0 {name=l57 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1040 -220 3 1 {name=l58 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1040 -100 1 1 {name=l59 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1080 -160 0 1 {name=l60 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 960 80 0 0 {name=l61 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1040 20 3 1 {name=l62 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1040 140 1 1 {name=l63 sig_type=std_logic lab=YQ}
C {lab_pin.sym} 1080 80 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 320 0 0 {name=l65 sig_type=std_logic lab=INB}
C {lab_pin.sym} 1040 260 3 1 {name=l66 sig_type=std_logic lab=YQ}
C {lab_pin.sym} 1040 380 1 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 320 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 -160 0 0 {name=l69 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1240 -220 3 1 {name=l70 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1240 -100 1 1 {name=l71 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1280 -160 0 1 {name=l72 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1160 80 0 0 {name=l73 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1240 20 3 1 {name=l74 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1240 140 1 1 {name=l75 sig_type=std_logic lab=YB}
C {lab_pin.sym} 1280 80 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 320 0 0 {name=l77 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1240 260 3 1 {name=l78 sig_type=std_logic lab=YB}
C {lab_pin.sym} 1240 380 1 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 320 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 -160 0 0 {name=l81 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1440 -220 3 1 {name=l82 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1440 -100 1 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 -160 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 -160 0 0 {name=l85 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1800 -220 3 1 {name=l86 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1800 -100 1 1 {name=l87 sig_type=std_logic lab=LOST}
C {lab_pin.sym} 1840 -160 0 1 {name=l88 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1720 80 0 0 {name=l89 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1800 20 3 1 {name=l90 sig_type=std_logic lab=LOST}
C {lab_pin.sym} 1800 140 1 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 80 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 320 0 0 {name=l93 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1800 260 3 1 {name=l94 sig_type=std_logic lab=LOST}
C {lab_pin.sym} 1800 380 1 1 {name=l95 sig_type=std_logic lab=LOST}
C {lab_pin.sym} 1840 320 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 -160 0 0 {name=l97 sig_type=std_logic lab=LOST}
C {lab_pin.sym} 2000 -220 3 1 {name=l98 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2000 -100 1 1 {name=l99 sig_type=std_logic lab=LOSTB}
C {lab_pin.sym} 2040 -160 0 1 {name=l100 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1920 80 0 0 {name=l101 sig_type=std_logic lab=LOST}
C {lab_pin.sym} 2000 20 3 1 {name=l102 sig_type=std_logic lab=LOSTB}
C {lab_pin.sym} 2000 140 1 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2040 80 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 320 0 0 {name=l105 sig_type=std_logic lab=LOSTB}
C {lab_pin.sym} 2000 260 3 1 {name=l106 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 2000 380 1 1 {name=l107 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2040 320 0 1 {name=l108 sig_type=std_logic lab=VDDH}
