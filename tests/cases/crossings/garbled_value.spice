X1 OUT IN VSS VSS sg13_lv_nmos w=1e-06 l=1.3e-07
R1 OUT OUT.P0.nSD 250.5
C1 OUT VSS 2.5.1f
