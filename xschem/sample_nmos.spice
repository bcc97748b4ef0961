* sample_nmos   strapped NMOS sample in its ptap ring
.subckt sample_nmos D G S B
XM1 D G S B sg13_lv_nmos w=2u l=0.13u ng=4 m=1
.ends sample_nmos
