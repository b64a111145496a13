v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcdl.sch: delay line of lane cells, REFB and taps 1 to 10} -600 -900 0 0 0.5 0.5 {}
T {Written by xschem/drawing/gen_vcdl.py. Edit the script and rerun it.} -600 -850 0 0 0.2 0.2 {}
C {devices/ipin.sym} -560 -820 0 0 {name=p1 lab=REF}
C {devices/ipin.sym} -560 -790 0 0 {name=p2 lab=VCTRL}
C {devices/opin.sym} -560 -760 0 0 {name=p3 lab=REFB}
C {devices/opin.sym} -560 -730 0 0 {name=p4 lab=P[12:1]}
C {devices/opin.sym} -560 -700 0 0 {name=p5 lab=P10B}
C {devices/opin.sym} -560 -670 0 0 {name=p6 lab=VBN}
C {devices/opin.sym} -560 -640 0 0 {name=p7 lab=VBP}
C {devices/iopin.sym} -560 -610 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -560 -580 0 0 {name=p9 lab=VSS}
T {Bias generator: I = (VCTRL - V_GS) / RDEG, copied at the cell units current density to VBN and VBP} -600 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -380 0 0 {name=MPL L=0.5 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -480 -410 -480 -420 {lab=VDD}
C {devices/lab_pin.sym} -480 -420 0 1 {name=l1 sig_type=std_logic lab=VDD}
N -520 -380 -520 -350 {}
N -520 -350 -480 -350 {}
N -480 -380 -460 -380 {lab=VDD}
C {devices/lab_pin.sym} -460 -380 0 1 {name=l2 sig_type=std_logic lab=VDD}
T {low-threshold diode leaves MNC its headroom at slow_cold} -440 -410 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 -280 0 0 {name=MNC L=0.5 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N -480 -350 -480 -310 {}
N -480 -350 -520 -350 {lab=vbl}
C {devices/lab_pin.sym} -520 -350 0 0 {name=l3 sig_type=std_logic lab=vbl}
N -520 -280 -540 -280 {lab=VCTRL}
C {devices/lab_pin.sym} -540 -280 0 0 {name=l4 sig_type=std_logic lab=VCTRL}
N -480 -280 -460 -280 {lab=VSS}
C {devices/lab_pin.sym} -460 -280 0 1 {name=l5 sig_type=std_logic lab=VSS}
T {low threshold: V_GS near threshold, so RDEG sets the gain} -440 -310 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} -500 -180 0 0 {name=RDEG W=1 L=39.5 model=res_high_po spiceprefix=X mult=1}
N -480 -250 -500 -250 {}
N -500 -250 -500 -210 {}
N -480 -250 -520 -250 {lab=sdeg}
C {devices/lab_pin.sym} -520 -250 0 0 {name=l6 sig_type=std_logic lab=sdeg}
N -520 -180 -540 -180 {lab=VSS}
C {devices/lab_pin.sym} -540 -180 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {degeneration, kit high-resistance poly} -440 -210 0 0 0.16 0.16 {}
N -500 -150 -500 -140 {lab=VSS}
C {devices/lab_pin.sym} -500 -140 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -800 -380 0 0 {name=RF W=0.35 L=2243.0 model=res_high_po spiceprefix=X mult=1}
N -800 -410 -800 -420 {lab=vbl}
C {devices/lab_pin.sym} -800 -420 0 1 {name=l9 sig_type=std_logic lab=vbl}
N -820 -380 -840 -380 {lab=VSS}
C {devices/lab_pin.sym} -840 -380 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {floor current: the line keeps its bias with VCTRL at 0} -740 -410 0 0 0.16 0.16 {}
N -800 -350 -800 -340 {lab=VSS}
C {devices/lab_pin.sym} -800 -340 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -150 -380 0 0 {name=MPM L=0.5 W=12 nf=4 mult=1 ad=1.74 as=1.74 pd=13.16 ps=13.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -130 -410 -130 -420 {lab=VDD}
C {devices/lab_pin.sym} -130 -420 0 1 {name=l12 sig_type=std_logic lab=VDD}
N -170 -380 -190 -380 {lab=vbl}
C {devices/lab_pin.sym} -190 -380 0 0 {name=l13 sig_type=std_logic lab=vbl}
N -130 -380 -110 -380 {lab=VDD}
C {devices/lab_pin.sym} -110 -380 0 1 {name=l14 sig_type=std_logic lab=VDD}
T {4:1 copy of MPL: the VBN and VBP diodes set poles inside the loop} -90 -410 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} -150 -280 0 0 {name=MND L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -130 -350 -130 -310 {}
N -130 -350 -170 -350 {lab=VBN}
C {devices/lab_pin.sym} -170 -350 0 0 {name=l15 sig_type=std_logic lab=VBN}
N -170 -280 -170 -310 {}
N -170 -310 -130 -310 {}
N -130 -280 -110 -280 {lab=VSS}
C {devices/lab_pin.sym} -110 -280 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {diode, one finger of the cell NMOS starve unit} -90 -310 0 0 0.16 0.16 {}
N -130 -250 -130 -240 {lab=VSS}
C {devices/lab_pin.sym} -130 -240 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -380 0 0 {name=MPD L=0.5 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 120 -410 120 -420 {lab=VDD}
C {devices/lab_pin.sym} 120 -420 0 1 {name=l18 sig_type=std_logic lab=VDD}
N 80 -380 80 -350 {}
N 80 -350 120 -350 {}
N 120 -380 140 -380 {lab=VDD}
C {devices/lab_pin.sym} 140 -380 0 1 {name=l19 sig_type=std_logic lab=VDD}
T {diode, one finger of the cell PMOS starve unit} 160 -410 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -280 0 0 {name=MNV L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 120 -350 120 -310 {}
N 120 -350 80 -350 {lab=VBP}
C {devices/lab_pin.sym} 80 -350 0 0 {name=l20 sig_type=std_logic lab=VBP}
N 80 -280 60 -280 {lab=VBN}
C {devices/lab_pin.sym} 60 -280 0 0 {name=l21 sig_type=std_logic lab=VBN}
N 120 -280 140 -280 {lab=VSS}
C {devices/lab_pin.sym} 140 -280 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {as MND, so both starve units carry the same current} 160 -310 0 0 0.16 0.16 {}
N 120 -250 120 -240 {lab=VSS}
C {devices/lab_pin.sym} 120 -240 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -380 0 0 {name=MDP L=2 W=10 nf=2 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 420 -410 420 -420 {lab=VDD}
C {devices/lab_pin.sym} 420 -420 0 1 {name=l24 sig_type=std_logic lab=VDD}
N 380 -380 360 -380 {lab=VBP}
C {devices/lab_pin.sym} 360 -380 0 0 {name=l25 sig_type=std_logic lab=VBP}
N 420 -380 440 -380 {lab=VDD}
C {devices/lab_pin.sym} 440 -380 0 1 {name=l26 sig_type=std_logic lab=VDD}
T {decap, VBP rides with VDD} 460 -410 0 0 0.16 0.16 {}
N 420 -350 420 -340 {lab=VDD}
C {devices/lab_pin.sym} 420 -340 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -180 0 0 {name=MDN L=2 W=10 nf=2 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 420 -210 420 -220 {lab=VSS}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l28 sig_type=std_logic lab=VSS}
N 380 -180 360 -180 {lab=VBN}
C {devices/lab_pin.sym} 360 -180 0 0 {name=l29 sig_type=std_logic lab=VBN}
N 420 -180 440 -180 {lab=VSS}
C {devices/lab_pin.sym} 440 -180 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {decap, holds VBN against kick-back} 460 -210 0 0 0.16 0.16 {}
N 420 -150 420 -140 {lab=VSS}
C {devices/lab_pin.sym} 420 -140 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 700 -300 0 0 {name=CWN m=1 value=30f}
N 700 -330 700 -340 {lab=VBN}
C {devices/lab_pin.sym} 700 -340 0 1 {name=l32 sig_type=std_logic lab=VBN}
N 700 -270 700 -260 {lab=VSS}
C {devices/lab_pin.sym} 700 -260 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 800 -300 0 0 {name=CWP m=1 value=30f}
N 800 -330 800 -340 {lab=VBP}
C {devices/lab_pin.sym} 800 -340 0 1 {name=l34 sig_type=std_logic lab=VBP}
N 800 -270 800 -260 {lab=VDD}
C {devices/lab_pin.sym} 800 -260 0 1 {name=l35 sig_type=std_logic lab=VDD}
T {estimated bias wire along the line} 680 -220 0 0 0.16 0.16 {}
T {REF buffer} -600 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 60 0 0 {name=MPR1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -500 160 0 0 {name=MNR1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -480 90 -480 130 {}
N -520 60 -540 60 {}
N -540 60 -540 160 {}
N -540 160 -520 160 {}
N -540 110 -560 110 {lab=REF}
C {devices/lab_pin.sym} -560 110 0 0 {name=l36 sig_type=std_logic lab=REF}
N -480 110 -440 110 {lab=refn}
C {devices/lab_pin.sym} -440 110 0 1 {name=l37 sig_type=std_logic lab=refn}
N -480 30 -480 20 {lab=VDD}
C {devices/lab_pin.sym} -480 20 0 1 {name=l38 sig_type=std_logic lab=VDD}
N -480 60 -460 60 {lab=VDD}
C {devices/lab_pin.sym} -460 60 0 1 {name=l39 sig_type=std_logic lab=VDD}
N -480 190 -480 200 {lab=VSS}
C {devices/lab_pin.sym} -480 200 0 1 {name=l40 sig_type=std_logic lab=VSS}
N -480 160 -460 160 {lab=VSS}
C {devices/lab_pin.sym} -460 160 0 1 {name=l41 sig_type=std_logic lab=VSS}
T {restores the 50 ps REF edge} -540 210 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} -250 60 0 0 {name=MPR2 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -250 160 0 0 {name=MNR2 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -230 90 -230 130 {}
N -270 60 -290 60 {}
N -290 60 -290 160 {}
N -290 160 -270 160 {}
N -290 110 -310 110 {lab=refn}
C {devices/lab_pin.sym} -310 110 0 0 {name=l42 sig_type=std_logic lab=refn}
N -230 110 -190 110 {lab=lin}
C {devices/lab_pin.sym} -190 110 0 1 {name=l43 sig_type=std_logic lab=lin}
N -230 30 -230 20 {lab=VDD}
C {devices/lab_pin.sym} -230 20 0 1 {name=l44 sig_type=std_logic lab=VDD}
N -230 60 -210 60 {lab=VDD}
C {devices/lab_pin.sym} -210 60 0 1 {name=l45 sig_type=std_logic lab=VDD}
N -230 190 -230 200 {lab=VSS}
C {devices/lab_pin.sym} -230 200 0 1 {name=l46 sig_type=std_logic lab=VSS}
N -230 160 -210 160 {lab=VSS}
C {devices/lab_pin.sym} -210 160 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {drives the pre-stage} -290 210 0 0 0.16 0.16 {}
T {Pre-stage (cells 0, 1), stages 1 to 11 of two cells. Stage 11 only loads tap 10 as every tap is loaded. S low, SB high: dC held out.} -600 300 0 0 0.3 0.3 {}
C {xschem/dcell.sym} -400 500 0 0 {name=xc0}
N -480 420 -500 420 {lab=lin}
C {devices/lab_pin.sym} -500 420 0 0 {name=l48 sig_type=std_logic lab=lin}
N -480 460 -500 460 {lab=VSS}
C {devices/lab_pin.sym} -500 460 0 0 {name=l49 sig_type=std_logic lab=VSS}
N -480 480 -500 480 {lab=VDD}
C {devices/lab_pin.sym} -500 480 0 0 {name=l50 sig_type=std_logic lab=VDD}
N -480 520 -500 520 {lab=VBN}
C {devices/lab_pin.sym} -500 520 0 0 {name=l51 sig_type=std_logic lab=VBN}
N -480 540 -500 540 {lab=VBP}
C {devices/lab_pin.sym} -500 540 0 0 {name=l52 sig_type=std_logic lab=VBP}
N -320 560 -300 560 {lab=VDD}
C {devices/lab_pin.sym} -300 560 0 1 {name=l53 sig_type=std_logic lab=VDD}
N -320 580 -300 580 {lab=VSS}
C {devices/lab_pin.sym} -300 580 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {xschem/dcell.sym} -180 500 0 0 {name=xc1}
N -320 420 -260 420 {}
N -260 460 -280 460 {lab=VSS}
C {devices/lab_pin.sym} -280 460 0 0 {name=l55 sig_type=std_logic lab=VSS}
N -260 480 -280 480 {lab=VDD}
C {devices/lab_pin.sym} -280 480 0 0 {name=l56 sig_type=std_logic lab=VDD}
N -260 520 -280 520 {lab=VBN}
C {devices/lab_pin.sym} -280 520 0 0 {name=l57 sig_type=std_logic lab=VBN}
N -260 540 -280 540 {lab=VBP}
C {devices/lab_pin.sym} -280 540 0 0 {name=l58 sig_type=std_logic lab=VBP}
N -100 560 -80 560 {lab=VDD}
C {devices/lab_pin.sym} -80 560 0 1 {name=l59 sig_type=std_logic lab=VDD}
N -100 580 -80 580 {lab=VSS}
C {devices/lab_pin.sym} -80 580 0 1 {name=l60 sig_type=std_logic lab=VSS}
N -100 460 -80 460 {lab=tap0}
C {devices/lab_pin.sym} -80 460 0 1 {name=l61 sig_type=std_logic lab=tap0}
C {xschem/dcell.sym} 40 500 0 0 {name=xc2}
N -100 420 -40 420 {}
N -40 460 -60 460 {lab=VSS}
C {devices/lab_pin.sym} -60 460 0 0 {name=l62 sig_type=std_logic lab=VSS}
N -40 480 -60 480 {lab=VDD}
C {devices/lab_pin.sym} -60 480 0 0 {name=l63 sig_type=std_logic lab=VDD}
N -40 520 -60 520 {lab=VBN}
C {devices/lab_pin.sym} -60 520 0 0 {name=l64 sig_type=std_logic lab=VBN}
N -40 540 -60 540 {lab=VBP}
C {devices/lab_pin.sym} -60 540 0 0 {name=l65 sig_type=std_logic lab=VBP}
N 120 560 140 560 {lab=VDD}
C {devices/lab_pin.sym} 140 560 0 1 {name=l66 sig_type=std_logic lab=VDD}
N 120 580 140 580 {lab=VSS}
C {devices/lab_pin.sym} 140 580 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {xschem/dcell.sym} 260 500 0 0 {name=xc3}
N 120 420 180 420 {}
N 180 460 160 460 {lab=VSS}
C {devices/lab_pin.sym} 160 460 0 0 {name=l68 sig_type=std_logic lab=VSS}
N 180 480 160 480 {lab=VDD}
C {devices/lab_pin.sym} 160 480 0 0 {name=l69 sig_type=std_logic lab=VDD}
N 180 520 160 520 {lab=VBN}
C {devices/lab_pin.sym} 160 520 0 0 {name=l70 sig_type=std_logic lab=VBN}
N 180 540 160 540 {lab=VBP}
C {devices/lab_pin.sym} 160 540 0 0 {name=l71 sig_type=std_logic lab=VBP}
N 340 560 360 560 {lab=VDD}
C {devices/lab_pin.sym} 360 560 0 1 {name=l72 sig_type=std_logic lab=VDD}
N 340 580 360 580 {lab=VSS}
C {devices/lab_pin.sym} 360 580 0 1 {name=l73 sig_type=std_logic lab=VSS}
N 340 460 360 460 {lab=tap1}
C {devices/lab_pin.sym} 360 460 0 1 {name=l74 sig_type=std_logic lab=tap1}
C {xschem/dcell.sym} 480 500 0 0 {name=xc4}
N 340 420 400 420 {}
N 400 460 380 460 {lab=VSS}
C {devices/lab_pin.sym} 380 460 0 0 {name=l75 sig_type=std_logic lab=VSS}
N 400 480 380 480 {lab=VDD}
C {devices/lab_pin.sym} 380 480 0 0 {name=l76 sig_type=std_logic lab=VDD}
N 400 520 380 520 {lab=VBN}
C {devices/lab_pin.sym} 380 520 0 0 {name=l77 sig_type=std_logic lab=VBN}
N 400 540 380 540 {lab=VBP}
C {devices/lab_pin.sym} 380 540 0 0 {name=l78 sig_type=std_logic lab=VBP}
N 560 560 580 560 {lab=VDD}
C {devices/lab_pin.sym} 580 560 0 1 {name=l79 sig_type=std_logic lab=VDD}
N 560 580 580 580 {lab=VSS}
C {devices/lab_pin.sym} 580 580 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {xschem/dcell.sym} 700 500 0 0 {name=xc5}
N 560 420 620 420 {}
N 620 460 600 460 {lab=VSS}
C {devices/lab_pin.sym} 600 460 0 0 {name=l81 sig_type=std_logic lab=VSS}
N 620 480 600 480 {lab=VDD}
C {devices/lab_pin.sym} 600 480 0 0 {name=l82 sig_type=std_logic lab=VDD}
N 620 520 600 520 {lab=VBN}
C {devices/lab_pin.sym} 600 520 0 0 {name=l83 sig_type=std_logic lab=VBN}
N 620 540 600 540 {lab=VBP}
C {devices/lab_pin.sym} 600 540 0 0 {name=l84 sig_type=std_logic lab=VBP}
N 780 560 800 560 {lab=VDD}
C {devices/lab_pin.sym} 800 560 0 1 {name=l85 sig_type=std_logic lab=VDD}
N 780 580 800 580 {lab=VSS}
C {devices/lab_pin.sym} 800 580 0 1 {name=l86 sig_type=std_logic lab=VSS}
N 780 460 800 460 {lab=tap2}
C {devices/lab_pin.sym} 800 460 0 1 {name=l87 sig_type=std_logic lab=tap2}
C {xschem/dcell.sym} 920 500 0 0 {name=xc6}
N 780 420 840 420 {}
N 840 460 820 460 {lab=VSS}
C {devices/lab_pin.sym} 820 460 0 0 {name=l88 sig_type=std_logic lab=VSS}
N 840 480 820 480 {lab=VDD}
C {devices/lab_pin.sym} 820 480 0 0 {name=l89 sig_type=std_logic lab=VDD}
N 840 520 820 520 {lab=VBN}
C {devices/lab_pin.sym} 820 520 0 0 {name=l90 sig_type=std_logic lab=VBN}
N 840 540 820 540 {lab=VBP}
C {devices/lab_pin.sym} 820 540 0 0 {name=l91 sig_type=std_logic lab=VBP}
N 1000 560 1020 560 {lab=VDD}
C {devices/lab_pin.sym} 1020 560 0 1 {name=l92 sig_type=std_logic lab=VDD}
N 1000 580 1020 580 {lab=VSS}
C {devices/lab_pin.sym} 1020 580 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {xschem/dcell.sym} 1140 500 0 0 {name=xc7}
N 1000 420 1060 420 {}
N 1060 460 1040 460 {lab=VSS}
C {devices/lab_pin.sym} 1040 460 0 0 {name=l94 sig_type=std_logic lab=VSS}
N 1060 480 1040 480 {lab=VDD}
C {devices/lab_pin.sym} 1040 480 0 0 {name=l95 sig_type=std_logic lab=VDD}
N 1060 520 1040 520 {lab=VBN}
C {devices/lab_pin.sym} 1040 520 0 0 {name=l96 sig_type=std_logic lab=VBN}
N 1060 540 1040 540 {lab=VBP}
C {devices/lab_pin.sym} 1040 540 0 0 {name=l97 sig_type=std_logic lab=VBP}
N 1220 560 1240 560 {lab=VDD}
C {devices/lab_pin.sym} 1240 560 0 1 {name=l98 sig_type=std_logic lab=VDD}
N 1220 580 1240 580 {lab=VSS}
C {devices/lab_pin.sym} 1240 580 0 1 {name=l99 sig_type=std_logic lab=VSS}
N 1220 460 1240 460 {lab=tap3}
C {devices/lab_pin.sym} 1240 460 0 1 {name=l100 sig_type=std_logic lab=tap3}
C {xschem/dcell.sym} 1360 500 0 0 {name=xc8}
N 1220 420 1280 420 {}
N 1280 460 1260 460 {lab=VSS}
C {devices/lab_pin.sym} 1260 460 0 0 {name=l101 sig_type=std_logic lab=VSS}
N 1280 480 1260 480 {lab=VDD}
C {devices/lab_pin.sym} 1260 480 0 0 {name=l102 sig_type=std_logic lab=VDD}
N 1280 520 1260 520 {lab=VBN}
C {devices/lab_pin.sym} 1260 520 0 0 {name=l103 sig_type=std_logic lab=VBN}
N 1280 540 1260 540 {lab=VBP}
C {devices/lab_pin.sym} 1260 540 0 0 {name=l104 sig_type=std_logic lab=VBP}
N 1440 560 1460 560 {lab=VDD}
C {devices/lab_pin.sym} 1460 560 0 1 {name=l105 sig_type=std_logic lab=VDD}
N 1440 580 1460 580 {lab=VSS}
C {devices/lab_pin.sym} 1460 580 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {xschem/dcell.sym} 1580 500 0 0 {name=xc9}
N 1440 420 1500 420 {}
N 1500 460 1480 460 {lab=VSS}
C {devices/lab_pin.sym} 1480 460 0 0 {name=l107 sig_type=std_logic lab=VSS}
N 1500 480 1480 480 {lab=VDD}
C {devices/lab_pin.sym} 1480 480 0 0 {name=l108 sig_type=std_logic lab=VDD}
N 1500 520 1480 520 {lab=VBN}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l109 sig_type=std_logic lab=VBN}
N 1500 540 1480 540 {lab=VBP}
C {devices/lab_pin.sym} 1480 540 0 0 {name=l110 sig_type=std_logic lab=VBP}
N 1660 560 1680 560 {lab=VDD}
C {devices/lab_pin.sym} 1680 560 0 1 {name=l111 sig_type=std_logic lab=VDD}
N 1660 580 1680 580 {lab=VSS}
C {devices/lab_pin.sym} 1680 580 0 1 {name=l112 sig_type=std_logic lab=VSS}
N 1660 460 1680 460 {lab=tap4}
C {devices/lab_pin.sym} 1680 460 0 1 {name=l113 sig_type=std_logic lab=tap4}
C {xschem/dcell.sym} 1800 500 0 0 {name=xc10}
N 1660 420 1720 420 {}
N 1720 460 1700 460 {lab=VSS}
C {devices/lab_pin.sym} 1700 460 0 0 {name=l114 sig_type=std_logic lab=VSS}
N 1720 480 1700 480 {lab=VDD}
C {devices/lab_pin.sym} 1700 480 0 0 {name=l115 sig_type=std_logic lab=VDD}
N 1720 520 1700 520 {lab=VBN}
C {devices/lab_pin.sym} 1700 520 0 0 {name=l116 sig_type=std_logic lab=VBN}
N 1720 540 1700 540 {lab=VBP}
C {devices/lab_pin.sym} 1700 540 0 0 {name=l117 sig_type=std_logic lab=VBP}
N 1880 560 1900 560 {lab=VDD}
C {devices/lab_pin.sym} 1900 560 0 1 {name=l118 sig_type=std_logic lab=VDD}
N 1880 580 1900 580 {lab=VSS}
C {devices/lab_pin.sym} 1900 580 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {xschem/dcell.sym} 2020 500 0 0 {name=xc11}
N 1880 420 1940 420 {}
N 1940 460 1920 460 {lab=VSS}
C {devices/lab_pin.sym} 1920 460 0 0 {name=l120 sig_type=std_logic lab=VSS}
N 1940 480 1920 480 {lab=VDD}
C {devices/lab_pin.sym} 1920 480 0 0 {name=l121 sig_type=std_logic lab=VDD}
N 1940 520 1920 520 {lab=VBN}
C {devices/lab_pin.sym} 1920 520 0 0 {name=l122 sig_type=std_logic lab=VBN}
N 1940 540 1920 540 {lab=VBP}
C {devices/lab_pin.sym} 1920 540 0 0 {name=l123 sig_type=std_logic lab=VBP}
N 2100 560 2120 560 {lab=VDD}
C {devices/lab_pin.sym} 2120 560 0 1 {name=l124 sig_type=std_logic lab=VDD}
N 2100 580 2120 580 {lab=VSS}
C {devices/lab_pin.sym} 2120 580 0 1 {name=l125 sig_type=std_logic lab=VSS}
N 2100 460 2120 460 {lab=tap5}
C {devices/lab_pin.sym} 2120 460 0 1 {name=l126 sig_type=std_logic lab=tap5}
C {xschem/dcell.sym} 2240 500 0 0 {name=xc12}
N 2100 420 2160 420 {}
N 2160 460 2140 460 {lab=VSS}
C {devices/lab_pin.sym} 2140 460 0 0 {name=l127 sig_type=std_logic lab=VSS}
N 2160 480 2140 480 {lab=VDD}
C {devices/lab_pin.sym} 2140 480 0 0 {name=l128 sig_type=std_logic lab=VDD}
N 2160 520 2140 520 {lab=VBN}
C {devices/lab_pin.sym} 2140 520 0 0 {name=l129 sig_type=std_logic lab=VBN}
N 2160 540 2140 540 {lab=VBP}
C {devices/lab_pin.sym} 2140 540 0 0 {name=l130 sig_type=std_logic lab=VBP}
N 2320 560 2340 560 {lab=VDD}
C {devices/lab_pin.sym} 2340 560 0 1 {name=l131 sig_type=std_logic lab=VDD}
N 2320 580 2340 580 {lab=VSS}
C {devices/lab_pin.sym} 2340 580 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {xschem/dcell.sym} 2460 500 0 0 {name=xc13}
N 2320 420 2380 420 {}
N 2380 460 2360 460 {lab=VSS}
C {devices/lab_pin.sym} 2360 460 0 0 {name=l133 sig_type=std_logic lab=VSS}
N 2380 480 2360 480 {lab=VDD}
C {devices/lab_pin.sym} 2360 480 0 0 {name=l134 sig_type=std_logic lab=VDD}
N 2380 520 2360 520 {lab=VBN}
C {devices/lab_pin.sym} 2360 520 0 0 {name=l135 sig_type=std_logic lab=VBN}
N 2380 540 2360 540 {lab=VBP}
C {devices/lab_pin.sym} 2360 540 0 0 {name=l136 sig_type=std_logic lab=VBP}
N 2540 560 2560 560 {lab=VDD}
C {devices/lab_pin.sym} 2560 560 0 1 {name=l137 sig_type=std_logic lab=VDD}
N 2540 580 2560 580 {lab=VSS}
C {devices/lab_pin.sym} 2560 580 0 1 {name=l138 sig_type=std_logic lab=VSS}
N 2540 460 2560 460 {lab=tap6}
C {devices/lab_pin.sym} 2560 460 0 1 {name=l139 sig_type=std_logic lab=tap6}
C {xschem/dcell.sym} 2680 500 0 0 {name=xc14}
N 2540 420 2600 420 {}
N 2600 460 2580 460 {lab=VSS}
C {devices/lab_pin.sym} 2580 460 0 0 {name=l140 sig_type=std_logic lab=VSS}
N 2600 480 2580 480 {lab=VDD}
C {devices/lab_pin.sym} 2580 480 0 0 {name=l141 sig_type=std_logic lab=VDD}
N 2600 520 2580 520 {lab=VBN}
C {devices/lab_pin.sym} 2580 520 0 0 {name=l142 sig_type=std_logic lab=VBN}
N 2600 540 2580 540 {lab=VBP}
C {devices/lab_pin.sym} 2580 540 0 0 {name=l143 sig_type=std_logic lab=VBP}
N 2760 560 2780 560 {lab=VDD}
C {devices/lab_pin.sym} 2780 560 0 1 {name=l144 sig_type=std_logic lab=VDD}
N 2760 580 2780 580 {lab=VSS}
C {devices/lab_pin.sym} 2780 580 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {xschem/dcell.sym} 2900 500 0 0 {name=xc15}
N 2760 420 2820 420 {}
N 2820 460 2800 460 {lab=VSS}
C {devices/lab_pin.sym} 2800 460 0 0 {name=l146 sig_type=std_logic lab=VSS}
N 2820 480 2800 480 {lab=VDD}
C {devices/lab_pin.sym} 2800 480 0 0 {name=l147 sig_type=std_logic lab=VDD}
N 2820 520 2800 520 {lab=VBN}
C {devices/lab_pin.sym} 2800 520 0 0 {name=l148 sig_type=std_logic lab=VBN}
N 2820 540 2800 540 {lab=VBP}
C {devices/lab_pin.sym} 2800 540 0 0 {name=l149 sig_type=std_logic lab=VBP}
N 2980 560 3000 560 {lab=VDD}
C {devices/lab_pin.sym} 3000 560 0 1 {name=l150 sig_type=std_logic lab=VDD}
N 2980 580 3000 580 {lab=VSS}
C {devices/lab_pin.sym} 3000 580 0 1 {name=l151 sig_type=std_logic lab=VSS}
N 2980 460 3000 460 {lab=tap7}
C {devices/lab_pin.sym} 3000 460 0 1 {name=l152 sig_type=std_logic lab=tap7}
C {xschem/dcell.sym} 3120 500 0 0 {name=xc16}
N 2980 420 3040 420 {}
N 3040 460 3020 460 {lab=VSS}
C {devices/lab_pin.sym} 3020 460 0 0 {name=l153 sig_type=std_logic lab=VSS}
N 3040 480 3020 480 {lab=VDD}
C {devices/lab_pin.sym} 3020 480 0 0 {name=l154 sig_type=std_logic lab=VDD}
N 3040 520 3020 520 {lab=VBN}
C {devices/lab_pin.sym} 3020 520 0 0 {name=l155 sig_type=std_logic lab=VBN}
N 3040 540 3020 540 {lab=VBP}
C {devices/lab_pin.sym} 3020 540 0 0 {name=l156 sig_type=std_logic lab=VBP}
N 3200 560 3220 560 {lab=VDD}
C {devices/lab_pin.sym} 3220 560 0 1 {name=l157 sig_type=std_logic lab=VDD}
N 3200 580 3220 580 {lab=VSS}
C {devices/lab_pin.sym} 3220 580 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {xschem/dcell.sym} 3340 500 0 0 {name=xc17}
N 3200 420 3260 420 {}
N 3260 460 3240 460 {lab=VSS}
C {devices/lab_pin.sym} 3240 460 0 0 {name=l159 sig_type=std_logic lab=VSS}
N 3260 480 3240 480 {lab=VDD}
C {devices/lab_pin.sym} 3240 480 0 0 {name=l160 sig_type=std_logic lab=VDD}
N 3260 520 3240 520 {lab=VBN}
C {devices/lab_pin.sym} 3240 520 0 0 {name=l161 sig_type=std_logic lab=VBN}
N 3260 540 3240 540 {lab=VBP}
C {devices/lab_pin.sym} 3240 540 0 0 {name=l162 sig_type=std_logic lab=VBP}
N 3420 560 3440 560 {lab=VDD}
C {devices/lab_pin.sym} 3440 560 0 1 {name=l163 sig_type=std_logic lab=VDD}
N 3420 580 3440 580 {lab=VSS}
C {devices/lab_pin.sym} 3440 580 0 1 {name=l164 sig_type=std_logic lab=VSS}
N 3420 460 3440 460 {lab=tap8}
C {devices/lab_pin.sym} 3440 460 0 1 {name=l165 sig_type=std_logic lab=tap8}
C {xschem/dcell.sym} 3560 500 0 0 {name=xc18}
N 3420 420 3480 420 {}
N 3480 460 3460 460 {lab=VSS}
C {devices/lab_pin.sym} 3460 460 0 0 {name=l166 sig_type=std_logic lab=VSS}
N 3480 480 3460 480 {lab=VDD}
C {devices/lab_pin.sym} 3460 480 0 0 {name=l167 sig_type=std_logic lab=VDD}
N 3480 520 3460 520 {lab=VBN}
C {devices/lab_pin.sym} 3460 520 0 0 {name=l168 sig_type=std_logic lab=VBN}
N 3480 540 3460 540 {lab=VBP}
C {devices/lab_pin.sym} 3460 540 0 0 {name=l169 sig_type=std_logic lab=VBP}
N 3640 560 3660 560 {lab=VDD}
C {devices/lab_pin.sym} 3660 560 0 1 {name=l170 sig_type=std_logic lab=VDD}
N 3640 580 3660 580 {lab=VSS}
C {devices/lab_pin.sym} 3660 580 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {xschem/dcell.sym} 3780 500 0 0 {name=xc19}
N 3640 420 3700 420 {}
N 3700 460 3680 460 {lab=VSS}
C {devices/lab_pin.sym} 3680 460 0 0 {name=l172 sig_type=std_logic lab=VSS}
N 3700 480 3680 480 {lab=VDD}
C {devices/lab_pin.sym} 3680 480 0 0 {name=l173 sig_type=std_logic lab=VDD}
N 3700 520 3680 520 {lab=VBN}
C {devices/lab_pin.sym} 3680 520 0 0 {name=l174 sig_type=std_logic lab=VBN}
N 3700 540 3680 540 {lab=VBP}
C {devices/lab_pin.sym} 3680 540 0 0 {name=l175 sig_type=std_logic lab=VBP}
N 3860 560 3880 560 {lab=VDD}
C {devices/lab_pin.sym} 3880 560 0 1 {name=l176 sig_type=std_logic lab=VDD}
N 3860 580 3880 580 {lab=VSS}
C {devices/lab_pin.sym} 3880 580 0 1 {name=l177 sig_type=std_logic lab=VSS}
N 3860 460 3880 460 {lab=tap9}
C {devices/lab_pin.sym} 3880 460 0 1 {name=l178 sig_type=std_logic lab=tap9}
C {xschem/dcell.sym} 4000 500 0 0 {name=xc20}
N 3860 420 3920 420 {}
N 3920 460 3900 460 {lab=VSS}
C {devices/lab_pin.sym} 3900 460 0 0 {name=l179 sig_type=std_logic lab=VSS}
N 3920 480 3900 480 {lab=VDD}
C {devices/lab_pin.sym} 3900 480 0 0 {name=l180 sig_type=std_logic lab=VDD}
N 3920 520 3900 520 {lab=VBN}
C {devices/lab_pin.sym} 3900 520 0 0 {name=l181 sig_type=std_logic lab=VBN}
N 3920 540 3900 540 {lab=VBP}
C {devices/lab_pin.sym} 3900 540 0 0 {name=l182 sig_type=std_logic lab=VBP}
N 4080 560 4100 560 {lab=VDD}
C {devices/lab_pin.sym} 4100 560 0 1 {name=l183 sig_type=std_logic lab=VDD}
N 4080 580 4100 580 {lab=VSS}
C {devices/lab_pin.sym} 4100 580 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {xschem/dcell.sym} 4220 500 0 0 {name=xc21}
N 4080 420 4140 420 {}
N 4140 460 4120 460 {lab=VSS}
C {devices/lab_pin.sym} 4120 460 0 0 {name=l185 sig_type=std_logic lab=VSS}
N 4140 480 4120 480 {lab=VDD}
C {devices/lab_pin.sym} 4120 480 0 0 {name=l186 sig_type=std_logic lab=VDD}
N 4140 520 4120 520 {lab=VBN}
C {devices/lab_pin.sym} 4120 520 0 0 {name=l187 sig_type=std_logic lab=VBN}
N 4140 540 4120 540 {lab=VBP}
C {devices/lab_pin.sym} 4120 540 0 0 {name=l188 sig_type=std_logic lab=VBP}
N 4300 560 4320 560 {lab=VDD}
C {devices/lab_pin.sym} 4320 560 0 1 {name=l189 sig_type=std_logic lab=VDD}
N 4300 580 4320 580 {lab=VSS}
C {devices/lab_pin.sym} 4320 580 0 1 {name=l190 sig_type=std_logic lab=VSS}
N 4300 460 4320 460 {lab=tap10}
C {devices/lab_pin.sym} 4320 460 0 1 {name=l191 sig_type=std_logic lab=tap10}
C {xschem/dcell.sym} 4440 500 0 0 {name=xc22}
N 4300 420 4360 420 {}
N 4360 460 4340 460 {lab=VSS}
C {devices/lab_pin.sym} 4340 460 0 0 {name=l192 sig_type=std_logic lab=VSS}
N 4360 480 4340 480 {lab=VDD}
C {devices/lab_pin.sym} 4340 480 0 0 {name=l193 sig_type=std_logic lab=VDD}
N 4360 520 4340 520 {lab=VBN}
C {devices/lab_pin.sym} 4340 520 0 0 {name=l194 sig_type=std_logic lab=VBN}
N 4360 540 4340 540 {lab=VBP}
C {devices/lab_pin.sym} 4340 540 0 0 {name=l195 sig_type=std_logic lab=VBP}
N 4520 560 4540 560 {lab=VDD}
C {devices/lab_pin.sym} 4540 560 0 1 {name=l196 sig_type=std_logic lab=VDD}
N 4520 580 4540 580 {lab=VSS}
C {devices/lab_pin.sym} 4540 580 0 1 {name=l197 sig_type=std_logic lab=VSS}
C {xschem/dcell.sym} 4660 500 0 0 {name=xc23}
N 4520 420 4580 420 {}
N 4580 460 4560 460 {lab=VSS}
C {devices/lab_pin.sym} 4560 460 0 0 {name=l198 sig_type=std_logic lab=VSS}
N 4580 480 4560 480 {lab=VDD}
C {devices/lab_pin.sym} 4560 480 0 0 {name=l199 sig_type=std_logic lab=VDD}
N 4580 520 4560 520 {lab=VBN}
C {devices/lab_pin.sym} 4560 520 0 0 {name=l200 sig_type=std_logic lab=VBN}
N 4580 540 4560 540 {lab=VBP}
C {devices/lab_pin.sym} 4560 540 0 0 {name=l201 sig_type=std_logic lab=VBP}
N 4740 560 4760 560 {lab=VDD}
C {devices/lab_pin.sym} 4760 560 0 1 {name=l202 sig_type=std_logic lab=VDD}
N 4740 580 4760 580 {lab=VSS}
C {devices/lab_pin.sym} 4760 580 0 1 {name=l203 sig_type=std_logic lab=VSS}
N 4740 420 4760 420 {lab=end}
C {devices/lab_pin.sym} 4760 420 0 1 {name=l204 sig_type=std_logic lab=end}
T {Tap buffers: one per tap to tap 10 and one for REFB, each with the same copy output} -600 800 0 0 0.3 0.3 {}
C {xschem/vcdl_tap.sym} -400 900 0 0 {name=xt0}
N -480 910 -500 910 {lab=tap0}
C {devices/lab_pin.sym} -500 910 0 0 {name=l205 sig_type=std_logic lab=tap0}
N -320 910 -300 910 {lab=REFB}
C {devices/lab_pin.sym} -300 910 0 1 {name=l206 sig_type=std_logic lab=REFB}
N -320 930 -300 930 {lab=spare0}
C {devices/lab_pin.sym} -300 930 0 1 {name=l207 sig_type=std_logic lab=spare0}
N -320 950 -300 950 {lab=VDD}
C {devices/lab_pin.sym} -300 950 0 1 {name=l208 sig_type=std_logic lab=VDD}
N -320 970 -300 970 {lab=VSS}
C {devices/lab_pin.sym} -300 970 0 1 {name=l209 sig_type=std_logic lab=VSS}
C {xschem/vcdl_tap.sym} -100 900 0 0 {name=xt1}
N -180 910 -200 910 {lab=tap1}
C {devices/lab_pin.sym} -200 910 0 0 {name=l210 sig_type=std_logic lab=tap1}
N -20 910 0 910 {lab=P[1]}
C {devices/lab_pin.sym} 0 910 0 1 {name=l211 sig_type=std_logic lab=P[1]}
N -20 930 0 930 {lab=spare1}
C {devices/lab_pin.sym} 0 930 0 1 {name=l212 sig_type=std_logic lab=spare1}
N -20 950 0 950 {lab=VDD}
C {devices/lab_pin.sym} 0 950 0 1 {name=l213 sig_type=std_logic lab=VDD}
N -20 970 0 970 {lab=VSS}
C {devices/lab_pin.sym} 0 970 0 1 {name=l214 sig_type=std_logic lab=VSS}
C {xschem/vcdl_tap.sym} 200 900 0 0 {name=xt2}
N 120 910 100 910 {lab=tap2}
C {devices/lab_pin.sym} 100 910 0 0 {name=l215 sig_type=std_logic lab=tap2}
N 280 910 300 910 {lab=P[2]}
C {devices/lab_pin.sym} 300 910 0 1 {name=l216 sig_type=std_logic lab=P[2]}
N 280 930 300 930 {lab=spare2}
C {devices/lab_pin.sym} 300 930 0 1 {name=l217 sig_type=std_logic lab=spare2}
N 280 950 300 950 {lab=VDD}
C {devices/lab_pin.sym} 300 950 0 1 {name=l218 sig_type=std_logic lab=VDD}
N 280 970 300 970 {lab=VSS}
C {devices/lab_pin.sym} 300 970 0 1 {name=l219 sig_type=std_logic lab=VSS}
C {xschem/vcdl_tap.sym} 500 900 0 0 {name=xt3}
N 420 910 400 910 {lab=tap3}
C {devices/lab_pin.sym} 400 910 0 0 {name=l220 sig_type=std_logic lab=tap3}
N 580 910 600 910 {lab=P[3]}
C {devices/lab_pin.sym} 600 910 0 1 {name=l221 sig_type=std_logic lab=P[3]}
N 580 930 600 930 {lab=spare3}
C {devices/lab_pin.sym} 600 930 0 1 {name=l222 sig_type=std_logic lab=spare3}
N 580 950 600 950 {lab=VDD}
C {devices/lab_pin.sym} 600 950 0 1 {name=l223 sig_type=std_logic lab=VDD}
N 580 970 600 970 {lab=VSS}
C {devices/lab_pin.sym} 600 970 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {xschem/vcdl_tap.sym} 800 900 0 0 {name=xt4}
N 720 910 700 910 {lab=tap4}
C {devices/lab_pin.sym} 700 910 0 0 {name=l225 sig_type=std_logic lab=tap4}
N 880 910 900 910 {lab=P[4]}
C {devices/lab_pin.sym} 900 910 0 1 {name=l226 sig_type=std_logic lab=P[4]}
N 880 930 900 930 {lab=spare4}
C {devices/lab_pin.sym} 900 930 0 1 {name=l227 sig_type=std_logic lab=spare4}
N 880 950 900 950 {lab=VDD}
C {devices/lab_pin.sym} 900 950 0 1 {name=l228 sig_type=std_logic lab=VDD}
N 880 970 900 970 {lab=VSS}
C {devices/lab_pin.sym} 900 970 0 1 {name=l229 sig_type=std_logic lab=VSS}
C {xschem/vcdl_tap.sym} 1100 900 0 0 {name=xt5}
N 1020 910 1000 910 {lab=tap5}
C {devices/lab_pin.sym} 1000 910 0 0 {name=l230 sig_type=std_logic lab=tap5}
N 1180 910 1200 910 {lab=P[5]}
C {devices/lab_pin.sym} 1200 910 0 1 {name=l231 sig_type=std_logic lab=P[5]}
N 1180 930 1200 930 {lab=spare5}
C {devices/lab_pin.sym} 1200 930 0 1 {name=l232 sig_type=std_logic lab=spare5}
N 1180 950 1200 950 {lab=VDD}
C {devices/lab_pin.sym} 1200 950 0 1 {name=l233 sig_type=std_logic lab=VDD}
N 1180 970 1200 970 {lab=VSS}
C {devices/lab_pin.sym} 1200 970 0 1 {name=l234 sig_type=std_logic lab=VSS}
C {xschem/vcdl_tap.sym} 1400 900 0 0 {name=xt6}
N 1320 910 1300 910 {lab=tap6}
C {devices/lab_pin.sym} 1300 910 0 0 {name=l235 sig_type=std_logic lab=tap6}
N 1480 910 1500 910 {lab=P[6]}
C {devices/lab_pin.sym} 1500 910 0 1 {name=l236 sig_type=std_logic lab=P[6]}
N 1480 930 1500 930 {lab=spare6}
C {devices/lab_pin.sym} 1500 930 0 1 {name=l237 sig_type=std_logic lab=spare6}
N 1480 950 1500 950 {lab=VDD}
C {devices/lab_pin.sym} 1500 950 0 1 {name=l238 sig_type=std_logic lab=VDD}
N 1480 970 1500 970 {lab=VSS}
C {devices/lab_pin.sym} 1500 970 0 1 {name=l239 sig_type=std_logic lab=VSS}
C {xschem/vcdl_tap.sym} 1700 900 0 0 {name=xt7}
N 1620 910 1600 910 {lab=tap7}
C {devices/lab_pin.sym} 1600 910 0 0 {name=l240 sig_type=std_logic lab=tap7}
N 1780 910 1800 910 {lab=P[7]}
C {devices/lab_pin.sym} 1800 910 0 1 {name=l241 sig_type=std_logic lab=P[7]}
N 1780 930 1800 930 {lab=spare7}
C {devices/lab_pin.sym} 1800 930 0 1 {name=l242 sig_type=std_logic lab=spare7}
N 1780 950 1800 950 {lab=VDD}
C {devices/lab_pin.sym} 1800 950 0 1 {name=l243 sig_type=std_logic lab=VDD}
N 1780 970 1800 970 {lab=VSS}
C {devices/lab_pin.sym} 1800 970 0 1 {name=l244 sig_type=std_logic lab=VSS}
C {xschem/vcdl_tap.sym} 2000 900 0 0 {name=xt8}
N 1920 910 1900 910 {lab=tap8}
C {devices/lab_pin.sym} 1900 910 0 0 {name=l245 sig_type=std_logic lab=tap8}
N 2080 910 2100 910 {lab=P[8]}
C {devices/lab_pin.sym} 2100 910 0 1 {name=l246 sig_type=std_logic lab=P[8]}
N 2080 930 2100 930 {lab=spare8}
C {devices/lab_pin.sym} 2100 930 0 1 {name=l247 sig_type=std_logic lab=spare8}
N 2080 950 2100 950 {lab=VDD}
C {devices/lab_pin.sym} 2100 950 0 1 {name=l248 sig_type=std_logic lab=VDD}
N 2080 970 2100 970 {lab=VSS}
C {devices/lab_pin.sym} 2100 970 0 1 {name=l249 sig_type=std_logic lab=VSS}
C {xschem/vcdl_tap.sym} 2300 900 0 0 {name=xt9}
N 2220 910 2200 910 {lab=tap9}
C {devices/lab_pin.sym} 2200 910 0 0 {name=l250 sig_type=std_logic lab=tap9}
N 2380 910 2400 910 {lab=P[9]}
C {devices/lab_pin.sym} 2400 910 0 1 {name=l251 sig_type=std_logic lab=P[9]}
N 2380 930 2400 930 {lab=spare9}
C {devices/lab_pin.sym} 2400 930 0 1 {name=l252 sig_type=std_logic lab=spare9}
N 2380 950 2400 950 {lab=VDD}
C {devices/lab_pin.sym} 2400 950 0 1 {name=l253 sig_type=std_logic lab=VDD}
N 2380 970 2400 970 {lab=VSS}
C {devices/lab_pin.sym} 2400 970 0 1 {name=l254 sig_type=std_logic lab=VSS}
C {xschem/vcdl_tap.sym} 2600 900 0 0 {name=xt10}
N 2520 910 2500 910 {lab=tap10}
C {devices/lab_pin.sym} 2500 910 0 0 {name=l255 sig_type=std_logic lab=tap10}
N 2680 910 2700 910 {lab=P[10]}
C {devices/lab_pin.sym} 2700 910 0 1 {name=l256 sig_type=std_logic lab=P[10]}
N 2680 930 2700 930 {lab=P10B}
C {devices/lab_pin.sym} 2700 930 0 1 {name=l257 sig_type=std_logic lab=P10B}
N 2680 950 2700 950 {lab=VDD}
C {devices/lab_pin.sym} 2700 950 0 1 {name=l258 sig_type=std_logic lab=VDD}
N 2680 970 2700 970 {lab=VSS}
C {devices/lab_pin.sym} 2700 970 0 1 {name=l259 sig_type=std_logic lab=VSS}
T {P11 and P12 are used by nothing but the selector dummies: held low} 2900 800 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 900 0 0 {name=MT11 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3020 870 3020 860 {lab=P[11]}
C {devices/lab_pin.sym} 3020 860 0 1 {name=l260 sig_type=std_logic lab=P[11]}
N 2980 900 2960 900 {lab=VDD}
C {devices/lab_pin.sym} 2960 900 0 0 {name=l261 sig_type=std_logic lab=VDD}
N 3020 900 3040 900 {lab=VSS}
C {devices/lab_pin.sym} 3040 900 0 1 {name=l262 sig_type=std_logic lab=VSS}
T {holds P11 low} 3060 870 0 0 0.16 0.16 {}
N 3020 930 3020 940 {lab=VSS}
C {devices/lab_pin.sym} 3020 940 0 1 {name=l263 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3300 900 0 0 {name=MT12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3320 870 3320 860 {lab=P[12]}
C {devices/lab_pin.sym} 3320 860 0 1 {name=l264 sig_type=std_logic lab=P[12]}
N 3280 900 3260 900 {lab=VDD}
C {devices/lab_pin.sym} 3260 900 0 0 {name=l265 sig_type=std_logic lab=VDD}
N 3320 900 3340 900 {lab=VSS}
C {devices/lab_pin.sym} 3340 900 0 1 {name=l266 sig_type=std_logic lab=VSS}
T {holds P12 low} 3360 870 0 0 0.16 0.16 {}
N 3320 930 3320 940 {lab=VSS}
C {devices/lab_pin.sym} 3320 940 0 1 {name=l267 sig_type=std_logic lab=VSS}
