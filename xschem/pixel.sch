v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mint L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=INT}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=DET}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=AMP}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {standard Vt for low drain sensitivity, so DET holds while INT falls} -160 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=Mcl L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -30 0 0 {name=l80 lab=VDD}
C {lab_pin.sym} -280 30 0 0 {name=l81 lab=INT}
C {lab_pin.sym} -320 0 0 0 {name=l82 lab=VCL}
C {lab_pin.sym} -280 0 0 0 {name=l83 lab=VSS}
T {overflow from VDD into INT, 20 times the W/L of the W=0.5 L=20 replica at 100 nA that sets VCL: conducts little until INT nears DET, then keeps INT above DET} -460 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=Cint W=17.2 L=17.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l7 lab=INT}
C {lab_pin.sym} 300 30 0 0 {name=l8 lab=VSS}
T {0.6 pF} 330 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=Mrst L=0.5 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=VRST}
C {lab_pin.sym} 620 30 0 0 {name=l10 lab=INT}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=RST_B}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
T {long L against leakage onto INT} 560 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=Mtxn L=0.35 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=COL}
C {lab_pin.sym} 920 30 0 0 {name=l14 lab=INT}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=TX}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=Mtxp L=1 W=2.8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=INT}
C {lab_pin.sym} 1220 30 0 0 {name=l18 lab=COL}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=TX_B}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VDD}
T {low Vt so the gate conducts from 0.4 to 1.6 V at 1.62 V. Mtxp long, so it stays off with INT at VRST 20 mV under VDD} 860 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=Mtest L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l21 lab=DET}
C {lab_pin.sym} 20 430 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l23 lab=TGATE}
C {lab_pin.sym} 20 400 0 0 {name=l24 lab=VSS}
T {same as the ITEST reference device} -160 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 400 0 0 {name=Min L=4 W=4 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l25 lab=TAIL}
C {lab_pin.sym} 320 430 0 0 {name=l26 lab=AMP}
C {lab_pin.sym} 280 400 0 0 {name=l27 lab=DET}
C {lab_pin.sym} 320 400 0 0 {name=l28 lab=TAIL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 800 0 0 {name=Mcas L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l29 lab=AMP}
C {lab_pin.sym} 620 830 0 0 {name=l30 lab=LOAD}
C {lab_pin.sym} 580 800 0 0 {name=l31 lab=NREF}
C {lab_pin.sym} 620 800 0 0 {name=l32 lab=VSS}
T {cascode, holds the load drain at the reference diode's, so AMP's level adds no offset} 560 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=Mload L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l33 lab=LOAD}
C {lab_pin.sym} 620 430 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 580 400 0 0 {name=l35 lab=NREF}
C {lab_pin.sym} 620 400 0 0 {name=l36 lab=VSS}
T {16 um2 each for matching} 260 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 400 0 0 {name=Mcomp L=6.5 W=6.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 920 430 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 880 400 0 0 {name=l39 lab=AMP}
C {lab_pin.sym} 920 400 0 0 {name=l40 lab=VSS}
T {about 0.3 pF, dominant pole on AMP. Low Vt keeps it in inversion at ss} 860 460 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=DET}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=COL}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=VRST}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=TGATE}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=RST_B}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=TX}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=TX_B}
C {iopin.sym} -400 -420 0 0 {name=p10 lab=TAIL}
C {ipin.sym} -400 -400 0 0 {name=p11 lab=NREF}
C {ipin.sym} -400 -380 0 0 {name=p12 lab=VCL}
