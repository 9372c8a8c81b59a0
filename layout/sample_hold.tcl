# TOP CELL
# A sample_hold.mag left by an earlier run would be loaded and drawn over.
file delete -force sample_hold.mag
load sample_hold -silent
box values 0 0 0 0

# HELPERS
proc um {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {x y half} {
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
}

proc via1 {x y} {
    square $x $y 0.13
    sky130::via1_draw
}

proc via2 {x y} {
    square $x $y 0.14
    sky130::via2_draw
}

proc via3 {x y} {
    square $x $y 0.16
    sky130::via3_draw
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
    label $name center $layer
    port make $index
}

# DEVICE CELLS
# Every device is one finger in its own guard ring, with the gate contact on
# top and the ring's metal1 on the bottom side.
proc device {type args} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__$type nf 1 m 1 \
        guard 1 full_metal 1 topc 1 botc 0 viagb 100 viagate 100 {*}$args]
}

# The VI switches contact 15% of each finger, with one mcon on each side.
# Contacts over the full width put 1.3 fF (n) and 1.8 fF (p) between VI and
# the held node in the extracted netlist.
set cell(n8)  [device nfet_01v8_lvt w 8 l 0.15 diffcov 15 viasrc 1 viadrn 1]
set cell(p8)  [device pfet_01v8_lvt w 8 l 0.35 diffcov 15 viasrc 1 viadrn 1]
set cell(n6)  [device nfet_01v8_lvt w 6.4 l 0.15 viasrc 100 viadrn 100]
set cell(p12) [device pfet_01v8_lvt w 12.8 l 0.35 viasrc 100 viadrn 100]
set cell(n1)  [device nfet_01v8_lvt w 1 l 0.15 viasrc 1 viadrn 1]
set cell(p2)  [device pfet_01v8_lvt w 2 l 0.35 viasrc 1 viadrn 1]
set cell(cap) [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 22.4 l 22.4]

# Offsets in the generated cells, in um from the device centre: well
# half-height, gate pad (y span and half-width), ring metal1 (y span and
# half-width) and source and drain pads (y span, inner and outer x).
set shape(n8)  {well 4.895 gate {4.005 4.235} gatex 0.145 bar {-4.745 -4.515} barx 0.765 pad {-0.30 -0.01} padx {0.105 0.335}}
set shape(p8)  {well 4.92 gate {4.025 4.255} gatex 0.155 bar {-4.77 -4.54} barx 0.865 pad {-0.325 -0.035} padx {0.205 0.435}}
set shape(n6)  {well 4.095 gate {3.205 3.435} gatex 0.145 bar {-3.945 -3.715} barx 0.765 pad {-3.355 3.045} padx {0.105 0.335}}
set shape(p12) {well 7.32 gate {6.425 6.655} gatex 0.155 bar {-7.17 -6.94} barx 0.865 pad {-6.58 6.22} padx {0.205 0.435}}
set shape(n1)  {well 1.395 gate {0.505 0.735} gatex 0.145 bar {-1.245 -1.015} barx 0.765 pad {-0.30 -0.01} padx {0.105 0.335}}
set shape(p2)  {well 1.92 gate {1.025 1.255} gatex 0.155 bar {-1.77 -1.54} barx 0.865 pad {-0.325 -0.035} padx {0.205 0.435}}

proc well {kind} {
    global shape
    return [dict get $shape($kind) well]
}

proc gate_offset {kind} {
    global shape
    lassign [dict get $shape($kind) gate] low high
    return [expr {($low + $high) / 2.0}]
}

# PLACEMENT
# A device is centred at (x, y), and flip turns it upside down.
proc place {name kind x y {flip 0}} {
    global cell inst
    box values 0 0 0 0
    if {$flip} {
        getcell $cell($kind) v child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell($kind) child 0 0 parent [um $x] [um $y]
    }
    set inst($name) [list $kind $x $y $flip]
}

proc xof {name} {
    global inst
    return [lindex $inst($name) 1]
}

proc param {name key} {
    global inst shape
    return [dict get $shape([lindex $inst($name) 0]) $key]
}

proc yspan {name key} {
    global inst shape
    lassign $inst($name) kind x y flip
    lassign [dict get $shape($kind) $key] low high
    if {$flip} {
        return [list [expr {$y - $high}] [expr {$y - $low}]]
    }
    return [list [expr {$y + $low}] [expr {$y + $high}]]
}

proc ymid {name key} {
    lassign [yspan $name $key] low high
    return [expr {($low + $high) / 2.0}]
}

proc wellspan {name} {
    global inst
    set y [lindex $inst($name) 2]
    set half [param $name well]
    return [list [expr {$y - $half}] [expr {$y + $half}]]
}

