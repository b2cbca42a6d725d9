master settling in phase B, pixels at the ends and the middle of the range, hold on the output

.param vdd=1.8
.param vcol=0.93
* pixel levels before the transfer: 300 nA with low MIM and the detector's draw during TX, 200 nA,
* and 100 nA with high MIM
.param int_top=0.42 int_mid=0.85 int_dim=1.285

vsupply vdd 0 {vdd}
vcol vcol_src 0 {vcol}
rcol vcol_src vcol 100

* bias unit
ibias vdd nb 100n
rbias vdd nb 100meg
xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* and a PMOS unit, as the bias block gives the quads on PBQ
ipbq pbq 0 100n
xpbq pbq pbq vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phase A to 100 ns, then phase B to 400 ns; every switch closes 2 ns after its partner opens
vmrst mrst_src 0 pwl(0 {vdd} 100n {vdd} 101n 0)
vmrstb mrstb_src 0 pwl(0 0 100n 0 101n {vdd})
vpre pre_src 0 pwl(0 {vdd} 96n {vdd} 97n 0)
vpreb preb_src 0 pwl(0 0 96n 0 97n {vdd})
vtx tx_src 0 pwl(0 0 102n 0 103n {vdd})
vtxb txb_src 0 pwl(0 {vdd} 102n {vdd} 103n 0)
* the hold starts from the other read and joins MOUT for the whole clock, as TRACK does in the frame
vpreh preh_src 0 pwl(0 {vdd} 2n {vdd} 3n 0)
vprehb prehb_src 0 pwl(0 0 2n 0 3n {vdd})
vtrk trk_src 0 pwl(0 0 4n 0 5n {vdd})
vtrkb trkb_src 0 pwl(0 {vdd} 4n {vdd} 5n 0)
* the COL hold lets go before the hold joins MOUT, as it does a clock before read 0
vcolh colh_src 0 pwl(0 {vdd} 1n {vdd} 2n 0)
vcolhb colhb_src 0 pwl(0 0 1n 0 2n {vdd})
rmrst mrst_src mrst 1k
rmrstb mrstb_src mrstb 1k
rpre pre_src pre 1k
rpreb preb_src preb 1k
rtx tx_src tx 1k
rtxb txb_src txb 1k
rpreh preh_src preh 1k
rprehb prehb_src prehb 1k
rtrk trk_src trk 1k
rtrkb trkb_src trkb 1k
rcolh colh_src colh 1k
rcolhb colhb_src colhb 1k
von on_src 0 {vdd}
ron on_src on 1k
voff off_src 0 0
roff off_src off 1k

* the master with a pixel that stands in for the drawn one (its transfer gate, Cint and 41 fF of
* wiring on INT), precharged to vint, and a hold capacitor precharged to the opposite read
.subckt transfer VDD VCOL NB PBQ MRST MRSTB PRE PREB PREH PREHB TX TXB TRK TRKB COLH COLHB ON OFF MOUT INT vint=1 vold=1
xm VDD 0 COL VCOL MOUT MRST MRSTB ON OFF NB COLH COLHB PBQ master
* COL as the column loads it: 40 fF of wire from the quads to the master and 31 fF of
* extracted COL wiring in each of the four quads
ccol COL 0 165f
vint int_src 0 {vint}
rint int_src int_in 100
xpre_n INT PRE int_in 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_p int_in PREB INT VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcint INT 0 sky130_fd_pr__cap_mim_m3_1 W=17.2 L=17.2 MF=1 m=1
cwire INT 0 41f
xtx_n COL TX INT 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtx_p INT TXB COL VDD sky130_fd_pr__pfet_01v8_lvt W=2.8 L=1 nf=1 ad=0.81 as=0.81 pd=6.18 ps=6.18
vold old_src 0 {vold}
rold old_src old_in 100
xold_n top PREH old_in 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xold_p old_in PREHB top VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrack_n top TRK MOUT 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrack_p MOUT TRKB top VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold bot top sky130_fd_pr__cap_mim_m3_1 W=13 L=13 MF=1 m=1
xbot_n bot ON VCOL 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbot_p VCOL OFF bot VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* each master on its own supply, so its current can be read
vmaster_top vdd_top 0 {vdd}
vmaster_mid vdd_mid 0 {vdd}
vmaster_dim vdd_dim 0 {vdd}
xtop vdd_top vcol nb pbq mrst mrstb pre preb preh prehb tx txb trk trkb colh colhb on off mout_top int_top transfer vint={int_top}
+ vold={2 * vcol - int_dim}
xmid vdd_mid vcol nb pbq mrst mrstb pre preb preh prehb tx txb trk trkb colh colhb on off mout_mid int_mid transfer vint={int_mid}
+ vold={2 * vcol - int_dim}
xdim vdd_dim vcol nb pbq mrst mrstb pre preb preh prehb tx txb trk trkb colh colhb on off mout_dim int_dim transfer vint={int_dim}
+ vold={2 * vcol - int_top}

.control
set num_threads=1
save mout_top mout_mid mout_dim int_top int_mid int_dim vcol vmaster_top#branch vmaster_dim#branch
tran 0.1n 400n 0 0.2n

meas tran final_top find v(mout_top) at=399n
meas tran final_mid find v(mout_mid) at=399n
meas tran final_dim find v(mout_dim) at=399n
meas tran end_top find v(mout_top) at=200n
meas tran end_dim find v(mout_dim) at=200n
meas tran supply_top avg vmaster_top#branch from=50n to=95n
meas tran supply_dim avg vmaster_dim#branch from=50n to=95n

* last exit from 1 mV of the final value after the transfer gate closes at 102 ns
let settle_top = vecmax(time * (abs(v(mout_top) - final_top) gt 1m) * (time gt 102n)) - 102n
let settle_dim = vecmax(time * (abs(v(mout_dim) - final_dim) gt 1m) * (time gt 102n)) - 102n
let master_settle_ns = 1e9 * max(settle_top, settle_dim)
let master_error_mv = 1e3 * max(abs(end_top - final_top), abs(end_dim - final_dim))
let active_ua = 1e6 * max(abs(supply_top), abs(supply_dim))
print master_settle_ns
print master_error_mv
print active_ua

* end of phase B against VCOL + (VCOL - V_INT), with V_INT as left by the precharge switch
meas tran vcol_end find v(vcol) at=399n
meas tran int_top_start find v(int_top) at=99n
meas tran int_mid_start find v(int_mid) at=99n
meas tran int_dim_start find v(int_dim) at=99n
let pixel_top_mv = 1e3 * (final_top - (2 * vcol_end - int_top_start))
let pixel_mid_mv = 1e3 * (final_mid - (2 * vcol_end - int_mid_start))
let pixel_dim_mv = 1e3 * (final_dim - (2 * vcol_end - int_dim_start))
let master_pixel_mv = max(abs(pixel_top_mv), abs(pixel_dim_mv))
print pixel_top_mv pixel_mid_mv pixel_dim_mv
print int_top_start int_mid_start int_dim_start vcol_end
print master_pixel_mv

* the middle read against the line through the two ends: offset and gain drop out, clipping at
* either end of the range does not; printed as 1 V unless the output spans its ends within 10%,
* so a dead master fails
let bow_mv = abs(pixel_mid_mv - (pixel_top_mv * (int_dim_start - int_mid_start)
+ + pixel_dim_mv * (int_mid_start - int_top_start)) / (int_dim_start - int_top_start))
let spans = abs((final_top - final_dim) / (int_dim_start - int_top_start) - 1) lt 0.1
let master_bow_mv = spans * bow_mv + (1 - spans) * 1000
print master_bow_mv
.endc
.end
