package require math::fourier
source [file join [file dirname [file normalize [info script]]] codes.tcl]

namespace eval spectrum {
    namespace import ::codes::fail
    variable shortest 4096
    variable full_scale_lsb 512.0
    variable top_code 1023
}

# power of bins 1 to N/2 in LSB squared (A^2/2 for a sine of amplitude A), with a zero for DC
# in element 0
proc spectrum::powers {codes} {
    variable shortest
    variable top_code
    set count [llength $codes]
    if {$count < $shortest} {
        fail "$count codes, fewer than $shortest"
    }
    if {$count & ($count - 1)} {
        fail "$count codes is not a power of two"
    }
    set index 0
    foreach code $codes {
        if {![string is double -strict $code] || $code < 0 || $code > $top_code} {
            fail "code $index '$code' is not a code from 0 to $top_code"
        }
        incr index
    }

    set transform [math::fourier::dft $codes]
    set half [expr {$count / 2}]
    set result {0.0}
    for {set bin 1} {$bin <= $half} {incr bin} {
        lassign [lindex $transform $bin] real imaginary
        set scale [expr {$bin == $half ? 1.0 : 2.0}]
        lappend result [expr {$scale * ($real * $real + $imaginary * $imaginary) / double($count) / $count}]
    }
    return $result
}

proc spectrum::check_bin {bin count what} {
    if {![string is integer -strict $bin] || $bin < 1 || $bin >= $count / 2} {
        fail "$what bin '$bin' is not within 1 to [expr {$count / 2 - 1}]"
    }
}

# SNDR and SFDR of a coherent record, no window, DC excluded
proc spectrum::measure {codes carrier} {
    variable full_scale_lsb
    set powers [powers $codes]
    check_bin $carrier [llength $codes] carrier

    set signal [lindex $powers $carrier]
    set rest 0.0
    set spur 0.0
    set spur_bin 0
    for {set bin 1} {$bin < [llength $powers]} {incr bin} {
        if {$bin == $carrier} {
            continue
        }
        set power [lindex $powers $bin]
        set rest [expr {$rest + $power}]
        if {$power > $spur} {
            set spur $power
            set spur_bin $bin
        }
    }
    if {$signal <= 0.0} {
        fail "no power in carrier bin $carrier"
    }
    if {$rest <= 0.0} {
        fail "no power outside carrier bin $carrier"
    }
    return [dict create \
        sndr_db [expr {10.0 * log10($signal / $rest)}] \
        sfdr_db [expr {10.0 * log10($signal / $spur)}] \
        spur_bin $spur_bin \
        carrier_dbfs [expr {10.0 * log10(2.0 * $signal) - 20.0 * log10($full_scale_lsb)}]]
}

# level of one bin against a full-scale sine
proc spectrum::level_dbfs {codes bin} {
    variable full_scale_lsb
    set powers [powers $codes]
    check_bin $bin [llength $codes] named
    set power [lindex $powers $bin]
    if {$power <= 0.0} {
        fail "no power in bin $bin"
    }
    expr {10.0 * log10(2.0 * $power) - 20.0 * log10($full_scale_lsb)}
}