proc pad {name side} {
    set x [xof $name]
    lassign [param $name padx] inner outer
    lassign [yspan $name pad] y1 y2
    if {$side eq "left"} {
        return [list [expr {$x - $outer}] $y1 [expr {$x - $inner}] $y2]
    }
    return [list [expr {$x + $inner}] $y1 [expr {$x + $outer}] $y2]
}

proc gatebox {name {extra 0}} {
    set x [xof $name]
    set half [param $name gatex]
    lassign [yspan $name gate] y1 y2
    return [list [expr {$x - $half}] $y1 [expr {$x + $half}] [expr {$y2 + $extra}]]
}

# Metal1 from a pad sideways to x
proc strap {name side x} {
    lassign [pad $name $side] x1 y1 x2 y2
    if {$side eq "left"} {
        rect metal1 $x $y1 $x2 $y2
    } else {
        rect metal1 $x1 $y1 $x $y2
    }
}

# FLOORPLAN
# Columns from west to east: VDD spine, VI bus, VSS shield, VI switches,
# held-node bar, dummies and selects, BUF_IN bar, VSS spine, capacitors.
# VI stays on metal2 west of the switches, so no held node runs beside it.
set vdd_spine {0.0 0.8}
set vi_bus {1.4 2.0}
set shield {2.6 3.2}
set xs 4.8
set held_bar {6.6 7.1}
set xd 8.6
set buf_bar {10.2 10.7}
set vss_spine {11.4 12.2}
set cap_x [expr {[lindex $vss_spine 1] + 12.13}]  ;# bottom plate meets the spine

# Wells of unlike type are kept this far apart, wells of one type abut.
set gap 0.4

# FOLLOWER
set y_fn 2.2
set y_fp [expr {$y_fn + [well n1] + $gap + [well p2]}]
place fn n1 $xs $y_fn
place fp p2 $xs $y_fp

# CAPACITOR GROUPS
# The two p switch fingers face each other with their gates, and each dummy
# sits level with the switch gate it shares. Every gate net is then one
# straight metal2 line.
proc group {tag base} {
    global xs xd gap
    set y_p1 [expr {$base + 2 * [well p8]}]
    set y_n [expr {$y_p1 + [well p8] + $gap + [well n8]}]
    place sw${tag}p2 p8 $xs $base
    place sw${tag}p1 p8 $xs $y_p1 1
    place sw${tag}n n8 $xs $y_n

    set gate_n [ymid sw${tag}n gate]
    set gate_p [expr {$base + [well p8]}]
    set y_dn [expr {$gate_p - [gate_offset n6]}]
    place dum${tag}p p12 $xd [expr {$gate_n - [gate_offset p12]}]
    place dum${tag}n n6 $xd $y_dn
    place sel${tag}n n1 $xd [expr {$y_dn + [well n6] + [well n1]}]
    place sel${tag}p p2 $xd [expr {$y_dn - [well n6] - $gap - [well p2]}]
}

set group_b [expr {$y_fp + [well p2] + [well p8]}]
group b $group_b
set b_low [lindex [wellspan selbp] 0]
set b_high [lindex [wellspan dumbp] 1]

# Group A is stacked so that its select p well abuts the dummy p well below.
set group_a [expr {$group_b + $b_high - $b_low}]
group a $group_a
set top [lindex [wellspan dumap] 1]

set cap_y [expr {($b_low + $b_high) / 2.0}]
place cap_b cap $cap_x $cap_y
place cap_a cap $cap_x [expr {$cap_y + $group_a - $group_b}]

# VI
lassign $vi_bus vi_left vi_right
foreach name {fn fp swbp2 swbp1 swbn swap2 swap1 swan} {
    lassign [pad $name left] x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    set x [expr {$x1 - 0.015}]  ;# keeps the via's metal1 clear of the held pad
    via1 $x $y
    rect metal2 $vi_left [expr {$y - 0.13}] $x [expr {$y + 0.13}]
}
rect metal2 $vi_left [lindex [pad fn left] 1] $vi_right [lindex [pad swan left] 3]

