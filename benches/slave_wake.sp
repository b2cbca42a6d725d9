slave wake-up from sleep, hold 0 read before and after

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

* hold 0 samples 1.2 V and is read until the slave sleeps at 400 ns
* the bus is off while asleep, as in the frame, and select, bus and wake return together at 1500 ns
vtrack0 track0_src 0 pwl(0 {vdd} 100n {vdd} 101n 0)
vtrackb0 trackb0_src 0 pwl(0 0 100n 0 101n {vdd})
vsel0 sel0_src 0 pwl(0 0 102n 0 103n {vdd} 398n {vdd} 399n 0 1500n 0 1501n {vdd})
vselb0 selb0_src 0 pwl(0 {vdd} 102n {vdd} 103n 0 398n 0 399n {vdd} 1500n {vdd} 1501n 0)
vcs cs_src 0 pwl(0 0 102n 0 103n {vdd} 398n {vdd} 399n 0 1500n 0 1501n {vdd})
vcsb csb_src 0 pwl(0 {vdd} 102n {vdd} 103n 0 398n 0 399n {vdd} 1500n {vdd} 1501n 0)
vcw cw_src 0 pwl(0 {vdd} 400n {vdd} 401n 0 1500n 0 1501n {vdd})
vcwb cwb_src 0 pwl(0 0 400n 0 401n {vdd} 1500n {vdd} 1501n 0)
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
save bus vslave#branch
tran 0.1n 2500n 0 0.5n

meas tran final find v(bus) at=2499n
meas tran awake avg vslave#branch from=300n to=390n
meas tran asleep avg vslave#branch from=1000n to=1490n
* the bus must come back to the held 1.2 V, or wake_ns is printed as 1 ms
let woken = 1e9 * max(vecmax(time * (abs(v(bus) - final) gt 1m) * (time gt 1500n)) - 1500n, 0)
let wake_ns = woken * (abs(final - 1.2) lt 0.02) + 1e6 * (abs(final - 1.2) ge 0.02)
let standby_na = 1e9 * abs(asleep)
let active_ua = 1e6 * abs(awake)
print final
print wake_ns
print standby_na
print active_ua
.endc
.end
