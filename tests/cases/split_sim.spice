* a quad on level-1 devices, to simulate before and after the split
.model nch nmos level=1 vto=0.5 kp=100u lambda=0.02
.model pch pmos level=1 vto=-0.5 kp=40u lambda=0.02

.subckt pixel VDD VSS DET TAIL NREF
Mint INT AMP DET VSS nch w=1u l=4u
Min AMP DET TAIL TAIL pch w=4u l=4u
Mload AMP NREF VSS VSS nch w=2u l=8u
Ccomp AMP 0 0.3p
Rint VDD INT 1meg
.ends pixel

.subckt quad VDD VSS DET1 DET2 DET3 DET4 VREF PBQ
x1 VDD VSS DET1 TAIL NREF pixel
x2 VDD VSS DET2 TAIL NREF pixel
x3 VDD VSS DET3 TAIL NREF pixel
x4 VDD VSS DET4 TAIL NREF pixel
Mref NREF VREF TAIL TAIL pch w=4u l=4u
Mdiode NREF NREF VSS VSS nch w=2u l=8u
Mtail TAIL PBQ VDD VDD pch w=2u l=4u
.ends quad
