slave settling and memory after wake, holds 1 V apart at the top of the range read in turn

.param vdd=1.8
.param vcol=0.93
.param vhigh=1.44 vlow={vhigh - 1}
.csparam vhigh={vhigh}
.csparam vlow={vlow}

vdd vdd 0 {vdd}
vcol vcol_src 0 {vcol}
rcol vcol_src vcol 100

* bias unit
ibias vdd nb 100n
rbias vdd nb 100meg
xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* awake with the bus off until 400 ns, asleep for 21 clocks, awake again from clock 0 at 4600 ns
vcw cw_src 0 pwl(0 {vdd} 400n {vdd} 401n 0 4600n 0 4601n {vdd})
vcwb cwb_src 0 pwl(0 0 400n 0 401n {vdd} 4600n {vdd} 4601n 0)
rcw cw_src cw 1k
rcwb cwb_src cwb 1k

* bus on from clock 2 to the end of clock 18
vcs cs_src 0 pwl(0 0 5000n 0 5001n {vdd} 8400n {vdd} 8401n 0)
vcsb csb_src 0 pwl(0 {vdd} 5000n {vdd} 5001n 0 8400n 0 8401n {vdd})
rcs cs_src cs 1k
rcsb csb_src csb 1k

* master output, reset level in phase A and the next read's level in phase B until its track gate opens
vmout mout_src 0 pwl(0n {vcol} 5100n {vcol} 5101n {vlow} 5202n {vlow} 5203n {vcol} 5300n {vcol} 5301n {vhigh}
+ 5402n {vhigh} 5403n {vcol} 5500n {vcol} 5501n {vlow} 5602n {vlow} 5603n {vcol} 5700n {vcol} 5701n {vlow} 5802n {vlow}
+ 5803n {vcol} 5900n {vcol} 5901n {vlow} 6002n {vlow} 6003n {vcol} 6100n {vcol} 6101n {vhigh} 6202n {vhigh} 6203n {vcol}
+ 6300n {vcol} 6301n {vhigh} 6402n {vhigh} 6403n {vcol} 6500n {vcol} 6501n {vhigh} 6602n {vhigh} 6603n {vcol} 6700n {vcol}
+ 6701n {vlow} 6802n {vlow} 6803n {vcol} 6900n {vcol} 6901n {vhigh} 7002n {vhigh} 7003n {vcol} 7100n {vcol} 7101n {vlow}
+ 7202n {vlow} 7203n {vcol} 7300n {vcol} 7301n {vlow} 7402n {vlow} 7403n {vcol} 7500n {vcol} 7501n {vlow} 7602n {vlow}
+ 7603n {vcol} 7700n {vcol} 7701n {vhigh} 7802n {vhigh} 7803n {vcol} 7900n {vcol} 7901n {vhigh} 8002n {vhigh} 8003n {vcol}
+ 8100n {vcol} 8101n {vhigh} 8202n {vhigh} 8203n {vcol})
rmout mout_src mout 100

* read k tracks through clock 2 + k and is selected in clock 3 + k, k = 0 to 15, and hold 1 is
* selected in clock 2 as well; levels low high low low low high high high, twice
* every switch closes 2 ns after its partner opens
vtrack0 track0_src 0 pulse(0 {vdd} 5002n 1n 1n 197n 400n)
vtrackb0 trackb0_src 0 pulse({vdd} 0 5002n 1n 1n 197n 400n)
vtrack1 track1_src 0 pulse(0 {vdd} 5202n 1n 1n 197n 400n)
vtrackb1 trackb1_src 0 pulse({vdd} 0 5202n 1n 1n 197n 400n)
vsel0 sel0_src 0 pulse(0 {vdd} 5202n 1n 1n 197n 400n)
vselb0 selb0_src 0 pulse({vdd} 0 5202n 1n 1n 197n 400n)
vsel1 sel1_src 0 pulse(0 {vdd} 5002n 1n 1n 197n 400n)
vselb1 selb1_src 0 pulse({vdd} 0 5002n 1n 1n 197n 400n)
rtrack0 track0_src track0 1k
rtrackb0 trackb0_src trackb0 1k
rtrack1 track1_src track1 1k
rtrackb1 trackb1_src trackb1 1k
rsel0 sel0_src sel0 1k
rselb0 selb0_src selb0 1k
rsel1 sel1_src sel1 1k
rselb1 selb1_src selb1 1k

