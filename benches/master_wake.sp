master and slave waking after the frame's sleep, COL loaded as in the column
.param vdd=1.8
.param vcol=0.93
* pixel levels before transfer: read 0 and the even reads at 100 nA, read 1 and the odd ones at 300 nA
.param vint_even=1.27 vint_odd=0.6
.csparam vint_even={vint_even}
.csparam vint_odd={vint_odd}

vsupply vdd 0 {vdd}
vground vss 0 0
vcol vcol_src 0 {vcol}
rcol vcol_src vcol 100
vref vref_src 0 0.25
rref vref_src vref 100

* bias block as in the column, with its quad lines loaded by the four quads' tails and wiring
ibias 0 ibias 100n
ribias ibias 0 100meg
itest 0 itest 0
ritest itest 0 100meg
xbias vdd vss ibias itest vref test_en test_en_b pbq nbm nbs tgate vcl bias
cpbq pbq vdd 0.3p
cvcl vcl 0 0.2p
ctgate tgate 0 1.1p
cnbmwire nbm 0 10f
cnbswire nbs 0 10f

* clock and reset, each through 1 kohm
vclk clk_s 0 pulse(0 {vdd} 0 1n 1n 99n 200n)
rclk clk_s clk 1k
cclk clk 0 20f
vrstn rst_n_s 0 pwl(0 0 150n 0 151n {vdd})
rrstn rst_n_s rst_n 1k
crstn rst_n 0 20f
vtreq test_req 0 0

* sequencer, cosimulated in Icarus; the master's and slave's lines go through line drivers as in the
* column, and the two stand-in pixels transfer on the TX lines of the even and of the odd reads,
* joined in the bench by a digital OR ahead of their line drivers
aclock [clk rst_n test_req] [clk_d rst_n_d test_req_d] seq_in
.model seq_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1e-10 fall_delay=1e-10)
aseq [test_req_d rst_n_d clk_d] [d_rst0 d_rst1 d_rst2 d_rst3 d_rst4 d_rst5 d_rst6 d_rst7 d_rst8 d_rst9 d_rst10 d_rst11 d_rst12 d_rst13 d_rst14 d_rst15 d_tx0 d_tx1 d_tx2 d_tx3 d_tx4 d_tx5 d_tx6 d_tx7 d_tx8 d_tx9 d_tx10 d_tx11 d_tx12 d_tx13 d_tx14 d_tx15 d_mrst d_track0 d_track1 d_sel0 d_sel1 d_cs d_cw d_test_en d_frame d_valid d_col_hold] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
aeven [d_tx0 d_tx2 d_tx4 d_tx6 d_tx8 d_tx10 d_tx12 d_tx14] d_tx_even tx_any
aodd [d_tx1 d_tx3 d_tx5 d_tx7 d_tx9 d_tx11 d_tx13 d_tx15] d_tx_odd tx_any
.model tx_any d_or (rise_delay=1e-12 fall_delay=1e-12)
aout [d_mrst d_track0 d_track1 d_sel0 d_sel1 d_cs d_cw d_test_en d_tx_even d_tx_odd d_col_hold] [seq_mrst_o seq_track0_o seq_track1_o seq_sel0_o seq_sel1_o seq_cs_o seq_cw_o seq_test_en_o seq_tx_even_o seq_tx_odd_o seq_col_hold_o] seq_out
.model seq_out dac_bridge (out_low=0 out_high={vdd} t_rise=1e-9 t_fall=1e-9)
rseq_mrst seq_mrst_o seq_mrst 2k
rseq_track0 seq_track0_o seq_track0 2k
rseq_track1 seq_track1_o seq_track1 2k
rseq_sel0 seq_sel0_o seq_sel0 2k
rseq_sel1 seq_sel1_o seq_sel1 2k
rseq_cs seq_cs_o seq_cs 2k
rseq_cw seq_cw_o seq_cw 2k
rseq_test_en seq_test_en_o seq_test_en 2k
rseq_tx_even seq_tx_even_o seq_tx_even 2k
rseq_tx_odd seq_tx_odd_o seq_tx_odd 2k
rseq_col_hold seq_col_hold_o seq_col_hold 2k
xld_mrst vdd vss seq_mrst mrst mrst_b line_driver
xld_track0 vdd vss seq_track0 track0 track_b0 line_driver
xld_track1 vdd vss seq_track1 track1 track_b1 line_driver
xld_sel0 vdd vss seq_sel0 sel0 sel_b0 line_driver
xld_sel1 vdd vss seq_sel1 sel1 sel_b1 line_driver
xld_cs vdd vss seq_cs cs cs_b line_driver
xld_cw vdd vss seq_cw cw cw_b line_driver
xld_test_en vdd vss seq_test_en test_en test_en_b line_driver
xld_tx_even vdd vss seq_tx_even tx_even tx_b_even line_driver
xld_tx_odd vdd vss seq_tx_odd tx_odd tx_b_odd line_driver
xld_col_hold vdd vss seq_col_hold colh colh_b line_driver
* line wiring along the column
cw_mrst mrst 0 30f
cw_mrst_b mrst_b 0 30f
cw_tx_even tx_even 0 30f
cw_tx_b_even tx_b_even 0 30f
cw_tx_odd tx_odd 0 30f
cw_tx_b_odd tx_b_odd 0 30f
cw_cw cw 0 30f
cw_cw_b cw_b 0 30f
cw_colh colh 0 5f
cw_colh_b colh_b 0 5f

