# usage: tclsh tools/codes.tcl RECORD
# Turns a digit record of the converter into codes and prints the code errors after an endpoint fit.

namespace eval codes {
    variable decisions 11
    variable periods 6
    variable midscale 511.5
    namespace export fail slurp
}

# the error code names the calling namespace (FLOW, PARAMS, ...)
proc codes::fail {message} {
    return -code error -errorcode [string toupper [namespace tail [uplevel 1 {namespace current}]]] $message
}

proc codes::number {text what line_number} {
    if {![string is double -strict $text]} {
        fail "line $line_number: $what '$text' is not a number"
    }
    return $text
}

proc codes::slurp {path what} {
    if {![file exists $path]} {
        fail "no $what at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# lines that are neither blank nor a '#' comment, each as its number, the line and its words
proc codes::data_lines {path what} {
    set result {}
    set line_number 0
    foreach line [split [slurp $path $what] \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        lappend result $line_number $line [regexp -all -inline {\S+} $line]
    }
    return $result
}

proc codes::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

# the run folder that signoff gives a bench's script
proc codes::run_dir {} {
    environment SIGNOFF_DIR
}

# record: vdd, level and period lines
proc codes::read_record {path} {
    set vdd ""
    set levels {}
    set samples {}
    foreach {line_number line words} [data_lines $path record] {
        if {[llength $words] < 2} {
            fail "line $line_number: cannot read '$line'"
        }
        switch -- [lindex $words 0] {
            vdd {
                if {[llength $words] != 2} {
                    fail "line $line_number: cannot read '$line'"
                }
                set vdd [number [lindex $words 1] supply $line_number]
            }
            level {
                if {[llength $words] != 3} {
                    fail "line $line_number: cannot read '$line'"
                }
                lassign $words - index code
                if {![string is integer -strict $index] || $index != [llength $levels]} {
                    fail "line $line_number: level $index out of order"
                }
                if {![string is integer -strict $code] || $code < 0 || $code > 1023} {
                    fail "line $line_number: '$code' is not a 10-bit code"
                }
                lappend levels $code
            }
            period {
                if {[llength $words] != 12} {
                    fail "line $line_number: cannot read '$line'"
                }
                lassign $words - index
                if {![string is integer -strict $index] || $index != [llength $samples]} {
                    fail "line $line_number: period $index out of order"
                }
                set sample [dict create]
                foreach {name value} [lrange $words 2 end] {
                    if {$name ni {soc d1h d1l d2h d2l} || [dict exists $sample $name]} {
                        fail "line $line_number: unexpected field '$name'"
                    }
                    dict set sample $name [number $value $name $line_number]
                }
                lappend samples $sample
            }
            default {
                fail "line $line_number: cannot read '$line'"
            }
        }
    }
    if {$vdd eq ""} {
        fail "$path holds no supply line"
    }
    if {[llength $levels] < 2} {
        fail "$path holds fewer than two levels"
    }
    if {[llength $samples] == 0} {
        fail "$path holds no periods"
    }
    return [dict create vdd $vdd levels $levels samples $samples]
}

# a logic level within 20% of a rail, else the latch did not resolve
proc codes::bit {value vdd where} {
    if {$value < 0.2 * $vdd} {
        return 0
    }
    if {$value > 0.8 * $vdd} {
        return 1
    }
    fail "$where: $value V is not a logic level"
}

proc codes::digit {high low where} {
    if {$high && !$low} {
        fail "$where: H is set while L is not"
    }
    return [expr {$high + $low - 1}]
}

# digits D1..D11 of each conversion: stage 1 gives D1, D3 .. D11 in periods 0 to 5,
# stage 2 gives D2, D4 .. D10 in periods 1 to 5
proc codes::conversions {record} {
    variable periods
    set vdd [dict get $record vdd]
    set samples [dict get $record samples]
    set soc {}
    set index 0
    foreach sample $samples {
        lappend soc [bit [dict get $sample soc] $vdd "period $index soc"]
        incr index
    }
    set first [lsearch $soc 1]
    if {$first < 0} {
        fail "SOC is never high"
    }

    set result {}
    for {set start $first} {$start + $periods <= [llength $samples]} {incr start $periods} {
        set digits {}
        for {set period 0} {$period < $periods} {incr period} {
            set index [expr {$start + $period}]
            if {[lindex $soc $index] != ($period == 0)} {
                fail "period $index: SOC is [lindex $soc $index] in period $period of a conversion"
            }
            set sample [lindex $samples $index]
            if {$period > 0} {
                lappend digits [digit \
                    [bit [dict get $sample d2h] $vdd "period $index d2h"] \
                    [bit [dict get $sample d2l] $vdd "period $index d2l"] "period $index stage 2"]
            }
            lappend digits [digit \
                [bit [dict get $sample d1h] $vdd "period $index d1h"] \
                [bit [dict get $sample d1l] $vdd "period $index d1l"] "period $index stage 1"]
        }
        lappend result $digits
    }
    return $result
}

# code = floor((sum of D_i 2^(11-i) + 2048) / 4)
proc codes::code {digits} {
    variable decisions
    if {[llength $digits] != $decisions} {
        fail "a conversion has [llength $digits] digits, not $decisions"
    }
    set sum 2048
    set weight [expr {1 << ($decisions - 1)}]
    foreach digit $digits {
        incr sum [expr {$digit * $weight}]
        set weight [expr {$weight >> 1}]
    }
    return [expr {$sum >> 2}]
}

# endpoint line through the outer levels; errors of every level from it
proc codes::figures {ideal measured} {
    variable midscale
    if {[llength $ideal] != [llength $measured]} {
        fail "[llength $measured] conversions for [llength $ideal] levels"
    }
    set first_ideal [lindex $ideal 0]
    set last_ideal [lindex $ideal end]
    if {$first_ideal == $last_ideal} {
        fail "the outer levels are the same code"
    }
    set first [lindex $measured 0]
    set slope [expr {double([lindex $measured end] - $first) / ($last_ideal - $first_ideal)}]

    set errors {}
    set worst 0.0
    foreach code $ideal value $measured {
        set error [expr {$value - ($first + $slope * ($code - $first_ideal))}]
        lappend errors $error
        if {abs($error) > abs($worst)} {
            set worst $error
        }
    }
    set offset [expr {$first + $slope * ($midscale - $first_ideal) - $midscale}]
    return [dict create errors $errors max_err_lsb [expr {abs($worst)}] \
        offset_lsb $offset gain_err_pct [expr {100.0 * ($slope - 1.0)}]]
}

proc codes::evaluate {path} {
    set record [read_record $path]
    set levels [dict get $record levels]
    set all [conversions $record]
    if {[llength $all] < [llength $levels]} {
        fail "[llength $all] whole conversions for [llength $levels] levels"
    }
    set measured [lmap digits [lrange $all 0 [llength $levels]-1] {code $digits}]
    set result [figures $levels $measured]
    dict set result ideal $levels
    dict set result measured $measured
    return $result
}

# codes of a held input: the first count conversions and their spread
proc codes::held {path count} {
    set all [conversions [read_record $path]]
    if {[llength $all] < $count} {
        fail "[llength $all] whole conversions, not $count"
    }
    set converted [lmap digits [lrange $all 0 $count-1] {code $digits}]
    return [dict create measured $converted spread_lsb [spread $converted]]
}

proc codes::spread {values} {
    set sorted [lsort -integer $values]
    expr {[lindex $sorted end] - [lindex $sorted 0]}
}

# the lines a deck echoed as "record ..." into a record file
proc codes::extract {log_path record_path} {
    set log [slurp $log_path "simulator output"]
    set lines {}
    foreach line [split $log \n] {
        if {[regexp {^record (.*)$} $line -> rest]} {
            lappend lines $rest
        }
    }
    if {[llength $lines] == 0} {
        fail "$log_path holds no record lines"
    }
    set channel [open $record_path w]
    puts $channel "# written by tools/codes.tcl from $log_path"
    puts $channel [join $lines \n]
    close $channel
}

proc codes::report {result} {
    set lines {}
    foreach ideal [dict get $result ideal] code [dict get $result measured] error [dict get $result errors] {
        lappend lines [format "level code %4d: converted %4d, %+.2f LSB from the endpoint line" $ideal $code $error]
    }
    foreach name {max_err_lsb offset_lsb gain_err_pct} {
        lappend lines [format "%s = %.4f" $name [dict get $result $name]]
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh tools/codes.tcl RECORD"
        exit 2
    }
    if {[catch {codes::evaluate [lindex $argv 0]} result]} {
        puts stderr "codes: $result"
        exit 1
    }
    puts [codes::report $result]
}
