v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vernier.sch: 15-stage switched-load vernier line} -400 -560 0 0 0.5 0.5 {}
C {devices/ipin.sym} -360 -460 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -240 -460 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} -360 -430 0 0 {name=p3 lab=T[15:1]}
C {devices/ipin.sym} -360 -400 0 0 {name=p4 lab=VBNF}
C {devices/ipin.sym} -360 -370 0 0 {name=p5 lab=VBPF}
C {devices/iopin.sym} -240 -430 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -240 -400 0 0 {name=p7 lab=VSS}

T {input buffer and lead-in cell} -400 -300 0 0 0.3 0.3 {}
T {The lead-in cell gives stage 1 the same input ramp as every later stage.} -400 -270 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -160 0 0 {name=MIP L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -190 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -280 -160 0 1 {name=l2 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 -60 0 0 {name=MIN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -280 -60 0 1 {name=l4 lab=VSS}
N -320 -160 -320 -110 {lab=IN}
N -320 -110 -320 -60 {lab=IN}
N -380 -110 -320 -110 {lab=IN}
C {devices/lab_pin.sym} -380 -110 0 0 {name=l5 lab=IN}
N -280 -130 -280 -110 {lab=INB}
N -280 -110 -280 -90 {lab=INB}
N -280 -110 -180 -110 {lab=INB}
C {xschem/dcell.sym} -100 -30 0 0 {name=xlead}
N -180 -110 -180 -110 {lab=INB}
C {devices/lab_pin.sym} -180 -110 0 0 {name=l6 lab=INB}
C {devices/lab_pin.sym} -180 -70 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -180 -50 0 0 {name=l8 lab=VDD}
C {devices/lab_pin.sym} -180 -10 0 0 {name=l9 lab=VBNF}
C {devices/lab_pin.sym} -180 10 0 0 {name=l10 lab=VBPF}
C {devices/lab_pin.sym} -20 -110 0 1 {name=l11 lab=N[0]}
C {devices/lab_pin.sym} -20 -70 0 1 {name=l12 lab=LEADTAP}
C {devices/lab_pin.sym} -20 30 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} -20 50 0 1 {name=l14 lab=VSS}

T {15 stages} 160 -300 0 0 0.3 0.3 {}
T {Stage k adds its dC while T[k] is high. No selector stands in the path, so a code
change moves a little charge on a node and makes no edge.} 160 -270 0 0 0.16 0.16 {}
C {xschem/dcell.sym} 300 -30 0 0 {name=xstage[15:1]}
C {devices/lab_pin.sym} 220 -110 0 0 {name=l15 lab=N[14:0]}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l16 lab=S[15:1]}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l17 lab=SB[15:1]}
C {devices/lab_pin.sym} 220 -10 0 0 {name=l18 lab=VBNF}
C {devices/lab_pin.sym} 220 10 0 0 {name=l19 lab=VBPF}
C {devices/lab_pin.sym} 380 -110 0 1 {name=l20 lab=N[15:1]}
C {devices/lab_pin.sym} 380 -70 0 1 {name=l21 lab=TAP[15:1]}
C {devices/lab_pin.sym} 380 30 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 380 50 0 1 {name=l23 lab=VSS}
C {devices/capa.sym} 480 20 0 0 {name=CTAP[15:1] m=1 value=1f lvs_ignore=true}
T {tap wire, as in the delay line} 500 40 0 0 0.16 0.16 {}
C {devices/lab_pin.sym} 480 -10 0 1 {name=l24 lab=TAP[15:1]}
C {devices/lab_pin.sym} 480 50 0 1 {name=l25 lab=VSS}

