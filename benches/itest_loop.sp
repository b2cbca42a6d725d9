ITEST regulator loop gain at 100, 200 and 300 nA
.param vdd=1.8

vsupply vdd 0 {vdd}
vground vss 0 0

* references through 100 ohm
vref vref_src 0 0.25
rref vref_src vref 100
vdet det_src 0 0.25
rdet det_src det 100

* bias currents
ibias 0 ibias 100n
ribias ibias 0 100meg
itest 0 itest 100n
ritest itest 0 100meg

* test mode on
vten ten_src 0 {vdd}
rten ten_src test_en 1k
vtenb tenb_src 0 0
rtenb tenb_src test_en_b 1k

xbias vdd vss ibias itest vref test_en test_en_b pbq nb nbs tgate vcl bias

* sixteen pixel test devices and the column wire on TGATE
xtest det tgate vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16
ctgatewire tgate 0 50f

iinj 0 xbias.tamp dc 0 ac 0

.control
set num_threads=1
save xbias.tamp v.xbias.vprobe#branch

* two runs at each test current, ac1 to ac6
alter @v.xbias.vprobe[acmag] = 1
ac dec 20 1 1g
alter @v.xbias.vprobe[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1 1g
alter @iinj[acmag] = 0

alter @itest[dc] = 200n
alter @v.xbias.vprobe[acmag] = 1
ac dec 20 1 1g
alter @v.xbias.vprobe[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1 1g
alter @iinj[acmag] = 0

alter @itest[dc] = 300n
alter @v.xbias.vprobe[acmag] = 1
ac dec 20 1 1g
alter @v.xbias.vprobe[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1 1g

set wr_singlescale
set wr_vecnames
wrdata tian_100n.dat ac1.v(xbias.tamp) ac2.i(v.xbias.vprobe)
wrdata tian_200n.dat ac3.v(xbias.tamp) ac4.i(v.xbias.vprobe)
wrdata tian_300n.dat ac5.v(xbias.tamp) ac6.i(v.xbias.vprobe)
.endc
.end
