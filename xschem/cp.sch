v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp.sch: current-steering charge pump and ladder loop filter} -600 -600 0 0 0.5 0.5 {}
T {Written by xschem/drawing/gen_cp.py. Edit the script and rerun it.} -600 -550 0 0 0.2 0.2 {}
C {devices/ipin.sym} -560 -520 0 0 {name=p1 lab=UP}
C {devices/ipin.sym} -560 -490 0 0 {name=p2 lab=UPB}
C {devices/ipin.sym} -560 -460 0 0 {name=p3 lab=DN}
C {devices/ipin.sym} -560 -430 0 0 {name=p4 lab=DNB}
C {devices/ipin.sym} -560 -400 0 0 {name=p5 lab=PRESET}
C {devices/opin.sym} -560 -370 0 0 {name=p6 lab=VCTRL}
C {devices/iopin.sym} -560 -340 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -560 -310 0 0 {name=p8 lab=VSS}
T {Reference: a replica of the VCDL control branch on VCTRL, without its floor resistor. The pump carries 0.73 times} -600 -420 0 0 0.3 0.3 {}
T {the controlled part of the cell current, so the per-cycle loop gain goes as T / (R C) and the cell spread cancels.} -600 -390 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1300 -300 0 0 {name=MPL L=0.5 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -1280 -330 -1280 -340 {lab=VDD}
C {devices/lab_pin.sym} -1280 -340 0 1 {name=l1 sig_type=std_logic lab=VDD}
N -1320 -300 -1320 -270 {}
N -1320 -270 -1280 -270 {}
N -1280 -300 -1260 -300 {lab=VDD}
C {devices/lab_pin.sym} -1260 -300 0 1 {name=l2 sig_type=std_logic lab=VDD}
T {as the VCDL control diode} -1240 -330 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1300 -200 0 0 {name=MNC L=0.5 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N -1280 -270 -1280 -230 {}
N -1280 -270 -1320 -270 {lab=vrl}
C {devices/lab_pin.sym} -1320 -270 0 0 {name=l3 sig_type=std_logic lab=vrl}
N -1320 -200 -1340 -200 {lab=VCTRL}
C {devices/lab_pin.sym} -1340 -200 0 0 {name=l4 sig_type=std_logic lab=VCTRL}
N -1280 -200 -1260 -200 {lab=VSS}
C {devices/lab_pin.sym} -1260 -200 0 1 {name=l5 sig_type=std_logic lab=VSS}
T {as the VCDL control device} -1240 -230 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} -1300 -100 0 0 {name=RDEG W=1 L=39.5 model=res_high_po spiceprefix=X mult=1}
N -1280 -170 -1300 -170 {}
N -1300 -170 -1300 -130 {}
N -1280 -170 -1320 -170 {lab=sdeg}
C {devices/lab_pin.sym} -1320 -170 0 0 {name=l6 sig_type=std_logic lab=sdeg}
N -1320 -100 -1340 -100 {lab=VSS}
C {devices/lab_pin.sym} -1340 -100 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {as the VCDL degeneration} -1240 -130 0 0 0.16 0.16 {}
N -1300 -70 -1300 -60 {lab=VSS}
C {devices/lab_pin.sym} -1300 -60 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {Start-up: with VCTRL below an NMOS threshold the replica is off and the line} -2000 -420 0 0 0.3 0.3 {}
T {passes no RREF edge, so RS charges C1 until the detector sees VCTRL rise.} -2000 -390 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -1900 -300 0 0 {name=RS W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
N -1900 -330 -1900 -340 {lab=VDD}
C {devices/lab_pin.sym} -1900 -340 0 1 {name=l9 sig_type=std_logic lab=VDD}
N -1920 -300 -1940 -300 {lab=VSS}
C {devices/lab_pin.sym} -1940 -300 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {tens of uA into C1} -1840 -330 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} -1900 -200 0 0 {name=MNS L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -1900 -270 -1880 -270 {}
N -1880 -270 -1880 -230 {}
N -1900 -270 -1940 -270 {lab=start}
C {devices/lab_pin.sym} -1940 -270 0 0 {name=l11 sig_type=std_logic lab=start}
N -1920 -200 -1940 -200 {lab=low}
C {devices/lab_pin.sym} -1940 -200 0 0 {name=l12 sig_type=std_logic lab=low}
N -1880 -200 -1860 -200 {lab=VSS}
C {devices/lab_pin.sym} -1860 -200 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {start switch} -1840 -230 0 0 0.16 0.16 {}
N -1880 -170 -1880 -160 {lab=c1}
C {devices/lab_pin.sym} -1880 -160 0 1 {name=l14 sig_type=std_logic lab=c1}
C {sky130_fd_pr/pfet_01v8.sym} -1600 -300 0 0 {name=MPD L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -1580 -330 -1580 -340 {lab=VDD}
C {devices/lab_pin.sym} -1580 -340 0 1 {name=l15 sig_type=std_logic lab=VDD}
N -1620 -300 -1640 -300 {lab=VCTRL}
C {devices/lab_pin.sym} -1640 -300 0 0 {name=l16 sig_type=std_logic lab=VCTRL}
N -1580 -300 -1560 -300 {lab=VDD}
C {devices/lab_pin.sym} -1560 -300 0 1 {name=l17 sig_type=std_logic lab=VDD}
T {weak pull-up, threshold near V_TN} -1540 -330 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} -1600 -200 0 0 {name=MND L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -1580 -270 -1580 -230 {}
N -1580 -270 -1620 -270 {lab=low}
C {devices/lab_pin.sym} -1620 -270 0 0 {name=l18 sig_type=std_logic lab=low}
N -1620 -200 -1640 -200 {lab=VCTRL}
C {devices/lab_pin.sym} -1640 -200 0 0 {name=l19 sig_type=std_logic lab=VCTRL}
N -1580 -200 -1560 -200 {lab=VSS}
C {devices/lab_pin.sym} -1560 -200 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {detector} -1540 -230 0 0 0.16 0.16 {}
N -1580 -170 -1580 -160 {lab=VSS}
C {devices/lab_pin.sym} -1580 -160 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -80 0 0 {name=MPR L=0.5 W=0.88 nf=1 mult=1 ad=0.2552 as=0.2552 pd=2.34 ps=2.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -480 -110 -480 -120 {lab=VDD}
C {devices/lab_pin.sym} -480 -120 0 1 {name=l22 sig_type=std_logic lab=VDD}
N -520 -80 -540 -80 {lab=vrl}
C {devices/lab_pin.sym} -540 -80 0 0 {name=l23 sig_type=std_logic lab=vrl}
N -480 -80 -460 -80 {lab=VDD}
C {devices/lab_pin.sym} -460 -80 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {sets the pump unit, 47 uA pump at lock: per-cycle gain 0.2 at typical} -440 -110 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 20 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -480 -50 -480 -10 {}
N -480 -50 -520 -50 {lab=vbn}
C {devices/lab_pin.sym} -520 -50 0 0 {name=l25 sig_type=std_logic lab=vbn}
N -520 20 -540 20 {lab=vbnc}
C {devices/lab_pin.sym} -540 20 0 0 {name=l26 sig_type=std_logic lab=vbnc}
N -480 20 -460 20 {lab=VSS}
C {devices/lab_pin.sym} -460 20 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {cascode unit, one pump finger} -440 -10 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 120 0 0 {name=M2 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -480 50 -480 90 {}
N -480 50 -520 50 {lab=ref1}
C {devices/lab_pin.sym} -520 50 0 0 {name=l28 sig_type=std_logic lab=ref1}
N -520 120 -540 120 {lab=vbn}
C {devices/lab_pin.sym} -540 120 0 0 {name=l29 sig_type=std_logic lab=vbn}
N -480 120 -460 120 {lab=VSS}
C {devices/lab_pin.sym} -460 120 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {mirror unit, pump is x10} -440 90 0 0 0.16 0.16 {}
N -480 150 -480 160 {lab=VSS}
C {devices/lab_pin.sym} -480 160 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -150 -80 0 0 {name=R2 W=1 L=300 model=res_high_po spiceprefix=X mult=1}
N -150 -110 -150 -120 {lab=VDD}
C {devices/lab_pin.sym} -150 -120 0 1 {name=l32 sig_type=std_logic lab=VDD}
N -170 -80 -190 -80 {lab=VSS}
C {devices/lab_pin.sym} -190 -80 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {feeds the cascode bias diode, about 8 uA} -90 -110 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} -150 20 0 0 {name=M4 L=3.2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -150 -50 -130 -50 {}
N -130 -50 -130 -10 {}
N -150 -50 -190 -50 {lab=vbnc}
C {devices/lab_pin.sym} -190 -50 0 0 {name=l34 sig_type=std_logic lab=vbnc}
N -170 20 -170 -10 {}
N -170 -10 -130 -10 {}
N -130 20 -110 20 {lab=VSS}
C {devices/lab_pin.sym} -110 20 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {long diode sets cascode margin} -90 -10 0 0 0.16 0.16 {}
N -130 50 -130 60 {lab=VSS}
C {devices/lab_pin.sym} -130 60 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -80 0 0 {name=M6 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 220 -110 220 -120 {lab=VDD}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l37 sig_type=std_logic lab=VDD}
N 180 -80 160 -80 {lab=vbp}
C {devices/lab_pin.sym} 160 -80 0 0 {name=l38 sig_type=std_logic lab=vbp}
N 220 -80 240 -80 {lab=VDD}
C {devices/lab_pin.sym} 240 -80 0 1 {name=l39 sig_type=std_logic lab=VDD}
T {mirror unit, pump is x10} 260 -110 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 20 0 0 {name=M7 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 220 -50 220 -10 {}
N 220 -50 180 -50 {lab=bp1}
C {devices/lab_pin.sym} 180 -50 0 0 {name=l40 sig_type=std_logic lab=bp1}
N 180 20 160 20 {lab=vbpc}
C {devices/lab_pin.sym} 160 20 0 0 {name=l41 sig_type=std_logic lab=vbpc}
N 220 20 240 20 {lab=VDD}
C {devices/lab_pin.sym} 240 20 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {cascode unit, one pump finger} 260 -10 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=M8 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 220 50 220 90 {}
N 220 50 180 50 {lab=vbp}
C {devices/lab_pin.sym} 180 50 0 0 {name=l43 sig_type=std_logic lab=vbp}
N 180 120 160 120 {lab=vbnc}
C {devices/lab_pin.sym} 160 120 0 0 {name=l44 sig_type=std_logic lab=vbnc}
N 220 120 240 120 {lab=VSS}
C {devices/lab_pin.sym} 240 120 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {cascode unit copy} 260 90 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 220 0 0 {name=M9 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 220 150 220 190 {}
N 220 150 180 150 {lab=bn1}
C {devices/lab_pin.sym} 180 150 0 0 {name=l46 sig_type=std_logic lab=bn1}
N 180 220 160 220 {lab=vbn}
C {devices/lab_pin.sym} 160 220 0 0 {name=l47 sig_type=std_logic lab=vbn}
N 220 220 240 220 {lab=VSS}
C {devices/lab_pin.sym} 240 220 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {mirror unit copy} 260 190 0 0 0.16 0.16 {}
N 220 250 220 260 {lab=VSS}
C {devices/lab_pin.sym} 220 260 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 550 -80 0 0 {name=M11 L=3.2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 570 -110 570 -120 {lab=VDD}
C {devices/lab_pin.sym} 570 -120 0 1 {name=l50 sig_type=std_logic lab=VDD}
N 530 -80 530 -50 {}
N 530 -50 570 -50 {}
N 570 -80 590 -80 {lab=VDD}
C {devices/lab_pin.sym} 590 -80 0 1 {name=l51 sig_type=std_logic lab=VDD}
T {long diode sets cascode margin} 610 -110 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 550 20 0 0 {name=R3 W=1 L=300 model=res_high_po spiceprefix=X mult=1}
N 570 -50 550 -50 {}
N 550 -50 550 -10 {}
N 570 -50 530 -50 {lab=vbpc}
C {devices/lab_pin.sym} 530 -50 0 0 {name=l52 sig_type=std_logic lab=vbpc}
N 530 20 510 20 {lab=VSS}
C {devices/lab_pin.sym} 510 20 0 0 {name=l53 sig_type=std_logic lab=VSS}
T {feeds the PMOS cascode diode, about 3 uA} 610 -10 0 0 0.16 0.16 {}
N 550 50 550 60 {lab=VSS}
C {devices/lab_pin.sym} 550 60 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {Bias decoupling} 850 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -80 0 0 {name=M12 L=5 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 920 -110 920 -120 {lab=VSS}
C {devices/lab_pin.sym} 920 -120 0 1 {name=l55 sig_type=std_logic lab=VSS}
N 880 -80 860 -80 {lab=vbn}
C {devices/lab_pin.sym} 860 -80 0 0 {name=l56 sig_type=std_logic lab=vbn}
N 920 -80 940 -80 {lab=VSS}
C {devices/lab_pin.sym} 940 -80 0 1 {name=l57 sig_type=std_logic lab=VSS}
T {holds vbn against switch kick} 960 -110 0 0 0.16 0.16 {}
N 920 -50 920 -40 {lab=VSS}
C {devices/lab_pin.sym} 920 -40 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 120 0 0 {name=M13 L=5 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 920 90 920 80 {lab=VSS}
C {devices/lab_pin.sym} 920 80 0 1 {name=l59 sig_type=std_logic lab=VSS}
N 880 120 860 120 {lab=vbnc}
C {devices/lab_pin.sym} 860 120 0 0 {name=l60 sig_type=std_logic lab=vbnc}
N 920 120 940 120 {lab=VSS}
C {devices/lab_pin.sym} 940 120 0 1 {name=l61 sig_type=std_logic lab=VSS}
T {holds vbnc} 960 90 0 0 0.16 0.16 {}
N 920 150 920 160 {lab=VSS}
C {devices/lab_pin.sym} 920 160 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -80 0 0 {name=M14 L=5 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1220 -110 1220 -120 {lab=VDD}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l63 sig_type=std_logic lab=VDD}
N 1180 -80 1160 -80 {lab=vbp}
C {devices/lab_pin.sym} 1160 -80 0 0 {name=l64 sig_type=std_logic lab=vbp}
N 1220 -80 1240 -80 {lab=VDD}
C {devices/lab_pin.sym} 1240 -80 0 1 {name=l65 sig_type=std_logic lab=VDD}
T {holds vbp against switch kick} 1260 -110 0 0 0.16 0.16 {}
N 1220 -50 1220 -40 {lab=VDD}
C {devices/lab_pin.sym} 1220 -40 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 120 0 0 {name=M15 L=5 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1220 90 1220 80 {lab=VDD}
C {devices/lab_pin.sym} 1220 80 0 1 {name=l67 sig_type=std_logic lab=VDD}
N 1180 120 1160 120 {lab=vbpc}
C {devices/lab_pin.sym} 1160 120 0 0 {name=l68 sig_type=std_logic lab=vbpc}
N 1220 120 1240 120 {lab=VDD}
C {devices/lab_pin.sym} 1240 120 0 1 {name=l69 sig_type=std_logic lab=VDD}
T {holds vbpc} 1260 90 0 0 0.16 0.16 {}
N 1220 150 1220 160 {lab=VDD}
C {devices/lab_pin.sym} 1220 160 0 1 {name=l70 sig_type=std_logic lab=VDD}
T {Current-steering pump: both sources stay on and saturated, and each pulse moves} -600 500 0 0 0.3 0.3 {}
T {current between C1 and the dump node, which the follower holds at C1.} -600 530 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 650 0 0 {name=M18 L=0.5 W=4 nf=1 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -480 620 -480 610 {lab=VDD}
C {devices/lab_pin.sym} -480 610 0 1 {name=l71 sig_type=std_logic lab=VDD}
N -520 650 -540 650 {lab=vbp}
C {devices/lab_pin.sym} -540 650 0 0 {name=l72 sig_type=std_logic lab=vbp}
N -480 650 -460 650 {lab=VDD}
C {devices/lab_pin.sym} -460 650 0 1 {name=l73 sig_type=std_logic lab=VDD}
T {UP source, ten bias units, each one finger} -440 620 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 750 0 0 {name=M19 L=0.5 W=4 nf=1 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -480 680 -480 720 {}
N -480 680 -520 680 {lab=up1}
C {devices/lab_pin.sym} -520 680 0 0 {name=l74 sig_type=std_logic lab=up1}
N -520 750 -540 750 {lab=vbpc}
C {devices/lab_pin.sym} -540 750 0 0 {name=l75 sig_type=std_logic lab=vbpc}
N -480 750 -460 750 {lab=VDD}
C {devices/lab_pin.sym} -460 750 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {UP cascode, ten units} -440 720 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 850 0 0 {name=M16 L=0.15 W=4 nf=1 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -480 780 -480 820 {}
N -480 780 -520 780 {lab=upd}
C {devices/lab_pin.sym} -520 780 0 0 {name=l77 sig_type=std_logic lab=upd}
N -520 850 -540 850 {lab=UPB}
C {devices/lab_pin.sym} -540 850 0 0 {name=l78 sig_type=std_logic lab=UPB}
N -480 850 -460 850 {lab=VDD}
C {devices/lab_pin.sym} -460 850 0 1 {name=l79 sig_type=std_logic lab=VDD}
T {UP steering to C1} -440 820 0 0 0.16 0.16 {}
N -480 880 -480 890 {lab=c1}
C {devices/lab_pin.sym} -480 890 0 1 {name=l80 sig_type=std_logic lab=c1}
C {sky130_fd_pr/pfet_01v8.sym} -150 850 0 0 {name=M17 L=0.15 W=4 nf=1 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -130 820 -130 810 {lab=upd}
C {devices/lab_pin.sym} -130 810 0 1 {name=l81 sig_type=std_logic lab=upd}
N -170 850 -190 850 {lab=UP}
C {devices/lab_pin.sym} -190 850 0 0 {name=l82 sig_type=std_logic lab=UP}
N -130 850 -110 850 {lab=VDD}
C {devices/lab_pin.sym} -110 850 0 1 {name=l83 sig_type=std_logic lab=VDD}
T {UP steering to the dump node, same size} -90 820 0 0 0.16 0.16 {}
N -130 880 -130 890 {lab=cm}
C {devices/lab_pin.sym} -130 890 0 1 {name=l84 sig_type=std_logic lab=cm}
C {sky130_fd_pr/nfet_01v8.sym} -500 1050 0 0 {name=M22 L=0.15 W=2 nf=1 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -480 1020 -480 1010 {lab=c1}
C {devices/lab_pin.sym} -480 1010 0 1 {name=l85 sig_type=std_logic lab=c1}
N -520 1050 -540 1050 {lab=DN}
C {devices/lab_pin.sym} -540 1050 0 0 {name=l86 sig_type=std_logic lab=DN}
N -480 1050 -460 1050 {lab=VSS}
C {devices/lab_pin.sym} -460 1050 0 1 {name=l87 sig_type=std_logic lab=VSS}
T {DN steering to C1} -440 1020 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 1150 0 0 {name=M20 L=0.5 W=2 nf=1 mult=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -480 1080 -480 1120 {}
N -480 1080 -520 1080 {lab=dnd}
C {devices/lab_pin.sym} -520 1080 0 0 {name=l88 sig_type=std_logic lab=dnd}
N -520 1150 -540 1150 {lab=vbnc}
C {devices/lab_pin.sym} -540 1150 0 0 {name=l89 sig_type=std_logic lab=vbnc}
N -480 1150 -460 1150 {lab=VSS}
C {devices/lab_pin.sym} -460 1150 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {DN cascode, ten units} -440 1120 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 1250 0 0 {name=M21 L=0.5 W=2 nf=1 mult=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -480 1180 -480 1220 {}
N -480 1180 -520 1180 {lab=dn1}
C {devices/lab_pin.sym} -520 1180 0 0 {name=l91 sig_type=std_logic lab=dn1}
N -520 1250 -540 1250 {lab=vbn}
C {devices/lab_pin.sym} -540 1250 0 0 {name=l92 sig_type=std_logic lab=vbn}
N -480 1250 -460 1250 {lab=VSS}
C {devices/lab_pin.sym} -460 1250 0 1 {name=l93 sig_type=std_logic lab=VSS}
T {DN source, ten bias units, each one finger} -440 1220 0 0 0.16 0.16 {}
N -480 1280 -480 1290 {lab=VSS}
C {devices/lab_pin.sym} -480 1290 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -150 1050 0 0 {name=M23 L=0.15 W=2 nf=1 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -130 1020 -130 1010 {lab=cm}
C {devices/lab_pin.sym} -130 1010 0 1 {name=l95 sig_type=std_logic lab=cm}
N -170 1050 -190 1050 {lab=DNB}
C {devices/lab_pin.sym} -190 1050 0 0 {name=l96 sig_type=std_logic lab=DNB}
N -130 1050 -110 1050 {lab=VSS}
C {devices/lab_pin.sym} -110 1050 0 1 {name=l97 sig_type=std_logic lab=VSS}
T {DN steering to the dump node, same size} -90 1020 0 0 0.16 0.16 {}
N -130 1080 -130 1090 {lab=dnd}
C {devices/lab_pin.sym} -130 1090 0 1 {name=l98 sig_type=std_logic lab=dnd}
T {Dump node follows C1, so the source drains see no step when a pulse starts} 300 500 0 0 0.3 0.3 {}
C {xschem/cpbuf.sym} 450 650 0 0 {name=xbuf}
N 370 660 350 660 {lab=c1}
C {devices/lab_pin.sym} 350 660 0 0 {name=l99 sig_type=std_logic lab=c1}
N 370 680 350 680 {lab=cm}
C {devices/lab_pin.sym} 350 680 0 0 {name=l100 sig_type=std_logic lab=cm}
N 370 700 350 700 {lab=vbn}
C {devices/lab_pin.sym} 350 700 0 0 {name=l101 sig_type=std_logic lab=vbn}
N 530 660 550 660 {lab=cm}
C {devices/lab_pin.sym} 550 660 0 1 {name=l102 sig_type=std_logic lab=cm}
N 530 680 550 680 {lab=VDD}
C {devices/lab_pin.sym} 550 680 0 1 {name=l103 sig_type=std_logic lab=VDD}
N 530 700 550 700 {lab=VSS}
C {devices/lab_pin.sym} 550 700 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {unity-gain follower, 16 uA (3.3 bias units); phase margin on its own bench} 350 740 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 650 0 0 {name=M28 L=10 W=20 nf=2 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 820 620 820 610 {lab=VSS}
C {devices/lab_pin.sym} 820 610 0 1 {name=l105 sig_type=std_logic lab=VSS}
N 780 650 760 650 {lab=cm}
C {devices/lab_pin.sym} 760 650 0 0 {name=l106 sig_type=std_logic lab=cm}
N 820 650 840 650 {lab=VSS}
C {devices/lab_pin.sym} 840 650 0 1 {name=l107 sig_type=std_logic lab=VSS}
T {1.7 pF holds the dump node over a pulse} 860 620 0 0 0.16 0.16 {}
N 820 680 820 690 {lab=VSS}
C {devices/lab_pin.sym} 820 690 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {Preset of C1 and C2} 1200 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 650 0 0 {name=MP24 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1250 750 0 0 {name=MN24 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1270 680 1270 720 {}
N 1230 650 1210 650 {}
N 1210 650 1210 750 {}
N 1210 750 1230 750 {}
N 1210 700 1190 700 {lab=PRESET}
C {devices/lab_pin.sym} 1190 700 0 0 {name=l109 sig_type=std_logic lab=PRESET}
N 1270 700 1310 700 {lab=preset_b}
C {devices/lab_pin.sym} 1310 700 0 1 {name=l110 sig_type=std_logic lab=preset_b}
N 1270 620 1270 610 {lab=VDD}
C {devices/lab_pin.sym} 1270 610 0 1 {name=l111 sig_type=std_logic lab=VDD}
N 1270 650 1290 650 {lab=VDD}
C {devices/lab_pin.sym} 1290 650 0 1 {name=l112 sig_type=std_logic lab=VDD}
N 1270 780 1270 790 {lab=VSS}
C {devices/lab_pin.sym} 1270 790 0 1 {name=l113 sig_type=std_logic lab=VSS}
N 1270 750 1290 750 {lab=VSS}
C {devices/lab_pin.sym} 1290 750 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {drives both preset gates} 1210 800 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 650 0 0 {name=M26 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1570 620 1570 610 {lab=VDD}
C {devices/lab_pin.sym} 1570 610 0 1 {name=l115 sig_type=std_logic lab=VDD}
N 1530 650 1510 650 {lab=preset_b}
C {devices/lab_pin.sym} 1510 650 0 0 {name=l116 sig_type=std_logic lab=preset_b}
N 1570 650 1590 650 {lab=VDD}
C {devices/lab_pin.sym} 1590 650 0 1 {name=l117 sig_type=std_logic lab=VDD}
T {fills 2.5 pF in under 50 ns} 1610 620 0 0 0.16 0.16 {}
N 1570 680 1570 690 {lab=c1}
C {devices/lab_pin.sym} 1570 690 0 1 {name=l118 sig_type=std_logic lab=c1}
C {sky130_fd_pr/pfet_01v8.sym} 1850 650 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1870 620 1870 610 {lab=VDD}
C {devices/lab_pin.sym} 1870 610 0 1 {name=l119 sig_type=std_logic lab=VDD}
N 1830 650 1810 650 {lab=preset_b}
C {devices/lab_pin.sym} 1810 650 0 0 {name=l120 sig_type=std_logic lab=preset_b}
N 1870 650 1890 650 {lab=VDD}
C {devices/lab_pin.sym} 1890 650 0 1 {name=l121 sig_type=std_logic lab=VDD}
T {fills 0.5 pF in under 50 ns} 1910 620 0 0 0.16 0.16 {}
N 1870 680 1870 690 {lab=VCTRL}
C {devices/lab_pin.sym} 1870 690 0 1 {name=l122 sig_type=std_logic lab=VCTRL}
T {Loop filter ladder: pump on C1, R to C2, VCTRL across C2} 2200 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 650 0 0 {name=C1 W=24.85 L=24.85 MF=2 model=cap_mim_m3_1 spiceprefix=X}
N 2250 620 2250 610 {lab=c1}
C {devices/lab_pin.sym} 2250 610 0 1 {name=l123 sig_type=std_logic lab=c1}
T {2 x 1.25 pF = 2.5 pF, sets the loop gain} 2310 620 0 0 0.16 0.16 {}
N 2250 680 2250 690 {lab=VSS}
C {devices/lab_pin.sym} 2250 690 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2550 650 0 0 {name=R4 W=1 L=14.2 model=res_high_po spiceprefix=X mult=1}
N 2550 620 2550 610 {lab=c1}
C {devices/lab_pin.sym} 2550 610 0 1 {name=l125 sig_type=std_logic lab=c1}
N 2530 650 2510 650 {lab=VSS}
C {devices/lab_pin.sym} 2510 650 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {5 kOhm ladder resistor} 2610 620 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2550 750 0 0 {name=C2 W=24.85 L=9.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 2550 680 2550 720 {}
N 2550 680 2510 680 {lab=VCTRL}
C {devices/lab_pin.sym} 2510 680 0 0 {name=l127 sig_type=std_logic lab=VCTRL}
T {0.5 pF, pole above loop bandwidth} 2610 720 0 0 0.16 0.16 {}
N 2550 780 2550 790 {lab=VSS}
C {devices/lab_pin.sym} 2550 790 0 1 {name=l128 sig_type=std_logic lab=VSS}
