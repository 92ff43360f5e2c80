# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/stage_core.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout]
set started [tcl::clock::milliseconds]
addpath $out

source [file join $root layout common.tcl]


# a run of wire between two points on one axis, 0.4 um wide unless told
proc run {layer x0 y0 x1 y1 {width 0.4}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - $h}] [expr {min($y0, $y1) - $h}] \
        [expr {max($x0, $x1) + $h}] [expr {max($y0, $y1) + $h}]
}

# a metal 4 path through corner points, dropping to metal 3 where a point is marked 3:
# {x y} stays on metal 4, {x y 3} starts a metal 3 run there
proc path {points} {
    set layer m4
    set previous {}
    foreach point $points {
        lassign $point x y change
        if {$previous ne ""} {
            lassign $previous px py
            run $layer $px $py $x $y
        }
        if {$change eq "3" && $layer eq "m4"} {
            via3 $x $y
            set layer m3
        } elseif {$change eq "4" && $layer eq "m3"} {
            via3 $x $y
            set layer m4
        }
        set previous $point
    }
}

# leaves and their pins, as the leaf scripts labelled them. a label can be narrower than
# its line, so a tall pin takes its width from the metal under the label's middle.

proc read_pins {cell} {
    set channel [open [file join $::out $cell.mag]]
    set text [read $channel]
    close $channel
    set pins {}
    foreach {- layer x0 y0 x1 y1 name} [regexp -all -inline -line \
            {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $text] {
        if {[dict exists $pins $name]} continue
        if {$y1 - $y0 > $x1 - $x0} {
            regexp "<< $layer >>\n((?:rect.*\n)+)" $text - rects
            set xm [expr {($x0 + $x1) / 2.0}]
            set ym [expr {($y0 + $y1) / 2.0}]
            foreach {- a b c d} [regexp -all -inline -line {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $rects] {
                if {$a <= $xm && $xm <= $c && $b <= $ym && $ym <= $d} {
                    lassign [list $a $c] x0 x1
                    break
                }
            }
        }
        dict set pins $name [lmap v [list $x0 $y0 $x1 $y1] {expr {$v * 0.005}}]
    }
    return $pins
}

proc place {cell name x y {orient ""}} {
    set ::pins($name) [read_pins $cell]
    set ::placed($name) [list $x $y $orient]
    box 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [g5 $x]um [g5 $y]um
    } else {
        getcell $cell $orient child 0 0 parent [g5 $x]um [g5 $y]um
    }
    identify $name
}

# pin rectangle in stage_core coordinates
proc pin {name net} {
    lassign $::placed($name) x y orient
    lassign [dict get $::pins($name) $net] x0 y0 x1 y1
    switch $orient {
        v {return [list [expr {$x + $x0}] [expr {$y - $y1}] [expr {$x + $x1}] [expr {$y - $y0}]]}
        180 {return [list [expr {$x - $x1}] [expr {$y - $y1}] [expr {$x - $x0}] [expr {$y - $y0}]]}
    }
    list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]
}

proc px {name net} {
    lassign [pin $name $net] x0 y0 x1 y1
    expr {($x0 + $x1) / 2.0}
}

proc py {name net} {
    lassign [pin $name $net] x0 y0 x1 y1
    expr {($y0 + $y1) / 2.0}
}

proc top {name net} {lindex [pin $name $net] 3}
proc bottom {name net} {lindex [pin $name $net] 1}

proc label_port {net layer x0 y0 x1 y1} {
    lappend ::ports [list $net $layer $x0 $y0 $x1 $y1]
}

# a leaf's bounding box in its own coordinates, as placed with orient
proc extent {cell {orient ""}} {
    cellname create scratch
    load scratch
    box 0 0 0 0
    if {$orient eq ""} {getcell $cell child 0 0 parent 0 0} else {getcell $cell $orient child 0 0 parent 0 0}
    set bbox [lmap v [box values] {expr {$v * 0.005}}]
    load stage_core
    cellname delete scratch
    return $bbox
}

cellname create stage_core
load stage_core

