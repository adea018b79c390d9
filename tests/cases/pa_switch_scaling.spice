* pa_switch netlist in the form xschem writes, for the width scaling test
.subckt pa_switch gate cas drain vss mid
*.PININFO gate:I cas:I drain:B vss:B mid:B
XM2 drain cas mid vss sg13_hv_nmos w=100u l=0.45u ng=20
+ m=16
XM1 mid gate vss vss sg13_lv_nmos w=550u l=0.13u ng=110 m=1
XC1 gate vss cparasitic C=50f
XC2 mid vss cparasitic C=100f
XC3 drain vss cparasitic C=100f
.ends
