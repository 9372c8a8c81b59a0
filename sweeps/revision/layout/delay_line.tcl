# SET-UP
set cell delay_line
file delete -force $cell.mag $cell.gds
load $cell -silent
box values 0 0 0 0

# DRAWING HELPERS
source [file join [file dirname [info script]] .. .. .. layout helpers.tcl]

# DEVICES
# Every switch and memory unit is one finger in its own ring. A device that
# stands on a rail has its gate contact on top and the ring's metal1 on the
# rail below; a hanging one is the same cell turned upside down, so its gate
# faces down. Offsets are those of the generated cells, in um from the device
# centre.
proc device {name model w l x y hang} {
    global dev units
    set key "$model $w $l"
    if {![info exists units($key)]} {
        box values 0 0 0 0
        set units($key) [magic::gencell_makecell sky130::sky130_fd_pr__$model \
            w $w l $l nf 1 m 1 guard 1 full_metal 1 topc 1 botc 0 viagb 100]
    }
    box values 0 0 0 0
    if {$hang} {
        getcell $units($key) v child 0 0 parent [um $x] [um $y]
    } else {
        getcell $units($key) child 0 0 parent [um $x] [um $y]
    }
    set dev($name,x) $x
    set dev($name,y) $y
    set dev($name,w) $w
    set dev($name,l) $l
    set dev($name,sign) [expr {$hang ? -1 : 1}]
    set dev($name,shift) 0.155
    set dev($name,padrise) 0.005
}

# Height of a device's centre above the rail it stands on (or below the one
# it hangs from).
proc lift {w} {
    return [expr {$w / 2.0 + 0.63}]
}

# TERMINALS
# Diffusion end in um from the centre, "near" the gate contact or "far" from it.
proc end {name which} {
    global dev
    set half [expr {$dev($name,w) / 2.0}]
    if {$which eq "near"} {
        set rel [expr {$half - $dev($name,shift)}]
    } else {
        set rel [expr {-$half - $dev($name,shift)}]
    }
    return [expr {$dev($name,y) + $dev($name,sign) * $rel}]
}

# Strip brought out across the ring, 0.21 um in from one end of the
# diffusion; returns the pad centre beside the ring.
proc tap {name side which} {
    global dev
    set s [expr {$side eq "left" ? -1 : 1}]
    set x $dev($name,x)
    set l $dev($name,l)
    set px [expr {$x + $s * ($l / 2.0 + 1.015)}]
    set inward [expr {$which eq "near" ? -1 : 1}]
    set y [expr {[end $name $which] + $inward * $dev($name,sign) * 0.21}]
    rect metal1 [expr {$x + $s * ($l / 2.0 + 0.145)}] [expr {$y - 0.14}] \
        [expr {$px + $s * 0.16}] [expr {$y + 0.14}]
    return [list $px $y]
}

