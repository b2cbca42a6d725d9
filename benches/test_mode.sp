quad test mode against normal mode at 200 nA, in the first frame that VALID marks after entry
.param vdd=1.8
.param vcol=0.93
.param vrst=1.6
.param iph=200n
.csparam iph={iph}
.include lib/detector.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* references through 100 ohm, shared by both quads
vref vref_src 0 0.25
rref vref_src vref 100
vdcom dcom_src 0 0.25
rdcom dcom_src dcom 100
vrst vrst_src 0 {vrst}
rrst vrst_src vrst 100
vcol vcol_src 0 {vcol}
rcol vcol_src col 100
ccolwire col 0 45f

* normal mode: detectors bonded, test gate held low
ibias_n 0 ibias_n 100n
ribias_n ibias_n 0 100meg
itest_n 0 itest_n 0
ritest_n itest_n 0 100meg
vten_n ten_n_src 0 0
rten_n ten_n_src test_en_n 1k
vtenb_n tenb_n_src 0 {vdd}
rtenb_n tenb_n_src test_en_b_n 1k
xbias_n vdd vss ibias_n itest_n vref test_en_n test_en_b_n pbq_n nb_n nbs_n tgate_n vcl_n bias

* test mode: no detectors, ITEST mirrored into every pixel once the sequencer raises TEST_EN
ibias_t 0 ibias_t 100n
ribias_t ibias_t 0 100meg
itest_t 0 itest_t {iph}
ritest_t itest_t 0 100meg
xbias_t vdd vss ibias_t itest_t vref test_en test_en_b pbq_t nb_t nbs_t tgate_t vcl_t bias

* clock, reset and a test request held from the start, each through 1 kohm
vclk clk_s 0 pulse(0 {vdd} 0 1n 1n 99n 200n)
rclk clk_s clk 1k
cclk clk 0 20f
vrstn rst_n_s 0 pwl(0 0 150n 0 151n {vdd})
rrstn rst_n_s rst_n 1k
crstn rst_n 0 20f
vtreq test_req_s 0 {vdd}
rtreq test_req_s test_req 1k
ctreq test_req 0 20f

* sequencer, cosimulated in Icarus; the lines of quad 0 (reads 0, 4, 8 and 12) and TEST_EN go
* through line drivers as in the column, and VALID is only watched
aclock [clk rst_n test_req] [clk_d rst_n_d test_req_d] seq_in
.model seq_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1e-10 fall_delay=1e-10)
aseq [test_req_d rst_n_d clk_d] [d_rst0 d_rst1 d_rst2 d_rst3 d_rst4 d_rst5 d_rst6 d_rst7 d_rst8 d_rst9 d_rst10 d_rst11 d_rst12 d_rst13 d_rst14 d_rst15 d_tx0 d_tx1 d_tx2 d_tx3 d_tx4 d_tx5 d_tx6 d_tx7 d_tx8 d_tx9 d_tx10 d_tx11 d_tx12 d_tx13 d_tx14 d_tx15 d_mrst d_track0 d_track1 d_sel0 d_sel1 d_cs d_cw d_test_en d_frame d_valid d_col_hold] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
* the reset lines arrive inverted and their bridge swaps its levels back, so the pixels start in reset
aout_rst [d_rst0 d_rst4 d_rst8 d_rst12] [seq_rst1_o seq_rst2_o seq_rst3_o seq_rst4_o] seq_out_rst
.model seq_out_rst dac_bridge (out_low={vdd} out_high=0 t_rise=1e-9 t_fall=1e-9)
aout [d_tx0 d_tx4 d_tx8 d_tx12 d_test_en d_valid] [seq_tx1_o seq_tx2_o seq_tx3_o seq_tx4_o seq_test_en_o valid] seq_out
.model seq_out dac_bridge (out_low=0 out_high={vdd} t_rise=1e-9 t_fall=1e-9)
rseq_rst1 seq_rst1_o seq_rst1 2k
rseq_rst2 seq_rst2_o seq_rst2 2k
rseq_rst3 seq_rst3_o seq_rst3 2k
rseq_rst4 seq_rst4_o seq_rst4 2k
rseq_tx1 seq_tx1_o seq_tx1 2k
rseq_tx2 seq_tx2_o seq_tx2 2k
rseq_tx3 seq_tx3_o seq_tx3 2k
rseq_tx4 seq_tx4_o seq_tx4 2k
rseq_test_en seq_test_en_o seq_test_en 2k
xld_rst1 vdd vss seq_rst1 rst1 rst_b1 line_driver
xld_rst2 vdd vss seq_rst2 rst2 rst_b2 line_driver
xld_rst3 vdd vss seq_rst3 rst3 rst_b3 line_driver
xld_rst4 vdd vss seq_rst4 rst4 rst_b4 line_driver
xld_tx1 vdd vss seq_tx1 tx1 tx_b1 line_driver
xld_tx2 vdd vss seq_tx2 tx2 tx_b2 line_driver
xld_tx3 vdd vss seq_tx3 tx3 tx_b3 line_driver
xld_tx4 vdd vss seq_tx4 tx4 tx_b4 line_driver
xld_test_en vdd vss seq_test_en test_en test_en_b line_driver

