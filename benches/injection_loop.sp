quad loop ${pixel} broken for Tian's method (deck template of benches/injection_loop.py)
.include ${header}
.include ${netlist}
.include ${lib}/detector.spice
.include ${lib}/quad_bias.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* references through 100 ohm
vref vref_src 0 0.25
rref vref_src vref 100
vdcom dcom_src 0 0.25
rdcom dcom_src dcom 100
vrst vrst_src 0 1.6
rrst vrst_src vrst 100
vcol vcol_src 0 0.93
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

xdet1 det1 dcom detector iph=${iph}
xdet2 det2 dcom detector iph=${iph}
xdet3 det3 dcom detector iph=${iph}
xdet4 det4 dcom detector iph=${iph}

xdut ${ports} quad

* current injection at the amplifier output
iinj 0 xdut.${amp} dc 0 ac 0

.control
set num_threads=1

alter @v.xdut.${source}[acmag] = 1
ac dec 20 10 1g
alter @v.xdut.${source}[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 10 1g

set wr_singlescale
set wr_vecnames
wrdata tian_${pixel}.dat ac1.v(xdut.${amp}) ac2.i(v.xdut.${source})
.endc
.end
