* pa_switch netlist with repeated instances and no m=, for the width scaling test
.subckt pa_switch gate cas drain vss mid
*.PININFO gate:I cas:I drain:B vss:B mid:B
XM2 drain cas mid vss sg13_hv_nmos w=90.9u l=0.45u ng=18
XM3 drain cas mid vss sg13_hv_nmos w=90.9u l=0.45u ng=18
XM4 drain cas mid vss sg13_hv_nmos w=90.9u l=0.45u ng=18
XM5 drain cas mid vss sg13_hv_nmos w=90.9u l=0.45u
+ ng=18
XM1 mid gate vss vss sg13_lv_nmos w=125u l=0.13u ng=25
XM6 mid gate vss vss sg13_lv_nmos w=125u l=0.13u ng=25
XC1 gate vss cparasitic C=40f
XC2 mid vss cparasitic C=80f
XC3 drain vss cparasitic C=60f
.ends
