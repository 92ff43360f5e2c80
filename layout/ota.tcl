# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ota.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout]
file mkdir $out
source [file join $root layout common.tcl]

# boxes and vias of these cells, in um on the 5 nm grid

proc ongrid {v} {
    format %.3f [expr {round($v * 200) / 200.0}]
}

proc at {x0 y0 x1 y1} {
    box values [ongrid $x0]um [ongrid $y0]um [ongrid $x1]um [ongrid $y1]um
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
    lappend ::pinlist($::current) [list $net $layer [ongrid $x0] [ongrid $y0] [ongrid $x1] [ongrid $y1]]
}

# tap under a metal 1 rail
proc rail {type x0 x1 yc} {
    rect m1 $x0 [expr {$yc - 0.3}] $x1 [expr {$yc + 0.3}]
    rect ${type}sd [expr {$x0 + 0.2}] [expr {$yc - 0.205}] [expr {$x1 - 0.2}] [expr {$yc + 0.205}]
    rect li [expr {$x0 + 0.24}] [expr {$yc - 0.085}] [expr {$x1 - 0.24}] [expr {$yc + 0.085}]
    rect ${type}sc [expr {$x0 + 0.32}] [expr {$yc - 0.085}] [expr {$x1 - 0.32}] [expr {$yc + 0.085}]
    rect mcon [expr {$x0 + 0.4}] [expr {$yc - 0.085}] [expr {$x1 - 0.4}] [expr {$yc + 0.085}]
}

# The kit's generator moves a finger off its origin when it has one gate contact, so each
# finger is drawn once in a cell of its own and placed by its gate centre.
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

proc contact_gap {device} {
    expr {[string match p* $device] ? 0.32 : 0.275}
}

proc contact_half {l} {
    expr {max($l / 2.0 - 0.02, 0.145)}
}

# finger centre to the outer edge of its gate bar
proc reach {device w} {
    expr {$w / 2.0 + [contact_gap $device] + 0.285}
}

# An island is {stripe gate stripe ... stripe}, nets of the diffusion stripes and gates. A gate
# is NET/t or NET/b by the side of its contact, */t or */b a dummy, and NET/side/model
# overrides the row's model. gaps are the diffusion breaks between islands.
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
            getcell $cell child [ongrid $cx]um [ongrid $cy]um parent [ongrid $gx]um [ongrid $yc]um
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

proc contact_y {id side} {
    set d [expr {[get $id w] / 2.0 + [contact_gap [get $id device]]}]
    expr {[get $id yc] + ($side eq "t" ? $d : -$d)}
}

proc stripe_x {id s} {
    lindex [get $id stripes] $s 0
}

proc pads {id side {net {}}} {
    set xs {}
    foreach gate [get $id gates] {
        lassign $gate gx name s
        if {$s eq $side && $name ne "*" && ($net eq "" || $name eq $net)} {lappend xs $gx}
    }
    lsort -real $xs
}

