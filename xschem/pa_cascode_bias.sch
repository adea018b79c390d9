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
cas = 0.8 vdd25 = 2.0 V, about 300 uA at 2.5 V,
Thevenin 0.8 x 1.67 kohm = 1.33 kohm. The ratio puts the
off-state mid node near 1.3 V at typical.
No power-down footer: a divider switched off would leave
cas at vdd25 and overstress sg13_lv after release.} 0 -110 0 0 0.2 0.2 {}
T {Twenty 5 pF cap_cmim units, 100 pF, for a cas swing of at most
50 mV peak to peak while switching: 40 pF gave 110 mV and 80 pF
56 mV at ff_cold. 1.33 kohm x 100 pF = 133 ns, so cas settles
well within 1 us.} 520 -110 0 0 0.2 0.2 {}
C {iopin.sym} 40 20 0 0 {name=p1 lab=vdd25}
C {opin.sym} 140 20 0 0 {name=p2 lab=cas}
C {iopin.sym} 240 20 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} 100 150 0 0 {name=R1 w=4e-6 l=25.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 120 0 0 {name=l1 lab=vdd25}
C {lab_pin.sym} 100 180 0 0 {name=l2 lab=cas}
C {sg13g2_pr/rppd.sym} 100 250 0 0 {name=R2 w=4e-6 l=25.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 220 0 0 {name=l3 lab=cas}
C {lab_pin.sym} 100 280 0 0 {name=l4 lab=div1}
C {sg13g2_pr/rppd.sym} 100 350 0 0 {name=R3 w=4e-6 l=25.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 320 0 0 {name=l5 lab=div1}
C {lab_pin.sym} 100 380 0 0 {name=l6 lab=div2}
C {sg13g2_pr/rppd.sym} 100 450 0 0 {name=R4 w=4e-6 l=25.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 420 0 0 {name=l7 lab=div2}
C {lab_pin.sym} 100 480 0 0 {name=l8 lab=div3}
C {sg13g2_pr/rppd.sym} 100 550 0 0 {name=R5 w=4e-6 l=25.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 520 0 0 {name=l9 lab=div3}
C {lab_pin.sym} 100 580 0 0 {name=l10 lab=vss}
T {unit 1.67 kohm: w 4 um, l 25.4 um of 260 ohm/sq} 130 140 0 0 0.2 0.2 {}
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
C {sg13g2_pr/cap_cmim.sym} 560 320 0 0 {name=C10 model=cap_cmim w=57.68e-6 l=57.68e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 290 0 1 {name=l118 lab=cas}
C {lab_pin.sym} 560 350 0 1 {name=l119 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 680 320 0 0 {name=C11 model=cap_cmim w=57.68e-6 l=57.68e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 680 290 0 1 {name=l120 lab=cas}
C {lab_pin.sym} 680 350 0 1 {name=l121 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 320 0 0 {name=C12 model=cap_cmim w=57.68e-6 l=57.68e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 290 0 1 {name=l122 lab=cas}
C {lab_pin.sym} 800 350 0 1 {name=l123 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 920 320 0 0 {name=C13 model=cap_cmim w=57.68e-6 l=57.68e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 920 290 0 1 {name=l124 lab=cas}
C {lab_pin.sym} 920 350 0 1 {name=l125 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 320 0 0 {name=C14 model=cap_cmim w=57.68e-6 l=57.68e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 290 0 1 {name=l126 lab=cas}
C {lab_pin.sym} 1040 350 0 1 {name=l127 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1160 320 0 0 {name=C15 model=cap_cmim w=57.68e-6 l=57.68e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1160 290 0 1 {name=l128 lab=cas}
C {lab_pin.sym} 1160 350 0 1 {name=l129 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1280 320 0 0 {name=C16 model=cap_cmim w=57.68e-6 l=57.68e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 290 0 1 {name=l130 lab=cas}
C {lab_pin.sym} 1280 350 0 1 {name=l131 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 320 0 0 {name=C17 model=cap_cmim w=57.68e-6 l=57.68e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 290 0 1 {name=l132 lab=cas}
C {lab_pin.sym} 1400 350 0 1 {name=l133 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 560 420 0 0 {name=C18 model=cap_cmim w=57.68e-6 l=57.68e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 390 0 1 {name=l134 lab=cas}
C {lab_pin.sym} 560 450 0 1 {name=l135 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 680 420 0 0 {name=C19 model=cap_cmim w=57.68e-6 l=57.68e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 680 390 0 1 {name=l136 lab=cas}
C {lab_pin.sym} 680 450 0 1 {name=l137 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 420 0 0 {name=C20 model=cap_cmim w=57.68e-6 l=57.68e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 390 0 1 {name=l138 lab=cas}
C {lab_pin.sym} 800 450 0 1 {name=l139 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 920 420 0 0 {name=C21 model=cap_cmim w=57.68e-6 l=57.68e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 920 390 0 1 {name=l140 lab=cas}
C {lab_pin.sym} 920 450 0 1 {name=l141 lab=vss}
T {unit 5.0 pF: 57.68 um square at 1.5 fF/um2 plus 40 aF/um perimeter} 560 250 0 0 0.2 0.2 {}
