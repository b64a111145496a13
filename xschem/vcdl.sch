v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcdl.sch: current-starved delay line, 12 taps and a dummy} -600 -900 0 0 0.5 0.5 {}
T {Stage k (arrays [13:0]): gated starved cell identical to the vernier fast cell, with C_X on both nodes.
Stage 0 is a pre-stage, so stage 1 and the REFB tap see the same ramp as every tap. Stage 13 is the load dummy.
The enable is tied on, so the stage keeps the vernier cell's stack and its exact I(V).} -600 -840 0 0 0.3 0.3 {}
C {devices/ipin.sym} -560 -760 0 0 {name=p1 lab=REF}
C {devices/ipin.sym} -560 -730 0 0 {name=p2 lab=VCTRL}
C {devices/opin.sym} -400 -760 0 0 {name=p3 lab=REFB}
C {devices/opin.sym} -400 -730 0 0 {name=p4 lab=P[12:1]}
C {devices/opin.sym} -400 -700 0 0 {name=p5 lab=P10B}
C {devices/opin.sym} -400 -670 0 0 {name=p6 lab=VBN}
C {devices/opin.sym} -400 -640 0 0 {name=p7 lab=VBP}
C {devices/iopin.sym} -400 -610 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 -580 0 0 {name=p9 lab=VSS}

T {bias generator} -600 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -560 -300 0 0 {name=MNC L=0.5 W=12 nf=6 mult=1 ad=1.8 as=1.8 pd=15 ps=15 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {3 starve units: VBN sits above VCTRL,
so slow_cold reaches 470 ps below VDD-0.5} -520 -280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -540 -330 0 1 {name=l1 lab=VBP}
C {devices/lab_pin.sym} -580 -300 0 0 {name=l2 lab=VCTRL}
C {devices/lab_pin.sym} -540 -270 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -540 -300 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -560 -420 0 0 {name=MPD L=0.5 W=24 nf=4 mult=1 ad=3.6 as=3.6 pd=26 ps=26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {diode, same unit as the PMOS starve} -520 -440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -540 -450 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -580 -420 0 0 {name=l6 lab=VBP}
C {devices/lab_pin.sym} -540 -390 0 1 {name=l7 lab=VBP}
C {devices/lab_pin.sym} -540 -420 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -260 -420 0 0 {name=MPM L=0.5 W=24 nf=4 mult=1 ad=3.6 as=3.6 pd=26 ps=26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1:1 mirror into the NMOS diode} -220 -440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -240 -450 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -280 -420 0 0 {name=l10 lab=VBP}
C {devices/lab_pin.sym} -240 -390 0 1 {name=l11 lab=VBN}
C {devices/lab_pin.sym} -240 -420 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -260 -300 0 0 {name=MND L=0.5 W=4 nf=2 mult=1 ad=0.6 as=0.6 pd=5 ps=5 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {diode, same unit as the NMOS starve} -220 -280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -240 -330 0 1 {name=l13 lab=VBN}
C {devices/lab_pin.sym} -280 -300 0 0 {name=l14 lab=VBN}
C {devices/lab_pin.sym} -240 -270 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -240 -300 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 40 -300 0 0 {name=MDN L=2 W=10 nf=2 mult=1 ad=1.5 as=1.5 pd=12 ps=12 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {~170 fF decap holds VBN against stage kick-back} 80 -280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 60 -330 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l18 lab=VBN}
C {devices/lab_pin.sym} 60 -270 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 60 -300 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 40 -420 0 0 {name=MDP L=2 W=10 nf=2 mult=1 ad=1.5 as=1.5 pd=12 ps=12 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {decap to VDD, so VBP rides with VDD} 80 -440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 60 -450 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 20 -420 0 0 {name=l22 lab=VBP}
C {devices/lab_pin.sym} 60 -390 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 60 -420 0 1 {name=l24 lab=VDD}

T {REF buffer and REFB driver} -600 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -560 -60 0 0 {name=MRP1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {restores the 50 ps REF edge} -520 -80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -540 -90 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} -580 -60 0 0 {name=l26 lab=REF}
C {devices/lab_pin.sym} -540 -30 0 1 {name=l27 lab=REFN}
C {devices/lab_pin.sym} -540 -60 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -560 60 0 0 {name=MRN1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -540 30 0 1 {name=l29 lab=REFN}
C {devices/lab_pin.sym} -580 60 0 0 {name=l30 lab=REF}
C {devices/lab_pin.sym} -540 90 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} -540 60 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -360 -60 0 0 {name=MRP2 L=0.15 W=6 nf=2 mult=1 ad=0.87 as=0.87 pd=7.16 ps=7.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives the pre-stage} -320 -80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -340 -90 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} -380 -60 0 0 {name=l34 lab=REFN}
C {devices/lab_pin.sym} -340 -30 0 1 {name=l35 lab=LIN}
C {devices/lab_pin.sym} -340 -60 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -360 60 0 0 {name=MRN2 L=0.15 W=3 nf=2 mult=1 ad=0.44 as=0.44 pd=4.16 ps=4.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -340 30 0 1 {name=l37 lab=LIN}
C {devices/lab_pin.sym} -380 60 0 0 {name=l38 lab=REFN}
C {devices/lab_pin.sym} -340 90 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} -340 60 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 40 -60 0 0 {name=MRP4 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same as a tap driver, on the pre-stage tap} 80 -80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 60 -90 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l50 lab=TB[0]}
C {devices/lab_pin.sym} 60 -30 0 1 {name=l51 lab=REFB}
C {devices/lab_pin.sym} 60 -60 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 40 60 0 0 {name=MRN4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 30 0 1 {name=l53 lab=REFB}
C {devices/lab_pin.sym} 20 60 0 0 {name=l54 lab=TB[0]}
C {devices/lab_pin.sym} 60 90 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 60 60 0 1 {name=l56 lab=VSS}

T {stages [13:0], first inverter (gated, enable tied on)} -600 200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -560 300 0 0 {name=MPS1[13:0] L=0.5 W=24 nf=4 mult=1 ad=3.6 as=3.6 pd=26 ps=26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {starve P, 12 um2 for matching} -520 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -540 270 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} -580 300 0 0 {name=l58 lab=VBP}
C {devices/lab_pin.sym} -540 330 0 1 {name=l59 lab=SP1[13:0]}
C {devices/lab_pin.sym} -540 300 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -560 420 0 0 {name=MPW1[13:0] L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {switch, wide so the starve sets the current} -520 400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -540 390 0 1 {name=l61 lab=SP1[13:0]}
C {devices/lab_pin.sym} -580 420 0 0 {name=l62 lab=L[12:0],LIN}
C {devices/lab_pin.sym} -540 450 0 1 {name=l63 lab=A[13:0]}
C {devices/lab_pin.sym} -540 420 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -260 420 0 0 {name=MPH1[13:0] L=0.15 W=0.42 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {hold-off device, off here, kept for equal load} -220 400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -240 390 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} -280 420 0 0 {name=l66 lab=VDD}
C {devices/lab_pin.sym} -240 450 0 1 {name=l67 lab=A[13:0]}
C {devices/lab_pin.sym} -240 420 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -560 540 0 0 {name=MNW1[13:0] L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {switch} -520 520 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -540 510 0 1 {name=l69 lab=A[13:0]}
C {devices/lab_pin.sym} -580 540 0 0 {name=l70 lab=L[12:0],LIN}
C {devices/lab_pin.sym} -540 570 0 1 {name=l71 lab=NE1[13:0]}
C {devices/lab_pin.sym} -540 540 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -560 660 0 0 {name=MNE1[13:0] L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {enable, tied on, 2x switch width} -520 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -540 630 0 1 {name=l73 lab=NE1[13:0]}
C {devices/lab_pin.sym} -580 660 0 0 {name=l74 lab=VDD}
C {devices/lab_pin.sym} -540 690 0 1 {name=l75 lab=SN1[13:0]}
C {devices/lab_pin.sym} -540 660 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -560 780 0 0 {name=MNS1[13:0] L=0.5 W=4 nf=2 mult=1 ad=0.6 as=0.6 pd=5 ps=5 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {starve N, 2 um2 for matching} -520 760 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -540 750 0 1 {name=l77 lab=SN1[13:0]}
C {devices/lab_pin.sym} -580 780 0 0 {name=l78 lab=VBN}
C {devices/lab_pin.sym} -540 810 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} -540 780 0 1 {name=l80 lab=VSS}

T {second inverter} 0 200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 300 0 0 {name=MPS2[13:0] L=0.5 W=24 nf=4 mult=1 ad=3.6 as=3.6 pd=26 ps=26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {starve P} 80 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 60 270 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 20 300 0 0 {name=l82 lab=VBP}
C {devices/lab_pin.sym} 60 330 0 1 {name=l83 lab=SP2[13:0]}
C {devices/lab_pin.sym} 60 300 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 40 420 0 0 {name=MPW2[13:0] L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {switch} 80 400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 60 390 0 1 {name=l85 lab=SP2[13:0]}
C {devices/lab_pin.sym} 20 420 0 0 {name=l86 lab=A[13:0]}
C {devices/lab_pin.sym} 60 450 0 1 {name=l87 lab=L[13:0]}
C {devices/lab_pin.sym} 60 420 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 40 540 0 0 {name=MNW2[13:0] L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {switch} 80 520 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 60 510 0 1 {name=l89 lab=L[13:0]}
C {devices/lab_pin.sym} 20 540 0 0 {name=l90 lab=A[13:0]}
C {devices/lab_pin.sym} 60 570 0 1 {name=l91 lab=SN2[13:0]}
C {devices/lab_pin.sym} 60 540 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 40 660 0 0 {name=MNS2[13:0] L=0.5 W=4 nf=2 mult=1 ad=0.6 as=0.6 pd=5 ps=5 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {starve N} 80 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 60 630 0 1 {name=l93 lab=SN2[13:0]}
C {devices/lab_pin.sym} 20 660 0 0 {name=l94 lab=VBN}
C {devices/lab_pin.sym} 60 690 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 60 660 0 1 {name=l96 lab=VSS}

T {C_X and tap buffers} 400 200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 300 0 0 {name=MCA[13:0] L=0.15 W=14.7 nf=35 mult=1 ad=2.2 as=2.2 pd=31 ps=31 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {C_X: 35 units of the dC gate, sets step/t_D} 480 280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 460 270 0 1 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 420 300 0 0 {name=l98 lab=A[13:0]}
C {devices/lab_pin.sym} 460 330 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 460 300 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 440 420 0 0 {name=MCB[13:0] L=0.15 W=14.7 nf=35 mult=1 ad=2.2 as=2.2 pd=31 ps=31 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {C_X on the stage output} 480 400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 460 390 0 1 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 420 420 0 0 {name=l102 lab=L[13:0]}
C {devices/lab_pin.sym} 460 450 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 460 420 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 440 540 0 0 {name=MTP1[13:0] L=0.15 W=0.84 nf=1 mult=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {tap buffer, light load on the line} 480 520 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 460 510 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 420 540 0 0 {name=l106 lab=L[13:0]}
C {devices/lab_pin.sym} 460 570 0 1 {name=l107 lab=TB[13:0]}
C {devices/lab_pin.sym} 460 540 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 440 660 0 0 {name=MTN1[13:0] L=0.15 W=0.42 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 630 0 1 {name=l109 lab=TB[13:0]}
C {devices/lab_pin.sym} 420 660 0 0 {name=l110 lab=L[13:0]}
C {devices/lab_pin.sym} 460 690 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 460 660 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 740 540 0 0 {name=MTP2[12:1] L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {tap driver into the selector} 780 520 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 760 510 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 720 540 0 0 {name=l114 lab=TB[12:1]}
C {devices/lab_pin.sym} 760 570 0 1 {name=l115 lab=P[12:1]}
C {devices/lab_pin.sym} 760 540 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 740 660 0 0 {name=MTN2[12:1] L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 630 0 1 {name=l117 lab=P[12:1]}
C {devices/lab_pin.sym} 720 660 0 0 {name=l118 lab=TB[12:1]}
C {devices/lab_pin.sym} 760 690 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 760 660 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 440 780 0 0 {name=MSP1[13:0] L=0.15 W=0.84 nf=1 mult=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {spare buffer on every stage, so P10B loads tap 10 like the rest} 480 760 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 460 750 0 1 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 420 780 0 0 {name=l122 lab=L[13:0]}
C {devices/lab_pin.sym} 460 810 0 1 {name=l123 lab=SB[13:0]}
C {devices/lab_pin.sym} 460 780 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 440 900 0 0 {name=MSN1[13:0] L=0.15 W=0.42 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 870 0 1 {name=l125 lab=SB[13:0]}
C {devices/lab_pin.sym} 420 900 0 0 {name=l126 lab=L[13:0]}
C {devices/lab_pin.sym} 460 930 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 460 900 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 740 780 0 0 {name=MSP2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {P10B driver, to the modulator clock} 780 760 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 760 750 0 1 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 720 780 0 0 {name=l130 lab=SB[10]}
C {devices/lab_pin.sym} 760 810 0 1 {name=l131 lab=P10B}
C {devices/lab_pin.sym} 760 780 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 740 900 0 0 {name=MSN2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 870 0 1 {name=l133 lab=P10B}
C {devices/lab_pin.sym} 720 900 0 0 {name=l134 lab=SB[10]}
C {devices/lab_pin.sym} 760 930 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 760 900 0 1 {name=l136 lab=VSS}
