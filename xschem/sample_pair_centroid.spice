* sample_pair_centroid   common-centroid PMOS pair with dummies in ntap and ptap rings
.subckt sample_pair_centroid DA GA SA DB GB SB B VSS
XA  DA GA SA B sg13_lv_pmos w=2u l=0.13u ng=4 m=1
XB  DB GB SB B sg13_lv_pmos w=2u l=0.13u ng=4 m=1
XD1 B  B  B  B sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XD2 B  B  B  B sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XD3 B  B  B  B sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XD4 B  B  B  B sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
.ends sample_pair_centroid
