* flat quad whose reference input is drawn as two fingers, one with its diffusions swapped
.subckt quad VDD VSS DET1 DET2 DET3 DET4 COL VRST VREF TGATE PBQ VCL
X0 x1_AMP DET1 TAIL TAIL sky130_fd_pr__pfet_01v8_hvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X1 X VREF TAIL TAIL sky130_fd_pr__pfet_01v8_hvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=4
X2 TAIL VREF x TAIL sky130_fd_pr__pfet_01v8_hvt ad=0.58 pd=4.58 as=0.58 ps=4.58
+ w=2 l=4
X3 TAIL X VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=4
X4 TAIL PBQ VDD VDD sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=4
X5 VCL VREF VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=20
C0 X TAIL 50f
C1 TAIL VSS 12f
.ends