# floorplan: the capacitor network on the left, gap 1, the amplifier with its input pair
# facing the summing lines, gap 2, and the boosters in a column; the cmfb sits under the
# amplifier. the amplifier is flipped so that INN sits above INP, as SUMP sits above SUMN.

place pcea_sc xsc 0 0
lassign [pin xsc SUMP] - - sc_right
set sum_mid [expr {([py xsc SUMP] + [py xsc SUMN]) / 2.0}]

# the summing lines part symmetrically about their middle, so the two are of one length
lassign [extent ota_core v] core_x0 core_y0 core_x1 core_y1
set pins(probe) [read_pins ota_core]
lassign [dict get $pins(probe) INP] - inp_y0 - inp_y1
lassign [dict get $pins(probe) INN] - inn_y0 - inn_y1
set core_x [expr {$sc_right + 6.0 - $core_x0}]
set core_y [expr {$sum_mid + ($inp_y0 + $inp_y1 + $inn_y0 + $inn_y1) / 4.0}]
place ota_core xcore $core_x $core_y v

# five lanes under the amplifier carry the cmfb's lines. the cmfb is turned round, which
# puts its OUTP pin on the far side and evens out the two outputs' wiring.
set lane_top [expr {$core_y + $core_y0 - 0.75}]
lassign [extent ota_cmfb 180] cmfb_x0 cmfb_y0 cmfb_x1 cmfb_y1
set cmfb_y [expr {$lane_top - 4.0 - 0.9 - $cmfb_y1}]
place ota_cmfb xcmfb $core_x $cmfb_y 180

# boosters in a column beside the amplifier: the nboost with its VBN stub level with the
# core's, which brings FP, FN and GNN within reach of the core's lines, and the pboost flipped
# under it, which puts its SP and SN stubs at the foot of the core's SP and SN lines
lassign [extent ota_pboost v] pboost_x0 pboost_y0 pboost_x1 pboost_y1
lassign [extent ota_nboost] nboost_x0 nboost_y0 nboost_x1 nboost_y1
set column_x [expr {$core_x + $core_x1 + 6.2 - $pboost_x0}]
set pins(probe) [read_pins ota_nboost]
lassign [dict get $pins(probe) VBN] - y0 - y1
set nboost_y [expr {[py xcore VBN] - ($y0 + $y1) / 2.0}]
place ota_nboost xnboost $column_x $nboost_y
set pboost_y [expr {$nboost_y + $nboost_y0 - 1.5 - $pboost_y1}]
place ota_pboost xpboost $column_x $pboost_y v

# gap 1, from pcea_sc: tracks down to the lanes under the amplifier, the summing lines'
# jogs, and VBN's track. a track further from pcea_sc turns into a higher lane, so none
# crosses another, and CMC runs between the outputs in both.
set track_x [dict create VCM [expr {$sc_right + 0.8}] OUTN [expr {$sc_right + 1.6}] \
    CMC [expr {$sc_right + 2.4}] OUTP [expr {$sc_right + 3.2}] VBN [expr {$sc_right + 5.6}]]
set lane_y [dict create VBN $lane_top OUTP [expr {$lane_top - 1.0}] CMC [expr {$lane_top - 2.0}] \
    OUTN [expr {$lane_top - 3.0}] VCM [expr {$lane_top - 4.0}]]

# summing lines: they part about the grounded line between them, each by the same jog on
# metal 3, so the two are of one length
set part_x [expr {$sc_right + 4.0}]
foreach {from to x} [list SUMP INN $part_x SUMN INP [expr {$part_x + 0.8}]] {
    set y [py xsc $from]
    set yc [py xcore $to]
    set xc [px xcore $to]
    path [list [list [expr {$sc_right - 0.2}] $y] [list $x $y 3] [list $x $yc 4] [list $xc $yc]]
    via3 $xc $yc
}
run m4 [expr {$sc_right - 0.2}] $sum_mid [expr {$part_x - 0.8}] $sum_mid

