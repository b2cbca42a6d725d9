master noise on the hold capacitor in phase B, and across Ca at the end of its reset in phase A

.param vdd=1.8
.param vcol=0.93

vsupply vdd 0 {vdd}
vcol vcol_src 0 {vcol} ac 0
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
* G2 is refreshed through Rq in phase A; a noiseless 1 Gohm beside it changes nothing there
gqa xa.g2 xa.vq xa.g2 xa.vq 1n
xtxa_n cola off inta 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtxa_p cola on inta vdd sky130_fd_pr__pfet_01v8_lvt W=2.8 L=1 nf=1 ad=0.81 as=0.81 pd=6.18 ps=6.18
xcinta inta 0 sky130_fd_pr__cap_mim_m3_1 W=17.2 L=17.2 MF=1 m=1
cwirea inta 0 41f
xtra_n mouta on topa 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtra_p mouta off topa vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholda bota topa sky130_fd_pr__cap_mim_m3_1 W=13 L=13 MF=1 m=1
xtrba_n bota on vcol 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrba_p bota off vcol vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase B: pixel on COL, hold tracking MOUT
xb vdd 0 colb vcol moutb off on on off nb off on pbq master
* COL as the column loads it: 40 fF of wire from the quads to the master and 31 fF of
* extracted COL wiring in each of the four quads
ccolb colb 0 165f
* the DC levels of the floating feedback and of G2 are set by noiseless conductances (100 Mohm,
* as master_loop sets it, and 1 Gohm), because resistors there would add a low-frequency noise that
* the circuit does not have; with 10 Gohm, leakage put MOUT far from VCOL
gdcb colb moutb colb moutb 10n
gqb xb.g2 xb.vq xb.g2 xb.vq 1n
xtxb_n colb on intb 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtxb_p colb off intb vdd sky130_fd_pr__pfet_01v8_lvt W=2.8 L=1 nf=1 ad=0.81 as=0.81 pd=6.18 ps=6.18
xcintb intb 0 sky130_fd_pr__cap_mim_m3_1 W=17.2 L=17.2 MF=1 m=1
cwireb intb 0 41f
xtrb_n moutb on topb 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrb_p moutb off topb vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdb botb topb sky130_fd_pr__cap_mim_m3_1 W=13 L=13 MF=1 m=1
xtrbb_n botb on vcol 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrbb_p botb off vcol vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* charge into the pixel side of COL, for Ca and the loop's bandwidth
iq 0 intb dc 0 ac 0

.control
set num_threads=1
* KLU breaks .noise
option sparse
op
print v(mouta) v(moutb) v(cola) v(colb) v(topb)
* phase B's operating point, which the figure needs within 10 mV of VCOL
echo "vcol $&v(vcol) col $&v(colb) mout $&v(moutb)" > master_levels.dat

* held voltage per charge on INT
alter @iq[acmag] = 1
ac dec 20 1k 1g
alter @iq[acmag] = 0
set wr_singlescale
set wr_vecnames
let held = v(topb) - v(botb)
wrdata master_charge.dat held

noise v(topb, botb) vcol dec 20 1 10g
setplot noise1
wrdata master_hold_noise.dat onoise_spectrum

noise v(cola, mouta) vcol dec 20 1 10g
setplot noise3
wrdata master_reset_noise.dat onoise_spectrum
.endc
.end
