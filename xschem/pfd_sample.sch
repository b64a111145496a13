v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd_sample.sch: tap sampler latch} -600 -560 0 0 0.4 0.4 {}
T {Written by xschem/drawing/gen_pfd.py. Edit the script and rerun it.} -600 -510 0 0 0.2 0.2 {}
C {devices/ipin.sym} -560 -500 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -560 -470 0 0 {name=p2 lab=CK}
C {devices/ipin.sym} -560 -440 0 0 {name=p3 lab=CKB}
C {devices/opin.sym} -560 -410 0 0 {name=p4 lab=S}
C {devices/opin.sym} -560 -380 0 0 {name=p5 lab=SB}
C {devices/iopin.sym} -560 -350 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -560 -320 0 0 {name=p7 lab=VSS}
T {Latch, transparent while CK is low, so it holds the taps as RREF rises} -600 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 0 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -280 -30 -280 -40 {lab=VDD}
C {devices/lab_pin.sym} -280 -40 0 1 {name=l1 sig_type=std_logic lab=VDD}
N -320 0 -340 0 {lab=D}
C {devices/lab_pin.sym} -340 0 0 0 {name=l2 sig_type=std_logic lab=D}
N -280 0 -260 0 {lab=VDD}
C {devices/lab_pin.sym} -260 0 0 1 {name=l3 sig_type=std_logic lab=VDD}
T {input pair: the tap load, as every dummy} -240 -30 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 100 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -280 30 -280 70 {}
N -280 30 -320 30 {lab=x1}
C {devices/lab_pin.sym} -320 30 0 0 {name=l4 sig_type=std_logic lab=x1}
N -320 100 -340 100 {lab=CK}
C {devices/lab_pin.sym} -340 100 0 0 {name=l5 sig_type=std_logic lab=CK}
N -280 100 -260 100 {lab=VDD}
C {devices/lab_pin.sym} -260 100 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 200 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -280 130 -280 170 {}
N -280 130 -320 130 {lab=SB}
C {devices/lab_pin.sym} -320 130 0 0 {name=l7 sig_type=std_logic lab=SB}
N -320 200 -340 200 {lab=CKB}
C {devices/lab_pin.sym} -340 200 0 0 {name=l8 sig_type=std_logic lab=CKB}
N -280 200 -260 200 {lab=VSS}
C {devices/lab_pin.sym} -260 200 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 300 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -280 230 -280 270 {}
N -280 230 -320 230 {lab=x2}
C {devices/lab_pin.sym} -320 230 0 0 {name=l10 sig_type=std_logic lab=x2}
N -320 300 -340 300 {lab=D}
C {devices/lab_pin.sym} -340 300 0 0 {name=l11 sig_type=std_logic lab=D}
N -280 300 -260 300 {lab=VSS}
C {devices/lab_pin.sym} -260 300 0 1 {name=l12 sig_type=std_logic lab=VSS}
N -280 330 -280 340 {lab=VSS}
C {devices/lab_pin.sym} -280 340 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MP3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 130 20 170 {}
N -20 100 -40 100 {}
N -40 100 -40 200 {}
N -40 200 -20 200 {}
N -40 150 -60 150 {lab=SB}
C {devices/lab_pin.sym} -60 150 0 0 {name=l14 sig_type=std_logic lab=SB}
N 20 150 60 150 {lab=S}
C {devices/lab_pin.sym} 60 150 0 1 {name=l15 sig_type=std_logic lab=S}
N 20 70 20 60 {lab=VDD}
C {devices/lab_pin.sym} 20 60 0 1 {name=l16 sig_type=std_logic lab=VDD}
N 20 100 40 100 {lab=VDD}
C {devices/lab_pin.sym} 40 100 0 1 {name=l17 sig_type=std_logic lab=VDD}
N 20 230 20 240 {lab=VSS}
C {devices/lab_pin.sym} 20 240 0 1 {name=l18 sig_type=std_logic lab=VSS}
N 20 200 40 200 {lab=VSS}
C {devices/lab_pin.sym} 40 200 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {drives the count gates} -40 250 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 320 -30 320 -40 {lab=VDD}
C {devices/lab_pin.sym} 320 -40 0 1 {name=l20 sig_type=std_logic lab=VDD}
N 280 0 260 0 {lab=S}
C {devices/lab_pin.sym} 260 0 0 0 {name=l21 sig_type=std_logic lab=S}
N 320 0 340 0 {lab=VDD}
C {devices/lab_pin.sym} 340 0 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {weak keeper} 360 -30 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MP5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 320 30 320 70 {}
N 320 30 280 30 {lab=x3}
C {devices/lab_pin.sym} 280 30 0 0 {name=l23 sig_type=std_logic lab=x3}
N 280 100 260 100 {lab=CKB}
C {devices/lab_pin.sym} 260 100 0 0 {name=l24 sig_type=std_logic lab=CKB}
N 320 100 340 100 {lab=VDD}
C {devices/lab_pin.sym} 340 100 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 130 320 170 {}
N 320 130 280 130 {lab=SB}
C {devices/lab_pin.sym} 280 130 0 0 {name=l26 sig_type=std_logic lab=SB}
N 280 200 260 200 {lab=CK}
C {devices/lab_pin.sym} 260 200 0 0 {name=l27 sig_type=std_logic lab=CK}
N 320 200 340 200 {lab=VSS}
C {devices/lab_pin.sym} 340 200 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 230 320 270 {}
N 320 230 280 230 {lab=x4}
C {devices/lab_pin.sym} 280 230 0 0 {name=l29 sig_type=std_logic lab=x4}
N 280 300 260 300 {lab=S}
C {devices/lab_pin.sym} 260 300 0 0 {name=l30 sig_type=std_logic lab=S}
N 320 300 340 300 {lab=VSS}
C {devices/lab_pin.sym} 340 300 0 1 {name=l31 sig_type=std_logic lab=VSS}
N 320 330 320 340 {lab=VSS}
C {devices/lab_pin.sym} 320 340 0 1 {name=l32 sig_type=std_logic lab=VSS}
