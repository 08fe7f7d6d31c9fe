* ms_ls
.subckt ms_ls IN OUT OUTB VDDH VDDL VSS
XM1 INB IN VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM2 INB IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM3 XB IN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XM4 X INB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XM5 XB X VDDH VDDH sg13_hv_pmos w=0.3u l=1u ng=1 m=1
XM6 X XB VDDH VDDH sg13_hv_pmos w=0.3u l=1u ng=1 m=1
XM7 X_PD VDDH VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1
XM8 X VDDH X_PD VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1
XM9 OUTB X VDDH VDDH sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XM10 OUTB X VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM11 OUT XB VDDH VDDH sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XM12 OUT XB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends ms_ls
