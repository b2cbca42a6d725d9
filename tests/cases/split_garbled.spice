.subckt quad VDD VSS DET1 DET2 DET3 DET4 COL VRST VREF TGATE RST_B1 RST_B2 RST_B3 RST_B4 TX1 TX2
+ TX3 TX4 TX_B1 TX_B2 TX_B3 TX_B4 PBQ
X0 x1_INT x1_AMP DET1 VSS sky130_fd_pr__nfet_01v8 ad='0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=4
X1 x1_AMP DET1 TAIL TAIL sky130_fd_pr__pfet_01v8_hvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
.ends
