# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pcea_sc.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout]
file mkdir $out
set started [tcl::clock::milliseconds]

source [file join $root layout common.tcl]

# more geometry helpers

proc hwire {layer y width x0 x1} {
    rect $layer $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}]
}

proc vwire {layer x width y0 y1} {
    rect $layer [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1
}

proc via2 {x y} {square $x $y 0.14; sky130::via2_draw}

# via 1 on a diffusion strip, whose neighbour leaves no room for the kit's sideways metal 1
proc strip_via {x y} {
    square $x $y 0.13
    paint via1
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# vias 2 and 3 stacked, with a metal 3 landing large enough for its minimum area
proc via23 {x y} {
    via2 $x $y
    via3 $x $y
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.21}] [expr {$x + 0.3}] [expr {$y + 0.21}]
}

# a summing-plate vertical on metal 3. where another summing plate's wire crosses it, it
# drops to metal 2 under a grounded metal 3 bridge, because even a bare crossing couples
# the two plates by about 0.1 fF. a bridge is tied to the grounded tracks at both sides,
# or by via 3 to the nearest of the grounded lines given.
proc sum_vertical {x width y0 y1 crossings {lines {}}} {

    # bridges, merged where they come close and kept within 0.3 um of the ends
    set spans {}
    set ties {}
    foreach y $crossings {
        set low [expr {$y - $::bridge_half}]
        set high [expr {$y + $::bridge_half}]
        if {[llength $lines]} {
            set near [lindex $lines 0]
            foreach line $lines {
                if {abs($line - $y) < abs($near - $y)} {set near $line}
            }
            set low [expr {min($low, $near - 0.25)}]
            set high [expr {max($high, $near + 0.25)}]
            lappend ties $near
        }
        lappend spans [list [expr {max($low, $y0 - 0.3)}] [expr {min($high, $y1 + 0.3)}]]
    }
    set bridges {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span low high
        if {[llength $bridges] && $low < [lindex $bridges end 1] + 2.0} {
            lset bridges end 1 [expr {max($high, [lindex $bridges end 1])}]
        } else {
            lappend bridges $span
        }
    }
    foreach y [lsort -unique -real $ties] {
        via3 $x $y
    }

    # metal 3 between the drops, metal 2 under the bridges
    set from $y0
    foreach bridge $bridges {
        lassign $bridge low high
        set a [expr {max($low - 0.5, $y0)}]
        set b [expr {min($high + 0.5, $y1)}]
        if {$a > $y0} {
            vwire m3 $x $width $from $a
            via2 $x $a
        }
        vwire m2 $x 0.3 $a $b
        if {$b < $y1} {
            via2 $x $b
        }
        set from $b
        rect m3 [expr {$x - 0.5}] $low [expr {$x + 0.5}] $high
        if {[llength $lines]} continue

        # necks to the side tracks. metal 2 under them keeps neighbouring drops apart.
        foreach side {-1 1} {
            set shield [expr {$x + $side * $::sum_pitch}]
            set outer [expr {$shield + $side * 0.21}]
            rect m3 [expr {$x + $side * 0.5}] $low $outer [expr {$low + 0.3}]
            rect m3 [expr {$x + $side * 0.5}] [expr {$high - 0.3}] $outer $high
            vwire m2 $shield 0.3 $a $b
            via2 $shield [expr {($low + $high) / 2.0}]
        }
    }
    if {$from < $y1} {
        vwire m3 $x $width $from $y1
    }
}

proc pin {net layer x0 y0 x1 y1} {
    lappend ::pins [list $net $layer $x0 $y0 $x1 $y1]
}

