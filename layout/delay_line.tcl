# SET-UP
set cell delay_line
file delete -force $cell.mag $cell.gds
load $cell -silent
box values 0 0 0 0

# DRAWING HELPERS
source [file join [file dirname [info script]] helpers.tcl]

# DEVICES
# Every transistor is one finger in its own ring. A device that stands on a
# rail has its gate contact on top and the ring's metal1 on the rail below; a
# hanging one is the same cell turned upside down, so its gate faces down.
# Offsets are those of the generated cells, in um from the device centre.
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
    set p [expr {[string index $model 0] eq "p"}]
    set dev($name,x) $x
    set dev($name,y) $y
    set dev($name,w) $w
    set dev($name,l) $l
    set dev($name,sign) [expr {$hang ? -1 : 1}]
    set dev($name,shift) [expr {$p ? 0.18 : 0.155}]
    set dev($name,padrise) [expr {$p ? 0.025 : 0.005}]
}

# Height of a device's centre above the rail it stands on (or below the one
# it hangs from).
proc lift {model w} {
    if {[string index $model 0] eq "p"} {
        return [expr {$w / 2.0 + 0.655}]
    }
    return [expr {$w / 2.0 + 0.63}]
}

# Pack a row from left to right. Each entry gives name, model, w, l and the
# nets of its left and right strips ("-" for a strip tied on the device). A
# gap that holds taps of two different nets is made wider.
proc row {entries edge rail hang {last -}} {
    foreach {name model w l left right} $entries {
        if {$last eq "-" || $left eq "-" || $last eq $left} {
            set gap 0.9
        } else {
            set gap 1.3
        }
        set half [expr {$l / 2.0 + 0.715}]
        set x [expr {$edge + $gap + $half}]
        set y [expr {$hang ? $rail - [lift $model $w] : $rail + [lift $model $w]}]
        device $name $model $w $l $x $y $hang
        set edge [expr {$x + $half}]
        set last $right
    }
    return $edge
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

# Gate contact metal, grown outwards by extra to carry a port label.
proc gatepad {name extra} {
    global dev
    set half [expr {max($dev($name,l) / 2.0 - 0.02, 0.145)}]
    set inner [expr {$dev($name,w) / 2.0 + $dev($name,padrise)}]
    set outer [expr {$inner + 0.23 + $extra}]
    set x $dev($name,x)
    set y $dev($name,y)
    set s $dev($name,sign)
    rect metal1 [expr {$x - $half}] [expr {$y + $s * $inner}] [expr {$x + $half}] [expr {$y + $s * $outer}]
    return [list $x [expr {$y + $s * ($inner + $outer) / 2.0}]]
}

# CHANNEL ROUTING
# Terminals of the lower row rise to the metal3 tracks in metal2 and those of
# the upper row drop to them in metal4 (rise and drop in helpers.tcl), so the
# two rows can share columns.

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

# FLOOR PLAN
# Lower row on the VSS rail at y = 0, upper row from the rail at top, and the
# channel between them. GA and GB have only the memory drains and IB beside
# them, which move little while a cell holds. TD follows the input, so it is
# kept two tracks away.
set top 55.0
set names {IN X PIN TA TB TD DD DA GA DB GB IB}
set y 21.8
foreach name $names {
    set track($name) $y
    set y [expr {$y + 1.0}]
}
set shelf 15.5              ;# VSS bar under the small n switches
set vdd_bar 40.0            ;# VDD bar over the p switches
set spine(left) -0.4
set memory_edge 0.15

# MEMORY ARRAY
# Four units of each memory device in common centroid, DABBAD over DBAABD.
# Every unit has its source on the left strip, tied to its ring, and its
# drain on the right, so each gap carries exactly one drain tap.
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
            set y [expr {$top - [lift nfet $unit_w]}]
        } else {
            set y [lift nfet $unit_w]
        }
        device $name nfet_01v8_lvt $unit_w $unit_l $x $y $hang
        set memory($name) $tag
    }
}
array set drain_net {A DA B DB D DD}
array set gate_net {A GA B GB D TD}

foreach column {0 1 2 3 4 5} {
    set name upper_$column
    set tag $memory($name)
    ground $name
    drop $gate_net($tag) [gate $name]
    if {$column < 5} {
        drop $drain_net($tag) [tap $name right near]
    }

    set name lower_$column
    set tag $memory($name)
    ground $name
    rise $gate_net($tag) [gate $name]
    if {$column < 5} {
        rise $drain_net($tag) [tap $name right near]
    }
}
set memory_right [expr {$dev(lower_5,x) + $unit_half}]

# CASCODES AND N SWITCHES
# The switches stand on a VSS shelf just under the channel, which keeps their
# terminals on TA and TB short, and leaves room below for the clock wiring.
set cascode_right [row {
    xcd  nfet_01v8_lvt 20   0.5  DD TD
    xca  nfet_01v8_lvt 20   0.5  DA TA
    xcb  nfet_01v8_lvt 20   0.5  DB TB
} $memory_right 0 0]
set switch_right [row {
    xda  nfet_01v8_lvt 0.42 0.15 -  GA
    xga  nfet_01v8_lvt 0.84 0.15 GA TA
    xpna nfet_01v8_lvt 2    0.15 TA PIN
    xpnb nfet_01v8_lvt 2    0.15 PIN TB
    xgb  nfet_01v8_lvt 0.84 0.15 TB GB
    xdb  nfet_01v8_lvt 0.42 0.15 GB -
    xsd  nfet_01v8_lvt 2    0.15 TD IN
    xia  nfet_01v8_lvt 2    0.15 IN TA
    xxna nfet_01v8_lvt 2    0.15 TA X
    xxnb nfet_01v8_lvt 2    0.15 X  TB
    xib  nfet_01v8_lvt 2    0.15 TB IN
} $cascode_right $shelf 0]
set lower_right [row {
    xnc  nfet_01v8_lvt 5    0.5  IB NR
} $switch_right 0 0 IN]
rect metal1 [expr {$cascode_right + 0.2}] 0 [expr {$cascode_right + 0.7}] $shelf
rect metal1 [expr {$cascode_right + 0.2}] [expr {$shelf - 0.8}] $switch_right [expr {$shelf + 0.115}]