# Facing strips of one net joined across the gap; returns the gap centre.
proc bridge {left right which} {
    lassign [tap $left right $which] x1 y1
    lassign [tap $right left $which] x2 y2
    rect metal1 [expr {$x1 - 0.16}] [expr {min($y1, $y2) - 0.16}] \
        [expr {$x2 + 0.16}] [expr {max($y1, $y2) + 0.16}]
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Both strips of a dummy joined past the far end of the gate.
proc strap {name} {
    global dev
    set x $dev($name,x)
    set reach [expr {$dev($name,l) / 2.0 + 0.26}]
    set y [expr {[end $name far] + $dev($name,sign) * 0.025}]
    rect metal1 [expr {$x - $reach}] [expr {$y - 0.175}] [expr {$x + $reach}] [expr {$y + 0.175}]
}

# Left strip run down to the ring's metal1, which sits on the rail.
proc ground {name} {
    global dev
    set x [expr {$dev($name,x) - $dev($name,l) / 2.0 - 0.145}]
    set y1 [expr {[end $name far] + $dev($name,sign) * 0.1}]
    set y2 [expr {$dev($name,y) - $dev($name,sign) * ($dev($name,w) / 2.0 + 0.6)}]
    vwire metal1 $x $y1 $y2 0.23
}

proc gate {name} {
    global dev
    set rel [expr {$dev($name,w) / 2.0 + $dev($name,padrise) + 0.16}]
    return [list $dev($name,x) [expr {$dev($name,y) + $dev($name,sign) * $rel}]]
}

# Gate contacts of two equal neighbours joined in metal1; returns the point
# between them at the height of a gate via.
proc gatebar {left right} {
    global dev
    set s $dev($left,sign)
    set inner [expr {$dev($left,y) + $s * ($dev($left,w) / 2.0 + $dev($left,padrise))}]
    set outer [expr {$inner + $s * 0.23}]
    rect metal1 [expr {$dev($left,x) - 0.145}] $inner [expr {$dev($right,x) + 0.145}] $outer
    return [list [expr {($dev($left,x) + $dev($right,x)) / 2.0}] [lindex [gate $left] 1]]
}

proc tracks {} {
    global track span
    foreach name [array names span] {
        set xs [lsort -real $span($name)]
        hwire metal3 $track($name) [expr {[lindex $xs 0] - 0.25}] [expr {[lindex $xs end] + 0.25}] 0.5
    }
}

proc terminal {name layer x y {index 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name center $layer
    if {$index > 0} {
        port make $index
    }
}

# Tap ring on a centre line, with contacts, li and metal1 all round. The
# contact strips stop short of the corners as in the generated rings.
proc ring {x1 y1 x2 y2} {
    foreach layer {psubdiff locali} {
        hwire $layer $y1 [expr {$x1 - 0.085}] [expr {$x2 + 0.085}] 0.17
        hwire $layer $y2 [expr {$x1 - 0.085}] [expr {$x2 + 0.085}] 0.17
        vwire $layer $x1 [expr {$y1 - 0.085}] [expr {$y2 + 0.085}] 0.17
        vwire $layer $x2 [expr {$y1 - 0.085}] [expr {$y2 + 0.085}] 0.17
    }
    hwire psubdiffcont $y1 [expr {$x1 + 0.4}] [expr {$x2 - 0.4}] 0.17
    hwire psubdiffcont $y2 [expr {$x1 + 0.4}] [expr {$x2 - 0.4}] 0.17
    vwire psubdiffcont $x1 [expr {$y1 + 0.4}] [expr {$y2 - 0.4}] 0.17
    vwire psubdiffcont $x2 [expr {$y1 + 0.4}] [expr {$y2 - 0.4}] 0.17
    foreach layer {viali metal1} width {0.17 0.3} {
        set half [expr {$width / 2.0}]
        hwire $layer $y1 [expr {$x1 - $half}] [expr {$x2 + $half}] $width
        hwire $layer $y2 [expr {$x1 - $half}] [expr {$x2 + $half}] $width
        vwire $layer $x1 [expr {$y1 - $half}] [expr {$y2 + $half}] $width
        vwire $layer $x2 [expr {$y1 - $half}] [expr {$y2 + $half}] $width
    }
}

# FLOOR PLAN
# The memory array sits between the VSS rails at y = 0 and at top, with the
# channel between its two rows. The channel's tracks are mirrored about its
# axis: GA above and GB below, each between two VSS shields, IN on the axis,
# then TA and TB, and the input dummy's TD and GD outermost on both sides.
# Cell A's switches stand over the channel's right end and cell B's hang
# under it, with the three common gates on the axis between them. The clock
# lines' bundle crosses the channel between the sampling switches and xct.
set top 55.0
set axis 27.5
set names {GD1 TD1 TA S1 GA S2 IN S3 GB S4 TB TD2 GD2}
set y [expr {$axis + 5.4}]
foreach name $names {
    set track($name) $y
    set y [expr {$y - 0.9}]
}
set rail(A) [expr {$axis + 6.0}]    ;# shelf under cell A's switches
set rail(B) [expr {$axis - 6.0}]    ;# shelf over cell B's switches
set bar(A) [expr {$axis + 2.3}]     ;# source bars of the common gates
set bar(B) [expr {$axis - 2.3}]
set spine(left) -0.4
set bottom -0.8
set memory_edge 0.15
set sample_x 40.5
set lane_pitch 1.4
set lane_left 47.4
set lane_right [expr {$lane_left + 12 * $lane_pitch}]   ;# eleven lines, DUM two pitches clear of AG and BG
set ct_x [expr {$lane_right + 4.1}]   ;# xct's ring 0.5 um clear of the bundle
set cn_x [expr {$ct_x + 8.6}]
set cp_x [expr {$cn_x + 8.6}]
set gate_x [list $ct_x $cn_x $cp_x]
set ib_x [expr {$cp_x + 4.7}]
set td_x [expr {$cp_x + 5.6}]
set shelf_left 38.8
set shelf_right [expr {$cp_x + 3.6}]

# MEMORY ARRAY
# Four units of each memory device in common centroid, DABBAD over DBAABD,
# with the input dummy's units closing both ends. Every unit has its source
# on the left strip, tied to its ring, and its drain on the right. The upper
# row drops to the channel on metal4 and the lower row rises on metal2, so a
# column of the two rows lands on the same x.
set upper {D A B B A D}
set lower {D B A A B D}
set unit_w 20
set unit_l 4
set unit_half [expr {$unit_l / 2.0 + 0.715}]
set pitch [expr {2 * $unit_half + 0.9}]
foreach group {upper lower} hang {1 0} {
    foreach tag [set $group] column {0 1 2 3 4 5} {
        set name ${group}_$column
        set x [expr {$memory_edge + 0.9 + $unit_half + $column * $pitch}]
        if {$hang} {
            set y [expr {$top - [lift $unit_w]}]
        } else {
            set y [lift $unit_w]
        }
        device $name nfet_01v8_lvt $unit_w $unit_l $x $y $hang
        set memory($name) $tag
    }
}
array set drain_net {upper,A TA upper,B TB upper,D TD1 lower,A TA lower,B TB lower,D TD2}
array set gate_net {upper,A GA upper,B GB upper,D GD1 lower,A GA lower,B GB lower,D GD2}

foreach column {0 1 2 3 4 5} {
    set name upper_$column
    set tag $memory($name)
    ground $name
    drop $gate_net(upper,$tag) [gate $name]
    drop $drain_net(upper,$tag) [tap $name right near]

    set name lower_$column
    set tag $memory($name)
    ground $name
    rise $gate_net(lower,$tag) [gate $name]
    rise $drain_net(lower,$tag) [tap $name right near]
}

# The dummy's two gate tracks and two drain tracks meet in column 0, where
# no track of cell A or B reaches.
set x $dev(upper_0,x)
vwire metal4 $x $track(GD1) $track(GD2) 0.4
via3 $x $track(GD2)
lassign [tap lower_0 right near] x y
vwire metal2 $x $track(TD2) $track(TD1) 0.32
via2 $x $track(TD1)

# SHIELDS AND INPUT
# The shields run from the left spine, where they are tied, to past the ends
# of GA and GB. IN enters on the axis from the left edge.
foreach name {S1 S2 S3 S4} {
    via1 $spine(left) $track($name)
    via2 $spine(left) $track($name)
    lappend span($name) $spine(left) [expr {$sample_x + 2.5}]
}
lappend span(IN) [expr {$bottom + 0.25}]

# SWITCH ROWS
proc place {name w x side} {
    global rail
    if {$side eq "A"} {
        device $name nfet_01v8_lvt $w 0.15 $x [expr {$rail(A) + [lift $w]}] 0
    } else {
        device $name nfet_01v8_lvt $w 0.15 $x [expr {$rail(B) - [lift $w]}] 1
    }
}

# A source terminal taken on metal2 to its common gates' source bar.
proc tosource {side pad} {
    global bar
    lassign $pad x y
    via1 $x $y
    vwire metal2 $x $y $bar($side) 0.32
}

# Sampling switches next to the array, so that GA and GB end there. The
# input dummy's own switches take the third place of each row.
set x1 [expr {$sample_x + 2.48}]
set x2 [expr {$sample_x + 5.36}]
place xda 0.42 $sample_x A
place xga 0.84 $x1 A
place xsd 2 $x2 A
place xdb 0.42 $sample_x B
place xgb 0.84 $x1 B
place xgd 0.84 $x2 B

strap xda
strap xdb
rise GA [bridge xda xga far]
rise GB [bridge xdb xgb far]
rise IN [tap xga right far]
rise IN [tap xgb right far]
rise TD1 [tap xsd right far]
rise GD2 [tap xgd left far]
rise IN [tap xgd right far]
lassign [tap xsd left far] x y
tosource A [list $x $y]
hwire metal2 $bar(A) [expr {$x - 0.16}] $ct_x 0.32

# Path switches, two in series on each path, over and under the common gate
# of their path: AIN and BIN to ST, AP and BP to SN, AX and BX to SP.
foreach side {A B} {
    set n [string tolower $side]
    set t T$side
    place xi${n}2 4 [expr {$ct_x - 1.24}] $side
    place xi${n}1 4 [expr {$ct_x + 1.24}] $side
    place xn${n}1 4 [expr {$cn_x - 1.24}] $side
    place xn${n}2 4 [expr {$cn_x + 1.24}] $side
    place xx${n}1 4 [expr {$cp_x - 2.48}] $side
    place xx${n}2 4 $cp_x $side
    place xs$n 2 [expr {$cp_x + 2.48}] $side

    tosource $side [tap xi${n}2 left far]
    bridge xi${n}2 xi${n}1 far
    rise $t [tap xi${n}1 right far]
    rise $t [tap xn${n}1 left far]
    bridge xn${n}1 xn${n}2 far
    tosource $side [tap xn${n}2 right far]
    rise $t [tap xx${n}1 left far]
    bridge xx${n}1 xx${n}2 far
    tosource $side [bridge xx${n}2 xs$n far]

    # The dummy's TD from both rows meets on one riser past xcp.
    lassign [tap xs$n right far] x y
    via1 $x $y
    hwire metal2 $y [expr {$x - 0.16}] [expr {$td_x + 0.16}] 0.32
    set td_end($side) $y
}
vwire metal2 $td_x $td_end(B) $td_end(A) 0.32
foreach name {TD1 TD2} {
    via2 $td_x $track($name)
    lappend span($name) $td_x
}
lappend span(GD1) [lindex [lsort -real $span(GD2)] end]

# SHELVES
rect metal1 $shelf_left [expr {$rail(A) - 0.8}] $shelf_right [expr {$rail(A) + 0.115}]
rect metal1 $shelf_left [expr {$rail(B) - 0.115}] $shelf_right [expr {$rail(B) + 0.8}]
vwire metal1 [expr {$shelf_left + 0.2}] $rail(A) $top 0.4
vwire metal1 [expr {$shelf_left + 0.2}] 0 $rail(B) 0.4

# COMMON GATES
# xct, xcn and xcp are drawn alike: eight fingers of w=5 on the channel axis,
# sources on the outer strip and every other one, a metal2 source bar at each
# end for the switches over and under, and the drain bar on metal3 along the
# axis. Gate contacts at both ends carry IB.
box values 0 0 0 0
set common [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
    w 5 l 0.5 nf 8 m 1 guard 1 full_metal 1 topc 1 botc 1 viagb 100 viagt 100]
foreach x $gate_x {
    box values 0 0 0 0
    getcell $common child 0 0 parent [um $x] [um $axis]
    foreach side {A B} sign {1 -1} {
        hwire metal2 $bar($side) [expr {$x - 3.32}] [expr {$x + 3.32}] 0.32
        vwire metal1 $x [expr {$axis + $sign * 3.2}] [expr {$rail($side) - $sign * 0.7}] 0.4
    }
    for {set k 0} {$k <= 8} {incr k} {
        set strip [expr {$x + ($k - 4) * 0.79}]
        if {$k % 2 == 0} {
            via1 $strip $bar(A)
            via1 $strip $bar(B)
        } else {
            via1 $strip $axis
            via2 $strip $axis
        }
    }
    hwire metal3 $axis [expr {$x - 2.62}] [expr {$x + 2.62}] 0.5
}
lappend span(IN) [expr {$ct_x + 2.37}]

# PIN steps up by two tracks to pass over xcp, clear of X on the axis.
set right_edge [expr {$cp_x + 14.6}]
set pin_y [expr {$axis + 1.8}]
set x [expr {$cn_x + 2.37}]
vwire metal3 $x $axis $pin_y 0.5
hwire metal3 $pin_y [expr {$x - 0.25}] $right_edge 0.5
hwire metal3 $axis [expr {$cp_x - 2.62}] $right_edge 0.5

# BIAS LEVEL
# Both rows of gate contacts are joined in metal1 and run out to the IB
# riser right of xcp, which goes down to the replica and up to the capacitor.
foreach sign {1 -1} {
    rect metal1 [expr {$ct_x - 2.995}] [expr {$axis + $sign * 2.66}] \
        [expr {$ib_x + 0.15}] [expr {$axis + $sign * 2.89}]
}
set nc_x [expr {$cp_x + 6.9}]
device xnc nfet_01v8_lvt 5 0.5 $nc_x [lift 5] 0
lassign [tap xnc left far] x y
rect metal1 [expr {$ib_x - 0.15}] [expr {$y - 0.14}] $x [expr {$y + 0.14}]
vwire metal1 $ib_x [expr {$y - 0.14}] 31.06 0.3
set pad [expr {[lift 5] + 2.505}]
rect metal1 [expr {$ib_x - 0.15}] $pad [expr {$nc_x + 0.23}] [expr {$pad + 0.23}]
via1 $ib_x 1.5
vwire metal2 $ib_x $bottom 1.5 0.32

box values 0 0 0 0
set resistor [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 0.35 l 50 m 1 nx 1 guard 1 full_metal 1 viagb 100]
set resx [expr {$cp_x + 12.5}]
set resy 27.645
getcell $resistor child 0 0 parent [um $resx] [um $resy]
lassign [tap xnc right far] x y
rect metal1 $x [expr {$y - 0.14}] [expr {$resx + 0.125}] [expr {$y + 0.14}]
set spine(right) [expr {$resx + 1.7}]
hwire metal1 [expr {$resy + 26.2}] [expr {$resx - 0.125}] $spine(right) 0.3

# The capacitor's top plate is IB and its bottom plate contact, on the
# right, goes up to the VSS rail.
set capx [expr {$ib_x + 0.7}]
set capy 47.5
box values 0 0 0 0
set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w 10 l 10 nx 1 ny 1 dummy 0 square 0 bconnect 1 tconnect 1 ccov 100]
getcell $mim child 0 0 parent [um $capx] [um $capy]
vwire metal4 $ib_x 30.9 [expr {$capy - 4.6}] 0.4
stack $ib_x 30.9
set bottom_plate [expr {$capx + 5.67}]
vwire metal4 $bottom_plate $capy [expr {$top + 0.3}] 0.4
stack $bottom_plate [expr {$top + 0.3}]

# CLOCK LINES
# Every clock line comes down to the bottom edge in one metal4 bundle between
# the sampling switches and xct, with DUM in the middle and B's half the mirror
# image of A's. A's gates reach metal3 bands over their row and B's gates bands
# under theirs, mirrored about the channel axis.
# Every band spans the whole bundle and every line runs its full height, so
# each line crosses the same bands, tracks and shelves as its counterpart. B's
# lines therefore run on past their own bands, unconnected, to the top.
set index 0
foreach line {AX AP AIN AG_B AG} {
    set partner [string map {A B} $line]
    set lane($line) [expr {$lane_left + $index * $lane_pitch}]
    set lane($partner) [expr {$lane_right - $index * $lane_pitch}]
    incr index
}
set lane(DUM) [expr {($lane_left + $lane_right) / 2.0}]

# Band heights over A's row. B's bands are mirrored about the channel axis.
# AIN and AX reach past xcp, under the capacitor, so their bands stay low.
array set height {IN 39.3 X 40.5 G 42.5 P 44.5 G_B 46.5 DUM 48.5}
set lane_top [expr {$height(DUM) + 0.2}]

proc clockline {line side pads} {
    global height lane lane_left lane_right axis
    set y $height([expr {$line eq "DUM" ? "DUM" : [string range $line 1 end]}])
    if {$side eq "B"} {
        set y [expr {2 * $axis - $y}]
    }
    set xs [list $lane_left $lane_right]
    foreach pad $pads {
        lassign $pad x y1
        via1 $x $y1
        vwire metal2 $x $y1 $y 0.32
        via2 $x $y
        lappend xs $x
    }
    via3 $lane($line) $y
    set xs [lsort -real $xs]
    hwire metal3 $y [expr {[lindex $xs 0] - 0.25}] [expr {[lindex $xs end] + 0.25}] 0.5
}

foreach side {A B} {
    set n [string tolower $side]
    clockline ${side}G_B $side [list [gate xd$n]]
    clockline ${side}G $side [list [gate xg$n]]
    clockline ${side}IN $side [list [gatebar xi${n}2 xi${n}1] [gate xs$n]]
    clockline ${side}P $side [list [gatebar xn${n}1 xn${n}2]]
    clockline ${side}X $side [list [gatebar xx${n}1 xx${n}2]]
}
clockline DUM A [list [gate xsd]]
clockline DUM B [list [gate xgd]]
foreach line [array names lane] {
    vwire metal4 $lane($line) $bottom $lane_top 0.3
    set pin($line) $lane($line)
}

# Ports that no device of this revision uses.
set index 0
foreach name {VDD AX_B AP_B BX_B BP_B} {
    set pin($name) [expr {1.5 + 0.8 * $index}]
    vwire metal2 $pin($name) $bottom 0.6 0.32
    incr index
}

# RAILS AND GUARD RING
foreach side {left right} {
    vwire metal1 $spine($side) $bottom [expr {$top + 0.8}] 0.8
}
rect metal1 $spine(left) $bottom $spine(right) 0.115
rect metal1 $spine(left) [expr {$top - 0.115}] $spine(right) [expr {$top + 0.8}]
ring $spine(left) -0.5 $spine(right) [expr {$top + 0.75}]

# TRACKS
tracks

# PORTS AND NET NAMES
terminal VDD metal2 $pin(VDD) -0.6 1
terminal VSS metal1 10.0 -0.4 2
terminal IB metal2 $ib_x -0.6 3
terminal IN metal3 -0.6 $axis 4
terminal X metal3 [expr {$right_edge - 0.2}] $axis 5
terminal PIN metal3 [expr {$right_edge - 0.2}] $pin_y 6
set index 7
foreach name {AG AG_B BG BG_B AIN BIN AX AX_B BX BX_B AP AP_B BP BP_B DUM} {
    if {[info exists lane($name)]} {
        terminal $name metal4 $pin($name) -0.6 $index
    } else {
        terminal $name metal2 $pin($name) -0.6 $index
    }
    incr index
}
foreach name {GA GB TA TB TD1 GD1} {
    set x [expr {[lindex [lsort -real $span($name)] 0] - 0.2}]
    terminal [string trimright $name 1] metal3 $x $track($name)
}
terminal ST metal2 $ct_x $bar(A)
terminal SN metal2 $cn_x $bar(A)
terminal SP metal2 $cp_x $bar(A)
terminal NR metal1 [expr {$nc_x + 1.8}] 0.685

# WRITE AND CHECK
# The GDS is written first. After a check in the full DRC style, Magic writes
# the resistor without its RPM implant, and it extracts as res_generic_po.
gds write $cell
select top cell
drc style drc(full)
drc check
drc catchup
drc count total
quit -noprompt
