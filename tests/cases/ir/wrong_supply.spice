* final-stage PMOS source on VDDL
.SUBCKT wake_drv IN OUT VDDL VDDH VSS
X$1 OUT.P0.nSD 2_S3 VSS.P0.nSD VSS sg13_lv_nmos w=2e-06 l=1.3e-07 as=6.8e-13
+ ad=3.8e-13 ps=4.68e-06 pd=2.38e-06
X$2 VSS.P1.nSD 2_S3.P1.GatPoly OUT.P0.nSD VSS sg13_lv_nmos w=2e-06 l=1.3e-07
+ as=3.8e-13 ad=6.8e-13 ps=2.38e-06 pd=4.68e-06
X$3 OUT.P0.pSD 2_S3.P2.GatPoly VDDH.P0.pSD VDDH sg13_lv_pmos w=2e-06
+ l=1.3e-07 as=6.8e-13 ad=3.8e-13 ps=4.68e-06 pd=2.38e-06
X$4 VDDL.P1.pSD 2_S3.P3.GatPoly OUT.P0.pSD VDDH sg13_lv_pmos w=2e-06
+ l=1.3e-07 as=3.8e-13 ad=6.8e-13 ps=2.38e-06 pd=4.68e-06
X$5 2_S3.P0.nSD 2_S2 VSS.P2.nSD VSS sg13_lv_nmos w=1.65e-06 l=1.3e-07
+ as=5.61e-13 ad=5.61e-13 ps=3.98e-06 pd=3.98e-06
X$6 2_S3.P0.pSD 2_S2.P1.GatPoly VDDH.P2.pSD VDDH sg13_lv_pmos w=1.89e-06
+ l=1.3e-07 as=6.4e-13 ad=6.4e-13 ps=4.46e-06 pd=4.46e-06
Rred_1 OUT OUT.$4.Metal2 40.0
Rred_2 OUT.$4.Metal2 OUT.P0.nSD 12.0
Rred_3 OUT.$4.Metal2 OUT.P0.pSD 13.0
Rred_4 VSS VSS.P0.nSD 8.0
Rred_5 VSS VSS.P1.nSD 9.0
Rred_6 VDDH VDDH.P0.pSD 6.0
Rred_7 VDDH VDDH.P1.pSD 7.0
Rred_8 2_S3 2_S3.P0.nSD 20.0
Rred_9 2_S3 2_S3.P1.GatPoly 250.0
Cred_1 OUT VSS 0.12f
Cred_2 2_S3 VDDH 0.05f
.ENDS wake_drv
