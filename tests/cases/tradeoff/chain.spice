.subckt wake_drv IN OUT VDDL VDDH VSS
x1 IN LS VDDL VDDH VSS wake_ls
x2 LS OUT VDDH VSS wake_chain
.ends

.subckt wake_chain A Y VDDH VSS
XMP1 S1 A VDDH VDDH sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMN1 S1 A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP2 S2 S1 VDDH VDDH sg13_lv_pmos w=3.64u l=0.13u ng=2 m=1
XMN2 S2 S1 VSS VSS sg13_lv_nmos w=1.82u l=0.13u ng=1 m=1
XMP3 S3 S2 VDDH VDDH sg13_lv_pmos w=13.23u l=0.13u ng=7 m=1
XMN3 S3 S2 VSS VSS sg13_lv_nmos w=6.6u l=0.13u ng=4 m=1
XMP4 Y S3 VDDH VDDH sg13_lv_pmos w=48.0u l=0.13u ng=24 m=1
XMN4 Y S3 VSS VSS sg13_lv_nmos w=24.0u l=0.13u ng=12 m=1
.ends
