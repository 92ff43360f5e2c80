package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools residue.tcl]

proc case {name} {
    global root
    file join $root tests cases $name.pts
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# residue = 2 (1 + error) input + offset - digit reference
proc points {error offset reference inputs} {
    lmap input $inputs {
        set digit [expr {$input > 0.15 ? 1 : ($input > -0.15 ? 0 : -1)}]
        list $input $digit [expr {2.0 * (1.0 + $error) * $input + $offset - $digit * $reference}]
    }
}

set inputs {-0.55 -0.3 -0.1 0.02 0.12 0.25 0.5}

test fit-ideal {an ideal stage has no gain error and the full reference} -body {
    set result [residue::fit [points 0.0 0.0 0.6 $inputs]]
    list [near [dict get $result gain] 2.0 1e-12] [near [dict get $result reference] 0.6 1e-12] \
        [near [dict get $result gain_err_pct] 0.0 1e-9]
} -result {1 1 1}

test fit-low-gain {a gain 0.1% low reads 0.1%} -body {
    set result [residue::fit [points -0.001 0.003 0.598 $inputs]]
    list [near [dict get $result gain_err_pct] 0.1 1e-9] [near [dict get $result offset] 0.003 1e-12] \
        [near [dict get $result reference] 0.598 1e-12]
} -result {1 1 1}

test fit-high-gain {a gain 0.05% high reads 0.05%, whatever the order of the points} -body {
    set forward [residue::fit [points 0.0005 0.0 0.6 $inputs]]
    set backward [residue::fit [points 0.0005 0.0 0.6 [lreverse $inputs]]]
    list [near [dict get $forward gain_err_pct] 0.05 1e-9] [near [dict get $backward gain_err_pct] 0.05 1e-9]
} -result {1 1}

test fit-factor-two {a stage of gain 1 reads 50%} -body {
    set values [lmap point [points 0.0 0.0 0.6 $inputs] {
        lassign $point input digit value
        list $input $digit [expr {$input - $digit * 0.3}]
    }]
    near [dict get [residue::fit $values] gain_err_pct] 50.0 1e-9
} -result 1

test fit-one-digit {points of one band alone fail} -body {
    residue::fit [points 0.0 0.0 0.6 {0.2 0.3 0.4 0.5}]
} -returnCodes error -match glob -result {every point has the digit 1*}

test read-known {a points file gives its inputs, digits and residues} -body {
    residue::read_points [case stage_known]
} -result {{-0.3 -1 0.0} {0.05 0 0.1} {0.25 1 -0.1} {0.1 0 0.2}}

test read-swapped {H without L fails} -body {
    residue::read_points [case stage_swapped]
} -returnCodes error -result {H is set while L is not}

test read-metastable {a latch output at mid supply fails} -body {
    residue::read_points [case stage_metastable]
} -returnCodes error -result {low at 0.9 V is not a logic level}

test read-garbled {a value that is not a number fails} -body {
    residue::read_points [case stage_garbled]
} -returnCodes error -match glob -result {line 3: cannot read *}

test read-short {fewer than four points fail} -body {
    residue::read_points [case stage_short]
} -returnCodes error -match glob -result {*holds 3 points, fewer than 4}

test read-missing {a file that does not exist fails} -body {
    residue::read_points [case no_such_points]
} -returnCodes error -match glob -result {no points at *}

cleanupTests
