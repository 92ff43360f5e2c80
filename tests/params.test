package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools model_params.tcl]

proc case {name} {
    global root
    params::slurp [file join $root tests cases $name] case
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc fails {script} {
    expr {[catch {uplevel 1 $script}] == 1}
}

# residue = gain input - digit dac + offset, on inputs in all three bands
proc points {gain dac offset} {
    lmap input {-0.52 -0.44 -0.3 -0.06 0.01 0.08 0.3 0.45 0.55} {
        set digit [expr {$input > 0.15 ? 1 : ($input > -0.15 ? 0 : -1)}]
        list $input $digit [expr {$gain * $input - $digit * $dac + $offset}]
    }
}

# a phase that slews at rate for a while, then settles with tau, as distances from its end value
proc settling {tau {slew 0.0} {length 60}} {
    set values {}
    set error 0.4
    for {set k 0} {$k <= $length} {incr k} {
        set time [expr {0.5e-9 * $k}]
        if {$time < $slew} {
            lappend values [expr {$error - 0.3 * $time / $slew}]
        } else {
            lappend values [expr {($error - 0.3) * exp(-($time - $slew) / $tau)}]
        }
    }
    return $values
}

proc settle_line {stage config tau} {
    return "record settle stage $stage config $config start 1e-6 step 5e-10 values [settling $tau]"
}

# a stage log of ideal points, three settling phases of each kind and two apertures
proc stage_log {taus widths apertures} {
    set lines {"record vdd 1.8"}
    foreach stage {1 2} {
        set index 0
        foreach point [points 2.0 0.6 0.001] {
            lassign $point input digit residue
            set high [expr {$digit == 1 ? 1.8 : 0}]
            set low [expr {$digit >= 0 ? 1.8 : 0}]
            lappend lines "record stage $stage point [incr index] input $input residue $residue high $high low $low"
        }
        foreach config {a b} {
            foreach tau [dict get $taus $stage$config] {
                lappend lines [settle_line $stage $config $tau]
            }
        }
    }
    foreach phase {1 2 3 4} {
        foreach width [dict get $widths $phase] {
            lappend lines "record phase $phase start 1e-6 width $width"
        }
    }
    foreach aperture $apertures {
        lappend lines "record aperture $aperture"
    }
    return [join $lines \n]
}

set taus {1a {3e-9 4e-9 3.5e-9} 1b {2e-9 2.5e-9 3e-9} 2a {5e-9 4.5e-9 4e-9} 2b {3e-9 3.5e-9 3.2e-9}}
set widths {1 {55e-9 54e-9} 2 {120e-9 122e-9} 3 {56e-9 53e-9} 4 {160e-9 164e-9}}

# least-squares fit

test fit-ideal {gain 2, dac 0.6 and a 3 mV offset come back exactly} -body {
    set fit [params::fit_stage [points 2.0 0.6 0.003]]
    list [near [dict get $fit gain] 2.0 1e-12] [near [dict get $fit dac] 0.6 1e-12] \
        [near [dict get $fit offset] 0.003 1e-9] [expr {[dict get $fit rms] < 1e-12}]
} -result {1 1 1 1}

test fit-double-gain {a gain of 4 reads 4 and fails the range} -body {
    set fit [params::fit_stage [points 4.0 0.6 0.0]]
    list [near [dict get $fit gain] 4.0 1e-12] [fails {params::check stage1_gain [dict get $fit gain]}]
} -result {1 1}

test fit-double-dac {a dac step of 1.2 V reads 1.2 V and fails the range} -body {
    set fit [params::fit_stage [points 2.0 1.2 0.0]]
    list [near [dict get $fit dac] 1.2 1e-12] [fails {params::check stage2_dac_v [dict get $fit dac]}]
} -result {1 1}

test fit-sign {an offset of -3 mV reads -3 mV} -body {
    near [dict get [params::fit_stage [points 2.0 0.6 -0.003]] offset] -0.003 1e-9
} -result 1

test fit-band-missing {points without the middle band fail} -body {
    fails {params::fit_stage [lsearch -all -inline -not -index 1 [points 2.0 0.6 0.0] 0]}
} -result 1

# settling tail

test tail-known {a 4 ns exponential reads 4 ns, and one of 8 ns reads 8 ns} -body {
    list [near [params::tail_tau 0.5e-9 [settling 4e-9]] 4e-9 0.01] \
        [near [params::tail_tau 0.5e-9 [settling 8e-9]] 8e-9 0.01]
} -result {1 1}

test tail-slewing {10 ns of slewing ahead of the tail leave the time constant alone} -body {
    near [params::tail_tau 0.5e-9 [settling 4e-9 10e-9]] 4e-9 0.01
} -result 1

test tail-overshoot {a swing past the end value and back is left out of the fit} -body {
    set values [settling 3e-9]
    lset values 1 -0.2
    lset values 2 -0.15
    near [params::tail_tau 0.5e-9 $values] 3e-9 0.02
} -result 1

test tail-still {a phase that hardly moves gives no estimate} -body {
    params::tail_tau 0.5e-9 [lmap value [settling 4e-9] {expr {$value * 1e-3}}]
} -result {}

test tail-short {too few samples fail} -body {
    fails {params::tail_tau 0.5e-9 {0.3 0.2 0.1}}
} -result 1

# stage deck

test stage-captured {the captured tt run gives its figures} -body {
    set found [params::parse_stage [case params_stage.log]]
    list [near [dict get $found stage1_gain] 2.000699 1e-6] [near [dict get $found stage2_gain] 2.000318 1e-6] \
        [near [dict get $found stage1_dac_v] 0.599858 1e-5] [near [dict get $found stage2_offset_v] -1.84e-6 0.01] \
        [near [dict get $found phase_a_s] 122.804e-9 1e-5] [near [dict get $found phase_b_s] 54.758e-9 1e-5] \
        [near [dict get $found aperture_s] 3.402e-9 1e-5] [near [dict get $found stage2_tau_a_s] 5.367e-9 1e-3]
} -result {1 1 1 1 1 1 1 1}

test stage-synthetic {ideal points and known tails give their figures} -body {
    set found [params::parse_stage [stage_log $taus $widths {3.4e-9 3.5e-9}]]
    list [near [dict get $found stage1_gain] 2.0 1e-9] [near [dict get $found stage2_offset_v] 0.001 1e-6] \
        [near [dict get $found stage1_tau_a_s] 4e-9 0.01] [near [dict get $found stage2_tau_b_s] 3.5e-9 0.01] \
        [near [dict get $found phase_a_s] 120e-9 1e-9] [near [dict get $found phase_b_s] 53e-9 1e-9] \
        [near [dict get $found aperture_s] 3.5e-9 1e-9]
} -result {1 1 1 1 1 1 1}

test stage-worst-order {the worst settling, phase and aperture are taken in either order} -body {
    set reversed [dict map {key values} $taus {lreverse $values}]
    set found [params::parse_stage [stage_log $reversed \
        [dict map {key values} $widths {lreverse $values}] {3.5e-9 3.4e-9}]]
    list [near [dict get $found stage1_tau_a_s] 4e-9 0.01] [near [dict get $found stage2_tau_a_s] 5e-9 0.01] \
        [near [dict get $found phase_a_s] 120e-9 1e-9] [near [dict get $found phase_b_s] 53e-9 1e-9] \
        [near [dict get $found aperture_s] 3.5e-9 1e-9]
} -result {1 1 1 1 1}

test stage-missing-supply {a log without its supply line fails} -body {
    fails {params::parse_stage [regsub -line {^record vdd .*$} [case params_stage.log] {}]}
} -result 1

test stage-missing-point {a log without a stage 2 point fails} -body {
    fails {params::parse_stage [regsub -line {^record stage 2 point 8 .*$} [case params_stage.log] {}]}
} -result 1

test stage-missing-aperture {a log without aperture lines fails} -body {
    fails {params::parse_stage [regsub -all -line {^record aperture .*$} [case params_stage.log] {}]}
} -result 1

test stage-missing-settling {a log without stage 2's configuration b fails} -body {
    fails {params::parse_stage [regsub -all -line {^record settle stage 2 config b .*$} [case params_stage.log] {}]}
} -result 1

test stage-garbled {a garbled residue fails} -body {
    fails {params::parse_stage [regsub {residue (-?[0-9])} [case params_stage.log] {residue \1x}]}
} -result 1

test stage-nan {a nan in a settling waveform fails} -body {
    fails {params::parse_stage [regsub {values (\S+)} [case params_stage.log] {values nan}]}
} -result 1

test stage-unknown {an unknown record fails} -body {
    fails {params::parse_stage "[case params_stage.log]\nrecord gain 2"}
} -result 1

# comparator deck

test comp-captured {the captured tt run gives its trip points in volts} -body {
    set found [params::parse_comp [case params_comp.log]]
    list [near [dict get $found comp_high_v] 0.153906 1e-6] [near [dict get $found comp_low_v] -0.153906 1e-6]
} -result {1 1}

test comp-missing {a log without the low trip point fails} -body {
    fails {params::parse_comp [regsub -line {^trip_low_mv = .*$} [case params_comp.log] {}]}
} -result 1

test comp-garbled {a garbled trip point fails} -body {
    fails {params::parse_comp [regsub {trip_high_mv = (\S+)} [case params_comp.log] {trip_high_mv = 1.4.7}]}
} -result 1

test comp-nan {a nan trip point fails} -body {
    fails {params::parse_comp [regsub {trip_low_mv = (\S+)} [case params_comp.log] {trip_low_mv = nan}]}
} -result 1

test comp-twice {a trip point given twice fails} -body {
    fails {params::parse_comp "[case params_comp.log]\ntrip_high_mv = 150"}
} -result 1

# amplifier deck

test amp-captured {the captured tt run gives its noise, supply rejection and unit capacitor} -body {
    set found [params::parse_amp [case params_amp.log]]
    list [near [dict get $found noise_amp_v] 390.805e-6 1e-6] \
        [near [dict get $found psr_v_per_v] -6.492e-4 1e-3] \
        [near [dict get $found unit_capacitance] 125.0e-15 0.01] [expr {[dict get $found resistors] > 10}]
} -result {1 1 1 1}

test amp-missing {a log without its supply response fails} -body {
    fails {params::parse_amp [regsub -line {^record supply .*$} [case params_amp.log] {}]}
} -result 1

test amp-garbled {a garbled noise total fails} -body {
    fails {params::parse_amp [regsub {record noise total (\S+)} [case params_amp.log] {record noise total 3.97e-0.4}]}
} -result 1

test amp-nan {a nan noise total fails} -body {
    fails {params::parse_amp [regsub {record noise total (\S+)} [case params_amp.log] {record noise total nan}]}
} -result 1

test amp-zero {a zero noise total fails} -body {
    fails {params::parse_amp [regsub {record noise total (\S+)} [case params_amp.log] {record noise total 0}]}
} -result 1

test amp-silent-resistors {a log whose resistors make no noise fails} -body {
    fails {params::parse_amp [regsub -all -line {^onoise_total_r\..*$} [case params_amp.log] {}]}
} -result 1

test amp-unbalanced {an output pinned away from its common mode fails} -body {
    fails {params::parse_amp [regsub {differential \S+} [case params_amp.log] {differential 0.8}]}
} -result 1

# sampled capacitors and their noise

set array {
.subckt stage_core INP INN OUTP OUTN
X1 xsc_sum1p xsc_plate1p sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.76
X2 xsc_plate2p xsc_sum2p sky130_fd_pr__cap_mim_m3_1 l=7.75
+ w=7.76
X3 xsc_sum1n xsc_plate1n sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.76
X4 xsc_sum2n xsc_plate2n sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.76
X5 cmc OUTP sky130_fd_pr__cap_mim_m3_1 l=6.2 w=6.2
X6 xsc_sum1p xsc_plate1p sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.76
.ends
.subckt pcea_sc BUSP BUSN
X1 sum1p plate1p sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.76
.ends
}

test units-count {each side's units of C1 and C2 are counted in the named cell only} -body {
    params::sampled_units $array stage_core 7.76 7.75
} -result {p 3 n 2}

test units-other-size {a unit of another size fails} -body {
    fails {params::sampled_units [string map {"l=7.75 w=7.76\nX4" "l=7.7 w=7.76\nX4"} $array] stage_core 7.76 7.75}
} -result 1

test units-none {a cell without the array fails} -body {
    fails {params::sampled_units $array ota_core 7.76 7.75}
} -result 1

test sample-noise {8 units of 125 fF a side at 85 C give 99.4 uV} -body {
    near [params::sample_noise 85 {p 8 n 8} 125e-15] 99.44e-6 1e-3
} -result 1

# deck building

test deck-includes {the header and netlist follow the title, and the deck's own includes become absolute} -body {
    set lines [split [params::deck_text [file join $root benches model_stage.sp] /kit/header.spice /run/cells.spice] \n]
    list [string match {\* lichen-cyclic:*} [lindex $lines 0]] [lrange $lines 1 2] \
        [lindex $lines 3] [string match ".include /*/benches/held.sp" [lindex $lines 6]]
} -result [list 1 {{.include /kit/header.spice} {.include /run/cells.spice}} ".include [file join $root spice stage.sp]" 1]

test deck-absent {a deck that is not there fails} -body {
    fails {params::deck_text [file join $root benches absent.sp] header netlist}
} -result 1

# parameter file

set good [dict create corner tt vdda_v 1.8 stage1_gain 2.0007 stage1_offset_v -3.2e-4 stage1_dac_v 0.5998 \
    stage2_gain 2.0003 stage2_offset_v 1e-05 stage2_dac_v 0.5997 stage1_tau_a_s 4.1e-09 stage1_tau_b_s 2.9e-09 \
    stage2_tau_a_s 5e-09 stage2_tau_b_s 3.4e-09 phase_a_s 1.228e-07 phase_b_s 5.48e-08 comp_high_v 0.1477 \
    comp_low_v -0.1492 aperture_s 3.4e-09 psr_v_per_v -6.4e-4 noise_v 1.99e-04 noise_amp_v 3.98e-04 \
    noise_sample_v 9.1e-05]

set folder [file join [temporaryDirectory] params]
file mkdir $folder

proc scratch {name text} {
    global folder
    set path [file join $folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test file-round-trip {what is written is read back unchanged} -body {
    set back [params::read [params::write [file join $folder round.txt] $good]]
    set same 1
    dict for {name value} $good {
        if {$name eq "corner" ? $value ne [dict get $back $name] : $value != [dict get $back $name]} {
            set same 0
        }
    }
    list $same [dict size $back]
} -result {1 21}

test file-numbers {whole numbers are written with a point, small ones with an exponent} -body {
    params::write [file join $folder numbers.txt] [dict replace $good vdda_v 2 aperture_s 3.4e-9]
    set entries [params::read [file join $folder numbers.txt]]
    list [dict get $entries vdda_v] [dict get $entries aperture_s]
} -result {2.0 3.4e-09}

test file-comments {comment lines and blank lines are skipped} -body {
    set text "# corner tt\n\n"
    dict for {name value} $good {
        append text "$name $value\n"
    }
    dict get [params::read [scratch comments.txt $text]] corner
} -result tt

test write-missing {a dictionary without an entry is not written} -body {
    fails {params::write [file join $folder missing.txt] [dict remove $good noise_v]}
} -result 1

test write-unknown {a dictionary with an unknown entry is not written} -body {
    fails {params::write [file join $folder unknown.txt] [dict replace $good noise_floor_v 1e-6]}
} -result 1

test write-text {a non-numeric value is not written} -body {
    list [fails {params::write [file join $folder text.txt] [dict replace $good stage1_gain two]}] \
        [fails {params::write [file join $folder nan.txt] [dict replace $good stage1_gain nan]}]
} -result {1 1}

proc file_text {entries} {
    set text ""
    dict for {name value} $entries {
        append text "$name $value\n"
    }
    return $text
}

test read-missing {a file without an entry fails} -body {
    fails {params::read [scratch missing.txt [file_text [dict remove $good aperture_s]]]}
} -result 1

test read-repeated {a file with an entry twice fails} -body {
    fails {params::read [scratch repeated.txt "[file_text $good]stage2_gain 2.0003\n"]}
} -result 1

test read-unknown {a file with an unknown entry fails} -body {
    fails {params::read [scratch unknown.txt "[file_text $good]offset_v 0.001\n"]}
} -result 1

test read-text {a file with a non-numeric value fails} -body {
    list [fails {params::read [scratch text.txt [file_text [dict replace $good psr_v_per_v low]]]}] \
        [fails {params::read [scratch inf.txt [file_text [dict replace $good psr_v_per_v inf]]]}] \
        [fails {params::read [scratch corner.txt [file_text [dict replace $good corner 27]]]}]
} -result {1 1 1}

test read-absent {a file that is not there fails} -body {
    fails {params::read [file join $folder absent.txt]}
} -result 1

file delete -force $folder
cleanupTests
