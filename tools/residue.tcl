# usage: tclsh tools/residue.tcl   (run by signoff after benches/stage.sp, in SIGNOFF_DIR)
# Fits the residue of the measured stage against its sampled input and prints the gain error.

source [file join [file dirname [file normalize [info script]]] codes.tcl]

namespace eval residue {}

proc residue::fail {message} {
    return -code error -errorcode {RESIDUE} $message
}

# lines "point K input X residue R high H low L", volts; H and L are latch outputs
proc residue::read_points {path} {
    if {[catch {codes::slurp $path points} text]} {
        fail $text
    }
    set vdd ""
    set points {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "vdd" && [llength $words] == 2 && [string is double -strict [lindex $words 1]]} {
            set vdd [lindex $words 1]
            continue
        }
        if {[llength $words] != 10 || [lindex $words 0] ne "point"
                || ![string is integer -strict [lindex $words 1]]} {
            fail "line $line_number: cannot read '$line'"
        }
        set fields [dict create]
        foreach {name value} [lrange $words 2 end] {
            if {$name ni {input residue high low} || ![string is double -strict $value]} {
                fail "line $line_number: cannot read '$line'"
            }
            dict set fields $name $value
        }
        if {[dict size $fields] != 4} {
            fail "line $line_number: cannot read '$line'"
        }
        lappend points $fields
    }
    if {$vdd eq ""} {
        fail "$path holds no supply line"
    }
    if {[llength $points] < 4} {
        fail "$path holds [llength $points] points, fewer than 4"
    }
    set result {}
    foreach point $points {
        set bits {}
        foreach name {high low} {
            set value [dict get $point $name]
            if {$value < 0.2 * $vdd} {
                lappend bits 0
            } elseif {$value > 0.8 * $vdd} {
                lappend bits 1
            } else {
                fail "$name at $value V is not a logic level"
            }
        }
        lassign $bits high low
        if {$high && !$low} {
            fail "H is set while L is not"
        }
        lappend result [list [dict get $point input] [expr {$high + $low - 1}] [dict get $point residue]]
    }
    return $result
}

# least squares of residue = gain input + offset - digit reference
proc residue::fit {points} {
    set matrix {{0.0 0.0 0.0} {0.0 0.0 0.0} {0.0 0.0 0.0}}
    set vector {0.0 0.0 0.0}
    set digits {}
    foreach point $points {
        lassign $point input digit value
        lappend digits $digit
        set row [list $input 1.0 [expr {-$digit}]]
        for {set i 0} {$i < 3} {incr i} {
            lset vector $i [expr {[lindex $vector $i] + [lindex $row $i] * $value}]
            for {set j 0} {$j < 3} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
        }
    }
    if {[llength [lsort -unique $digits]] < 2} {
        fail "every point has the digit [lindex $digits 0], so the reference cannot be separated"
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
    return [dict create gain $gain offset $offset reference $reference \
        gain_err_pct [expr {100.0 * abs($gain / 2.0 - 1.0)}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set points_path [file join [codes::run_dir] points.txt]
        codes::extract [file join [codes::run_dir] run.log] $points_path
        residue::fit [residue::read_points $points_path]
    } result]} {
        puts stderr "stage: $result"
        exit 1
    }
    puts [format "fit: gain %.6f, offset %.3f mV, reference %.4f V" [dict get $result gain] \
        [expr {1e3 * [dict get $result offset]}] [dict get $result reference]]
    puts [format "gain_err_pct = %.5f" [dict get $result gain_err_pct]]
}
