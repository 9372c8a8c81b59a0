# SET-UP
set cell path_mirrors
file delete -force $cell.mag $cell.gds
load $cell -silent
box values 0 0 0 0

# DRAWING HELPERS
source [file join [file dirname [info script]] .. .. .. layout helpers.tcl]

# Tap ring on a centre line, with contacts, li and metal1 all round. The
# contact strips stop short of the corners as in the generated rings.
proc ring {type x1 y1 x2 y2} {
    set diff [expr {$type eq "n" ? "nsubdiff" : "psubdiff"}]
    set contact [expr {$type eq "n" ? "nsubdiffcont" : "psubdiffcont"}]
    foreach layer [list $diff locali] {
        hwire $layer $y1 [expr {$x1 - 0.085}] [expr {$x2 + 0.085}] 0.17
        hwire $layer $y2 [expr {$x1 - 0.085}] [expr {$x2 + 0.085}] 0.17
        vwire $layer $x1 [expr {$y1 - 0.085}] [expr {$y2 + 0.085}] 0.17
        vwire $layer $x2 [expr {$y1 - 0.085}] [expr {$y2 + 0.085}] 0.17
    }
    hwire $contact $y1 [expr {$x1 + 0.4}] [expr {$x2 - 0.4}] 0.17
    hwire $contact $y2 [expr {$x1 + 0.4}] [expr {$x2 - 0.4}] 0.17
    vwire $contact $x1 [expr {$y1 + 0.4}] [expr {$y2 - 0.4}] 0.17
    vwire $contact $x2 [expr {$y1 + 0.4}] [expr {$y2 - 0.4}] 0.17
    foreach layer {viali metal1} width {0.17 0.3} {
        set half [expr {$width / 2.0}]
        hwire $layer $y1 [expr {$x1 - $half}] [expr {$x2 + $half}] $width
        hwire $layer $y2 [expr {$x1 - $half}] [expr {$x2 + $half}] $width
        vwire $layer $x1 [expr {$y1 - $half}] [expr {$y2 + $half}] $width
        vwire $layer $x2 [expr {$y1 - $half}] [expr {$y2 + $half}] $width
    }
}

# DEVICES
# A device is placed by its centre. pad names the side of the gate contact and
# ring the side of the guard ring that carries metal1, or none for a bare
# device. w is the width of one finger. Offsets are those of the generated
# cells.
proc device {name model w l nf x y pad ring} {
    global dev
    set type [string index $model 0]
    set params [list w $w l $l nf $nf m 1 full_metal 1]
    if {$pad eq "top"} {
        lappend params topc 1 botc 0
    } else {
        lappend params topc 0 botc 1
    }
    switch $ring {
        top {lappend params guard 1 viagt 100 viagb 0}
        bottom {lappend params guard 1 viagb 100 viagt 0}
        none {lappend params guard 0}
    }
    box values 0 0 0 0
    set unit [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$params]
    getcell $unit child 0 0 parent [um $x] [um $y]

    set s [expr {$pad eq "top" ? 1 : -1}]
    if {$type eq "n"} {
        set shift 0.155
        set inner 0.005
        set metal 0.515
        set padhalf [expr {max($l / 2.0 - 0.02, 0.145)}]
    } else {
        set shift 0.18
        set inner 0.025
        set metal 0.54
        set padhalf [expr {max($l / 2.0 - 0.02, 0.155)}]
    }
    set half [expr {$nf * $l / 2.0 + 0.145 * ($nf + 1)}]
    set dev($name,x) $x
    set dev($name,y) $y
    set dev($name,s) $s
    set dev($name,bottom) [expr {$y - $w / 2.0 - $s * $shift}]
    set dev($name,top) [expr {$y + $w / 2.0 - $s * $shift}]
    set dev($name,strips) {}
    set dev($name,pads) {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend dev($name,strips) [expr {$x - $half + 0.145 + $k * ($l + 0.29)}]
    }
    for {set k 0} {$k < $nf} {incr k} {
        lappend dev($name,pads) [expr {$x - $half + 0.29 + $l / 2.0 + $k * ($l + 0.29)}]
    }
    set dev($name,padhalf) $padhalf
    set dev($name,padin) [expr {$y + $s * ($w / 2.0 + $inner)}]
    set dev($name,padout) [expr {$y + $s * ($w / 2.0 + $inner + 0.23)}]
    set dev($name,edge) [expr {$half + 0.51}]
    if {$ring ne "none"} {
        set r [expr {$ring eq "top" ? 1 : -1}]
        set dev($name,metal) [expr {$y + $r * ($w / 2.0 + $metal + 0.115)}]
    }
}

