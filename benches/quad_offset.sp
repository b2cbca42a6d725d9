quad detector-bias offset between pixels under mismatch
.param vdd=1.8
.param vcol=0.93
.param vrst=1.6
.param iph=200n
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

* pixels held in reset, transfer gates open
vrstb rstb_src 0 0
rrstb1 rstb_src rst_b1 1k
rrstb2 rstb_src rst_b2 1k
rrstb3 rstb_src rst_b3 1k
rrstb4 rstb_src rst_b4 1k
vtx tx_src 0 0
vtxb txb_src 0 {vdd}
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

.meas tran det1_final find v(det1) at=4u
.meas tran det4_final find v(det4) at=4u
.meas tran vref_final find v(vref) at=4u

* both loops must hold their DET near VREF, or the offset is printed as 1 V so the row fails
.meas tran held param='abs(det1_final - vref_final) < 0.02 && abs(det4_final - vref_final) < 0.02'
.meas tran offset_mv param='held ? 1000 * (det1_final - det4_final) : 1000'

.control
set num_threads=1
.endc
.save v(det1) v(det4) v(vref)
.tran 10n 4u
.end
