namespace eval modelrun {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable sine_keys {amplitude_v bin conversions}
    variable optional_keys {ripple_vpp ripple_hz seed}
}

source [file join $modelrun::root tools codes.tcl]
source [file join $modelrun::root tools model_params.tcl]
namespace eval modelrun {
    namespace import ::codes::fail ::codes::slurp
}

proc modelrun::tail {path} {
    if {![file exists $path]} {
        return ""
    }
    join [lrange [split [string trim [slurp $path log]] \n] end-4 end] "; "
}

# The stimulus is a dict: mode sine with amplitude_v, bin and conversions, or mode levels with
# levels (volts, one conversion each), and in either mode ripple_vpp, ripple_hz and seed.
# Changes replace entries of the parameter file. Returns the codes, one a conversion.
proc modelrun::run {param_path stimulus run_dir {changes {}}} {
    variable root
    variable sine_keys
    variable optional_keys

    set parameters [params::read $param_path]
    dict for {name value} $changes {
        if {![dict exists $parameters $name] || $name eq "corner"} {
            fail "no parameter '$name' to change"
        }
        if {![regexp {^[-+]?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $value]} {
            fail "$name '$value' is not a number"
        }
        dict set parameters $name $value
    }
    set overrides {}
    dict for {name value} $parameters {
        if {$name ne "corner"} {
            lappend overrides -P model_tb.$name=$value
        }
    }

    file mkdir $run_dir
    set run_dir [file normalize $run_dir]
    if {![dict exists $stimulus mode]} {
        fail "the stimulus names no mode"
    }
    foreach key [dict keys $stimulus] {
        if {$key ni [list mode levels {*}$sine_keys {*}$optional_keys]} {
            fail "unknown stimulus key '$key'"
        }
    }
    switch -- [dict get $stimulus mode] {
        sine {
            foreach key $sine_keys {
                if {![dict exists $stimulus $key]} {
                    fail "a sine needs $key"
                }
                lappend overrides -P model_tb.$key=[dict get $stimulus $key]
            }
            set count [dict get $stimulus conversions]
            lappend overrides -P {model_tb.mode="sine"}
        }
        levels {
            if {![dict exists $stimulus levels] || [llength [dict get $stimulus levels]] == 0} {
                fail "no levels given"
            }
            set levels [dict get $stimulus levels]
            foreach level $levels {
                if {![string is double -strict $level]} {
                    fail "level '$level' is not a number"
                }
            }
            set levels_path [file join $run_dir levels.txt]
            set channel [open $levels_path w]
            puts $channel [join [lmap level $levels {format %.9e $level}] \n]
            close $channel
            set count [llength $levels]
            lappend overrides -P {model_tb.mode="levels"} -P "model_tb.levels_path=\"$levels_path\""
        }
        default {
            fail "unknown mode '[dict get $stimulus mode]'"
        }
    }
    foreach key $optional_keys {
        if {[dict exists $stimulus $key]} {
            lappend overrides -P model_tb.$key=[dict get $stimulus $key]
        }
    }
    if {![string is integer -strict $count] || $count < 1} {
        fail "'$count' conversions asked"
    }

    set codes_path [file join $run_dir codes.txt]
    file delete $codes_path
    lappend overrides -P "model_tb.codes_path=\"$codes_path\""

    # compile
    # Icarus only reports a -P value that it cannot read and keeps the default, so any error line
    # in its log fails the compile.
    set image [file join $run_dir model.vvp]
    set compile_log [file join $run_dir compile.log]
    if {[catch {exec iverilog -g2012 -o $image -s model_tb {*}$overrides \
            [file join $root model adc_model.sv] [file join $root model model_tb.sv] \
            >& $compile_log}] || [regexp -nocase {error} [slurp $compile_log "compiler output"]]} {
        fail "iverilog failed: [tail $compile_log] (see $compile_log)"
    }

    # run
    set run_log [file join $run_dir run.log]
    if {[catch {exec vvp -n $image >& $run_log}]} {
        fail "the model run failed: [tail $run_log] (see $run_log)"
    }
    if {![file exists $codes_path]} {
        fail "the model wrote no codes (see $run_log)"
    }

    set codes {}
    set line_number 0
    foreach line [split [string trim [slurp $codes_path codes]] \n] {
        incr line_number
        set code [string trim $line]
        if {![string is integer -strict $code] || $code < 0 || $code > 1023} {
            fail "$codes_path line $line_number: '$line' is not a 10-bit code"
        }
        lappend codes $code
    }
    if {[llength $codes] != $count} {
        fail "the model gave [llength $codes] codes for $count conversions (see $run_log)"
    }
    return $codes
}
