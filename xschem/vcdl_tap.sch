v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcdl_tap.sch: tap buffer of the delay line} -400 -300 0 0 0.4 0.4 {}
T {Written by xschem/drawing/gen_vcdl.py. Edit the script and rerun it.} -400 -250 0 0 0.2 0.2 {}
C {devices/ipin.sym} -380 -220 0 0 {name=p1 lab=A}
C {devices/opin.sym} -380 -190 0 0 {name=p2 lab=Y}
C {devices/opin.sym} -380 -160 0 0 {name=p3 lab=YC}
C {devices/iopin.sym} -380 -130 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -380 -100 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 30 20 70 {}
N -20 0 -40 0 {}
N -40 0 -40 100 {}
N -40 100 -20 100 {}
N -40 50 -60 50 {lab=A}
C {devices/lab_pin.sym} -60 50 0 0 {name=l1 sig_type=std_logic lab=A}
N 20 50 60 50 {lab=mid}
C {devices/lab_pin.sym} 60 50 0 1 {name=l2 sig_type=std_logic lab=mid}
N 20 -30 20 -40 {lab=VDD}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l3 sig_type=std_logic lab=VDD}
N 20 0 40 0 {lab=VDD}
C {devices/lab_pin.sym} 40 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
N 20 130 20 140 {lab=VSS}
C {devices/lab_pin.sym} 20 140 0 1 {name=l5 sig_type=std_logic lab=VSS}
N 20 100 40 100 {lab=VSS}
C {devices/lab_pin.sym} 40 100 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {light load on the cell tap inverter} -40 150 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 0 0 0 {name=MP2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 250 100 0 0 {name=MN2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 270 30 270 70 {}
N 230 0 210 0 {}
N 210 0 210 100 {}
N 210 100 230 100 {}
N 210 50 190 50 {lab=mid}
C {devices/lab_pin.sym} 190 50 0 0 {name=l7 sig_type=std_logic lab=mid}
N 270 50 310 50 {lab=Y}
C {devices/lab_pin.sym} 310 50 0 1 {name=l8 sig_type=std_logic lab=Y}
N 270 -30 270 -40 {lab=VDD}
C {devices/lab_pin.sym} 270 -40 0 1 {name=l9 sig_type=std_logic lab=VDD}
N 270 0 290 0 {lab=VDD}
C {devices/lab_pin.sym} 290 0 0 1 {name=l10 sig_type=std_logic lab=VDD}
N 270 130 270 140 {lab=VSS}
C {devices/lab_pin.sym} 270 140 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 270 100 290 100 {lab=VSS}
C {devices/lab_pin.sym} 290 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {drives the tap wire, selector and sampler, about 15 fF} 210 150 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MP3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MN3 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 520 30 520 70 {}
N 480 0 460 0 {}
N 460 0 460 100 {}
N 460 100 480 100 {}
N 460 50 440 50 {lab=mid}
C {devices/lab_pin.sym} 440 50 0 0 {name=l13 sig_type=std_logic lab=mid}
N 520 50 560 50 {lab=YC}
C {devices/lab_pin.sym} 560 50 0 1 {name=l14 sig_type=std_logic lab=YC}
N 520 -30 520 -40 {lab=VDD}
C {devices/lab_pin.sym} 520 -40 0 1 {name=l15 sig_type=std_logic lab=VDD}
N 520 0 540 0 {lab=VDD}
C {devices/lab_pin.sym} 540 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
N 520 130 520 140 {lab=VSS}
C {devices/lab_pin.sym} 520 140 0 1 {name=l17 sig_type=std_logic lab=VSS}
N 520 100 540 100 {lab=VSS}
C {devices/lab_pin.sym} 540 100 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {copy: the modulator clock on tap 10 (about 10 fF), a dummy elsewhere} 460 150 0 0 0.16 0.16 {}
