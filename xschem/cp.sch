v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -900 0 0 {name=p1 lab=UP}
C {devices/ipin.sym} -400 -860 0 0 {name=p2 lab=UPB}
C {devices/ipin.sym} -400 -820 0 0 {name=p3 lab=DN}
C {devices/ipin.sym} -400 -780 0 0 {name=p4 lab=DNB}
C {devices/ipin.sym} -400 -740 0 0 {name=p5 lab=PRESET}
C {devices/opin.sym} -400 -700 0 0 {name=p6 lab=VCTRL}
C {devices/iopin.sym} -400 -660 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 -620 0 0 {name=p8 lab=VSS}
T {Plain poly resistor reference, no start-up needed. Pump current spreads} -60 -170 0 0 0.3 0.3 {}
T {from about 70 uA (slow_cold) to 130 uA (fast_hot), within 30% of 100 uA} -60 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=1 L=163 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=vbn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {20 uA, centres pump spread on 100 uA} -40 42 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l4 lab=vbn}
C {devices/lab_pin.sym} -20 200 0 0 {name=l5 lab=vbnc}
C {devices/lab_pin.sym} 20 230 0 1 {name=l6 lab=ref1}
C {devices/lab_pin.sym} 20 200 0 1 {name=l7 lab=VSS}
T {cascode unit, as pump} -40 242 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M2 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l8 lab=ref1}
C {devices/lab_pin.sym} -20 400 0 0 {name=l9 lab=vbn}
C {devices/lab_pin.sym} 20 430 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l11 lab=VSS}
T {mirror unit, pump is x5} -40 442 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 320 0 0 0 {name=R2 W=1 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 320 30 0 0 {name=l17 lab=vbnc}
C {devices/lab_pin.sym} 300 0 0 0 {name=l18 lab=VSS}
T {feeds cascode bias diode} 280 42 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 200 0 0 {name=M4 L=1.6 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 170 0 1 {name=l19 lab=vbnc}
C {devices/lab_pin.sym} 300 200 0 0 {name=l20 lab=vbnc}
C {devices/lab_pin.sym} 340 230 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 340 200 0 1 {name=l22 lab=VSS}
T {long diode sets cascode margin} 280 242 0 0 0.16 0.16 {}
T {PMOS bias from an NMOS copy} 580 -130 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 200 0 0 {name=M6 L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 170 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 620 200 0 0 {name=l28 lab=vbp}
C {devices/lab_pin.sym} 660 230 0 1 {name=l29 lab=bp1}
C {devices/lab_pin.sym} 660 200 0 1 {name=l30 lab=VDD}
T {mirror unit, pump is x5} 600 242 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 400 0 0 {name=M7 L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 370 0 1 {name=l31 lab=bp1}
C {devices/lab_pin.sym} 620 400 0 0 {name=l32 lab=vbpc}
C {devices/lab_pin.sym} 660 430 0 1 {name=l33 lab=vbp}
C {devices/lab_pin.sym} 660 400 0 1 {name=l34 lab=VDD}
T {cascode unit, as pump} 600 442 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 600 0 0 {name=M8 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 570 0 1 {name=l35 lab=vbp}
C {devices/lab_pin.sym} 620 600 0 0 {name=l36 lab=vbnc}
C {devices/lab_pin.sym} 660 630 0 1 {name=l37 lab=bn1}
C {devices/lab_pin.sym} 660 600 0 1 {name=l38 lab=VSS}
T {cascode unit copy} 600 642 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 800 0 0 {name=M9 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 770 0 1 {name=l39 lab=bn1}
C {devices/lab_pin.sym} 620 800 0 0 {name=l40 lab=vbn}
C {devices/lab_pin.sym} 660 830 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 660 800 0 1 {name=l42 lab=VSS}
T {mirror unit copy} 600 842 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=M11 L=1.6 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 940 0 0 0 {name=l48 lab=vbpc}
C {devices/lab_pin.sym} 980 30 0 1 {name=l49 lab=vbpc}
C {devices/lab_pin.sym} 980 0 0 1 {name=l50 lab=VDD}
T {long diode sets cascode margin} 920 42 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 960 200 0 0 {name=R3 W=1 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 170 0 0 {name=l51 lab=vbpc}
C {devices/lab_pin.sym} 960 230 0 0 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 940 200 0 0 {name=l53 lab=VSS}
T {feeds PMOS cascode diode} 920 242 0 0 0.16 0.16 {}
T {Bias decoupling} 1220 -130 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=M12 L=5 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l55 lab=vbn}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l57 lab=VSS}
T {holds vbn against switch kick} 1240 42 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 200 0 0 {name=M13 L=5 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 170 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l59 lab=vbnc}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 1300 200 0 1 {name=l61 lab=VSS}
T {holds vbnc} 1240 242 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 400 0 0 {name=M14 L=5 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 370 0 1 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l63 lab=vbp}
C {devices/lab_pin.sym} 1300 430 0 1 {name=l64 lab=VDD}
C {devices/lab_pin.sym} 1300 400 0 1 {name=l65 lab=VDD}
T {holds vbp against switch kick} 1240 442 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 600 0 0 {name=M15 L=5 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 570 0 1 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l67 lab=vbpc}
C {devices/lab_pin.sym} 1300 630 0 1 {name=l68 lab=VDD}
C {devices/lab_pin.sym} 1300 600 0 1 {name=l69 lab=VDD}
T {holds vbpc} 1240 642 0 0 0.16 0.16 {}
T {Current-steering pump: both sources stay on and saturated, and each} 1540 -170 0 0 0.3 0.3 {}
T {pulse moves current between C1 and the dump node, so none is lost to recharging} 1540 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M16 L=0.15 W=4 nf=1 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l70 lab=upd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l71 lab=UPB}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l72 lab=c1}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l73 lab=VDD}
T {UP steering to C1, 40 mV at 130 uA} 1560 42 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=M17 L=0.15 W=4 nf=1 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l74 lab=upd}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l75 lab=UP}
C {devices/lab_pin.sym} 1940 30 0 1 {name=l76 lab=cm}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l77 lab=VDD}
T {UP steering to the dump node, same size} 1880 42 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=M18 L=0.5 W=8 nf=1 mult=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l79 lab=vbp}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l80 lab=up1}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l81 lab=VDD}
T {UP source, five bias units} 1560 242 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=M19 L=0.5 W=8 nf=1 mult=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l82 lab=up1}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l83 lab=vbpc}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l84 lab=upd}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l85 lab=VDD}
T {UP cascode, five units} 1560 442 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=M20 L=0.5 W=4 nf=1 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l86 lab=dnd}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l87 lab=vbnc}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l88 lab=dn1}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l89 lab=VSS}
T {DN cascode, five units} 1560 642 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=M21 L=0.5 W=4 nf=1 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l90 lab=dn1}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l91 lab=vbn}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l92 lab=VSS}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l93 lab=VSS}
T {DN source, five bias units} 1560 842 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1000 0 0 {name=M22 L=0.15 W=2 nf=1 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 970 0 1 {name=l94 lab=c1}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l95 lab=DN}
C {devices/lab_pin.sym} 1620 1030 0 1 {name=l96 lab=dnd}
C {devices/lab_pin.sym} 1620 1000 0 1 {name=l97 lab=VSS}
T {DN steering to C1} 1560 1042 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1000 0 0 {name=M23 L=0.15 W=2 nf=1 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 970 0 1 {name=l98 lab=cm}
C {devices/lab_pin.sym} 1900 1000 0 0 {name=l99 lab=DNB}
C {devices/lab_pin.sym} 1940 1030 0 1 {name=l100 lab=dnd}
C {devices/lab_pin.sym} 1940 1000 0 1 {name=l101 lab=VSS}
T {DN steering to the dump node, same size} 1880 1042 0 0 0.16 0.16 {}
T {Preset of C1 and C2} 2180 -130 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 0 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 -30 0 1 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l103 lab=PRESET}
C {devices/lab_pin.sym} 2260 30 0 1 {name=l104 lab=preset_b}
C {devices/lab_pin.sym} 2260 0 0 1 {name=l105 lab=VDD}
T {drives both preset gates} 2200 42 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 200 0 0 {name=M25 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 170 0 1 {name=l106 lab=preset_b}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l107 lab=PRESET}
C {devices/lab_pin.sym} 2260 230 0 1 {name=l108 lab=VSS}
C {devices/lab_pin.sym} 2260 200 0 1 {name=l109 lab=VSS}
T {drives both preset gates} 2200 242 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 2560 0 0 0 {name=M26 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 -30 0 1 {name=l110 lab=VDD}
C {devices/lab_pin.sym} 2540 0 0 0 {name=l111 lab=preset_b}
C {devices/lab_pin.sym} 2580 30 0 1 {name=l112 lab=c1}
C {devices/lab_pin.sym} 2580 0 0 1 {name=l113 lab=VDD}
T {fills 10 pF in under 100 ns} 2520 42 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 2560 200 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 170 0 1 {name=l114 lab=VDD}
C {devices/lab_pin.sym} 2540 200 0 0 {name=l115 lab=preset_b}
C {devices/lab_pin.sym} 2580 230 0 1 {name=l116 lab=VCTRL}
C {devices/lab_pin.sym} 2580 200 0 1 {name=l117 lab=VDD}
T {fills 1 pF in under 100 ns} 2520 242 0 0 0.16 0.16 {}
T {Loop filter ladder} 2820 -130 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 0 0 0 {name=C1 model=cap_mim_m3_1 W=24.85 L=24.85 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 2880 -30 0 1 {name=l118 lab=c1}
C {devices/lab_pin.sym} 2880 30 0 1 {name=l119 lab=VSS}
T {8 x 1.25 pF = 10 pF} 2840 42 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 3200 0 0 0 {name=R4 W=1 L=14.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 -30 0 0 {name=l120 lab=c1}
C {devices/lab_pin.sym} 3200 30 0 0 {name=l121 lab=VCTRL}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l122 lab=VSS}
T {5 kOhm ladder resistor} 3160 42 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 200 0 0 {name=C2 model=cap_mim_m3_1 W=24.85 L=19.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 170 0 1 {name=l123 lab=VCTRL}
C {devices/lab_pin.sym} 3200 230 0 1 {name=l124 lab=VSS}
T {1 pF, pole above loop bandwidth} 3160 242 0 0 0.16 0.16 {}
T {Dump node near mid-supply, close to VCTRL at lock} 2600 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 2640 700 0 0 {name=R5 W=1 L=56.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2640 670 0 1 {name=l300 lab=VDD}
C {devices/lab_pin.sym} 2640 730 0 1 {name=l301 lab=cm}
C {devices/lab_pin.sym} 2620 700 0 0 {name=l302 lab=VSS}
T {20 kOhm: 45 uA divider, 10 kOhm source} 2680 680 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 2640 860 0 0 {name=R6 W=1 L=56.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2640 830 0 1 {name=l303 lab=cm}
C {devices/lab_pin.sym} 2640 890 0 1 {name=l304 lab=VSS}
C {devices/lab_pin.sym} 2620 860 0 0 {name=l305 lab=VSS}
T {lower half of the divider} 2680 840 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 860 0 0 {name=M28 L=10 W=20 nf=2 mult=1 ad=2.9 as=2.9 pd=22 ps=22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2960 830 0 1 {name=l306 lab=VSS}
C {devices/lab_pin.sym} 2920 860 0 0 {name=l307 lab=cm}
C {devices/lab_pin.sym} 2960 890 0 1 {name=l308 lab=VSS}
C {devices/lab_pin.sym} 2960 860 0 1 {name=l309 lab=VSS}
T {1.7 pF holds the dump node within 60 mV over a 1 ns pulse} 2980 840 0 0 0.16 0.16 {}
