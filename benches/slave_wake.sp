slave wake-up after a frame's sleep, hold 0 read before and after

.param vdd=1.8
.param vcol=0.93

vsupply vdd 0 {vdd}
vslave vdd_slave 0 {vdd}
vcol vcol_src 0 {vcol}
rcol vcol_src vcol 100
vmout mout_src 0 1.2
rmout mout_src mout 100

* bias unit
ibias vdd nb 100n
rbias vdd nb 100meg
xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold 0 samples 1.2 V and is read until CW, CS and SEL fall together at 400 ns, as at the end of
* clock 18. The slave then sleeps 4.2 us, and CS and SEL0 rise two clocks after CW (4600 ns).
vtrack0 track0_src 0 pwl(0 {vdd} 100n {vdd} 101n 0)
vtrackb0 trackb0_src 0 pwl(0 0 100n 0 101n {vdd})
vsel0 sel0_src 0 pwl(0 0 102n 0 103n {vdd} 400n {vdd} 401n 0 5000n 0 5001n {vdd})
vselb0 selb0_src 0 pwl(0 {vdd} 102n {vdd} 103n 0 400n 0 401n {vdd} 5000n {vdd} 5001n 0)
vcs cs_src 0 pwl(0 0 102n 0 103n {vdd} 400n {vdd} 401n 0 5000n 0 5001n {vdd})
vcsb csb_src 0 pwl(0 {vdd} 102n {vdd} 103n 0 400n 0 401n {vdd} 5000n {vdd} 5001n 0)
vcw cw_src 0 pwl(0 {vdd} 400n {vdd} 401n 0 4600n 0 4601n {vdd})
vcwb cwb_src 0 pwl(0 0 400n 0 401n {vdd} 4600n {vdd} 4601n 0)
rtrack0 track0_src track0 1k
rtrackb0 trackb0_src trackb0 1k
rsel0 sel0_src sel0 1k
rselb0 selb0_src selb0 1k
rcs cs_src cs 1k
rcsb csb_src csb 1k
rcw cw_src cw 1k
rcwb cwb_src cwb 1k
von on_src 0 {vdd}
ron on_src on 1k
voff off_src 0 0
roff off_src off 1k

xdut vdd_slave 0 mout vcol bus track0 off trackb0 on sel0 off selb0 on cs csb cw cwb nb slave
cbus bus 0 0.6p

.control
set num_threads=1
save bus xdut.sout vslave#branch
tran 0.1n 5400n 0 0.5n

meas tran awake avg vslave#branch from=300n to=390n
meas tran asleep avg vslave#branch from=1400n to=4590n
let standby_na = 1e9 * abs(asleep)
let active_ua = 1e6 * abs(awake)

* the slave is in reset until CS rises, a follower of VCOL: it has woken when its output stays
* within 1 mV of the level it holds just before CS
meas tran reset_level find v(xdut.sout) at=4999n
meas tran read_before find v(bus) at=399n
meas tran read_after find v(bus) at=5199n
let waking = (abs(v(xdut.sout) - reset_level) gt 1m) * (time gt 4600n) * (time lt 4999n)
let reset_settle_ns = 1e9 * max(vecmax(time * waking) - 4600n, 0)

* by the end of the clock in which CS rises the bus must read the held 1.2 V as it did before the
* sleep, within 1 mV, or wake_ns is printed as 1 ms; the slave's own pedestal of about 2 mV is
* common to both reads
let reads = (abs(read_after - read_before) lt 1m) * (abs(read_after - 1.2) lt 20m)
let wake_ns = reset_settle_ns * reads + 1e6 * (1 - reads)
print reset_level
print read_before
print read_after
print reset_settle_ns
print wake_ns
print standby_na
print active_ua
.endc
.end