proc strip {name k} {
    global dev
    return [lindex $dev($name,strips) $k]
}

# Strip k drawn on to y, past either end of the diffusion.
proc extend {name k y} {
    global dev
    set x [strip $name $k]
    set y1 [expr {min($y, $dev($name,bottom))}]
    set y2 [expr {max($y, $dev($name,top))}]
    rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

# Via on strip k, 0.2 um inside the end named; returns its centre.
proc stripvia {name k end} {
    global dev
    set x [strip $name $k]
    if {$end eq "top"} {
        set y [expr {$dev($name,top) - 0.2}]
    } else {
        set y [expr {$dev($name,bottom) + 0.2}]
    }
    via1 $x $y
    return [list $x $y]
}

# Via on a gate pad, kept on its outer side, clear of the strip ends.
proc gatevia {name {x ""}} {
    global dev
    if {$x eq ""} {
        set x $dev($name,x)
    }
    set y [expr {$dev($name,padin) + $dev($name,s) * 0.16}]
    via1 $x $y
    return [list $x $y]
}

# Metal1 over every gate pad of a device, from x1 to x2.
proc padbar {name x1 x2} {
    global dev
    rect metal1 $x1 $dev($name,padin) $x2 $dev($name,padout)
}

# Diode: the pad joined to strip k across the gap beside it.
proc diode {name k} {
    global dev
    set x [strip $name $k]
    set pad [lindex $dev($name,pads) [expr {min($k, [llength $dev($name,pads)] - 1)}]]
    if {$dev($name,s) > 0} {
        set y1 $dev($name,top)
    } else {
        set y1 $dev($name,bottom)
    }
    set x1 [expr {$x < $pad ? $x - 0.115 : $pad}]
    set x2 [expr {$x < $pad ? $pad : $x + 0.115}]
    rect metal1 $x1 $y1 $x2 $dev($name,padout)
}

# Strip k to the metal1 of its own ring.
proc tie {name k} {
    global dev
    extend $name $k $dev($name,metal)
}

# Ring metal1 taken down to the VSS rail by a strap at x.
proc ground {name x} {
    global dev vss_y
    vwire metal1 $x $vss_y $dev($name,metal) 0.4
}

proc terminal {name layer x y index} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name center $layer
    port make $index
}

# FLOOR PLAN
set pitch 3.5                ;# column pitch of the mirror array
set cascode_y 8.4            ;# centre of the cascode row
set mirror_y [expr {$cascode_y + 12.2}]
set rail_y 0                 ;# VDD rail of the lower rows
set npad_y -6.2              ;# gate pads of the bias NMOS
array set track {PIN -3.9 PCAS -4.7}
set vss_y -20.0
set res_x 24.0
set res_y 9.8

# MIRROR ARRAY
# Columns D A B B A D: A is xm1 over xc1, B is xm2 over xc2, D are dummies.
# Each mirror unit is one 6 um finger and each cascode unit two 12 um
# fingers, so every device has two units, mirrored about the array centre.
set order {D A B B A D}
for {set c 0} {$c < 6} {incr c} {
    set x [expr {$c * $pitch}]
    device m$c pfet_01v8_lvt 6 1 1 $x $mirror_y bottom none
    device c$c pfet_01v8_lvt 12 1 2 $x $cascode_y bottom none
    set column($c) $x
}
set x0 $column(0)
set x5 $column(5)
set ring_left [expr {$x0 - 2.035}]
set ring_right [expr {$x5 + 2.035}]
set ring_bottom [expr {$cascode_y - 7.6}]
set ring_top [expr {$mirror_y + 3.78}]
rect nwell [expr {$ring_left - 0.385}] [expr {$ring_bottom - 0.385}] \
    [expr {$ring_right + 0.385}] [expr {$ring_top + 0.385}]
ring n $ring_left $ring_bottom $ring_right $ring_top

# Rows of the array
set top_bar [expr {$cascode_y + 6.525}]    ;# joins the cascode sources
set pg_bar [expr {$mirror_y - 3.21}]       ;# joins the mirror gates
set p_bus(A) [expr {$cascode_y + 7.25}]    ;# P1 on metal3
set p_bus(B) [expr {$cascode_y + 8.05}]    ;# P2 on metal3
set pout_y [expr {$cascode_y - 6.9}]
set pcas_bar [expr {$dev(c0,padin) - 0.185}]    ;# joins the cascode gates

