v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -140 -140 140 -140 {}
L 4 -140 150 140 150 {}
L 4 -140 -140 -140 150 {}
L 4 140 -140 140 150 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
L 4 0 -160 0 -140 {}
T {VDD} 5 -135 0 0 0.2 0.2 {}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
L 4 0 150 0 160 {}
T {VSS} 5 125 0 0 0.2 0.2 {}
B 5 157.5 -42.5 162.5 -37.5 {name=DET dir=inout}
L 4 140 -40 160 -40 {}
T {DET} 135 -46 0 1 0.2 0.2 {}
B 5 157.5 37.5 162.5 42.5 {name=COL dir=inout}
L 4 140 40 160 40 {}
T {COL} 135 34 0 1 0.2 0.2 {}
B 5 -162.5 -102.5 -157.5 -97.5 {name=VRST dir=in}
L 4 -160 -100 -140 -100 {}
T {VRST} -135 -106 0 0 0.2 0.2 {}
B 5 -162.5 -62.5 -157.5 -57.5 {name=TGATE dir=in}
L 4 -160 -60 -140 -60 {}
T {TGATE} -135 -66 0 0 0.2 0.2 {}
B 5 -162.5 -22.5 -157.5 -17.5 {name=RST_B dir=in}
L 4 -160 -20 -140 -20 {}
T {RST_B} -135 -26 0 0 0.2 0.2 {}
B 5 -162.5 17.5 -157.5 22.5 {name=TX dir=in}
L 4 -160 20 -140 20 {}
T {TX} -135 14 0 0 0.2 0.2 {}
B 5 -162.5 57.5 -157.5 62.5 {name=TX_B dir=in}
L 4 -160 60 -140 60 {}
T {TX_B} -135 54 0 0 0.2 0.2 {}
B 5 -162.5 97.5 -157.5 102.5 {name=TAIL dir=inout}
L 4 -160 100 -140 100 {}
T {TAIL} -135 94 0 0 0.2 0.2 {}
B 5 -162.5 137.5 -157.5 142.5 {name=NREF dir=in}
L 4 -160 140 -140 140 {}
T {NREF} -135 134 0 0 0.2 0.2 {}
B 5 157.5 97.5 162.5 102.5 {name=VCL dir=in}
L 4 140 100 160 100 {}
T {VCL} 135 94 0 1 0.2 0.2 {}
T {@symname} -50 -40 0 0 0.3 0.3 {}
T {@name} -50 -10 0 0 0.2 0.2 {}
