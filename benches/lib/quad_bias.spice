* bias of a quad on its own, as the bias block makes it: PBQ from a PMOS diode and VCL from an
* NMOS diode on VREF, each fed by 100 nA from a source with 100 Mohm in parallel
.subckt quad_bias VDD VSS VREF PBQ VCL
ipbq PBQ VSS 100n
rpbq PBQ VSS 100meg
xpd PBQ PBQ VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ivcl VDD VCL 100n
rvcl VDD VCL 100meg
xcr VCL VCL VREF VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