# MIRROR SOURCES AND DUMMIES
# Every terminal of a dummy goes to VDD, through the ring side next to it.
for {set c 0} {$c < 6} {incr c} {
    extend m$c 0 $ring_top
    if {[lindex $order $c] eq "D"} {
        extend m$c 1 $ring_top
        foreach k {0 1 2} {
            extend c$c $k [expr {$top_bar + 0.175}]
        }
        set x $column($c)
        set outer [expr {$c == 0 ? $ring_left : $ring_right}]
        set inner [expr {$c == 0 ? 1 : -1}]
        rect metal1 [expr {$x + $inner * 1.405}] [expr {$top_bar - 0.175}] $outer [expr {$top_bar + 0.175}]
        rect metal1 [expr {$x + $inner * 1.125}] $dev(c$c,padout) $outer $dev(c$c,padin)
        rect metal1 [expr {$x + $inner * 0.48}] $dev(m$c,padout) $outer $dev(m$c,padin)
    }
}

# NETS P1 AND P2
# The mirror drain drops on metal2 to a bar over the cascode sources; the two
# units of each device meet on their metal3 bus.
foreach c {1 2 3 4} {
    set x $column($c)
    set side [lindex $order $c]
    extend c$c 0 [expr {$top_bar + 0.175}]
    extend c$c 2 [expr {$top_bar + 0.175}]
    rect metal1 [expr {$x - 1.405}] [expr {$top_bar - 0.175}] \
        [expr {$x + 1.405}] [expr {$top_bar + 0.175}]
    set xp [expr {$x + 0.645}]
    via1 $xp [expr {$mirror_y + 0.18}]
    via1 $xp $top_bar
    vwire metal2 $xp $top_bar [expr {$mirror_y + 0.18}] 0.32
    via2 $xp $p_bus($side)
    lappend span($side) $xp
}
foreach side {A B} {
    set xs [lsort -real $span($side)]
    hwire metal3 $p_bus($side) [expr {[lindex $xs 0] - 0.25}] [expr {[lindex $xs end] + 0.25}] 0.5
}

# NET PIN
# The drains of xc1 rise to the bar that joins the mirror gates.
rect metal1 [expr {$column(1) - 0.48}] [expr {$pg_bar - 0.19}] \
    [expr {$column(4) + 0.48}] $dev(m1,padin)
foreach c {1 4} {
    lassign [stripvia c$c 1 top] x y
    vwire metal2 $x $y $pg_bar 0.32
    via1 $x $pg_bar
}

# NET PCAS
rect metal1 [expr {$column(1) - 1.125}] [expr {$pcas_bar - 0.19}] [expr {$column(4) + 1.125}] $dev(c1,padin)

# NET X
# The drains of xc2 join below the gate bar, where X leaves on metal2.
set x_x [expr {($column(2) + $column(3)) / 2.0}]
foreach c {2 3} {
    lassign [stripvia c$c 1 bottom] x y
    vwire metal2 $x $y $pout_y 0.32
}
hwire metal2 $pout_y $column(2) $column(3) 0.32
square metal2 $column(2) $pout_y 0.32
square metal2 $column(3) $pout_y 0.32

# VDD RAIL
# The PMOS of the lower rows hang from a rail that meets the array ring. One
# n-well covers them and the array, so no narrow well or well gap is left.
set p_left [expr {$ring_left - 0.385}]
set p_right 25.4
rect metal1 $p_left [expr {$rail_y - 0.15}] $p_right [expr {$ring_bottom + 0.15}]
rect nwell $p_left $rail_y $p_right [expr {$ring_bottom - 0.3}]

# Well of the bias PMOS
rect nwell 11.33 [expr {$rail_y - 3.575}] $p_right $rail_y

# BIAS PMOS
device xb5 pfet_01v8 2 2 1 14.85 [expr {$rail_y - 1.655}] bottom top
device xb8 pfet_01v8 1 2 1 23.35 [expr {$rail_y - 1.155}] bottom top
tie xb5 0
tie xb8 1
diode xb5 1

# BIAS NMOS
# Every gate pad sits on one line under the channel, and each ring is
# strapped down to the VSS rail.
proc nrow {name model w l nf x} {
    global npad_y
    device $name $model $w $l $nf $x [expr {$npad_y - $w / 2.0 - 0.12}] top bottom
}
nrow xb6 nfet_01v8 1 2 1 28.14
nrow xb0 nfet_01v8 1 2 1 32.64
nrow xb1 nfet_01v8 1 4 1 38.14

# NET PBN
set pbn_y [expr {$dev(xb5,padin) - 0.21}]
rect metal1 [expr {$dev(xb5,x) - 0.98}] [expr {$pbn_y - 0.2}] \
    [expr {[strip xb6 1] + 0.2}] $dev(xb5,padin)