xdut vdd 0 mout vcol bus track0 track1 trackb0 trackb1 sel0 sel1 selb0 selb1 cs csb cw cwb nb slave
cbus bus 0 0.6p

.control
set num_threads=1
save bus
tran 0.1n 8400n 0 0.2n

* bus at the end of each read
meas tran read0 find v(bus) at=5399n
meas tran read1 find v(bus) at=5599n
meas tran read2 find v(bus) at=5799n
meas tran read3 find v(bus) at=5999n
meas tran read4 find v(bus) at=6199n
meas tran read5 find v(bus) at=6399n
meas tran read6 find v(bus) at=6599n
meas tran read7 find v(bus) at=6799n
meas tran read8 find v(bus) at=6999n
meas tran read9 find v(bus) at=7199n
meas tran read10 find v(bus) at=7399n
meas tran read11 find v(bus) at=7599n
meas tran read12 find v(bus) at=7799n
meas tran read13 find v(bus) at=7999n
meas tran read14 find v(bus) at=8199n
meas tran read15 find v(bus) at=8399n

* last exit from 1 mV of the final value after each swap, early and late
let swap1 = vecmax(time * (abs(v(bus) - read1) gt 1m) * (time gt 5400n) * (time lt 5599n)) - 5400n
let swap2 = vecmax(time * (abs(v(bus) - read2) gt 1m) * (time gt 5600n) * (time lt 5799n)) - 5600n
let swap5 = vecmax(time * (abs(v(bus) - read5) gt 1m) * (time gt 6200n) * (time lt 6399n)) - 6200n
let swap8 = vecmax(time * (abs(v(bus) - read8) gt 1m) * (time gt 6800n) * (time lt 6999n)) - 6800n
let swap9 = vecmax(time * (abs(v(bus) - read9) gt 1m) * (time gt 7000n) * (time lt 7199n)) - 7000n
let swap10 = vecmax(time * (abs(v(bus) - read10) gt 1m) * (time gt 7200n) * (time lt 7399n)) - 7200n
let swap13 = vecmax(time * (abs(v(bus) - read13) gt 1m) * (time gt 7800n) * (time lt 7999n)) - 7800n
let settled = 1e9 * max(max(max(max(max(max(max(swap1, swap2), swap5), swap8), swap9), swap10), swap13), 0)

* every swap must move the bus by about 1 V, or settle_ns is printed as 1 ms so the row fails
let step_min_v = min(min(min(abs(read1 - read0), abs(read2 - read1)), min(abs(read5 - read4), abs(read8 - read7))), min(min(abs(read9 - read8), abs(read10 - read9)), abs(read13 - read12)))
let settle_ns = settled * (step_min_v gt 0.9) + 1e6 * (step_min_v le 0.9)
print step_min_v

* a read after the other level against a repeated read
let memory_mv = 1e3 * max(max(abs(read4 - read2), abs(read7 - read5)), max(abs(read12 - read10), abs(read15 - read13)))
print settle_ns
print memory_mv

* worst read against its held level, from the reads after the first
let low_max = 1e3 * (max(max(max(max(max(max(read2, read3), read4), read8), read10), read11), read12) - vlow)
let low_min = 1e3 * (min(min(min(min(min(min(read2, read3), read4), read8), read10), read11), read12) - vlow)
let read_low_mv = low_max * (abs(low_max) ge abs(low_min)) + low_min * (abs(low_max) lt abs(low_min))
let high_max = 1e3 * (max(max(max(max(max(max(read5, read6), read7), read9), read13), read14), read15) - vhigh)
let high_min = 1e3 * (min(min(min(min(min(min(read5, read6), read7), read9), read13), read14), read15) - vhigh)
let read_high_mv = high_max * (abs(high_max) ge abs(high_min)) + high_min * (abs(high_max) lt abs(high_min))
let slave_read_mv = max(abs(read_low_mv), abs(read_high_mv))
let early_low_mv = 1e3 * (read2 - vlow)
let late_low_mv = 1e3 * (read12 - vlow)
let early_high_mv = 1e3 * (read5 - vhigh)
let late_high_mv = 1e3 * (read15 - vhigh)
let level_low_v = vlow
let level_high_v = vhigh
print level_low_v level_high_v
print early_low_mv late_low_mv early_high_mv late_high_mv
print read_low_mv read_high_mv
print slave_read_mv

* error of the bus span between a high and a low read, which clipping at either end moves
let slave_span_mv = 1e3 * abs((read5 - read2) - (vhigh - vlow))
print slave_span_mv
.endc
.end
