set out build/layout
file mkdir $out
drc off
snap internal
cellname create quad
load quad

# Coordinates are um in the frame of pixel 1, the top left quarter. mx and my mirror that frame
# into the other quarters, so pixel 2 is its x image, pixel 3 its y image and pixel 4 both.
set mx 0
set my 0
proc X {x} {expr {$::mx ? 60.0 - $x : $x}}
proc Y {y} {expr {$::my ? 60.0 - $y : $y}}
proc ongrid {v} {expr {round($v * 200.0) / 200.0}}

proc rect {layer x1 y1 x2 y2} {
    set x1 [X $x1]; set x2 [X $x2]; set y1 [Y $y1]; set y2 [Y $y2]
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    paint $layer
}
proc hline {layer y x1 x2 {w 0.3}} {rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]}
proc vline {layer x y1 y2 {w 0.3}} {rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2}

# vias centred on a point: cut and half size, then each metal's half width and half height
set vias {
    1 {via1 0.13 m1 0.18 0.13 m2 0.13 0.18}
    2 {via2 0.14 m2 0.14 0.19 m3 0.19 0.165}
    3 {via3 0.16 m3 0.21 0.16 m4 0.165 0.165}
    4 {via4 0.59 m4 0.59 0.59 m5 0.71 0.71}
}
proc via {n x y} {
    lassign [dict get $::vias $n] cut c lower lx ly upper ux uy
    rect $cut [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
    rect $lower [expr {$x - $lx}] [expr {$y - $ly}] [expr {$x + $lx}] [expr {$y + $ly}]
    rect $upper [expr {$x - $ux}] [expr {$y - $uy}] [expr {$x + $ux}] [expr {$y + $uy}]
}

# a stack through metal 3 gets a pad there, since two via pads alone are under its minimum area
proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} {via $n $x $y}
    if {$from <= 2 && $to >= 4} {rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]}
}

