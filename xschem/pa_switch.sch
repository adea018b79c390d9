v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
 pa_switch.sch   cascode switch of the class-E stage
------------------------------------------------------------} 0 -220 0 0 0.3 0.3 {}
T {Sizes from the ideal-drive search (make search): 600 um of sg13_lv under
1236 um of sg13_hv, the best drain efficiency at ss_hot that still gives
8.4 dBm there. Every device is its own instance, so that each draws
its own mismatch.} 0 -120 0 0 0.2 0.2 {}
C {ipin.sym} 40 20 0 0 {name=p1 lab=gate}
C {ipin.sym} 40 60 0 0 {name=p2 lab=cas}
C {iopin.sym} 140 20 0 0 {name=p3 lab=drain}
C {iopin.sym} 140 60 0 0 {name=p4 lab=vss}
C {iopin.sym} 140 100 0 0 {name=p5 lab=mid}
T {sg13_hv 1236 um: 14 instances of 18 fingers x 4.9 um.
The kit model adds a fixed 35 ohm gate resistance per instance,
so the cascode stays split (2.5 ohm in all); as one instance the
drain edge lifts its gate through Cgd and the mid node follows.} 300 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=M01 l=0.45u w=88.3u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=lh0d lab=drain}
C {lab_pin.sym} 280 300 0 0 {name=lh0g lab=cas}
C {lab_pin.sym} 320 330 0 1 {name=lh0s lab=mid}
C {lab_pin.sym} 320 300 0 1 {name=lh0b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 300 0 0 {name=M02 l=0.45u w=88.3u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=lh1d lab=drain}
C {lab_pin.sym} 480 300 0 0 {name=lh1g lab=cas}
C {lab_pin.sym} 520 330 0 1 {name=lh1s lab=mid}
C {lab_pin.sym} 520 300 0 1 {name=lh1b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 300 0 0 {name=M03 l=0.45u w=88.3u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=lh2d lab=drain}
C {lab_pin.sym} 680 300 0 0 {name=lh2g lab=cas}
C {lab_pin.sym} 720 330 0 1 {name=lh2s lab=mid}
C {lab_pin.sym} 720 300 0 1 {name=lh2b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 300 0 0 {name=M04 l=0.45u w=88.3u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=lh3d lab=drain}
C {lab_pin.sym} 880 300 0 0 {name=lh3g lab=cas}
C {lab_pin.sym} 920 330 0 1 {name=lh3s lab=mid}
C {lab_pin.sym} 920 300 0 1 {name=lh3b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 300 0 0 {name=M05 l=0.45u w=88.3u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 270 0 1 {name=lh4d lab=drain}
C {lab_pin.sym} 1080 300 0 0 {name=lh4g lab=cas}
C {lab_pin.sym} 1120 330 0 1 {name=lh4s lab=mid}
C {lab_pin.sym} 1120 300 0 1 {name=lh4b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 300 0 0 {name=M06 l=0.45u w=88.3u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 270 0 1 {name=lh5d lab=drain}
C {lab_pin.sym} 1280 300 0 0 {name=lh5g lab=cas}
C {lab_pin.sym} 1320 330 0 1 {name=lh5s lab=mid}
C {lab_pin.sym} 1320 300 0 1 {name=lh5b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 300 0 0 {name=M07 l=0.45u w=88.3u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=lh6d lab=drain}
C {lab_pin.sym} 1480 300 0 0 {name=lh6g lab=cas}
C {lab_pin.sym} 1520 330 0 1 {name=lh6s lab=mid}
C {lab_pin.sym} 1520 300 0 1 {name=lh6b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 300 0 0 {name=M08 l=0.45u w=88.3u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 270 0 1 {name=lh7d lab=drain}
C {lab_pin.sym} 1680 300 0 0 {name=lh7g lab=cas}
C {lab_pin.sym} 1720 330 0 1 {name=lh7s lab=mid}
C {lab_pin.sym} 1720 300 0 1 {name=lh7b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 300 0 0 {name=M09 l=0.45u w=88.3u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 270 0 1 {name=lh8d lab=drain}
C {lab_pin.sym} 1880 300 0 0 {name=lh8g lab=cas}
C {lab_pin.sym} 1920 330 0 1 {name=lh8s lab=mid}
C {lab_pin.sym} 1920 300 0 1 {name=lh8b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 300 0 0 {name=M10 l=0.45u w=88.3u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=lh9d lab=drain}
C {lab_pin.sym} 2080 300 0 0 {name=lh9g lab=cas}
C {lab_pin.sym} 2120 330 0 1 {name=lh9s lab=mid}
C {lab_pin.sym} 2120 300 0 1 {name=lh9b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 300 0 0 {name=M11 l=0.45u w=88.3u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 270 0 1 {name=lh10d lab=drain}
C {lab_pin.sym} 2280 300 0 0 {name=lh10g lab=cas}
C {lab_pin.sym} 2320 330 0 1 {name=lh10s lab=mid}
C {lab_pin.sym} 2320 300 0 1 {name=lh10b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 300 0 0 {name=M12 l=0.45u w=88.3u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 270 0 1 {name=lh11d lab=drain}
C {lab_pin.sym} 2480 300 0 0 {name=lh11g lab=cas}
C {lab_pin.sym} 2520 330 0 1 {name=lh11s lab=mid}
C {lab_pin.sym} 2520 300 0 1 {name=lh11b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 300 0 0 {name=M13 l=0.45u w=88.3u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 270 0 1 {name=lh12d lab=drain}
C {lab_pin.sym} 2680 300 0 0 {name=lh12g lab=cas}
C {lab_pin.sym} 2720 330 0 1 {name=lh12s lab=mid}
C {lab_pin.sym} 2720 300 0 1 {name=lh12b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 300 0 0 {name=M14 l=0.45u w=88.3u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 270 0 1 {name=lh13d lab=drain}
C {lab_pin.sym} 2880 300 0 0 {name=lh13g lab=cas}
C {lab_pin.sym} 2920 330 0 1 {name=lh13s lab=mid}
C {lab_pin.sym} 2920 300 0 1 {name=lh13b lab=vss}
T {sg13_lv 600 um: 5 instances of 24 fingers x 5 um.
On-state R at 50 mA, tt: 1.08 ohm here and 1.81 ohm in the
sg13_hv device. A wider sg13_hv would lower its share but adds
charge below the cascode's knee, which the channel dissipates;
the search found this split best.} 300 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 640 0 0 {name=M51 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 610 0 1 {name=ll0d lab=mid}
C {lab_pin.sym} 280 640 0 0 {name=ll0g lab=gate}
C {lab_pin.sym} 320 670 0 1 {name=ll0s lab=vss}
C {lab_pin.sym} 320 640 0 1 {name=ll0b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 640 0 0 {name=M52 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 610 0 1 {name=ll1d lab=mid}
C {lab_pin.sym} 480 640 0 0 {name=ll1g lab=gate}
C {lab_pin.sym} 520 670 0 1 {name=ll1s lab=vss}
C {lab_pin.sym} 520 640 0 1 {name=ll1b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 640 0 0 {name=M53 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 610 0 1 {name=ll2d lab=mid}
C {lab_pin.sym} 680 640 0 0 {name=ll2g lab=gate}
C {lab_pin.sym} 720 670 0 1 {name=ll2s lab=vss}
C {lab_pin.sym} 720 640 0 1 {name=ll2b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 640 0 0 {name=M54 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 610 0 1 {name=ll3d lab=mid}
C {lab_pin.sym} 880 640 0 0 {name=ll3g lab=gate}
C {lab_pin.sym} 920 670 0 1 {name=ll3s lab=vss}
C {lab_pin.sym} 920 640 0 1 {name=ll3b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 640 0 0 {name=M55 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 610 0 1 {name=ll4d lab=mid}
C {lab_pin.sym} 1080 640 0 0 {name=ll4g lab=gate}
C {lab_pin.sym} 1120 670 0 1 {name=ll4s lab=vss}
C {lab_pin.sym} 1120 640 0 1 {name=ll4b lab=vss}
