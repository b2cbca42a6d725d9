.subckt column VDD VSS VDDD DET0 DET1 DET2 DET3 DET4 DET5 DET6 DET7 DET8 DET9 DET10 DET11 DET12 DET13 DET14 DET15 DCOM BUS IBIAS ITEST VREF VRST VCOL CLK RST_N TEST_REQ FRAME VALID

* quads: quad q holds the pixels of reads q, q+4, q+8 and q+12
xq0 VDD VSS DET0 DET4 DET8 DET12 COL VRST VREF TGATE RST_B0 RST_B4 RST_B8 RST_B12 TX0 TX4 TX8 TX12 TX_B0 TX_B4 TX_B8 TX_B12 PBQ VCL quad
xq1 VDD VSS DET1 DET5 DET9 DET13 COL VRST VREF TGATE RST_B1 RST_B5 RST_B9 RST_B13 TX1 TX5 TX9 TX13 TX_B1 TX_B5 TX_B9 TX_B13 PBQ VCL quad
xq2 VDD VSS DET2 DET6 DET10 DET14 COL VRST VREF TGATE RST_B2 RST_B6 RST_B10 RST_B14 TX2 TX6 TX10 TX14 TX_B2 TX_B6 TX_B10 TX_B14 PBQ VCL quad
xq3 VDD VSS DET3 DET7 DET11 DET15 COL VRST VREF TGATE RST_B3 RST_B7 RST_B11 RST_B15 TX3 TX7 TX11 TX15 TX_B3 TX_B7 TX_B11 TX_B15 PBQ VCL quad

xmaster VDD VSS COL VCOL MOUT MRST MRST_B CW CW_B NBM COLH COLH_B PBQ master
xslave VDD VSS MOUT VCOL BUS TRACK0 TRACK1 TRACK_B0 TRACK_B1 SEL0 SEL1 SEL_B0 SEL_B1 CS CS_B CW CW_B NBS slave
xbias VDD VSS IBIAS ITEST VREF TEST_EN TEST_EN_B PBQ NBM NBS TGATE VCL bias

* line drivers
xld_rst0 VDD VSS seq_rst0 RST0 RST_B0 line_driver
xld_rst1 VDD VSS seq_rst1 RST1 RST_B1 line_driver
xld_rst2 VDD VSS seq_rst2 RST2 RST_B2 line_driver
xld_rst3 VDD VSS seq_rst3 RST3 RST_B3 line_driver
xld_rst4 VDD VSS seq_rst4 RST4 RST_B4 line_driver
xld_rst5 VDD VSS seq_rst5 RST5 RST_B5 line_driver
xld_rst6 VDD VSS seq_rst6 RST6 RST_B6 line_driver
xld_rst7 VDD VSS seq_rst7 RST7 RST_B7 line_driver
xld_rst8 VDD VSS seq_rst8 RST8 RST_B8 line_driver
xld_rst9 VDD VSS seq_rst9 RST9 RST_B9 line_driver
xld_rst10 VDD VSS seq_rst10 RST10 RST_B10 line_driver
xld_rst11 VDD VSS seq_rst11 RST11 RST_B11 line_driver
xld_rst12 VDD VSS seq_rst12 RST12 RST_B12 line_driver
xld_rst13 VDD VSS seq_rst13 RST13 RST_B13 line_driver
xld_rst14 VDD VSS seq_rst14 RST14 RST_B14 line_driver
xld_rst15 VDD VSS seq_rst15 RST15 RST_B15 line_driver
xld_tx0 VDD VSS seq_tx0 TX0 TX_B0 line_driver
xld_tx1 VDD VSS seq_tx1 TX1 TX_B1 line_driver
xld_tx2 VDD VSS seq_tx2 TX2 TX_B2 line_driver
xld_tx3 VDD VSS seq_tx3 TX3 TX_B3 line_driver
xld_tx4 VDD VSS seq_tx4 TX4 TX_B4 line_driver
xld_tx5 VDD VSS seq_tx5 TX5 TX_B5 line_driver
xld_tx6 VDD VSS seq_tx6 TX6 TX_B6 line_driver
xld_tx7 VDD VSS seq_tx7 TX7 TX_B7 line_driver
xld_tx8 VDD VSS seq_tx8 TX8 TX_B8 line_driver
xld_tx9 VDD VSS seq_tx9 TX9 TX_B9 line_driver
xld_tx10 VDD VSS seq_tx10 TX10 TX_B10 line_driver
xld_tx11 VDD VSS seq_tx11 TX11 TX_B11 line_driver
xld_tx12 VDD VSS seq_tx12 TX12 TX_B12 line_driver
xld_tx13 VDD VSS seq_tx13 TX13 TX_B13 line_driver
xld_tx14 VDD VSS seq_tx14 TX14 TX_B14 line_driver
xld_tx15 VDD VSS seq_tx15 TX15 TX_B15 line_driver
xld_mrst VDD VSS seq_mrst MRST MRST_B line_driver
xld_track1 VDD VSS seq_track1 TRACK1 TRACK_B1 line_driver
xld_track0 VDD VSS seq_track0 TRACK0 TRACK_B0 line_driver
xld_sel1 VDD VSS seq_sel1 SEL1 SEL_B1 line_driver
xld_sel0 VDD VSS seq_sel0 SEL0 SEL_B0 line_driver
xld_cs VDD VSS seq_cs CS CS_B line_driver
xld_cw VDD VSS seq_cw CW CW_B line_driver
xld_test_en VDD VSS seq_test_en TEST_EN TEST_EN_B line_driver
xld_frame VDD VSS seq_frame FRAME FRAME_B line_driver
xld_valid VDD VSS seq_valid VALID VALID_B line_driver
xld_col_hold VDD VSS seq_col_hold COLH COLH_B line_driver