# HELD NODES
lassign $held_bar held_left held_right
set held_x [expr {($held_left + $held_right) / 2.0}]
foreach tag {a b} base [list $group_a $group_b] {
    foreach name "sw${tag}p2 sw${tag}p1 sw${tag}n" {
        strap $name right $held_left
    }
    foreach name "dum${tag}n dum${tag}p sel${tag}n sel${tag}p" {
        set y [ymid $name pad]
        set inner [lindex [param $name padx] 0]
        rect metal1 $held_right [expr {$y - 0.15}] [expr {[xof $name] - $inner}] [expr {$y + 0.15}]
    }
    set low [lindex [pad sel${tag}p left] 1]
    set high [lindex [pad sw${tag}n right] 3]
    rect metal1 $held_left $low $held_right $high
    label C[string toupper $tag] center metal1

    # Dummy drain and source joined below the diffusion
    foreach name "dum${tag}n dum${tag}p" {
        set outer [lindex [param $name padx] 1]
        set y [lindex [yspan $name pad] 0]
        rect metal1 [expr {[xof $name] - $outer}] [expr {$y - 0.18}] [expr {[xof $name] + $outer}] $y
    }

    # Up to the top plate, clear of the gate lines and VDD ties across the bar
    set y [expr {$base + 1.0}]
    via1 $held_x $y
    via2 $held_x $y
    via3 $held_x $y
    square $held_x $y 0.3
    paint metal3
    rect metal4 [expr {$held_x - 0.3}] [expr {$y - 0.3}] [expr {$cap_x - 11.6}] [expr {$y + 0.3}]
}

# BUFFER INPUT
lassign $buf_bar buf_left buf_right
foreach name {fn fp selbn selbp selan selap} {
    strap $name right $buf_left
}
rect metal1 $buf_left [lindex [pad fn right] 1] $buf_right [lindex [pad selan right] 3]

# GATES
foreach tag {a b} {
    lassign [gatebox sw${tag}p2] x1 y1 x2 y2
    lassign [gatebox sw${tag}p1] u1 v1 u2 v2
    rect metal1 $x1 $y1 $x2 $v2
    set y [expr {($y1 + $v2) / 2.0}]
    via1 $xs $y
    via1 $xd [ymid dum${tag}n gate]
    rect metal2 $xs [expr {$y - 0.15}] $xd [expr {$y + 0.15}]

    set y [ymid sw${tag}n gate]
    via1 $xs $y
    via1 $xd [ymid dum${tag}p gate]
    rect metal2 $xs [expr {$y - 0.15}] $xd [expr {$y + 0.15}]
}

# SUPPLIES
lassign $shield shield_left shield_right
lassign $vdd_spine vdd_left vdd_right
lassign $vss_spine vss_left vss_right

# n rings of the switch column tie to the shield on metal1
foreach name {fn swbn swan} {
    lassign [yspan $name bar] y1 y2
    rect metal1 $shield_right $y1 [expr {$xs - 0.7}] $y2
}

# p rings run west to the VDD spine and the other n rings east to the VSS
# spine, on metal3
foreach name {fp swbp2 swbp1 swap2 swap1 dumbp dumap selbp selap dumbn duman selbn selan} {
    set x [xof $name]
    set y [ymid $name bar]
    via1 $x $y
    via2 $x $y
    if {[string match *n $name]} {
        rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] $vss_left [expr {$y + 0.2}]
    } else {
        rect metal3 $vdd_right [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

rect metal1 $shield_left 0 $shield_right $top
rect metal1 $shield_left 0 $vss_right 0.5
via1 [expr {$vss_left + 0.4}] 0.25
via2 [expr {$vss_left + 0.4}] 0.25
rect metal3 $vss_left 0 $vss_right $top
rect metal3 $vdd_left [expr {[ymid fp bar] - 0.2}] $vdd_right [expr {[ymid swap1 bar] + 0.2}]

# PORTS
pin VDD metal3 $vdd_left 30 $vdd_right 31 1
pin VSS metal3 $vss_left 2 $vss_right 3 2
pin VI metal2 $vi_left 30 $vi_right 31 3
pin BUF_IN metal1 $buf_left 30 $buf_right 31 4
set index 5
foreach tag {a b} {
    set name S[string toupper $tag]
    set y [ymid sw${tag}n gate]
    pin $name metal2 [expr {$xs + 1.0}] [expr {$y - 0.15}] [expr {$xs + 1.5}] [expr {$y + 0.15}] $index
    set y [ymid dum${tag}n gate]
    pin ${name}_B metal2 [expr {$xd - 1.0}] [expr {$y - 0.15}] [expr {$xd - 0.5}] [expr {$y + 0.15}] [expr {$index + 1}]
    incr index 2
}

# Label pads on single gates are made taller to meet the metal1 minimum area.
foreach tag {a b} {
    set name SEL[string toupper $tag]
    pin $name metal1 {*}[gatebox sel${tag}n 0.2] $index
    pin ${name}_B metal1 {*}[gatebox sel${tag}p 0.2] [expr {$index + 1}]
    incr index 2
}
pin FOL metal1 {*}[gatebox fn 0.2] 13
pin FOL_B metal1 {*}[gatebox fp 0.2] 14

# CHECK AND WRITE
select top cell
drc style drc(full)
drc check
drc catchup
drc count total
gds write sample_hold.gds
quit -noprompt
