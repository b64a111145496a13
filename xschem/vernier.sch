v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vernier.sch: 15-stage two-branch vernier line} -600 -700 0 0 0.5 0.5 {}
T {Stage k (arrays [15:1]) inverts, so a data edge meets rising and falling cell edges in turn.
Both cells are the VCDL cell at the same current, and only the selected branch toggles.} -600 -640 0 0 0.3 0.3 {}
C {devices/ipin.sym} -560 -560 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -400 -560 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} -560 -530 0 0 {name=p3 lab=T[15:1]}
C {devices/ipin.sym} -560 -500 0 0 {name=p4 lab=VBNF}
C {devices/ipin.sym} -560 -470 0 0 {name=p5 lab=VBPF}
C {devices/iopin.sym} -400 -530 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 -500 0 0 {name=p7 lab=VSS}
T {slow cell, selected when T[k] is high} -600 220 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -560 300 0 0 {name=MPS1S[15:1] L=0.5 W=24 nf=4 mult=1 ad=5.22 as=5.22 pd=37.74 ps=37.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {starve P, 12 um2 for matching} -520 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -540 270 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -580 300 0 0 {name=l2 lab=VBPF}
C {devices/lab_pin.sym} -540 330 0 1 {name=l3 lab=SP1S[15:1]}
C {devices/lab_pin.sym} -540 300 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -560 420 0 0 {name=MPW1S[15:1] L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {switch, wide so the starve sets the current} -520 400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -540 390 0 1 {name=l5 lab=SP1S[15:1]}
C {devices/lab_pin.sym} -580 420 0 0 {name=l6 lab=S[15:1]}
C {devices/lab_pin.sym} -540 450 0 1 {name=l7 lab=AS[15:1]}
C {devices/lab_pin.sym} -540 420 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -260 420 0 0 {name=MPH1S[15:1] L=0.15 W=0.42 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {holds node A high while deselected} -220 400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -240 390 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -280 420 0 0 {name=l10 lab=T[15:1]}
C {devices/lab_pin.sym} -240 450 0 1 {name=l11 lab=AS[15:1]}
C {devices/lab_pin.sym} -240 420 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -560 540 0 0 {name=MNW1S[15:1] L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {switch} -520 520 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -540 510 0 1 {name=l13 lab=AS[15:1]}
C {devices/lab_pin.sym} -580 540 0 0 {name=l14 lab=S[15:1]}
C {devices/lab_pin.sym} -540 570 0 1 {name=l15 lab=NE1S[15:1]}
C {devices/lab_pin.sym} -540 540 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -560 660 0 0 {name=MNE1S[15:1] L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {branch enable, 2x switch width} -520 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -540 630 0 1 {name=l17 lab=NE1S[15:1]}
C {devices/lab_pin.sym} -580 660 0 0 {name=l18 lab=T[15:1]}
C {devices/lab_pin.sym} -540 690 0 1 {name=l19 lab=SN1S[15:1]}
C {devices/lab_pin.sym} -540 660 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -560 780 0 0 {name=MNS1S[15:1] L=0.5 W=4 nf=2 mult=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {starve N, 2 um2 for matching} -520 760 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -540 750 0 1 {name=l21 lab=SN1S[15:1]}
C {devices/lab_pin.sym} -580 780 0 0 {name=l22 lab=VBNF}
C {devices/lab_pin.sym} -540 810 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} -540 780 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 40 300 0 0 {name=MPS2S[15:1] L=0.5 W=24 nf=4 mult=1 ad=5.22 as=5.22 pd=37.74 ps=37.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {starve P} 80 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 60 270 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 20 300 0 0 {name=l26 lab=VBPF}
C {devices/lab_pin.sym} 60 330 0 1 {name=l27 lab=SP2S[15:1]}
C {devices/lab_pin.sym} 60 300 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 40 420 0 0 {name=MPW2S[15:1] L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {switch} 80 400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 60 390 0 1 {name=l29 lab=SP2S[15:1]}
C {devices/lab_pin.sym} 20 420 0 0 {name=l30 lab=AS[15:1]}
C {devices/lab_pin.sym} 60 450 0 1 {name=l31 lab=BS[15:1]}
C {devices/lab_pin.sym} 60 420 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 40 540 0 0 {name=MNW2S[15:1] L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {switch} 80 520 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 60 510 0 1 {name=l33 lab=BS[15:1]}
C {devices/lab_pin.sym} 20 540 0 0 {name=l34 lab=AS[15:1]}
C {devices/lab_pin.sym} 60 570 0 1 {name=l35 lab=SN2S[15:1]}
C {devices/lab_pin.sym} 60 540 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 40 660 0 0 {name=MNS2S[15:1] L=0.5 W=4 nf=2 mult=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {starve N} 80 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 60 630 0 1 {name=l37 lab=SN2S[15:1]}
C {devices/lab_pin.sym} 20 660 0 0 {name=l38 lab=VBNF}
C {devices/lab_pin.sym} 60 690 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 60 660 0 1 {name=l40 lab=VSS}
T {dC, one gate unit on each slow node} 300 700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 820 0 0 {name=MDA[15:1] L=0.15 W=0.42 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {dC/2 on node A: the step} 380 800 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 790 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 320 820 0 0 {name=l42 lab=AS[15:1]}
C {devices/lab_pin.sym} 360 850 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 360 820 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 340 940 0 0 {name=MDB[15:1] L=0.15 W=0.42 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {dC/2 on node B, split for equal edges} 380 920 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 910 0 1 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 320 940 0 0 {name=l46 lab=BS[15:1]}
C {devices/lab_pin.sym} 360 970 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 360 940 0 1 {name=l48 lab=VSS}
T {fast cell, selected when T[k] is low} 1000 220 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 300 0 0 {name=MPS1F[15:1] L=0.5 W=24 nf=4 mult=1 ad=5.22 as=5.22 pd=37.74 ps=37.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 270 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l50 lab=VBPF}
C {devices/lab_pin.sym} 1060 330 0 1 {name=l51 lab=SP1F[15:1]}
C {devices/lab_pin.sym} 1060 300 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 420 0 0 {name=MPW1F[15:1] L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 390 0 1 {name=l53 lab=SP1F[15:1]}
C {devices/lab_pin.sym} 1020 420 0 0 {name=l54 lab=S[15:1]}
C {devices/lab_pin.sym} 1060 450 0 1 {name=l55 lab=AF[15:1]}
C {devices/lab_pin.sym} 1060 420 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1340 420 0 0 {name=MPH1F[15:1] L=0.15 W=0.42 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 390 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1320 420 0 0 {name=l58 lab=TN[15:1]}
C {devices/lab_pin.sym} 1360 450 0 1 {name=l59 lab=AF[15:1]}
C {devices/lab_pin.sym} 1360 420 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 540 0 0 {name=MNW1F[15:1] L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 510 0 1 {name=l61 lab=AF[15:1]}
C {devices/lab_pin.sym} 1020 540 0 0 {name=l62 lab=S[15:1]}
C {devices/lab_pin.sym} 1060 570 0 1 {name=l63 lab=NE1F[15:1]}
C {devices/lab_pin.sym} 1060 540 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 660 0 0 {name=MNE1F[15:1] L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l65 lab=NE1F[15:1]}
C {devices/lab_pin.sym} 1020 660 0 0 {name=l66 lab=TN[15:1]}
C {devices/lab_pin.sym} 1060 690 0 1 {name=l67 lab=SN1F[15:1]}
C {devices/lab_pin.sym} 1060 660 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 780 0 0 {name=MNS1F[15:1] L=0.5 W=4 nf=2 mult=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 750 0 1 {name=l69 lab=SN1F[15:1]}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l70 lab=VBNF}
C {devices/lab_pin.sym} 1060 810 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1060 780 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1640 300 0 0 {name=MPS2F[15:1] L=0.5 W=24 nf=4 mult=1 ad=5.22 as=5.22 pd=37.74 ps=37.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 270 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l74 lab=VBPF}
C {devices/lab_pin.sym} 1660 330 0 1 {name=l75 lab=SP2F[15:1]}
C {devices/lab_pin.sym} 1660 300 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1640 420 0 0 {name=MPW2F[15:1] L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 390 0 1 {name=l77 lab=SP2F[15:1]}
C {devices/lab_pin.sym} 1620 420 0 0 {name=l78 lab=AF[15:1]}
C {devices/lab_pin.sym} 1660 450 0 1 {name=l79 lab=BF[15:1]}
C {devices/lab_pin.sym} 1660 420 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1640 540 0 0 {name=MNW2F[15:1] L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 510 0 1 {name=l81 lab=BF[15:1]}
C {devices/lab_pin.sym} 1620 540 0 0 {name=l82 lab=AF[15:1]}
C {devices/lab_pin.sym} 1660 570 0 1 {name=l83 lab=SN2F[15:1]}
C {devices/lab_pin.sym} 1660 540 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1640 660 0 0 {name=MNS2F[15:1] L=0.5 W=4 nf=2 mult=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 630 0 1 {name=l85 lab=SN2F[15:1]}
C {devices/lab_pin.sym} 1620 660 0 0 {name=l86 lab=VBNF}
C {devices/lab_pin.sym} 1660 690 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1660 660 0 1 {name=l88 lab=VSS}
T {selector and stage driver} 2300 220 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 300 0 0 {name=MGSN[15:1] L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pass gate, same for both branches} 2380 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2360 270 0 1 {name=l89 lab=BS[15:1]}
C {devices/lab_pin.sym} 2320 300 0 0 {name=l90 lab=T[15:1]}
C {devices/lab_pin.sym} 2360 330 0 1 {name=l91 lab=M[15:1]}
C {devices/lab_pin.sym} 2360 300 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2340 420 0 0 {name=MGSP[15:1] L=0.15 W=1.68 nf=1 mult=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 390 0 1 {name=l93 lab=M[15:1]}
C {devices/lab_pin.sym} 2320 420 0 0 {name=l94 lab=TN[15:1]}
C {devices/lab_pin.sym} 2360 450 0 1 {name=l95 lab=BS[15:1]}
C {devices/lab_pin.sym} 2360 420 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2640 300 0 0 {name=MGFN[15:1] L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 270 0 1 {name=l97 lab=BF[15:1]}
C {devices/lab_pin.sym} 2620 300 0 0 {name=l98 lab=TN[15:1]}
C {devices/lab_pin.sym} 2660 330 0 1 {name=l99 lab=M[15:1]}
C {devices/lab_pin.sym} 2660 300 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2640 420 0 0 {name=MGFP[15:1] L=0.15 W=1.68 nf=1 mult=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 390 0 1 {name=l101 lab=M[15:1]}
C {devices/lab_pin.sym} 2620 420 0 0 {name=l102 lab=T[15:1]}
C {devices/lab_pin.sym} 2660 450 0 1 {name=l103 lab=BF[15:1]}
C {devices/lab_pin.sym} 2660 420 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2340 600 0 0 {name=MOP[15:1] L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives both cells of the next stage} 2380 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2360 570 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 2320 600 0 0 {name=l106 lab=M[15:1]}
C {devices/lab_pin.sym} 2360 630 0 1 {name=l107 lab=S[16:2]}
C {devices/lab_pin.sym} 2360 600 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2340 720 0 0 {name=MON[15:1] L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 690 0 1 {name=l109 lab=S[16:2]}
C {devices/lab_pin.sym} 2320 720 0 0 {name=l110 lab=M[15:1]}
C {devices/lab_pin.sym} 2360 750 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 2360 720 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2640 600 0 0 {name=MTP[15:1] L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {local select complement} 2680 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2660 570 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 2620 600 0 0 {name=l114 lab=T[15:1]}
C {devices/lab_pin.sym} 2660 630 0 1 {name=l115 lab=TN[15:1]}
C {devices/lab_pin.sym} 2660 600 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2640 720 0 0 {name=MTN[15:1] L=0.15 W=0.42 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 690 0 1 {name=l117 lab=TN[15:1]}
C {devices/lab_pin.sym} 2620 720 0 0 {name=l118 lab=T[15:1]}
C {devices/lab_pin.sym} 2660 750 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 2660 720 0 1 {name=l120 lab=VSS}
T {input buffer and output driver} -600 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -560 -200 0 0 {name=MIP1 L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {input buffer} -520 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -540 -230 0 1 {name=l121 lab=VDD}
C {devices/lab_pin.sym} -580 -200 0 0 {name=l122 lab=IN}
C {devices/lab_pin.sym} -540 -170 0 1 {name=l123 lab=INN}
C {devices/lab_pin.sym} -540 -200 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -560 -80 0 0 {name=MIN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -540 -110 0 1 {name=l125 lab=INN}
C {devices/lab_pin.sym} -580 -80 0 0 {name=l126 lab=IN}
C {devices/lab_pin.sym} -540 -50 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} -540 -80 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -260 -200 0 0 {name=MIP2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same drive as a stage driver} -220 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -240 -230 0 1 {name=l129 lab=VDD}
C {devices/lab_pin.sym} -280 -200 0 0 {name=l130 lab=INN}
C {devices/lab_pin.sym} -240 -170 0 1 {name=l131 lab=S[1]}
C {devices/lab_pin.sym} -240 -200 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -260 -80 0 0 {name=MIN2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -240 -110 0 1 {name=l133 lab=S[1]}
C {devices/lab_pin.sym} -280 -80 0 0 {name=l134 lab=INN}
C {devices/lab_pin.sym} -240 -50 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} -240 -80 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 40 -200 0 0 {name=MXP L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {restores polarity, drives the receiver flip-flop} 80 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 60 -230 0 1 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l138 lab=S[16]}
C {devices/lab_pin.sym} 60 -170 0 1 {name=l139 lab=OUT}
C {devices/lab_pin.sym} 60 -200 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 40 -80 0 0 {name=MXN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 -110 0 1 {name=l141 lab=OUT}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l142 lab=S[16]}
C {devices/lab_pin.sym} 60 -50 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 60 -80 0 1 {name=l144 lab=VSS}