T {select drivers} 160 160 0 0 0.3 0.3 {}
T {Local drivers hold S and SB stiff against the few fC that dC's channel draws on each edge.} 160 190 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 280 0 0 {name=MBP[15:1] L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 250 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 240 280 0 1 {name=l27 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 220 380 0 0 {name=MBN[15:1] L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 410 0 1 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 240 380 0 1 {name=l29 lab=VSS}
N 200 280 200 330 {lab=T[15:1]}
N 200 330 200 380 {lab=T[15:1]}
N 140 330 200 330 {lab=T[15:1]}
C {devices/lab_pin.sym} 140 330 0 0 {name=l30 lab=T[15:1]}
N 240 310 240 330 {lab=SB[15:1]}
N 240 330 240 350 {lab=SB[15:1]}
N 240 330 360 330 {lab=SB[15:1]}
C {sky130_fd_pr/pfet_01v8.sym} 380 280 0 0 {name=MSP[15:1] L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 250 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 400 280 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 380 380 0 0 {name=MSN[15:1] L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 410 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 400 380 0 1 {name=l34 lab=VSS}
N 360 280 360 330 {lab=SB[15:1]}
N 360 330 360 380 {lab=SB[15:1]}
N 400 310 400 330 {lab=S[15:1]}
N 400 330 400 350 {lab=S[15:1]}
N 400 330 460 330 {lab=S[15:1]}
C {devices/lab_pin.sym} 460 330 0 1 {name=l35 lab=S[15:1]}
C {devices/lab_pin.sym} 300 330 0 1 {name=l36 lab=SB[15:1]}

T {lead-out cell and output stages} 640 -300 0 0 0.3 0.3 {}
T {The lead-out cell gives stage 15 the same node load as every other stage.} 640 -270 0 0 0.16 0.16 {}
C {xschem/dcell.sym} 760 -30 0 0 {name=xlast}
C {devices/lab_pin.sym} 680 -110 0 0 {name=l37 lab=N[15]}
C {devices/lab_pin.sym} 680 -70 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 680 -50 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 680 -10 0 0 {name=l40 lab=VBNF}
C {devices/lab_pin.sym} 680 10 0 0 {name=l41 lab=VBPF}
C {devices/lab_pin.sym} 840 -110 0 1 {name=l42 lab=LASTY}
C {devices/lab_pin.sym} 840 30 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 840 50 0 1 {name=l44 lab=VSS}
N 840 -70 870 -70 {lab=LASTB}
N 870 -70 900 -70 {lab=LASTB}
C {devices/lab_pin.sym} 900 -70 0 1 {name=l50 lab=LASTB}
C {devices/capa.sym} 870 -40 0 0 {name=CLAST m=1 value=1f lvs_ignore=true}
T {tap wire} 890 -30 0 0 0.16 0.16 {}
C {devices/lab_pin.sym} 870 -10 0 0 {name=l51 lab=VSS}

T {Low Vt, so that a supply edge moves the output edge little:
the code-0 and code-15 edges leave the lane 150 ps apart, and
a supply edge between them counts in full.} 940 -220 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -120 0 0 {name=MXP L=0.35 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1000 -150 0 1 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 1000 -120 0 1 {name=l53 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 -20 0 0 {name=MXN L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1000 10 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 1000 -20 0 1 {name=l55 lab=VSS}
N 960 -120 960 -70 {lab=LASTY}
N 960 -70 960 -20 {lab=LASTY}
N 920 -70 960 -70 {lab=LASTY}
C {devices/lab_pin.sym} 920 -70 0 0 {name=l56 lab=LASTY}
N 1000 -90 1000 -70 {lab=OUTB}
N 1000 -70 1000 -50 {lab=OUTB}
N 1000 -70 1160 -70 {lab=OUTB}
C {devices/lab_pin.sym} 1080 -70 0 1 {name=l57 lab=OUTB}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 -120 0 0 {name=MOP L=0.35 W=7 nf=2 mult=1 ad=1.015 as=2.03 pd=7.58 ps=15.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {drives the receiver flip-flop} 1240 -140 0 0 0.16 0.16 {}
C {devices/lab_pin.sym} 1200 -150 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1200 -120 0 1 {name=l46 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1180 -20 0 0 {name=MON L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1200 10 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1200 -20 0 1 {name=l48 lab=VSS}
N 1160 -120 1160 -70 {lab=OUTB}
N 1160 -70 1160 -20 {lab=OUTB}
N 1200 -90 1200 -70 {lab=OUT}
N 1200 -70 1200 -50 {lab=OUT}
N 1200 -70 1280 -70 {lab=OUT}
C {devices/lab_pin.sym} 1280 -70 0 1 {name=l49 lab=OUT}
