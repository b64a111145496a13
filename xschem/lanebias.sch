v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lanebias.sch: RC filter of the lane bias} -400 -300 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -160 0 0 {name=p1 lab=VBN}
C {devices/ipin.sym} -400 -120 0 0 {name=p2 lab=VBP}
C {devices/opin.sym} -340 -80 0 0 {name=p3 lab=VBNF}
C {devices/opin.sym} -340 -40 0 0 {name=p4 lab=VBPF}
C {devices/iopin.sym} -400 0 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -120 0 0 {name=R1
W=0.69
L=10.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -150 0 1 {name=l1 lab=VBN}
C {devices/lab_pin.sym} 0 -90 0 1 {name=l2 lab=VBNF}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l3 lab=VSS}
T {5.3 kOhm, sets 20 ns with C1 at typical} 40 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 60 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 0 30 0 1 {name=l4 lab=VBNF}
C {devices/lab_pin.sym} 0 90 0 1 {name=l5 lab=VSS}
T {3.6 pF, 36x the 100 fF of starving gate. An edge through the line
couples about 5 fC (15 gates x 0.6 fF Cgd x 0.5 V), which moves
VBNF by 1.4 mV. MIM, because a MOS gate near 0.7 V loses much
of its capacitance.} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 -120 0 0 {name=R2
W=0.69
L=10.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 -150 0 1 {name=l6 lab=VBP}
C {devices/lab_pin.sym} 500 -90 0 1 {name=l7 lab=VBPF}
C {devices/lab_pin.sym} 480 -120 0 0 {name=l8 lab=VSS}
T {same as R1, so both rails settle together} 540 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 60 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 500 30 0 1 {name=l9 lab=VBPF}
C {devices/lab_pin.sym} 500 90 0 1 {name=l10 lab=VDD}
T {same as C1, decoupled to VDD
because VBPF is referred to VDD} 540 40 0 0 0.2 0.2 {}
