master settling in phase B, pixels at the ends of the range, hold on the output

.param vdd=1.8
.param vcol=0.93
* pixel levels before the transfer: 300 nA with low MIM and the detector's draw during TX, and dark
.param int_top=0.42 int_dim=1.285
.csparam int_top={int_top}
.csparam int_dim={int_dim}

vsupply vdd 0 {vdd}
vmaster_low vdd_low 0 {vdd}
vmaster_high vdd_high 0 {vdd}
vcol vcol_src 0 {vcol}
rcol vcol_src vcol 100

* bias unit
ibias vdd nb 100n
rbias vdd nb 100meg
xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pixel and hold levels before the transfer, the hold at the opposite read
vint_low int_low_src 0 {int_top}
rint_low int_low_src int_low_in 100
vint_high int_high_src 0 {int_dim}
rint_high int_high_src int_high_in 100
vold_low old_low_src 0 {2 * vcol - int_dim}
rold_low old_low_src old_low_in 100
vold_high old_high_src 0 {2 * vcol - int_top}
rold_high old_high_src old_high_in 100

* phase A to 100 ns, then phase B to 400 ns; every switch closes 2 ns after its partner opens
vmrst mrst_src 0 pwl(0 {vdd} 100n {vdd} 101n 0)
vmrstb mrstb_src 0 pwl(0 0 100n 0 101n {vdd})
vpre pre_src 0 pwl(0 {vdd} 96n {vdd} 97n 0)
vpreb preb_src 0 pwl(0 0 96n 0 97n {vdd})
vtx tx_src 0 pwl(0 0 102n 0 103n {vdd})
vtxb txb_src 0 pwl(0 {vdd} 102n {vdd} 103n 0)
rmrst mrst_src mrst 1k
rmrstb mrstb_src mrstb 1k
rpre pre_src pre 1k
rpreb preb_src preb 1k
rtx tx_src tx 1k
rtxb txb_src txb 1k
von on_src 0 {vdd}
ron on_src on 1k
voff off_src 0 0
roff off_src off 1k

* top pixel, output to the top of the range
xlow vdd_low 0 col_low vcol mout_low mrst mrstb on off nb master
ccol_low col_low 0 60f
xpre_low_n int_low pre int_low_in 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_low_p int_low_in preb int_low vdd sky130_fd_pr__pfet_01v8 W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcint_low int_low 0 sky130_fd_pr__cap_mim_m3_1 W=17.2 L=17.2 MF=1 m=1
xtx_low_n col_low tx int_low 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtx_low_p int_low txb col_low vdd sky130_fd_pr__pfet_01v8_lvt W=2.8 L=1 nf=1 ad=0.81 as=0.81 pd=6.18 ps=6.18
xold_low_n top_low pre old_low_in 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xold_low_p old_low_in preb top_low vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrack_low_n top_low tx mout_low 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrack_low_p mout_low txb top_low vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_low bot_low top_low sky130_fd_pr__cap_mim_m3_1 W=13 L=13 MF=1 m=1
xbot_low_n bot_low on vcol 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbot_low_p vcol off bot_low vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 100 nA pixel with high MIM, output to the bottom of the range
xhigh vdd_high 0 col_high vcol mout_high mrst mrstb on off nb master
ccol_high col_high 0 60f
xpre_high_n int_high pre int_high_in 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_high_p int_high_in preb int_high vdd sky130_fd_pr__pfet_01v8 W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcint_high int_high 0 sky130_fd_pr__cap_mim_m3_1 W=17.2 L=17.2 MF=1 m=1
xtx_high_n col_high tx int_high 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtx_high_p int_high txb col_high vdd sky130_fd_pr__pfet_01v8_lvt W=2.8 L=1 nf=1 ad=0.81 as=0.81 pd=6.18 ps=6.18
xold_high_n top_high pre old_high_in 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xold_high_p old_high_in preb top_high vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrack_high_n top_high tx mout_high 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrack_high_p mout_high txb top_high vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_high bot_high top_high sky130_fd_pr__cap_mim_m3_1 W=13 L=13 MF=1 m=1
xbot_high_n bot_high on vcol 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbot_high_p vcol off bot_high vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
save mout_low mout_high int_low int_high vcol vmaster_low#branch vmaster_high#branch
tran 0.1n 400n 0 0.2n

meas tran final_low find v(mout_low) at=399n
meas tran final_high find v(mout_high) at=399n
meas tran end_low find v(mout_low) at=200n
meas tran end_high find v(mout_high) at=200n
meas tran supply_low avg vmaster_low#branch from=50n to=95n
meas tran supply_high avg vmaster_high#branch from=50n to=95n

* last exit from 1 mV of the final value after the transfer gate closes at 102 ns
let settle_low = vecmax(time * (abs(v(mout_low) - final_low) gt 1m) * (time gt 102n)) - 102n
let settle_high = vecmax(time * (abs(v(mout_high) - final_high) gt 1m) * (time gt 102n)) - 102n
let master_settle_ns = 1e9 * max(settle_low, settle_high)
let master_error_mv = 1e3 * max(abs(end_low - final_low), abs(end_high - final_high))
let active_ua = 1e6 * max(abs(supply_low), abs(supply_high))
print final_low final_high
print settle_low settle_high
print master_settle_ns
print master_error_mv
print active_ua

* end of phase B against VCOL + (VCOL - V_INT), with V_INT nominal and as left by the precharge switch
meas tran vcol_end find v(vcol) at=399n
meas tran int_low_start find v(int_low) at=99n
meas tran int_high_start find v(int_high) at=99n
let final_low_mv = 1e3 * (final_low - (2 * vcol_end - int_top))
let final_high_mv = 1e3 * (final_high - (2 * vcol_end - int_dim))
let master_final_mv = max(abs(final_low_mv), abs(final_high_mv))
let pixel_low_mv = 1e3 * (final_low - (2 * vcol_end - int_low_start))
let pixel_high_mv = 1e3 * (final_high - (2 * vcol_end - int_high_start))
let master_pixel_mv = max(abs(pixel_low_mv), abs(pixel_high_mv))
print final_low_mv final_high_mv
print master_final_mv
print pixel_low_mv pixel_high_mv
print master_pixel_mv

* error of the output span between the two reads, which clipping at either end of the range moves
let master_span_mv = abs(pixel_low_mv - pixel_high_mv)
print master_span_mv
.endc
.end
