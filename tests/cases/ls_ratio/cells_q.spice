* The cells of bench pulse
* wake_drv
.subckt wake_lsb IN OUT VDDL VDDH VSS
*.PININFO IN:I OUT:O VDDL:B VDDH:B VSS:B
XMPI INB IN VDDL VDDL sg13_lv_pmos w=6.0u l=0.13u ng=4 m=1
XMNI INB IN VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMPS1 DS DS VDDH VDDH sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNS DS IN XS VSS sg13_lv_nmos w=3.0u l=0.13u ng=2 m=1
XMNSC XS QB VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMPS2 Q DS VDDH VDDH sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XMPSR DS QB VDDH VDDH sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMPR1 DR DR VDDH VDDH sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNR DR INB XR VSS sg13_lv_nmos w=3.0u l=0.13u ng=2 m=1
XMNRC XR Q VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMPR2 QB DR VDDH VDDH sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMPRR DR Q VDDH VDDH sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMPLQ Q QB VDDH VDDH sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNLQ Q QB YQ VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMNQD YQ INB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMPLB QB Q VDDH VDDH sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNLB QB Q YB VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMNBD YB IN YV VSS sg13_lv_nmos w=4.0u l=0.13u ng=4 m=1
XMNLW Q QB VSS VSS sg13_lv_nmos w=0.15u l=2.0u ng=1 m=1
XMNBV YV LOSTB VSS VSS sg13_lv_nmos w=4.0u l=0.13u ng=2 m=1
XMPO OUT QB VDDH VDDH sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMNO OUT QB VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMPVP LOST VDDH VDDH VDDH sg13_lv_pmos w=2.0u l=0.13u ng=2 m=1
XMNVS LOST VDDL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMNVG LOST VDDH LOST VSS sg13_lv_nmos w=0.5u l=1.0u ng=1 m=1
XMPVI LOSTB LOST VDDH VDDH sg13_lv_pmos w=0.15u l=1.0u ng=1 m=1
XMNVI LOSTB LOST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPQV QB LOSTB VDDH VDDH sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
.ends

.subckt wake_drv IN OUT VDDL VDDH VSS
x1 IN LS VDDL VDDH VSS wake_lsb
.ends wake_drv
