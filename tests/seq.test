package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# lines "TAG STEP SOC LAST" from the sequencer's testbench in Icarus
proc run_sequencer {} {
    global root
    set image [file join [tcltest::temporaryDirectory] adc_seq_tb.vvp]
    exec iverilog -g2012 -o $image [file join $root tests cases adc_seq_tb.sv] \
        [file join $root rtl adc_seq.sv]
    set lines {}
    foreach line [split [exec vvp -n $image] \n] {
        if {[regexp {^(reset|run|from010|from101) ([01x]{3}) ([01x]) ([01x])$} $line -> tag step soc last]} {
            lappend lines [list $tag $step $soc $last]
        } elseif {![string match {*$finish called*} $line] && [string trim $line] ne ""} {
            error "cannot read '$line'"
        }
    }
    file delete $image
    return $lines
}

proc steps {lines tag} {
    lmap line $lines {if {[lindex $line 0] ne $tag} continue; lindex $line 1}
}

set failure ""
if {[catch {run_sequencer} lines]} {
    set failure $lines
    set lines {}
}

test testbench-runs {Icarus compiles and runs the sequencer's testbench} -body {
    set failure
} -result {}

test reset-state {reset holds period 5 with LAST high and SOC low} -body {
    lrange [lsearch -inline -index 0 $lines reset] 1 end
} -result {000 0 1}

test six-periods {the counter walks the six states of a conversion and starts again} -body {
    steps $lines run
} -result {001 011 111 110 100 000 001}

test decodes {SOC only in period 0 and LAST only in period 5} -body {
    lmap line [lsearch -all -inline -index 0 $lines run] {
        lassign $line tag step soc last
        list $step $soc $last
    }
} -result {{001 1 0} {011 0 0} {111 0 0} {110 0 0} {100 0 0} {000 0 1} {001 1 0}}

test unused-010 {state 010 returns to the cycle at its next step} -body {
    steps $lines from010
} -result {100 000 001}

test unused-101 {state 101 returns to the cycle within two steps} -body {
    steps $lines from101
} -result {010 100 000}

cleanupTests
