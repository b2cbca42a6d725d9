.subckt quad VDD VSS DET1 DET2 DET3 DET4 COL VRST VREF TGATE RST_B1 RST_B2 RST_B3 RST_B4 TX1 TX2 TX3 TX4 TX_B1 TX_B2 TX_B3 TX_B4 PBQ VCL
r1 VDD VSS 1meg
.ends
.subckt master VDD VSS COL VCOL MOUT MRST MRST_B CW CW_B NB COLH COLH_B PBQ
r1 VDD VSS 1meg
.ends
.subckt slave VDD VSS MOUT VCOL BUS TRACK0 TRACK1 TRACK_B0 TRACK_B1 SEL0 SEL1 SEL_B0 SEL_B1 CS CS_B CW CW_B NB
r1 VDD VSS 1meg
.ends
.subckt bias VDD VSS IBIAS ITEST VREF TEST_EN TEST_EN_B PBQ NBM NBS TGATE VCL
r1 VDD VSS 1meg
.ends
.subckt line_driver VDD VSS IN OUT OUT_B
r1 VDD VSS 1meg
.ends
