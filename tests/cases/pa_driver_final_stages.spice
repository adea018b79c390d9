* pa_driver_final netlist of two inverters, for the driver scaling test
.subckt pa_driver_final in out vdd_drv vss
*.PININFO in:I out:O vdd_drv:B vss:B
XM2 mid in vdd_drv vdd_drv sg13_lv_pmos w=50u l=0.13u ng=10 m=1
XM1 mid in vss vss sg13_lv_nmos w=20u l=0.13u ng=4 m=1
XM4 out mid vdd_drv vdd_drv sg13_lv_pmos w=100u l=0.13u ng=20 m=1
XM3 out mid vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
.ends