# gate bar of one net
proc bar {id side net {x0 {}} {x1 {}}} {
    set xs [pads $id $side $net]
    if {$xs eq ""} {error "row $id has no $net contacts on side $side"}
    set h [contact_half [get $id l]]
    set y [contact_y $id $side]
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

proc bar_y {id side net} {
    lassign [dict get $::rowinfo($id) bar$side$net] x0 y0 x1 y1
    expr {($y0 + $y1) / 2.0}
}

# port on a gate bar
proc stub {id side net x dx} {
    set y [bar_y $id $side $net]
    up $x $y
    set xa [expr {min($x, $x + $dx) - 0.2}]
    set xb [expr {max($x, $x + $dx) + 0.2}]
    rect m3 $xa [expr {$y - 0.2}] $xb [expr {$y + 0.2}]
    pin $net m3 $xa [expr {$y - 0.2}] $xb [expr {$y + 0.2}]
}

# stripe out to a rail on metal 1
proc tie {id s yrail} {
    set sx [stripe_x $id $s]
    set yc [get $id yc]
    set half [expr {[get $id w] / 2.0}]
    if {$yrail > $yc} {
        rect m1 [expr {$sx - 0.115}] [expr {$yc + $half - 0.1}] [expr {$sx + 0.115}] $yrail
    } else {
        rect m1 [expr {$sx - 0.115}] $yrail [expr {$sx + 0.115}] [expr {$yc - $half + 0.1}]
    }
    dict lappend ::rowinfo($id) tied $s
}

proc tie_net {id net yrail} {
    set s 0
    foreach stripe [get $id stripes] {
        if {[lindex $stripe 1] eq $net} {tie $id $s $yrail}
        incr s
    }
}

# A dummy's gate is tied to its stripes on its contact side, except a stripe shared with a
# finger that has its contact on that side too; that stripe stays on its track.
proc dummies {id yrail} {
    set gates [get $id gates]
    set h [contact_half [get $id l]]
    foreach gate $gates {
        lassign $gate gx name side left right
        if {$name ne "*"} continue
        set y [contact_y $id $side]
        set xa [expr {$gx - $h}]
        set xb [expr {$gx + $h}]
        foreach s [list $left $right] {
            set free 1
            foreach other $gates {
                lassign $other ox oname oside oleft oright
                if {$ox != $gx && $oside eq $side && ($oleft == $s || $oright == $s)} {set free 0}
            }
            if {!$free} continue
            set sx [stripe_x $id $s]
            set xa [expr {min($xa, $sx - 0.115)}]
            set xb [expr {max($xb, $sx + 0.115)}]
            tie $id $s $yrail
        }
        rect m1 $xa [expr {$y - 0.115}] $xb [expr {$y + 0.115}]
    }
}

# metal 2 tracks over the fingers, top first; nets listed together share a track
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

# track up to metal 3 at x
proc drop {id net x} {
    lassign [dict get [get $id tracks] $net] y x0 x1
    if {$x < $x0 + 0.2} {rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] $x0 [expr {$y + 0.2}]}
    if {$x > $x1 - 0.2} {rect m2 $x1 [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]}
    via2 $x $y
    return $y
}

proc track_y {id net} {
    lindex [dict get [get $id tracks] $net] 0
}

# A finger too short for tracks takes via 1 above the middle on one stripe and below it
# on the other, so that the two clear each other.
proc pinout {id s dy x} {
    set sx [stripe_x $id $s]
    set y [expr {[get $id yc] + $dy}]
    via1 $sx $y
    hline m2 $y $sx $x 0.36
    via2 $x $y
    dict lappend ::rowinfo($id) tied $s
    return $y
}

# single stripe of a net up to metal 3
proc lift {id net {dy 0}} {
    set s [lsearch -index 1 [get $id stripes] $net]
    if {$s < 0 || [lsearch -start [expr {$s + 1}] -index 1 [get $id stripes] $net] >= 0} {
        error "row $id has no single stripe on $net"
    }
    set x [stripe_x $id $s]
    up $x [expr {[get $id yc] + $dy}]
    dict lappend ::rowinfo($id) tied $s
    return $x
}

# common-centroid order of two-finger units, pairs {a b n}; an odd pair's last couple
# goes in the middle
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

# two-finger units {drain gate} on a shared source, dummies at the ends
proc shared {source units side} {
    set island [list $source */$side $source]
    foreach unit $units {
        lassign $unit drain gate
        lappend island $gate $drain $gate $source
    }
    lappend island */$side $source
}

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

proc finger_size {device} {
    lassign $device model w l nf
    list $model [ongrid [expr {double($w) / $nf}]] $l
}

# MIM capacitor centred on (x, y), bottom-plate contact on the left when mirrored (h)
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
        getcell $name h child 0 0 parent [ongrid [expr {$x + $cx}]]um [ongrid [expr {$y - $cy}]]um
    } else {
        getcell $name child 0 0 parent [ongrid [expr {$x - $cx}]]um [ongrid [expr {$y - $cy}]]um
    }
    list [expr {$x - ($x1 - $x0) / 2.0}] [expr {$y - ($y1 - $y0) / 2.0}] \
        [expr {$x + ($x1 - $x0) / 2.0}] [expr {$y + ($y1 - $y0) / 2.0}]
}

