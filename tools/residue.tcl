# usage: tclsh tools/residue.tcl   (run by signoff after benches/stage.sp, in SIGNOFF_DIR)
# Fits the residue of each stage against its sampled input and prints the gain errors and the
# rms fit residuals.

source [file join [file dirname [file normalize [info script]]] codes.tcl]

namespace eval residue {
    namespace import ::codes::fail
    variable stages {1 2}
    variable fewest 8

    # Stage 2, the measured stage, must show all three bands. Stage 1 is fitted from the same run
    # and needs all three bands or two bands of at least two points each: its comparators decide on a bus that the
    # previous stage has just let go, so with mismatch its middle band can narrow until no input
    # of the two levels lands in it, and two bands still give gain, offset and reference.
    variable bands {1 2 2 3}
}

# lines "stage S point K input X residue R high H low L", volts; H and L are latch outputs
proc residue::read_points {path} {
    variable stages
    set vdd ""
    set raw [dict create]
    foreach stage $stages {
        dict set raw $stage {}
    }
    foreach {line_number line words} [codes::data_lines $path points] {
        if {[lindex $words 0] eq "vdd" && [llength $words] == 2 && [string is double -strict [lindex $words 1]]} {
            set vdd [lindex $words 1]
            continue
        }
        lassign $words keyword stage point_word index
        if {[llength $words] != 12 || $keyword ne "stage" || $stage ni $stages
                || $point_word ne "point" || ![string is integer -strict $index]} {
            fail "line $line_number: cannot read '$line'"
        }
        set fields [dict create]
        foreach {name value} [lrange $words 4 end] {
            if {$name ni {input residue high low} || ![string is double -strict $value]} {
                fail "line $line_number: cannot read '$line'"
            }
            dict set fields $name $value
        }
        if {[dict size $fields] != 4} {
            fail "line $line_number: cannot read '$line'"
        }
        if {$index != [llength [dict get $raw $stage]] + 1} {
            fail "line $line_number: point $index of stage $stage out of order"
        }
        dict set fields line $line_number
        dict lappend raw $stage $fields
    }
    if {$vdd eq ""} {
        fail "$path holds no supply line"
    }

    set result [dict create]
    foreach stage $stages {
        dict set result $stage [digits [dict get $raw $stage] $vdd]
    }
    return $result
}

# points as {input digit residue}, each digit from its latch outputs H and L
proc residue::digits {points vdd} {
    lmap point $points {
        set where "line [dict get $point line]"
        set high [codes::bit [dict get $point high] $vdd "$where high"]
        set low [codes::bit [dict get $point low] $vdd "$where low"]
        list [dict get $point input] [codes::digit $high $low $where] [dict get $point residue]
    }
}

# least squares of residue = gain input + offset - digit reference
proc residue::fit {points {needed 3}} {
    variable fewest
    if {[llength $points] < $fewest} {
        fail "[llength $points] points, fewer than $fewest"
    }
    set missing {}
    set present 0
    foreach band {-1 0 1} {
        set count [llength [lsearch -all -exact -integer -index 1 $points $band]]
        if {$count == 0} {
            lappend missing $band
        } elseif {$count >= 2} {
            incr present
        }
    }
    if {$needed == 3 && [llength $missing] > 0} {
        fail "no point with D = [join $missing { or }]"
    }
    if {$needed < 3 && [llength $missing] > 0 && $present < $needed} {
        fail "only $present bands hold two points or more, fewer than $needed"
    }

    set matrix {{0.0 0.0 0.0} {0.0 0.0 0.0} {0.0 0.0 0.0}}
    set vector {0.0 0.0 0.0}
    foreach point $points {
        lassign $point input digit value
        set row [list $input 1.0 [expr {-$digit}]]
        for {set i 0} {$i < 3} {incr i} {
            lset vector $i [expr {[lindex $vector $i] + [lindex $row $i] * $value}]
            for {set j 0} {$j < 3} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
        }
    }

    # gaussian elimination with partial pivoting
    for {set column 0} {$column < 3} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < 3} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-15} {
            fail "the points do not determine gain, offset and reference"
        }
        set swap [lindex $matrix $column]
        lset matrix $column [lindex $matrix $pivot]
        lset matrix $pivot $swap
        set swap [lindex $vector $column]
        lset vector $column [lindex $vector $pivot]
        lset vector $pivot $swap
        for {set row [expr {$column + 1}]} {$row < 3} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set j $column} {$j < 3} {incr j} {
                lset matrix $row $j [expr {[lindex $matrix $row $j] - $factor * [lindex $matrix $column $j]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set solution {0.0 0.0 0.0}
    for {set row 2} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set j [expr {$row + 1}]} {$j < 3} {incr j} {
            set sum [expr {$sum - [lindex $matrix $row $j] * [lindex $solution $j]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    lassign $solution gain offset reference

    set squares 0.0
    foreach point $points {
        lassign $point input digit value
        set squares [expr {$squares + ($value - $gain * $input - $offset + $digit * $reference)**2}]
    }
    return [dict create gain $gain offset $offset reference $reference count [llength $points] \
        missing $missing \
        gain_err_pct [expr {100.0 * abs($gain / 2.0 - 1.0)}] \
        rms_mv [expr {1e3 * sqrt($squares / [llength $points])}]]
}

# each stage's fit, and the worse gain error and rms residual of the two
proc residue::evaluate {path} {
    variable stages
    set points [read_points $path]
    set fits [dict create]
    set worst_gain 0.0
    set worst_rms 0.0
    variable bands
    foreach stage $stages {
        if {[catch {fit [dict get $points $stage] [dict get $bands $stage]} result]} {
            fail "stage $stage: $result"
        }
        dict set fits $stage $result
        set worst_gain [expr {max($worst_gain, [dict get $result gain_err_pct])}]
        set worst_rms [expr {max($worst_rms, [dict get $result rms_mv])}]
    }
    return [dict create stages $fits gain_err_pct $worst_gain fit_rms_mv $worst_rms]
}

proc residue::report {result} {
    set lines {}
    dict for {stage fit} [dict get $result stages] {
        dict with fit {
            set error [expr {100.0 * ($gain / 2.0 - 1.0)}]
            lappend lines [format "stage %d fit over %d points: gain %.6f (%+.4f%%), offset %.3f mV,\
                reference %.4f V, rms residual %.4f mV" \
                $stage $count $gain $error [expr {1e3 * $offset}] $reference $rms_mv]
            if {[llength $missing] > 0} {
                lappend lines "note: stage $stage has no point with D = [join $missing { or }]"
            }
        }
    }
    lappend lines [format "gain_err_pct = %.5f" [dict get $result gain_err_pct]]
    lappend lines [format "fit_rms_mv = %.5f" [dict get $result fit_rms_mv]]
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set points_path [file join [codes::run_dir] points.txt]
        codes::extract [file join [codes::run_dir] run.log] $points_path
        residue::evaluate $points_path
    } result]} {
        puts stderr "stage: $result"
        exit 1
    }
    puts [residue::report $result]
}
