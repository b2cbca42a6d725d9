v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mib L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IBIAS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Mnq L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=PD}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=IBIAS}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=Mpq L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 620 30 0 0 {name=l10 lab=PD}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=PD}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=Mpn L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 920 30 0 0 {name=l60 lab=NBM}
C {lab_pin.sym} 880 0 0 0 {name=l61 lab=PD}
C {lab_pin.sym} 920 0 0 0 {name=l62 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mnb L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l63 lab=NBM}
C {lab_pin.sym} 1220 30 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l65 lab=NBM}
C {lab_pin.sym} 1220 0 0 0 {name=l66 lab=VSS}
T {bias units, 100 nA each} -40 60 0 0 0.2 0.2 {}
T {separate NB diode, takes the kicks of the master and slave when CW switches} 860 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=Mrf L=10 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l67 lab=PD}
C {lab_pin.sym} 1520 30 0 0 {name=l68 lab=PBQ}
C {lab_pin.sym} 1480 0 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 1520 0 0 0 {name=l70 lab=VSS}
T {always on, about 0.3 Mohm, a low-pass filter into PBQ with Mcpbq. Longer fails the ss operating point} 1460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=Mcib L=10 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 20 830 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} -20 800 0 0 {name=l15 lab=IBIAS}
C {lab_pin.sym} 20 800 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=Mcpbq L=10 W=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 320 830 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 280 800 0 0 {name=l19 lab=PBQ}
C {lab_pin.sym} 320 800 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=Mcnb L=10 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 620 830 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 580 800 0 0 {name=l73 lab=NBM}
C {lab_pin.sym} 620 800 0 0 {name=l74 lab=VSS}
T {decoupling, about 0.6 pF on IBIAS, 1 pF on PBQ, 1.2 pF on NBM and 0.6 pF on NBS, which halve the kick of the tail switches at wake} -40 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=Mta L=4 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {three bias units, so the regulator slews the TGATE line in a few microseconds} -40 1260 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1170 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 20 1230 0 0 {name=l22 lab=TTAIL}
C {lab_pin.sym} -20 1200 0 0 {name=l23 lab=PBQ}
C {lab_pin.sym} 20 1200 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=Mtp1 L=8 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l25 lab=TTAIL}
C {lab_pin.sym} 320 1230 0 0 {name=l26 lab=TD1}
C {lab_pin.sym} 280 1200 0 0 {name=l27 lab=ITEST}
C {lab_pin.sym} 320 1200 0 0 {name=l28 lab=TTAIL}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=Mtp2 L=8 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l29 lab=TTAIL}
C {lab_pin.sym} 620 1230 0 0 {name=l30 lab=TAMP}
C {lab_pin.sym} 580 1200 0 0 {name=l31 lab=VREF}
C {lab_pin.sym} 620 1200 0 0 {name=l32 lab=TTAIL}
C {sky130_fd_pr/nfet_01v8.sym} 300 1600 0 0 {name=Mtn1 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1570 0 0 {name=l33 lab=TD1}
C {lab_pin.sym} 320 1630 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 280 1600 0 0 {name=l35 lab=TD1}
C {lab_pin.sym} 320 1600 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1600 0 0 {name=Mtn2 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l37 lab=TAMP}
C {lab_pin.sym} 620 1630 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 580 1600 0 0 {name=l39 lab=TD1}
C {lab_pin.sym} 620 1600 0 0 {name=l40 lab=VSS}
T {holds ITEST at VREF. Long narrow input for low gm, which sets the phase margin} -40 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=Mtd L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l41 lab=ITEST}
C {lab_pin.sym} 20 430 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l43 lab=TOUT}
C {lab_pin.sym} 20 400 0 0 {name=l44 lab=VSS}
T {same as the pixel test NMOS, drain held at VREF like DET} -40 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1200 0 0 {name=Cc W=24 L=24 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 900 1170 0 0 {name=l45 lab=TOUT}
C {lab_pin.sym} 900 1230 0 0 {name=l46 lab=ITEST}
T {Miller capacitor across Mtd, about 1.1 pF: 51 degrees at ff_hot with the test gates settled 8 us after TEST_EN} 860 1260 0 0 0.2 0.2 {}
C {vsource.sym} 1500 1200 0 0 {name=Vprobe value="dc 0 ac 0" savecurrent=false}
C {lab_pin.sym} 1500 1170 0 0 {name=l75 lab=TOUT}
C {lab_pin.sym} 1500 1230 0 0 {name=l76 lab=TAMP}
T {0 V loop probe} 1380 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=Mtgn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l47 lab=TGATE}
C {lab_pin.sym} 320 430 0 0 {name=l48 lab=TOUT}
C {lab_pin.sym} 280 400 0 0 {name=l49 lab=TEST_EN}
C {lab_pin.sym} 320 400 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=Mtgp L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l51 lab=TOUT}
C {lab_pin.sym} 620 430 0 0 {name=l52 lab=TGATE}
C {lab_pin.sym} 580 400 0 0 {name=l53 lab=TEST_EN_B}
C {lab_pin.sym} 620 400 0 0 {name=l54 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=Mpd L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l55 lab=TGATE}
C {lab_pin.sym} 920 430 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 880 400 0 0 {name=l57 lab=TEST_EN_B}
C {lab_pin.sym} 920 400 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=Mpc L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l80 lab=VDD}
C {lab_pin.sym} 1820 30 0 0 {name=l81 lab=VCL}
C {lab_pin.sym} 1780 0 0 0 {name=l82 lab=PD}
C {lab_pin.sym} 1820 0 0 0 {name=l83 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=Mcr L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l84 lab=VCL}
C {lab_pin.sym} 2120 30 0 0 {name=l85 lab=VREF}
C {lab_pin.sym} 2080 0 0 0 {name=l86 lab=VCL}
C {lab_pin.sym} 2120 0 0 0 {name=l87 lab=VSS}
T {replica of the pixel overflow devices, 100 nA with its source on VREF; a pixel's device has 20 times its W/L} 2060 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 400 0 0 {name=Mccl L=6.5 W=6.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 370 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 2120 430 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 2080 400 0 0 {name=l90 lab=VCL}
C {lab_pin.sym} 2120 400 0 0 {name=l91 lab=VSS}
T {decoupling, about 0.35 pF on VCL} 2060 460 0 0 0.2 0.2 {}
C {capa.sym} 0 1900 0 0 {name=Cw_nb m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1870 0 0 {name=lw0a lab=NBM}
C {lab_pin.sym} 0 1930 0 0 {name=lw0b lab=VSS}
C {capa.sym} 200 1900 0 0 {name=Cw_pbq m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 1870 0 0 {name=lw1a lab=PBQ}
C {lab_pin.sym} 200 1930 0 0 {name=lw1b lab=VSS}
C {capa.sym} 400 1900 0 0 {name=Cw_tgate m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 1870 0 0 {name=lw2a lab=TGATE}
C {lab_pin.sym} 400 1930 0 0 {name=lw2b lab=VSS}
C {capa.sym} 600 1900 0 0 {name=Cw_vcl m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 1870 0 0 {name=lw3a lab=VCL}
C {lab_pin.sym} 600 1930 0 0 {name=lw3b lab=VSS}
C {capa.sym} 800 1900 0 0 {name=Cw_pd m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 1870 0 0 {name=lw4a lab=PD}
C {lab_pin.sym} 800 1930 0 0 {name=lw4b lab=VSS}
T {estimated wire loads until the bias block is drawn, about 0.1 fF/um of metal over each net's runs in the block} -120 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -900 0 0 {name=Mps L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -930 0 0 {name=l1099 lab=VDD}
C {lab_pin.sym} -20 -900 0 0 {name=l1100 lab=PD}
C {lab_pin.sym} 20 -870 0 0 {name=l1101 lab=NBS}
C {lab_pin.sym} 20 -900 0 0 {name=l1102 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -900 0 0 {name=Mns L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -930 0 0 {name=l1103 lab=NBS}
C {lab_pin.sym} 280 -900 0 0 {name=l1104 lab=NBS}
C {lab_pin.sym} 320 -870 0 0 {name=l1105 lab=VSS}
C {lab_pin.sym} 320 -900 0 0 {name=l1106 lab=VSS}
T {the slave's own unit diode, so the master's tail switches do not kick the slave's bias} 180 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -900 0 0 {name=Mcns L=10 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -930 0 0 {name=l1107 lab=VSS}
C {lab_pin.sym} 580 -900 0 0 {name=l1108 lab=NBS}
C {lab_pin.sym} 620 -870 0 0 {name=l1109 lab=VSS}
C {lab_pin.sym} 620 -900 0 0 {name=l1110 lab=VSS}
C {capa.sym} 900 -900 0 0 {name=Cw_nbs m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 -930 0 0 {name=l1111 lab=NBS}
C {lab_pin.sym} 900 -870 0 0 {name=l1112 lab=VSS}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=IBIAS}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=ITEST}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=VREF}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=TEST_EN}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=TEST_EN_B}
C {opin.sym} -400 -460 0 0 {name=p8 lab=PBQ}
C {opin.sym} -400 -440 0 0 {name=p10 lab=NBM}
C {opin.sym} -400 -380 0 0 {name=p12 lab=NBS}
C {opin.sym} -400 -420 0 0 {name=p9 lab=TGATE}
C {opin.sym} -400 -400 0 0 {name=p11 lab=VCL}
