* cells of a quad as xschem writes them
.subckt pixel VDD VSS DET COL VRST TGATE RST_B TX TX_B TAIL NREF
XMint INT AMP DET VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
* a comment between a card and its continuation
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps = '2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' mult=1 m=1
XCint INT VSS sky130_fd_pr__cap_mim_m3_1 W=17.2 L=17.2 MF=1 m=1
XMrst INT RST_B VRST VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMtxn COL TX INT VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtxp COL TX_B INT VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtest DET TGATE VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMin AMP DET TAIL TAIL sky130_fd_pr__pfet_01v8_hvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcas AMP NREF LOAD VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMload LOAD NREF VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcomp VSS AMP VSS VSS sky130_fd_pr__nfet_01v8_lvt L=6.5 W=6.5 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58 ; gate is AMP
Cdet DET 0 40f m=1
.ends pixel

.subckt quad VDD VSS DET1 DET2 DET3 DET4 COL VRST VREF TGATE RST_B1 RST_B2 RST_B3 RST_B4 TX1 TX2 TX3 TX4
+ TX_B1 TX_B2 TX_B3 TX_B4 PBQ
x1 VDD VSS DET1 COL VRST TGATE RST_B1 TX1 TX_B1 TAIL NREF pixel
x2 VDD VSS DET2 COL VRST TGATE RST_B2 TX2 TX_B2 TAIL NREF pixel
x3 VDD VSS DET3 COL VRST TGATE RST_B3 TX3 TX_B3 TAIL NREF pixel
X4 VDD VSS DET4 COL VRST TGATE RST_B4 TX4 TX_B4 TAIL NREF PIXEL
XMref NREF VREF TAIL TAIL sky130_fd_pr__pfet_01v8_hvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference branch
XMtail TAIL PBQ VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends quad

.subckt bias VDD VSS IBIAS PBQ
XMib IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ sa=0 sb=0 sd=0
XMpq PBQ PBQ VDD VDD sky130_fd_pr__pfet_01v8 l=4 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bias