* a pixel that stands in for the drawn one (transfer gate, Cint and 41 fF of wiring on INT), set to
* its level while the master resets and transferred with the read's TX
.subckt standin COL TX TX_B PRE PRE_B vint=1
vint int_src 0 {vint}
rint int_src int_in 100
xpre_n INT PRE int_in 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_p int_in PRE_B INT vdd sky130_fd_pr__pfet_01v8 W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcint INT 0 sky130_fd_pr__cap_mim_m3_1 W=17.2 L=17.2 MF=1 m=1
cwire INT 0 41f
xtx_n COL TX INT 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtx_p INT TX_B COL vdd sky130_fd_pr__pfet_01v8_lvt W=2.8 L=1 nf=1 ad=0.81 as=0.81 pd=6.18 ps=6.18
.ends
xeven col tx_even tx_b_even mrst mrst_b standin vint={vint_even}
xodd col tx_odd tx_b_odd mrst mrst_b standin vint={vint_odd}

* COL: 40 fF of wire to the master and, in each of the four quads, its extracted wiring: 13.4 fF to
* VRST, 2.6 fF to TGATE and about 17 fF to quiet nets
vvrst vrst_src 0 1.6
rvrst vrst_src vrst 100
ccol col 0 108f
ccol_vrst col vrst 54f
ccol_tgate col tgate 10f

* the master on its own supply, so its current awake and asleep can be read
vmaster vdd_master 0 {vdd}
xmaster vdd_master vss col vcol mout mrst mrst_b cw cw_b nbm colh colh_b pbq master
xslave vdd vss mout vcol bus track0 track1 track_b0 track_b1 sel0 sel1 sel_b0 sel_b1 cs cs_b cw cw_b nbs slave
cbus bus 0 0.6p
* MOUT's wire from the master to the slave
cmout mout 0 10f

.control
set num_threads=1
save v(col) v(vcol) v(mout) v(bus) v(cw) v(nbm) v(clk) v(tx_even) v(colh) v(track0) v(mrst) i(vmaster)
save v(xmaster.x) v(xmaster.g2) v(xmaster.vddo) v(xmaster.ns) v(xmaster.src)
tran 0.5n 16.3u 0 2n