# The lower row's last dummy unit shares its drain tap with xcd.
drop DD [tap upper_5 right near]
rise DD [bridge lower_5 xcd near]
rise TD [tap xcd right near]
rise DA [tap xca left near]
rise TA [tap xca right near]
rise DB [tap xcb left near]
rise TB [tap xcb right near]
foreach name {xcd xca xcb} {
    rise IB [gate $name]
}

strap xda
strap xdb
rise GA [bridge xda xga far]
rise TA [bridge xga xpna far]
rise PIN [bridge xpna xpnb far]
rise TB [bridge xpnb xgb far]
rise GB [bridge xgb xdb far]
rise TD [tap xsd left far]
rise IN [bridge xsd xia far]
rise TA [bridge xia xxna far]
rise X [bridge xxna xxnb far]
rise TB [bridge xxnb xib far]
rise IN [tap xib right far]
rise IB [tap xnc left far]
rise IB [gate xnc]

# P SWITCHES
# The p halves of the X and PIN switches hang from a VDD bar just over the
# channel, right of the bias capacitor.
set capx [expr {$memory_right + 6.8}]
set capy [expr {$top - 8.5}]
set pmos_left [expr {$capx + 6.7}]
row {
    xxpa pfet_01v8_lvt 4 0.35 TA X
    xxpb pfet_01v8_lvt 4 0.35 X  TB
    xppb pfet_01v8_lvt 4 0.35 TB PIN
    xppa pfet_01v8_lvt 4 0.35 PIN TA
} $pmos_left $vdd_bar 1

drop TA [tap xxpa left near]
drop X [bridge xxpa xxpb near]
drop TB [bridge xxpb xppb near]
drop PIN [bridge xppb xppa near]
drop TA [tap xppa right near]

# CASCODE BIAS
# The capacitor's top plate is IB and its bottom plate contact, on the
# right, goes up to the VSS rail. The resistor stands at the right edge with
# NR at its foot.
box values 0 0 0 0
set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w 10 l 10 nx 1 ny 1 dummy 0 square 0 bconnect 1 tconnect 1 ccov 100]
getcell $mim child 0 0 parent [um $capx] [um $capy]
set x [expr {$capx - 0.7}]
vwire metal4 $x [expr {$capy - 4.6}] $track(IB) 0.4
via3 $x $track(IB)
lappend span(IB) $x
set bottom_plate [expr {$capx + 5.67}]
vwire metal4 $bottom_plate $capy [expr {$top + 0.3}] 0.4
stack $bottom_plate [expr {$top + 0.3}]

box values 0 0 0 0
set resistor [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 0.35 l 50 m 1 nx 1 guard 1 full_metal 1 viagb 100]
set resx [expr {$lower_right + 1.8}]
set resy 27.645
getcell $resistor child 0 0 parent [um $resx] [um $resy]
lassign [tap xnc right far] x y
rect metal1 $x [expr {$y - 0.14}] [expr {$resx + 0.125}] [expr {$y + 0.14}]
set spine(right) [expr {$resx + 1.7}]
hwire metal1 [expr {$resy + 26.2}] [expr {$resx - 0.125}] $spine(right) 0.3

# RAILS AND WELL
foreach side {left right} {
    vwire metal1 $spine($side) -0.8 [expr {$top + 0.8}] 0.8
}
rect metal1 $spine(left) -0.8 $spine(right) 0.115
rect metal1 $spine(left) [expr {$top - 0.115}] $spine(right) [expr {$top + 0.8}]
set vdd_left [expr {$dev(xxpa,x) - 1.6}]
set vdd_right [expr {$dev(xppa,x) + 1.6}]
rect metal1 $vdd_left [expr {$vdd_bar - 0.115}] $vdd_right [expr {$vdd_bar + 0.8}]
rect nwell [expr {$dev(xxpa,x) - 1.155}] [expr {$vdd_bar - 5.575}] \
    [expr {$dev(xppa,x) + 1.155}] [expr {$vdd_bar + 0.265}]

# TRACKS
tracks

# PORTS AND NET NAMES
terminal VDD metal1 [expr {($vdd_left + $vdd_right) / 2.0}] [expr {$vdd_bar + 0.4}] 1
terminal VSS metal1 [expr {$spine(left) + 1.0}] -0.4 2
set index 3
foreach name {IB IN X PIN} {
    set x [expr {[lindex [lsort -real $span($name)] 0] - 0.2}]
    terminal $name metal3 $x $track($name) $index
    incr index
}
foreach {name device} {
    AG xga AG_B xda BG xgb BG_B xdb AIN xia BIN xib AX xxna AX_B xxpa
    BX xxnb BX_B xxpb AP xpna AP_B xppa BP xpnb BP_B xppb DUM xsd
} {
    terminal $name metal1 {*}[gatepad $device 0.2] $index
    incr index
}
foreach name {GA GB TA TB TD DA DB DD} {
    set x [expr {[lindex [lsort -real $span($name)] 0] - 0.2}]
    terminal $name metal3 $x $track($name)
}
terminal NR metal1 [expr {$resx - 0.6}] 0.685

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
