v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd_flop.sch: edge-triggered set flip-flop with asynchronous reset} -600 -500 0 0 0.4 0.4 {}
T {Written by xschem/drawing/gen_pfd.py. Edit the script and rerun it.} -600 -450 0 0 0.2 0.2 {}
C {devices/ipin.sym} -560 -420 0 0 {name=p1 lab=CK}
C {devices/ipin.sym} -560 -390 0 0 {name=p2 lab=RB}
C {devices/opin.sym} -560 -360 0 0 {name=p3 lab=Q}
C {devices/opin.sym} -560 -330 0 0 {name=p4 lab=QB}
C {devices/iopin.sym} -560 -300 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -560 -270 0 0 {name=p6 lab=VSS}
T {D is tied high: a rising CK sets Q, RB low clears both latches and re-arms after CK falls} -600 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 0 0 0 {name=MPHA L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -280 0 0 0 {name=MPHB L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -400 100 0 0 {name=MNHA L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -400 180 0 0 {name=MNHB L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -380 30 -380 70 {}
N -380 30 -260 30 {}
N -380 -30 -260 -30 {}
N -380 130 -380 150 {}
N -420 0 -440 0 {}
N -440 0 -440 100 {}
N -440 100 -420 100 {}
N -440 50 -460 50 {lab=CK}
C {devices/lab_pin.sym} -460 50 0 0 {name=l1 sig_type=std_logic lab=CK}
N -300 0 -300 60 {}
N -300 60 -320 60 {lab=arm_b}
C {devices/lab_pin.sym} -320 60 0 0 {name=l2 sig_type=std_logic lab=arm_b}
N -420 180 -440 180 {lab=arm_b}
C {devices/lab_pin.sym} -440 180 0 0 {name=l3 sig_type=std_logic lab=arm_b}
N -260 30 -220 30 {lab=hold}
C {devices/lab_pin.sym} -220 30 0 1 {name=l4 sig_type=std_logic lab=hold}
N -380 -30 -380 -40 {lab=VDD}
C {devices/lab_pin.sym} -380 -40 0 1 {name=l5 sig_type=std_logic lab=VDD}
N -380 0 -360 0 {lab=VDD}
C {devices/lab_pin.sym} -360 0 0 1 {name=l6 sig_type=std_logic lab=VDD}
N -260 0 -240 0 {lab=VDD}
C {devices/lab_pin.sym} -240 0 0 1 {name=l7 sig_type=std_logic lab=VDD}
N -380 100 -360 100 {lab=VSS}
C {devices/lab_pin.sym} -360 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
N -380 180 -360 180 {lab=VSS}
C {devices/lab_pin.sym} -360 180 0 1 {name=l9 sig_type=std_logic lab=VSS}
N -380 210 -380 220 {lab=VSS}
C {devices/lab_pin.sym} -380 220 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {static latch gate} -440 230 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 0 0 0 {name=MPAA L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 20 0 0 0 {name=MPAB L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -100 100 0 0 {name=MNAA L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -100 180 0 0 {name=MNAB L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -80 30 -80 70 {}
N -80 30 40 30 {}
N -80 -30 40 -30 {}
N -80 130 -80 150 {}
N -120 0 -140 0 {}
N -140 0 -140 100 {}
N -140 100 -120 100 {}
N -140 50 -160 50 {lab=RB}
C {devices/lab_pin.sym} -160 50 0 0 {name=l11 sig_type=std_logic lab=RB}
N 0 0 0 60 {}
N 0 60 -20 60 {lab=hold}
C {devices/lab_pin.sym} -20 60 0 0 {name=l12 sig_type=std_logic lab=hold}
N -120 180 -140 180 {lab=hold}
C {devices/lab_pin.sym} -140 180 0 0 {name=l13 sig_type=std_logic lab=hold}
N 40 30 80 30 {lab=arm_b}
C {devices/lab_pin.sym} 80 30 0 1 {name=l14 sig_type=std_logic lab=arm_b}
N -80 -30 -80 -40 {lab=VDD}
C {devices/lab_pin.sym} -80 -40 0 1 {name=l15 sig_type=std_logic lab=VDD}
N -80 0 -60 0 {lab=VDD}
C {devices/lab_pin.sym} -60 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
N 40 0 60 0 {lab=VDD}
C {devices/lab_pin.sym} 60 0 0 1 {name=l17 sig_type=std_logic lab=VDD}
N -80 100 -60 100 {lab=VSS}
C {devices/lab_pin.sym} -60 100 0 1 {name=l18 sig_type=std_logic lab=VSS}
N -80 180 -60 180 {lab=VSS}
C {devices/lab_pin.sym} -60 180 0 1 {name=l19 sig_type=std_logic lab=VSS}
N -80 210 -80 220 {lab=VSS}
C {devices/lab_pin.sym} -80 220 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {static latch gate} -140 230 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPA L=0.15 W=1.05 nf=1 mult=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MNA L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 220 30 220 70 {}
N 180 0 160 0 {}
N 160 0 160 100 {}
N 160 100 180 100 {}
N 160 50 140 50 {lab=arm_b}
C {devices/lab_pin.sym} 140 50 0 0 {name=l21 sig_type=std_logic lab=arm_b}
N 220 50 260 50 {lab=arm}
C {devices/lab_pin.sym} 260 50 0 1 {name=l22 sig_type=std_logic lab=arm}
N 220 -30 220 -40 {lab=VDD}
C {devices/lab_pin.sym} 220 -40 0 1 {name=l23 sig_type=std_logic lab=VDD}
N 220 0 240 0 {lab=VDD}
C {devices/lab_pin.sym} 240 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
N 220 130 220 140 {lab=VSS}
C {devices/lab_pin.sym} 220 140 0 1 {name=l25 sig_type=std_logic lab=VSS}
N 220 100 240 100 {lab=VSS}
C {devices/lab_pin.sym} 240 100 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {minimum inverter} 160 150 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 0 0 0 {name=MPSA L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 570 0 0 0 {name=MPSB L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 450 100 0 0 {name=MNSA L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 450 180 0 0 {name=MNSB L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 470 30 470 70 {}
N 470 30 590 30 {}
N 470 -30 590 -30 {}
N 470 130 470 150 {}
N 430 0 410 0 {}
N 410 0 410 100 {}
N 410 100 430 100 {}
N 410 50 390 50 {lab=CK}
C {devices/lab_pin.sym} 390 50 0 0 {name=l27 sig_type=std_logic lab=CK}
N 550 0 550 60 {}
N 550 60 530 60 {lab=arm}
C {devices/lab_pin.sym} 530 60 0 0 {name=l28 sig_type=std_logic lab=arm}
N 430 180 410 180 {lab=arm}
C {devices/lab_pin.sym} 410 180 0 0 {name=l29 sig_type=std_logic lab=arm}
N 590 30 630 30 {lab=set_b}
C {devices/lab_pin.sym} 630 30 0 1 {name=l30 sig_type=std_logic lab=set_b}
N 470 -30 470 -40 {lab=VDD}
C {devices/lab_pin.sym} 470 -40 0 1 {name=l31 sig_type=std_logic lab=VDD}
N 470 0 490 0 {lab=VDD}
C {devices/lab_pin.sym} 490 0 0 1 {name=l32 sig_type=std_logic lab=VDD}
N 590 0 610 0 {lab=VDD}
C {devices/lab_pin.sym} 610 0 0 1 {name=l33 sig_type=std_logic lab=VDD}
N 470 100 490 100 {lab=VSS}
C {devices/lab_pin.sym} 490 100 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 470 180 490 180 {lab=VSS}
C {devices/lab_pin.sym} 490 180 0 1 {name=l35 sig_type=std_logic lab=VSS}
N 470 210 470 220 {lab=VSS}
C {devices/lab_pin.sym} 470 220 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {set gate} 410 230 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 0 0 0 {name=MPKA L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 870 0 0 0 {name=MPKB L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 750 100 0 0 {name=MNKA L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 750 180 0 0 {name=MNKB L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 770 30 770 70 {}
N 770 30 890 30 {}
N 770 -30 890 -30 {}
N 770 130 770 150 {}
N 730 0 710 0 {}
N 710 0 710 100 {}
N 710 100 730 100 {}
N 710 50 690 50 {lab=set_b}
C {devices/lab_pin.sym} 690 50 0 0 {name=l37 sig_type=std_logic lab=set_b}
N 850 0 850 60 {}
N 850 60 830 60 {lab=QB}
C {devices/lab_pin.sym} 830 60 0 0 {name=l38 sig_type=std_logic lab=QB}
N 730 180 710 180 {lab=QB}
C {devices/lab_pin.sym} 710 180 0 0 {name=l39 sig_type=std_logic lab=QB}
N 890 30 930 30 {lab=keep}
C {devices/lab_pin.sym} 930 30 0 1 {name=l40 sig_type=std_logic lab=keep}
N 770 -30 770 -40 {lab=VDD}
C {devices/lab_pin.sym} 770 -40 0 1 {name=l41 sig_type=std_logic lab=VDD}
N 770 0 790 0 {lab=VDD}
C {devices/lab_pin.sym} 790 0 0 1 {name=l42 sig_type=std_logic lab=VDD}
N 890 0 910 0 {lab=VDD}
C {devices/lab_pin.sym} 910 0 0 1 {name=l43 sig_type=std_logic lab=VDD}
N 770 100 790 100 {lab=VSS}
C {devices/lab_pin.sym} 790 100 0 1 {name=l44 sig_type=std_logic lab=VSS}
N 770 180 790 180 {lab=VSS}
C {devices/lab_pin.sym} 790 180 0 1 {name=l45 sig_type=std_logic lab=VSS}
N 770 210 770 220 {lab=VSS}
C {devices/lab_pin.sym} 770 220 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {static latch gate} 710 230 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1050 0 0 0 {name=MPQA L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1170 0 0 0 {name=MPQB L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1050 100 0 0 {name=MNQA L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1050 180 0 0 {name=MNQB L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1070 30 1070 70 {}
N 1070 30 1190 30 {}
N 1070 -30 1190 -30 {}
N 1070 130 1070 150 {}
N 1030 0 1010 0 {}
N 1010 0 1010 100 {}
N 1010 100 1030 100 {}
N 1010 50 990 50 {lab=RB}
C {devices/lab_pin.sym} 990 50 0 0 {name=l47 sig_type=std_logic lab=RB}
N 1150 0 1150 60 {}
N 1150 60 1130 60 {lab=keep}
C {devices/lab_pin.sym} 1130 60 0 0 {name=l48 sig_type=std_logic lab=keep}
N 1030 180 1010 180 {lab=keep}
C {devices/lab_pin.sym} 1010 180 0 0 {name=l49 sig_type=std_logic lab=keep}
N 1190 30 1230 30 {lab=QB}
C {devices/lab_pin.sym} 1230 30 0 1 {name=l50 sig_type=std_logic lab=QB}
N 1070 -30 1070 -40 {lab=VDD}
C {devices/lab_pin.sym} 1070 -40 0 1 {name=l51 sig_type=std_logic lab=VDD}
N 1070 0 1090 0 {lab=VDD}
C {devices/lab_pin.sym} 1090 0 0 1 {name=l52 sig_type=std_logic lab=VDD}
N 1190 0 1210 0 {lab=VDD}
C {devices/lab_pin.sym} 1210 0 0 1 {name=l53 sig_type=std_logic lab=VDD}
N 1070 100 1090 100 {lab=VSS}
C {devices/lab_pin.sym} 1090 100 0 1 {name=l54 sig_type=std_logic lab=VSS}
N 1070 180 1090 180 {lab=VSS}
C {devices/lab_pin.sym} 1090 180 0 1 {name=l55 sig_type=std_logic lab=VSS}
N 1070 210 1070 220 {lab=VSS}
C {devices/lab_pin.sym} 1070 220 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {static latch gate} 1010 230 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 0 0 0 {name=MPQ L=0.15 W=1.65 nf=1 mult=1 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1350 100 0 0 {name=MNQ L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1370 30 1370 70 {}
N 1330 0 1310 0 {}
N 1310 0 1310 100 {}
N 1310 100 1330 100 {}
N 1310 50 1290 50 {lab=QB}
C {devices/lab_pin.sym} 1290 50 0 0 {name=l57 sig_type=std_logic lab=QB}
N 1370 50 1410 50 {lab=Q}
C {devices/lab_pin.sym} 1410 50 0 1 {name=l58 sig_type=std_logic lab=Q}
N 1370 -30 1370 -40 {lab=VDD}
C {devices/lab_pin.sym} 1370 -40 0 1 {name=l59 sig_type=std_logic lab=VDD}
N 1370 0 1390 0 {lab=VDD}
C {devices/lab_pin.sym} 1390 0 0 1 {name=l60 sig_type=std_logic lab=VDD}
N 1370 130 1370 140 {lab=VSS}
C {devices/lab_pin.sym} 1370 140 0 1 {name=l61 sig_type=std_logic lab=VSS}
N 1370 100 1390 100 {lab=VSS}
C {devices/lab_pin.sym} 1390 100 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {drives reset and output stages} 1310 150 0 0 0.16 0.16 {}
