* small RC netlist in the klayout-pex form, sums known by hand
.SUBCKT top IN OUT VDDH VSS
X$1 A IN VSS VSS sg13_lv_nmos w=1e-06 l=1.3e-07
X$2 B A.P1.GatPoly VSS VSS sg13_lv_nmos w=1e-06
+ l=1.3e-07
X$3 OUT B.P1.GatPoly VDDH VDDH sg13_lv_pmos w=1e-06 l=1.3e-07
* A: 1 + 0.5 to ground, 0.25 to B, 0.125 within
Cred_1 A VSS 1f
Cred_2 A.P1.GatPoly VSS.P3.nSD 0.5f
Cred_3 A.$7.Metal4 B 0.25f
Cred_4 A A.$7.Metal4 0.125f
* B: 2 to ground, 0.25 from A and 0.0625 to OUT
Cred_5 B 0 2e-15
Cred_6 B.P1.GatPoly OUT 0.0625f
Cred_7 IN OUT 4f
Rred_1 A A.$7.Metal4 100
Rred_2 A.$7.Metal4 A.P1.GatPoly 200
Rred_3 A A.P1.GatPoly 300
Rred_4 B B.P1.GatPoly 50
Rred_5 OUT OUT.P1.Metal1 1k
.ENDS top
