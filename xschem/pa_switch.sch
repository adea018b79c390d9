v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
 pa_switch.sch   cascode switch of the class-E stage
------------------------------------------------------------} 0 -220 0 0 0.3 0.3 {}
T {Widths from make size at POUT 12.6 mW, Q 10: lv 500 um, hv 1454 um,
the best drain efficiency with L1 of at least 0.5 nH. make size scales
w and ng of both devices and the wire loads, hv : lv fixed at 2.91.} 0 -120 0 0 0.2 0.2 {}
T {sg13_hv 1454 um: 16 arrays of 18 fingers x 5.05 um.
The kit model adds a fixed 35 ohm gate resistance per instance.
As one 320-finger instance the drain edge lifts its gate through
Cgd and the mid node follows the drain to 2.5 V, so the device is
split into 16 arrays (2.2 ohm), as the layout will draw it.} 380 0 0 0 0.2 0.2 {}
T {sg13_lv 500 um in 100 fingers of 5 um,
0.34 of the hv width so that both
devices share Rs about equally} 380 260 0 0 0.2 0.2 {}
C {ipin.sym} 40 20 0 0 {name=p1 lab=gate}
C {ipin.sym} 40 60 0 0 {name=p2 lab=cas}
C {iopin.sym} 140 20 0 0 {name=p3 lab=drain}
C {iopin.sym} 140 60 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=M2 l=0.45u w=90.9u ng=18 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l1 lab=drain}
C {lab_pin.sym} 280 100 0 0 {name=l2 lab=cas}
C {lab_pin.sym} 320 130 0 1 {name=l3 lab=mid}
C {lab_pin.sym} 320 100 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M1 l=0.13u w=500u ng=100 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l5 lab=mid}
C {lab_pin.sym} 280 300 0 0 {name=l6 lab=gate}
C {lab_pin.sym} 320 330 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 300 0 1 {name=l8 lab=vss}
