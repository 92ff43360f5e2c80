package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools spectrum.tcl]

# mid-scale plus sines, each {bin amplitude phase}
proc record {count tones {middle 511.5}} {
    set pi [expr {acos(-1.0)}]
    set codes {}
    for {set n 0} {$n < $count} {incr n} {
        set value $middle
        foreach tone $tones {
            lassign $tone bin amplitude phase
            set value [expr {$value + $amplitude * sin(2.0 * $pi * $bin * $n / $count + $phase)}]
        }
        lappend codes $value
    }
    return $codes
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc db {ratio} {
    expr {20.0 * log10($ratio)}
}

# known answers

test two-tones {a second tone 60 dB under the carrier gives 60 dB of SNDR and SFDR} -body {
    set result [spectrum::measure [record 4096 {{101 400.0 0.3} {733 0.4 1.1}}] 101]
    list [near [dict get $result sndr_db] 60.0 0.01] [near [dict get $result sfdr_db] 60.0 0.01] \
        [dict get $result spur_bin] [near [dict get $result carrier_dbfs] [db [expr {400.0 / 512}]] 0.01]
} -result {1 1 733 1}

test two-tones-sndr-sums {two equal spurs take 3.01 dB off the SNDR and none off the SFDR} -body {
    set result [spectrum::measure [record 4096 {{101 400.0 0.3} {733 0.4 1.1} {1500 0.4 2.0}}] 101]
    list [near [dict get $result sndr_db] [expr {60.0 - 10.0 * log10(2.0)}] 0.01] \
        [near [dict get $result sfdr_db] 60.0 0.01]
} -result {1 1}

test dc-excluded {moving the record's middle changes neither figure} -body {
    set low [spectrum::measure [record 4096 {{101 200.0 0.3} {733 0.2 1.1}} 300.0] 101]
    set high [spectrum::measure [record 4096 {{101 200.0 0.3} {733 0.2 1.1}} 700.0] 101]
    list [near [dict get $low sndr_db] [dict get $high sndr_db] 1e-6] [near [dict get $low sndr_db] 60.0 0.01]
} -result {1 1}

test dbfs-absolute {a sine of 256 LSB lies 6.02 dB under full scale} -body {
    near [spectrum::level_dbfs [record 4096 {{1024 256.0 0.7}}] 1024] [db 0.5] 0.01
} -result 1

test dbfs-factor-two {halving a sine moves its bin by 6.02 dB} -body {
    set large [spectrum::level_dbfs [record 8192 {{377 300.0 0.2} {1024 40.0 0.0}}] 1024]
    set small [spectrum::level_dbfs [record 8192 {{377 300.0 0.2} {1024 20.0 0.0}}] 1024]
    list [near [expr {$large - $small}] 6.0206 0.01] [near $large [db [expr {40.0 / 512}]] 0.01]
} -result {1 1}

# largest spur against a harmonic, in both orders

test spur-below-larger {a spur under the harmonic's bin and larger than it sets the SFDR} -body {
    set result [spectrum::measure [record 4096 {{301 450.0 0.0} {602 0.1 0.5} {150 0.2 0.9}}] 301]
    list [dict get $result spur_bin] [near [dict get $result sfdr_db] [db [expr {450.0 / 0.2}]] 0.01]
} -result {150 1}

test spur-below-smaller {a spur under the harmonic's bin and smaller leaves the harmonic} -body {
    set result [spectrum::measure [record 4096 {{301 450.0 0.0} {602 0.1 0.5} {150 0.05 0.9}}] 301]
    list [dict get $result spur_bin] [near [dict get $result sfdr_db] [db [expr {450.0 / 0.1}]] 0.01]
} -result {602 1}

test spur-above-larger {a spur above the harmonic's bin and larger than it sets the SFDR} -body {
    set result [spectrum::measure [record 4096 {{301 450.0 0.0} {602 0.1 0.5} {900 0.2 0.9}}] 301]
    list [dict get $result spur_bin] [near [dict get $result sfdr_db] [db [expr {450.0 / 0.2}]] 0.01]
} -result {900 1}

test spur-above-smaller {a spur above the harmonic's bin and smaller leaves the harmonic} -body {
    set result [spectrum::measure [record 4096 {{301 450.0 0.0} {602 0.1 0.5} {900 0.05 0.9}}] 301]
    list [dict get $result spur_bin] [near [dict get $result sfdr_db] [db [expr {450.0 / 0.1}]] 0.01]
} -result {602 1}

# refused records

test not-power-of-two {6144 codes are refused} -body {
    spectrum::measure [record 6144 {{101 400.0 0.0} {733 0.4 0.0}}] 101
} -returnCodes error -match glob -result {*not a power of two*}

test too-short {2048 codes are refused} -body {
    spectrum::measure [record 2048 {{101 400.0 0.0} {733 0.4 0.0}}] 101
} -returnCodes error -match glob -result {*fewer than 4096*}

test garbled-code {a code that is not a number is refused} -body {
    spectrum::measure [lreplace [record 4096 {{101 400.0 0.0}}] 17 17 5x2] 101
} -returnCodes error -match glob -result {*code 17 '5x2'*}

test code-out-of-range {a code above 1023 is refused} -body {
    spectrum::measure [lreplace [record 4096 {{101 400.0 0.0}}] 5 5 1024] 101
} -returnCodes error -match glob -result {*code 5 '1024'*}

test carrier-out-of-range {carrier bins 0, 2048 and 5000 and a bin that is not a number are refused} -body {
    set codes [record 4096 {{101 400.0 0.0} {733 0.4 0.0}}]
    lmap bin {0 2048 5000 1.5} {catch {spectrum::measure $codes $bin}}
} -result {1 1 1 1}

test named-bin-out-of-range {a named bin beyond the record's half is refused} -body {
    spectrum::level_dbfs [record 4096 {{101 400.0 0.0}}] 3000
} -returnCodes error -match glob -result {*named bin '3000'*}

cleanupTests
