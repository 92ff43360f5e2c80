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

# ideal stage on three points a band, at -0.1, 0 and +0.1 V about -0.35, 0 and +0.35 V
# In this set the input less 0.35 digit, the digit and a constant are orthogonal, so a
# residue error e at +0.45 V moves the gain by e/0.6 and leaves an rms residual of
# e sqrt(5)/9, and a bow of +e, -2e, +e across the D = 0 band moves no parameter at all.
proc bands {} {
    set result {}
    foreach digit {-1 0 1} {
        foreach spread {-0.1 0.0 0.1} {
            set input [expr {0.35 * $digit + $spread}]
            lappend result [list $input $digit [expr {2.0 * $input - 0.6 * $digit}]]
        }
    }
    return $result
}

proc shift {points index amount} {
    lset points $index 2 [expr {[lindex $points $index 2] + $amount}]
}

set inputs {-0.55 -0.3 -0.2 -0.1 0.02 0.12 0.25 0.5}

# fit

test fit-ideal {an ideal stage has no gain error, no residual and the full reference} -body {
    set result [residue::fit [points 0.0 0.0 0.6 $inputs]]
    list [near [dict get $result gain] 2.0 1e-12] [near [dict get $result reference] 0.6 1e-12] \
        [near [dict get $result gain_err_pct] 0.0 1e-9] [near [dict get $result rms_mv] 0.0 1e-9]
} -result {1 1 1 1}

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

test fit-one-point-off {0.3 mV on one D = +1 point of an ideal stage, in both orders} -body {
    set points [shift [bands] 8 0.3e-3]
    lmap order [list $points [lreverse $points]] {
        set result [residue::fit $order]
        list [near [dict get $result gain] 2.0005 1e-12] [near [dict get $result gain_err_pct] 0.025 1e-9] \
            [near [dict get $result rms_mv] [expr {0.3 * sqrt(5.0) / 9.0}] 1e-9]
    }
} -result {{1 1 1} {1 1 1}}

test fit-rms-known {a bow of 0.3 mV across the D = 0 band leaves an rms residual of 0.245 mV and no gain error} -body {
    set points [shift [shift [shift [bands] 3 0.3e-3] 4 -0.6e-3] 5 0.3e-3]
    set result [residue::fit $points]
    list [near [dict get $result rms_mv] [expr {0.3 * sqrt(6.0 / 9.0)}] 1e-9] \
        [near [dict get $result gain_err_pct] 0.0 1e-9] [near [dict get $result reference] 0.6 1e-12]
} -result {1 1 1}

test fit-missing-band {points without a D = 0 band fail} -body {
    residue::fit [points 0.0 0.0 0.6 {-0.55 -0.45 -0.3 -0.2 0.2 0.3 0.45 0.55}]
} -returnCodes error -result {no point with D = 0}

test fit-one-band {points of one band alone fail} -body {
    residue::fit [points 0.0 0.0 0.6 {0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55}]
} -returnCodes error -result {no point with D = -1 or 0}

test fit-seven {seven points fail} -body {
    residue::fit [points 0.0 0.0 0.6 [lrange $inputs 1 end]]
} -returnCodes error -result {7 points, fewer than 8}

# reading

test read-known {a points file gives each stage's inputs, digits and residues} -body {
    residue::read_points [case stage_known]
} -result {1 {{-0.3 -1 0.0} {0.05 0 0.1}} 2 {{0.25 1 -0.1} {0.1 0 0.2}}}

test read-swapped {H without L fails} -body {
    residue::read_points [case stage_swapped]
} -returnCodes error -result {line 5: H is set while L is not}

test read-metastable {a latch output at mid supply fails} -body {
    residue::read_points [case stage_metastable]
} -returnCodes error -result {line 3 low: 0.9 V is not a logic level}

test read-garbled {a value that is not a number fails} -body {
    residue::read_points [case stage_garbled]
} -returnCodes error -match glob -result {line 3: cannot read *}

test read-repeated {a point given twice fails} -body {
    residue::read_points [case stage_order]
} -returnCodes error -result {line 5: point 1 of stage 2 out of order}

test read-missing {a file that does not exist fails} -body {
    residue::read_points [case no_such_points]
} -returnCodes error -match glob -result {no points at *}

# both stages

test worse-first {stage 1 has the worse gain error and stage 2 the worse residual} -body {
    set result [residue::evaluate [case stage_worse_first]]
    list [near [dict get $result gain_err_pct] 0.08 1e-6] \
        [near [dict get $result fit_rms_mv] [expr {0.2 * sqrt(6.0 / 9.0)}] 1e-6]
} -result {1 1}

test worse-second {stage 2 has the worse gain error and stage 1 the worse residual} -body {
    set result [residue::evaluate [case stage_worse_second]]
    list [near [dict get $result gain_err_pct] 0.08 1e-6] \
        [near [dict get $result fit_rms_mv] [expr {0.2 * sqrt(6.0 / 9.0)}] 1e-6]
} -result {1 1}

test each-stage {each stage keeps its own fit} -body {
    set stages [dict get [residue::evaluate [case stage_worse_first]] stages]
    list [near [dict get $stages 1 gain] 1.9984 1e-8] [near [dict get $stages 2 gain] 2.0004 1e-8] \
        [near [dict get $stages 1 rms_mv] [expr {0.05 * sqrt(6.0 / 9.0)}] 1e-6]
} -result {1 1 1}

test stage-no-band {a stage whose points miss a band fails} -body {
    residue::evaluate [case stage_no_band]
} -returnCodes error -result {stage 2: no point with D = 0}

test stage-short {a stage with seven points fails} -body {
    residue::evaluate [case stage_short]
} -returnCodes error -result {stage 1: 7 points, fewer than 8}

test stage-absent {a file without one stage's points fails} -body {
    residue::evaluate [case stage_absent]
} -returnCodes error -result {stage 1: 0 points, fewer than 8}

test stage-outer-bands {stage 1 without a middle band is fitted on its two outer bands} -body {
    set result [residue::evaluate [case stage_outer_bands]]
    set first [dict get $result stages 1]
    list [near [dict get $first gain] 2.001 1e-9] [near [dict get $first offset] 0.0002 1e-9] \
        [near [dict get $first reference] 0.6 1e-9] [dict get $first missing] \
        [near [dict get $result gain_err_pct] 0.05 1e-6] \
        [string match "*note: stage 1 has no point with D = 0*" [residue::report $result]]
} -result {1 1 1 0 1 1}

test stage-one-band {stage 1 with one band alone fails} -body {
    residue::evaluate [case stage_one_band]
} -returnCodes error -result {stage 1: only 1 bands hold two points or more, fewer than 2}

test stage-single-middle {a band with a single point still counts for stage 2} -body {
    near [dict get [residue::evaluate [case stage_single_middle]] stages 2 gain] 2.0005 1e-9
} -result 1

cleanupTests
