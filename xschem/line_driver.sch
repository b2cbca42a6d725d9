v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=M1 L=0.3 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=in_b}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IN}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=in_b}
C {lab_pin.sym} 20 230 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l7 lab=IN}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=M3 L=2.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 220 30 0 0 {name=l10 lab=late}
C {lab_pin.sym} 180 0 0 0 {name=l11 lab=in_b}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=VDD}
T {thick oxide and long L set the closing delay with a fifth of the gate
capacitance of a thin device for the same current, only the rise of late is slow} 140 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l13 lab=late}
C {lab_pin.sym} 220 230 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 180 200 0 0 {name=l15 lab=in_b}
C {lab_pin.sym} 220 200 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 0 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 420 30 0 0 {name=l18 lab=enable_b}
C {lab_pin.sym} 380 0 0 0 {name=l19 lab=IN}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 0 0 0 {name=M6 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 620 30 0 0 {name=l22 lab=enable_b}
C {lab_pin.sym} 580 0 0 0 {name=l23 lab=late}
C {lab_pin.sym} 620 0 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l25 lab=enable_b}
C {lab_pin.sym} 420 230 0 0 {name=l26 lab=stack}
C {lab_pin.sym} 380 200 0 0 {name=l27 lab=IN}
C {lab_pin.sym} 420 200 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l29 lab=stack}
C {lab_pin.sym} 620 230 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 580 200 0 0 {name=l31 lab=late}
C {lab_pin.sym} 620 200 0 0 {name=l32 lab=VSS}
T {weak keeper, its gate is most of the capacitance on late} 540 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 0 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 820 30 0 0 {name=l34 lab=enable}
C {lab_pin.sym} 780 0 0 0 {name=l35 lab=enable_b}
C {lab_pin.sym} 820 0 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l37 lab=enable}
C {lab_pin.sym} 820 230 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 780 200 0 0 {name=l39 lab=enable_b}
C {lab_pin.sym} 820 200 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 0 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1020 30 0 0 {name=l42 lab=out_gate}
C {lab_pin.sym} 980 0 0 0 {name=l43 lab=enable}
C {lab_pin.sym} 1020 0 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l45 lab=out_gate}
C {lab_pin.sym} 1020 230 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 980 200 0 0 {name=l47 lab=enable}
C {lab_pin.sym} 1020 200 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l49 lab=out_b_gate}
C {lab_pin.sym} 1220 230 0 0 {name=l50 lab=enable}
C {lab_pin.sym} 1180 200 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1220 200 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 0 0 0 {name=M14 L=0.15 W=0.6 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l53 lab=out_b_gate}
C {lab_pin.sym} 1220 30 0 0 {name=l54 lab=enable}
C {lab_pin.sym} 1180 0 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l56 lab=VDD}
T {pass gate matches the inverter delay for low output skew} 1140 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 0 0 0 {name=M15 L=0.15 W=1.3 nf=2 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1420 30 0 0 {name=l58 lab=OUT}
C {lab_pin.sym} 1380 0 0 0 {name=l59 lab=out_gate}
C {lab_pin.sym} 1420 0 0 0 {name=l60 lab=VDD}
T {outputs sized for 50 fF, the PMOS widths set the skew, two fingers
keep the hvt drive in step with the NMOS across corners} 1340 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M16 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l61 lab=OUT}
C {lab_pin.sym} 1420 230 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 1380 200 0 0 {name=l63 lab=out_gate}
C {lab_pin.sym} 1420 200 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 0 0 0 {name=M17 L=0.15 W=1.35 nf=2 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1620 30 0 0 {name=l66 lab=OUT_B}
C {lab_pin.sym} 1580 0 0 0 {name=l67 lab=out_b_gate}
C {lab_pin.sym} 1620 0 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=M18 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l69 lab=OUT_B}
C {lab_pin.sym} 1620 230 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 1580 200 0 0 {name=l71 lab=out_b_gate}
C {lab_pin.sym} 1620 200 0 0 {name=l72 lab=VSS}
T {the PMOS are hvt because a standard one at L 0.15 leaks tens of nA at ff and 70 C,
the NMOS leak under 0.1 nA at L 0.15 and stay short} -300 -300 0 0 0.2 0.2 {}
T {L 0.3 limits the current through the inverter while IN ramps} -60 250 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=IN}
C {opin.sym} -300 -140 0 0 {name=p4 lab=OUT}
C {opin.sym} -300 -120 0 0 {name=p5 lab=OUT_B}