# the cmfb's VCM and CMC pins are 0.3 um apart, so their extensions are narrower than a line
proc to_cmfb {net start} {
    set x [dict get $::track_x $net]
    set y [dict get $::lane_y $net]
    set xm [px xcmfb $net]
    path [concat $start [list [list $x $y 4] [list $xm $y]]]
    via3 $xm $y
    run m3 $xm $y $xm [top xcmfb $net] 0.34
}
foreach net {OUTP OUTN} {
    to_cmfb $net [list [list [expr {$sc_right - 0.2}] [py xsc $net]] [list [dict get $track_x $net] [py xsc $net] 3]]
}

# the VCM line of pcea_sc runs to its right edge
to_cmfb VCM [list [list [expr {$sc_right - 0.2}] [py xsc VCM]] [list [dict get $track_x VCM] [py xsc VCM] 3]]
to_cmfb CMC [list [list [px xcore CMC] [py xcore CMC] 4] [list [dict get $track_x CMC] [py xcore CMC] 3]]
via3 [px xcore CMC] [py xcore CMC]

# VBN from the core's stub to its track and on to the cmfb
set vbn_x [dict get $track_x VBN]
to_cmfb VBN [list [list [px xcore VBN] [py xcore VBN]] [list $vbn_x [py xcore VBN] 3]]
via3 [px xcore VBN] [py xcore VBN]

# output taps into the amplifier, the OUTN tap higher by the extra width it crosses
set tap_y [expr {[py xcore OUTP] - 2.0}]
foreach net {OUTP OUTN} dy {0 3.2} {
    set y [expr {$tap_y + $dy}]
    path [list [list [dict get $track_x $net] $y] [list [px xcore $net] $y]]
    via3 [dict get $track_x $net] $y
    via3 [px xcore $net] $y
}

# cmfb clocks round the cmfb to the bottom edge
set edge_y [expr {min($cmfb_y + $cmfb_y0, $pboost_y + $pboost_y0) - 1.0}]
foreach net {CKA CKB} {
    set side [expr {[px xcmfb $net] > $core_x ? 1 : -1}]
    set x [expr {$core_x + $side * ($cmfb_x1 + 1.3)}]
    path [list [list [px xcmfb $net] [py xcmfb $net]] [list $x [py xcmfb $net]] [list $x $edge_y]]
    via3 [px xcmfb $net] [py xcmfb $net]
    label_port $net m4 [expr {$x - 0.2}] [expr {$edge_y - 0.2}] [expr {$x + 0.2}] [expr {$edge_y + 0.2}]
}

# drive lines of pcea_sc to the bottom edge
foreach net {SIG1 SIG1B SIG2 SIG2B SP1 SP2 SER FB1 FB1B FB2 FB2B UP1 UP1B MID1 MID1B DN1 DN1B
        UP2 UP2B MID2 MID2B DN2 DN2B RST} {
    set x [px xsc $net]
    run m4 $x [py xsc $net] $x $edge_y
    label_port $net m4 [expr {$x - 0.2}] [expr {$edge_y - 0.2}] [expr {$x + 0.2}] [expr {$edge_y + 0.2}]
}

# boosters. p and n runs are made equal by where they tap the core's lines and by jogs in
# gap 2, each jog a metal 3 track there
set gap2_x [expr {$core_x + $core_x1 + 1.4}]

# fp, fn: fn runs straight, fp taps lower by the extra width fn crosses
set fn_y [py xnboost FN]
path [list [list [px xcore FN] $fn_y] [list [px xnboost FN] $fn_y]]
via3 [px xcore FN] $fn_y
via3 [px xnboost FN] $fn_y
set extra [expr {([px xnboost FN] - [px xcore FN]) - ([px xnboost FP] - [px xcore FP])}]
set x $gap2_x
set fp_y [py xnboost FP]
path [list [list [px xcore FP] [expr {$fp_y - $extra}]] [list $x [expr {$fp_y - $extra}] 3] [list $x $fp_y 4] [list [px xnboost FP] $fp_y]]
via3 [px xcore FP] [expr {$fp_y - $extra}]
via3 [px xnboost FP] $fp_y

