* pa_cascode_bias netlist in the form xschem writes, for the divider test
.subckt pa_cascode_bias vdd25 cas vss
*.PININFO vdd25:B cas:O vss:B
XR1 vdd25 cas vss rppd w=2e-6 l=25.4e-6 m=1 b=0
XR2 cas div1 vss rppd w=2e-6 l=25.4e-6 m=1 b=0
XR3 div1 div2 vss rppd w=2e-6 l=25.4e-6 m=1 b=0
XR4 div3 div2 vss rppd w=2e-6 l=25.4e-6 m=1 b=0
XR5 div3 vss vss rppd w=2e-6 l=25.4e-6 m=1 b=0
XC1 cas vss cap_cmim w=57.68e-6 l=57.68e-6 m=1
XC2 cas vss cparasitic C=50f
.ends
