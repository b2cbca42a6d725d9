two-pole loops broken by a probe, for the tests of measure.loop

* first pole at n1, second at the amplifier output a, loop side l loaded by rload and cload
.subckt two_pole l a cout=10p
vprobe l a dc 0 ac 0
rload l 0 100k
cload l 0 1p
g1 0 n1 l 0 1m
r1 n1 0 1meg
c1 n1 0 1n
g2 a 0 n1 0 1m
r2 a 0 10k
c2 a 0 {cout}
.ends

* same loop with the probe turned round
.subckt two_pole_swapped l a cout=10p
vprobe a l dc 0 ac 0
rload l 0 100k
cload l 0 1p
g1 0 n1 l 0 1m
r1 n1 0 1meg
c1 n1 0 1n
g2 a 0 n1 0 1m
r2 a 0 10k
c2 a 0 {cout}
.ends

x45 l45 a45 two_pole cout=16p
x76 l76 a76 two_pole cout=2.2p
xswap lswap aswap two_pole_swapped cout=2.2p
i45 0 a45 dc 0 ac 0
i76 0 a76 dc 0 ac 0
iswap 0 aswap dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

alter @v.x45.vprobe[acmag] = 1
alter @v.x76.vprobe[acmag] = 1
alter @v.xswap.vprobe[acmag] = 1
ac dec 20 1 1g

alter @v.x45.vprobe[acmag] = 0
alter @v.x76.vprobe[acmag] = 0
alter @v.xswap.vprobe[acmag] = 0
alter @i45[acmag] = 1
alter @i76[acmag] = 1
alter @iswap[acmag] = 1
ac dec 20 1 1g

wrdata loop_45.dat ac1.v(a45) ac2.i(v.x45.vprobe)
wrdata loop_76.dat ac1.v(a76) ac2.i(v.x76.vprobe)
wrdata loop_swapped.dat ac1.v(aswap) ac2.i(v.xswap.vprobe)
.endc
.end
