v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {pixel.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 0 -160 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 160 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 160 -40 0 0 {name=l3 lab=DET1}
C {lab_pin.sym} 160 40 0 0 {name=l4 lab=COL}
C {lab_pin.sym} -160 -100 0 0 {name=l5 lab=VRST}
C {lab_pin.sym} -160 -60 0 0 {name=l6 lab=TGATE}
C {lab_pin.sym} -160 -20 0 0 {name=l7 lab=RST_B1}
C {lab_pin.sym} -160 20 0 0 {name=l8 lab=TX1}
C {lab_pin.sym} -160 60 0 0 {name=l9 lab=TX_B1}
C {lab_pin.sym} -160 100 0 0 {name=l10 lab=TAIL}
C {lab_pin.sym} -160 140 0 0 {name=l11 lab=NREF}
C {lab_pin.sym} 160 100 0 0 {name=l90 lab=VCL}
C {pixel.sym} 600 0 0 0 {name=x2}
C {lab_pin.sym} 600 -160 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 600 160 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 760 -40 0 0 {name=l14 lab=DET2}
C {lab_pin.sym} 760 40 0 0 {name=l15 lab=COL}
C {lab_pin.sym} 440 -100 0 0 {name=l16 lab=VRST}
C {lab_pin.sym} 440 -60 0 0 {name=l17 lab=TGATE}
C {lab_pin.sym} 440 -20 0 0 {name=l18 lab=RST_B2}
C {lab_pin.sym} 440 20 0 0 {name=l19 lab=TX2}
C {lab_pin.sym} 440 60 0 0 {name=l20 lab=TX_B2}
C {lab_pin.sym} 440 100 0 0 {name=l21 lab=TAIL}
C {lab_pin.sym} 440 140 0 0 {name=l22 lab=NREF}
C {lab_pin.sym} 760 100 0 0 {name=l91 lab=VCL}
C {pixel.sym} 1200 0 0 0 {name=x3}
C {lab_pin.sym} 1200 -160 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1200 160 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 1360 -40 0 0 {name=l25 lab=DET3}
C {lab_pin.sym} 1360 40 0 0 {name=l26 lab=COL}
C {lab_pin.sym} 1040 -100 0 0 {name=l27 lab=VRST}
C {lab_pin.sym} 1040 -60 0 0 {name=l28 lab=TGATE}
C {lab_pin.sym} 1040 -20 0 0 {name=l29 lab=RST_B3}
C {lab_pin.sym} 1040 20 0 0 {name=l30 lab=TX3}
C {lab_pin.sym} 1040 60 0 0 {name=l31 lab=TX_B3}
C {lab_pin.sym} 1040 100 0 0 {name=l32 lab=TAIL}
C {lab_pin.sym} 1040 140 0 0 {name=l33 lab=NREF}
C {lab_pin.sym} 1360 100 0 0 {name=l92 lab=VCL}
C {pixel.sym} 1800 0 0 0 {name=x4}
C {lab_pin.sym} 1800 -160 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 1800 160 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 1960 -40 0 0 {name=l36 lab=DET4}
C {lab_pin.sym} 1960 40 0 0 {name=l37 lab=COL}
C {lab_pin.sym} 1640 -100 0 0 {name=l38 lab=VRST}
C {lab_pin.sym} 1640 -60 0 0 {name=l39 lab=TGATE}
C {lab_pin.sym} 1640 -20 0 0 {name=l40 lab=RST_B4}
C {lab_pin.sym} 1640 20 0 0 {name=l41 lab=TX4}
C {lab_pin.sym} 1640 60 0 0 {name=l42 lab=TX_B4}
C {lab_pin.sym} 1640 100 0 0 {name=l43 lab=TAIL}
C {lab_pin.sym} 1640 140 0 0 {name=l44 lab=NREF}
C {lab_pin.sym} 1960 100 0 0 {name=l93 lab=VCL}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 500 0 0 {name=Mref L=4 W=4 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l100 lab=TAIL}
C {lab_pin.sym} 20 530 0 0 {name=l101 lab=X}
C {lab_pin.sym} -20 500 0 0 {name=l102 lab=VREF}
C {lab_pin.sym} 20 500 0 0 {name=l103 lab=TAIL}
T {reference branch, matches the pixel branches} -40 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=Mcassink L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l104 lab=X}
C {lab_pin.sym} 20 930 0 0 {name=l105 lab=LSINK}
C {lab_pin.sym} -20 900 0 0 {name=l106 lab=NREF}
C {lab_pin.sym} 20 900 0 0 {name=l107 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=Msink L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l108 lab=LSINK}
C {lab_pin.sym} 20 1330 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} -20 1300 0 0 {name=l110 lab=NREF}
C {lab_pin.sym} 20 1300 0 0 {name=l111 lab=VSS}
T {load of the reference branch, same as each pixel's} -40 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1300 0 0 {name=Mshunt L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1270 0 0 {name=l112 lab=TAIL}
C {lab_pin.sym} 320 1330 0 0 {name=l113 lab=VSS}
C {lab_pin.sym} 280 1300 0 0 {name=l114 lab=X}
C {lab_pin.sym} 320 1300 0 0 {name=l115 lab=VSS}
T {holds TAIL: takes the tail current that the branches leave, so a branch that draws more takes it from here. Long, so its gate X sits near 0.5 V, above what the cascoded load under it needs} 260 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=Mtail L=4 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l116 lab=VDD}
C {lab_pin.sym} 620 530 0 0 {name=l117 lab=TAIL}
C {lab_pin.sym} 580 500 0 0 {name=l118 lab=PBQ}
C {lab_pin.sym} 620 500 0 0 {name=l119 lab=VDD}
T {six bias units, about 330 nA: five branches of 20 nA and a reserve in the shunt for branches that draw more} 560 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 500 0 0 {name=Mbias L=20 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l120 lab=VDD}
C {lab_pin.sym} 920 530 0 0 {name=l121 lab=NREF}
C {lab_pin.sym} 880 500 0 0 {name=l122 lab=PBQ}
C {lab_pin.sym} 920 500 0 0 {name=l123 lab=VDD}
T {about a fifth of a bias unit, the branch current} 860 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 900 0 0 {name=Mcasref L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l124 lab=NREF}
C {lab_pin.sym} 920 930 0 0 {name=l125 lab=LREF}
C {lab_pin.sym} 880 900 0 0 {name=l126 lab=NREF}
C {lab_pin.sym} 920 900 0 0 {name=l127 lab=VSS}
T {low Vt and wide, so Mdiode keeps 0.1 V or more of drain} 860 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1300 0 0 {name=Mdiode L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1270 0 0 {name=l128 lab=LREF}
C {lab_pin.sym} 920 1330 0 0 {name=l129 lab=VSS}
C {lab_pin.sym} 880 1300 0 0 {name=l130 lab=NREF}
C {lab_pin.sym} 920 1300 0 0 {name=l131 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 900 0 0 {name=Cmx W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 870 0 0 {name=l132 lab=TAIL}
C {lab_pin.sym} 300 930 0 0 {name=l133 lab=X}
T {Miller capacitor of the TAIL regulator, about 61 degrees at ff_hot} 260 960 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=DET1}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=DET2}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=DET3}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=DET4}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=COL}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=VRST}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=VREF}
C {ipin.sym} -400 -420 0 0 {name=p10 lab=TGATE}
C {ipin.sym} -400 -400 0 0 {name=p11 lab=RST_B1}
C {ipin.sym} -400 -380 0 0 {name=p12 lab=RST_B2}
C {ipin.sym} -400 -360 0 0 {name=p13 lab=RST_B3}
C {ipin.sym} -400 -340 0 0 {name=p14 lab=RST_B4}
C {ipin.sym} -400 -320 0 0 {name=p15 lab=TX1}
C {ipin.sym} -400 -300 0 0 {name=p16 lab=TX2}
C {ipin.sym} -400 -280 0 0 {name=p17 lab=TX3}
C {ipin.sym} -400 -260 0 0 {name=p18 lab=TX4}
C {ipin.sym} -400 -240 0 0 {name=p19 lab=TX_B1}
C {ipin.sym} -400 -220 0 0 {name=p20 lab=TX_B2}
C {ipin.sym} -400 -200 0 0 {name=p21 lab=TX_B3}
C {ipin.sym} -400 -180 0 0 {name=p22 lab=TX_B4}
C {ipin.sym} -400 -160 0 0 {name=p23 lab=PBQ}
C {ipin.sym} -400 -140 0 0 {name=p24 lab=VCL}