* the first wake follows the operating point, the second the frame's 4.2 us of sleep; each window
* runs from CW's rise, through the COL hold's release, to the start of clock 2, where TRACK joins
* read 0's hold to MOUT, so it holds the master's wake and never a transfer or a hold's step
meas tran wake1 when v(cw)=0.9 rise=1
meas tran wake2 when v(cw)=0.9 rise=2
meas tran sleep1 when v(cw)=0.9 fall=1
meas tran wake1_end when v(track0)=0.9 rise=1 from=$&wake1
meas tran wake2_end when v(track0)=0.9 rise=1 from=$&wake2
meas tran release2 when v(colh)=0.9 fall=1 from=$&wake2
let excursion = abs(v(col) - v(vcol))
meas tran first_wake max excursion from=$&wake1 to=$&wake1_end
meas tran col_wake max excursion from=$&wake2 to=$&wake2_end
let col_first_wake_mv = 1e3 * first_wake
let col_wake = 1e3 * col_wake
let release_ns = 1e9 * (release2 - wake2)
let window_ns = 1e9 * (wake2_end - wake2)
print release_ns window_ns

* printed only: COL through the hold's step in phase A of clock 2, and COL as the reset gate
* opens for read 0's transfer
meas tran transfer2 when v(tx_even)=0.9 rise=1 from=$&wake2
meas tran col_swap max excursion from=$&wake2_end to=$&transfer2
meas tran release_b when v(mrst)=0.9 fall=1 from=$&wake2_end
let before_transfer = release_b - 1n
meas tran col_before find excursion at=$&before_transfer
let col_swap_mv = 1e3 * col_swap
let col_transfer_mv = 1e3 * col_before
print col_swap_mv col_transfer_mv
let asleep_us = 1e6 * (wake2 - sleep1)

* the master's supply current, awake over the second frame's CW and asleep before it
meas tran sleep2 when v(cw)=0.9 fall=2
meas tran master_awake avg i(vmaster) from=$&wake2 to=$&sleep2
meas tran master_asleep avg i(vmaster) from=$&sleep1 to=$&wake2
let master_awake_ua = -1e6 * master_awake
let master_asleep_ua = -1e6 * master_asleep
print master_awake_ua master_asleep_ua

* NBM against its level just before the wake, over the window
let before = wake2 - 2n
meas tran nb_before find v(nbm) at=$&before
let nb_step = abs(v(nbm) - nb_before)
meas tran nb_kick max nb_step from=$&wake2 to=$&wake2_end
let nb_kick_mv = 1e3 * nb_kick

* bus of each read of the second frame, sampled 1 ns before the clock edge that ends its bus clock
* (clock 3 + k); read 0's transfer closes in phase B of clock 2, a line driver's delay after the edge
meas tran read0_tx when v(tx_even)=0.9 rise=1 from=$&wake2
let clock2 = floor(read0_tx / 200n) * 200n
let bus_k = vector(16)
let even_sum = 0
let odd_sum = 0
let k = 0
while k < 16
  let at = clock2 + (k + 2) * 200n - 1n
  meas tran sample find v(bus) at=$&at
  let bus_k[k] = sample
  if k ge 2
    if k % 2 eq 0
      let even_sum = even_sum + sample
    else
      let odd_sum = odd_sum + sample
    end
  end
  let k = k + 1
end

* reads 0 and 1 against the mean of the later reads at the same level
let read0_mv = 1e3 * (bus_k[0] - even_sum / 7)
let read1_mv = 1e3 * (bus_k[1] - odd_sum / 7)
let wake_read_mv = max(abs(read0_mv), abs(read1_mv))
print bus_k
print read0_mv read1_mv wake_read_mv
print col_first_wake_mv nb_kick_mv asleep_us

* COL is held while the master resets, so a dead master would leave it still: col_wake_mv is
* printed as 1000 unless the second frame's reads span the stand-ins' levels within 10%
let span = (odd_sum - even_sum) / 7
let reading = abs(span / (vint_even - vint_odd) - 1) lt 0.1
let col_wake_mv = reading * col_wake + (1 - reading) * 1000
print span
print col_wake_mv
.endc
.end
