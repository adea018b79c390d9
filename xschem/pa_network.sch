v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
 pa_network.sch   class-E feed, series branch, match and trap
------------------------------------------------------------} 0 -300 0 0 0.3 0.3 {}
T {Every inductor is an ideal L with its series loss 2 pi f0 L / Q (Q = 10, f0 = 2.44 GHz),
frequency independent, so L1 also drops it at DC. Values from the transistor search (make search), R_L = 43 ohm.} 0 -190 0 0 0.2 0.2 {}
C {iopin.sym} 40 -100 0 0 {name=p1 lab=drain}
C {iopin.sym} 140 -100 0 0 {name=p2 lab=vdd_pa}
C {opin.sym} 240 -100 0 0 {name=p3 lab=rf_out}
C {iopin.sym} 340 -100 0 0 {name=p4 lab=vss}
C {ind.sym} 100 100 0 0 {name=L1 value=\{l_feed\} m=1}
C {lab_pin.sym} 100 70 0 1 {name=l1 lab=vdd_pa}
C {lab_pin.sym} 100 130 0 1 {name=l2 lab=feed}
C {res.sym} 100 200 0 0 {name=RL1 value=\{omega_design*l_feed/q_inductor\} m=1}
C {lab_pin.sym} 100 170 0 1 {name=l3 lab=feed}
C {lab_pin.sym} 100 230 0 1 {name=l4 lab=drain}
T {L1 2.525 nH finite DC feed,
loss 3.87 ohm, also at DC} 20 340 0 0 0.2 0.2 {}
T {No drain shunt: the switch and
its drawn drain strap (about
370 fF of wiring) are all the
drain capacitance that the
search's point needs} 200 200 0 0 0.2 0.2 {}
C {ind.sym} 460 100 0 0 {name=L2 value=\{l_series\} m=1}
C {lab_pin.sym} 460 70 0 1 {name=l7 lab=drain}
C {lab_pin.sym} 460 130 0 1 {name=l8 lab=series1}
C {res.sym} 460 200 0 0 {name=RL2 value=\{omega_design*l_series/q_inductor\} m=1}
C {lab_pin.sym} 460 170 0 1 {name=l9 lab=series1}
C {lab_pin.sym} 460 230 0 1 {name=l10 lab=series2}
C {sg13g2_pr/cap_cmim.sym} 460 350 0 0 {name=C2 model=cap_cmim w=14.92e-6 l=14.92e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 320 0 1 {name=l11 lab=series2}
C {lab_pin.sym} 460 380 0 1 {name=l12 lab=rf_out}
T {L2 = 5 R_L / w0 = 14.02 nH,
loss R_L / 2 = 21.5 ohm.
C2 336 fF, 14.92 um square, also
takes the match's 17.4 ohm series
arm and leaves X = +4 ohm at f0} 400 400 0 0 0.2 0.2 {}
C {ind.sym} 940 100 0 0 {name=LT value=\{l_trap\} m=1}
C {lab_pin.sym} 940 70 0 1 {name=l17 lab=rf_out}
C {lab_pin.sym} 940 130 0 1 {name=l18 lab=trap1}
C {res.sym} 940 200 0 0 {name=RLT value=\{omega_design*l_trap/q_inductor\} m=1}
C {lab_pin.sym} 940 170 0 1 {name=l19 lab=trap1}
C {lab_pin.sym} 940 230 0 1 {name=l20 lab=trap2}
C {sg13g2_pr/cap_cmim.sym} 940 350 0 0 {name=CT model=cap_cmim w=16.17e-6 l=16.17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 940 320 0 1 {name=l21 lab=trap2}
C {lab_pin.sym} 940 380 0 1 {name=l22 lab=vss}
T {LT 2.69 nH, CT 395 fF, 16.17 um
square: trap at 2 f0 whose -3 w0 LT
= -124 ohm at f0 is the shunt arm of
the match from 50 to 43 ohm. With the
trap at rf_out the match's series arm
lies in series with L2, so C2 takes it
and it needs no inductor of its own.} 880 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 140 470 0 0 {name=CD[1:20] model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 140 440 0 1 {name=l23 lab=vdd_pa}
C {lab_pin.sym} 140 500 0 1 {name=l24 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 340 470 0 0 {name=CS[1:12] model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 440 0 1 {name=l25 lab=vdd_pa}
C {lab_pin.sym} 340 500 0 1 {name=l26 lab=damp}
C {sg13g2_pr/rppd.sym} 340 570 0 0 {name=RS w=80e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 540 0 1 {name=l27 lab=damp}
C {lab_pin.sym} 340 600 0 1 {name=l28 lab=vss}
T {vdd_pa decoupling at the top of L1. CD, 20 units of 75 um square
(169 pF), holds the f0 ripple of L1's current under 60 mV peak to
peak behind the chip's routing. The routing's 1 nH rings with CD near
400 MHz at every packet start, so CS (101 pF) through RS (about
2.5 ohm, near sqrt(1 nH / 169 pF)) damps it.} 20 640 0 0 0.2 0.2 {}
C {code_shown.sym} 0 560 0 0 {name=s1 only_toplevel=false value="
.param l_feed       = 2.525n
.param l_series     = 14.02n
.param l_trap       = 2.694n
.param q_inductor   = 10
.param omega_design = '2*3.14159265*2.44e9'
"}
