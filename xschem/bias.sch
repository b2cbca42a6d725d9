v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mnb L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=NB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Mtie L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l5 lab=IBIAS}
C {lab_pin.sym} 920 30 0 0 {name=l6 lab=NB}
C {lab_pin.sym} 880 0 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 920 0 0 0 {name=l8 lab=VSS}
T {closes the NB diode, an RC with the decoupling} 860 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Mnq L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=PBQ}
C {lab_pin.sym} 320 30 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l11 lab=NB}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=Mpq L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 620 30 0 0 {name=l14 lab=PBQ}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=PBQ}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VDD}
T {bias units} -40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=Mtd L=8 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l17 lab=ITEST}
C {lab_pin.sym} 20 430 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l19 lab=ITEST}
C {lab_pin.sym} 20 400 0 0 {name=l20 lab=VSS}
T {same as the pixel test NMOS} -40 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=Mtgn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l21 lab=TGATE}
C {lab_pin.sym} 320 430 0 0 {name=l22 lab=ITEST}
C {lab_pin.sym} 280 400 0 0 {name=l23 lab=TEST_EN}
C {lab_pin.sym} 320 400 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=Mtgp L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l25 lab=ITEST}
C {lab_pin.sym} 620 430 0 0 {name=l26 lab=TGATE}
C {lab_pin.sym} 580 400 0 0 {name=l27 lab=TEST_EN_B}
C {lab_pin.sym} 620 400 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=Mpd L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l29 lab=TGATE}
C {lab_pin.sym} 920 430 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 880 400 0 0 {name=l31 lab=TEST_EN_B}
C {lab_pin.sym} 920 400 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=Mcnb L=10 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 20 830 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} -20 800 0 0 {name=l35 lab=NB}
C {lab_pin.sym} 20 800 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=Mcpbq L=6 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 320 830 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 280 800 0 0 {name=l39 lab=PBQ}
C {lab_pin.sym} 320 800 0 0 {name=l40 lab=VDD}
T {decoupling against kicks from the master and slave} -40 860 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=IBIAS}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=ITEST}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=TEST_EN}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=TEST_EN_B}
C {opin.sym} -400 -480 0 0 {name=p7 lab=PBQ}
C {opin.sym} -400 -460 0 0 {name=p8 lab=NB}
C {opin.sym} -400 -440 0 0 {name=p9 lab=TGATE}
