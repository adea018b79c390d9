v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
 pa_cascode_bias.sch   cascode gate divider and decoupling
------------------------------------------------------------} 0 -200 0 0 0.3 0.3 {}
T {Five equal rppd units, one above the tap and four below:
cas = 0.8 vdd25 = 2.0 V, about 150 uA at 2.5 V,
Thevenin 0.8 x 3.33 kohm = 2.7 kohm. The ratio puts the
off-state mid node near 1.27 V at typical.
No power-down footer: a divider switched off would leave
cas at vdd25 and overstress sg13_lv after release.} 0 -110 0 0 0.2 0.2 {}
T {Eight 5 pF cap_cmim units, 40 pF, about fifteen times the
sg13_hv gate capacitance (2.7 pF when on), so the charge that the
hv channel moves each cycle swings cas by only about 0.1 V.
2.7 kohm x 40 pF = 110 ns, so cas settles well within 1 us.} 520 -110 0 0 0.2 0.2 {}
C {iopin.sym} 40 20 0 0 {name=p1 lab=vdd25}
C {opin.sym} 140 20 0 0 {name=p2 lab=cas}
C {iopin.sym} 240 20 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} 100 150 0 0 {name=R1 w=2e-6 l=25.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 120 0 0 {name=l1 lab=vdd25}
C {lab_pin.sym} 100 180 0 0 {name=l2 lab=cas}
C {sg13g2_pr/rppd.sym} 100 250 0 0 {name=R2 w=2e-6 l=25.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 220 0 0 {name=l3 lab=cas}
C {lab_pin.sym} 100 280 0 0 {name=l4 lab=div1}
C {sg13g2_pr/rppd.sym} 100 350 0 0 {name=R3 w=2e-6 l=25.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 320 0 0 {name=l5 lab=div1}
C {lab_pin.sym} 100 380 0 0 {name=l6 lab=div2}
C {sg13g2_pr/rppd.sym} 100 450 0 0 {name=R4 w=2e-6 l=25.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 420 0 0 {name=l7 lab=div2}
C {lab_pin.sym} 100 480 0 0 {name=l8 lab=div3}
C {sg13g2_pr/rppd.sym} 100 550 0 0 {name=R5 w=2e-6 l=25.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 520 0 0 {name=l9 lab=div3}
C {lab_pin.sym} 100 580 0 0 {name=l10 lab=vss}
T {unit 3.33 kohm: w 2 um, l 25.4 um of 260 ohm/sq} 130 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 200 0 0 {name=C1 model=cap_cmim w=57.68e-6 l=57.68e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 170 0 1 {name=l11 lab=cas}
C {lab_pin.sym} 560 230 0 1 {name=l12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 680 200 0 0 {name=C2 model=cap_cmim w=57.68e-6 l=57.68e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 680 170 0 1 {name=l13 lab=cas}
C {lab_pin.sym} 680 230 0 1 {name=l14 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=C3 model=cap_cmim w=57.68e-6 l=57.68e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l15 lab=cas}
C {lab_pin.sym} 800 230 0 1 {name=l16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 920 200 0 0 {name=C4 model=cap_cmim w=57.68e-6 l=57.68e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l17 lab=cas}
C {lab_pin.sym} 920 230 0 1 {name=l18 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 200 0 0 {name=C5 model=cap_cmim w=57.68e-6 l=57.68e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 170 0 1 {name=l19 lab=cas}
C {lab_pin.sym} 1040 230 0 1 {name=l20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1160 200 0 0 {name=C6 model=cap_cmim w=57.68e-6 l=57.68e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1160 170 0 1 {name=l21 lab=cas}
C {lab_pin.sym} 1160 230 0 1 {name=l22 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1280 200 0 0 {name=C7 model=cap_cmim w=57.68e-6 l=57.68e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 170 0 1 {name=l23 lab=cas}
C {lab_pin.sym} 1280 230 0 1 {name=l24 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 200 0 0 {name=C8 model=cap_cmim w=57.68e-6 l=57.68e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 170 0 1 {name=l25 lab=cas}
C {lab_pin.sym} 1400 230 0 1 {name=l26 lab=vss}
T {unit 5.0 pF: 57.68 um square at 1.5 fF/um2 plus 40 aF/um perimeter} 560 250 0 0 0.2 0.2 {}