# gnp, gnn: both jog up, gnn to the top of the nboost's GNN line and gnp further by the
# width that gnn crosses
set gnn_y [expr {[top xnboost GNN] - 0.3}]
set rise [expr {$gnn_y - [py xcore GNN] + [px xnboost GNN] - [px xnboost GNP]}]
set gnp_y [expr {[py xcore GNP] + $rise}]
foreach net {GNN GNP} index {1 2} y [list $gnn_y $gnp_y] {
    set x [expr {$gap2_x + 0.8 * $index}]
    path [list [list [px xcore $net] [py xcore $net]] [list $x [py xcore $net] 3] [list $x $y 4] [list [px xnboost $net] $y]]
    via3 [px xcore $net] [py xcore $net]
    via3 [px xnboost $net] $y
}

# sp, sn: the pboost's stubs share a height, so sn drops onto its stub from above, and sp
# taps just clear of the core's GPP stub and jogs down further by the extra width sn crosses
set stub_y [py xpboost SP]
set extra [expr {([px xpboost SN] - [px xcore SN]) - ([px xpboost SP] - [px xcore SP])}]
set sp_y [expr {[py xcore GPP] + 0.7}]
set sn_y [expr {$sp_y - $extra}]
path [list [list [px xcore SN] $sn_y] [list [px xpboost SN] $sn_y] [list [px xpboost SN] $stub_y]]
via3 [px xcore SN] $sn_y
via3 [px xpboost SN] $stub_y
set x [expr {$gap2_x + 0.8 * 3}]
path [list [list [px xcore SP] $sp_y] [list $x $sp_y 3] [list $x $stub_y 4] [list [px xpboost SP] $stub_y]]
via3 [px xcore SP] $sp_y
via3 [px xpboost SP] $stub_y

# gpp, gpn: both jog down into the pboost's lines, gpp further by the width gpn crosses
set gpn_y [expr {[top xpboost GPN] - 0.22}]
set drop [expr {[py xcore GPN] - $gpn_y}]
set gpp_y [expr {[py xcore GPP] - $drop - ([px xpboost GPN] - [px xpboost GPP])}]
foreach net {GPN GPP} index {4 5} y [list $gpn_y $gpp_y] {
    set x [expr {$gap2_x + 0.8 * $index}]
    path [list [list [px xcore $net] [py xcore $net]] [list $x [py xcore $net] 3] [list $x $y 4] [list [px xpboost $net] $y]]
    via3 [px xcore $net] [py xcore $net]
    via3 [px xpboost $net] $y
}

# bias tracks beside the boosters, ports at their tops; VBP also crosses over the
# amplifier to the top of the core's VBP line
set bias_x [expr {$column_x + $pboost_x1 + 1.6}]
set bias_top [expr {$core_y + $core_y1 + 1.2}]
foreach net {VBP VBN VBNC VBPC} index {0 1 2 3} {
    set bias_track($net) [expr {$bias_x + 0.8 * $index}]
    label_port $net m3 [expr {$bias_track($net) - 0.2}] [expr {$bias_top - 1.0}] [expr {$bias_track($net) + 0.2}] [expr {$bias_top + 0.2}]
}
proc bias {net cell pin {y {}}} {
    set x $::bias_track($net)
    if {$y eq ""} {set y [py $cell $pin]}
    path [list [list $x $y] [list [px $cell $pin] $y]]
    via3 $x $y
    via3 [px $cell $pin] $y
    lappend ::reach($net) $y
}
bias VBP xnboost VBP
bias VBP xpboost VBP
bias VBNC xnboost VBNC
bias VBNC xpboost VBNC
bias VBPC xpboost VBPC
bias VBN xnboost VBN

# VBN reaches gap 1 under the amplifier's outputs, through the pboost's VBN line
set y [expr {[bottom xcore OUTP] - 0.45}]
bias VBN xpboost VBN $y
path [list [list [px xpboost VBN] $y] [list $vbn_x $y]]
via3 $vbn_x $y
set vbp_x [px xcore VBP]
path [list [list $bias_track(VBP) $bias_top] [list $vbp_x $bias_top 3] [list $vbp_x [top xcore VBP]]]
via3 $bias_track(VBP) $bias_top
foreach net {VBP VBN VBNC VBPC} {
    run m3 $bias_track($net) [tcl::mathfunc::min {*}$reach($net)] $bias_track($net) $bias_top
}

