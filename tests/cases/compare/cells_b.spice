* The cells of bench pulse
* wake_drv
.subckt wake_lsb IN OUT VDDL VDDH VSS
XMPI INB IN VDDL VDDL sg13_lv_pmos w=3.0u l=0.13u ng=2 m=1
XMNI INB IN VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMPS1 DS DS VDDH VDDH sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMPS2 OUT DS VDDH VDDH sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMPSR DS QB VDDH VDDH sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNSC DS QB XS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMNS XS IN VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=2 m=1
XMPR1 DR DR VDDH VDDH sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMPR2 QB DR VDDH VDDH sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMPRR DR OUT VDDH VDDH sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNRC DR OUT XR VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMNR XR INB VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=2 m=1
XMPLQ OUT QB VDDH VDDH sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNLQ OUT QB YQ VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMNQD YQ INB VSS VSS sg13_lv_nmos w=2.0u l=0.25u ng=2 m=1
XMNLW OUT QB VSS VSS sg13_lv_nmos w=0.15u l=2.0u ng=1 m=1
XMPLB QB OUT VDDH VDDH sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNLB QB OUT YB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMNBD YB IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends wake_lsb

.subckt wake_chain A Y VDDH VSS
XMP1 S1 A VDDH VDDH sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMN1 S1 A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP2 S2 S1 VDDH VDDH sg13_lv_pmos w=4.0u l=0.13u ng=2 m=1
XMN2 S2 S1 VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1
XMP3 S3 S2 VDDH VDDH sg13_lv_pmos w=16.0u l=0.13u ng=8 m=1
XMN3 S3 S2 VSS VSS sg13_lv_nmos w=8.0u l=0.13u ng=4 m=1
XMP4 Y S3 VDDH VDDH sg13_lv_pmos w=64.0u l=0.13u ng=32 m=1
XMN4 Y S3 VSS VSS sg13_lv_nmos w=32.0u l=0.13u ng=16 m=1
.ends wake_chain

.subckt wake_drv IN OUT VDDL VDDH VSS
x1 IN LS VDDL VDDH VSS wake_lsb
x2 LS OUT VDDH VSS wake_chain
.ends wake_drv
