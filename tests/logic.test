package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools logic_bench.tcl]
source [file join $root flow flow.tcl]

proc logic_case {name} {
    global root
    file join $root tests cases $name
}

proc read_case {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}


# parameter file

test params-read {the committed set reads with its moved trip points} -body {
    set values [params::read [logic_case trips_up.params]]
    list [dict size $values] [dict get $values corner] [dict get $values comp_high_v] \
        [dict get $values comp_low_v] [dict get $values stage1_dac_v]
} -result {21 tt 0.21 -0.09 0.6}

test params-other-set {the second set moves both trip points the other way} -body {
    set values [params::read [logic_case trips_down.params]]
    list [dict get $values comp_high_v] [dict get $values comp_low_v]
} -result {0.09 -0.21}

test defparams {every number becomes a real defparam, and the corner is left out} -body {
    logic::defparams {corner tt stage1_gain 2 comp_low_v -0.09 aperture_s 1e-09} model
} -result "defparam model.stage1_gain = 2.0;\ndefparam model.comp_low_v = -0.09;\ndefparam model.aperture_s = 1e-09;"

# simulator output

proc bench_output {} {
    logic::parse_output [read_case [logic_case ctrl_tb_stage2_late.log]] $logic::counts $logic::coverage_names
}

test bench-output {the figures, coverage and details of a run with the late stage-2 fault} -body {
    set result [bench_output]
    list [dict get $result code_errors] [dict get $result input_errors] [dict get $result conversions] \
        [dict get $result coverage stage1_plus_for_zero] [dict get $result coverage stage2_zero_for_minus] \
        [dict get $result coverage stage1_zero_for_plus] [llength [dict get $result details]]
} -result {1374 985 1432 725 384 0 10}

test bench-output-missing {a run without its conversions line fails} -body {
    set text [read_case [logic_case ctrl_tb_stage2_late.log]]
    regsub -line {^conversions = .*$} $text {} text
    logic::parse_output $text $logic::counts $logic::coverage_names
} -returnCodes error -result {no 'conversions' in the output}

test bench-output-garbled {a garbled figure, a stray line and a repeated figure fail} -body {
    set text [read_case [logic_case ctrl_tb_stage2_late.log]]
    list [catch {logic::parse_output [string map {"stalls = 0" "stalls = none"} $text] \
                     $logic::counts $logic::coverage_names}] \
        [catch {logic::parse_output "$text\nERROR: vvp stopped" $logic::counts $logic::coverage_names}] \
        [catch {logic::parse_output "$text\nstalls = 0" $logic::counts $logic::coverage_names}]
} -result {1 1 1}

test bench-output-coverage {a coverage line short of an item or with a word for a count fails} -body {
    set text [read_case [logic_case ctrl_tb_stage2_late.log]]
    list [catch {logic::parse_output [string map {" stage2_h_without_l 252" ""} $text] \
                     $logic::counts $logic::coverage_names}] \
        [catch {logic::parse_output [string map {"code_0 8" "code_0 eight"} $text] \
                     $logic::counts $logic::coverage_names}] \
        [catch {logic::parse_output [regsub -line {^coverage:.*$} $text {}] \
                     $logic::counts $logic::coverage_names}]
} -result {1 1 1}

test reset-output {the reset test's two figures} -body {
    set result [logic::parse_output [read_case [logic_case ctrl_reset_tb_good.log]] $logic::reset_counts]
    list [dict get $result x_after_reset] [dict get $result valid_after_reset]
} -result {0 2}

test reset-output-coverage-line {a coverage line in the reset test is refused} -body {
    logic::parse_output "x_after_reset = 0\nvalid_after_reset = 2\ncoverage: code_0 1" $logic::reset_counts
} -returnCodes error -match glob -result {cannot read*}

# figures of the bench

proc totals {args} {
    set totals [dict create code_errors 0 input_errors 0 valid_errors 0 order_errors 0 stalls 0 \
        conversions 2864 x_after_reset 0 valid_after_reset 2]
    foreach name $logic::coverage_names {
        dict set totals $name 5
    }
    dict merge $totals $args
}

