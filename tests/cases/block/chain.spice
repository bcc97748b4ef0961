** two-stage inverter chain for the block generator tests
.subckt chain A Y VDDH VSS
XMP1 B A VDDH VDDH sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMN1 B A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP2 Y B VDDH VDDH sg13_lv_pmos w=4.0u l=0.13u ng=2 m=1
XMN2 Y B VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=2 m=1
.ends
