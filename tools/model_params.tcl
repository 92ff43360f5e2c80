namespace eval params {
    variable names {
        corner vdda_v stage1_gain stage2_gain stage1_offset_v stage2_offset_v stage1_dac_v stage2_dac_v
        stage1_tau_a_s stage1_tau_b_s stage2_tau_a_s stage2_tau_b_s phase_a_s phase_b_s
        comp_high_v comp_low_v aperture_s psr_v_per_v noise_v noise_amp_v noise_sample_v
    }
}

proc params::fail {message} {
    return -code error -errorcode {PARAMS} $message
}

# A number must also read as a Verilog real literal, because the model takes the values as
# they stand in the file.
proc params::read {path} {
    variable names
    if {![file exists $path]} {
        fail "no parameter file at $path"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel

    set result [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} length] || $length != 2} {
            fail "$path line $line_number: cannot read '$line'"
        }
        lassign $line name value
        if {$name ni $names} {
            fail "$path line $line_number: unknown name '$name'"
        }
        if {[dict exists $result $name]} {
            fail "$path line $line_number: '$name' given twice"
        }
        if {$name ne "corner" && ![regexp {^[-+]?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $value]} {
            fail "$path line $line_number: $name '$value' is not a number"
        }
        dict set result $name $value
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            fail "$path holds no '$name'"
        }
    }
    return $result
}
