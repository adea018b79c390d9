v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
 pa_driver_final.sch   last two inverters into the switch gate
------------------------------------------------------------} 0 -260 0 0 0.3 0.3 {}
C {ipin.sym} 40 -120 0 0 {name=p1 lab=in}
C {opin.sym} 140 -120 0 0 {name=p2 lab=out}
C {iopin.sym} 240 -120 0 0 {name=p3 lab=vdd_drv}
C {iopin.sym} 340 -120 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=M2 l=0.13u w=150u ng=38 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 30 0 1 {name=l1 lab=mid}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 120 -30 0 1 {name=l3 lab=vdd_drv}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vdd_drv}
T {1.5 times M1: a slow pull-up on mid lengthens
the gate-high pulse toward 50 % duty} 190 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 160 0 0 {name=M1 l=0.13u w=100u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 130 0 1 {name=l5 lab=mid}
C {lab_pin.sym} 80 160 0 0 {name=l6 lab=in}
C {lab_pin.sym} 120 190 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 120 160 0 1 {name=l8 lab=vss}
T {first stage, 0.45 of the last one in width,
keeps mid edges near those of the gate} 190 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 480 0 0 {name=M4 l=0.13u w=400u ng=100 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 510 0 1 {name=l11 lab=out}
C {lab_pin.sym} 80 480 0 0 {name=l12 lab=mid}
C {lab_pin.sym} 120 450 0 1 {name=l13 lab=vdd_drv}
C {lab_pin.sym} 120 480 0 1 {name=l14 lab=vdd_drv}
T {2.5 times M3 for equal edges,
32 ps rise into pa_switch at tt} 190 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 640 0 0 {name=M3 l=0.13u w=160u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 610 0 1 {name=l15 lab=out}
C {lab_pin.sym} 80 640 0 0 {name=l16 lab=mid}
C {lab_pin.sym} 120 670 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 120 640 0 1 {name=l18 lab=vss}
T {last stage, taper 1 into the switch gate:
31 ps fall into pa_switch at tt} 190 620 0 0 0.2 0.2 {}
