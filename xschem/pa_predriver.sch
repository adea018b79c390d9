v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
 pa_predriver.sch   gated predriver with duty correction
------------------------------------------------------------} 0 -260 0 0 0.3 0.3 {}
T {Edge times at ss_hot (1.08 V, 85 C) from the pa bench and
hand runs of the drive chain, all on the schematic.} 0 -200 0 0 0.2 0.2 {}
C {ipin.sym} 40 -120 0 0 {name=p1 lab=in}
C {opin.sym} 140 -120 0 0 {name=p2 lab=out}
C {ipin.sym} 240 -120 0 0 {name=p3 lab=en}
C {ipin.sym} 340 -120 0 0 {name=p4 lab=pd}
C {iopin.sym} 440 -120 0 0 {name=p5 lab=vdd_drv}
C {iopin.sym} 540 -120 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=M3 l=0.13u w=72u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 30 0 1 {name=l1 lab=nand}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 120 -30 0 1 {name=l3 lab=vdd_drv}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vdd_drv}
T {three times M1: NAND trip 62 mV over the buffer
rest at tt (26 mV at ss, -20 C), so that out
rests low with en high and no carrier} 190 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 160 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 190 0 1 {name=l5 lab=nand}
C {lab_pin.sym} 80 160 0 0 {name=l6 lab=en}
C {lab_pin.sym} 120 130 0 1 {name=l7 lab=vdd_drv}
C {lab_pin.sym} 120 160 0 1 {name=l8 lab=vdd_drv}
T {holds the NAND high while en is low, static only} 190 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 320 0 0 {name=M1 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 350 0 1 {name=l9 lab=stack}
C {lab_pin.sym} 80 320 0 0 {name=l10 lab=in}
C {lab_pin.sym} 120 290 0 1 {name=l11 lab=nand}
C {lab_pin.sym} 120 320 0 1 {name=l12 lab=vss}
T {signal device; the NOR input is held to 60 um,
so the stack still pulls nand down in 61 ps} 190 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 480 0 0 {name=M2 l=0.13u w=72u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 510 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 80 480 0 0 {name=l14 lab=en}
C {lab_pin.sym} 120 450 0 1 {name=l15 lab=stack}
C {lab_pin.sym} 120 480 0 1 {name=l16 lab=vss}
T {en device three times M1, so the stack
is nearly as strong as M1 alone} 190 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 640 0 0 {name=M7 l=0.13u w=144u ng=36 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 670 0 1 {name=l17 lab=pullup}
C {lab_pin.sym} 80 640 0 0 {name=l18 lab=pd_slow}
C {lab_pin.sym} 120 610 0 1 {name=l19 lab=vdd_drv}
C {lab_pin.sym} 120 640 0 1 {name=l20 lab=vdd_drv}
T {pd device three times M6; its gate is static,
so its width costs no drive} 190 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 800 0 0 {name=M6 l=0.13u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 830 0 1 {name=l21 lab=nor}
C {lab_pin.sym} 80 800 0 0 {name=l22 lab=nand}
C {lab_pin.sym} 120 770 0 1 {name=l23 lab=pullup}
C {lab_pin.sym} 120 800 0 1 {name=l24 lab=vdd_drv}
T {NOR pull-up, four times M5 for even NOR
edges (67 ps) through the M7 stack} 190 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 960 0 0 {name=M5 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 990 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 80 960 0 0 {name=l26 lab=nand}
C {lab_pin.sym} 120 930 0 1 {name=l27 lab=nor}
C {lab_pin.sym} 120 960 0 1 {name=l28 lab=vss}
T {NOR pull-down} 190 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1120 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1150 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 80 1120 0 0 {name=l30 lab=pd_slow}
C {lab_pin.sym} 120 1090 0 1 {name=l31 lab=nor}
C {lab_pin.sym} 120 1120 0 1 {name=l32 lab=vss}
T {holds nor low in power-down, static only} 190 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1280 0 0 {name=M9 l=0.13u w=44u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1310 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 80 1280 0 0 {name=l34 lab=nor}
C {lab_pin.sym} 120 1250 0 1 {name=l35 lab=skew}
C {lab_pin.sym} 120 1280 0 1 {name=l36 lab=vss}
T {duty correction: the NOR's high pulse is 40 % of a
period (43 % at tt), since the NAND trip sits above
the buffer rest. Weak M10 slows the rise of skew
(129 ps against a 71 ps fall), which stretches the
pulse back to 51 % at the switch gate} 190 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1440 0 0 {name=M10 l=0.13u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1470 0 1 {name=l37 lab=skew}
C {lab_pin.sym} 80 1440 0 0 {name=l38 lab=nor}
C {lab_pin.sym} 120 1410 0 1 {name=l39 lab=vdd_drv}
C {lab_pin.sym} 120 1440 0 1 {name=l40 lab=vdd_drv}
T {weak pull-up of the correcting stage, 1.5 times M9} 190 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1600 0 0 {name=M11 l=0.13u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1630 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 80 1600 0 0 {name=l42 lab=skew}
C {lab_pin.sym} 120 1570 0 1 {name=l43 lab=out}
C {lab_pin.sym} 120 1600 0 1 {name=l44 lab=vss}
T {restores the edges and drives the final
driver input (420 um)} 190 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1760 0 0 {name=M12 l=0.13u w=152u ng=38 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1790 0 1 {name=l45 lab=out}
C {lab_pin.sym} 80 1760 0 0 {name=l46 lab=skew}
C {lab_pin.sym} 120 1730 0 1 {name=l47 lab=vdd_drv}
C {lab_pin.sym} 120 1760 0 1 {name=l48 lab=vdd_drv}
T {2.3 times M11 for equal edges} 190 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 1920 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 100 1890 0 1 {name=l49 lab=out}
C {lab_pin.sym} 100 1950 0 1 {name=l50 lab=vss}
T {wire load to the final driver in the core} 190 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 2080 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 100 2050 0 1 {name=l51 lab=nand}
C {lab_pin.sym} 100 2110 0 1 {name=l52 lab=vss}
T {wire load between the NAND and the NOR} 190 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 2240 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 100 2210 0 1 {name=l53 lab=nor}
C {lab_pin.sym} 100 2270 0 1 {name=l54 lab=vss}
T {wire load between the NOR and the correcting stage} 190 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 2400 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 100 2370 0 1 {name=l55 lab=skew}
C {lab_pin.sym} 100 2430 0 1 {name=l56 lab=vss}
T {wire load between the correcting stage and M11, M12} 190 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 2560 0 0 {name=R1 w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 2530 0 0 {name=l57 lab=pd}
C {lab_pin.sym} 400 2590 0 0 {name=l58 lab=pd_slow}
C {sg13g2_pr/cap_cmim.sym} 560 2560 0 0 {name=C5 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 2530 0 1 {name=l59 lab=pd_slow}
C {lab_pin.sym} 560 2590 0 1 {name=l60 lab=vss}
T {pd reaches M7 and M8 through 25 kohm and about 0.35 pF
(0.2 pF of cap_cmim and the M7 gate), about 9 ns. On a
release with en high the buffer input starts from 0 V, so
its output sits high for about 2 ns and the first switch
gate pulse would last that long; the drain then rang to
6.8 V at tt. Held until the buffer has settled, the stage
starts with short pulses. On assertion the buffer stops
at once and holds the gate low by itself.} 640 2520 0 0 0.2 0.2 {}