proc begin {name} {
    set ::current ${name}_h
    load $::current
    set ::pinlist($::current) {}
}

# ports in the schematic's order
proc finish {name} {
    set placed $::pinlist($::current)
    flatten $name
    load $name
    set line [exec grep -m1 "^.subckt $name " [file join $::root spice $name.sp]]
    label_ports $name [lrange $line 2 end] $placed
    select top cell
    lassign [select bbox] x0 y0 x1 y1
    select clear
    puts [format "CELL %s %.2f x %.2f um" $name [expr {($x1 - $x0) / 200.0}] [expr {($y1 - $y0) / 200.0}]]
    save [file join $::out $name]
}

proc ota_core {} {
    # model, total width, length, fingers
    set in   {pfet_01v8_lvt 120 0.35 12}
    set tail {pfet_01v8     240 0.5 48}
    set sink {nfet_01v8     30  0.5 12}
    set cm   {nfet_01v8     25  0.5 10}
    set nc   {nfet_01v8     60  0.5 6}
    set pc   {pfet_01v8     100 0.5 10}
    set ps   {pfet_01v8     120 0.5 24}

    begin ota_core

    # the N side outermost in the cascode rows evens out the folding-node loads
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

    if {[lindex [finger_size $sink] 1] != [lindex [finger_size $cm] 1]} {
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
    lassign [finger_size $ps] model w l
    set y [expr {$y - [reach $model $w]}]
    row r1 $model $w $l 0 $y $r1
    set y [expr {$y - [reach $model $w] - $gap}]
    set y2 [expr {$y - 0.3}]
    set y [expr {$y - 0.6 - $gap}]
    lassign [finger_size $pc] model w l
    set y [expr {$y - [reach $model $w]}]
    row r2 $model $w $l 0 $y $r2
    set wellbottom [expr {$y - $w / 2.0 - 0.7}]
    set y [expr {$y - [reach $model $w] - $gap}]
    set y3 [expr {$y - 0.3}]
    set y [expr {$y - 0.6 - $gap}]
    lassign [finger_size $nc] model w l
    set y [expr {$y - [reach $model $w]}]
    row r3 $model $w $l 0 $y $r3
    set y [expr {$y - [reach $model $w] - 0.5}]
    lassign [finger_size $sink] model w l
    set y [expr {$y - [reach $model $w]}]
    row r4 $model $w $l 0 $y $r4
    set y [expr {$y - [reach $model $w] - $gap}]
    set y4 [expr {$y - 0.3}]
    set y [expr {$y - 0.6 - 0.8}]
    set y5 [expr {$y - 0.3}]
    set tailtop [expr {$y + 0.4}]
    # wide gap: the tail tap would otherwise load INP more than INN
    set y [expr {$y - 0.6 - 1.2}]
    lassign [finger_size $in] model w l
    set y [expr {$y - [reach $model $w]}]
    row r5 $model $w $l 0 $y $r5
    set tailbottom [expr {$y - $w / 2.0 - 0.7}]
    set y [expr {$y - [reach $model $w] - 1.6}]
    lassign [finger_size $tail] model w l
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

    # gates
    bar r1 b VBP [expr {$xvbp - 0.2}]
    bar r6 t VBP [expr {$xvbp - 0.2}]
    foreach {id top bottom} {r2 GPP GPN r3 GNP GNN} {
        set stubx($id) [expr {max([lindex [pads $id t] end], [lindex [pads $id b] end])}]
        set h [contact_half [get $id l]]
        bar $id t $top {} [expr {$stubx($id) + $h}]
        bar $id b $bottom {} [expr {$stubx($id) + $h}]
    }
    foreach {id top bottom} {r4 VBN CMC r5 INP INN} {
        set stubx($id) [expr {max([lindex [pads $id t] 0], [lindex [pads $id b] 0])}]
        bar $id t $top
        bar $id b $bottom
    }

    # sources and drains
    tracks r1 {VDDA SP SN}
    tracks r2 {SP SN OUTP OUTN}
    tracks r3 {OUTP OUTN FP FN}
    tracks r4 {FP VSS FN}
    tracks r5 {FN tail FP}
    tracks r6 {VDDA tail}

    # between the rows
    foreach {net x} {SP -0.8 SN 0.8} {
        vline $x [drop r1 $net $x] [drop r2 $net $x]
        pin $net m3 [expr {$x - 0.2}] [track_y r2 $net] [expr {$x + 0.2}] [track_y r1 $net]
    }
    foreach {net x} {OUTP -2.0 OUTN 2.0} {
        vline $x [drop r2 $net $x] [drop r3 $net $x]
        pin $net m3 [expr {$x - 0.2}] [track_y r3 $net] [expr {$x + 0.2}] [track_y r2 $net]
    }
    foreach {net x} {FP -0.8 FN 0.8} {
        vline $x [drop r3 $net $x] [drop r5 $net $x]
        drop r4 $net $x
        pin $net m3 [expr {$x - 0.2}] [track_y r5 $net] [expr {$x + 0.2}] [track_y r3 $net]
    }
    vline 0 [drop r5 tail 0] [drop r6 tail 0]

    # VBP
    set ya [bar_y r1 b VBP]
    set yb [bar_y r6 t VBP]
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

    set rt [list {VDDA */t VDDA} [alternate VDDA tail VBP/b [lindex $tail 3]] {VDDA */t VDDA}]
    set units [concat [repeat [expr {[lindex $in 3] / 2}] {GNP FP/t}] \
        [repeat [expr {[lindex $ref 3] / 2}] {VSS VBNC/t}] [repeat [expr {[lindex $in 3] / 2}] {GNN FN/b}]]
    set rp [list [shared tail $units t]]
    set rn [list {VSS */b VSS} {GNP VBN/t VSS} {VSS VBN/t GNN} {VSS */b VSS}]

    set y 0
    set ytop [expr {$y + 0.1}]
    set y1 [expr {$y - 0.3}]
    set y [expr {$y - 0.9}]
    lassign [finger_size $tail] model w l
    set y [expr {$y - [reach $model $w]}]
    row rt $model $w $l 0 $y $rt
    set wellbottom [expr {$y - $w / 2.0 - 0.7}]
    set y [expr {$y - [reach $model $w] - 1.8}]
    set y2 [expr {$y - 0.3}]
    set tailtop [expr {$y + 0.4}]
    # wide gap: the tail tap would otherwise load FP more than FN
    set y [expr {$y - 0.6 - 1.2}]
    lassign [finger_size $in] model w l
    if {[lindex [finger_size $ref] 1] != $w} {error "the pair and its reference side need one finger width"}
    set y [expr {$y - [reach $model $w]}]
    row rp $model $w $l 0 $y $rp
    set tailbottom [expr {$y - $w / 2.0 - 0.7}]
    set y [expr {$y - [reach $model $w] - 0.5}]

    set xg [stripe_x rp [lsearch -index 1 [get rp stripes] GNP]]
    lassign [finger_size $load] model w l
    set gap [expr {-2 * $xg - 2 * [pitch $l]}]
    if {$gap < 0.6} {error "the loads do not fit under the pair"}
    set y [expr {$y - [reach $model $w]}]
    row rn $model $w $l 0 $y $rn [list 1.1 $gap 1.1]
    set y [expr {$y - [reach $model $w] - 0.3}]
    set y3 [expr {$y - 0.3}]
    set y [expr {$y - 0.6}]

    # compensation capacitors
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
    tie_net rt VDDA $y1
    dummies rp $y2
    dummies rn $y3
    tie_net rn VSS $y3

    bar rt b VBP
    bar rp t FP
    bar rp t VBNC
    bar rp b FN {} [expr {[stripe_x rp end] - 0.1}]
    bar rn t VBN [expr {[get rn x0] + 0.3}]

    tracks rt {tail}
    tracks rp {tail {GNP VSS GNN}}

    # tail, reference drain and bottom plates
    set xt -0.8
    vline $xt [drop rt tail $xt] [drop rp tail $xt]
    vline 0 [drop rp VSS 0] $y3
    up 0 $y3
    rect m3 -0.7 [expr {[lindex $ccp 3] - 0.1}] 0.7 $y3

    # outputs to the top plates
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
    stub rp b FN [expr {[stripe_x rp end] - 0.4}] 0.4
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

    if {[lindex $in 3] != 1} {error "the pair is drawn as one finger a side"}
    set pair [concat {fold1 SP/t tail} [repeat [expr {[lindex $ref 3] / 2}] VBPC/b VDDA VBPC/b tail] {SN/t fold2}]
    set ri [list {VSS */t VSS} $pair {VSS */t VSS}]
    set rt [list [shared VSS {{tail VBN/t}} b]]
    lassign [finger_size $in] model w l
    if {[lindex [finger_size $ref] 1] != $w} {error "the pair and its reference side need one finger width"}
    set p [pitch $l]
    set xf [expr {-(([llength [lindex $ri 1]] - 1) / 2) * $p / 2.0}]

    set y 0
    set y1 [expr {$y - 0.3}]
    set y [expr {$y - 0.9}]
    lassign [finger_size $src] model w l
    set rs [list {VDDA */t VDDA} [alternate VDDA fold1 VBP/b [lindex $src 3]] [alternate VDDA fold2 VBP/b [lindex $src 3]] {VDDA */t VDDA}]
    set inner [expr {-2 * $xf - 2 * [pitch $l] * [lindex $src 3] / 2}]
    if {[lindex $src 3] != 2 || $inner < 0.6} {error "the sources do not fit over the folding nodes"}
    set y [expr {$y - [reach $model $w]}]
    row rs $model $w $l 0 $y $rs [list 1.1 $inner 1.1]
    set y [expr {$y - [reach $model $w] - 0.3}]
    set y2 [expr {$y - 0.3}]
    set y [expr {$y - 0.9}]
    lassign [finger_size $cas] model w l
    set rc [list {VDDA */t VDDA} {GPP VBNC/b fold1} {fold2 VBNC/b GPN} {VDDA */t VDDA}]
    set y [expr {$y - [reach $model $w]}]
    row rc $model $w $l 0 $y $rc [list 1.1 [expr {-2 * $xf}] 1.1]
    set wellbottom [expr {$y - $w / 2.0 - 0.7}]
    set y [expr {$y - [reach $model $w] - 0.5}]
    set xg [stripe_x rc 2]
    lassign [finger_size $load] model w l
    set rl [list {VSS */b VSS} {GPP VBN/t VSS} {VSS VBN/t GPN} {VSS */b VSS}]
    set y [expr {$y - [reach $model $w]}]
    row rl $model $w $l 0 $y $rl [list 1.1 [expr {-2 * $xg - 2 * [pitch $l]}] 1.1]
    set y [expr {$y - [reach $model $w] - 0.3}]
    set y3 [expr {$y - 0.3}]
    set y [expr {$y - 0.9}]
    lassign [finger_size $in] model w l
    set y [expr {$y - [reach $model $w]}]
    row ri $model $w $l 0 $y $ri 1.5
    set y [expr {$y - [reach $model $w] - 0.5}]
    lassign [finger_size $tail] model w l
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
    tie_net rs VDDA $y1
    dummies rc $y2
    dummies rl $y3
    tie_net rl VSS $y3
    dummies ri $y3
    dummies rt $y4
    tie_net rt VSS $y4

    # compensation capacitors; unrelated metal 3 keeps 1.34 um away (capm.11)
    lassign $cc cw cl
    set capy [expr {$y1 + 1.6 + $cl / 2.0}]
    set ccp [mim $cw $cl [expr {-0.9 - $cw / 2.0}] $capy h]
    set ccn [mim $cw $cl [expr {0.9 + $cw / 2.0}] $capy]
    up 0 $y1
    rect m3 -0.7 $y1 0.7 [expr {[lindex $ccp 1] + 0.1}]

    # gates
    set xvbn [expr {[get rl x0] + 0.5}]
    bar rs b VBP
    bar rc b VBNC {} [expr {[stripe_x rc 5] + 0.93}]
    bar rl t VBN [expr {$xvbn - 0.2}]
    bar ri t SP [expr {$xf - 0.92}]
    bar ri t SN {} [expr {-$xf + 0.92}]
    bar ri b VBPC {} [expr {-$xf - 0.2}]
    bar rt t VBN [expr {$xvbn - 0.2}]

    # folding nodes
    foreach net {fold1 fold2} {
        set x [lift rs $net]
        lift rc $net
        set yb [expr {[get ri yc] + 2.0}]
        lift ri $net 2.0
        vline $x [get rs yc] $yb
    }

    # outputs to the top plates
    foreach net {GPP GPN} {
        set x [lift rc $net]
        lift rl $net
        vline $x [get rl yc] $y1
        via3 $x $y1
        rect m4 [expr {$x - 0.3}] [expr {$y1 - 0.16}] [expr {$x + 0.3}] [expr {[lindex $ccp 1] + 0.5}]
        pin $net m3 [expr {$x - 0.2}] [get rl yc] [expr {$x + 0.2}] $y1
    }

    # reference drain and tail
    set yr [expr {[get ri yc] + 3.0}]
    lift ri VDDA 3.0
    up 0 $y2
    vline 0 $yr $y2
    tracks ri {tail}
    lift rt tail
    vline 0 [drop ri tail 0] [get rt yc]

    set ya [bar_y rl t VBN]
    set yb [bar_y rt t VBN]
    up $xvbn $ya
    up $xvbn $yb
    vline $xvbn $ya $yb
    pin VBN m3 [expr {$xvbn - 0.2}] $yb [expr {$xvbn + 0.2}] $ya

    stub rs b VBP -0.3 0.6
    stub rc b VBNC [expr {[stripe_x rc 5] + 0.73}] 0.6
    stub ri t SP [expr {$xf - 0.72}] -0.4
    stub ri t SN [expr {-$xf + 0.72}] 0.4
    stub ri b VBPC [expr {-$xf - 0.4}] 0.6

    pin VDDA m1 [expr {-$xmax}] [expr {$y1 - 0.3}] $xmax [expr {$y1 + 0.3}]
    pin VSS m1 [expr {-$xmax}] [expr {$y4 - 0.3}] $xmax [expr {$y4 + 0.3}]

    finish ota_pboost
}

proc ota_cmfb {} {
    set sense    {6.2 6.2}
    set store    {12.5 12.5}
    set outer    {nfet_01v8_lvt 1 0.15 1}
    set bias     {nfet_01v8     1 0.15 1}

    begin ota_cmfb

    # switches
    lassign [finger_size $outer] model w l
    if {[finger_size $bias] ne [list [lindex $bias 0] $w $l]} {error "all switches need one size"}
    set b [lindex $bias 0]
    set islands [list {OUTP CKB/b outer_p} {outer_p CKA/t VCM} [list CMC CKB/b/$b inner] \
        [list inner CKA/t/$b VBN] {VCM CKA/t outer_n} {outer_n CKB/b OUTN}]
    row sw $model $w $l 0 0 $islands 2.0
    set ytop [reach $model $w]
    set yrail [expr {-$ytop - 0.6}]
    rail p [expr {[get sw x0] - 1.6}] [expr {[get sw x1] + 1.6}] $yrail

    set lines {}
    foreach {s net} {0 OUTP 1 outer_p 2 outer_p 3 VCM 4 CMC 5 inner 6 inner 7 VBN 8 VCM 9 outer_n 10 outer_n 11 OUTN} {
        set sx [stripe_x sw $s]
        set dy [expr {$s % 2 ? -0.3 : 0.3}]
        set x [expr {$s % 2 ? $sx + 0.65 : $sx - 0.65}]
        if {$net in {outer_p inner outer_n}} {
            set other [expr {$s % 2 ? $s + 1 : $s - 1}]
            set x [expr {($sx + [stripe_x sw $other]) / 2.0}]
        }
        pinout sw $s $dy $x
        dict set lines $net$x [list $net $x]
    }

    lassign $sense sense_w sense_l
    lassign $store store_w store_l
    set xo [expr {([stripe_x sw 1] + [stripe_x sw 2]) / 2.0}]
    # unrelated metal 3 keeps 1.34 um from a capacitor (capm.11)
    set sx1 [expr {$xo - 0.2 - 1.52}]
    set yb 2.8
    set ys [expr {$yb + $sense_l / 2.0}]
    set csp [mim $sense_w $sense_l [expr {$sx1 - $sense_w / 2.0}] $ys h]
    set csn [mim $sense_w $sense_l [expr {-$sx1 + $sense_w / 2.0}] $ys]
    set ya [expr {[lindex $csp 3] + 0.2 + 1.54}]
    set yr [expr {$ya + $store_l / 2.0}]
    set crp [mim $store_w $store_l [expr {-1.6 - $store_w / 2.0}] $yr h]
    set crn [mim $store_w $store_l [expr {1.6 + $store_w / 2.0}] $yr]
    set yv 2.2
    dict for {key line} $lines {
        lassign $line net x
        switch $net {
            OUTP - OUTN {
                vline $x 0 [expr {$yb + 0.5}]
                pin $net m3 [expr {$x - 0.2}] -0.3 [expr {$x + 0.2}] $yb
            }
            outer_p - outer_n {
                vline $x 0 [expr {$ya + 0.5}]
            }
            VCM {
                # via 3 set outward, clear of the CMC line
                set xv [expr {$x < 0 ? $x - 0.5 : $x + 0.5}]
                vline $x 0 $yv
                hline m3 $yv $x $xv
                via3 $xv $yv
                if {$x < 0} {pin VCM m3 [expr {$x - 0.2}] -0.3 [expr {$x + 0.2}] $yv}
            }
            CMC {
                vline $x 0 $ys
                via3 $x $ys
                pin CMC m3 [expr {$x - 0.2}] 0.3 [expr {$x + 0.2}] $ys
            }
            inner {
                vline $x 0 $yr
                via3 $x $yr
            }
            VBN {
                vline $x -0.3 1.6
                pin VBN m3 [expr {$x - 0.2}] -0.3 [expr {$x + 0.2}] 1.6
            }
        }
    }
    hline m4 $yv [expr {-[stripe_x sw 3] - 0.15}] [expr {[stripe_x sw 3] + 0.15}] 0.6
    hline m4 $ys [expr {[lindex $csp 2] - 1.0}] [expr {[lindex $csn 0] + 1.0}] 0.6
    hline m4 $yr [expr {[lindex $crp 2] - 1.0}] [expr {[lindex $crn 0] + 1.0}] 0.6

    # clocks
    set xe [expr {[get sw x1] + 1.4}]
    bar sw t CKA {} [expr {$xe + 0.2}]
    bar sw b CKB [expr {-$xe - 0.2}]
    stub sw t CKA $xe 0.6
    stub sw b CKB [expr {-$xe}] -0.6

    pin VSS m1 [expr {[get sw x0] - 1.6}] [expr {$yrail - 0.3}] [expr {[get sw x1] + 1.6}] [expr {$yrail + 0.3}]

    finish ota_cmfb
}

if {[catch {
    ota_core
    ota_nboost
    ota_pboost
    ota_cmfb
} message]} {
    puts stderr "ERROR $message"
    exit 1
}
quit -noprompt
