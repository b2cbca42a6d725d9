quad integration for the column model, four pixels in one 2 us window
.include ${header}
.include ${netlist}
.include ${lib}/detector.spice
.include ${lib}/quad_bias.spice
.param vcol=0.93 vrst=1.6
.param trst=3u tint=${tint} ttx=100n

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

xdet1 det1 dcom detector iph=${iph1}
xdet2 det2 dcom detector iph=${iph2}
xdet3 det3 dcom detector iph=${iph3}
xdet4 det4 dcom detector iph=${iph4}

xdut vdd vss det1 det2 det3 det4 col vrst vref tgate rst_b1 rst_b2 rst_b3 rst_b4
+ tx1 tx2 tx3 tx4 tx_b1 tx_b2 tx_b3 tx_b4 pbq vcl quad

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(xdut.x1_int) v(xdut.x2_int) v(xdut.x3_int) v(xdut.x4_int) v(det1) v(det2) v(det3) v(det4) v(dcom) v(vrst)
tran 1n ${stop} 2.5u 5n
let int1 = v(xdut.x1_int)
let int2 = v(xdut.x2_int)
let int3 = v(xdut.x3_int)
let int4 = v(xdut.x4_int)
wrdata ${table} int1 int2 int3 int4 v(det1) v(det2) v(det3) v(det4) v(dcom) v(vrst)
.endc
.end
