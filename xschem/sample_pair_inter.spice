* sample_pair_inter   interdigitated NMOS pair with dummies in its ptap ring
.subckt sample_pair_inter DA GA SA DB GB SB B
XA  DA GA SA B sg13_lv_nmos w=2u l=0.13u ng=4 m=1
XB  DB GB SB B sg13_lv_nmos w=2u l=0.13u ng=4 m=1
XD1 B  B  B  B sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XD2 B  B  B  B sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends sample_pair_inter