* estimated wire loads, about 0.12 fF/um: COL from the quads to the master, the quads' bias lines
* along the 240 um of the column, NBM, NBS and MOUT between the master, slave and bias block, the
* COL hold line inside the master, and each switch line along the column
cw_col COL VSS 40f
cw_pbq PBQ VSS 30f
cw_vcl VCL VSS 30f
cw_tgate TGATE VSS 30f
cw_nbm NBM VSS 10f
cw_nbs NBS VSS 10f
cw_colh COLH VSS 5f
cw_colh_b COLH_B VSS 5f
cw_mout MOUT VSS 10f
cw_rst0 RST_B0 VSS 30f
cw_rst1 RST_B1 VSS 30f
cw_rst2 RST_B2 VSS 30f
cw_rst3 RST_B3 VSS 30f
cw_rst4 RST_B4 VSS 30f
cw_rst5 RST_B5 VSS 30f
cw_rst6 RST_B6 VSS 30f
cw_rst7 RST_B7 VSS 30f
cw_rst8 RST_B8 VSS 30f
cw_rst9 RST_B9 VSS 30f
cw_rst10 RST_B10 VSS 30f
cw_rst11 RST_B11 VSS 30f
cw_rst12 RST_B12 VSS 30f
cw_rst13 RST_B13 VSS 30f
cw_rst14 RST_B14 VSS 30f
cw_rst15 RST_B15 VSS 30f
cw_tx0 TX0 VSS 30f
cw_tx_b0 TX_B0 VSS 30f
cw_tx1 TX1 VSS 30f
cw_tx_b1 TX_B1 VSS 30f
cw_tx2 TX2 VSS 30f
cw_tx_b2 TX_B2 VSS 30f
cw_tx3 TX3 VSS 30f
cw_tx_b3 TX_B3 VSS 30f
cw_tx4 TX4 VSS 30f
cw_tx_b4 TX_B4 VSS 30f
cw_tx5 TX5 VSS 30f
cw_tx_b5 TX_B5 VSS 30f
cw_tx6 TX6 VSS 30f
cw_tx_b6 TX_B6 VSS 30f
cw_tx7 TX7 VSS 30f
cw_tx_b7 TX_B7 VSS 30f
cw_tx8 TX8 VSS 30f
cw_tx_b8 TX_B8 VSS 30f
cw_tx9 TX9 VSS 30f
cw_tx_b9 TX_B9 VSS 30f
cw_tx10 TX10 VSS 30f
cw_tx_b10 TX_B10 VSS 30f
cw_tx11 TX11 VSS 30f
cw_tx_b11 TX_B11 VSS 30f
cw_tx12 TX12 VSS 30f
cw_tx_b12 TX_B12 VSS 30f
cw_tx13 TX13 VSS 30f
cw_tx_b13 TX_B13 VSS 30f
cw_tx14 TX14 VSS 30f
cw_tx_b14 TX_B14 VSS 30f
cw_tx15 TX15 VSS 30f
cw_tx_b15 TX_B15 VSS 30f

