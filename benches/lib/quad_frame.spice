* reset and transfer lines of one quad as the frame drives them: reads trel1 + 0.8 us apart, each
* released in the middle of a clock, transferred 2 us later for half a clock, and reset again
* 2 ns after its transfer gate opens; each line through 1 kohm with 1 ns edges
.subckt quad_frame RST_B1 RST_B2 RST_B3 RST_B4 TX1 TX2 TX3 TX4 TX_B1 TX_B2 TX_B3 TX_B4
+ vdd=1.8 trel1=6.5u frame=8u tint=2u
vrstb1 rstb1 0 pulse(0 {vdd} {trel1} 1n 1n {tint + 102n} {frame})
vrstb2 rstb2 0 pulse(0 {vdd} {trel1 + 0.8u} 1n 1n {tint + 102n} {frame})
vrstb3 rstb3 0 pulse(0 {vdd} {trel1 + 1.6u} 1n 1n {tint + 102n} {frame})
vrstb4 rstb4 0 pulse(0 {vdd} {trel1 + 2.4u} 1n 1n {tint + 102n} {frame})
rrstb1 rstb1 RST_B1 1k
rrstb2 rstb2 RST_B2 1k
rrstb3 rstb3 RST_B3 1k
rrstb4 rstb4 RST_B4 1k
vtx1 tx1 0 pulse(0 {vdd} {trel1 + tint} 1n 1n 98n {frame})
vtx2 tx2 0 pulse(0 {vdd} {trel1 + 0.8u + tint} 1n 1n 98n {frame})
vtx3 tx3 0 pulse(0 {vdd} {trel1 + 1.6u + tint} 1n 1n 98n {frame})
vtx4 tx4 0 pulse(0 {vdd} {trel1 + 2.4u + tint} 1n 1n 98n {frame})
rtx1 tx1 TX1 1k
rtx2 tx2 TX2 1k
rtx3 tx3 TX3 1k
rtx4 tx4 TX4 1k
vtxb1 txb1 0 pulse({vdd} 0 {trel1 + tint} 1n 1n 98n {frame})
vtxb2 txb2 0 pulse({vdd} 0 {trel1 + 0.8u + tint} 1n 1n 98n {frame})
vtxb3 txb3 0 pulse({vdd} 0 {trel1 + 1.6u + tint} 1n 1n 98n {frame})
vtxb4 txb4 0 pulse({vdd} 0 {trel1 + 2.4u + tint} 1n 1n 98n {frame})
rtxb1 txb1 TX_B1 1k
rtxb2 txb2 TX_B2 1k
rtxb3 txb3 TX_B3 1k
rtxb4 txb4 TX_B4 1k
.ends
