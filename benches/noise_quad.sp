quad noise current into INT of pixel 1 at 200 nA, INT held in the middle of its swing
.param vdd=1.8
.param vcol=0.93
.param vrst=1.6
.param iph=200n
.param tint=2u
.param vint={vrst - iph * tint / (2 * 0.6p)}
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

* pixel 1 integrating, pixels 2 to 4 held in reset, every transfer gate open
von on_src 0 {vdd}
voff off_src 0 0
rrstb1 on_src rst_b1 1k
rrstb2 off_src rst_b2 1k
rrstb3 off_src rst_b3 1k
rrstb4 off_src rst_b4 1k
rtx1 off_src tx1 1k
rtx2 off_src tx2 1k
rtx3 off_src tx3 1k
rtx4 off_src tx4 1k
rtxb1 on_src tx_b1 1k
rtxb2 on_src tx_b2 1k
rtxb3 on_src tx_b3 1k
rtxb4 on_src tx_b4 1k

xdet1 det1 dcom detector iph={iph}
xdet2 det2 dcom detector iph={iph}
xdet3 det3 dcom detector iph={iph}
xdet4 det4 dcom detector iph={iph}

xdut vdd vss det1 det2 det3 det4 col vrst vref tgate rst_b1 rst_b2 rst_b3 rst_b4
+ tx1 tx2 tx3 tx4 tx_b1 tx_b2 tx_b3 tx_b4 pbq vcl quad

* INT held by an ideal source, whose current is the noise current that Cint would integrate;
* the controlled source reads that current out as a voltage for .noise (1 V per A)
vhold xdut.x1.int 0 dc {vint} ac 0
hsense sense 0 vhold 1

.control
set num_threads=1
* KLU breaks .noise
option sparse
op
print v(det1) v(xdut.x1.amp) i(vhold)

* capacitance of INT from its admittance
alter @vhold[acmag] = 1
ac dec 10 10k 1meg
alter @vhold[acmag] = 0
set wr_singlescale
set wr_vecnames
wrdata int_admittance.dat i(vhold)

noise v(sense) vhold dec 20 1 1g
setplot noise1
wrdata int_noise_total.dat onoise_spectrum

* the same with the detector's shunt made silent
alter @r.xdet1.rsh[noisy] = 0
noise v(sense) vhold dec 20 1 1g
setplot noise3
wrdata int_noise_quad.dat onoise_spectrum
.endc
.end
