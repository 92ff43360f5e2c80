package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools codes.tcl]

proc case {name} {
    global root
    file join $root tests cases $name.rec
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set levels {9 76 143 210 277 344 411 478 545 612 679 746 813 880 947 1014}

# shared reading and failing

test data-lines {blank and comment lines are left out, and every other line keeps its number and words} -body {
    codes::data_lines [file join $root tests cases comments.txt] case
} -result {2 {vdd 1.8} {vdd 1.8} 5 {level 0   9} {level 0 9}}

test data-lines-missing {a file that is not there fails} -body {
    codes::data_lines [file join $root tests cases no_such.txt] case
} -returnCodes error -match glob -result {no case at *}

test environment {a variable that is set is returned, and an empty or missing one fails} -setup {
    set ::env(LICHEN_PROBE) value
} -body {
    set found [codes::environment LICHEN_PROBE]
    set ::env(LICHEN_PROBE) ""
    set empty [catch {codes::environment LICHEN_PROBE} message]
    unset ::env(LICHEN_PROBE)
    list $found $empty $message [catch {codes::environment LICHEN_PROBE}]
} -cleanup {
    unset -nocomplain ::env(LICHEN_PROBE)
} -result {value 1 {LICHEN_PROBE is not set} 1}

test fail-code {a failure carries the error code of the namespace that raised it} -setup {
    namespace eval probe {
        namespace import ::codes::fail
    }
    proc probe::check {} {
        fail "probe failed"
    }
} -body {
    catch {probe::check} message options
    list $message [dict get $options -errorcode]
} -cleanup {
    namespace delete probe
} -result {{probe failed} PROBE}

# decoding

test code-all-zero {eleven zero digits decode to the lower middle code} -body {
    codes::code {0 0 0 0 0 0 0 0 0 0 0}
} -result 512

test code-weights {D1 weighs 256 codes and D3 64, and D9 one} -body {
    list [codes::code {1 0 0 0 0 0 0 0 0 0 0}] [codes::code {0 0 -1 0 0 0 0 0 0 0 0}] \
        [codes::code {0 0 0 0 0 0 0 0 1 0 0}]
} -result {768 448 513}

test code-ends {all +1 and all -1 reach the ends of the range} -body {
    list [codes::code {1 1 1 1 1 1 1 1 1 1 1}] [codes::code {-1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1}]
} -result {1023 0}

test code-length {a conversion with ten digits is refused} -body {
    codes::code {0 0 0 0 0 0 0 0 0 0}
} -returnCodes error -match glob -result {*10 digits*}

test digit-pairs {H and L give -1, 0 and +1, and H without L is refused} -body {
    list [codes::digit 0 0 x] [codes::digit 0 1 x] [codes::digit 1 1 x] \
        [catch {codes::digit 1 0 x}]
} -result {-1 0 1 1}

# whole records

test ideal-record {an ideal converter gives the ideal code at every level} -body {
    dict get [codes::evaluate [case ideal]] measured
} -result $levels

test ideal-figures {an ideal converter has no error, offset or gain error} -body {
    set result [codes::evaluate [case ideal]]
    list [dict get $result max_err_lsb] [dict get $result offset_lsb] [dict get $result gain_err_pct]
} -result {0.0 0.0 0.0}

test worst-negative {errors of +1 then -2 give a worst of 2} -body {
    set result [codes::evaluate [case errors_plus_first]]
    list [dict get $result max_err_lsb] [lindex [dict get $result errors] 3] [lindex [dict get $result errors] 8]
} -result {2.0 1.0 -2.0}

test worst-negative-first {errors of -2 then +1 give a worst of 2} -body {
    dict get [codes::evaluate [case errors_minus_first]] max_err_lsb
} -result 2.0

test worst-positive {errors of +2 then -1 give a worst of 2} -body {
    dict get [codes::evaluate [case errors_positive_worst]] max_err_lsb
} -result 2.0

test endpoint-fit {outer levels at 10 and 1005 give -4 LSB of offset and -0.995% of gain} -body {
    set result [codes::evaluate [case gain_offset]]
    list [near [dict get $result offset_lsb] -4.0 1e-9] \
        [near [dict get $result gain_err_pct] [expr {100.0 * (995.0 / 1005.0 - 1.0)}] 1e-9] \
        [expr {[dict get $result max_err_lsb] < 0.5}]
} -result {1 1 1}

test dead-loop {a converter whose decisions after D4 are all 0 misses by more than 10 LSB} -body {
    expr {[dict get [codes::evaluate [case dead_after_d4]] max_err_lsb] > 10}
} -result 1

test figures-both-orders {the worst error does not depend on which level comes first} -body {
    set ideal {0 100 200 300}
    list [dict get [codes::figures $ideal {0 101 198 300}] max_err_lsb] \
        [dict get [codes::figures $ideal {0 98 201 300}] max_err_lsb]
} -result {2.0 2.0}

test report-prints-figures {the report names the three figures} -body {
    regexp -all {(max_err_lsb|offset_lsb|gain_err_pct) = } [codes::report [codes::evaluate [case ideal]]]
} -result 3

# damaged records fail and give no figure

test missing-record {a record that does not exist fails} -body {
    codes::evaluate [case no_such_record]
} -returnCodes error -match glob -result {no record at *}

test empty-record {an empty record fails} -body {
    codes::evaluate [case empty]
} -returnCodes error -match glob -result {*no supply line}

test garbled-record {a value that is not a number fails with its line} -body {
    codes::evaluate [case garbled]
} -returnCodes error -result {line 41: d2l 'x1.8' is not a number}

test swapped-columns {H and L swapped in the record fails} -body {
    codes::evaluate [case hl_swapped]
} -returnCodes error -match glob -result {*H is set while L is not}

test metastable-latch {a latch output at mid supply fails} -body {
    codes::evaluate [case metastable]
} -returnCodes error -result {period 12 d1h: 0.9 V is not a logic level}

test broken-soc {SOC high inside a conversion fails} -body {
    codes::evaluate [case soc_broken]
} -returnCodes error -match glob -result {period 27: SOC is 1 *}

test too-few-conversions {fewer conversions than levels fails} -body {
    codes::evaluate [case short]
} -returnCodes error -result {15 whole conversions for 16 levels}

test truncated-record {a record cut off before its first conversion ends fails} -body {
    codes::evaluate [case truncated]
} -returnCodes error -result {0 whole conversions for 16 levels}

test command-line-failure {the command exits non-zero and prints no figure on a bad record} -body {
    set status [catch {exec tclsh [file join $root tools codes.tcl] [case garbled]} output]
    list $status [regexp {max_err_lsb =} $output]
} -result {1 0}

# held input

test spread-both-orders {the spread is the same whichever extreme comes first} -body {
    list [codes::spread {512 514 511 512}] [codes::spread {511 512 514 512}]
} -result {3 3}

test held-codes {a record of held conversions gives their codes and spread} -body {
    set result [codes::held [case errors_plus_first] 4]
    list [dict get $result measured] [dict get $result spread_lsb]
} -result {{9 76 143 211} 202}

test held-too-few {asking for more conversions than the record holds fails} -body {
    codes::held [case ideal] 17
} -returnCodes error -result {16 whole conversions, not 17}

test extract-lines {record lines of a simulator log become a record} -setup {
    set log [makeFile "noise\nrecord vdd 1.8\nrecord level 0 9\nmore noise\n" sim.log]
    set out [file join [temporaryDirectory] extracted.rec]
} -body {
    codes::extract $log $out
    set channel [open $out]
    set text [read $channel]
    close $channel
    lrange [split [string trim $text] \n] 1 end
} -cleanup {
    removeFile sim.log
    file delete $out
} -result {{vdd 1.8} {level 0 9}}

test extract-nothing {a log without record lines fails} -setup {
    set log [makeFile "Error: no convergence\n" sim.log]
} -body {
    codes::extract $log [file join [temporaryDirectory] nothing.rec]
} -cleanup {
    removeFile sim.log
} -returnCodes error -match glob -result {*holds no record lines}

cleanupTests
