slave noise on the bus while it reads hold 0

.param vdd=1.8
.param vcol=0.93

vsupply vdd 0 {vdd}
vcol vcol_src 0 {vcol} ac 0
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

* the DC levels of the floating feedback and booster gates are set by noiseless 10 Gohm
* conductances, because resistors there would add a low-frequency noise that the circuit does not have
gdc xdut.inn xdut.sout xdut.inn xdut.sout 0.1n
ggn xdut.gn xdut.dn xdut.gn xdut.dn 0.1n
ggp xdut.gp xdut.db xdut.gp xdut.db 0.1n

* charge into the inverting input, for the hold capacitor and the loop's bandwidth
iq 0 xdut.inn dc 0 ac 0

* a lone Ca as the master draws it, to refer the bus to the pixel's charge
vca ca 0 dc 0 ac 0
xca ca 0 sky130_fd_pr__cap_mim_m3_1 W=17.8 L=17.8 MF=1 m=1

.control
set num_threads=1
* KLU breaks .noise
option sparse
op
print v(bus) v(xdut.inn)

alter @iq[acmag] = 1
alter @vca[acmag] = 1
ac dec 20 1k 1g
alter @iq[acmag] = 0
alter @vca[acmag] = 0
set wr_singlescale
set wr_vecnames
wrdata slave_charge.dat v(bus)
wrdata ca_admittance.dat i(vca)

noise v(bus) vcol dec 20 1 10g
setplot noise1
wrdata slave_bus_noise.dat onoise_spectrum
.endc
.end
