X1 OUT IN VSS VSS sg13_lv_nmos w=1e-06 l=1.3e-07 as=1.9e-13 ad=1.9e-13
R1 OUT OUT.P0.nSD 250.5
C1 OUT VSS 2.5f
