v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dcell.sch: starved inverting cell with switched load} -200 -460 0 0 0.5 0.5 {}
C {devices/ipin.sym} -160 -360 0 0 {name=p1 lab=A}
C {devices/opin.sym} -40 -360 0 0 {name=p2 lab=Y}
C {devices/opin.sym} -40 -330 0 0 {name=p3 lab=YB}
C {devices/ipin.sym} -160 -330 0 0 {name=p4 lab=S}
C {devices/ipin.sym} -160 -300 0 0 {name=p5 lab=SB}
C {devices/ipin.sym} -160 -270 0 0 {name=p6 lab=VBN}
C {devices/ipin.sym} -160 -240 0 0 {name=p7 lab=VBP}
C {devices/iopin.sym} -40 -300 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -40 -270 0 0 {name=p9 lab=VSS}

T {starved inverter} -80 -230 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MPS L=0.5 W=18 nf=4 mult=1 ad=2.61 as=3.915 pd=19.16 ps=28.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {9 um2 keeps the P current within 2%. Wider
drains dump more charge from SP into Y, which
tilts the step between the corners.} 40 -200 0 0 0.16 0.16 {}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l3 lab=VDD}
N 20 -120 20 -90 {lab=SP}
C {devices/lab_pin.sym} 20 -105 0 1 {name=l4 lab=SP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -60 0 0 {name=MP L=0.35 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {low Vt and wide, so the trip point stays near mid-rail at slow_cold} 40 -80 0 0 0.16 0.16 {}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l5 lab=VDD}
N 20 -30 20 0 {lab=Y}
N 20 0 20 30 {lab=Y}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 60 0 0 {name=MN L=0.15 W=3.5 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 60 0 1 {name=l6 lab=VSS}
N 20 90 20 120 {lab=SN}
C {devices/lab_pin.sym} 20 105 0 1 {name=l7 lab=SN}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MNS L=0.5 W=6 nf=2 mult=1 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {3 um2, N current within 2%} 40 170 0 0 0.16 0.16 {}
C {devices/lab_pin.sym} -20 150 0 0 {name=l8 lab=VBN}
C {devices/lab_pin.sym} 20 150 0 1 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 20 180 0 1 {name=l10 lab=VSS}
N -20 -60 -20 0 {lab=A}
N -20 0 -20 60 {lab=A}
N -100 0 -20 0 {lab=A}
C {devices/lab_pin.sym} -100 0 0 0 {name=l11 lab=A}

N 20 0 180 0 {lab=Y}
N 180 0 300 0 {lab=Y}
N 300 0 420 0 {lab=Y}
N 420 0 600 0 {lab=Y}
C {devices/lab_pin.sym} 520 0 0 1 {name=l12 lab=Y}

T {node load} 160 -230 0 0 0.3 0.3 {}
T {10 low-Vt N/P pairs, the dC units' type.
Their channels stay inverted from the rail
to the next cell's trip point at every corner.} 160 -200 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -90 0 0 {name=MLP L=0.35 W=0.42 nf=1 mult=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l15 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 90 0 0 {name=MLN L=0.35 W=0.42 nf=1 mult=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 60 0 1 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 220 90 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 220 120 0 1 {name=l18 lab=VSS}
N 180 -90 180 0 {lab=Y}
N 180 0 180 90 {lab=Y}
C {devices/capa.sym} 300 60 0 0 {name=CW m=1 value=2f lvs_ignore=true}
T {estimated wire load} 320 80 0 0 0.16 0.16 {}
N 300 0 300 30 {lab=Y}
C {devices/lab_pin.sym} 300 90 0 1 {name=l19 lab=VSS}

T {dC} 400 -230 0 0 0.3 0.3 {}
T {One unit pair whose channels are referred to S and SB.
Selected (S high), the pair inverts like the node load.
Deselected, neither device can invert for any Y,
so only the inversion charge is switched, and the
driver's NMOS on SB is the switch to VSS.
Each unit also adds step to the opposite edge, so
the N unit is 1.6 times the P unit's area to give
equal rising and falling steps.} 400 -200 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 -90 0 0 {name=MCP L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 -120 0 1 {name=l20 lab=S}
C {devices/lab_pin.sym} 460 -90 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 460 -60 0 1 {name=l22 lab=S}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 90 0 0 {name=MCN L=0.57 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 60 0 1 {name=l23 lab=SB}
C {devices/lab_pin.sym} 460 90 0 1 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 460 120 0 1 {name=l25 lab=SB}
N 420 -90 420 0 {lab=Y}
N 420 0 420 90 {lab=Y}

T {tap inverter} 580 -230 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -60 0 0 {name=MYP L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -90 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 640 -60 0 1 {name=l27 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 60 0 0 {name=MYN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 60 0 1 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 640 90 0 1 {name=l29 lab=VSS}
N 600 -60 600 0 {lab=Y}
N 600 0 600 60 {lab=Y}
N 640 -30 640 0 {lab=YB}
N 640 0 640 30 {lab=YB}
N 640 0 720 0 {lab=YB}
C {devices/lab_pin.sym} 720 0 0 1 {name=l30 lab=YB}
