v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cpbuf.sch: dump-node follower of the charge pump} -400 -300 0 0 0.4 0.4 {}
T {Written by xschem/drawing/gen_cpbuf.py. Edit the script and rerun it.} -400 -250 0 0 0.2 0.2 {}
C {devices/ipin.sym} -380 -220 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -380 -190 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -380 -160 0 0 {name=p3 lab=OUT}
C {devices/ipin.sym} -380 -130 0 0 {name=p4 lab=VBN}
C {devices/iopin.sym} -380 -100 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -380 -70 0 0 {name=p6 lab=VSS}
T {Low-threshold pair and load, so the follower spans the lock window at slow_cold} -400 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M3 L=2 W=8 nf=2 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 -30 20 -40 {lab=VDD}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l1 sig_type=std_logic lab=VDD}
N -20 0 -20 30 {}
N -20 30 20 30 {}
N 20 0 40 0 {lab=VDD}
C {devices/lab_pin.sym} 40 0 0 1 {name=l2 sig_type=std_logic lab=VDD}
T {mirror diode, low V_SG for headroom} 60 -30 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=M1 L=2 W=8 nf=2 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 20 30 20 70 {}
N 20 30 -20 30 {lab=d1}
C {devices/lab_pin.sym} -20 30 0 0 {name=l3 sig_type=std_logic lab=d1}
N -20 100 -40 100 {lab=INP}
C {devices/lab_pin.sym} -40 100 0 0 {name=l4 sig_type=std_logic lab=INP}
N 20 100 40 100 {lab=VSS}
C {devices/lab_pin.sym} 40 100 0 1 {name=l5 sig_type=std_logic lab=VSS}
T {long pair: 39 dB, offset under 12 mV} 60 70 0 0 0.16 0.16 {}
N 20 130 20 140 {lab=tail}
C {devices/lab_pin.sym} 20 140 0 1 {name=l6 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M4 L=2 W=8 nf=2 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 320 -30 320 -40 {lab=VDD}
C {devices/lab_pin.sym} 320 -40 0 1 {name=l7 sig_type=std_logic lab=VDD}
N 280 0 260 0 {lab=d1}
C {devices/lab_pin.sym} 260 0 0 0 {name=l8 sig_type=std_logic lab=d1}
N 320 0 340 0 {lab=VDD}
C {devices/lab_pin.sym} 340 0 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=M2 L=2 W=8 nf=2 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 320 30 320 70 {}
N 320 30 280 30 {lab=OUT}
C {devices/lab_pin.sym} 280 30 0 0 {name=l10 sig_type=std_logic lab=OUT}
N 280 100 260 100 {lab=INN}
C {devices/lab_pin.sym} 260 100 0 0 {name=l11 sig_type=std_logic lab=INN}
N 320 100 340 100 {lab=VSS}
C {devices/lab_pin.sym} 340 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MT L=0.5 W=6.7 nf=1 mult=1 ad=1.943 as=1.943 pd=13.98 ps=13.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 130 320 170 {}
N 320 130 280 130 {lab=tail}
C {devices/lab_pin.sym} 280 130 0 0 {name=l13 sig_type=std_logic lab=tail}
N 280 200 260 200 {lab=VBN}
C {devices/lab_pin.sym} 260 200 0 0 {name=l14 sig_type=std_logic lab=VBN}
N 320 200 340 200 {lab=VSS}
C {devices/lab_pin.sym} 340 200 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {3.3 pump bias units, 16 uA: slews the dump node after C1 at 9 mV/ns} 360 170 0 0 0.16 0.16 {}
N 320 230 320 240 {lab=VSS}
C {devices/lab_pin.sym} 320 240 0 1 {name=l16 sig_type=std_logic lab=VSS}
