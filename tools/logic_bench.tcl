# usage: tclsh tools/logic_bench.tcl   (run by signoff with SIGNOFF_DIR set)
# Runs the conversion control around the model in Icarus, once for each trip-point set, then the reset test.

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable trip_sets {tests/cases/trips_up.params tests/cases/trips_down.params}
    variable counts {code_errors input_errors valid_errors order_errors stalls conversions}
    variable coverage_names {
        code_0 code_1023
        stage1_zero_for_plus stage1_minus_for_zero stage1_plus_for_zero stage1_zero_for_minus
        stage2_zero_for_plus stage2_minus_for_zero stage2_plus_for_zero stage2_zero_for_minus
        stage1_h_without_l stage2_h_without_l
    }
    variable reset_counts {x_after_reset valid_after_reset}
}

source [file join $logic::root tools codes.tcl]
source [file join $logic::root tools model_params.tcl]
namespace eval logic {
    namespace import ::codes::fail
}

# defparam lines for the model instance, every value written as a real
proc logic::defparams {values instance} {
    set lines {}
    dict for {name value} $values {
        if {$name eq "corner"} {
            continue
        }
        if {![regexp {[.eE]} $value]} {
            append value .0
        }
        lappend lines "defparam $instance.$name = $value;"
    }
    return [join $lines \n]
}

# the lines of one simulation: NAME = N for each expected name, details, and an optional coverage line
proc logic::parse_output {text names {coverage_names {}}} {
    set result [dict create]
    set details {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {*$finish called*} $line]} {
            continue
        }
        if {[regexp {^detail: (.*)$} $line -> detail]} {
            lappend details $detail
        } elseif {[regexp {^(\w+) = (\d+)$} $line -> name value]} {
            if {$name ni $names} {
                fail "unexpected figure '$line'"
            }
            if {[dict exists $result $name]} {
                fail "'$name' is printed twice"
            }
            dict set result $name $value
        } elseif {[llength $coverage_names] > 0 && [regexp {^coverage: (.*)$} $line -> items]} {
            if {[dict exists $result coverage]} {
                fail "the coverage line is printed twice"
            }
            dict set result coverage [parse_coverage $items $coverage_names]
        } else {
            fail "cannot read '$line'"
        }
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            fail "no '$name' in the output"
        }
    }
    if {[llength $coverage_names] > 0 && ![dict exists $result coverage]} {
        fail "no coverage line in the output"
    }
    dict set result details $details
    return $result
}

proc logic::parse_coverage {items names} {
    set words [regexp -all -inline {\S+} $items]
    if {[llength $words] % 2} {
        fail "cannot read the coverage line '$items'"
    }
    set result [dict create]
    foreach {name value} $words {
        if {$name ni $names || [dict exists $result $name] || ![string is digit -strict $value]} {
            fail "cannot read '$name $value' in the coverage line"
        }
        dict set result $name $value
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            fail "no $name in the coverage line"
        }
    }
    return $result
}

# compile in the run folder and return what the simulation printed
proc logic::simulate {run_dir name sources} {
    variable root
    set image [file join $run_dir $name.vvp]
    set paths [lmap source $sources {file join $root $source}]
    if {[catch {exec iverilog -g2012 -I $run_dir -I [file join $root benches] -o $image {*}$paths 2>@1} message]} {
        fail "iverilog failed on $name: $message"
    }
    set status [catch {exec vvp -n $image 2>@1} output]
    set channel [open [file join $run_dir $name.log] w]
    puts $channel $output
    close $channel
    if {$status} {
        fail "vvp failed on $name, see [file join $run_dir $name.log]"
    }
    return $output
}

proc logic::run {run_dir} {
    variable root
    variable trip_sets
    variable counts
    variable coverage_names
    variable reset_counts

    set model model/adc_model.sv
    if {![file exists [file join $root $model]]} {
        fail "no model at $model"
    }

    set totals [dict create]
    foreach name [concat $counts $coverage_names] {
        dict set totals $name 0
    }
    foreach trip_set $trip_sets {
        set set_name [file rootname [file tail $trip_set]]
        set set_dir [file join $run_dir $set_name]
        file mkdir $set_dir
        set channel [open [file join $set_dir model_params.vh] w]
        puts $channel [defparams [params::read [file join $root $trip_set]] model]
        close $channel

        set output [simulate $set_dir ctrl_tb [list benches/ctrl_tb.sv rtl/adc_ctrl.sv $model]]
        set result [parse_output $output $counts $coverage_names]
        foreach detail [dict get $result details] {
            puts "$set_name: $detail"
        }
        foreach name $counts {
            dict incr totals $name [dict get $result $name]
        }
        dict for {name value} [dict get $result coverage] {
            dict incr totals $name $value
        }
    }

    set reset_dir [file join $run_dir reset]
    file mkdir $reset_dir
    set output [simulate $reset_dir ctrl_reset_tb [list benches/ctrl_reset_tb.sv rtl/adc_ctrl.sv $model]]
    set reset [parse_output $output $reset_counts]
    foreach detail [dict get $reset details] {
        puts "reset: $detail"
    }
    return [dict merge $totals [dict remove $reset details]]
}

# figures, and the reasons that the run cannot stand
proc logic::report {totals} {
    variable coverage_names
    set mismatches 0
    foreach name {code_errors input_errors valid_errors order_errors stalls} {
        incr mismatches [dict get $totals $name]
    }
    set lines {}
    foreach name {code_errors input_errors valid_errors order_errors stalls} {
        lappend lines "$name = [dict get $totals $name]"
    }
    lappend lines "mismatches = $mismatches"
    lappend lines "conversions = [dict get $totals conversions]"
    lappend lines "coverage: [join [lmap name $coverage_names {list $name [dict get $totals $name]}]]"
    lappend lines "x_after_reset = [dict get $totals x_after_reset]"
    lappend lines "valid_after_reset = [dict get $totals valid_after_reset]"

    set problems {}
    set holes [lmap name $coverage_names {
        if {[dict get $totals $name] > 0} continue
        set name
    }]
    if {[llength $holes] > 0} {
        lappend problems "not reached: [join $holes {, }]"
    }
    if {[dict get $totals valid_after_reset] == 0} {
        lappend problems "no conversion came out after the last reset"
    }
    return [list [join $lines \n] $problems]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {logic::run [codes::run_dir]} totals]} {
        puts stderr "logic: $totals"
        exit 1
    }
    lassign [logic::report $totals] text problems
    puts $text
    if {[llength $problems] > 0} {
        puts stderr "logic: [join $problems {; }]"
        exit 1
    }
}
