lobiq column, two frames at the bench clock
.param vdd=1.8
* sixteen distinct currents 13.3 nA apart, consecutive reads alternating low and high
.param iph0=100.00n iph1=300.00n iph2=113.33n iph3=286.67n iph4=126.67n iph5=273.33n iph6=140.00n iph7=260.00n
.param iph8=153.33n iph9=246.67n iph10=166.67n iph11=233.33n iph12=180.00n iph13=220.00n iph14=193.33n iph15=206.67n
.csparam iph0={iph0}
.csparam iph1={iph1}
.csparam iph2={iph2}
.csparam iph3={iph3}
.csparam iph4={iph4}
.csparam iph5={iph5}
.csparam iph6={iph6}
.csparam iph7={iph7}
.csparam iph8={iph8}
.csparam iph9={iph9}
.csparam iph10={iph10}
.csparam iph11={iph11}
.csparam iph12={iph12}
.csparam iph13={iph13}
.csparam iph14={iph14}
.csparam iph15={iph15}
.include ../spice/column.spice
.include lib/detector.spice

* supplies and references, each through 100 ohm
vvdd vdd 0 {vdd}
vvddd vddd 0 {vdd}
vvref vref_s 0 0.25
rvref vref_s vref 100
vvrst vrst_s 0 1.6
rvrst vrst_s vrst 100
vvcol vcol_s 0 0.93
rvcol vcol_s vcol 100
vdcom dcom_s 0 0.25
rdcom dcom_s dcom 100

* bias currents into the pins, 100 Mohm source resistance; a 0 V source reads each pin current
ibias 0 ibias_s 100n
ribias ibias_s 0 100meg
vibias ibias_s ibias 0
itest 0 itest_s 0
ritest itest_s 0 100meg
vitest itest_s itest 0

* clock, reset and test request with 1 ns edges through 1 kohm
vclk clk_s 0 pulse(0 {vdd} 0 1n 1n 99n 200n)
rclk clk_s clk 1k
cclk clk 0 20f
vrstn rst_n_s 0 pwl(0 0 150n 0 151n {vdd})
rrstn rst_n_s rst_n 1k
crstn rst_n 0 20f
vtreq test_req_s 0 0
rtreq test_req_s test_req 1k
ctreq test_req 0 20f

* detectors and the bus
xd0 det0 dcom detector iph={iph0}
xd1 det1 dcom detector iph={iph1}
xd2 det2 dcom detector iph={iph2}
xd3 det3 dcom detector iph={iph3}
xd4 det4 dcom detector iph={iph4}
xd5 det5 dcom detector iph={iph5}
xd6 det6 dcom detector iph={iph6}
xd7 det7 dcom detector iph={iph7}
xd8 det8 dcom detector iph={iph8}
xd9 det9 dcom detector iph={iph9}
xd10 det10 dcom detector iph={iph10}
xd11 det11 dcom detector iph={iph11}
xd12 det12 dcom detector iph={iph12}
xd13 det13 dcom detector iph={iph13}
xd14 det14 dcom detector iph={iph14}
xd15 det15 dcom detector iph={iph15}
cbus bus 0 0.6p
* frame and valid pins into pad buffers
cframe frame 0 100f
cvalid valid 0 100f

xcol vdd 0 vddd det0 det1 det2 det3 det4 det5 det6 det7 det8 det9 det10 det11 det12 det13 det14 det15 dcom bus ibias itest vref vrst vcol clk rst_n test_req frame valid column

