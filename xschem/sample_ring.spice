* sample_ring   minimum devices in ntap and ptap rings
.subckt sample_ring PD PG PS VDD ND NG NS VSS
XMP PD PG PS VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMN ND NG NS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends sample_ring
