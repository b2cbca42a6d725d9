v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mtail L=2 W=2 nf=1 mult=12 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=NT}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=NB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {12 x 100 nA from NB} -120 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Mcw_tail L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=SRC}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=CW}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=NT}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Min_p L=3 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=X}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=VCOL}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=SRC}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {narrow, so a small Cc gives the slew rate} 480 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Min_n L=3 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=D}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=COL}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=SRC}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=Mload_d L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=D}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=D}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=Mload_x L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=D}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=X}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=Mout_p L=1 W=2 nf=1 mult=6 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=X}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=OUT}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=VDD}
T {6 x the load, so X sits at D} 1680 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=Mout_a L=2 W=2 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=OUT}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=NB}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=NA}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=VSS}
T {10 x 100 nA, class A share} 1980 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=Mcw_out L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=NA}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=CW}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=Mout_b L=0.5 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l37 lab=OUT}
C {lab_pin.sym} 280 300 0 0 {name=l38 lab=G2}
C {lab_pin.sym} 320 330 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 320 300 0 0 {name=l40 lab=VSS}
T {quasi-floating gate, 4 x Mqbias} 180 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=Cq W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l41 lab=G2}
C {lab_pin.sym} 600 330 0 0 {name=l42 lab=X}
T {about 0.1 pF} 480 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 300 0 0 {name=Mqfeed L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 880 300 0 0 {name=l44 lab=D}
C {lab_pin.sym} 920 330 0 0 {name=l45 lab=VQ}
C {lab_pin.sym} 920 300 0 0 {name=l46 lab=VDD}
T {half a load branch} 780 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=Mqbias L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l47 lab=VQ}
C {lab_pin.sym} 1180 300 0 0 {name=l48 lab=VQ}
C {lab_pin.sym} 1220 330 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 1220 300 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=Mrefresh L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l51 lab=G2}
C {lab_pin.sym} 1480 300 0 0 {name=l52 lab=MRST}
C {lab_pin.sym} 1520 330 0 0 {name=l53 lab=VQ}
C {lab_pin.sym} 1520 300 0 0 {name=l54 lab=VSS}
T {refreshes G2 in every reset} 1380 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 300 0 0 {name=Mdc L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l55 lab=VQ}
C {lab_pin.sym} 1780 300 0 0 {name=l56 lab=VQ}
C {lab_pin.sym} 1820 330 0 0 {name=l57 lab=G2}
C {lab_pin.sym} 1820 300 0 0 {name=l58 lab=VQ}
T {own well, sets the DC level of G2 by leakage only} 1680 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=Msleep_g L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l59 lab=G2}
C {lab_pin.sym} 2080 300 0 0 {name=l60 lab=CW_B}
C {lab_pin.sym} 2120 330 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 2120 300 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=Msleep_x L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l64 lab=CW}
C {lab_pin.sym} 20 630 0 0 {name=l65 lab=X}
C {lab_pin.sym} 20 600 0 0 {name=l66 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 600 0 0 {name=Cc W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l67 lab=X}
C {lab_pin.sym} 300 630 0 0 {name=l68 lab=OUT}
T {Miller} 180 660 0 0 0.2 0.2 {}
C {vsource.sym} 600 600 0 0 {name=Vprobe value="dc 0 ac 0" savecurrent=false}
C {lab_pin.sym} 600 570 0 0 {name=l69 lab=MOUT}
C {lab_pin.sym} 600 630 0 0 {name=l70 lab=OUT}
T {0 V loop probe} 480 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 600 0 0 {name=Ca W=17.2 L=17.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l71 lab=COL}
C {lab_pin.sym} 900 630 0 0 {name=l72 lab=MOUT}
T {0.6 pF, same as Cint} 780 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=Mrst_n L=0.35 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l73 lab=COL}
C {lab_pin.sym} 1180 600 0 0 {name=l74 lab=MRST}
C {lab_pin.sym} 1220 630 0 0 {name=l75 lab=MOUT}
C {lab_pin.sym} 1220 600 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 600 0 0 {name=Mrst_p L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l77 lab=MOUT}
C {lab_pin.sym} 1480 600 0 0 {name=l78 lab=MRST_B}
C {lab_pin.sym} 1520 630 0 0 {name=l79 lab=COL}
C {lab_pin.sym} 1520 600 0 0 {name=l80 lab=VDD}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=COL}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=VCOL}
C {opin.sym} -400 -320 0 0 {name=p5 lab=MOUT}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=MRST}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=MRST_B}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=CW}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=CW_B}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=NB}
