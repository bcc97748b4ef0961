* sample_pmos   strapped PMOS sample in ntap and ptap rings
.subckt sample_pmos D G S B VSS
XM1 D G S B sg13_lv_pmos w=3u l=0.13u ng=3 m=1
.ends sample_pmos