xdet1 det1_n dcom detector iph={iph}
xdet2 det2_n dcom detector iph={iph}
xdet3 det3_n dcom detector iph={iph}
xdet4 det4_n dcom detector iph={iph}

xnormal vdd vss det1_n det2_n det3_n det4_n col vrst vref tgate_n rst_b1 rst_b2 rst_b3 rst_b4
+ tx1 tx2 tx3 tx4 tx_b1 tx_b2 tx_b3 tx_b4 pbq_n vcl_n quad
xtest vdd vss det1_t det2_t det3_t det4_t col vrst vref tgate_t rst_b1 rst_b2 rst_b3 rst_b4
+ tx1 tx2 tx3 tx4 tx_b1 tx_b2 tx_b3 tx_b4 pbq_t vcl_t quad

* the other three quads of the column load TGATE, held in reset
vhold hold_src 0 0
rhold hold_src hold 1k
vholdb holdb_src 0 {vdd}
rholdb holdb_src hold_b 1k
xload1 vdd vss l1_1 l1_2 l1_3 l1_4 col vrst vref tgate_t hold hold hold hold
+ hold hold hold hold hold_b hold_b hold_b hold_b pbq_t vcl_t quad
xload2 vdd vss l2_1 l2_2 l2_3 l2_4 col vrst vref tgate_t hold hold hold hold
+ hold hold hold hold hold_b hold_b hold_b hold_b pbq_t vcl_t quad
xload3 vdd vss l3_1 l3_2 l3_3 l3_4 col vrst vref tgate_t hold hold hold hold
+ hold hold hold hold hold_b hold_b hold_b hold_b pbq_t vcl_t quad
ctgatewire tgate_t 0 50f

.control
set num_threads=1
save v(xnormal.x1.int) v(xnormal.x4.int) v(xtest.x1.int) v(xtest.x4.int) v(valid) v(test_en)
+ v(rst_b1) v(rst_b4) v(tx1) v(tx4)
tran 1n 23.8u 0 10n

* the first frame that VALID marks: read 0 (pixel 1) integrates up to its transfer in clock 2,
* read 12 (pixel 4) from the middle of clock 4 to the middle of clock 14
meas tran ten when v(test_en)=0.9 rise=1
meas tran tvalid when v(valid)=0.9 rise=1
let from1 = tvalid - 2.3u
meas tran trel1 when v(rst_b1)=0.9 rise=1 from=$&from1
meas tran ttx1 when v(tx1)=0.9 rise=1 from=$&trel1
meas tran trel4 when v(rst_b4)=0.9 rise=1 from=$&tvalid
meas tran ttx4 when v(tx4)=0.9 rise=1 from=$&trel4

meas tran normal_start_1 find v(xnormal.x1.int) at=$&trel1
meas tran normal_end_1 find v(xnormal.x1.int) at=$&ttx1
meas tran test_start_1 find v(xtest.x1.int) at=$&trel1
meas tran test_end_1 find v(xtest.x1.int) at=$&ttx1
meas tran normal_start_4 find v(xnormal.x4.int) at=$&trel4
meas tran normal_end_4 find v(xnormal.x4.int) at=$&ttx4
meas tran test_start_4 find v(xtest.x4.int) at=$&trel4
meas tran test_end_4 find v(xtest.x4.int) at=$&ttx4

let swing_normal = normal_start_1 - normal_end_1
let error_1 = 100 * abs((test_start_1 - test_end_1) - swing_normal) / swing_normal
let error_4 = 100 * abs((test_start_4 - test_end_4) - (normal_start_4 - normal_end_4)) / (normal_start_4 - normal_end_4)
let entry_us = 1e6 * (trel1 - ten)

* the bonded pixel must integrate about iph x 2 us on its 0.6 pF, or error_pct is printed as 100
let integrating = abs(swing_normal * 0.6p / ($&iph * 2u) - 1) lt 0.3
let error_pct = integrating * max(error_1, error_4) + (1 - integrating) * 100
print entry_us
print error_1 error_4
print error_pct
.endc
.end