rect metal1 [expr {$dev(xb8,x) - 0.25}] [expr {$pbn_y - 0.2}] \
    [expr {$dev(xb8,x) + 0.25}] $dev(xb8,padin)
lassign [stripvia xb6 1 bottom] x y
vwire metal2 $x $y $pbn_y 0.32
via1 $x $pbn_y

# NET IB
padbar xb6 [expr {$dev(xb6,x) - 0.98}] [expr {$dev(xb1,x) + 1.98}]
diode xb0 1
tie xb6 0
tie xb0 0
tie xb1 1

# CHANNEL
# Metal2 risers from the rows and metal4 drops from above land on the metal3
# tracks.
proc riser {net x y} {
    global track span
    vwire metal2 $x $y $track($net) 0.32
    via2 $x $track($net)
    lappend span($net) $x
}

proc column4 {net x y} {
    global track span
    vwire metal4 $x $y $track($net) 0.4
    via3 $x $track($net)
    lappend span($net) $x
}

lassign [stripvia xb8 0 bottom] x y
riser PIN $x $y
lassign [stripvia xb1 0 bottom] x y
riser PCAS $x $y

# STEP RESISTOR
# Six 15.6 um legs in a snake extract as l = 90.09. Both ends are at the
# bottom, PIN on the left and PCAS on the right.
box values 0 0 0 0
set unit [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 0.35 l 15.6 nx 6 snake 1 guard 1 full_metal 1 viagb 100]
getcell $unit child 0 0 parent [um $res_x] [um $res_y]

# The generated ends are on li only, so mcon and metal1 are added here.
foreach net {PIN PCAS} dx {-2.075 2.075} {
    set x [expr {$res_x + $dx}]
    rect metal1 [expr {$x - 0.205}] [expr {$res_y - 7.8}] [expr {$x + 0.205}] [expr {$res_y - 5.64}]
    rect viali [expr {$x - 0.115}] [expr {$res_y - 7.7}] [expr {$x + 0.115}] [expr {$res_y - 5.74}]
    set res_pin($net) $x
}

# The array's PIN bar leaves on metal3 and drops on metal4 past the resistor.
set x $res_pin(PIN)
via2 $column(4) $pg_bar
hwire metal3 $pg_bar [expr {$column(4) - 0.25}] [expr {$x + 0.25}] 0.5
via3 $x $pg_bar
stack $x [expr {$res_y - 5.84}]
column4 PIN $x $pg_bar

# The PCAS bar leaves on metal2 under the resistor's PIN end.
set x $res_pin(PCAS)
set y $pcas_bar
via1 [expr {$column(4) + 0.8}] $y
hwire metal2 $y [expr {$column(4) + 0.8}] [expr {$x + 0.16}] 0.32
stack $x $y
column4 PCAS $x $y

# TRACKS
foreach net {PIN PCAS} {
    set xs [lsort -real $span($net)]
    hwire metal3 $track($net) [expr {[lindex $xs 0] - 0.25}] [expr {[lindex $xs end] + 0.25}] 0.5
}

# VSS RAIL
set v_left [expr {$ring_left - 1.8}]
set v_right [expr {$dev(xb1,x) + $dev(xb1,edge) + 0.4}]
hwire metal1 $vss_y $v_left $v_right 0.6
ground xb6 [expr {$dev(xb6,x) - 1.4}]
ground xb0 [expr {$dev(xb0,x) - 1.4}]
ground xb1 [expr {$dev(xb1,x) + 1.4}]

# PORTS
terminal VDD metal1 [expr {$p_left + 0.6}] [expr {$rail_y + 0.3}] 1
terminal VSS metal1 $x_x $vss_y 2
terminal IB metal1 [expr {$dev(xb0,x) + 2.25}] [expr {($dev(xb0,padin) + $dev(xb0,padout)) / 2.0}] 3
terminal PIN metal3 [expr {$res_pin(PIN) - 0.2}] $track(PIN) 4
terminal X metal2 $x_x $pout_y 5

# Steering ports that this block no longer uses, kept so that its port list is the
# channel's.
set index 6
foreach name {PX PX_B PD PD_B} {
    set x [expr {0.8 * ($index - 6)}]
    vwire metal2 $x [expr {$vss_y - 2.2}] [expr {$vss_y - 1.4}] 0.32
    terminal $name metal2 $x [expr {$vss_y - 1.8}] $index
    incr index
}

# WRITE AND CHECK
# The GDS is written before the DRC pass, because a gds write after it leaves
# out the resistor implant (RPM, 86/20) and xrs then reads back as a plain
# poly resistor.
gds write $cell
select top cell
drc style drc(full)
drc check
drc catchup
drc count total
quit -noprompt
