v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tapmux.sch: glitch-free tap 9/10 selector with matched reference path} -600 -600 0 0 0.5 0.5 {}
C {devices/ipin.sym} -560 -500 0 0 {name=p1 lab=P[12:1]}
C {devices/ipin.sym} -560 -470 0 0 {name=p2 lab=REFB}
C {devices/ipin.sym} -560 -440 0 0 {name=p3 lab=SEL}
C {devices/opin.sym} -400 -500 0 0 {name=p4 lab=FB}
C {devices/opin.sym} -400 -470 0 0 {name=p5 lab=RREF}
C {devices/iopin.sym} -400 -440 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 -410 0 0 {name=p7 lab=VSS}
T {tap loads: every tap drives two NAND2 inputs} -600 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -560 -100 0 0 {name=MPD[8:1]A L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {dummy load, taps 1 to 8} -520 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -540 -130 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -580 -100 0 0 {name=l2 lab=P[8:1]}
C {devices/lab_pin.sym} -540 -70 0 1 {name=l3 lab=DL[8:1]}
C {devices/lab_pin.sym} -540 -100 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -260 -100 0 0 {name=MPD[8:1]B L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -240 -130 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -280 -100 0 0 {name=l6 lab=P[8:1]}
C {devices/lab_pin.sym} -240 -70 0 1 {name=l7 lab=DL[8:1]}
C {devices/lab_pin.sym} -240 -100 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -560 20 0 0 {name=MND[8:1]A L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -540 -10 0 1 {name=l9 lab=DL[8:1]}
C {devices/lab_pin.sym} -580 20 0 0 {name=l10 lab=P[8:1]}
C {devices/lab_pin.sym} -540 50 0 1 {name=l11 lab=XD[8:1]}
C {devices/lab_pin.sym} -540 20 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -560 140 0 0 {name=MND[8:1]B L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -540 110 0 1 {name=l13 lab=XD[8:1]}
C {devices/lab_pin.sym} -580 140 0 0 {name=l14 lab=P[8:1]}
C {devices/lab_pin.sym} -540 170 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -540 140 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=MPE[12:11]A L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {dummy load, taps 11 and 12} 140 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l18 lab=P[12:11]}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l19 lab=DH[12:11]}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MPE[12:11]B L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l22 lab=P[12:11]}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l23 lab=DH[12:11]}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 20 0 0 {name=MNE[12:11]A L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -10 0 1 {name=l25 lab=DH[12:11]}
C {devices/lab_pin.sym} 80 20 0 0 {name=l26 lab=P[12:11]}
C {devices/lab_pin.sym} 120 50 0 1 {name=l27 lab=XE[12:11]}
C {devices/lab_pin.sym} 120 20 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 140 0 0 {name=MNE[12:11]B L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 110 0 1 {name=l29 lab=XE[12:11]}
C {devices/lab_pin.sym} 80 140 0 0 {name=l30 lab=P[12:11]}
C {devices/lab_pin.sym} 120 170 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 120 140 0 1 {name=l32 lab=VSS}
T {2:1 select with consensus term} -600 300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -560 400 0 0 {name=MPS L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {select complement} -520 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -540 370 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} -580 400 0 0 {name=l34 lab=SEL}
C {devices/lab_pin.sym} -540 430 0 1 {name=l35 lab=SELN}
C {devices/lab_pin.sym} -540 400 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -560 520 0 0 {name=MNS L=0.15 W=0.42 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -540 490 0 1 {name=l37 lab=SELN}
C {devices/lab_pin.sym} -580 520 0 0 {name=l38 lab=SEL}
C {devices/lab_pin.sym} -540 550 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} -540 520 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -260 400 0 0 {name=MP1A L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {tap 9 when SEL low} -220 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -240 370 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} -280 400 0 0 {name=l42 lab=P[9]}
C {devices/lab_pin.sym} -240 430 0 1 {name=l43 lab=N1}
C {devices/lab_pin.sym} -240 400 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 40 400 0 0 {name=MP1B L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 370 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 20 400 0 0 {name=l46 lab=SELN}
C {devices/lab_pin.sym} 60 430 0 1 {name=l47 lab=N1}
C {devices/lab_pin.sym} 60 400 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -260 520 0 0 {name=MN1A L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -240 490 0 1 {name=l49 lab=N1}
C {devices/lab_pin.sym} -280 520 0 0 {name=l50 lab=P[9]}
C {devices/lab_pin.sym} -240 550 0 1 {name=l51 lab=X1}
C {devices/lab_pin.sym} -240 520 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -260 640 0 0 {name=MN1B L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -240 610 0 1 {name=l53 lab=X1}
C {devices/lab_pin.sym} -280 640 0 0 {name=l54 lab=SELN}
C {devices/lab_pin.sym} -240 670 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} -240 640 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 340 400 0 0 {name=MP2A L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {tap 10 when SEL high} 380 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 370 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 320 400 0 0 {name=l58 lab=P[10]}
C {devices/lab_pin.sym} 360 430 0 1 {name=l59 lab=N2}
C {devices/lab_pin.sym} 360 400 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 400 0 0 {name=MP2B L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 370 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 620 400 0 0 {name=l62 lab=SEL}
C {devices/lab_pin.sym} 660 430 0 1 {name=l63 lab=N2}
C {devices/lab_pin.sym} 660 400 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 340 520 0 0 {name=MN2A L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 490 0 1 {name=l65 lab=N2}
C {devices/lab_pin.sym} 320 520 0 0 {name=l66 lab=P[10]}
C {devices/lab_pin.sym} 360 550 0 1 {name=l67 lab=X2}
C {devices/lab_pin.sym} 360 520 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 340 640 0 0 {name=MN2B L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 610 0 1 {name=l69 lab=X2}
C {devices/lab_pin.sym} 320 640 0 0 {name=l70 lab=SEL}
C {devices/lab_pin.sym} 360 670 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 360 640 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 940 400 0 0 {name=MP3A L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {P9 and P10: holds FB high while SEL moves} 980 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 370 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 920 400 0 0 {name=l74 lab=P[9]}
C {devices/lab_pin.sym} 960 430 0 1 {name=l75 lab=N3}
C {devices/lab_pin.sym} 960 400 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1240 400 0 0 {name=MP3B L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 370 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l78 lab=P[10]}
C {devices/lab_pin.sym} 1260 430 0 1 {name=l79 lab=N3}
C {devices/lab_pin.sym} 1260 400 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 940 520 0 0 {name=MN3A L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 490 0 1 {name=l81 lab=N3}
C {devices/lab_pin.sym} 920 520 0 0 {name=l82 lab=P[9]}
C {devices/lab_pin.sym} 960 550 0 1 {name=l83 lab=X3}
C {devices/lab_pin.sym} 960 520 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 940 640 0 0 {name=MN3B L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 610 0 1 {name=l85 lab=X3}
C {devices/lab_pin.sym} 920 640 0 0 {name=l86 lab=P[10]}
C {devices/lab_pin.sym} 960 670 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 960 640 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -260 800 0 0 {name=MPFA L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -240 770 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} -280 800 0 0 {name=l90 lab=N1}
C {devices/lab_pin.sym} -240 830 0 1 {name=l91 lab=FBN}
C {devices/lab_pin.sym} -240 800 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 40 800 0 0 {name=MPFB L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 770 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 20 800 0 0 {name=l94 lab=N2}
C {devices/lab_pin.sym} 60 830 0 1 {name=l95 lab=FBN}
C {devices/lab_pin.sym} 60 800 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 340 800 0 0 {name=MPFC L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 770 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 320 800 0 0 {name=l98 lab=N3}
C {devices/lab_pin.sym} 360 830 0 1 {name=l99 lab=FBN}
C {devices/lab_pin.sym} 360 800 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -260 920 0 0 {name=MNFA L=0.15 W=1.26 nf=1 mult=1 ad=0.365 as=0.365 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -240 890 0 1 {name=l101 lab=FBN}
C {devices/lab_pin.sym} -280 920 0 0 {name=l102 lab=N1}
C {devices/lab_pin.sym} -240 950 0 1 {name=l103 lab=XF1}
C {devices/lab_pin.sym} -240 920 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -260 1040 0 0 {name=MNFB L=0.15 W=1.26 nf=1 mult=1 ad=0.365 as=0.365 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -240 1010 0 1 {name=l105 lab=XF1}
C {devices/lab_pin.sym} -280 1040 0 0 {name=l106 lab=N2}
C {devices/lab_pin.sym} -240 1070 0 1 {name=l107 lab=XF2}
C {devices/lab_pin.sym} -240 1040 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -260 1160 0 0 {name=MNFC L=0.15 W=1.26 nf=1 mult=1 ad=0.365 as=0.365 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -240 1130 0 1 {name=l109 lab=XF2}
C {devices/lab_pin.sym} -280 1160 0 0 {name=l110 lab=N3}
C {devices/lab_pin.sym} -240 1190 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} -240 1160 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 740 800 0 0 {name=MPF1 L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {output buffer} 780 780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 760 770 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 720 800 0 0 {name=l114 lab=FBN}
C {devices/lab_pin.sym} 760 830 0 1 {name=l115 lab=FBI}
C {devices/lab_pin.sym} 760 800 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 740 920 0 0 {name=MNF1 L=0.15 W=0.42 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 890 0 1 {name=l117 lab=FBI}
C {devices/lab_pin.sym} 720 920 0 0 {name=l118 lab=FBN}
C {devices/lab_pin.sym} 760 950 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 760 920 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 800 0 0 {name=MPF2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives the PFD input} 1080 780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 770 0 1 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l122 lab=FBI}
C {devices/lab_pin.sym} 1060 830 0 1 {name=l123 lab=FB}
C {devices/lab_pin.sym} 1060 800 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 920 0 0 {name=MNF2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 890 0 1 {name=l125 lab=FB}
C {devices/lab_pin.sym} 1020 920 0 0 {name=l126 lab=FBI}
C {devices/lab_pin.sym} 1060 950 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 1060 920 0 1 {name=l128 lab=VSS}
T {matched reference path} -600 1300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -260 1400 0 0 {name=MP4A L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as N2, SEL high} -220 1380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -240 1370 0 1 {name=l129 lab=VDD}
C {devices/lab_pin.sym} -280 1400 0 0 {name=l130 lab=REFB}
C {devices/lab_pin.sym} -240 1430 0 1 {name=l131 lab=M1}
C {devices/lab_pin.sym} -240 1400 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 40 1400 0 0 {name=MP4B L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 1370 0 1 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l134 lab=VDD}
C {devices/lab_pin.sym} 60 1430 0 1 {name=l135 lab=M1}
C {devices/lab_pin.sym} 60 1400 0 1 {name=l136 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -260 1520 0 0 {name=MN4A L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -240 1490 0 1 {name=l137 lab=M1}
C {devices/lab_pin.sym} -280 1520 0 0 {name=l138 lab=REFB}
C {devices/lab_pin.sym} -240 1550 0 1 {name=l139 lab=X4}
C {devices/lab_pin.sym} -240 1520 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -260 1640 0 0 {name=MN4B L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -240 1610 0 1 {name=l141 lab=X4}
C {devices/lab_pin.sym} -280 1640 0 0 {name=l142 lab=VDD}
C {devices/lab_pin.sym} -240 1670 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} -240 1640 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 340 1400 0 0 {name=MP5A L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as N1, held high} 380 1380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 1370 0 1 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 320 1400 0 0 {name=l146 lab=VSS}
C {devices/lab_pin.sym} 360 1430 0 1 {name=l147 lab=M2}
C {devices/lab_pin.sym} 360 1400 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 1400 0 0 {name=MP5B L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1370 0 1 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l150 lab=VSS}
C {devices/lab_pin.sym} 660 1430 0 1 {name=l151 lab=M2}
C {devices/lab_pin.sym} 660 1400 0 1 {name=l152 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 340 1520 0 0 {name=MN5A L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1490 0 1 {name=l153 lab=M2}
C {devices/lab_pin.sym} 320 1520 0 0 {name=l154 lab=VSS}
C {devices/lab_pin.sym} 360 1550 0 1 {name=l155 lab=X5}
C {devices/lab_pin.sym} 360 1520 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 340 1640 0 0 {name=MN5B L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1610 0 1 {name=l157 lab=X5}
C {devices/lab_pin.sym} 320 1640 0 0 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 360 1670 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 360 1640 0 1 {name=l160 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 940 1400 0 0 {name=MP6A L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as N3} 980 1380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 1370 0 1 {name=l161 lab=VDD}
C {devices/lab_pin.sym} 920 1400 0 0 {name=l162 lab=REFB}
C {devices/lab_pin.sym} 960 1430 0 1 {name=l163 lab=M3}
C {devices/lab_pin.sym} 960 1400 0 1 {name=l164 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1400 0 0 {name=MP6B L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1370 0 1 {name=l165 lab=VDD}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l166 lab=VDD}
C {devices/lab_pin.sym} 1260 1430 0 1 {name=l167 lab=M3}
C {devices/lab_pin.sym} 1260 1400 0 1 {name=l168 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 940 1520 0 0 {name=MN6A L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1490 0 1 {name=l169 lab=M3}
C {devices/lab_pin.sym} 920 1520 0 0 {name=l170 lab=REFB}
C {devices/lab_pin.sym} 960 1550 0 1 {name=l171 lab=X6}
C {devices/lab_pin.sym} 960 1520 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 940 1640 0 0 {name=MN6B L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1610 0 1 {name=l173 lab=X6}
C {devices/lab_pin.sym} 920 1640 0 0 {name=l174 lab=VDD}
C {devices/lab_pin.sym} 960 1670 0 1 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 960 1640 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -260 1800 0 0 {name=MPRA L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -240 1770 0 1 {name=l177 lab=VDD}
C {devices/lab_pin.sym} -280 1800 0 0 {name=l178 lab=M1}
C {devices/lab_pin.sym} -240 1830 0 1 {name=l179 lab=RRN}
C {devices/lab_pin.sym} -240 1800 0 1 {name=l180 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 40 1800 0 0 {name=MPRB L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 1770 0 1 {name=l181 lab=VDD}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l182 lab=M2}
C {devices/lab_pin.sym} 60 1830 0 1 {name=l183 lab=RRN}
C {devices/lab_pin.sym} 60 1800 0 1 {name=l184 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 340 1800 0 0 {name=MPRC L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1770 0 1 {name=l185 lab=VDD}
C {devices/lab_pin.sym} 320 1800 0 0 {name=l186 lab=M3}
C {devices/lab_pin.sym} 360 1830 0 1 {name=l187 lab=RRN}
C {devices/lab_pin.sym} 360 1800 0 1 {name=l188 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -260 1920 0 0 {name=MNRA L=0.15 W=1.26 nf=1 mult=1 ad=0.365 as=0.365 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -240 1890 0 1 {name=l189 lab=RRN}
C {devices/lab_pin.sym} -280 1920 0 0 {name=l190 lab=M1}
C {devices/lab_pin.sym} -240 1950 0 1 {name=l191 lab=XR1}
C {devices/lab_pin.sym} -240 1920 0 1 {name=l192 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -260 2040 0 0 {name=MNRB L=0.15 W=1.26 nf=1 mult=1 ad=0.365 as=0.365 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -240 2010 0 1 {name=l193 lab=XR1}
C {devices/lab_pin.sym} -280 2040 0 0 {name=l194 lab=M2}
C {devices/lab_pin.sym} -240 2070 0 1 {name=l195 lab=XR2}
C {devices/lab_pin.sym} -240 2040 0 1 {name=l196 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -260 2160 0 0 {name=MNRC L=0.15 W=1.26 nf=1 mult=1 ad=0.365 as=0.365 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -240 2130 0 1 {name=l197 lab=XR2}
C {devices/lab_pin.sym} -280 2160 0 0 {name=l198 lab=M3}
C {devices/lab_pin.sym} -240 2190 0 1 {name=l199 lab=VSS}
C {devices/lab_pin.sym} -240 2160 0 1 {name=l200 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 740 1800 0 0 {name=MPR1 L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 1770 0 1 {name=l201 lab=VDD}
C {devices/lab_pin.sym} 720 1800 0 0 {name=l202 lab=RRN}
C {devices/lab_pin.sym} 760 1830 0 1 {name=l203 lab=RRI}
C {devices/lab_pin.sym} 760 1800 0 1 {name=l204 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 740 1920 0 0 {name=MNR1 L=0.15 W=0.42 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 1890 0 1 {name=l205 lab=RRI}
C {devices/lab_pin.sym} 720 1920 0 0 {name=l206 lab=RRN}
C {devices/lab_pin.sym} 760 1950 0 1 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 760 1920 0 1 {name=l208 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1800 0 0 {name=MPR2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1770 0 1 {name=l209 lab=VDD}
C {devices/lab_pin.sym} 1020 1800 0 0 {name=l210 lab=RRI}
C {devices/lab_pin.sym} 1060 1830 0 1 {name=l211 lab=RREF}
C {devices/lab_pin.sym} 1060 1800 0 1 {name=l212 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1920 0 0 {name=MNR2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1890 0 1 {name=l213 lab=RREF}
C {devices/lab_pin.sym} 1020 1920 0 0 {name=l214 lab=RRI}
C {devices/lab_pin.sym} 1060 1950 0 1 {name=l215 lab=VSS}
C {devices/lab_pin.sym} 1060 1920 0 1 {name=l216 lab=VSS}
