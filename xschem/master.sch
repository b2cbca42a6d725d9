v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mtail L=2 W=2 nf=1 mult=14 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=NT}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=NB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {14 x 100 nA from NB in every phase} -120 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Mcw_tail L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=SRC}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=CW}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=NT}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Min_p L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=NCX}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=VCOL}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=SRC}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {weak inversion; 8 um2 each, against 1 um2 before, for their flicker} 480 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Min_n L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=NCD}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=COL}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=SRC}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=Mload_d L=2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=VDDL}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=D}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=D}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VDD}
T {2 um long, so the first stage has the gain that keeps the master's offset in reset to a few mV} 1080 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=Mload_x L=2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=VDDL}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=D}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=X}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=Mout_p L=0.35 W=0.85 nf=1 mult=6 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=VDDO}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=X}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=OUT}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=VDD}
T {0.35 um, so X idles low enough to swing up at 1.62 V and the stage keeps its gain at the bottom of the range} 1680 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=Mout_n L=0.25 W=0.5 nf=1 mult=9 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=OUT}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=G2}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=NS}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=VSS}
T {about 1.5 uA idle, 9 x Mqbias while G2 holds its refresh level} 1980 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=Cq W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l33 lab=G2}
C {lab_pin.sym} 0 330 0 0 {name=l34 lab=X}
T {about 0.1 pF} -120 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=Mbias_mirror L=3 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1180 300 0 0 {name=l48 lab=PBQ}
C {lab_pin.sym} 1220 330 0 0 {name=l49 lab=VCAS}
C {lab_pin.sym} 1220 300 0 0 {name=l50 lab=VDD}
T {one PMOS unit from the quads' PBQ line feeds the VCAS and VQ stack; on in sleep too, so G2's refresh level and the cascode gates are ready at wake} 1080 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=Mqbias L=0.25 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l51 lab=VQ}
C {lab_pin.sym} 1480 300 0 0 {name=l52 lab=VQ}
C {lab_pin.sym} 1520 330 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 1520 300 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=Mrefresh L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l55 lab=G2}
C {lab_pin.sym} 1780 300 0 0 {name=l56 lab=MRST}
C {lab_pin.sym} 1820 330 0 0 {name=l57 lab=GR}
C {lab_pin.sym} 1820 300 0 0 {name=l58 lab=VSS}
T {refreshes G2 in every reset through Rq} 1680 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=Mcw_out L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l63 lab=NS}
C {lab_pin.sym} -20 600 0 0 {name=l64 lab=CW}
C {lab_pin.sym} 20 630 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l66 lab=VSS}
T {cuts Mout_n in sleep, so G2 keeps its level} -120 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 600 0 0 {name=Mcw_load L=0.15 W=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 280 600 0 0 {name=l68 lab=CW_B}
C {lab_pin.sym} 320 630 0 0 {name=l69 lab=VDDL}
C {lab_pin.sym} 320 600 0 0 {name=l70 lab=VDD}
T {with the tail and output switches, leaves X, D and G2 floating near their working levels in sleep; high Vt leaks least when hot} 160 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2400 600 0 0 {name=Mcw_outp L=0.15 W=8 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 2380 600 0 0 {name=l102 lab=CW_B}
C {lab_pin.sym} 2420 630 0 0 {name=l103 lab=VDDO}
C {lab_pin.sym} 2420 600 0 0 {name=l104 lab=VDD}
T {cuts Mout_p in sleep; wide, so it drops little while the output slews} 2280 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 600 0 0 {name=Cc W=9.75 L=9.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 570 0 0 {name=l87 lab=NCX}
C {lab_pin.sym} 1800 630 0 0 {name=l88 lab=OUT}
T {about 0.2 pF into the cascode's source: its band sets the held noise} 1680 660 0 0 0.2 0.2 {}
C {vsource.sym} 2100 600 0 0 {name=Vprobe value="dc 0 ac 0" savecurrent=false}
C {lab_pin.sym} 2100 570 0 0 {name=l89 lab=MOUT}
C {lab_pin.sym} 2100 630 0 0 {name=l90 lab=OUT}
T {0 V loop probe} 1980 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=Ca W=17.8 L=17.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l91 lab=COL}
C {lab_pin.sym} 0 930 0 0 {name=l92 lab=MOUT}
T {the drawn pixel's INT: Cint, about 41 fF of wiring and 2 fF of junctions} -120 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 900 0 0 {name=Mrst_n L=0.35 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l93 lab=COL}
C {lab_pin.sym} 280 900 0 0 {name=l94 lab=MRST}
C {lab_pin.sym} 320 930 0 0 {name=l95 lab=MOUT}
C {lab_pin.sym} 320 900 0 0 {name=l96 lab=VSS}
T {low-Vt reset gate; since the COL hold no longer fights it, one unit is enough} 180 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 900 0 0 {name=Mrst_p L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l97 lab=MOUT}
C {lab_pin.sym} 580 900 0 0 {name=l98 lab=MRST_B}
C {lab_pin.sym} 620 930 0 0 {name=l99 lab=COL}
C {lab_pin.sym} 620 900 0 0 {name=l100 lab=VDD}
C {capa.sym} 0 1200 0 0 {name=Cw_col m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1170 0 0 {name=lw0a lab=COL}
C {lab_pin.sym} 0 1230 0 0 {name=lw0b lab=VSS}
C {capa.sym} 200 1200 0 0 {name=Cw_mout m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 1170 0 0 {name=lw1a lab=MOUT}
C {lab_pin.sym} 200 1230 0 0 {name=lw1b lab=VSS}
C {capa.sym} 400 1200 0 0 {name=Cw_x m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 1170 0 0 {name=lw2a lab=X}
C {lab_pin.sym} 400 1230 0 0 {name=lw2b lab=VSS}
C {capa.sym} 600 1200 0 0 {name=Cw_g2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 1170 0 0 {name=lw3a lab=G2}
C {lab_pin.sym} 600 1230 0 0 {name=lw3b lab=VSS}
C {capa.sym} 800 1200 0 0 {name=Cw_d m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 1170 0 0 {name=lw4a lab=D}
C {lab_pin.sym} 800 1230 0 0 {name=lw4b lab=VSS}
C {capa.sym} 1000 1200 0 0 {name=Cw_src m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 1170 0 0 {name=lw5a lab=SRC}
C {lab_pin.sym} 1000 1230 0 0 {name=lw5b lab=VSS}
C {capa.sym} 1200 1200 0 0 {name=Cw_vq m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 1170 0 0 {name=lw6a lab=VQ}
C {lab_pin.sym} 1200 1230 0 0 {name=lw6b lab=VSS}
T {estimated wire loads until the master is drawn, about 0.1 fF/um of metal over each net's runs in a 60 um wide block} -120 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 900 0 0 {name=Mhold_col L=0.35 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l108 lab=COL}
C {lab_pin.sym} 880 900 0 0 {name=l109 lab=HG}
C {lab_pin.sym} 920 930 0 0 {name=l110 lab=VCOL}
C {lab_pin.sym} 920 900 0 0 {name=l111 lab=VSS}
T {holds COL at VCOL while the master sleeps and lets go a clock after it wakes; low Vt and eight times the reset gate, so the output stage's kick at wake divides down on COL even at 1.62 V} 780 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 900 0 0 {name=Mhold_colp L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l112 lab=VCOL}
C {lab_pin.sym} 1180 900 0 0 {name=l113 lab=HG_B}
C {lab_pin.sym} 1220 930 0 0 {name=l114 lab=COL}
C {lab_pin.sym} 1220 900 0 0 {name=l115 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=Mcas_x L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l1126 lab=XC}
C {lab_pin.sym} 280 -300 0 0 {name=l1127 lab=VCAS}
C {lab_pin.sym} 320 -270 0 0 {name=l1128 lab=NCX}
C {lab_pin.sym} 320 -300 0 0 {name=l1129 lab=VSS}
T {Cc returns through this cascode's source, so the output stage's pole moves out and no zero is needed} 180 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=Mcas_d L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l1130 lab=DC}
C {lab_pin.sym} 580 -300 0 0 {name=l1131 lab=VCAS}
C {lab_pin.sym} 620 -270 0 0 {name=l1132 lab=NCD}
C {lab_pin.sym} 620 -300 0 0 {name=l1133 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=Mcas_bias L=0.25 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -330 0 0 {name=l1134 lab=VCAS}
C {lab_pin.sym} 880 -300 0 0 {name=l1135 lab=VCAS}
C {lab_pin.sym} 920 -270 0 0 {name=l1136 lab=VQ}
C {lab_pin.sym} 920 -300 0 0 {name=l1137 lab=VSS}
T {stacked on Mqbias: the cascodes gate, one VGS above VQ} 780 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=Mcvcas L=10 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l1119 lab=VSS}
C {lab_pin.sym} 1180 -300 0 0 {name=l1120 lab=VCAS}
C {lab_pin.sym} 1220 -270 0 0 {name=l1121 lab=VSS}
C {lab_pin.sym} 1220 -300 0 0 {name=l1122 lab=VSS}
T {filters the cascode gates above about 1 MHz} 1080 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=Mboost_n L=0.25 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l1135 lab=NT}
C {lab_pin.sym} 1480 600 0 0 {name=l1136 lab=G2}
C {lab_pin.sym} 1520 630 0 0 {name=l1137 lab=VSS}
C {lab_pin.sym} 1520 600 0 0 {name=l1138 lab=VSS}
T {adds tail current while Mout_n sinks} 1380 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -300 0 0 {name=Mtail_b L=2 W=2 nf=1 mult=12 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 0 {name=l1127 lab=NTB}
C {lab_pin.sym} 1480 -300 0 0 {name=l1128 lab=NB}
C {lab_pin.sym} 1520 -270 0 0 {name=l1129 lab=VSS}
C {lab_pin.sym} 1520 -300 0 0 {name=l1130 lab=VSS}
T {12 more units in phase B only: the transfer gets the speed and the unity-gain reset loop keeps its margin} 1380 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -300 0 0 {name=Mphase_b L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 0 {name=l1131 lab=NT}
C {lab_pin.sym} 1780 -300 0 0 {name=l1132 lab=MRST_B}
C {lab_pin.sym} 1820 -270 0 0 {name=l1133 lab=NTB}
C {lab_pin.sym} 1820 -300 0 0 {name=l1134 lab=VSS}
C {capa.sym} 1400 1200 0 0 {name=Cw_ncx m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 1170 0 0 {name=l1135 lab=NCX}
C {lab_pin.sym} 1400 1230 0 0 {name=l1136 lab=VSS}
C {capa.sym} 1600 1200 0 0 {name=Cw_ncd m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 1170 0 0 {name=l1137 lab=NCD}
C {lab_pin.sym} 1600 1230 0 0 {name=l1138 lab=VSS}
C {capa.sym} 1800 1200 0 0 {name=Cw_vcas m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 1170 0 0 {name=l1139 lab=VCAS}
C {lab_pin.sym} 1800 1230 0 0 {name=l1140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -300 0 0 {name=Mcw_x L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -330 0 0 {name=l1141 lab=X}
C {lab_pin.sym} 2080 -300 0 0 {name=l1142 lab=CW}
C {lab_pin.sym} 2120 -270 0 0 {name=l1143 lab=XC}
C {lab_pin.sym} 2120 -300 0 0 {name=l1144 lab=VSS}
T {cuts X from the cascode in sleep, so X floats near its working level} 1980 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -300 0 0 {name=Mcw_d L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 0 {name=l1145 lab=D}
C {lab_pin.sym} 2380 -300 0 0 {name=l1146 lab=CW}
C {lab_pin.sym} 2420 -270 0 0 {name=l1147 lab=DC}
C {lab_pin.sym} 2420 -300 0 0 {name=l1148 lab=VSS}
T {three high-resistance poly segments in series, about 0.3 Mohm: with Cq, a zero that holds the unity-gain reset loop's margin; not the xhigh poly, whose model loses its temperature coefficient and is slow} 780 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -900 0 0 {name=Rq L=115 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 -930 0 0 {name=l1149 lab=GR}
C {lab_pin.sym} 900 -870 0 0 {name=l1150 lab=RQ1}
C {lab_pin.sym} 880 -900 0 0 {name=l1151 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -900 0 0 {name=Mcvq L=10 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -930 0 0 {name=l1152 lab=VSS}
C {lab_pin.sym} -20 -900 0 0 {name=l1153 lab=VQ}
C {lab_pin.sym} 20 -870 0 0 {name=l1154 lab=VSS}
C {lab_pin.sym} 20 -900 0 0 {name=l1155 lab=VSS}
T {keeps VQ still while each reset refreshes G2, so no read leaves its trace in the next one's class-AB bias} -120 -840 0 0 0.2 0.2 {}
T {about 0.25 Mohm each: slow the hold's gate edges to several ns, so the master's reset loop takes the hold's charge as it lets go} 1680 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 -900 0 0 {name=Rh L=250 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -930 0 0 {name=l1144 lab=COLH}
C {lab_pin.sym} 1800 -870 0 0 {name=l1145 lab=HG}
C {lab_pin.sym} 1780 -900 0 0 {name=l1146 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 -900 0 0 {name=Rh_b L=250 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -930 0 0 {name=l1147 lab=COLH_B}
C {lab_pin.sym} 2100 -870 0 0 {name=l1148 lab=HG_B}
C {lab_pin.sym} 2080 -900 0 0 {name=l1149 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 -900 0 0 {name=Rq2 L=115 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 -930 0 0 {name=l1150 lab=RQ1}
C {lab_pin.sym} 2400 -870 0 0 {name=l1151 lab=RQ2}
C {lab_pin.sym} 2380 -900 0 0 {name=l1152 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2700 -900 0 0 {name=Rq3 L=115 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2700 -930 0 0 {name=l1153 lab=RQ2}
C {lab_pin.sym} 2700 -870 0 0 {name=l1154 lab=VQ}
C {lab_pin.sym} 2680 -900 0 0 {name=l1155 lab=VSS}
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
C {ipin.sym} -400 -200 0 0 {name=p11 lab=COLH}
C {ipin.sym} -400 -180 0 0 {name=p12 lab=COLH_B}
C {ipin.sym} -400 -160 0 0 {name=p13 lab=PBQ}