proc figure {text name} {
    regexp -line "^$name = (.*)\$" $text -> value
    return $value
}

test report-mismatches {mismatches add every kind of error once} -body {
    lassign [logic::report [totals code_errors 1 input_errors 2 valid_errors 4 order_errors 8 stalls 16]] text
    figure $text mismatches
} -result 31

test report-clean {a clean run has no mismatches and no problems} -body {
    lassign [logic::report [totals]] text problems
    list [figure $text mismatches] [figure $text conversions] [figure $text x_after_reset] $problems
} -result {0 2864 0 {}}

test report-holes {an item never reached is a problem, whichever it is} -body {
    lassign [logic::report [totals stage2_zero_for_minus 0]] text first
    lassign [logic::report [totals code_0 0 stage1_h_without_l 0]] text second
    list $first $second
} -result {{{not reached: stage2_zero_for_minus}} {{not reached: code_0, stage1_h_without_l}}}

test report-no-restart {no conversion after the last reset is a problem} -body {
    lassign [logic::report [totals valid_after_reset 0]] text problems
    set problems
} -result {{no conversion came out after the last reset}}

# flow reports

test drc-known {a routing report with four markers counts four} -body {
    flow::parse_drc [read_case [logic_case flow_drc_four.rpt]]
} -result 4

test drc-clean {an empty routing report counts none} -body {
    flow::parse_drc ""
} -result 0

test drc-garbled {a line outside the marker form fails} -body {
    flow::parse_drc "[read_case [logic_case flow_drc_four.rpt]]\nrouting stopped early"
} -returnCodes error -match glob -result {*cannot read 'routing stopped early'*}

test drc-indented-first {details before any marker fail} -body {
    flow::parse_drc "\tsrcs: net:_059_ net:_061_"
} -returnCodes error -match glob -result {*cannot read*}

test drc-missing {a routing report that is not there fails} -body {
    flow::slurp [logic_case no_such.rpt] "routing report"
} -returnCodes error -match glob -result {no routing report at *}

test antennas-known {the net count is taken, not the pin count} -body {
    list [flow::parse_antennas "\[INFO ANT-0002\] Found 3 net violations.\n\[INFO ANT-0001\] Found 5 pin violations."] \
        [flow::parse_antennas "\[INFO ANT-0001\] Found 5 pin violations.\n\[INFO ANT-0002\] Found 3 net violations."] \
        [flow::parse_antennas [read_case [logic_case flow_antennas_clean.log]]]
} -result {3 3 0}

test antennas-missing {a log without the net count fails} -body {
    flow::parse_antennas "\[INFO ANT-0001\] Found 0 pin violations."
} -returnCodes error -result {no count of antenna net violations}

test antennas-garbled {a count that is not a number, or two counts, fail} -body {
    list [catch {flow::parse_antennas "\[INFO ANT-0002\] Found some net violations.\n\[INFO ANT-0001\] Found 0 pin violations."}] \
        [catch {flow::parse_antennas "[read_case [logic_case flow_antennas_clean.log]]\n\[INFO ANT-0002\] Found 0 net violations."}]
} -result {1 1}

test slacks-known {setup from max and hold from min, in either order} -body {
    list [flow::parse_slacks [read_case [logic_case flow_sta_slow.log]]] \
        [flow::parse_slacks "worst slack min -0.0312\nworst slack max 12.5"]
} -result {{setup 186.1721 hold 0.9403} {hold -0.0312 setup 12.5}}

test slacks-missing {a report without its hold slack fails} -body {
    flow::parse_slacks "worst slack max 186.1721"
} -returnCodes error -result {no hold slack in the report}

test slacks-garbled {an infinite or garbled slack fails} -body {
    list [catch {flow::parse_slacks "worst slack max INF\nworst slack min 0.94"}] \
        [catch {flow::parse_slacks "worst slack max 186.17\nworst slack min 0.9.4"}] \
        [catch {flow::parse_slacks "worst slack max 186.17\nworst slack max 186.17\nworst slack min 0.94"}]
} -result {1 1 1}

cleanupTests