# VSS: pcea_sc's rail into the core's left column, on down gap 1 to the cmfb's rail,
# and over the core's right column on metal 2 to the boosters
lassign [pin xsc VSS] - y0 - y1
rect m1 [expr {$sc_right - 0.5}] $y0 [expr {$core_x + $core_x0 + 0.8}] $y1
set x [expr {$sc_right + 0.9}]
set yc [py xcmfb VSS]
run m1 $x [expr {($y0 + $y1) / 2.0}] $x $yc 0.6
run m1 $x $yc [expr {[lindex [pin xcmfb VSS] 0] + 0.3}] $yc 0.6
set y [py xcore VSS]
set x [expr {$gap2_x + 1.2}]
via1 [expr {[lindex [pin xcore VSS] 2] - 0.3}] $y
run m2 [expr {[lindex [pin xcore VSS] 2] - 0.3}] $y $x $y 0.6
via1 $x $y
run m1 $x $y $x [py xpboost VSS] 0.6
foreach cell {xnboost xpboost} {
    run m1 $x [py $cell VSS] [expr {[lindex [pin $cell VSS] 0] + 0.3}] [py $cell VSS] 0.6
}

# VDDA: pcea_sc's rail down gap 1 on metal 2 into the core's bottom rail; the core's right
# column feeds the nboost's rail and, continued down, the pboost's
lassign [pin xsc VDDA] - y0 - y1
set x [expr {$sc_right + 2.0}]
rect m1 [expr {$sc_right - 0.5}] $y0 [expr {$x + 0.3}] $y1
via1 $x [expr {($y0 + $y1) / 2.0}]
set yc [py xcore VDDA]
run m2 $x [expr {($y0 + $y1) / 2.0}] $x $yc 0.6
via1 $x $yc
run m1 $x $yc [expr {[lindex [pin xcore VDDA] 0] + 0.5}] $yc 0.6
set x [expr {[lindex [pin xcore VDDA] 2] - 0.4}]
lassign [pin xnboost VDDA] x0 y0 x1 y1
rect m1 [expr {$x - 0.4}] $y0 [expr {$x0 + 0.5}] $y1
run m1 $x [expr {$yc + 0.3}] $x [py xpboost VDDA] 0.8
run m1 $x [py xpboost VDDA] [expr {[lindex [pin xpboost VDDA] 0] + 0.5}] [py xpboost VDDA] 0.6

# ports on the left edge of pcea_sc
foreach {net from} {INP BUSP INN BUSN VREFP VREFP VREFN VREFN VCM VCM VCMI VCMI VDDA VDDA VSS VSS} {
    lassign [pin xsc $from] x0 y0 x1 y1
    set layer [expr {$net in {VDDA VSS} ? "m1" : "m4"}]
    rect $layer $x0 $y0 $x1 $y1
    label_port $net $layer $x0 $y0 $x1 $y1
}
foreach net {OUTP OUTN} {
    set x [dict get $track_x $net]
    label_port $net m3 [expr {$x - 0.2}] [expr {$tap_y - 1.0}] [expr {$x + 0.2}] [expr {$tap_y}]
}

# labels in the schematic's port order
set channel [open [file join $root spice stage_core.sp]]
set words {}
while {[gets $channel line] >= 0} {
    if {[regexp {^\.subckt\s+stage_core\s} $line]} {
        set words [lrange $line 2 end]
    } elseif {$words ne "" && [string match +* $line]} {
        lappend words {*}[string range $line 1 end]
    } elseif {$words ne ""} {
        break
    }
}
close $channel
label_ports stage_core $words $ports

select top cell
lassign [select bbox] bx0 by0 bx1 by1
select clear
puts [format "CELL stage_core %.2f x %.2f um, %.1f s" [expr {($bx1 - $bx0) / 200.0}] \
    [expr {($by1 - $by0) / 200.0}] [expr {([tcl::clock::milliseconds] - $started) / 1000.0}]]
save [file join $out stage_core]
gds write [file join $out stage_core.gds]
quit -noprompt
