# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ota.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout]
file mkdir $out

# geometry in um on the 5 nm grid

proc g5 {v} {
    format %.3f [expr {round($v * 200) / 200.0}]
}

proc at {x0 y0 x1 y1} {
    box values [g5 $x0]um [g5 $y0]um [g5 $x1]um [g5 $y1]um
}

proc rect {layer x0 y0 x1 y1} {
    at $x0 $y0 $x1 $y1
    paint $layer
}

proc via1 {x y} {
    at [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

proc via2 {x y} {
    at [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
}

proc via3 {x y} {
    at [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    sky130::via3_draw
}

# metal 1 up to a metal 3 pad
proc up {x y} {
    via1 $x $y
    via2 $x $y
}

proc vline {x y0 y1 {w 0.4}} {
    rect m3 [expr {$x - $w / 2.0}] [expr {min($y0, $y1) - 0.2}] [expr {$x + $w / 2.0}] [expr {max($y0, $y1) + 0.2}]
}

proc hline {layer y x0 x1 {w 0.4}} {
    rect $layer [expr {min($x0, $x1) - 0.2}] [expr {$y - $w / 2.0}] [expr {max($x0, $x1) + 0.2}] [expr {$y + $w / 2.0}]
}

proc pin {net layer x0 y0 x1 y1} {
    lappend ::pinlist($::current) [list $net $layer [g5 $x0] [g5 $y0] [g5 $x1] [g5 $y1]]
}

# tap strip under a metal 1 rail 0.6 um tall
proc rail {type x0 x1 yc} {
    rect m1 $x0 [expr {$yc - 0.3}] $x1 [expr {$yc + 0.3}]
    rect ${type}sd [expr {$x0 + 0.2}] [expr {$yc - 0.205}] [expr {$x1 - 0.2}] [expr {$yc + 0.205}]
    rect li [expr {$x0 + 0.24}] [expr {$yc - 0.085}] [expr {$x1 - 0.24}] [expr {$yc + 0.085}]
    rect ${type}sc [expr {$x0 + 0.32}] [expr {$yc - 0.085}] [expr {$x1 - 0.32}] [expr {$yc + 0.085}]
    rect mcon [expr {$x0 + 0.4}] [expr {$yc - 0.085}] [expr {$x1 - 0.4}] [expr {$yc + 0.085}]
}

# one finger of a kit transistor, its gate contact on one side (t or b), placed by its gate centre
proc finger {device w l side} {
    global centres
    set name [string map {. p} f_${device}_${w}_${l}_$side]
    if {![info exists centres($name)]} {
        load $name
        set p [dict merge [sky130::sky130_fd_pr__${device}_defaults] \
            [list w $w l $l nf 1 m 1 guard 0 topc [expr {$side eq "t"}] botc [expr {$side eq "b"}]]]
        sky130::sky130_fd_pr__${device}_draw $p
        box values -50um -50um 50um 50um
        select area [string map {_01v8 {} _ {}} $device]
        lassign [select bbox] x0 y0 x1 y1
        select clear
        set centres($name) [list [expr {($x0 + $x1) / 400.0}] [expr {($y0 + $y1) / 400.0}]]
        load $::current
    }
    return $name
}

proc pitch {l} {
    expr {$l + 0.29}
}

proc padgap {device} {
    expr {[string match p* $device] ? 0.32 : 0.275}
}

proc padhalf {l} {
    expr {max($l / 2.0 - 0.02, 0.145)}
}

# distance from the finger centre to the outer edge of a gate lane
proc reach {device w} {
    expr {$w / 2.0 + [padgap $device] + 0.285}
}

# A row of islands centred on xc. An island lists stripes and gates, {s g s g ... s}; a gate
# is NET/t or NET/b by the side of its contact, a dummy */t or */b, and NET/side/device
# overrides the row's device. gaps is the diffusion break between islands, one or one each.
proc row {id device w l xc yc islands {gaps 1.1}} {
    global rowinfo centres
    set p [pitch $l]
    while {[llength $gaps] < [llength $islands] - 1} {lappend gaps [lindex $gaps end]}
    set span 0
    foreach island $islands gap [lrange $gaps 0 [llength $islands]-2] {
        if {$l < 0.185 && [llength $island] > 3} {error "row $id: fingers under 0.185 um share no diffusion"}
        set span [expr {$span + ([llength $island] - 1) / 2 * $p + ($gap eq "" ? 0 : $gap)}]
    }
    set x [expr {$xc - $span / 2.0}]
    set stripes {}
    set gates {}
    foreach island $islands gap [lrange $gaps 0 [llength $islands]-2] {
        foreach {net gate} $island {
            lappend stripes [list $x $net]
            if {$gate eq ""} break
            lassign [split $gate /] name side model
            if {$model eq ""} {set model $device}
            set cell [finger $model $w $l $side]
            lassign $centres($cell) cx cy
            set gx [expr {$x + $p / 2.0}]
            getcell $cell child [g5 $cx]um [g5 $cy]um parent [g5 $gx]um [g5 $yc]um
            set s [llength $stripes]
            lappend gates [list $gx $name $side [expr {$s - 1}] $s]
            set x [expr {$x + $p}]
        }
        if {$gap ne ""} {set x [expr {$x + $gap}]}
    }
    set rowinfo($id) [dict create device $device w $w l $l yc $yc stripes $stripes gates $gates \
        tied {} tracks {} x0 [expr {$xc - $span / 2.0 - 0.15}] x1 [expr {$xc + $span / 2.0 + 0.15}]]
}

proc get {id key} {
    dict get $::rowinfo($id) $key
}

proc pady {id side} {
    set d [expr {[get $id w] / 2.0 + [padgap [get $id device]]}]
    expr {[get $id yc] + ($side eq "t" ? $d : -$d)}
}

proc stripex {id s} {
    lindex [get $id stripes] $s 0
}

# x of the gates of a net with contacts on one side, in order
proc pads {id side {net {}}} {
    set xs {}
    foreach gate [get $id gates] {
        lassign $gate gx name s
        if {$s eq $side && $name ne "*" && ($net eq "" || $name eq $net)} {lappend xs $gx}
    }
    lsort -real $xs
}

# metal 1 bar over the gate contacts of one net on one side, optionally stretched to x0 or x1
proc bar {id side net {x0 {}} {x1 {}}} {
    set xs [pads $id $side $net]
    if {$xs eq ""} {error "row $id has no $net contacts on side $side"}
    set h [padhalf [get $id l]]
    set y [pady $id $side]
    if {$side eq "t"} {
        set y0 [expr {$y - 0.115}]
        set y1 [expr {$y + 0.285}]
    } else {
        set y0 [expr {$y - 0.285}]
        set y1 [expr {$y + 0.115}]
    }
    if {$x0 eq ""} {set x0 [expr {[lindex $xs 0] - $h}]}
    if {$x1 eq ""} {set x1 [expr {[lindex $xs end] + $h}]}
    rect m1 $x0 $y0 $x1 $y1
    dict set ::rowinfo($id) bar$side$net [list $x0 $y0 $x1 $y1]
    expr {($y0 + $y1) / 2.0}
}

proc bary {id side net} {
    lassign [dict get $::rowinfo($id) bar$side$net] x0 y0 x1 y1
    expr {($y0 + $y1) / 2.0}
}

# gate bar brought up to a metal 3 pad from x to x + dx, for a port
proc stub {id side net x dx} {
    set y [bary $id $side $net]
    up $x $y
    set xa [expr {min($x, $x + $dx) - 0.2}]
    set xb [expr {max($x, $x + $dx) + 0.2}]
    rect m3 $xa [expr {$y - 0.2}] $xb [expr {$y + 0.2}]
    pin $net m3 $xa [expr {$y - 0.2}] $xb [expr {$y + 0.2}]
}

# stripe s on metal 1 out to the rail at yrail, past the gate lane on that side
proc tie {id s yrail} {
    set sx [stripex $id $s]
    set yc [get $id yc]
    set half [expr {[get $id w] / 2.0}]
    if {$yrail > $yc} {
        rect m1 [expr {$sx - 0.115}] [expr {$yc + $half - 0.1}] [expr {$sx + 0.115}] $yrail
    } else {
        rect m1 [expr {$sx - 0.115}] $yrail [expr {$sx + 0.115}] [expr {$yc - $half + 0.1}]
    }
    dict lappend ::rowinfo($id) tied $s
}

# every stripe of a net tied to the rail
proc tienet {id net yrail} {
    set s 0
    foreach stripe [get $id stripes] {
        if {[lindex $stripe 1] eq $net} {tie $id $s $yrail}
        incr s
    }
}

# gate of each dummy on its outer stripes, which run to the rail at yrail; a stripe whose
# other finger has a contact on the same side stays on its track
proc dummies {id yrail} {
    set gates [get $id gates]
    set h [padhalf [get $id l]]
    foreach gate $gates {
        lassign $gate gx name side left right
        if {$name ne "*"} continue
        set y [pady $id $side]
        set xa [expr {$gx - $h}]
        set xb [expr {$gx + $h}]
        foreach s [list $left $right] {
            set free 1
            foreach other $gates {
                lassign $other ox oname oside oleft oright
                if {$ox != $gx && $oside eq $side && ($oleft == $s || $oright == $s)} {set free 0}
            }
            if {!$free} continue
            set sx [stripex $id $s]
            set xa [expr {min($xa, $sx - 0.115)}]
            set xb [expr {max($xb, $sx + 0.115)}]
            tie $id $s $yrail
        }
        rect m1 $xa [expr {$y - 0.115}] $xb [expr {$y + 0.115}]
    }
}

# metal 2 tracks over the fingers, top first; an entry may hold several nets whose stripes
# lie apart, which then share one track
proc tracks {id entries} {
    set n [llength $entries]
    set w [get $id w]
    set step [expr {$n > 1 ? min(1.0, ($w - 0.8) / ($n - 1)) : 0}]
    if {$n > 1 && $step < 0.6} {error "row $id has no room for $n tracks"}
    set i 0
    set wired {}
    foreach entry $entries {
        set y [expr {[get $id yc] + (($n - 1) / 2.0 - $i) * $step}]
        foreach net $entry {
            set xs {}
            foreach stripe [get $id stripes] {
                lassign $stripe sx sn
                if {$sn eq $net} {
                    via1 $sx $y
                    lappend xs $sx
                }
            }
            set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
            set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
            rect m2 $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
            dict set ::rowinfo($id) tracks $net [list $y $x0 $x1]
            lappend wired $net
        }
        incr i
    }
    set s 0
    foreach stripe [get $id stripes] {
        if {[lindex $stripe 1] ni $wired && $s ni [get $id tied]} {
            error "row $id: stripe $s on [lindex $stripe 1] is not wired"
        }
        incr s
    }
}

# via 2 from a net's track up to a metal 3 line at x
proc drop {id net x} {
    lassign [dict get [get $id tracks] $net] y x0 x1
    if {$x < $x0 + 0.2} {rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] $x0 [expr {$y + 0.2}]}
    if {$x > $x1 - 0.2} {rect m2 $x1 [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]}
    via2 $x $y
    return $y
}

proc trackof {id net} {
    lindex [dict get [get $id tracks] $net] 0
}

# stripe s of a short finger to metal 3 at x: via 1 above (dy > 0) or below the middle,
# so that the two stripes of a finger clear each other, and metal 2 across to x
proc pinout {id s dy x} {
    set sx [stripex $id $s]
    set y [expr {[get $id yc] + $dy}]
    via1 $sx $y
    hline m2 $y $sx $x 0.36
    via2 $x $y
    dict lappend ::rowinfo($id) tied $s
    return $y
}

# the one stripe of a net up to metal 3, dy from the finger centre; returns its x
proc lift {id net {dy 0}} {
    set s [lsearch -index 1 [get $id stripes] $net]
    if {$s < 0 || [lsearch -start [expr {$s + 1}] -index 1 [get $id stripes] $net] >= 0} {
        error "row $id has no single stripe on $net"
    }
    set x [stripex $id $s]
    up $x [expr {[get $id yc] + $dy}]
    dict lappend ::rowinfo($id) tied $s
    return $x
}

# centroid order of two-finger units for pairs {a b n}: quads a b ... b a, an odd pair's
# last couple in the middle
proc centroid {pairs} {
    set left {}
    set middle {}
    set more 1
    for {set q 0} {$more} {incr q} {
        set more 0
        foreach pair $pairs {
            lassign $pair a b n
            if {$q < $n / 2} {
                lappend left $a $b
                set more 1
            }
        }
    }
    foreach pair $pairs {
        lassign $pair a b n
        if {$n % 2} {lappend middle $a $b}
    }
    concat $left $middle [lreverse $left]
}

# one island of two-finger units on a shared source, a dummy at each end; units are {drain gate}
proc shared {source units side} {
    set island [list $source */$side $source]
    foreach unit $units {
        lassign $unit drain gate
        lappend island $gate $drain $gate $source
    }
    lappend island */$side $source
}

# an island of n fingers from source, alternating source and drain
proc alternate {source drain gate n} {
    set island [list $source]
    for {set i 1} {$i <= $n} {incr i} {
        lappend island $gate [expr {$i % 2 ? $drain : $source}]
    }
    return $island
}

proc repeat {n args} {
    set list {}
    for {set i 0} {$i < $n} {incr i} {
        lappend list {*}$args
    }
    return $list
}

# finger width, length and model of {model w l nf}
proc fw {device} {
    lassign $device model w l nf
    list $model [g5 [expr {double($w) / $nf}]] $l
}

# MIM capacitor from the kit's generator, its capacitor layer centred on (x, y); h mirrors it
# so that its bottom-plate contact is on the left. Returns the capacitor layer's box.
proc mim {w l x y {orient {}}} {
    global mims
    set name [string map {. p} mim_${w}_$l]
    if {![info exists mims($name)]} {
        load $name
        sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
        box values -50um -50um 50um 50um
        select area mimcap
        set mims($name) [lmap v [select bbox] {expr {$v / 200.0}}]
        select clear
        load $::current
    }
    lassign $mims($name) x0 y0 x1 y1
    set cx [expr {($x0 + $x1) / 2.0}]
    set cy [expr {($y0 + $y1) / 2.0}]
    if {$orient eq "h"} {
        getcell $name h child 0 0 parent [g5 [expr {$x + $cx}]]um [g5 [expr {$y - $cy}]]um
    } else {
        getcell $name child 0 0 parent [g5 [expr {$x - $cx}]]um [g5 [expr {$y - $cy}]]um
    }
    list [expr {$x - ($x1 - $x0) / 2.0}] [expr {$y - ($y1 - $y0) / 2.0}] \
        [expr {$x + ($x1 - $x0) / 2.0}] [expr {$y + ($y1 - $y0) / 2.0}]
}

proc begin {name} {
    set ::current ${name}_h
    load $::current
    set ::pinlist($::current) {}
}

# flatten, label the ports in the schematic's order, and save
proc finish {name} {
    set placed $::pinlist($::current)
    flatten $name
    load $name
    set line [exec grep -m1 "^.subckt $name " [file join $::root spice $name.sp]]
    set index 1
    foreach port [lrange $line 2 end] {
        set found [lsearch -all -inline -index 0 $placed $port]
        if {$found eq ""} {error "$name: no pin for $port"}
        foreach item $found {
            lassign $item net layer x0 y0 x1 y1
            at $x0 $y0 $x1 $y1
            label $port c $layer
            port make $index
        }
        incr index
    }
    select top cell
    lassign [select bbox] x0 y0 x1 y1
    select clear
    puts [format "CELL %s %.2f x %.2f um" $name [expr {($x1 - $x0) / 200.0}] [expr {($y1 - $y0) / 200.0}]]
    save [file join $::out $name]
}

proc ota_core {} {
    # model, total width, length, fingers
    set in   {pfet_01v8_lvt 80  0.5 8}
    set tail {pfet_01v8     160 0.5 32}
    set sink {nfet_01v8     20  0.5 8}
    set cm   {nfet_01v8     15  0.5 6}
    set nc   {nfet_01v8     40  0.5 4}
    set pc   {pfet_01v8     60  0.5 6}
    set ps   {pfet_01v8     80  0.5 16}

    begin ota_core

    # rows from the top: top sources, PMOS cascodes, NMOS cascodes, sinks, input pair, tail.
    # Matched pairs are common centroid; the cascodes' outer islands go to the N side, which
    # evens out the folding-node load that the dummies beside them add.
    set units {}
    foreach unit [centroid [list [list A B [expr {[lindex $ps 3] / 2}]]]] {
        lappend units [dict get {A {SP VBP/b} B {SN VBP/b}} $unit]
    }
    set r1 [list [shared VDDA $units t]]

    set half [expr {[lindex $pc 3] / 2}]
    set pa [alternate SP OUTP GPP/t $half]
    set pb [alternate SN OUTN GPN/b $half]
    set r2 [list {VDDA */t VDDA} $pb $pa [lreverse $pa] [lreverse $pb] {VDDA */t VDDA}]

    set half [expr {[lindex $nc 3] / 2}]
    set na [alternate FP OUTP GNP/t $half]
    set nb [alternate FN OUTN GNN/b $half]
    set r3 [list {VSS */t VSS} $nb $na [lreverse $na] [lreverse $nb] {VSS */t VSS}]

    if {[lindex [fw $sink] 1] != [lindex [fw $cm] 1]} {
        error "the sinks and common-mode sinks share a row and need one finger width"
    }
    set units {}
    foreach unit [centroid [list [list A B [expr {[lindex $sink 3] / 2}]] [list C D [expr {[lindex $cm 3] / 2}]]]] {
        lappend units [dict get {A {FP VBN/t} B {FN VBN/t} C {FP CMC/b} D {FN CMC/b}} $unit]
    }
    set r4 [list [shared VSS $units b]]

    set units {}
    foreach unit [centroid [list [list A B [expr {[lindex $in 3] / 2}]]]] {
        lappend units [dict get {A {FN INP/t} B {FP INN/b}} $unit]
    }
    set r5 [list [shared tail $units t]]

    set r6 [list [shared VDDA [repeat [expr {[lindex $tail 3] / 2}] {tail VBP/t}] b]]

    set gap 0.3
    set y 0
    set ytop $y
    set y1 [expr {$y - 0.3}]
    set y [expr {$y - 0.6 - $gap}]
    lassign [fw $ps] model w l
    set y [expr {$y - [reach $model $w]}]
    row r1 $model $w $l 0 $y $r1
    set y [expr {$y - [reach $model $w] - $gap}]
    set y2 [expr {$y - 0.3}]
    set y [expr {$y - 0.6 - $gap}]
    lassign [fw $pc] model w l
    set y [expr {$y - [reach $model $w]}]
    row r2 $model $w $l 0 $y $r2
    set wellbottom [expr {$y - $w / 2.0 - 0.7}]
    set y [expr {$y - [reach $model $w] - $gap}]
    set y3 [expr {$y - 0.3}]
    set y [expr {$y - 0.6 - $gap}]
    lassign [fw $nc] model w l
    set y [expr {$y - [reach $model $w]}]
    row r3 $model $w $l 0 $y $r3
    set y [expr {$y - [reach $model $w] - 0.5}]
    lassign [fw $sink] model w l
    set y [expr {$y - [reach $model $w]}]
    row r4 $model $w $l 0 $y $r4
    set y [expr {$y - [reach $model $w] - $gap}]
    set y4 [expr {$y - 0.3}]
    set y [expr {$y - 0.6 - 0.8}]
    set y5 [expr {$y - 0.3}]
    set tailtop [expr {$y + 0.4}]
    # wide gap: the tail tap would otherwise load INP more than INN
    set y [expr {$y - 0.6 - 1.2}]
    lassign [fw $in] model w l
    set y [expr {$y - [reach $model $w]}]
    row r5 $model $w $l 0 $y $r5
    set tailbottom [expr {$y - $w / 2.0 - 0.7}]
    set y [expr {$y - [reach $model $w] - 1.6}]
    lassign [fw $tail] model w l
    set y [expr {$y - [reach $model $w]}]
    row r6 $model $w $l 0 $y $r6
    set welltop [expr {$y + $w / 2.0 + 0.7}]
    set y [expr {$y - [reach $model $w] - $gap}]
    set y6 [expr {$y - 0.3}]
    set ybottom [expr {$y - 0.6}]

    set xmax 0
    foreach id {r1 r2 r3 r4 r5 r6} {
        set xmax [expr {max($xmax, [get $id x1])}]
    }
    set xvbp [expr {-$xmax - 1.0}]
    set xl [expr {-$xmax - 1.4}]
    set xr [expr {$xmax + 1.6}]

    # rails and wells
    rail n [expr {-$xmax - 0.4}] $xr $y1
    rail n [expr {-$xmax - 0.4}] $xr $y2
    rail p $xl [expr {$xmax + 0.4}] $y3
    rail p $xl [expr {$xmax + 0.4}] $y4
    rail n [expr {[get r5 x0] - 0.6}] [expr {[get r5 x1] + 0.6}] $y5
    rail n [expr {-$xmax - 0.4}] $xr $y6
    rect m1 $xl $y4 [expr {$xl + 0.8}] $y3
    rect m1 [expr {$xr - 0.8}] $y6 $xr $y1
    rect nwell [expr {-$xmax - 0.6}] [expr {$ytop + 0.1}] [expr {$xr + 0.2}] $wellbottom
    rect nwell [expr {[get r5 x0] - 0.8}] $tailtop [expr {[get r5 x1] + 0.8}] $tailbottom
    rect nwell [expr {-$xmax - 0.6}] $welltop [expr {$xr + 0.2}] [expr {$ybottom - 0.1}]

    dummies r1 $y1
    dummies r2 $y2
    dummies r3 $y3
    dummies r4 $y4
    dummies r5 $y5
    dummies r6 $y6

    # gates, each row's two port stubs at one x: boosters on the right, the rest on the left
    bar r1 b VBP [expr {$xvbp - 0.2}]
    bar r6 t VBP [expr {$xvbp - 0.2}]
    foreach {id top bottom} {r2 GPP GPN r3 GNP GNN} {
        set stubx($id) [expr {max([lindex [pads $id t] end], [lindex [pads $id b] end])}]
        set h [padhalf [get $id l]]
        bar $id t $top {} [expr {$stubx($id) + $h}]
        bar $id b $bottom {} [expr {$stubx($id) + $h}]
    }
    foreach {id top bottom} {r4 VBN CMC r5 INP INN} {
        set stubx($id) [expr {max([lindex [pads $id t] 0], [lindex [pads $id b] 0])}]
        bar $id t $top
        bar $id b $bottom
    }

    # sources and drains; P and N verticals cross each other's tracks equally
    tracks r1 {VDDA SP SN}
    tracks r2 {SP SN OUTP OUTN}
    tracks r3 {OUTP OUTN FP FN}
    tracks r4 {FP VSS FN}
    tracks r5 {FN tail FP}
    tracks r6 {VDDA tail}

    # metal 3 between the rows, each pair mirrored about x = 0
    foreach {net x} {SP -0.8 SN 0.8} {
        vline $x [drop r1 $net $x] [drop r2 $net $x]
        pin $net m3 [expr {$x - 0.2}] [trackof r2 $net] [expr {$x + 0.2}] [trackof r1 $net]
    }
    foreach {net x} {OUTP -2.0 OUTN 2.0} {
        vline $x [drop r2 $net $x] [drop r3 $net $x]
        pin $net m3 [expr {$x - 0.2}] [trackof r3 $net] [expr {$x + 0.2}] [trackof r2 $net]
    }
    foreach {net x} {FP -0.8 FN 0.8} {
        vline $x [drop r3 $net $x] [drop r5 $net $x]
        drop r4 $net $x
        pin $net m3 [expr {$x - 0.2}] [trackof r5 $net] [expr {$x + 0.2}] [trackof r3 $net]
    }
    vline 0 [drop r5 tail 0] [drop r6 tail 0]

    # VBP down the left side
    set ya [bary r1 b VBP]
    set yb [bary r6 t VBP]
    up $xvbp $ya
    up $xvbp $yb
    vline $xvbp $ya $yb
    pin VBP m3 [expr {$xvbp - 0.2}] $yb [expr {$xvbp + 0.2}] $ya

    stub r2 t GPP $stubx(r2) 0.6
    stub r2 b GPN $stubx(r2) 0.6
    stub r3 t GNP $stubx(r3) 0.6
    stub r3 b GNN $stubx(r3) 0.6
    stub r4 t VBN $stubx(r4) -0.6
    stub r4 b CMC $stubx(r4) -0.6
    stub r5 t INP $stubx(r5) -0.6
    stub r5 b INN $stubx(r5) -0.6

    pin VDDA m1 [expr {-$xmax - 0.4}] [expr {$y1 - 0.3}] $xr [expr {$y1 + 0.3}]
    pin VSS m1 $xl [expr {$y4 - 0.3}] [expr {$xmax + 0.4}] [expr {$y4 + 0.3}]

    finish ota_core
}

proc ota_nboost {} {
    set tail {pfet_01v8 15   0.5 3}
    set in   {pfet_01v8 20   0.5 2}
    set ref  {pfet_01v8 20   0.5 2}
    set load {nfet_01v8 1.25 0.5 1}
    set cc   {6 6}

    begin ota_nboost

    # tail, then the pair with its reference side between its halves, loads, and the
    # compensation capacitors below
    set rt [list {VDDA */t VDDA} [alternate VDDA tail VBP/b [lindex $tail 3]] {VDDA */t VDDA}]
    set units [concat [repeat [expr {[lindex $in 3] / 2}] {GNP FP/t}] \
        [repeat [expr {[lindex $ref 3] / 2}] {VSS VBNC/t}] [repeat [expr {[lindex $in 3] / 2}] {GNN FN/b}]]
    set rp [list [shared tail $units t]]
    set rn [list {VSS */b VSS} {GNP VBN/t VSS} {VSS VBN/t GNN} {VSS */b VSS}]

    set y 0
    set ytop [expr {$y + 0.1}]
    set y1 [expr {$y - 0.3}]
    set y [expr {$y - 0.9}]
    lassign [fw $tail] model w l
    set y [expr {$y - [reach $model $w]}]
    row rt $model $w $l 0 $y $rt
    set wellbottom [expr {$y - $w / 2.0 - 0.7}]
    set y [expr {$y - [reach $model $w] - 1.8}]
    set y2 [expr {$y - 0.3}]
    set tailtop [expr {$y + 0.4}]
    # wide gap: the tail tap would otherwise load FP more than FN
    set y [expr {$y - 0.6 - 1.2}]
    lassign [fw $in] model w l
    if {[lindex [fw $ref] 1] != $w} {error "the pair and its reference side need one finger width"}
    set y [expr {$y - [reach $model $w]}]
    row rp $model $w $l 0 $y $rp
    set tailbottom [expr {$y - $w / 2.0 - 0.7}]
    set y [expr {$y - [reach $model $w] - 0.5}]

    # loads under the pair's drains
    set xg [stripex rp [lsearch -index 1 [get rp stripes] GNP]]
    lassign [fw $load] model w l
    set gap [expr {-2 * $xg - 2 * [pitch $l]}]
    if {$gap < 0.6} {error "the loads do not fit under the pair"}
    set y [expr {$y - [reach $model $w]}]
    row rn $model $w $l 0 $y $rn [list 1.1 $gap 1.1]
    set y [expr {$y - [reach $model $w] - 0.3}]
    set y3 [expr {$y - 0.3}]
    set y [expr {$y - 0.6}]

    # capacitors: contact strips outside, so the plates face each other across x = 0
    lassign $cc cw cl
    # unrelated metal 3 keeps 1.34 um from a capacitor (capm.11)
    set capy [expr {$y3 - 1.6 - $cl / 2.0}]
    set ccp [mim $cw $cl [expr {-0.9 - $cw / 2.0}] $capy h]
    set ccn [mim $cw $cl [expr {0.9 + $cw / 2.0}] $capy]
    set xmax [expr {max([get rt x1], [get rp x1], [get rn x1]) + 0.8}]

    rail n [expr {-$xmax}] $xmax $y1
    rail n [expr {[get rp x0] - 0.6}] [expr {[get rp x1] + 0.6}] $y2
    rail p [expr {-$xmax}] $xmax $y3
    rect nwell [expr {-$xmax - 0.2}] $ytop [expr {$xmax + 0.2}] $wellbottom
    rect nwell [expr {[get rp x0] - 0.8}] $tailtop [expr {[get rp x1] + 0.8}] $tailbottom

    dummies rt $y1
    tienet rt VDDA $y1
    dummies rp $y2
    dummies rn $y3
    tienet rn VSS $y3

    bar rt b VBP
    bar rp t FP
    bar rp t VBNC
    bar rp b FN {} [expr {[stripex rp end] - 0.1}]
    bar rn t VBN [expr {[get rn x0] + 0.3}]

    tracks rt {tail}
    tracks rp {tail {GNP VSS GNN}}

    # tail from above, the reference drain down to the rail and the capacitors' bottom plates
    set xt -0.8
    vline $xt [drop rt tail $xt] [drop rp tail $xt]
    vline 0 [drop rp VSS 0] $y3
    up 0 $y3
    rect m3 -0.7 [expr {[lindex $ccp 3] - 0.1}] 0.7 $y3

    # outputs from the pair down through the loads to the top plates
    foreach {net x cap} [list GNP $xg $ccp GNN [expr {-$xg}] $ccn] {
        set ya [drop rp $net $x]
        up $x [get rn yc]
        set yv $y3
        vline $x $ya $yv
        via3 $x $yv
        rect m4 [expr {$x - 0.3}] [expr {[lindex $cap 3] - 0.5}] [expr {$x + 0.3}] [expr {$yv + 0.16}]
        pin $net m3 [expr {$x - 0.2}] $yv [expr {$x + 0.2}] $ya
    }

    stub rt b VBP [lindex [pads rt b] end] 0.6
    stub rp t FP [lindex [pads rp t FP] 0] -0.6
    stub rp t VBNC [lindex [pads rp t VBNC] end] 0.6
    stub rp b FN [expr {[stripex rp end] - 0.4}] 0.4
    stub rn t VBN [expr {[get rn x0] + 0.5}] -0.6

    pin VDDA m1 [expr {-$xmax}] [expr {$y1 - 0.3}] $xmax [expr {$y1 + 0.3}]
    pin VSS m1 [expr {-$xmax}] [expr {$y3 - 0.3}] $xmax [expr {$y3 + 0.3}]

    finish ota_nboost
}

proc ota_pboost {} {
    set tail {nfet_01v8 5    0.5 2}
    set in   {nfet_01v8 10   0.5 1}
    set ref  {nfet_01v8 20   0.5 2}
    set src  {pfet_01v8 10   0.5 2}
    set cas  {pfet_01v8 10   0.5 1}
    set load {nfet_01v8 1.25 0.5 1}
    set cc   {8.5 8.5}

    begin ota_pboost

    # compensation capacitors on top, then sources, cascodes, loads, the pair with its
    # reference side in the middle, and the tail; each side's folding node on one vertical
    if {[lindex $in 3] != 1} {error "the pair is drawn as one finger a side"}
    set ri [list {VSS */t VSS} [concat {fold1 SP/t tail} [repeat [expr {[lindex $ref 3] / 2}] VBPC/b VDDA VBPC/b tail] {SN/t fold2}] {VSS */t VSS}]
    set rt [list [shared VSS {{tail VBN/t}} b]]
    lassign [fw $in] model w l
    if {[lindex [fw $ref] 1] != $w} {error "the pair and its reference side need one finger width"}
    set p [pitch $l]
    set xf [expr {-(([llength [lindex $ri 1]] - 1) / 2) * $p / 2.0}]

    set y 0
    set y1 [expr {$y - 0.3}]
    set y [expr {$y - 0.9}]
    lassign [fw $src] model w l
    set rs [list {VDDA */t VDDA} [alternate VDDA fold1 VBP/b [lindex $src 3]] [alternate VDDA fold2 VBP/b [lindex $src 3]] {VDDA */t VDDA}]
    set inner [expr {-2 * $xf - 2 * [pitch $l] * [lindex $src 3] / 2}]
    if {[lindex $src 3] != 2 || $inner < 0.6} {error "the sources do not fit over the folding nodes"}
    set y [expr {$y - [reach $model $w]}]
    row rs $model $w $l 0 $y $rs [list 1.1 $inner 1.1]
    set y [expr {$y - [reach $model $w] - 0.3}]
    set y2 [expr {$y - 0.3}]
    set y [expr {$y - 0.9}]
    lassign [fw $cas] model w l
    set rc [list {VDDA */t VDDA} {GPP VBNC/b fold1} {fold2 VBNC/b GPN} {VDDA */t VDDA}]
    set y [expr {$y - [reach $model $w]}]
    row rc $model $w $l 0 $y $rc [list 1.1 [expr {-2 * $xf}] 1.1]
    set wellbottom [expr {$y - $w / 2.0 - 0.7}]
    set y [expr {$y - [reach $model $w] - 0.5}]
    set xg [stripex rc 2]
    lassign [fw $load] model w l
    set rl [list {VSS */b VSS} {GPP VBN/t VSS} {VSS VBN/t GPN} {VSS */b VSS}]
    set y [expr {$y - [reach $model $w]}]
    row rl $model $w $l 0 $y $rl [list 1.1 [expr {-2 * $xg - 2 * [pitch $l]}] 1.1]
    set y [expr {$y - [reach $model $w] - 0.3}]
    set y3 [expr {$y - 0.3}]
    set y [expr {$y - 0.9}]
    lassign [fw $in] model w l
    set y [expr {$y - [reach $model $w]}]
    row ri $model $w $l 0 $y $ri 1.5
    set y [expr {$y - [reach $model $w] - 0.5}]
    lassign [fw $tail] model w l
    set y [expr {$y - [reach $model $w]}]
    row rt $model $w $l 0 $y $rt
    set y [expr {$y - [reach $model $w] - 0.3}]
    set y4 [expr {$y - 0.3}]

    set xmax [expr {max([get rs x1], [get rc x1], [get rl x1], [get ri x1], [get rt x1]) + 1.3}]
    rail n [expr {-$xmax}] $xmax $y1
    rail n [expr {-$xmax}] $xmax $y2
    rail p [expr {-$xmax}] $xmax $y3
    rail p [expr {-$xmax}] $xmax $y4
    rect m1 [expr {$xmax - 0.8}] $y2 $xmax $y1
    rect m1 [expr {$xmax - 0.8}] $y4 $xmax $y3
    rect nwell [expr {-$xmax - 0.2}] [expr {$y1 + 0.4}] [expr {$xmax + 0.2}] $wellbottom

    dummies rs $y1
    tienet rs VDDA $y1
    dummies rc $y2
    dummies rl $y3
    tienet rl VSS $y3
    dummies ri $y3
    dummies rt $y4
    tienet rt VSS $y4

    # capacitors above the top rail, contact strips outside; unrelated metal 3 keeps 1.34 um
    # from a capacitor (capm.11)
    lassign $cc cw cl
    set capy [expr {$y1 + 1.6 + $cl / 2.0}]
    set ccp [mim $cw $cl [expr {-0.9 - $cw / 2.0}] $capy h]
    set ccn [mim $cw $cl [expr {0.9 + $cw / 2.0}] $capy]
    up 0 $y1
    rect m3 -0.7 $y1 0.7 [expr {[lindex $ccp 1] + 0.1}]

    # gates: VBN of the loads and the tail joined on the left
    set xvbn [expr {[get rl x0] + 0.5}]
    bar rs b VBP
    bar rc b VBNC {} [expr {[stripex rc 5] + 0.93}]
    bar rl t VBN [expr {$xvbn - 0.2}]
    bar ri t SP [expr {$xf - 0.92}]
    bar ri t SN {} [expr {-$xf + 0.92}]
    bar ri b VBPC {} [expr {-$xf - 0.2}]
    bar rt t VBN [expr {$xvbn - 0.2}]

    # folding nodes, sources to cascodes to the pair
    foreach net {fold1 fold2} {
        set x [lift rs $net]
        lift rc $net
        set yb [expr {[get ri yc] + 2.0}]
        lift ri $net 2.0
        vline $x [get rs yc] $yb
    }

    # booster outputs, cascodes to loads and up to the top plates
    foreach net {GPP GPN} {
        set x [lift rc $net]
        lift rl $net
        vline $x [get rl yc] $y1
        via3 $x $y1
        rect m4 [expr {$x - 0.3}] [expr {$y1 - 0.16}] [expr {$x + 0.3}] [expr {[lindex $ccp 1] + 0.5}]
        pin $net m3 [expr {$x - 0.2}] [get rl yc] [expr {$x + 0.2}] $y1
    }

    # reference drain up to the second rail, tail down
    set yr [expr {[get ri yc] + 3.0}]
    lift ri VDDA 3.0
    up 0 $y2
    vline 0 $yr $y2
    tracks ri {tail}
    lift rt tail
    vline 0 [drop ri tail 0] [get rt yc]

    set ya [bary rl t VBN]
    set yb [bary rt t VBN]
    up $xvbn $ya
    up $xvbn $yb
    vline $xvbn $ya $yb
    pin VBN m3 [expr {$xvbn - 0.2}] $yb [expr {$xvbn + 0.2}] $ya

    stub rs b VBP -0.3 0.6
    stub rc b VBNC [expr {[stripex rc 5] + 0.73}] 0.6
    stub ri t SP [expr {$xf - 0.72}] -0.4
    stub ri t SN [expr {-$xf + 0.72}] 0.4
    stub ri b VBPC [expr {-$xf - 0.4}] 0.6

    pin VDDA m1 [expr {-$xmax}] [expr {$y1 - 0.3}] $xmax [expr {$y1 + 0.3}]
    pin VSS m1 [expr {-$xmax}] [expr {$y4 - 0.3}] $xmax [expr {$y4 + 0.3}]

    finish ota_pboost
}

if {[catch {
    ota_core
    ota_nboost
    ota_pboost
} message]} {
    puts stderr "ERROR $message"
    exit 1
}
quit -noprompt
