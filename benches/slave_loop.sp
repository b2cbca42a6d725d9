slave loop gain with hold 0 selected and the bus connected

.param vdd=1.8
.param vcol=0.93

vdd vdd 0 {vdd}
vcol vcol_src 0 {vcol}
rcol vcol_src vcol 100
vmout mout_src 0 {vcol}
rmout mout_src mout 100

* bias unit
ibias vdd nb 100n
rbias vdd nb 100meg
xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switch levels
von on_src 0 {vdd}
ron on_src on 1k
voff off_src 0 0
roff off_src off 1k

xdut vdd 0 mout vcol bus off off on on on off off on on off on off nb slave
cbus bus 0 0.6p

* set the DC levels of the floating feedback and booster gates, far below the loop's frequencies
rdc xdut.inn xdut.sout 10g
rgn xdut.gn xdut.dn 10g
rgp xdut.gp xdut.db 10g

iinj 0 xdut.out dc 0 ac 0

.control
set num_threads=1
save bus xdut.out v.xdut.vprobe#branch
op
print v(bus)

alter @v.xdut.vprobe[acmag] = 1
ac dec 20 100 10g

alter @v.xdut.vprobe[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 100 10g

set wr_singlescale
set wr_vecnames
wrdata tian.dat ac1.v(xdut.out) ac2.i(v.xdut.vprobe)
.endc
.end