# port names of a subcircuit, in order, over its continuation lines
proc ports {file cell} {
    set channel [open $file]
    set words {}
    set inside 0
    while {[gets $channel line] >= 0} {
        if {[regexp "^\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
            set words [lrange [regexp -all -inline {\S+} $line] 2 end]
        } elseif {$inside && [string match +* $line]} {
            lappend words {*}[regexp -all -inline {\S+} [string range $line 1 end]]
        } elseif {$inside} {
            break
        }
    }
    close $channel
    if {$words eq ""} {error "$file has no subcircuit $cell"}
    return $words
}

# unit capacitor, 125 fF

cellname create scratch
load scratch
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit0 w 7.76 l 7.75
set unit [instance list celldef unit0]
cellname create pcea_sc_h
load pcea_sc_h

# unit geometry as the generator draws it: metal 3 over 0..9.62 x 0..8.15 with the
# bottom-plate contact strip on metal 4 at the right. every other column is mirrored, so
# neighbouring columns face each other with like plates.
set unit_w 9.62
set unit_h 8.15
array set top_plate {plain {0.395 7.765} mirrored {1.855 9.225}}
array set strip {plain {9.12 9.6} mirrored {0.02 0.5}}

# array floorplan: six columns and six rows with the dummy ring outside the 4 x 4 core

# common centroid: each capacitor has one corner, two edge and one inner unit, and one
# unit in every row and column (bottom row first)
set pattern {
    {1p 2n 2p 1n}
    {1n 2p 2n 1p}
    {2p 1n 1p 2n}
    {2n 1p 1n 2p}
}

# channel tracks: summing plates between top-plate sides, driven plates between strips.
# every summing track has a grounded track on both sides. the outer ones keep the summing
# plates off the bottom plates of the neighbouring columns, and the inner ones keep them
# off each other. C2's summing plate, still held at VCMI, would take a share of the
# signal switch's charge through any coupling to C1's, which is a gain error.
set sum_order {shield 1p shield 2p shield 2n shield 1n shield}
set plate_order {1p 2p 2n 1n}
set sum_pitch 1.6
set sum_clearance 1.2
set bridge_half 1.5
set sum_gap [expr {$unit_w + 2 * $sum_clearance + 0.42 + $sum_pitch * ([llength $sum_order] - 1)}]
set plate_gap 13.0
set row_pitch 9.40
set column_x {0}
foreach step [list $plate_gap $sum_gap $plate_gap $sum_gap $plate_gap] {
    lappend column_x [expr {[lindex $column_x end] + $step}]
}
proc column_kind {column} {expr {$column % 2 ? "mirrored" : "plain"}}
set array_w [expr {[lindex $column_x end] + $unit_w}]
set array_h [expr {5 * $row_pitch + $unit_h}]

proc sum_track {channel index} {
    expr {[lindex $::column_x $channel] + $::unit_w + $::sum_clearance + 0.21 + $::sum_pitch * $index}
}
proc plate_track {channel index} {
    expr {[lindex $::column_x $channel] + 10.27 + 0.7 * $index}
}

# stub heights inside a row: the left column of a channel uses a, the right one b
set stub_a 2.0
set stub_b 6.0

# rows below the array, centre lines. the summing lines are parted by grounded lines for
# the same reason, at a wider pitch, which keeps down what the grounded lines add to the
# plates' capacitance.

set ring_y -0.9
set band {sum1p shield sum2p shield sum2n shield sum1n shield}
set band_pitch 1.4
set collect_y {}
set shield_y {}
set analog_y {}
set y $ring_y
set index 0
foreach net [concat $band {plate1p plate2p plate2n plate1n shield SUMP shield SUMN shield VCMI
        OUTP OUTN BUSP BUSN VREFP VREFN VCM}] {
    set y [expr {$y - ($index < [llength $band] ? $band_pitch : 0.8)}]
    incr index
    if {$net eq "shield"} {
        lappend shield_y $y
    } elseif {[string is lower [string index $net 0]]} {
        lappend collect_y $net $y
    } else {
        lappend analog_y $net $y
    }
}
set local_y [expr {$y - 1.0}]
set row_y [expr {$local_y - 7.8}]
set vdda_y0 [expr {$row_y + 6.6}]
set vdda_y1 [expr {$row_y + 7.1}]
set drives {SIG1 SIG1B SIG2 SIG2B SP1 SP2 SER FB1 FB1B FB2 FB2B UP1 UP1B MID1 MID1B DN1 DN1B
    UP2 UP2B MID2 MID2B DN2 DN2B RST}
set drive_y {}
foreach net $drives {
    lappend drive_y $net [expr {$row_y - 1.3 - 0.75 * [llength $drive_y] / 2}]
}
set bottom_y [expr {[lindex $drive_y end] - 0.8}]

# switch row: a device is {name model w l nf gate nets}, w for each finger and the nets
# strip by strip from the left

proc strips {nf port cap mirrored} {
    set list {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend list [expr {$i % 2 ? $cap : $port}]
    }
    if {$mirrored} {set list [lreverse $list]}
    return $list
}

proc group {k side} {
    set mirrored [expr {$side eq "n"}]
    set plate plate$k$side
    set sum sum$k$side
    if {$side eq "p"} {
        lassign {BUSP OUTP SUMP} bus output summing
        set to_vrefp UP${k}B
        set to_vrefn DN$k
    } else {
        lassign {BUSN OUTN SUMN} bus output summing
        set to_vrefp DN${k}B
        set to_vrefn UP$k
    }
    set pmos [list \
        [list s${k}${side}p pfet_01v8_lvt 4 0.35 5 SIG${k}B [strips 5 $bus $plate $mirrored]] \
        [list f${k}${side}p pfet_01v8_lvt 4 0.35 4 FB${k}B [strips 4 $output $plate $mirrored]] \
        [list d${k}${side}p pfet_01v8_lvt 4 0.35 2 $to_vrefp [strips 2 VREFP $plate $mirrored]] \
        [list d${k}${side}cp pfet_01v8_lvt 4 0.35 3 MID${k}B [strips 3 VCM $plate $mirrored]]]
    set nmos [list \
        [list s${k}${side}n nfet_01v8_lvt 5 0.15 1 SIG$k [strips 1 $bus $plate $mirrored]] \
        [list f${k}${side}n nfet_01v8_lvt 4 0.15 1 FB$k [strips 1 $output $plate $mirrored]] \
        [list d${k}${side}n nfet_01v8 3 0.15 1 $to_vrefn [strips 1 VREFN $plate $mirrored]] \
        [list d${k}${side}cn nfet_01v8_lvt 3 0.15 1 MID$k [strips 1 VCM $plate $mirrored]] \
        [list p${k}${side} nfet_01v8 4 0.15 1 SP$k [strips 1 VCMI $sum $mirrored]] \
        [list r${k}${side} nfet_01v8 3 0.15 1 SER [strips 1 $summing $sum $mirrored]]]
    if {$mirrored} {
        return [list [lreverse $nmos] [lreverse $pmos]]
    }
    return [list $pmos $nmos]
}

set reset [list \
    {hsp nfet_01v8 1 0.15 1 RST {VCMI SUMP}} \
    {hop nfet_01v8_lvt 2 0.15 1 RST {VCM OUTP}} \
    {hshort nfet_01v8_lvt 2 0.15 1 RST {OUTP OUTN}} \
    {hon nfet_01v8_lvt 2 0.15 1 RST {OUTN VCM}} \
    {hsn nfet_01v8 1 0.15 1 RST {SUMN VCMI}}]

# blocks left to right, and what the gap after each block carries
set blocks [concat [group 1 p] [group 2 p] [list $reset] [group 2 n] [group 1 n]]
set gap_nets {plate1p sum1p plate2p sum2p sum2n plate2n sum1n plate1n}

set block_gap 1.8
set edge_margin 3.0

proc ring_width {device} {
    lassign $device name model w l nf
    if {[string match p* $model]} {
        return [expr {0.64 * $nf + 1.14}]
    }
    return 1.58
}

# x of every block and gap, from the left edge of the row at 0
set cursor $edge_margin
set block_x {}
set descent_x {}
foreach block $blocks {
    set start $cursor
    foreach device $block {
        set cursor [expr {$cursor + [ring_width $device]}]
    }
    lappend block_x $start
    lappend descent_x [expr {$cursor + $block_gap / 2.0}]
    set cursor [expr {$cursor + $block_gap}]
}
set descent_x [lrange $descent_x 0 end-1]
set row_w [expr {$cursor - $block_gap + $edge_margin}]

# the array is centred over the row
set array_x [expr {($row_w - $array_w) / 2.0}]
set left_x 0.0
set right_x $row_w

# capacitor array

set ring_l [expr {$array_x - 0.7}]
set ring_r [expr {$array_x + $array_w + 0.7}]
set ring_t [expr {$array_h + 0.7}]

for {set row 0} {$row < 6} {incr row} {
    for {set column 0} {$column < 6} {incr column} {
        set x [expr {$array_x + [lindex $column_x $column]}]
        set y [expr {$row * $row_pitch}]
        set kind [column_kind $column]
        at $x $y $x $y
        getcell $unit
        if {$kind eq "mirrored"} {sideways}
        lassign $top_plate($kind) top0 top1
        lassign $strip($kind) strip0 strip1

        if {$row == 0 || $row == 5 || $column == 0 || $column == 5} {
            # dummy: plates shorted together and to the ring
            set mid [expr {$y + $unit_h / 2.0}]
            if {$kind eq "plain"} {
                rect m4 [expr {$x + $top1 - 0.3}] [expr {$mid - 0.5}] [expr {$x + $strip0 + 0.2}] [expr {$mid + 0.5}]
            } else {
                rect m4 [expr {$x + $strip1 - 0.2}] [expr {$mid - 0.5}] [expr {$x + $top0 + 0.3}] [expr {$mid + 0.5}]
            }
            set centre [expr {$x + ($top0 + $top1) / 2.0}]
            if {$column == 0} {
                rect m4 [expr {$ring_l - 0.3}] [expr {$mid - 0.5}] [expr {$x + $top0 + 0.3}] [expr {$mid + 0.5}]
            } elseif {$column == 5} {
                rect m4 [expr {$x + $top1 - 0.3}] [expr {$mid - 0.5}] [expr {$ring_r + 0.3}] [expr {$mid + 0.5}]
            } elseif {$row == 0} {
                vwire m4 $centre 1.0 [expr {$ring_y - 0.3}] [expr {$y + 0.8}]
            } else {
                vwire m4 $centre 1.0 [expr {$y + 7.3}] [expr {$ring_t + 0.3}]
            }
            continue
        }

        set cap [lindex $pattern [expr {$row - 1}] [expr {$column - 1}]]
        set sum_index [lsearch $sum_order $cap]
        set plate_index [lsearch $plate_order $cap]
        if {$kind eq "plain"} {
            # summing plate to the channel at the left, driven plate to the right
            set track [expr {$array_x + [sum_track [expr {$column - 1}] $sum_index]}]
            set ys [expr {$y + $stub_b}]
            hwire m4 $ys 0.42 [expr {$track - 0.21}] [expr {$x + $top0 + 0.5}]
            via3 $track $ys
            lappend stubs([expr {$column - 1}]) $sum_index $ys 1
            set track [expr {$array_x + [plate_track $column $plate_index]}]
            set yp [expr {$y + $stub_a}]
            hwire m3 $yp 0.4 [expr {$x + $unit_w - 0.3}] [expr {$track + 0.19}]
            via2 $track $yp
        } else {
            set track [expr {$array_x + [sum_track $column $sum_index]}]
            set ys [expr {$y + $stub_a}]
            hwire m4 $ys 0.42 [expr {$x + $top1 - 0.5}] [expr {$track + 0.21}]
            via3 $track $ys
            lappend stubs($column) $sum_index $ys -1
            set track [expr {$array_x + [plate_track [expr {$column - 1}] $plate_index]}]
            set yp [expr {$y + $stub_b}]
            hwire m3 $yp 0.4 [expr {$track - 0.19}] [expr {$x + 0.3}]
            via2 $track $yp
        }
    }
}

# dummy ring on metal 4
hwire m4 $ring_y 0.6 $left_x $right_x
set cover_y [expr {$ring_t + 0.9 + 0.8 * 4}]
hwire m4 $ring_t 0.6 [expr {$ring_l - 0.3}] [expr {$ring_r + 0.3}]
hwire m4 $cover_y 0.4 [expr {$ring_l - 0.3}] [expr {$ring_r + 0.3}]
vwire m4 $ring_l 0.6 $ring_y $cover_y
vwire m4 $ring_r 0.6 $ring_y $cover_y

# grounded metal 4 between rows
for {set row 0} {$row < 5} {incr row} {
    hwire m4 [expr {$row * $row_pitch + ($unit_h + $row_pitch) / 2.0}] 0.5 $ring_l $ring_r
}

# channel tracks, all of one length in each kind. the summing plates meet below the
# array. the driven plates meet above it, and only the middle channel goes on down, which
# keeps the outer strip channels clear of the summing plates' way down to the switches.
# the summing tracks end at the highest stub, so that no drop leaves a sliver of metal 3
# above it.
array set collect $collect_y
set track_top [expr {4 * $row_pitch + max($stub_a, $stub_b) + 0.21}]
set sum_bottom [expr {$collect(sum1n) - 0.21}]
set plate_bottom [expr {$collect(plate1n) - 0.2}]
set plate_low [expr {$row_pitch + 1.0}]
foreach cap $plate_order index {0 1 2 3} {
    set high($cap) [expr {$ring_t + 0.9 + 0.8 * $index}]
}
set plate_top [expr {$high(1n) + 0.2}]
proc foreign_lines {net} {
    lmap other {sum1p sum2p sum2n sum1n} {
        if {$other eq $net} continue
        set ::collect($other)
    }
}
foreach channel {1 3} {
    set index 0
    foreach cap $sum_order {
        set x [expr {$array_x + [sum_track $channel $index]}]
        if {$cap eq "shield"} {
            vwire m3 $x 0.42 $sum_bottom $track_top
            via3 $x [lindex $shield_y 0]
        } else {
            # a stub from the left column passes the tracks before its own, one from the
            # right column those after it
            set crossings [foreign_lines sum$cap]
            foreach {other y direction} $stubs($channel) {
                if {($index - $other) * $direction > 0} {
                    lappend crossings $y
                }
            }
            sum_vertical $x 0.42 $sum_bottom $track_top $crossings
            via3 $x $collect(sum$cap)
            lappend ends(sum) $x
        }
        incr index
    }
}
foreach channel {0 2 4} {
    foreach cap $plate_order index {0 1 2 3} {
        set x [expr {$array_x + [plate_track $channel $index]}]
        via23 $x $high($cap)
        if {$channel == 2} {
            vwire m2 $x 0.3 $plate_bottom $plate_top
            via23 $x $collect(plate$cap)
            lappend ends(plate) $x
        } else {
            vwire m2 $x 0.3 $plate_low $plate_top
        }
    }
}
foreach cap $plate_order {
    hwire m4 $high($cap) 0.4 [expr {$array_x + [plate_track 0 0] - 0.5}] [expr {$array_x + [plate_track 4 3] + 0.5}]
}

# shields and the lines of the low-impedance ports, the full width of the cell
foreach y $shield_y {
    hwire m4 $y 0.4 $left_x $right_x
}
array set analog $analog_y
foreach {net y} $analog_y {
    if {$net ni {SUMP SUMN}} {
        hwire m4 $y 0.4 $left_x $right_x
    }
}

# switch row

set devices {}
foreach block $blocks x $block_x {
    set count [llength $block]
    set index 0
    foreach device $block {
        lassign $device name model w l nf gate nets
        set width [ring_width $device]
        set last [expr {$index == $count - 1}]
        at $x $row_y $x $row_y
        if {[string match p* $model]} {
            set ties {viagt 0}
        } else {
            set ties {viagb 100}
        }
        # the generator names a cell by a short hash of its parameters, which collides for
        # near sizes and then paints over the older cell. a tag unique to the device gives
        # every device a cell of its own, and a repeated name stops the build.
        magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf \
            topc 0 botc 1 grc $last {*}$ties tag pcea_$name
        set def [instance list celldef $name]
        if {[info exists drawn($def)]} {error "cell name $def drawn twice"}
        set drawn($def) $name
        lappend devices [list $name $model $w $l $nf $gate $nets [expr {$x + $width / 2.0}]]
        set x [expr {$x + $width}]
        incr index
    }
}

array set drive $drive_y
foreach device $devices {
    lassign $device name model w l nf gate nets cx
    if {[string match p* $model]} {
        set pitch 0.64
        set strip_top [expr {$row_y + 0.835 + $w}]
        set gate_y [expr {$row_y + 0.515}]
        set half [expr {0.32 * ($nf - 1) + 0.155}]
        hwire m1 $gate_y 0.23 [expr {$cx - $half}] [expr {$cx + $half}]
    } else {
        set pitch 0.44
        set strip_top [expr {$row_y + 0.785 + $w}]
        set gate_y [expr {$row_y + 0.51}]
        # the kit's gate contact alone is under the metal 1 minimum area
        hwire m1 $gate_y 0.26 [expr {$cx - 0.18}] [expr {$cx + 0.18}]
    }

    # gate down to its drive line
    via1 $cx $gate_y
    vwire m2 $cx 0.26 [expr {$drive($gate) - 0.2}] [expr {$gate_y + 0.2}]
    via2 $cx $drive($gate)

    # each strip up to its line
    set i 0
    foreach net $nets {
        set x [expr {$cx + ($i - $nf / 2.0) * $pitch}]
        incr i
        set yv [expr {$strip_top - 0.3}]
        strip_via $x $yv
        if {[info exists analog($net)]} {
            set yl $analog($net)
            via23 $x $yl
        } else {
            set yl $local_y
            via2 $x $yl
        }
        vwire m2 $x 0.26 [expr {$yv - 0.2}] [expr {$yl + 0.2}]
        lappend reach($net) $x
    }
}

# Collecting lines of one kind are all as long as the farthest track or descent of that
# kind. The OTA's inputs run from the farthest series switch to the right edge, both
# over the same length.
foreach net $gap_nets x $descent_x {
    lappend ends([string range $net 0 end-2]) $x
}
foreach {net y} $collect_y {
    set xs $ends([string range $net 0 end-2])
    hwire m4 $y 0.4 [expr {[tcl::mathfunc::min {*}$xs] - 0.5}] [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
}
set xs [concat $reach(SUMP) $reach(SUMN)]
foreach net {SUMP SUMN} {
    hwire m4 $analog($net) 0.4 [expr {[tcl::mathfunc::min {*}$xs] - 0.5}] $right_x
}

# local lines join each capacitor's strips to its descent from the collecting lines
set labels {}
foreach net $gap_nets x $descent_x {
    set xs [concat $reach($net) $x]
    hwire m3 $local_y 0.4 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    if {[string match sum* $net]} {
        set top $collect(sum1p)
    } else {
        set top $collect(plate1p)
    }
    if {[string match sum* $net]} {
        sum_vertical $x 0.4 $local_y [expr {$top + 0.2}] [foreign_lines $net] [lrange $shield_y 0 3]
    } else {
        vwire m3 $x 0.4 $local_y [expr {$top + 0.2}]
    }
    via3 $x $collect($net)
    lappend labels $net m3 [expr {$x - 0.2}] [expr {$local_y - 0.2}] [expr {$x + 0.2}] [expr {$local_y + 0.2}]
}

# rails
set vss_y0 [expr {$row_y - 0.5}]
rect m1 $left_x $vss_y0 $right_x [expr {$row_y + 0.115}]
rect m1 $left_x $vdda_y0 $right_x $vdda_y1

# neighbouring n devices share ring sides, and the contact areas that the generator
# leaves on their bottom rings stop 0.02 um apart, which Magic's rules see as too close.
# one contact area along each block's bottom ring closes them up.
foreach block $blocks x $block_x {
    if {![string match n* [lindex $block 0 1]]} continue
    set width 0
    foreach device $block {set width [expr {$width + [ring_width $device]}]}
    rect mcon [expr {$x + 0.17}] [expr {$row_y - 0.085}] [expr {$x + $width - 0.17}] [expr {$row_y + 0.085}]
}

# n-well ties: contacts on each p block's top ring and metal 1 up to the rail
foreach block $blocks x $block_x {
    set device [lindex $block 0]
    if {![string match p* [lindex $device 1]]} continue
    set width 0
    foreach device $block {set width [expr {$width + [ring_width $device]}]}
    set y [expr {$row_y + 5.31}]
    rect m1 [expr {$x + 0.1}] [expr {$y - 0.145}] [expr {$x + $width - 0.1}] $vdda_y1
    for {set xc [expr {$x + 0.4}]} {$xc < $x + $width - 0.3} {set xc [expr {$xc + 0.5}]} {
        square $xc $y 0.085
        paint mcon
    }
}

# VSS spines at both edges: dummy ring, shields and the rail
foreach x [list [expr {$left_x + 1.0}] [expr {$right_x - 1.0}]] {
    vwire m3 $x 0.42 $row_y $ring_y
    foreach y [concat $ring_y $shield_y] {
        via3 $x $y
    }
    via2 $x $row_y
    via1 $x $row_y
}

# drive lines, each with a pin on the bottom edge
set pitch [expr {($right_x - $left_x - 6.0) / ([llength $drives] - 1)}]
foreach net $drives {
    set y $drive($net)
    hwire m3 $y 0.4 [expr {$left_x + 1.5}] [expr {$right_x - 1.5}]
    set x [expr {$left_x + 3.0 + $pitch * [lsearch $drives $net]}]
    via3 $x $y
    vwire m4 $x 0.4 $bottom_y [expr {$y + 0.2}]
    pin $net m4 [expr {$x - 0.2}] $bottom_y [expr {$x + 0.2}] [expr {$bottom_y + 0.4}]
}

# analog pins: inputs and references on the left, OTA side on the right
foreach net {BUSP BUSN VREFP VREFN VCM VCMI} {
    set y $analog($net)
    pin $net m4 $left_x [expr {$y - 0.2}] [expr {$left_x + 0.4}] [expr {$y + 0.2}]
}
foreach net {SUMP SUMN OUTP OUTN} {
    set y $analog($net)
    pin $net m4 [expr {$right_x - 0.4}] [expr {$y - 0.2}] $right_x [expr {$y + 0.2}]
}
pin VDDA m1 $left_x $vdda_y0 [expr {$left_x + 0.5}] $vdda_y1
pin VSS m1 $left_x $vss_y0 [expr {$left_x + 0.5}] [expr {$row_y + 0.115}]

# flatten, label the ports in the schematic's order, and save

flatten pcea_sc
load pcea_sc
cellname delete pcea_sc_h
label_ports pcea_sc [ports [file join $root spice pcea_sc.sp] pcea_sc] $pins
foreach {net layer x0 y0 x1 y1} $labels {
    at $x0 $y0 $x1 $y1
    label $net c $layer
}
select top cell
lassign [select bbox] bx0 by0 bx1 by1
select clear
puts [format "CELL pcea_sc %.2f x %.2f um, %.1f s" [expr {($bx1 - $bx0) / 200.0}] \
    [expr {($by1 - $by0) / 200.0}] [expr {([tcl::clock::milliseconds] - $started) / 1000.0}]]
save [file join $out pcea_sc]
gds write [file join $out pcea_sc.gds]
quit -noprompt
