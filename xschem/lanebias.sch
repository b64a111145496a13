v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lanebias.sch: RC filter of the lane bias} -400 -340 0 0 0.5 0.5 {}
C {devices/ipin.sym} -360 -260 0 0 {name=p1 lab=VBN}
C {devices/ipin.sym} -360 -230 0 0 {name=p2 lab=VBP}
C {devices/opin.sym} -240 -260 0 0 {name=p3 lab=VBNF}
C {devices/opin.sym} -240 -230 0 0 {name=p4 lab=VBPF}
C {devices/iopin.sym} -240 -200 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -240 -170 0 0 {name=p6 lab=VSS}

T {N rail} -60 -140 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} -60 -60 0 0 {name=l1 lab=VBN}
N -60 -60 0 -60 {lab=VBN}
N 0 -60 0 -30 {lab=VBN}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RN
W=0.69
L=25.6
model=res_high_po
spiceprefix=X
mult=1}
T {13.3 kOhm: at the loop's crossover the lane caps hide behind it} 30 -20 0 0 0.16 0.16 {}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VSS}
N 0 30 0 60 {lab=VBNF}
N 0 60 0 90 {lab=VBNF}
N 0 60 100 60 {lab=VBNF}
C {devices/lab_pin.sym} 100 60 0 1 {name=l3 lab=VBNF}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 120 0 0 {name=CN model=cap_mim_m3_1 W=19.3 L=19.3 MF=1 spiceprefix=X}
T {0.75 pF, plus about 0.45 pF of starve gates,
sets 16 ns. MIM, because a MOS gate near
0.7 V loses much of its capacitance.} 30 100 0 0 0.16 0.16 {}
N 0 150 0 180 {lab=VSS}
C {devices/lab_pin.sym} 0 180 0 0 {name=l4 lab=VSS}

T {P rail} 400 -140 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 400 -60 0 0 {name=l5 lab=VBP}
N 400 -60 460 -60 {lab=VBP}
N 460 -60 460 -30 {lab=VBP}
C {sky130_fd_pr/res_high_po.sym} 460 0 0 0 {name=RP
W=0.69
L=25.6
model=res_high_po
spiceprefix=X
mult=1}
T {same as RN} 490 -20 0 0 0.16 0.16 {}
C {devices/lab_pin.sym} 440 0 0 0 {name=l6 lab=VSS}
N 460 30 460 60 {lab=VBPF}
N 460 60 460 90 {lab=VBPF}
N 460 60 560 60 {lab=VBPF}
C {devices/lab_pin.sym} 560 60 0 1 {name=l7 lab=VBPF}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 120 0 0 {name=CP model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
T {0.49 pF to VDD, because VBPF is referred to VDD.
Smaller than CN by the P starve gates' extra
0.26 pF, so both rails settle together at typical.} 490 100 0 0 0.16 0.16 {}
N 460 150 460 180 {lab=VDD}
C {devices/lab_pin.sym} 460 180 0 0 {name=l8 lab=VDD}
