v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mtail L=2 W=2 nf=1 mult=7 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=NT}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=NB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {7 x 100 nA from NB, the least for settling at ss} -120 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Mcw_tail L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=SRC}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=CW}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=NT}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Min_p L=1 W=2 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=DB}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=VCOL}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=SRC}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Min_n L=1 W=2 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=DA}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=SRC}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {3 units each, in weak inversion for gm at the lower tail} 480 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=Mload_a L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=DA}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=DA}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VDD}
T {small, so the mirror poles stay far above unity gain} 1080 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=Mload_b L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=DB}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=DB}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=Mfold L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=DA}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=DN}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=Mdiode_n L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=DN}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=DN}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=Mout_p L=1 W=2 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=DB}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=OUT}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=VDD}
T {2 x each input branch} -120 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=Mout_n L=1 W=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l37 lab=KN}
C {lab_pin.sym} 280 300 0 0 {name=l38 lab=DN}
C {lab_pin.sym} 320 330 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 320 300 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=Cboost_n W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l41 lab=GN}
C {lab_pin.sym} 600 330 0 0 {name=l42 lab=INN}
T {about 0.1 pF} 480 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=Mboost_n L=1 W=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l43 lab=KN}
C {lab_pin.sym} 880 300 0 0 {name=l44 lab=GN}
C {lab_pin.sym} 920 330 0 0 {name=l45 lab=NS}
C {lab_pin.sym} 920 300 0 0 {name=l46 lab=VSS}
T {sinks the bus when INN jumps up, same W as Mdiode_n for an exact 2:1} 780 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=Mcw_boost_n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l47 lab=NS}
C {lab_pin.sym} 1180 300 0 0 {name=l48 lab=CW}
C {lab_pin.sym} 1220 330 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 1220 300 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=Mrefresh_n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l51 lab=GN}
C {lab_pin.sym} 1480 300 0 0 {name=l52 lab=CS_B}
C {lab_pin.sym} 1520 330 0 0 {name=l53 lab=REFRESH_N}
C {lab_pin.sym} 1520 300 0 0 {name=l54 lab=VSS}
T {sets GN to DN while awake with the bus off} 1380 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 300 0 0 {name=Cboost_p W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 270 0 0 {name=l55 lab=GP}
C {lab_pin.sym} 1800 330 0 0 {name=l56 lab=INN}
T {about 0.1 pF} 1680 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 300 0 0 {name=Mboost_p L=1 W=2 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l57 lab=PS}
C {lab_pin.sym} 2080 300 0 0 {name=l58 lab=GP}
C {lab_pin.sym} 2120 330 0 0 {name=l59 lab=KP}
C {lab_pin.sym} 2120 300 0 0 {name=l60 lab=VDD}
T {drives the bus up when INN jumps down} 1980 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=Mcw_boost_p L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l62 lab=CW_B}
C {lab_pin.sym} 20 630 0 0 {name=l63 lab=PS}
C {lab_pin.sym} 20 600 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=Mrefresh_p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l65 lab=REFRESH_P}
C {lab_pin.sym} 280 600 0 0 {name=l66 lab=CS}
C {lab_pin.sym} 320 630 0 0 {name=l67 lab=GP}
C {lab_pin.sym} 320 600 0 0 {name=l68 lab=VDD}
T {sets GP to DB while awake with the bus off} 180 660 0 0 0.2 0.2 {}
C {vsource.sym} 600 600 0 0 {name=Vprobe value="dc 0 ac 0" savecurrent=false}
C {lab_pin.sym} 600 570 0 0 {name=l69 lab=SOUT}
C {lab_pin.sym} 600 630 0 0 {name=l70 lab=OUT}
T {0 V loop probe} 480 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 600 0 0 {name=Chold0 W=13 L=13 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l71 lab=B0}
C {lab_pin.sym} 900 630 0 0 {name=l72 lab=T0}
T {about 0.35 pF for kT/C} 780 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=Mtrack_top0_n L=0.35 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l73 lab=T0}
C {lab_pin.sym} 1180 600 0 0 {name=l74 lab=TRACK0}
C {lab_pin.sym} 1220 630 0 0 {name=l75 lab=MOUT}
C {lab_pin.sym} 1220 600 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 600 0 0 {name=Mtrack_top0_p L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l77 lab=MOUT}
C {lab_pin.sym} 1480 600 0 0 {name=l78 lab=TRACK_B0}
C {lab_pin.sym} 1520 630 0 0 {name=l79 lab=T0}
C {lab_pin.sym} 1520 600 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 600 0 0 {name=Mtrack_bot0_n L=0.35 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l81 lab=B0}
C {lab_pin.sym} 1780 600 0 0 {name=l82 lab=TRACK0}
C {lab_pin.sym} 1820 630 0 0 {name=l83 lab=VCOL}
C {lab_pin.sym} 1820 600 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 600 0 0 {name=Mtrack_bot0_p L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=l85 lab=VCOL}
C {lab_pin.sym} 2080 600 0 0 {name=l86 lab=TRACK_B0}
C {lab_pin.sym} 2120 630 0 0 {name=l87 lab=B0}
C {lab_pin.sym} 2120 600 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=Msel_bot0_n L=0.35 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l89 lab=B0}
C {lab_pin.sym} -20 900 0 0 {name=l90 lab=SEL0}
C {lab_pin.sym} 20 930 0 0 {name=l91 lab=INN}
C {lab_pin.sym} 20 900 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 900 0 0 {name=Msel_bot0_p L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l93 lab=INN}
C {lab_pin.sym} 280 900 0 0 {name=l94 lab=SEL_B0}
C {lab_pin.sym} 320 930 0 0 {name=l95 lab=B0}
C {lab_pin.sym} 320 900 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 900 0 0 {name=Msel_top0_n L=0.35 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l97 lab=T0}
C {lab_pin.sym} 580 900 0 0 {name=l98 lab=SEL0}
C {lab_pin.sym} 620 930 0 0 {name=l99 lab=SOUT}
C {lab_pin.sym} 620 900 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 900 0 0 {name=Msel_top0_p L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l101 lab=SOUT}
C {lab_pin.sym} 880 900 0 0 {name=l102 lab=SEL_B0}
C {lab_pin.sym} 920 930 0 0 {name=l103 lab=T0}
C {lab_pin.sym} 920 900 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 900 0 0 {name=Chold1 W=13 L=13 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 870 0 0 {name=l105 lab=B1}
C {lab_pin.sym} 1200 930 0 0 {name=l106 lab=T1}
T {about 0.35 pF for kT/C} 1080 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 900 0 0 {name=Mtrack_top1_n L=0.35 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 870 0 0 {name=l107 lab=T1}
C {lab_pin.sym} 1480 900 0 0 {name=l108 lab=TRACK1}
C {lab_pin.sym} 1520 930 0 0 {name=l109 lab=MOUT}
C {lab_pin.sym} 1520 900 0 0 {name=l110 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 900 0 0 {name=Mtrack_top1_p L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 870 0 0 {name=l111 lab=MOUT}
C {lab_pin.sym} 1780 900 0 0 {name=l112 lab=TRACK_B1}
C {lab_pin.sym} 1820 930 0 0 {name=l113 lab=T1}
C {lab_pin.sym} 1820 900 0 0 {name=l114 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 900 0 0 {name=Mtrack_bot1_n L=0.35 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 870 0 0 {name=l115 lab=B1}
C {lab_pin.sym} 2080 900 0 0 {name=l116 lab=TRACK1}
C {lab_pin.sym} 2120 930 0 0 {name=l117 lab=VCOL}
C {lab_pin.sym} 2120 900 0 0 {name=l118 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=Mtrack_bot1_p L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l119 lab=VCOL}
C {lab_pin.sym} -20 1200 0 0 {name=l120 lab=TRACK_B1}
C {lab_pin.sym} 20 1230 0 0 {name=l121 lab=B1}
C {lab_pin.sym} 20 1200 0 0 {name=l122 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1200 0 0 {name=Msel_bot1_n L=0.35 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l123 lab=B1}
C {lab_pin.sym} 280 1200 0 0 {name=l124 lab=SEL1}
C {lab_pin.sym} 320 1230 0 0 {name=l125 lab=INN}
C {lab_pin.sym} 320 1200 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1200 0 0 {name=Msel_bot1_p L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l127 lab=INN}
C {lab_pin.sym} 580 1200 0 0 {name=l128 lab=SEL_B1}
C {lab_pin.sym} 620 1230 0 0 {name=l129 lab=B1}
C {lab_pin.sym} 620 1200 0 0 {name=l130 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1200 0 0 {name=Msel_top1_n L=0.35 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l131 lab=T1}
C {lab_pin.sym} 880 1200 0 0 {name=l132 lab=SEL1}
C {lab_pin.sym} 920 1230 0 0 {name=l133 lab=SOUT}
C {lab_pin.sym} 920 1200 0 0 {name=l134 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1200 0 0 {name=Msel_top1_p L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l135 lab=SOUT}
C {lab_pin.sym} 1180 1200 0 0 {name=l136 lab=SEL_B1}
C {lab_pin.sym} 1220 1230 0 0 {name=l137 lab=T1}
C {lab_pin.sym} 1220 1200 0 0 {name=l138 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1200 0 0 {name=Mreset_n L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l139 lab=INN}
C {lab_pin.sym} 1480 1200 0 0 {name=l140 lab=CS_B}
C {lab_pin.sym} 1520 1230 0 0 {name=l141 lab=SOUT}
C {lab_pin.sym} 1520 1200 0 0 {name=l142 lab=VSS}
T {follower while the bus is off, never in the gap between two selects} 1380 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1200 0 0 {name=Mreset_p L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l143 lab=SOUT}
C {lab_pin.sym} 1780 1200 0 0 {name=l144 lab=CS}
C {lab_pin.sym} 1820 1230 0 0 {name=l145 lab=INN}
C {lab_pin.sym} 1820 1200 0 0 {name=l146 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 1200 0 0 {name=Mcs_n L=0.35 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 0 {name=l147 lab=SOUT}
C {lab_pin.sym} 2080 1200 0 0 {name=l148 lab=CS}
C {lab_pin.sym} 2120 1230 0 0 {name=l149 lab=BUS}
C {lab_pin.sym} 2120 1200 0 0 {name=l150 lab=VSS}
T {wide, 0.6 pF bus} 1980 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1500 0 0 {name=Mcs_p L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l151 lab=BUS}
C {lab_pin.sym} -20 1500 0 0 {name=l152 lab=CS_B}
C {lab_pin.sym} 20 1530 0 0 {name=l153 lab=SOUT}
C {lab_pin.sym} 20 1500 0 0 {name=l154 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1500 0 0 {name=Mcas_n L=0.35 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1470 0 0 {name=l155 lab=OUT}
C {lab_pin.sym} 280 1500 0 0 {name=l156 lab=VCOL}
C {lab_pin.sym} 320 1530 0 0 {name=l157 lab=KN}
C {lab_pin.sym} 320 1500 0 0 {name=l158 lab=VSS}
T {cascode on VCOL for Mout_n and Mboost_n, so the bus never reaches GN} 180 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1500 0 0 {name=Mcas_p L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l159 lab=KP}
C {lab_pin.sym} 580 1500 0 0 {name=l160 lab=VCOL}
C {lab_pin.sym} 620 1530 0 0 {name=l161 lab=OUT}
C {lab_pin.sym} 620 1500 0 0 {name=l162 lab=VDD}
T {cascode on VCOL, so the bus never reaches GP} 480 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1500 0 0 {name=Mrefresh_pn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1470 0 0 {name=l163 lab=GP}
C {lab_pin.sym} 880 1500 0 0 {name=l164 lab=CS_B}
C {lab_pin.sym} 920 1530 0 0 {name=l165 lab=REFRESH_P}
C {lab_pin.sym} 920 1500 0 0 {name=l166 lab=VSS}
T {DB drops to about 0.5 V at ss, too low for Mrefresh_p alone} 780 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=Mcw_refresh_n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l167 lab=REFRESH_N}
C {lab_pin.sym} 1180 1500 0 0 {name=l168 lab=CW}
C {lab_pin.sym} 1220 1530 0 0 {name=l169 lab=DN}
C {lab_pin.sym} 1220 1500 0 0 {name=l170 lab=VSS}
T {opens in sleep, so GN keeps its level while DN falls} 1080 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1500 0 0 {name=Mcw_refresh_p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 0 {name=l171 lab=DB}
C {lab_pin.sym} 1480 1500 0 0 {name=l172 lab=CW_B}
C {lab_pin.sym} 1520 1530 0 0 {name=l173 lab=REFRESH_P}
C {lab_pin.sym} 1520 1500 0 0 {name=l174 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1500 0 0 {name=Mcw_refresh_pn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 0 {name=l175 lab=REFRESH_P}
C {lab_pin.sym} 1780 1500 0 0 {name=l176 lab=CW}
C {lab_pin.sym} 1820 1530 0 0 {name=l177 lab=DB}
C {lab_pin.sym} 1820 1500 0 0 {name=l178 lab=VSS}
T {opens in sleep, so GP keeps its level while DB rises} 1680 1560 0 0 0.2 0.2 {}
C {capa.sym} 0 1800 0 0 {name=Cw_inn m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1770 0 0 {name=lw0a lab=INN}
C {lab_pin.sym} 0 1830 0 0 {name=lw0b lab=VSS}
C {capa.sym} 200 1800 0 0 {name=Cw_sout m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 1770 0 0 {name=lw1a lab=SOUT}
C {lab_pin.sym} 200 1830 0 0 {name=lw1b lab=VSS}
C {capa.sym} 400 1800 0 0 {name=Cw_t0 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 1770 0 0 {name=lw2a lab=T0}
C {lab_pin.sym} 400 1830 0 0 {name=lw2b lab=VSS}
C {capa.sym} 600 1800 0 0 {name=Cw_t1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 1770 0 0 {name=lw3a lab=T1}
C {lab_pin.sym} 600 1830 0 0 {name=lw3b lab=VSS}
C {capa.sym} 800 1800 0 0 {name=Cw_b0 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 1770 0 0 {name=lw4a lab=B0}
C {lab_pin.sym} 800 1830 0 0 {name=lw4b lab=VSS}
C {capa.sym} 1000 1800 0 0 {name=Cw_b1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 1770 0 0 {name=lw5a lab=B1}
C {lab_pin.sym} 1000 1830 0 0 {name=lw5b lab=VSS}
C {capa.sym} 1200 1800 0 0 {name=Cw_db m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 1770 0 0 {name=lw6a lab=DB}
C {lab_pin.sym} 1200 1830 0 0 {name=lw6b lab=VSS}
C {capa.sym} 1400 1800 0 0 {name=Cw_dn m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 1770 0 0 {name=lw7a lab=DN}
C {lab_pin.sym} 1400 1830 0 0 {name=lw7b lab=VSS}
T {estimated wire loads until the slave is drawn, about 0.1 fF/um of metal over each net's runs in a 60 um wide block} -120 1860 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=MOUT}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=VCOL}
C {opin.sym} -400 -320 0 0 {name=p5 lab=BUS}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=TRACK0}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=TRACK1}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=TRACK_B0}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=TRACK_B1}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=SEL0}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=SEL1}
C {ipin.sym} -400 -180 0 0 {name=p12 lab=SEL_B0}
C {ipin.sym} -400 -160 0 0 {name=p13 lab=SEL_B1}
C {ipin.sym} -400 -140 0 0 {name=p14 lab=CS}
C {ipin.sym} -400 -120 0 0 {name=p15 lab=CS_B}
C {ipin.sym} -400 -100 0 0 {name=p16 lab=CW}
C {ipin.sym} -400 -80 0 0 {name=p17 lab=CW_B}
C {ipin.sym} -400 -60 0 0 {name=p18 lab=NB}
