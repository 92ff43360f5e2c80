# geometry helpers, in um on the 5 nm grid

proc g5 {v} {
    format %.3f [expr {round($v * 200) / 200.0}]
}

proc at {x0 y0 x1 y1} {
    box values [g5 [expr {min($x0, $x1)}]]um [g5 [expr {min($y0, $y1)}]]um \
        [g5 [expr {max($x0, $x1)}]]um [g5 [expr {max($y0, $y1)}]]um
}

proc rect {layer x0 y0 x1 y1} {
    at $x0 $y0 $x1 $y1
    paint $layer
}

proc square {x y half} {
    at [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {square $x $y 0.13; sky130::via1_draw}
proc via3 {x y} {square $x $y 0.16; sky130::via3_draw}

# Labels every port of a cell, in the order given, on each pin that pins lists for it
# ({net layer x0 y0 x1 y1}), and numbers the ports in that order.
proc label_ports {cell ports pins} {
    set index 1
    foreach port $ports {
        set found [lsearch -all -inline -index 0 $pins $port]
        if {$found eq ""} {error "$cell: no pin for $port"}
        foreach item $found {
            lassign $item net layer x0 y0 x1 y1
            at $x0 $y0 $x1 $y1
            label $port c $layer
            port make $index
        }
        incr index
    }
}
