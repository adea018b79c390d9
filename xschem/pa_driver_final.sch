v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
 pa_driver_final.sch   last two inverters into the switch gate
------------------------------------------------------------} 0 -260 0 0 0.3 0.3 {}
T {Sized at 0.6 of the stages that reach 28 ps at ss_hot, to keep the
total DC power at tt under 60 mW: 45 ps rise and 40 ps fall at
ss_hot, 16.7 mW from vdd_drv at tt (pa bench, schematic).} 0 -200 0 0 0.2 0.2 {}
C {ipin.sym} 40 -120 0 0 {name=p1 lab=in}
C {opin.sym} 140 -120 0 0 {name=p2 lab=out}
C {iopin.sym} 240 -120 0 0 {name=p3 lab=vdd_drv}
C {iopin.sym} 340 -120 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=M2 l=0.13u w=275u ng=55 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 30 0 1 {name=l1 lab=mid}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 120 -30 0 1 {name=l3 lab=vdd_drv}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vdd_drv}
T {1.9 times M1, so mid rises about as fast
as it falls} 190 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 160 0 0 {name=M1 l=0.13u w=145u ng=29 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 190 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 80 160 0 0 {name=l6 lab=in}
C {lab_pin.sym} 120 130 0 1 {name=l7 lab=mid}
C {lab_pin.sym} 120 160 0 1 {name=l8 lab=vss}
T {strong first-stage pull-down, so the rise of
the switch gate, the harder edge, starts from
a sharp input} 190 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 480 0 0 {name=M4 l=0.13u w=400u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 510 0 1 {name=l11 lab=out}
C {lab_pin.sym} 80 480 0 0 {name=l12 lab=mid}
C {lab_pin.sym} 120 450 0 1 {name=l13 lab=vdd_drv}
C {lab_pin.sym} 120 480 0 1 {name=l14 lab=vdd_drv}
T {2.6 times M3 for equal edges} 190 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 640 0 0 {name=M3 l=0.13u w=155u ng=31 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 670 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 80 640 0 0 {name=l16 lab=mid}
C {lab_pin.sym} 120 610 0 1 {name=l17 lab=out}
C {lab_pin.sym} 120 640 0 1 {name=l18 lab=vss}
T {last stage, 555 um against 600 um of switch gate;
920 um gave 28 ps edges at ss_hot for 23 mW at tt} 190 620 0 0 0.2 0.2 {}
