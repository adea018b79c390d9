v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
 pa_predriver.sch   gated predriver, soft start, duty correction
------------------------------------------------------------} 0 -260 0 0 0.3 0.3 {}
T {Widths are half of the first cut's, which drew 2.1 mW more at tt
for the same switch-gate edges. Ramp and duty figures are from
transients of the whole IP on the schematic core.} 0 -200 0 0 0.2 0.2 {}
C {ipin.sym} 40 -120 0 0 {name=p1 lab=in}
C {opin.sym} 140 -120 0 0 {name=p2 lab=out}
C {ipin.sym} 240 -120 0 0 {name=p3 lab=en}
C {ipin.sym} 340 -120 0 0 {name=p4 lab=pd}
C {iopin.sym} 440 -120 0 0 {name=p5 lab=vdd_drv}
C {iopin.sym} 540 -120 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=M3 l=0.13u w=36u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 30 0 1 {name=l1 lab=nand}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 120 -30 0 1 {name=l3 lab=vdd_drv}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vdd_drv}
T {three times M1: NAND trip 62 mV over the buffer
rest at tt (26 mV at ss, -20 C), so that out
rests low with en high and no carrier} 190 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 160 0 0 {name=M4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 190 0 1 {name=l5 lab=nand}
C {lab_pin.sym} 80 160 0 0 {name=l6 lab=en_slow}
C {lab_pin.sym} 120 130 0 1 {name=l7 lab=vdd_drv}
C {lab_pin.sym} 120 160 0 1 {name=l8 lab=vdd_drv}
T {holds the NAND high while en_slow is low; long and weak,
so that M13 starts the ramp at about 0.43 vdd_drv} 190 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 320 0 0 {name=M1 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 350 0 1 {name=l9 lab=stack}
C {lab_pin.sym} 80 320 0 0 {name=l10 lab=in}
C {lab_pin.sym} 120 290 0 1 {name=l11 lab=nand}
C {lab_pin.sym} 120 320 0 1 {name=l12 lab=vss}
T {signal device; the NOR input is held to 30 um,
so that the stack still pulls nand down quickly} 190 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 480 0 0 {name=M2 l=0.13u w=36u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 510 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 80 480 0 0 {name=l14 lab=en_full}
C {lab_pin.sym} 120 450 0 1 {name=l15 lab=stack}
C {lab_pin.sym} 120 480 0 1 {name=l16 lab=vss}
T {full-strength en device, three times M1, switched in by
en_full at the end of the ramp, so the stack is nearly as
strong as M1 alone} 190 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 640 0 0 {name=M7 l=0.13u w=72u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 670 0 1 {name=l17 lab=pullup}
C {lab_pin.sym} 80 640 0 0 {name=l18 lab=pd_slow}
C {lab_pin.sym} 120 610 0 1 {name=l19 lab=vdd_drv}
C {lab_pin.sym} 120 640 0 1 {name=l20 lab=vdd_drv}
T {pd device three times M6; its gate is static,
so its width costs no drive} 190 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 800 0 0 {name=M6 l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 830 0 1 {name=l21 lab=nor}
C {lab_pin.sym} 80 800 0 0 {name=l22 lab=nand}
C {lab_pin.sym} 120 770 0 1 {name=l23 lab=pullup}
C {lab_pin.sym} 120 800 0 1 {name=l24 lab=vdd_drv}
T {NOR pull-up, four times M5 for even NOR
edges through the M7 stack} 190 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 960 0 0 {name=M5 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1280 0 0 {name=M9 l=0.13u w=22u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1310 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 80 1280 0 0 {name=l34 lab=nor}
C {lab_pin.sym} 120 1250 0 1 {name=l35 lab=skew}
C {lab_pin.sym} 120 1280 0 1 {name=l36 lab=vss}
T {duty correction: the NOR's high pulse is short of half
a period, since the NAND trip sits above the buffer rest.
Weak M10 slows the rise of skew against its fall, which
stretches the pulse back to 49.5 to 51.5 % at the switch gate} 190 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1440 0 0 {name=M10 l=0.13u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1470 0 1 {name=l37 lab=skew}
C {lab_pin.sym} 80 1440 0 0 {name=l38 lab=nor}
C {lab_pin.sym} 120 1410 0 1 {name=l39 lab=vdd_drv}
C {lab_pin.sym} 120 1440 0 1 {name=l40 lab=vdd_drv}
T {weak pull-up of the correcting stage, 1.8 times M9;
at 32 um the duty rose to 52 to 53 % and the cascode
gate swing to 50.1 mV at ff_cold} 190 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1600 0 0 {name=M11 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1630 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 80 1600 0 0 {name=l42 lab=skew}
C {lab_pin.sym} 120 1570 0 1 {name=l43 lab=out}
C {lab_pin.sym} 120 1600 0 1 {name=l44 lab=vss}
T {restores the edges and drives the final
driver input (420 um)} 190 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1760 0 0 {name=M12 l=0.13u w=76u ng=19 m=1 model=sg13_lv_pmos spiceprefix=X}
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
T {pd_slow rises at once through M24 and falls through 25 kohm
and about 0.35 pF (0.2 pF of cap_cmim and the M7 gate), about
9 ns. On a release with en high the buffer input starts from
0 V, so its output sits high for about 2 ns and the first
switch gate pulse would last that long; the drain then rang
to 6.8 V at tt. Held until the buffer has settled, the stage
starts with short pulses. On assertion the buffer stops at
once and holds the gate low, and M24 lifts pd_slow.} 640 2520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2720 0 0 {name=M13 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2750 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 80 2720 0 0 {name=l62 lab=en_slow}
C {lab_pin.sym} 120 2690 0 1 {name=l63 lab=stack}
C {lab_pin.sym} 120 2720 0 1 {name=l64 lab=vss}
T {weak gating path beside M2: as en_slow rises from 0.43 to
0.67 vdd_drv the NAND's fall comes earlier, so the switch-gate
pulses widen from about 25 % to 49 % of a period} 190 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 2880 0 0 {name=R2 w=0.5e-6 l=82e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 2850 0 0 {name=l65 lab=en}
C {lab_pin.sym} 400 2910 0 0 {name=l66 lab=en_slow}
C {sg13g2_pr/cap_cmim.sym} 560 2880 0 0 {name=C6 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 2850 0 1 {name=l67 lab=en_slow}
C {lab_pin.sym} 560 2910 0 1 {name=l68 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 2880 0 0 {name=C7 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 2850 0 1 {name=l69 lab=en}
C {lab_pin.sym} 720 2910 0 1 {name=l70 lab=en_slow}
T {en_slow: about 43 kohm into 0.14 pF. C7 lifts en_slow at once to
about 0.3 vdd_drv, just short of the ramp, so that the slow corner
reaches full duty within 20 carrier periods while the fast corner
still ramps over about 10} 800 2860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 3040 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 3070 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 80 3040 0 0 {name=l72 lab=pd_slow}
C {lab_pin.sym} 120 3010 0 1 {name=l73 lab=en_slow}
C {lab_pin.sym} 120 3040 0 1 {name=l74 lab=vss}
T {holds en_slow low in power-down, so that a pd release with en
high runs the same ramp once pd_slow has fallen; it draws about
30 uA from en while pd and en are both high} 190 3020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3040 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3070 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 380 3040 0 0 {name=l92 lab=en_b}
C {lab_pin.sym} 420 3010 0 1 {name=l93 lab=en_slow}
C {lab_pin.sym} 420 3040 0 1 {name=l94 lab=vss}
T {empties en_slow within about 0.5 ns of en falling, so that the
next packet starts from the bottom of the ramp after any gap; C7
alone would lift a half-empty en_slow past the ramp} 490 3020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3200 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 3230 0 1 {name=l95 lab=en_b}
C {lab_pin.sym} 380 3200 0 0 {name=l96 lab=en}
C {lab_pin.sym} 420 3170 0 1 {name=l97 lab=vdd_drv}
C {lab_pin.sym} 420 3200 0 1 {name=l98 lab=vdd_drv}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3360 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3390 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 380 3360 0 0 {name=l100 lab=en}
C {lab_pin.sym} 420 3330 0 1 {name=l101 lab=en_b}
C {lab_pin.sym} 420 3360 0 1 {name=l102 lab=vss}
T {en inverted for M19} 490 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3200 0 0 {name=M14 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 3230 0 1 {name=l75 lab=en_fullb}
C {lab_pin.sym} 80 3200 0 0 {name=l76 lab=en_slow}
C {lab_pin.sym} 120 3170 0 1 {name=l77 lab=vdd_drv}
C {lab_pin.sym} 120 3200 0 1 {name=l78 lab=vdd_drv}
T {regenerates en_slow; strong against M15, so that it trips at
about 0.67 vdd_drv, above the ramp (0.63 at ss, -20 C)} 190 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 3360 0 0 {name=M15 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 3390 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 80 3360 0 0 {name=l80 lab=en_slow}
C {lab_pin.sym} 120 3330 0 1 {name=l81 lab=en_fullb}
C {lab_pin.sym} 120 3360 0 1 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3520 0 0 {name=M16 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 3550 0 1 {name=l83 lab=en_full}
C {lab_pin.sym} 80 3520 0 0 {name=l84 lab=en_fullb}
C {lab_pin.sym} 120 3490 0 1 {name=l85 lab=vdd_drv}
C {lab_pin.sym} 120 3520 0 1 {name=l86 lab=vdd_drv}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 3680 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 3710 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 80 3680 0 0 {name=l88 lab=en_fullb}
C {lab_pin.sym} 120 3650 0 1 {name=l89 lab=en_full}
C {lab_pin.sym} 120 3680 0 1 {name=l90 lab=vss}
T {drives the gate of M2} 190 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2560 0 0 {name=M24 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2590 0 1 {name=l103 lab=pd_slow}
C {lab_pin.sym} 1080 2560 0 0 {name=l104 lab=pd_b}
C {lab_pin.sym} 1120 2530 0 1 {name=l105 lab=vdd_drv}
C {lab_pin.sym} 1120 2560 0 1 {name=l106 lab=vdd_drv}
T {lifts pd_slow within about 0.2 ns of pd rising, so that a pd
pulse of any length empties en_slow and holds the NOR for the
whole RC after pd falls, and the stage restarts through the ramp} 1190 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2720 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2750 0 1 {name=l107 lab=pd_b}
C {lab_pin.sym} 1080 2720 0 0 {name=l108 lab=pd}
C {lab_pin.sym} 1120 2690 0 1 {name=l109 lab=vdd_drv}
C {lab_pin.sym} 1120 2720 0 1 {name=l110 lab=vdd_drv}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2880 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2910 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1080 2880 0 0 {name=l112 lab=pd}
C {lab_pin.sym} 1120 2850 0 1 {name=l113 lab=pd_b}
C {lab_pin.sym} 1120 2880 0 1 {name=l114 lab=vss}
T {pd inverted for M24} 1190 2860 0 0 0.2 0.2 {}
