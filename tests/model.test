package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools model_run.tcl]
source [file join $root tools spectrum.tcl]

set ideal_path [file join $root tests cases model_ideal.params]
set scratch [file join [temporaryDirectory] model.test.runs]
file mkdir $scratch
set lsb [expr {1.2 / 1024}]
set level_codes {9 76 143 210 277 344 411 478 545 612 679 746 813 880 947 1014}

proc centres {codes} {
    global lsb
    lmap code $codes {expr {($code - 511.5) * $lsb}}
}

proc shift {codes step} {
    lmap code $codes {expr {$code + $step}}
}

# the ideal parameter file with some entries changed
proc variant {name changes} {
    global ideal_path scratch
    set parameters [dict merge [params::read $ideal_path] $changes]
    set path [file join $scratch $name.params]
    set channel [open $path w]
    dict for {key value} $parameters {
        puts $channel "$key $value"
    }
    close $channel
    return $path
}

proc convert {param_path codes {name levels}} {
    global scratch
    modelrun::run $param_path [dict create mode levels levels [centres $codes]] \
        [file join $scratch $name]
}

proc sine {param_path stimulus name} {
    global scratch
    modelrun::run $param_path [dict merge [dict create mode sine] $stimulus] \
        [file join $scratch $name]
}

set ramp {}
for {set code 0} {$code < 1024} {incr code} {
    lappend ramp $code
}

# ideal converter

test ideal-levels {ideal stages convert the 16 levels to their own codes} -body {
    convert $ideal_path $level_codes
} -result $level_codes

test ideal-ramp {ideal stages convert every code centre to its own code} -body {
    expr {[convert $ideal_path $ramp ramp] eq $ramp}
} -result 1

test ideal-sine {a near-Nyquist sine at -0.5 dBFS gives the SNDR of quantization alone} -body {
    set amplitude [expr {512 * pow(10.0, -0.5 / 20)}]
    set codes [sine $ideal_path [dict create amplitude_v [expr {$amplitude * $lsb}] bin 2039 \
        conversions 4096] ideal_sine]
    set expected [expr {10.0 * log10(6.0 * $amplitude * $amplitude)}]
    expr {abs([dict get [spectrum::measure $codes 2039] sndr_db] - $expected) < 0.1}
} -result 1

# errors with known answers

test stage1-gain {a stage 1 gain of 1.99 takes code 1014 to 1011 and code 9 to 12} -body {
    set codes [convert [variant gain [dict create stage1_gain 1.99]] $level_codes]
    list [lindex $codes 0] [lindex $codes 7] [lindex $codes 8] [lindex $codes end]
} -result {12 478 545 1011}

# A configuration that settles to 1% leaves half of its error in the average that the next stage
# takes. Configuration a starts from zero, so it scales the whole residue by 0.995 (gain 1.99, DAC
# step 0.597 V). Configuration b starts from the DAC level, which takes the DAC step to 0.594 V.
proc one_percent {phase} {
    format %.10e [expr {$phase / log(100.0)}]
}

test settling-a {stage 1 settling to 1% in configuration a gives the codes of gain 1.99 and a 0.597 V DAC step} -body {
    set tau [one_percent [dict get [params::read $ideal_path] phase_a_s]]
    set settled [convert [variant settle_a [dict create stage1_tau_a_s $tau]] $level_codes]
    set equivalent [convert [variant equivalent_a [dict create stage1_gain 1.99 stage1_dac_v 0.597]] $level_codes]
    list [expr {$settled eq $equivalent}] [expr {$settled ne $level_codes}]
} -result {1 1}

test settling-b {stage 1 settling to 1% in configuration b gives the codes of gain 1.99 and a 0.594 V DAC step} -body {
    set tau [one_percent [dict get [params::read $ideal_path] phase_b_s]]
    set settled [convert [variant settle_b [dict create stage1_tau_b_s $tau]] $level_codes]
    set equivalent [convert [variant equivalent_b [dict create stage1_gain 1.99 stage1_dac_v 0.594]] $level_codes]
    list [expr {$settled eq $equivalent}] [expr {$settled ne $level_codes}]
} -result {1 1}

test stage1-offset-up {a stage 1 offset of +2 LSB moves every level up one code} -body {
    convert [variant offset_up [dict create stage1_offset_v [expr {2 * $lsb}]]] $level_codes
} -result [shift $level_codes 1]

test stage1-offset-down {a stage 1 offset of -2 LSB moves every level down one code} -body {
    convert [variant offset_down [dict create stage1_offset_v [expr {-2 * $lsb}]]] $level_codes
} -result [shift $level_codes -1]

test trips-raised {trip points raised by 0.1 V still convert every code centre exactly} -body {
    set path [variant raised [dict create comp_high_v 0.25 comp_low_v -0.05]]
    expr {[convert $path $ramp raised] eq $ramp}
} -result 1

