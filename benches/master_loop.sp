master loop gain in phase A and phase B

.param vdd=1.8
.param vcol=0.93

vdd vdd 0 {vdd}
vcol vcol_src 0 {vcol}
rcol vcol_src vcol 100

* bias unit
ibias vdd nb 100n
rbias vdd nb 100meg
xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* and a PMOS unit, as the bias block gives the quads on PBQ
ipbq pbq 0 100n
xpbq pbq pbq vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switch levels
von on_src 0 {vdd}
ron on_src on 1k
voff off_src 0 0
roff off_src off 1k

* phase A: reset closed, pixel apart, the hold on MOUT as TRACK holds it through the whole clock
xa vdd 0 cola vcol mouta on off on off nb off on pbq master
* COL as the column loads it: 40 fF of wire from the quads to the master and 31 fF of
* extracted COL wiring in each of the four quads
ccola cola 0 165f
xtxa_n cola off inta 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtxa_p cola on inta vdd sky130_fd_pr__pfet_01v8_lvt W=2.8 L=1 nf=1 ad=0.81 as=0.81 pd=6.18 ps=6.18
xcinta inta 0 sky130_fd_pr__cap_mim_m3_1 W=17.2 L=17.2 MF=1 m=1
cwirea inta 0 41f
xtra_n mouta on topa 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtra_p mouta off topa vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholda bota topa sky130_fd_pr__cap_mim_m3_1 W=13 L=13 MF=1 m=1
xtrba_n bota on vcol 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrba_p bota off vcol vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* G2 is refreshed through Rq in phase A; 1 Gohm beside it changes nothing there
rqa xa.g2 xa.vq 1g
ia 0 xa.out dc 0 ac 0

* phase B: pixel on COL, hold on MOUT
xb vdd 0 colb vcol moutb off on on off nb off on pbq master
* COL as the column loads it: 40 fF of wire from the quads to the master and 31 fF of
* extracted COL wiring in each of the four quads
ccolb colb 0 165f
* sets the DC level of the floating feedback in phase B, its pole (about 2.5 kHz) far below the
* loop's frequencies; 100 Mohm, because the leakage of the switches on COL and MOUT put 0.5 V across
* 10 Gohm and 1 Gohm at ss_hot
rdcb colb moutb 100meg
* G2 floats in phase B, so the operating point takes its refresh level through 1 Gohm
rqb xb.g2 xb.vq 1g
xtxb_n colb on intb 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtxb_p colb off intb vdd sky130_fd_pr__pfet_01v8_lvt W=2.8 L=1 nf=1 ad=0.81 as=0.81 pd=6.18 ps=6.18
xcintb intb 0 sky130_fd_pr__cap_mim_m3_1 W=17.2 L=17.2 MF=1 m=1
cwireb intb 0 41f
xtrb_n moutb on topb 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrb_p moutb off topb vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdb botb topb sky130_fd_pr__cap_mim_m3_1 W=13 L=13 MF=1 m=1
xtrbb_n botb on vcol 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrbb_p botb off vcol vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
ib 0 xb.out dc 0 ac 0

.control
set num_threads=1
save mouta moutb cola colb xa.out xb.out v.xa.vprobe#branch v.xb.vprobe#branch
op
print v(mouta) v(moutb) v(cola) v(colb)

alter @v.xa.vprobe[acmag] = 1
alter @v.xb.vprobe[acmag] = 1
ac dec 20 100 10g

alter @v.xa.vprobe[acmag] = 0
alter @v.xb.vprobe[acmag] = 0
alter @ia[acmag] = 1
alter @ib[acmag] = 1
ac dec 20 100 10g

set wr_singlescale
set wr_vecnames
wrdata tian_a.dat ac1.v(xa.out) ac2.i(v.xa.vprobe)
wrdata tian_b.dat ac1.v(xb.out) ac2.i(v.xb.vprobe)
.endc
.end