* sequencer, cosimulated in Icarus; its output cells are stood in for by bridges with 1 ns edges
aclock [CLK RST_N TEST_REQ] [clk_d rst_n_d test_req_d] seq_in
.model seq_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1e-10 fall_delay=1e-10)
aseq [test_req_d rst_n_d clk_d] [d_rst0 d_rst1 d_rst2 d_rst3 d_rst4 d_rst5 d_rst6 d_rst7 d_rst8 d_rst9 d_rst10 d_rst11 d_rst12 d_rst13 d_rst14 d_rst15 d_tx0 d_tx1 d_tx2 d_tx3 d_tx4 d_tx5 d_tx6 d_tx7 d_tx8 d_tx9 d_tx10 d_tx11 d_tx12 d_tx13 d_tx14 d_tx15 d_mrst d_track0 d_track1 d_sel0 d_sel1 d_cs d_cw d_test_en d_frame d_valid d_col_hold] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
* the reset lines arrive inverted and their bridge swaps its levels back, because every cosimulated
* output is 0 at the operating point and the pixels must start in reset, as the sequencer holds them
aout_rst [d_rst0 d_rst1 d_rst2 d_rst3 d_rst4 d_rst5 d_rst6 d_rst7 d_rst8 d_rst9 d_rst10 d_rst11 d_rst12 d_rst13 d_rst14 d_rst15] [seq_rst0_o seq_rst1_o seq_rst2_o seq_rst3_o seq_rst4_o seq_rst5_o seq_rst6_o seq_rst7_o seq_rst8_o seq_rst9_o seq_rst10_o seq_rst11_o seq_rst12_o seq_rst13_o seq_rst14_o seq_rst15_o] seq_out_rst
.model seq_out_rst dac_bridge (out_low={vdd} out_high=0 t_rise=1e-9 t_fall=1e-9)
aout [d_tx0 d_tx1 d_tx2 d_tx3 d_tx4 d_tx5 d_tx6 d_tx7 d_tx8 d_tx9 d_tx10 d_tx11 d_tx12 d_tx13 d_tx14 d_tx15 d_mrst d_track0 d_track1 d_sel0 d_sel1 d_cs d_cw d_test_en d_frame d_valid d_col_hold] [seq_tx0_o seq_tx1_o seq_tx2_o seq_tx3_o seq_tx4_o seq_tx5_o seq_tx6_o seq_tx7_o seq_tx8_o seq_tx9_o seq_tx10_o seq_tx11_o seq_tx12_o seq_tx13_o seq_tx14_o seq_tx15_o seq_mrst_o seq_track0_o seq_track1_o seq_sel0_o seq_sel1_o seq_cs_o seq_cw_o seq_test_en_o seq_frame_o seq_valid_o seq_col_hold_o] seq_out
.model seq_out dac_bridge (out_low=0 out_high={vdd} t_rise=1e-9 t_fall=1e-9)
* output resistance of the sequencer's cells
rseq_rst0 seq_rst0_o seq_rst0 2k
rseq_rst1 seq_rst1_o seq_rst1 2k
rseq_rst2 seq_rst2_o seq_rst2 2k
rseq_rst3 seq_rst3_o seq_rst3 2k
rseq_rst4 seq_rst4_o seq_rst4 2k
rseq_rst5 seq_rst5_o seq_rst5 2k
rseq_rst6 seq_rst6_o seq_rst6 2k
rseq_rst7 seq_rst7_o seq_rst7 2k
rseq_rst8 seq_rst8_o seq_rst8 2k
rseq_rst9 seq_rst9_o seq_rst9 2k
rseq_rst10 seq_rst10_o seq_rst10 2k
rseq_rst11 seq_rst11_o seq_rst11 2k
rseq_rst12 seq_rst12_o seq_rst12 2k
rseq_rst13 seq_rst13_o seq_rst13 2k
rseq_rst14 seq_rst14_o seq_rst14 2k
rseq_rst15 seq_rst15_o seq_rst15 2k
rseq_tx0 seq_tx0_o seq_tx0 2k
rseq_tx1 seq_tx1_o seq_tx1 2k
rseq_tx2 seq_tx2_o seq_tx2 2k
rseq_tx3 seq_tx3_o seq_tx3 2k
rseq_tx4 seq_tx4_o seq_tx4 2k
rseq_tx5 seq_tx5_o seq_tx5 2k
rseq_tx6 seq_tx6_o seq_tx6 2k
rseq_tx7 seq_tx7_o seq_tx7 2k
rseq_tx8 seq_tx8_o seq_tx8 2k
rseq_tx9 seq_tx9_o seq_tx9 2k
rseq_tx10 seq_tx10_o seq_tx10 2k
rseq_tx11 seq_tx11_o seq_tx11 2k
rseq_tx12 seq_tx12_o seq_tx12 2k
rseq_tx13 seq_tx13_o seq_tx13 2k
rseq_tx14 seq_tx14_o seq_tx14 2k
rseq_tx15 seq_tx15_o seq_tx15 2k
rseq_mrst seq_mrst_o seq_mrst 2k
rseq_track1 seq_track1_o seq_track1 2k
rseq_track0 seq_track0_o seq_track0 2k
rseq_sel1 seq_sel1_o seq_sel1 2k
rseq_sel0 seq_sel0_o seq_sel0 2k
rseq_cs seq_cs_o seq_cs 2k
rseq_cw seq_cw_o seq_cw 2k
rseq_test_en seq_test_en_o seq_test_en 2k
rseq_frame seq_frame_o seq_frame 2k
rseq_valid seq_valid_o seq_valid 2k
rseq_col_hold seq_col_hold_o seq_col_hold 2k
.ends column
