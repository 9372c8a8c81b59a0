proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 0.32
    square metal2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square metal2 $x $y 0.4
    square metal3 $x $y 0.5
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square metal3 $x $y 0.5
    square metal4 $x $y 0.4
    square via3 $x $y 0.32
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
}

# CHANNEL TRACKS
# A terminal reaches its net's horizontal track, set in the script's track
# array, and the track's span is kept in span for drawing it later.
proc rise {name pad} {
    global track span
    lassign $pad x y
    via1 $x $y
    vwire metal2 $x $y $track($name) 0.32
    via2 $x $track($name)
    lappend span($name) $x
}

proc drop {name pad} {
    global track span
    lassign $pad x y
    stack $x $y
    vwire metal4 $x $y $track($name) 0.4
    via3 $x $track($name)
    lappend span($name) $x
}
