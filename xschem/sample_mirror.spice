* sample_mirror   NMOS mirror 1:4, diode-connected reference, in its ptap ring
.subckt sample_mirror D0 D1 S B
XM0 D0 D0 S B sg13_lv_nmos w=1u l=0.5u ng=2 m=1
XM1 D1 D0 S B sg13_lv_nmos w=4u l=0.5u ng=8 m=1
XD1 S  S  S B sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XD2 S  S  S B sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
.ends sample_mirror
