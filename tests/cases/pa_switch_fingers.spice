* pa_switch netlist with one instance per finger, for the width scaling test
.subckt pa_switch gate cas drain vss mid
*.PININFO gate:I cas:I drain:B vss:B mid:B
XMH[1] drain cas mid vss sg13_hv_nmos w=5u l=0.45u ng=1 m=1 ad=0.95p as=0.95p pd=5.38u ps=5.38u pre_layout=0
XMH[0] drain cas mid vss sg13_hv_nmos w=5u l=0.45u ng=1 m=1 ad=1.7p as=0.95p pd=10.68u ps=5.38u pre_layout=0
XML[0] mid gate vss vss sg13_lv_nmos w=5u l=0.13u ng=1 m=1 ad=0.95p as=0.95p pd=5.38u ps=5.38u pre_layout=0
XCW1 drain mid cparasitic C=20f
.ends