# tap strip with its contacts up to metal 1
proc tap {type x1 y1 x2 y2} {
    if {$x2 - $x1 > $y2 - $y1} {lassign {1 0} ax ay} else {lassign {0 1} ax ay}
    rect [dict get {ptap psc ntap nsc} $type] $x1 $y1 $x2 $y2
    foreach {layer a c} [list [dict get {ptap psd ntap nsd} $type] 0.12 0 li 0.08 0 m1 0.06 0.03] {
        set dx [expr {$ax ? $a : $c}]
        set dy [expr {$ay ? $a : $c}]
        rect $layer [expr {$x1 - $dx}] [expr {$y1 - $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
    }
    rect mcon $x1 $y1 $x2 $y2
}

proc pin {net layer x y} {
    box values [ongrid [X $x]]um [ongrid [Y $y]]um [ongrid [X $x]]um [ongrid [Y $y]]um
    label $net FreeSans 0.3 0 0 0 c $layer
}

# orientations as {a b d e}: x' = a x + b y, y' = d x + e y
set orients {0 {1 0 0 1} 90 {0 1 -1 0} 180 {-1 0 0 -1} 270 {0 -1 1 0} h {-1 0 0 1} v {1 0 0 -1} 90h {0 -1 -1 0} 90v {0 1 1 0}}

# A kit device from the kit's own generator, centred on x y. The centres of its drain, source and
# two gate contacts go into ::terminal(NAME.d), (NAME.s), (NAME.gt) and (NAME.gb), and gates says
# which gate contacts are drawn (t, b or tb).
proc device {name type w l nf x y orient {gates tb}} {
    set key $type/$w/$l/$nf/$gates
    if {![info exists ::made($key)]} {
        if {[string match cap* $type]} {
            set ::made($key) [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l]
        } else {
            set ::made($key) [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf $nf guard 0 \
                topc [string match *t* $gates] botc [string match *b* $gates]]
        }
        load quad
    }
    lassign [dict get $::orients $orient] a b d e
    set turned [lindex [dict filter $::orients value [list [expr {$::mx ? -$a : $a}] [expr {$::mx ? -$b : $b}] \
        [expr {$::my ? -$d : $d}] [expr {$::my ? -$e : $e}]]] 0]
    box values 0 0 0 0
    getcell $::made($key) $turned child 0 0 parent [ongrid [X $x]]um [ongrid [Y $y]]um
    identify $name
    set ::size($name) [list $w $l $nf]
    set sd [expr {$l / 2.0 + 0.145}]
    set gy [expr {$w / 2.0 + ([string match p* $type] ? 0.32 : 0.275)}]
    # with one gate contact the generator centres the whole cell, so the channel is off the origin
    set off [expr {$gates in {t b} ? ($gy - $w / 2.0 + 0.035) / 2 : 0.0}]
    if {$gates eq "t"} {set off [expr {-$off}]}
    foreach {t u0 v0} [list d [expr {-$sd}] $off s $sd $off gt 0 [expr {$off + $gy}] gb 0 [expr {$off - $gy}]] {
        set ::terminal($name.$t) [list [ongrid [expr {$x + $a * $u0 + $b * $v0}]] [ongrid [expr {$y + $d * $u0 + $e * $v0}]]]
    }
}
proc term {name {axis xy}} {
    lassign $::terminal($name) x y
    return [dict get [list xy [list $x $y] x $x y $y] $axis]
}

# shared lines on metal 4 from the bottom edge to the top edge, and their straps to the pixels
set lines {COL {22.2 0.4} VRST {23.0 0.4} TGATE {23.8 0.4} VCL {24.6 0.4} VDD {25.8 1.0} VSS {27.4 1.6} VREF {31.32 0.4} PBQ {32.6 0.4}}

# heights of the band of drops from the shared lines to the pixels; VDD lies next to the row lines so
# that COL does not, since a reset row beside COL put its edges on the transfers of reads 0 and 1
set drops {VDD 55.2 VRST 54.55 COL 53.9 INT 53.25 TGATE 52.6 VSS 51.95 VCL 51.3}
set vdd_drop [dict get $drops VDD]

# Common-centroid amplifier. The input PMOS, two W=2 units a branch, sit in seven columns in rows A
# and B, which share their sources (TAIL) on y = 30, and row B is the point image of row A. The
# cascodes and loads, four W=0.5 units a branch with each cascode over its load, sit in fourteen
# columns that are mirror images about x = 30, in row C above and its copy D below. Every branch
# thus has its centroid on the reference branch R. N is the NREF diode (Mcasref over Mdiode) and
# T a dummy.
set porder {T 1 3 R 4 2 T}
set norder {T N 1 3 4 2 R R 2 4 3 1 N T}
proc pcol {k} {expr {30.0 + ($k - 3) * 3.2}}
proc ncol {j} {expr {30.0 + ($j - 6.5) * 1.6}}

# unit rows of the top half: name, type, W, L, fingers, y, orientation
set amprows {
    Min   pfet_01v8_hvt 2   4   1 32.145 90
    Mcas  nfet_01v8_lvt 0.5 0.5 1 37.495 270
    Mload nfet_01v8     0.5 8   1 42.685 270
}

# Gate tracks (metal 2) over the input rows and drain tracks (metal 1) in the channels, by half.
# The load nodes have metal 2 tracks over the load rows, with the innermost branch lowest, so that
# no branch's stub crosses another's track.
set gateslot {top {1 0 3 1 4 0 2 1 R 2} bottom {2 0 4 1 3 2 1 3 R 4}}
proc gatey {n} {expr {30.75 + 0.65 * $n}}
set draintrack {R 34.7 1 35.2 3 35.7 4 36.2 2 36.7}
set loadtrack {R 39.3 2 39.9 4 40.5 3 41.1 1 41.7 N 42.3}

# where each branch's gate and drain leave the array: to the left for pixels 1 and 3
set exitx {DET1 17.5 DET3 16.8 AMP1 16.1 AMP3 15.4}
foreach {net x} $exitx {dict set exitx [string map {1 2 3 4} $net] [expr {60.0 - $x}]}

proc amphalf {half} {
    set ::mx 0
    set ::my [expr {$half eq "bottom"}]
    set porder [expr {$::my ? [lreverse $::porder] : $::porder}]

    # input PMOS: dummies tied to TAIL, drains up to their tracks, gates to theirs
    for {set k 0} {$k < 7} {incr k} {
        set x [pcol $k]
        set b [lindex $porder $k]
        lassign [lrange $::amprows 0 6] name type w l nf y orient
        device $name$half$k $type $w $l $nf $x $y $orient
        set pd [term $name$half$k.d y]
        set gx [term $name$half$k.gt x]
        via 1 $x 30
        if {$b eq "T"} {
            rect m1 [expr {$x + 0.8}] [expr {$pd - 0.115}] [expr {$x + 1.435}] [expr {$pd - 0.35}]
            via 1 [expr {$x + 1.32}] 30.25
            continue
        }
        set ty [dict get $::draintrack $b]
        via 1 $x $pd
        vline m2 $x $pd $ty 0.26
        via 1 $x $ty
        set gs [dict get $::gateslot $half $b]
        via 1 $gx [gatey $gs]
        if {$b eq "R"} {
            stack $gx [gatey $gs] 2 4
            continue
        }
        set ex [dict get $::exitx DET$b]
        hline m2 [gatey $gs] $gx $ex
        via 1 $ex [gatey $gs]
        lappend ::reach(DET$b) [Y [gatey $gs]]
    }

    # cascodes and loads
    for {set j 0} {$j < 14} {incr j} {
        set x [ncol $j]
        set b [lindex $::norder $j]
        foreach {name type w l nf y orient} [lrange $::amprows 7 end] {
            device $name$half$j $type $w $l $nf $x $y $orient
        }
        set c Mcas$half$j
        set n Mload$half$j
        set cd [term $c.d y]
        set ns [term $n.s y]
        set link [expr {([term $c.s y] + [term $n.d y]) / 2}]

        # cascode source to load drain, cascode gates to load gates, bridges to the next column
        rect m1 [expr {$x - 0.2}] [expr {[term $c.s y] - 0.1}] [expr {$x + 0.2}] [expr {[term $n.d y] + 0.1}]
        foreach side {-1 1} {
            vline m1 [expr {$x + $side * 0.525}] [expr {[term $c.gt y] - 0.2}] [expr {[term $n.gt y] - 3.9}] 0.23
        }
        if {$j < 13 && $b ne "T" && [lindex $::norder [expr {$j + 1}]] ne "T"} {
            foreach y [list [term $c.gt y] [term $n.gt y]] {hline m1 $y [expr {$x + 0.41}] [expr {$x + 1.19}]}
        }
        if {$b eq "T"} {
            foreach side {-1 1} {vline m1 [expr {$x + $side * 0.525}] [expr {$ns - 0.3}] [expr {$ns + 0.1}] 0.23}
            rect m1 [expr {$x - 0.25}] [expr {[term $c.s y] - 0.115}] [expr {$x + 0.64}] [expr {[term $n.d y] + 0.115}]
        }
        if {$b in {T N}} {
            rect m1 [expr {$x + 0.1}] [expr {$cd - 0.115}] [expr {$x + 0.64}] [expr {$cd + 0.3}]
        }
        if {$b eq "T"} continue

        # the load node up to its track, the cascode drain down to its channel track
        set ly [dict get $::loadtrack $b]
        via 1 $x $link
        vline m2 $x $link $ly 0.26
        via 1 $x $ly
        if {$j < 7} {
            via 2 $x $ly
            if {$::my} {vline m3 $x $ly [expr {60 - $ly}]}
        }
        if {$b eq "N"} continue
        set ty [dict get $::draintrack $b]
        via 1 $x $cd
        vline m2 $x $cd $ty 0.26
        via 1 $x $ty
    }
    dict for {b ly} $::loadtrack {
        set js [lsearch -all $::norder $b]
        hline m2 $ly [ncol [lindex $js 0]] [ncol [lindex $js end]]
    }

    # drain tracks, with the pixels' branches leaving at the sides on metal 2
    dict for {b ty} $::draintrack {
        set xs {}
        foreach j [lsearch -all $::norder $b] {lappend xs [ncol $j]}
        foreach k [lsearch -all $porder $b] {lappend xs [pcol $k]}
        if {$b eq "R"} {
            hline m1 $ty [expr {$::my ? [tcl::mathfunc::min {*}$xs] : 19.0}] [tcl::mathfunc::max {*}$xs] 0.23
            stack 30 $ty 2 3
            if {!$::my} {via 1 19.0 $ty}
            continue
        }
        set ex [dict get $::exitx AMP$b]
        set edge [expr {$ex < 30 ? 19.0 : 41.0}]
        hline m1 $ty $edge [expr {$ex < 30 ? [tcl::mathfunc::max {*}$xs] : [tcl::mathfunc::min {*}$xs]}] 0.23
        via 1 $edge $ty
        hline m2 $ty $edge $ex
        via 1 $ex $ty
        lappend ::reach(AMP$b) [Y $ty]
    }

    # TAIL: sources, n-taps at the row ends, well
    hline m2 30 18.185 41.815
    foreach x {18.185 41.815} {
        tap ntap [expr {$x - 0.085}] 27.5 [expr {$x + 0.085}] 32.5
        via 1 $x 30
    }
    rect nwell 17.9 30 42.1 34.65

    # loads' source strap with its substrate taps, down to VSS
    set ns [term Mload${half}0.s y]
    rect m1 18.9 [expr {$ns - 0.01}] 41.1 [expr {$ns + 0.75}]
    tap ptap 19 [expr {$ns + 0.7}] 41 [expr {$ns + 0.87}]
    stack 26.9 [expr {$ns + 0.37}] 1 4

    # NREF joins the two halves' gate meshes
    stack 34.525 44.0 1 3
}
amphalf top
amphalf bottom
set my 0
vline m3 30 [expr {60 - [dict get $draintrack R]}] [dict get $draintrack R] 0.4
vline m3 34.525 16.0 44.0 0.4

# bias devices, the last column being 1 for those drawn in the bottom half's frame
set bias {
    Mbias  pfet_01v8    2 20 1 30.0 50.1  0 b 0
    Mtail  pfet_01v8    3 4  4 30.0 50.6  0 b 1
    Mshunt nfet_01v8    1 4  1 8.0  25.3  0 t 0
    Cmx    cap_mim_m3_1 5 5  1 5.5  30.0  h - 0
}
foreach {name type w l nf x y orient gates half} $bias {
    set my $half
    device $name $type $w $l $nf $x $y $orient $gates
}
foreach {half top} {0 52.0 1 53.65} {
    set my $half
    rect nwell 19.5 48.6 40.5 $top
    tap ntap 22.0 [expr {$top - 0.37}] 38.0 [expr {$top - 0.2}]
    stack 32.6 [term [expr {$half ? "Mtail" : "Mbias"}].gb y] 1 4
}

# Mtail: fingers' gates joined to PBQ, drains to TAIL, sources and the tap to VDD
set my 1
lassign $size(Mtail) w l nf
set pitch [expr {$l + 0.29}]
set ends [list [expr {30.0 - $nf * $pitch / 2}] [expr {30.0 + $nf * $pitch / 2}]]
hline m1 [term Mtail.gb y] [expr {[lindex $ends 0] + 0.165}] [expr {[lindex $ends 1] - 0.165}] 0.23
set tail [expr {[term Mtail.d y] - $w / 2.0 + 0.3}]
for {set i 0} {$i <= $nf} {incr i} {
    set x [expr {[lindex $ends 0] + $i * $pitch}]
    if {$i % 2} {
        vline m1 $x [term Mtail.d y] $vdd_drop 0.23
        stack $x $vdd_drop 1 3
    } else {
        via 1 $x $tail
    }
}
hline m2 $tail {*}$ends 0.26
via 2 33.75 $tail
set my 0
vline m3 33.75 [expr {60 - $tail}] 30 0.4
via 2 33.75 30

# Mbias: NREF from its drain to the N column's gates, VDD from its source to pixel 2's trunk
lassign [term Mbias.d] x y
via 1 $x $y
hline m2 $y $x 20.675 0.26
vline m2 20.675 45.0 $y 0.26
via 1 20.675 45.0
lassign [term Mbias.s] x y
vline m1 $x $y $vdd_drop 0.3
via 1 $x $vdd_drop
hline m1 51.735 37.9 $x 0.23

# Cmx and Mshunt: TAIL along its strap, X from the top drain channel
hline m2 30 10.0 18.185
stack 11.0 30 2 4
hline m4 30 8.4 11.0 0.4
hline m2 34.7 2.9 19.0
vline m2 2.9 32.3 34.7 0.26
via 2 2.9 32.3
lassign [term Mshunt.gt] x y
vline m1 9.5 $y 34.7 0.3
rect m1 $x [expr {$y - 0.115}] 9.6 [expr {$y + 0.115}]
via 1 9.5 34.7
lassign [term Mshunt.s] x y
via 1 $x $y
vline m2 $x $y 30 0.26
lassign [term Mshunt.d] x y
vline m1 $x 21.9 $y 0.23

# shared lines and their straps to the pixels
dict for {net place} $lines {
    lassign $place x w
    vline m4 $x 0 60 $w
    pin $net m4 $x 0.5
}
foreach half {0 1} {
    set my $half
    foreach {net y} $drops {
        if {$net eq "INT"} continue
        hline m3 $y 20.9 39.1 0.3
        via 3 [lindex [dict get $lines $net] 0] $y
        foreach x {20.9 39.1} {via 2 $x $y}
    }
}
set my 0

# each pixel's row lines on metal 3 across the tile, at y in the frame of pixel 1 for the top pair
# and of pixel 3 for the bottom pair, and the lines that each pixel's gates take
set rowlines {
    RST_B1 56.05 TX1 56.75 TX_B1 57.45 RST_B2 58.15 TX2 58.85 TX_B2 59.55
    RST_B3 56.05 TX3 56.75 TX_B3 57.45 RST_B4 58.15 TX4 58.85 TX_B4 59.55
}
dict for {net y} $rowlines {
    set my [string match {*[34]} $net]
    hline m3 $y 0 60 0.4
    pin $net m3 0.5 $y
}
set my 0
set taps {
    1 {RST_B RST_B1 TX TX1 TX_B TX_B1}
    2 {RST_B RST_B2 TX TX2 TX_B TX_B2}
    3 {RST_B RST_B3 TX TX3 TX_B TX_B3}
    4 {RST_B RST_B4 TX TX4 TX_B TX_B4}
}

# pixel: name, type, W, L, fingers, x, y, orientation, gate contacts
set pixel {
    Mint  nfet_01v8     1    4    1 13.0  40.745 90 tb
    Mcl   nfet_01v8     2    4    1 13.0  45.6   90 tb
    Mcomp nfet_01v8_lvt 6.5  6.5  1 5.0   42.0   0  t
    Mtest nfet_01v8     2    4    1 3.75  49.3   0  t
    Mrst  pfet_01v8     0.5  0.5  1 9.0   57.3   90 t
    Mtxp  pfet_01v8_lvt 2.8  1    1 11.5  57.3   90 t
    Mtxn  nfet_01v8_lvt 1    0.35 1 17.0  57.3   90 t
    Cint  cap_mim_m3_1  17.2 17.2 1 9.98  45.7   h  -
}
set entry {1 {DET 17.5 AMP 16.1} 2 {DET 17.5 AMP 16.1} 3 {DET 16.8 AMP 15.4} 4 {DET 16.8 AMP 15.4}}

proc pixel {n} {
    set ::mx [expr {$n % 2 == 0}]
    set ::my [expr {$n > 2}]
    set p x${n}_
    foreach {name type w l nf x y orient gates} $::pixel {
        device $p$name $type $w $l $nf $x $y $orient $gates
    }
    set det [dict get $::entry $n DET]
    set amp [dict get $::entry $n AMP]

    # trunks from the band drops
    foreach {net x} [list COL [term ${p}Mtxp.s x] VRST [term ${p}Mrst.s x] VDD 8.0 TGATE [term ${p}Mtest.gt x] VSS 1.6 VCL 14.275 INT 14.9] {
        hline m2 [dict get $::drops $net] 20.9 $x
    }

    # INT: top plate out to an island in the band, down to its trunk, riser to the switches
    rect m4 19.0 53.05 21.11 53.45
    rect m3 20.65 53.07 21.33 53.43
    foreach v {2 3} {via $v 20.9 53.25}
    via 1 14.9 53.25
    vline m1 14.9 43.3 58.0

    # injection column: Mint (AMP) with DET below, Mcl (VCL) above it with VDD on top
    lassign [term ${p}Mint.d] x y
    rect m1 [expr {$x - 0.5}] [expr {$y + 0.01}] [expr {$x + 0.5}] [expr {[term ${p}Mcl.s y] - 0.01}]
    lassign [term ${p}Mcl.s] x y
    via 1 [expr {$x + 0.3}] $y
    hline m2 $y [expr {$x + 0.3}] 14.9
    via 1 14.9 $y
    lassign [term ${p}Mint.gt] x y
    via 1 $x 40.0
    hline m2 40.0 $x $amp
    lassign [term ${p}Mint.gb] x y
    via 1 $x 42.3
    lassign [term ${p}Mcomp.gt] x y
    hline m2 42.3 [term ${p}Mint.gb x] $x
    vline m2 $x 42.3 $y 0.26
    via 1 $x $y
    lassign [term ${p}Mint.s] x y
    via 1 $x $y
    hline m2 $y $x $det
    lassign [term ${p}Mcl.d] x y
    vline m1 $x $y $::vdd_drop
    via 1 $x $::vdd_drop
    lassign [term ${p}Mcl.gt] x y
    vline m1 $x $y 51.3 0.23
    via 1 $x 51.3

    # Mcomp down to a p-tap, the tap to the capacitor's bottom plate (VSS)
    tap ptap 1.3 38.05 8.7 38.22
    foreach t {d s} {vline m1 [term ${p}Mcomp.$t x] 38.1 39.0 0.23}
    stack 1.4 38.135 1 3

    # Mtest: TGATE above, one side to the bottom plate (VSS), the other to DET
    lassign [term ${p}Mtest.gt] x y
    vline m1 $x $y 52.6
    via 1 $x 52.6
    lassign [term ${p}Mtest.d] x y
    vline m1 $x 46.85 $y 0.23
    stack $x 47.0 1 3
    lassign [term ${p}Mtest.s] x y
    vline m1 $x 46.2 $y 0.23
    via 1 $x 46.3
    hline m2 46.3 $x $det
    via 2 1.6 51.95

    # switches: drains up to an INT strap, sources down to COL or VRST, gates up to the row lines
    rect m1 8.6 57.93 17.5 58.23
    foreach {name net gate} {Mrst VRST RST_B Mtxp COL TX_B Mtxn COL TX} {
        lassign [term $p$name.d] x y
        set w [lindex $::size($p$name) 0]
        rect m1 [expr {$x - $w / 2.0}] $y [expr {$x + $w / 2.0}] 58.1
        lassign [term $p$name.s] x y
        set trunk [dict get $::drops $net]
        vline m1 $x $trunk [expr {$y + 0.1}]
        via 1 $x $trunk
        lassign [term $p$name.gt] x y
        set x [expr {$x + 0.15}]
        set line [dict get $::rowlines [dict get $::taps $n $gate]]
        via 1 $x $y
        vline m2 $x $y $line 0.26
        via 2 $x $line
    }
    rect nwell 7.6 56.2 13.3 60.0
    tap ntap 7.915 56.8 8.085 59.0
    vline m1 8.0 $::vdd_drop 56.8 0.23
    via 1 8.0 $::vdd_drop

    # substrate tap beside the switches
    tap ptap 18.9 53.0 19.07 58.0
    via 1 18.985 51.95
    vline m1 18.985 51.95 53.0 0.23
}
for {set n 1} {$n <= 4} {incr n} {pixel $n}

# joins of each branch's two halves beside the array, and the detector contacts
set my 0
foreach n {1 2 3 4} {
    set mx [expr {$n % 2 == 0}]
    set top [expr {$n <= 2}]
    foreach net {DET DET AMP} pixely {46.3 38.6 40.0} {
        set x [dict get $entry $n $net]
        via 1 $x [expr {$top ? $pixely : 60 - $pixely}]
        set ys [concat $reach($net$n) [expr {$top ? $pixely : 60 - $pixely}]]
        vline m1 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    }
    set x [dict get $entry $n DET]
    set y [expr {$top ? 33.7 : 26.3}]
    stack $x $y 1 5
    set y0 [expr {$top ? $y - 1.0 : $y - 9.0}]
    rect m5 [expr {$x + 1.0}] $y0 [expr {$x - 9.0}] [expr {$y0 + 10}]
    pin DET$n m5 [expr {$x - 4.0}] [expr {$y0 + 5}]
}
set mx 0

select top cell
drc style drc(full)
drc on
drc check
drc catchup
puts "DRC [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "DRC $why : [llength $boxes]"
    foreach b [lrange $boxes 0 5] {puts "   [lmap c $b {expr {$c * 0.005}}]"}
}
gds write $out/quad.gds
quit -noprompt
