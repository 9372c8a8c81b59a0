# SET-UP
set cell comparator
file delete -force $cell.mag $cell.gds
load $cell -silent
box values 0 0 0 0

# DRAWING HELPERS
source [file join [file dirname [info script]] helpers.tcl]

# DEVICES
# A device is placed by its centre, NMOS standing on the VSS rail and PMOS
# hanging from the VDD rail, each with its own ring tied to that rail. The
# gate contact faces the channel ("in") or the outer reset tracks ("out").
# Offsets are those of the generated cells.
proc device {name model w l x y gate} {
    global dev
    set type [string index $model 0]
    set params [list w $w l $l nf 1 m 1 guard 1 full_metal 1]
    set up [expr {($type eq "n") == ($gate eq "in")}]
    if {$up} {
        lappend params topc 1 botc 0
    } else {
        lappend params topc 0 botc 1
    }
    if {$type eq "n"} {
        lappend params viagb 100 viagt 0
        set shift 0.155
        set reach [expr {$w / 2.0 + 0.12}]
    } else {
        lappend params viagt 100 viagb 0
        set shift 0.18
        set reach [expr {$w / 2.0 + 0.14}]
    }
    box values 0 0 0 0
    set unit [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$params]
    getcell $unit child 0 0 parent [um $x] [um $y]

    set sign [expr {$up ? 1 : -1}]
    set bottom [expr {$y - $sign * $shift - $w / 2.0}]
    set dev($name,x) $x
    set dev($name,sign) $sign
    set dev($name,strip) [expr {$l / 2.0 + 0.145}]
    set dev($name,pad) [expr {$l / 2.0 + 1.015}]
    set dev($name,bottom) $bottom
    set dev($name,top) [expr {$bottom + $w}]
    set dev($name,gatepad) [expr {$y + $sign * $reach}]
    set dev($name,gate) [expr {$y + $sign * ($reach + 0.045)}]
    if {$type eq "n"} {
        set dev($name,band) [expr {$bottom + 0.21}]
    } else {
        set dev($name,band) [expr {$bottom + $w - 0.21}]
    }
}

# Pack a row from left to right: name, model, w, l, gap to the previous
# ring and gate side.
proc row {entries edge y0 type} {
    foreach {name model w l gap gate} $entries {
        set half [expr {$l / 2.0 + 0.715}]
        set x [expr {$edge + $gap + $half}]
        if {$type eq "n"} {
            set y [expr {$y0 + $w / 2.0 + 0.63}]
        } else {
            set y [expr {$y0 - $w / 2.0 - 0.655}]
        }
        device $name $model $w $l $x $y $gate
        set edge [expr {$x + $half}]
    }
}

# TERMINALS
# Source or drain strip brought out beside the ring; returns the pad centre.
proc tap {name side} {
    global dev
    set s [expr {$side eq "left" ? -1 : 1}]
    set x $dev($name,x)
    set px [expr {$x + $s * $dev($name,pad)}]
    set y $dev($name,band)
    rect metal1 [expr {$x + $s * $dev($name,strip)}] [expr {$y - 0.14}] \
        [expr {$px + $s * 0.16}] [expr {$y + 0.14}]
    return [list $px $y]
}

# Facing strips of one net joined across the gap; returns the gap centre.
proc bridge {left right} {
    lassign [tap $left right] x1 y1
    lassign [tap $right left] x2 y2
    rect metal1 [expr {$x1 - 0.16}] [expr {min($y1, $y2) - 0.16}] \
        [expr {$x2 + 0.16}] [expr {max($y1, $y2) + 0.16}]
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Both strips of a dummy joined past the end of the gate, on the side away
# from the gate contact; returns the strap centre.
proc strap {name} {
    global dev
    set x $dev($name,x)
    set reach [expr {$dev($name,strip) + 0.115}]
    if {$dev($name,sign) > 0} {
        set y [expr {$dev($name,bottom) + 0.025}]
    } else {
        set y [expr {$dev($name,top) - 0.025}]
    }
    rect metal1 [expr {$x - $reach}] [expr {$y - 0.175}] [expr {$x + $reach}] [expr {$y + 0.175}]
    return [list $x $y]
}

proc gate {name} {
    global dev
    return [list $dev($name,x) $dev($name,gate)]
}

proc supply {pad rail} {
    lassign $pad x y
    vwire metal1 $x $y $rail 0.32
}

# CHANNEL ROUTING
# NMOS terminals rise to the channel tracks in metal2 and PMOS terminals drop
# to them in metal4 (rise and drop in helpers.tcl), so the two rows never share
# a column.

# Reset gates face out and reach their tracks beyond the rails in metal2, or
# in metal4 where they must pass over the X bus.
proc reset {net name {layer metal2}} {
    global dev outer span
    set x $dev($name,x)
    set y $dev($name,gate)
    set side [expr {$dev($name,sign) < 0 ? "bottom" : "top"}]
    if {$layer eq "metal4"} {
        stack $x $y
        vwire metal4 $x $y $outer($net,$side) 0.4
        via3 $x $outer($net,$side)
    } else {
        via1 $x $y
        vwire metal2 $x $y $outer($net,$side) 0.32
        via2 $x $outer($net,$side)
    }
    lappend span($net,$side) $x
}

proc tracks {} {
    global track outer span
    foreach key [array names span] {
        if {[info exists track($key)]} {
            set y $track($key)
        } else {
            set y $outer($key)
        }
        set xs [lsort -real $span($key)]
        hwire metal3 $y [expr {[lindex $xs 0] - 0.25}] [expr {[lindex $xs end] + 0.25}] 0.5
    }
}

proc terminal {name layer x y index} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name center $layer
    port make $index
}

