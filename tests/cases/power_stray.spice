.subckt column VDD VSS IN BUS IBIAS ITEST VREF VRST VCOL
xq0 VDD VSS D0 D1 D2 D3 COL VRST VREF TGATE R0 R1 R2 R3 T0 T1 T2 T3 TB0 TB1 TB2 TB3 PBQ VCL quad
xmaster VDD VSS COL VCOL MOUT MRST MRST_B CW CW_B NB COLH COLH_B PBQ master
xslave VDD VSS MOUT VCOL BUS K0 K1 KB0 KB1 S0 S1 SB0 SB1 CS CS_B CW CW_B NB slave
xbias VDD VSS IBIAS ITEST VREF TEST_EN TEST_EN_B PBQ NBM NBS TGATE VCL bias
* line drivers, one written over two lines
xld_rst0 VDD VSS IN R0 RB0 line_driver
xld_tx0 VDD VSS IN
+ T0 TB0 line_driver
cw_col COL VSS 40f
cw_supply VDD VSS 1p
aclock [IN BUS] [in_d bus_d] seq_in
.model seq_in adc_bridge (in_low={vdd/2} in_high={vdd/2})
.ends column