test trips-lowered {trip points lowered by 0.1 V still convert every code centre exactly} -body {
    set path [variant lowered [dict create comp_high_v 0.05 comp_low_v -0.25]]
    expr {[convert $path $ramp lowered] eq $ramp}
} -result 1

test trips-beyond {trip points moved by 0.2 V, beyond the redundancy, miss some codes} -body {
    set path [variant beyond [dict create comp_high_v 0.35 comp_low_v 0.05]]
    expr {[convert $path $ramp beyond] ne $ramp}
} -result 1

test ripple-bin {a supply rejection of 0.05 V/V puts the 1.1 MHz ripple in bin 1024} -body {
    set amplitude [expr {483.0 * $lsb}]
    set codes [sine [variant ripple [dict create psr_v_per_v 0.05]] [dict create amplitude_v $amplitude \
        bin 2039 conversions 4096 ripple_vpp 0.03 ripple_hz 1.1e6] ripple]
    list [dict get [spectrum::measure $codes 2039] spur_bin] [expr {[spectrum::level_dbfs $codes 1024] > -80}]
} -result {1024 1}

# noise

set noisy [dict create noise_v 2.0e-4 noise_sample_v 2.0e-4]
set noisy_sine [dict create amplitude_v 0.5 bin 31 conversions 256]

test noise-repeats {the same seed gives the same noisy codes} -body {
    set path [variant noisy $noisy]
    expr {[sine $path [dict merge $noisy_sine {seed 7}] first] eq [sine $path [dict merge $noisy_sine {seed 7}] second]}
} -result 1

test noise-seed {another seed gives other codes, and both differ from the noiseless ones} -body {
    set path [variant noisy $noisy]
    set first [sine $path [dict merge $noisy_sine {seed 7}] first]
    set other [sine $path [dict merge $noisy_sine {seed 8}] other]
    set clean [sine $ideal_path $noisy_sine clean]
    list [expr {$first ne $other}] [expr {$first ne $clean}] [expr {$other ne $clean}]
} -result {1 1 1}

# failures

test run-stops {a model that stops on its own check is an error} -body {
    convert [variant short_phase [dict create phase_b_s 1.0e-9]] $level_codes
} -returnCodes error -match glob -result {*model run failed*}

test changes {a change to the parameter file applies, and one to an unknown entry is an error} -body {
    set codes [modelrun::run $ideal_path [dict create mode levels levels [centres $level_codes]] \
        [file join $scratch changes] [dict create stage1_offset_v [expr {2 * $lsb}]]]
    list [expr {$codes eq [shift $level_codes 1]}] \
        [catch {modelrun::run $ideal_path [dict create mode levels levels {0.1}] \
            [file join $scratch changes] {stage3_gain 2.0}}]
} -result {1 1}

test compile-fails {a stimulus value that Icarus cannot read stops the compile} -body {
    sine $ideal_path [dict create amplitude_v 0.5V bin 31 conversions 256] compile
} -returnCodes error -match glob -result {*iverilog failed*}

test unknown-mode {an unknown stimulus mode is an error} -body {
    modelrun::run $ideal_path [dict create mode ramp] [file join $scratch mode]
} -returnCodes error -match glob -result {*unknown mode*}

test unknown-key {a misspelt stimulus key is an error} -body {
    modelrun::run $ideal_path [dict create mode levels levels {0.1} ripple_hertz 1e6] [file join $scratch key]
} -returnCodes error -match glob -result {*ripple_hertz*}

test garbled-level {a level that is not a number is an error} -body {
    modelrun::run $ideal_path [dict create mode levels levels {0.1 0.2x}] [file join $scratch garbled]
} -returnCodes error -match glob -result {*0.2x*}

test missing-parameter {a parameter file without stage2_gain is refused} -body {
    set path [file join $scratch missing.params]
    set channel [open $path w]
    dict for {key value} [dict remove [params::read $ideal_path] stage2_gain] {
        puts $channel "$key $value"
    }
    close $channel
    params::read $path
} -returnCodes error -match glob -result {*stage2_gain*}

test repeated-parameter {a parameter given twice is refused} -body {
    set path [variant repeated {}]
    set channel [open $path a]
    puts $channel "stage1_gain 2.0"
    close $channel
    params::read $path
} -returnCodes error -match glob -result {*stage1_gain*}

test unknown-parameter {an unknown parameter is refused} -body {
    set path [variant unknown {}]
    set channel [open $path a]
    puts $channel "stage3_gain 2.0"
    close $channel
    params::read $path
} -returnCodes error -match glob -result {*stage3_gain*}

test garbled-parameter {a parameter that is not a number is refused} -body {
    params::read [variant garbled_gain [dict create stage1_gain 2.O]]
} -returnCodes error -match glob -result {*2.O*}

file delete -force $scratch
cleanupTests
