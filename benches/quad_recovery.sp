quad pixel returning from 1.5 uA to 200 nA in the middle of its window, read in the frames after
.param vdd=1.8
.param vcol=0.93
.param vrst=1.6
.param ibright=1.5u iback=200n treturn=8.8u
.param iph1=300n iph3=100n iph4=200n
.param frame=8u trel1=6.5u tint=2u
.param trel2={trel1 + 0.8u} trel4={trel1 + 2.4u}
.include lib/detector.spice
.include lib/quad_bias.spice
.include lib/quad_frame.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* references through 100 ohm
vref vref_src 0 0.25
rref vref_src vref 100
vdcom dcom_src 0 0.25
rdcom dcom_src dcom 100
vrst vrst_src 0 {vrst}
rrst vrst_src vrst 100
vcol vcol_src 0 {vcol}
rcol vcol_src col 100
ccolwire col 0 45f

xqbias vdd vss vref pbq vcl quad_bias
vtgate tgate_src 0 0
rtgate tgate_src tgate 1k
xframe rst_b1 rst_b2 rst_b3 rst_b4 tx1 tx2 tx3 tx4 tx_b1 tx_b2 tx_b3 tx_b4 quad_frame vdd={vdd} trel1={trel1}
+ frame={frame} tint={tint}

* pixel 2's detector steps from ibright to iback, with the bench detector's shunt
ibright det2 dcom pwl(0 {ibright} {treturn} {ibright} {treturn + 1n} {iback})
rsh2 det2 dcom 10meg
csh2 det2 dcom 1p
xdet1 det1 dcom detector iph={iph1}
xdet3 det3 dcom detector iph={iph3}
xdet4 det4 dcom detector iph={iph4}

xdut vdd vss det1 det2 det3 det4 col vrst vref tgate rst_b1 rst_b2 rst_b3 rst_b4
+ tx1 tx2 tx3 tx4 tx_b1 tx_b2 tx_b3 tx_b4 pbq vcl quad

* pixel 2 against pixel 4, which integrates the same 200 nA four clocks later, in frames 1 and 2
.meas tran b1_start find v(xdut.x2.int) at={trel2 + frame}
.meas tran b1_end find v(xdut.x2.int) at={trel2 + frame + tint}
.meas tran r1_start find v(xdut.x4.int) at={trel4 + frame}
.meas tran r1_end find v(xdut.x4.int) at={trel4 + frame + tint}
.meas tran b2_start find v(xdut.x2.int) at={trel2 + 2 * frame}
.meas tran b2_end find v(xdut.x2.int) at={trel2 + 2 * frame + tint}
.meas tran r2_start find v(xdut.x4.int) at={trel4 + 2 * frame}
.meas tran r2_end find v(xdut.x4.int) at={trel4 + 2 * frame + tint}
* pixel 4 must integrate about iph x tint on its 0.6 pF (within 30%), or both errors are printed as
* 100% so a dead quad does not read as recovered
.meas tran integrating param='abs((r2_start - r2_end) * 0.6p / (iback * tint) - 1) < 0.3'
.meas tran read_error_1_pct param='integrating ? 100 * abs((b1_start - b1_end) - (r1_start - r1_end)) : 100'
.meas tran read_error_2_pct param='integrating ? 100 * abs((b2_start - b2_end) - (r2_start - r2_end)) : 100'

.control
set num_threads=1
.endc
.save v(xdut.x2.int) v(xdut.x4.int)
.tran 2n {trel4 + 2 * frame + tint + 0.2u} 0 5n
.end
