quad test mode against normal mode at 200 nA
.param vdd=1.8
.param vcol=0.93
.param vrst=1.6
.param iph=200n
.param trst=3u tint=2u ttx=100n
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
xbias_n vdd vss ibias_n itest_n vref test_en_n test_en_b_n pbq_n nb_n tgate_n vcl_n bias

* test mode: no detectors, ITEST mirrored into every pixel
ibias_t 0 ibias_t 100n
ribias_t ibias_t 0 100meg
itest_t 0 itest_t {iph}
ritest_t itest_t 0 100meg
vten_t ten_t_src 0 {vdd}
rten_t ten_t_src test_en_t 1k
vtenb_t tenb_t_src 0 0
rtenb_t tenb_t_src test_en_b_t 1k
xbias_t vdd vss ibias_t itest_t vref test_en_t test_en_b_t pbq_t nb_t tgate_t vcl_t bias

* reset released at trst, transfer closed at trst + tint, both quads
vrstb rstb_src 0 pulse(0 {vdd} {trst} 1n 1n 1 2)
rrstb1 rstb_src rst_b1 1k
rrstb2 rstb_src rst_b2 1k
rrstb3 rstb_src rst_b3 1k
rrstb4 rstb_src rst_b4 1k
vtx tx_src 0 pulse(0 {vdd} {trst + tint} 1n 1n {ttx} 1)
vtxb txb_src 0 pulse({vdd} 0 {trst + tint} 1n 1n {ttx} 1)
rtx1 tx_src tx1 1k
rtx2 tx_src tx2 1k
rtx3 tx_src tx3 1k
rtx4 tx_src tx4 1k
rtxb1 txb_src tx_b1 1k
rtxb2 txb_src tx_b2 1k
rtxb3 txb_src tx_b3 1k
rtxb4 txb_src tx_b4 1k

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

* INT swing over the window
.meas tran normal_start_1 find v(xnormal.x1.int) at={trst}
.meas tran normal_end_1 find v(xnormal.x1.int) at={trst + tint}
.meas tran normal_start_4 find v(xnormal.x4.int) at={trst}
.meas tran normal_end_4 find v(xnormal.x4.int) at={trst + tint}
.meas tran test_start_1 find v(xtest.x1.int) at={trst}
.meas tran test_end_1 find v(xtest.x1.int) at={trst + tint}
.meas tran test_start_4 find v(xtest.x4.int) at={trst}
.meas tran test_end_4 find v(xtest.x4.int) at={trst + tint}
.meas tran swing_normal param='normal_start_1 - normal_end_1'
.meas tran swing_test param='test_start_1 - test_end_1'
.meas tran error_1 param='100 * abs(swing_test - swing_normal) / swing_normal'
.meas tran error_4 param='100 * abs((test_start_4 - test_end_4) - (normal_start_4 - normal_end_4)) / (normal_start_4 - normal_end_4)'
* the bonded pixel must integrate about iph x tint on its 0.6 pF, or error_pct is printed as 100
.meas tran integrating param='abs(swing_normal * 0.6p / (iph * tint) - 1) < 0.3'
.meas tran error_pct param='integrating ? max(error_1, error_4) : 100'

.control
set num_threads=1
.endc
.save v(xnormal.x1.int) v(xnormal.x4.int) v(xtest.x1.int) v(xtest.x4.int) v(det1_t) v(det1_n)
.tran 1n 5.2u 0 5n
.end