# FLOOR PLAN
set top 10.6                 ;# upper edge of the PMOS rings
array set track {G2 4.3 A3 4.3 A1 5.9 A2 5.9 OUT 5.9}
set divider 5.1              ;# grounded track between the signal tracks
array set outer [list RST_B,bottom -2.1 RST,bottom -3.7 RST,top [expr {$top + 2.1}] \
    RST_B,top [expr {$top + 3.7}]]
set ibbar 3.75               ;# IB gate bar above the NMOS row
set pbbar 6.9                ;# PB gate bar below the PMOS row
set xbus -0.4                ;# X bus over the VSS rail

# NMOS ROW
row {
    xs1nx nfet_01v8_lvt 0.55 0.15 0   out
    xs1n  nfet_01v8_lvt 0.84 0.15 0.9 out
    xm1   nfet_01v8     1    0.5  0.9 out
    xs1na nfet_01v8_lvt 0.42 0.15 0.9 out
} 0.3 0 n
set capx [expr {$dev(xs1na,x) + 3.5}]  ;# the MIM cell sits in a gap of the row
row {
    xs2d  nfet_01v8_lvt 0.42 0.15 0   out
    xs2   nfet_01v8_lvt 0.84 0.15 0.9 out
    xm2   nfet_01v8_lvt 2    1    0.9 in
    xm3   nfet_01v8_lvt 1    1    0.9 in
    xgn1  nfet_01v8     0.42 0.15 1.1 in
    xgn2  nfet_01v8     0.42 0.15 0.9 out
    xnba  nfet_01v8     2    2    0.9 in
    xnbb  nfet_01v8     2    2    0.9 in
    xnm   nfet_01v8     2    2    0.9 in
} [expr {$capx + 1.91}] 0 n

# PMOS ROW
row {
    xs1px pfet_01v8_lvt 0.42 0.35 0   out
    xs1p  pfet_01v8_lvt 0.84 0.35 0.9 out
    xs1pa pfet_01v8_lvt 0.42 0.35 0.9 out
    xp1a  pfet_01v8     2    1    0.9 in
    xp1b  pfet_01v8     2    1    0.9 in
    xp1c  pfet_01v8     2    1    0.9 in
    xp2   pfet_01v8     2    1    0.9 in
    xp3   pfet_01v8     2    1    1.1 in
    xgp1  pfet_01v8     0.84 0.15 1.1 out
    xgp2  pfet_01v8     0.84 0.15 0.9 in
    xpd   pfet_01v8     2    1    1.1 in
} 0.3 $top p

# COUPLING CAPACITOR
set capy 1.5
box values 0 0 0 0
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w 2 l 2 nx 1 ny 1 dummy 0 square 0 bconnect 1 tconnect 1 ccov 100]
getcell $unit child 0 0 parent [um $capx] [um $capy]
# The cell has its top plate left of the origin and the bottom plate contact
# on the right.
foreach {net x} [list A1 [expr {$capx - 0.73}] G2 [expr {$capx + 1.67}]] {
    vwire metal4 $x $capy $track($net) 0.4
    via3 $x $track($net)
    lappend span($net) $x
}

# RAILS AND WELL
set left -0.5
set edge [expr {$dev(xnm,x) + $dev(xnm,pad)}]
set right [expr {$edge + 2.55}]
rect metal1 $left -0.8 $right 0.115
rect metal1 $left [expr {$top - 0.115}] $right [expr {$top + 0.8}]
rect nwell [expr {$dev(xs1px,x) - 1.155}] [expr {$top - 3.575}] \
    [expr {$dev(xpd,x) + 1.48}] [expr {$top + 0.265}]

supply [tap xm1 right] 0
supply [bridge xm2 xm3] 0
supply [tap xgn1 left] 0
supply [bridge xgn2 xnba] 0
supply [bridge xnbb xnm] 0
supply [bridge xp1a xp1b] $top
supply [bridge xp1c xp2] $top
supply [tap xp3 left] $top
supply [tap xgp1 left] $top
supply [tap xpd left] $top

