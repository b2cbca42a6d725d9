quad with one pixel at 1.5 uA, windows four clocks apart as in the frame
.param vdd=1.8
.param vcol=0.93
.param vrst=1.6
.param ibright=1.5u
* reads 0, 4, 8 and 12 of the frame: pixel 2 is read after pixel 1 and before pixels 3 and 4
.param iph1=300n iph3=100n iph4=200n
.param frame=8u trel1=6.5u tint=2u
.param trel2={trel1 + 0.8u} trel3={trel1 + 1.6u} trel4={trel1 + 2.4u}
* the second frame is measured
.param tm1={trel1 + frame} tm2={trel2 + frame} tm3={trel3 + frame} tm4={trel4 + frame}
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

* quad bias as the bias block makes it; test gates held off
xqbias vdd vss vref pbq vcl quad_bias
vtgate tgate_src 0 0
rtgate tgate_src tgate 1k

* reads 0, 4, 8 and 12 of the frame
xframe rst_b1 rst_b2 rst_b3 rst_b4 tx1 tx2 tx3 tx4 tx_b1 tx_b2 tx_b3 tx_b4 quad_frame vdd={vdd} trel1={trel1}
+ frame={frame} tint={tint}

xdet1 det1 dcom detector iph={iph1}
xdet2 det2 dcom detector iph={ibright}
xdet3 det3 dcom detector iph={iph3}
xdet4 det4 dcom detector iph={iph4}

xdut vdd vss det1 det2 det3 det4 col vrst vref tgate rst_b1 rst_b2 rst_b3 rst_b4
+ tx1 tx2 tx3 tx4 tx_b1 tx_b2 tx_b3 tx_b4 pbq vcl quad

* charge into each neighbour over its own window of the second frame, as in quad_efficiency
.meas tran dcom1_area integ v(dcom) from={tm1} to={tm1 + tint}
.meas tran det1_area integ v(det1) from={tm1} to={tm1 + tint}
.meas tran det1_start find v(det1) at={tm1}
.meas tran det1_end find v(det1) at={tm1 + tint}
.meas tran dcom3_area integ v(dcom) from={tm3} to={tm3 + tint}
.meas tran det3_area integ v(det3) from={tm3} to={tm3 + tint}
.meas tran det3_start find v(det3) at={tm3}
.meas tran det3_end find v(det3) at={tm3 + tint}
.meas tran dcom4_area integ v(dcom) from={tm4} to={tm4 + tint}
.meas tran det4_area integ v(det4) from={tm4} to={tm4 + tint}
.meas tran det4_start find v(det4) at={tm4}
.meas tran det4_end find v(det4) at={tm4 + tint}
.meas tran dcom_start1 find v(dcom) at={tm1}
.meas tran dcom_end1 find v(dcom) at={tm1 + tint}
.meas tran dcom_start3 find v(dcom) at={tm3}
.meas tran dcom_end3 find v(dcom) at={tm3 + tint}
.meas tran dcom_start4 find v(dcom) at={tm4}
.meas tran dcom_end4 find v(dcom) at={tm4 + tint}
.meas tran efficiency_1 param='1 + ((det1_area - dcom1_area) / 10meg + 1p * (det1_end - dcom_end1 - det1_start + dcom_start1)) / (iph1 * tint)'
.meas tran efficiency_3 param='1 + ((det3_area - dcom3_area) / 10meg + 1p * (det3_end - dcom_end3 - det3_start + dcom_start3)) / (iph3 * tint)'
.meas tran efficiency_4 param='1 + ((det4_area - dcom4_area) / 10meg + 1p * (det4_end - dcom_end4 - det4_start + dcom_start4)) / (iph4 * tint)'

* the bright pixel's integration node over the second frame
.meas tran int_min_v min v(xdut.x2.int) from={frame} to={2 * frame}
.meas tran int3_start find v(xdut.x3.int) at={tm3}
.meas tran int3_end find v(xdut.x3.int) at={tm3 + tint}

* the 100 nA neighbour must integrate about iph x tint on its 0.6 pF (within 30%), or the
* neighbours' efficiency is printed as 0 so the row fails
.meas tran integrating param='abs((int3_start - int3_end) * 0.6p / (iph3 * tint) - 1) < 0.3'
.meas tran neighbour_efficiency_min param='integrating ? min(efficiency_1, min(efficiency_3, efficiency_4)) : 0'
.meas tran neighbour_efficiency_max param='max(efficiency_1, max(efficiency_3, efficiency_4))'

.control
set num_threads=1
.endc
.save v(det1) v(det2) v(det3) v(det4) v(dcom) v(xdut.x1.int) v(xdut.x2.int) v(xdut.x3.int) v(xdut.x4.int)
+ v(xdut.x1.amp) v(xdut.x2.amp) v(xdut.x3.amp) v(xdut.x4.amp) v(xdut.tail) v(xdut.nref)
.tran 2n 19.2u 0 5n
.end
