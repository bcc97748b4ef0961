* sample_array   2 by 4 PMOS array ABBA over BAAB in ntap and ptap rings
.subckt sample_array DA GA SA DB GB SB B VSS
XA DA GA SA B sg13_lv_pmos w=4u l=0.13u ng=8 m=1
XB DB GB SB B sg13_lv_pmos w=4u l=0.13u ng=8 m=1
.ends sample_array
