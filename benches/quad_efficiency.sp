quad injection efficiency over one 2 us window
.param vdd=1.8
.param vcol=0.93
.param vrst=1.6
.param iph=200n
.param trst=3u tint=2u ttx=100n
.include lib/detector.spice
.include lib/quad_bias.spice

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

* quad bias as the bias block makes it; test gates held off
xqbias vdd vss vref pbq vcl quad_bias
vtgate tgate_src 0 0
rtgate tgate_src tgate 1k

* reset released at trst, transfer closed at trst + tint
vrstb rstb_src 0 pulse(0 {vdd} {trst} 1n 1n 1 2)
rrstb1 rstb_src rst_b1 1k
rrstb2 rstb_src rst_b2 1k
rrstb3 rstb_src rst_b3 1k
rrstb4 rstb_src rst_b4 1k
vtx tx_src 0 pulse(0 {vdd} {trst + tint} 1n 1n {ttx} 1)
vtxb txb_src 0 pulse({vdd} 0 {trst + tint} 1n 1n {ttx} 1)
rtx1 tx_src tx1 1k
rtx2 tx_src tx2 1k
rtx3 tx_src tx3 1k
rtx4 tx_src tx4 1k
rtxb1 txb_src tx_b1 1k
rtxb2 txb_src tx_b2 1k
rtxb3 txb_src tx_b3 1k
rtxb4 txb_src tx_b4 1k

xdet1 det1 dcom detector iph={iph}
xdet2 det2 dcom detector iph={iph}
xdet3 det3 dcom detector iph={iph}
xdet4 det4 dcom detector iph={iph}

xdut vdd vss det1 det2 det3 det4 col vrst vref tgate rst_b1 rst_b2 rst_b3 rst_b4
+ tx1 tx2 tx3 tx4 tx_b1 tx_b2 tx_b3 tx_b4 pbq vcl quad

* detector charge over the window
* the pixel supplies iph plus whatever flows from DET into the shunt R and C, so a DET that
* sags below DCOM hands the detector charge from its own R and C and the pixel integrates less
.meas tran dcom_area integ v(dcom) from={trst} to={trst + tint}
.meas tran dcom_start find v(dcom) at={trst}
.meas tran dcom_end find v(dcom) at={trst + tint}
.meas tran det1_area integ v(det1) from={trst} to={trst + tint}
.meas tran det1_start find v(det1) at={trst}
.meas tran det1_end find v(det1) at={trst + tint}
.meas tran det2_area integ v(det2) from={trst} to={trst + tint}
.meas tran det2_start find v(det2) at={trst}
.meas tran det2_end find v(det2) at={trst + tint}
.meas tran det3_area integ v(det3) from={trst} to={trst + tint}
.meas tran det3_start find v(det3) at={trst}
.meas tran det3_end find v(det3) at={trst + tint}
.meas tran det4_area integ v(det4) from={trst} to={trst + tint}
.meas tran det4_start find v(det4) at={trst}
.meas tran det4_end find v(det4) at={trst + tint}

.meas tran efficiency_1 param='1 + ((det1_area - dcom_area) / 10meg + 1p * (det1_end - dcom_end - det1_start + dcom_start)) / (iph * tint)'
.meas tran efficiency_2 param='1 + ((det2_area - dcom_area) / 10meg + 1p * (det2_end - dcom_end - det2_start + dcom_start)) / (iph * tint)'
.meas tran efficiency_3 param='1 + ((det3_area - dcom_area) / 10meg + 1p * (det3_end - dcom_end - det3_start + dcom_start)) / (iph * tint)'
.meas tran efficiency_4 param='1 + ((det4_area - dcom_area) / 10meg + 1p * (det4_end - dcom_end - det4_start + dcom_start)) / (iph * tint)'
.meas tran int1_start find v(xdut.x1.int) at={trst}
.meas tran int1_end find v(xdut.x1.int) at={trst + tint}

* pixel 1 must integrate about iph x tint on its 0.6 pF (within 30%, which covers the MIM corners),
* or efficiency_min is printed as 0 so the row fails
.meas tran integrating param='abs((int1_start - int1_end) * 0.6p / (iph * tint) - 1) < 0.3'
.meas tran efficiency_min param='integrating ? min(min(efficiency_1, efficiency_2), min(efficiency_3, efficiency_4)) : 0'
.meas tran det_offset_mv param='1000 * (det1_start - dcom_start)'

* INT's change over the window, which a dark pixel (iph near zero) shows as leakage; printed as
* 1 V unless the reset set INT to VRST and the loop holds DET, so a dead pixel fails
.meas tran held param='abs(int1_start - vrst) < 0.05 && abs(det1_start - dcom_start) < 0.02'
.meas tran int_drift_mv param='held ? 1000 * abs(int1_start - int1_end) : 1000'

.control
set num_threads=1
.endc
.save v(det1) v(det2) v(det3) v(det4) v(dcom) v(xdut.x1.int) v(xdut.x1.amp)
.tran 1n 5.2u 0 5n
.end
