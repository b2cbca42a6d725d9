* detector bench model: photocurrent out of DET, shunt resistance and capacitance to DCOM
.subckt detector DET DCOM iph=100n
iph DET DCOM {iph}
rsh DET DCOM 10meg
csh DET DCOM 1p
.ends
