slave settling and memory, holds at 0.40 and 1.40 V read in turn

.param vdd=1.8

vdd vdd 0 {vdd}
vcol vcol_src 0 0.95
rcol vcol_src vcol 100

* bias unit
ibias vdd nb 100n
rbias vdd nb 100meg
xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* master output, reset level in phase A and the next read's level in phase B until its track gate opens
vmout mout_src 0 pwl(0 0.95 100n 0.95 101n 0.40 202n 0.40 203n 0.95 300n 0.95 301n 1.40 402n 1.40 403n 0.95
+ 500n 0.95 501n 0.40 602n 0.40 603n 0.95 700n 0.95 701n 0.40 802n 0.40 803n 0.95 900n 0.95 901n 0.40 1002n 0.40 1003n 0.95
+ 1100n 0.95 1101n 1.40 1202n 1.40 1203n 0.95 1300n 0.95 1301n 1.40 1402n 1.40 1403n 0.95 1500n 0.95 1501n 1.40 1602n 1.40 1603n 0.95)
rmout mout_src mout 100

* reads in clocks 1 to 8 (0.40 1.40 0.40 0.40 0.40 1.40 1.40 1.40), hold 0 in odd clocks
* every switch closes 2 ns after its partner opens
vtrack0 track0_src 0 pulse(0 {vdd} 102n 1n 1n 97n 400n)
vtrackb0 trackb0_src 0 pulse({vdd} 0 102n 1n 1n 97n 400n)
vtrack1 track1_src 0 pulse(0 {vdd} 302n 1n 1n 97n 400n)
vtrackb1 trackb1_src 0 pulse({vdd} 0 302n 1n 1n 97n 400n)
vsel0 sel0_src 0 pulse(0 {vdd} 202n 1n 1n 197n 400n)
vselb0 selb0_src 0 pulse({vdd} 0 202n 1n 1n 197n 400n)
vsel1 sel1_src 0 pulse(0 {vdd} 402n 1n 1n 197n 400n)
vselb1 selb1_src 0 pulse({vdd} 0 402n 1n 1n 197n 400n)
rtrack0 track0_src track0 1k
rtrackb0 trackb0_src trackb0 1k
rtrack1 track1_src track1 1k
rtrackb1 trackb1_src trackb1 1k
rsel0 sel0_src sel0 1k
rselb0 selb0_src selb0 1k
rsel1 sel1_src sel1 1k
rselb1 selb1_src selb1 1k
von on_src 0 {vdd}
ron on_src on 1k
voff off_src 0 0
roff off_src off 1k

* bus off in the first clock, as in the frame, so the booster gates are refreshed
vcs cs_src 0 pwl(0 0 200n 0 201n {vdd})
vcsb csb_src 0 pwl(0 {vdd} 200n {vdd} 201n 0)
rcs cs_src cs 1k
rcsb csb_src csb 1k

xdut vdd 0 mout vcol bus track0 track1 trackb0 trackb1 sel0 sel1 selb0 selb1 cs csb on off nb slave
cbus bus 0 0.6p

.control
set num_threads=1
save bus
tran 0.1n 1800n 0 0.2n

meas tran read2 find v(bus) at=599n
meas tran read3 find v(bus) at=799n
meas tran read5 find v(bus) at=1199n
meas tran read6 find v(bus) at=1399n
meas tran read8 find v(bus) at=1799n

* last exit from 1 mV of the final value after each swap
let up1 = vecmax(time * (abs(v(bus) - read2) gt 1m) * (time gt 400n) * (time lt 599n)) - 400n
let down = vecmax(time * (abs(v(bus) - read3) gt 1m) * (time gt 600n) * (time lt 799n)) - 600n
let up2 = vecmax(time * (abs(v(bus) - read6) gt 1m) * (time gt 1200n) * (time lt 1399n)) - 1200n
let settle_ns = 1e9 * max(max(up1, down), up2)
let memory_mv = 1e3 * max(abs(read5 - read3), abs(read8 - read6))
print up1 down up2
print read3 read5 read6 read8
print settle_ns
print memory_mv

* reads against the held levels
let read_low_mv = 1e3 * (read3 - 0.40)
let read_high_mv = 1e3 * (read6 - 1.40)
let slave_read_mv = max(abs(read_low_mv), abs(read_high_mv))
print read_low_mv read_high_mv
print slave_read_mv
.endc
.end