.control
set num_threads=1
* the quads are extracted and flat, so a pixel's INT is the quad's net x1_INT
save v(clk) v(bus) v(vcol) v(vrst) v(vdd)
save v(xcol.xq0.x1_int) v(xcol.xq1.x1_int) v(xcol.xq2.x1_int) v(xcol.xq3.x1_int)
save v(xcol.xq0.x2_int) v(xcol.xq1.x2_int) v(xcol.xq2.x2_int) v(xcol.xq3.x2_int)
save v(xcol.xq0.x3_int) v(xcol.xq1.x3_int) v(xcol.xq2.x3_int) v(xcol.xq3.x3_int)
save v(xcol.xq0.x4_int) v(xcol.xq1.x4_int) v(xcol.xq2.x4_int) v(xcol.xq3.x4_int)
save v(xcol.tx0) v(xcol.tx1) v(xcol.tx2) v(xcol.tx3) v(xcol.tx4) v(xcol.tx5) v(xcol.tx6) v(xcol.tx7)
save v(xcol.tx8) v(xcol.tx9) v(xcol.tx10) v(xcol.tx11) v(xcol.tx12) v(xcol.tx13) v(xcol.tx14) v(xcol.tx15)
save v(xcol.rst_b0) v(xcol.rst_b1) v(xcol.rst_b2) v(xcol.rst_b3) v(xcol.rst_b4) v(xcol.rst_b5) v(xcol.rst_b6) v(xcol.rst_b7)
save v(xcol.rst_b8) v(xcol.rst_b9) v(xcol.rst_b10) v(xcol.rst_b11) v(xcol.rst_b12) v(xcol.rst_b13) v(xcol.rst_b14) v(xcol.rst_b15)
save i(vvdd) i(vvref) i(vvrst) i(vvcol) i(vibias) i(vitest)
tran 0.5n 16.45u 0 10n
let clk = v(clk)
let bus = v(bus)
let vcol = v(vcol)
let vrst = v(vrst)
let vdd = v(vdd)
let int0 = v(xcol.xq0.x1_int)
let tx0 = v(xcol.tx0)
let rstb0 = v(xcol.rst_b0)
let int1 = v(xcol.xq1.x1_int)
let tx1 = v(xcol.tx1)
let rstb1 = v(xcol.rst_b1)
let int2 = v(xcol.xq2.x1_int)
let tx2 = v(xcol.tx2)
let rstb2 = v(xcol.rst_b2)
let int3 = v(xcol.xq3.x1_int)
let tx3 = v(xcol.tx3)
let rstb3 = v(xcol.rst_b3)
let int4 = v(xcol.xq0.x2_int)
let tx4 = v(xcol.tx4)
let rstb4 = v(xcol.rst_b4)
let int5 = v(xcol.xq1.x2_int)
let tx5 = v(xcol.tx5)
let rstb5 = v(xcol.rst_b5)
let int6 = v(xcol.xq2.x2_int)
let tx6 = v(xcol.tx6)
let rstb6 = v(xcol.rst_b6)
let int7 = v(xcol.xq3.x2_int)
let tx7 = v(xcol.tx7)
let rstb7 = v(xcol.rst_b7)
let int8 = v(xcol.xq0.x3_int)
let tx8 = v(xcol.tx8)
let rstb8 = v(xcol.rst_b8)
let int9 = v(xcol.xq1.x3_int)
let tx9 = v(xcol.tx9)
let rstb9 = v(xcol.rst_b9)
let int10 = v(xcol.xq2.x3_int)
let tx10 = v(xcol.tx10)
let rstb10 = v(xcol.rst_b10)
let int11 = v(xcol.xq3.x3_int)
let tx11 = v(xcol.tx11)
let rstb11 = v(xcol.rst_b11)
let int12 = v(xcol.xq0.x4_int)
let tx12 = v(xcol.tx12)
let rstb12 = v(xcol.rst_b12)
let int13 = v(xcol.xq1.x4_int)
let tx13 = v(xcol.tx13)
let rstb13 = v(xcol.rst_b13)
let int14 = v(xcol.xq2.x4_int)
let tx14 = v(xcol.tx14)
let rstb14 = v(xcol.rst_b14)
let int15 = v(xcol.xq3.x4_int)
let tx15 = v(xcol.tx15)
let rstb15 = v(xcol.rst_b15)
* currents drawn from the supply and pins, positive when drawn
let i_vdd = -i(vvdd)
let i_vref = -i(vvref)
let i_vrst = -i(vvrst)
let i_vcol = -i(vvcol)
let i_ibias = i(vibias)
let i_itest = i(vitest)
set wr_singlescale
set wr_vecnames
wrdata column.dat clk bus vcol vrst vdd int0 int1 int2 int3 int4 int5 int6 int7 int8 int9 int10 int11 int12 int13 int14 int15 tx0 tx1 tx2 tx3 tx4 tx5 tx6 tx7 tx8 tx9 tx10 tx11 tx12 tx13 tx14 tx15 rstb0 rstb1 rstb2 rstb3 rstb4 rstb5 rstb6 rstb7 rstb8 rstb9 rstb10 rstb11 rstb12 rstb13 rstb14 rstb15 i_vdd i_vref i_vrst i_vcol i_ibias i_itest
echo "iph $&iph0 $&iph1 $&iph2 $&iph3 $&iph4 $&iph5 $&iph6 $&iph7 $&iph8 $&iph9 $&iph10 $&iph11 $&iph12 $&iph13 $&iph14 $&iph15" > currents.dat
rusage time
.endc
.end
