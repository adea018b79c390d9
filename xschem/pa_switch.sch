v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
 pa_switch.sch   cascode switch of the class-E stage
------------------------------------------------------------} 0 -220 0 0 0.3 0.3 {}
T {Sizes from the transistor search (make search): 600 um of sg13_lv under
1116 um of sg13_hv, with the drive chain and network, the best worst-corner
drain efficiency that still gives 10.3 dBm at tt and 8.3 dBm at ss_hot. Every device is its own instance, so that each draws
its own mismatch.} 0 -120 0 0 0.2 0.2 {}
C {ipin.sym} 40 20 0 0 {name=p1 lab=gate}
C {ipin.sym} 40 60 0 0 {name=p2 lab=cas}
C {iopin.sym} 140 20 0 0 {name=p3 lab=drain}
C {iopin.sym} 140 60 0 0 {name=p4 lab=vss}
C {iopin.sym} 140 100 0 0 {name=p5 lab=mid}
T {Each instance below is one finger of pa_core as drawn, with the diffusions
and pre_layout=0 that the extraction gives it. The kit's formula for ng=1
shares neither diffusion, and its pre-layout overlap estimate would count
the strap loads twice.} 300 0 0 0 0.2 0.2 {}
T {sg13_hv 1116 um: 252 fingers of 4.43 um, as drawn (14 x 18).
The kit adds rgo = 35 ohm of gate resistance per instance, so
one instance per finger gives the drawn 0.22 ohm in all, where
14 instances of 18 fingers gave 2.58 ohm.
MH[251:224] are the outer fingers, whose drains are not shared.} 300 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=MH[223:0] l=0.45u w=4.43u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps pre_layout=@pre_layout"
ad=0.8417p as=0.8417p pd=4.81u ps=4.81u pre_layout=0}
C {lab_pin.sym} 320 270 0 1 {name=lh0d lab=drain}
C {lab_pin.sym} 280 300 0 0 {name=lh0g lab=cas}
C {lab_pin.sym} 320 330 0 1 {name=lh0s lab=mid}
C {lab_pin.sym} 320 300 0 1 {name=lh0b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=MH[251:224] l=0.45u w=4.43u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps pre_layout=@pre_layout"
ad=1.5062p as=0.8417p pd=9.54u ps=4.81u pre_layout=0}
C {lab_pin.sym} 620 270 0 1 {name=lh1d lab=drain}
C {lab_pin.sym} 580 300 0 0 {name=lh1g lab=cas}
C {lab_pin.sym} 620 330 0 1 {name=lh1s lab=mid}
C {lab_pin.sym} 620 300 0 1 {name=lh1b lab=vss}
T {sg13_lv 600 um: 120 fingers of 5 um, as drawn (4 x 30).
The kit adds its outer fringe capacitance, 1 fF on each side,
once per instance, so the fingers are repeated as drawn.
ML[119:112] are the outer fingers, on the mid node.
On-state R at 50 mA, tt: 1.08 ohm here and 1.81 ohm in the
sg13_hv device. A wider sg13_hv would lower its share but adds
charge below the cascode's knee, which the channel dissipates;
the search found this split best.} 300 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 640 0 0 {name=ML[111:0] l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps pre_layout=@pre_layout"
ad=0.95p as=0.95p pd=5.38u ps=5.38u pre_layout=0}
C {lab_pin.sym} 320 610 0 1 {name=ll0d lab=mid}
C {lab_pin.sym} 280 640 0 0 {name=ll0g lab=gate}
C {lab_pin.sym} 320 670 0 1 {name=ll0s lab=vss}
C {lab_pin.sym} 320 640 0 1 {name=ll0b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 640 0 0 {name=ML[119:112] l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps pre_layout=@pre_layout"
ad=1.7p as=0.95p pd=10.68u ps=5.38u pre_layout=0}
C {lab_pin.sym} 620 610 0 1 {name=ll1d lab=mid}
C {lab_pin.sym} 580 640 0 0 {name=ll1g lab=gate}
C {lab_pin.sym} 620 670 0 1 {name=ll1s lab=vss}
C {lab_pin.sym} 620 640 0 1 {name=ll1b lab=vss}
T {Strap loads of the drawn core, from its extraction
(signoff extract signoff/pa_core.toml pa_core). They carry
lvs_ignore, so the LVS netlist (build/lvs) leaves them out.
They must follow the layout when it is redrawn.} 300 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 900 0 0 {name=CW1 model=cparasitic C=308.5f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 300 870 0 1 {name=lw1a lab=gate}
C {lab_pin.sym} 300 930 0 1 {name=lw1b lab=vss}
T {gate ring to vss and vdd_drv (111 fF)} 320 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 900 0 0 {name=CW2 model=cparasitic C=30.2f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 600 870 0 1 {name=lw2a lab=gate}
C {lab_pin.sym} 600 930 0 1 {name=lw2b lab=mid}
T {gate ring to mid strap} 620 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 900 0 0 {name=CW3 model=cparasitic C=213.0f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 900 870 0 1 {name=lw3a lab=mid}
C {lab_pin.sym} 900 930 0 1 {name=lw3b lab=vss}
T {mid strap} 920 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 900 0 0 {name=CW4 model=cparasitic C=163.1f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1200 870 0 1 {name=lw4a lab=drain}
C {lab_pin.sym} 1200 930 0 1 {name=lw4b lab=mid}
T {drain bands to mid strap} 1220 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1060 0 0 {name=CW5 model=cparasitic C=93.7f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 300 1030 0 1 {name=lw5a lab=drain}
C {lab_pin.sym} 300 1090 0 1 {name=lw5b lab=vss}
T {drain strap} 320 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1060 0 0 {name=CW6 model=cparasitic C=93.5f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 600 1030 0 1 {name=lw6a lab=drain}
C {lab_pin.sym} 600 1090 0 1 {name=lw6b lab=cas}
T {drain bands to cascode gate band} 620 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1060 0 0 {name=CW7 model=cparasitic C=142.2f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 900 1030 0 1 {name=lw7a lab=cas}
C {lab_pin.sym} 900 1090 0 1 {name=lw7b lab=mid}
T {cascode gate band to mid strap} 920 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1060 0 0 {name=CW8 model=cparasitic C=409.0f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1200 1030 0 1 {name=lw8a lab=cas}
C {lab_pin.sym} 1200 1090 0 1 {name=lw8b lab=vss}
T {cascode gate band} 1220 1100 0 0 0.2 0.2 {}
