package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools merge_fingers.tcl]

proc case {name} {
    global root
    file join $root tests cases merge_$name.spice
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc merged {name} {
    merge::merge [slurp [case $name]]
}

proc devices {result} {
    lsearch -all -inline -regexp [dict get $result lines] {^[XxMm]}
}

# value of one parameter on a device line
proc parameter {line name} {
    regexp "\\s$name=(\\S+)" $line -> value
    return $value
}

# known answers

test same-orientation {two fingers in the same orientation become one finger of m = 2} -body {
    devices [merged same]
} -result {{X0 D G S B sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.5 m=2 mult=2}}

test flipped-areas {a flipped finger's drain figures go to the source of the merged device} -body {
    devices [merged flipped]
} -result {{X0 OUT G MID VSS sky130_fd_pr__nfet_01v8 ad=5.5 pd=16.5 as=11 ps=22 w=10 l=0.15 m=2 mult=2}}

test apart {fingers of another l, gate or model stay as they were} -body {
    set input [lsearch -all -inline -regexp [split [slurp [case apart]] \n] {^X}]
    expr {[devices [merged apart]] eq $input}
} -result 1

test dummies-dropped {shorted dummies and the MIM on VSS go, the real MIM and transistor stay} -body {
    set result [merged dummies]
    list [lmap line [devices $result] {lindex $line 0}] [dict get $result counts dummy_mosfets] \
        [dict get $result counts dummy_capacitors]
} -result {{X3 X4} 2 1}

test wiring-kept {capacitor lines and the subcircuit lines pass unchanged} -body {
    lsearch -all -inline -regexp [dict get [merged dummies] lines] {^[.C]}
} -result {{.subckt dummies TOP BOT VSS VDDA} {Cw0 TOP VSS 2.1e-15} {.ends dummies}}

test scale-suffixes {fingers in u, n and p merge and keep the first finger's notation} -body {
    lindex [devices [merged units]] 0
} -result {X0 D G S B sky130_fd_pr__nfet_01v8 ad=2.175p pd=15.435u as=1.45p ps=10.29u w=5u l=0.5u m=2 mult=2}

test spice-units {fingers in plain SPICE units merge in the same notation} -body {
    lindex [devices [merged units]] 1
} -result {X2 D B S B sky130_fd_pr__pfet_01v8 ad=5.8e-13 pd=4.58e-06 as=5.8e-13 ps=4.58e-06 w=2e-06 l=1.5e-07 m=3 mult=3}

test small-count {the five-transistor amplifier keeps five MOSFETs and one MIM} -body {
    set counts [dict get [merged small] counts]
    lmap name {devices_in devices_out mosfets_in mosfets_out} {dict get $counts $name}
} -result {16 6 14 5}

test small-widths {each merged device keeps its finger width and counts its fingers} -body {
    lmap line [devices [merged small]] {
        if {[string match *cap_mim* $line]} continue
        list [lindex $line 0] [parameter $line w] [parameter $line m] [parameter $line mult]
    }
} -result {{X0 5 4 4} {X4 5 2 2} {X6 5 2 2} {X8 2.5 2 2} {X10 2.5 2 2}}

test small-tail {the tail of alternating fingers keeps 2.9 um2 on TAIL and 4.35 um2 on VDDA over its four fingers} -body {
    lindex [devices [merged small]] 0
} -result {X0 TAIL VBP VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=1.0875 ps=7.935 w=5 l=0.5 m=4 mult=4}

test continuation-kept {a capacitor written over two lines is kept over two lines} -body {
    set lines [dict get [merged small] lines]
    lrange $lines [lsearch $lines {Cw2 *}] end-1
} -result {{Cw2 INP INN} {+ 4e-17}}

test value-suffixes {scale suffixes read as SPICE reads them} -body {
    lmap text {5u 500n 1.45p 2MEG 3m 0.5 1e-6 .25U} {format %.6g [lindex [merge::value $text test] 0]}
} -result {5e-06 5e-07 1.45e-12 2e+06 0.003 0.5 1e-06 2.5e-07}

test widths-apart {fingers of different widths stay apart, so every finger keeps its own width} -body {
    set text ".subckt widths D G S B\nX0 D G S B sky130_fd_pr__nfet_01v8 w=2 l=0.15\nX1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15\nX2 S G D B sky130_fd_pr__nfet_01v8 w=2 l=0.15\n.ends widths\n"
    devices [merge::merge $text]
} -result {{X0 D G S B sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 mult=2} {X1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15}}

# garbled input fails

test multiplied-finger {a finger that already carries m cannot be merged} -body {
    merge::merge ".subckt twice D G S B\nX0 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2\nX1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2\n.ends twice\n"
} -returnCodes error -result {X0: already has m}

test garbled-device {a device line cut short fails with its line} -body {
    merged garbled
} -returnCodes error -result {line 4: cannot read parameter 'as='}

test bad-number {a width that is not a number fails} -body {
    merge::merge ".subckt bad D G S B\nX0 D G S B sky130_fd_pr__nfet_01v8 w=1x l=0.15\n.ends bad\n"
} -returnCodes error -result {line 2: X0 w: '1x' has an unknown scale suffix}

test missing-terminal {a MOSFET with three terminals fails} -body {
    merge::merge ".subckt bad D G S\nX0 D G S sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends bad\n"
} -returnCodes error -result {line 2: MOSFET X0 has 3 terminals, not 4}

test unknown-card {a line that is no SPICE card fails} -body {
    merge::merge ".subckt bad D\nhello there\n.ends bad\n"
} -returnCodes error -result {line 2: cannot read 'hello there'}

test no-subckt {a file without a subcircuit fails} -body {
    merged no_subckt
} -returnCodes error -result {line 2: device outside the subcircuit}

test empty-file {an empty file fails} -body {
    merge::merge ""
} -returnCodes error -result {no .subckt}

test two-subckts {a file with two subcircuits fails} -body {
    merged two_subckt
} -returnCodes error -result {line 5: a second .subckt}

test no-ends {a subcircuit without .ends fails} -body {
    merge::merge ".subckt a D G S B\nX0 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
} -returnCodes error -result {no .ends}

test no-width {a device with no w fails} -body {
    merged no_w
} -returnCodes error -result {line 4: MOSFET X1 has no w}

test no-length {a device with no l fails} -body {
    merge::merge ".subckt a D G S B\nX0 D G S B sky130_fd_pr__nfet_01v8 w=1\n.ends a\n"
} -returnCodes error -result {line 2: MOSFET X0 has no l}

# command line

test command-output {the command writes the merged netlist under a generated-by line} -setup {
    set out [file join [temporaryDirectory] same.spice]
} -body {
    exec tclsh [file join $root tools merge_fingers.tcl] [case same] $out
    set lines [split [string trim [slurp $out]] \n]
    list [lindex $lines 0] [llength $lines]
} -cleanup {
    file delete $out
} -result [list "* generated by tools/merge_fingers.tcl from [case same]" 6]

test command-failure {the command exits non-zero and leaves no netlist on garbled input} -setup {
    set out [file join [temporaryDirectory] garbled.spice]
    makeFile "stale\n" garbled.spice
} -body {
    set status [catch {exec tclsh [file join $root tools merge_fingers.tcl] [case garbled] $out} output]
    list $status [file exists $out] [string match *garbled.spice*line\ 4* $output]
} -cleanup {
    file delete $out
} -result {1 0 1}

test command-missing {a missing input fails} -body {
    list [catch {exec tclsh [file join $root tools merge_fingers.tcl] [case no_such] \
        [file join [temporaryDirectory] no_such.spice]} output] [string match *no\ netlist\ at* $output]
} -result {1 1}

test command-usage {one argument is a usage error} -body {
    catch {exec tclsh [file join $root tools merge_fingers.tcl] [case same]}
} -result 1

cleanupTests