# NET X
# X leaves the cluster on its outer side only. A bus over the VSS rail reaches
# the gate of xm1, and the crossing to the PMOS row runs along the left edge,
# clear of every track and reset contact.
strap xs1nx
strap xs1px
bridge xs1nx xs1n
bridge xs1px xs1p
set lower [tap xs1nx left]
set upper [tap xs1px left]
set xedge [lindex $lower 0]
via1 {*}$lower
via1 {*}$upper
vwire metal2 $xedge $xbus [lindex $upper 1] 0.32
via1 {*}[gate xm1]
vwire metal2 $dev(xm1,x) $xbus $dev(xm1,gate) 0.32
hwire metal2 $xbus [expr {$xedge - 0.16}] [expr {$dev(xm1,x) + 0.16}] 0.32

# NET A1
rise A1 [bridge xs1n xm1]
rise A1 [strap xs1na]
bridge xs1p xs1pa
strap xs1pa
drop A1 [bridge xs1pa xp1a]
drop A1 [bridge xp1b xp1c]

# NET G2
strap xs2d
rise G2 [bridge xs2d xs2]
rise G2 [gate xm2]

# NET A2
rise A2 [bridge xs2 xm2]
rise A2 [gate xm3]
drop A2 [tap xp2 right]

# NET A3
rise A3 [tap xm3 right]
rise A3 [gate xgn1]
drop A3 [tap xp3 right]
drop A3 [gate xgp2]

# NETS OUT AND NP
rise OUT [bridge xgn1 xgn2]
drop OUT [tap xgp2 right]
bridge xgp1 xgp2

# BIAS NETS
foreach name {xnba xnbb xnm} {
    vwire metal1 $dev($name,x) $dev($name,gatepad) $ibbar 0.32
}
lassign [bridge xnba xnbb] x y
vwire metal1 $x $y $ibbar 0.32
hwire metal1 $ibbar $dev(xnba,x) $dev(xnm,x) 0.32

foreach name {xp1a xp1b xp1c xp2 xp3 xpd} {
    vwire metal1 $dev($name,x) $dev($name,gatepad) $pbbar 0.32
}
lassign [tap xpd right] x y
vwire metal1 $x $y $pbbar 0.32
lassign [tap xnm right] x y
via1 $x $y
vwire metal2 $x $y $pbbar 0.32
via1 $x $pbbar
hwire metal1 $pbbar $dev(xp1a,x) $x 0.32

# RESET NETS
# RST and RST_B run outside the rails between grounded tracks and join their
# other halves at the right edge. Any coupling from them to X, A1, G2 or PB
# moves the trip current, by about 300 nA/fF at X and 100 nA/fF at A1 and G2.
reset RST xs1n metal4
reset RST_B xs1nx metal4
foreach name {xs2 xgn2 xs1px xs1pa xgp1} {
    reset RST $name
}
foreach name {xs1na xs2d xs1p} {
    reset RST_B $name
}
set column(RST) [expr {$edge + 1.35}]
set column(VSS) [expr {$edge + 2.15}]
set column(RST_B) [expr {$edge + 2.95}]
foreach net {RST RST_B} {
    foreach side {bottom top} {
        lappend span($net,$side) $column($net)
        via3 $column($net) $outer($net,$side)
    }
    vwire metal4 $column($net) $outer($net,bottom) $outer($net,top) 0.4
}
tracks

# SHIELDS
foreach y [list -1.3 -2.9 [expr {$top + 1.3}] [expr {$top + 2.9}]] {
    hwire metal3 $y -0.5 $column(VSS) 0.5
    via3 $column(VSS) $y
}
vwire metal4 $column(VSS) -2.9 [expr {$top + 2.9}] 0.4
hwire metal3 $divider [expr {[lindex [lsort -real $span(G2)] 0] - 0.5}] $column(VSS) 0.5
via3 $column(VSS) $divider
stack $column(VSS) $xbus

# PORTS
terminal VDD metal1 0.5 [expr {$top + 0.4}] 1
terminal VSS metal1 0.5 -0.7 2
terminal IB metal1 $dev(xnbb,x) $ibbar 3
terminal X metal2 $xedge [expr {$top / 2.0}] 4
terminal RST metal3 [expr {$dev(xs2,x) + 0.6}] $outer(RST,bottom) 5
terminal RST_B metal3 [expr {$dev(xs2,x) + 0.6}] $outer(RST_B,bottom) 6
terminal OUT metal3 [expr {$dev(xgn2,x) + 0.3}] $track(OUT) 7

# CHECK AND WRITE
select top cell
drc style drc(full)
drc check
drc catchup
drc count total
gds write $cell
quit -noprompt
