# usage: tclsh tools/model_params.tcl RUN_DIR   (prints the path of RUN_DIR/params.txt)
#        tclsh tools/model_params.tcl --figures  (as a signoff command bench, in SIGNOFF_DIR)

source [file join [file dirname [file normalize [info script]]] codes.tcl]
source [file join [file dirname [file normalize [info script]]] residue.tcl]

namespace eval params {
    namespace import ::codes::fail ::codes::slurp
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # entries of the parameter file, in the order written
    variable names {
        corner vdda_v
        stage1_gain stage1_offset_v stage1_dac_v stage2_gain stage2_offset_v stage2_dac_v
        stage1_tau_a_s stage1_tau_b_s stage2_tau_a_s stage2_tau_b_s
        phase_a_s phase_b_s comp_high_v comp_low_v aperture_s
        psr_v_per_v noise_v noise_amp_v noise_sample_v
    }

    # sanity ranges, SI units
    variable ranges {
        vdda_v {1.6 2.0}
        stage1_gain {1.9 2.1} stage2_gain {1.9 2.1}
        stage1_offset_v {-0.1 0.1} stage2_offset_v {-0.1 0.1}
        stage1_dac_v {0.55 0.65} stage2_dac_v {0.55 0.65}
        stage1_tau_a_s {0.5e-9 20e-9} stage1_tau_b_s {0.5e-9 20e-9}
        stage2_tau_a_s {0.5e-9 20e-9} stage2_tau_b_s {0.5e-9 20e-9}
        phase_a_s {40e-9 200e-9} phase_b_s {20e-9 100e-9}
        comp_high_v {0 0.6} comp_low_v {-0.6 0}
        aperture_s {0.2e-9 10e-9}
        psr_v_per_v {-0.1 0.1}
        noise_v {1e-6 1e-3} noise_amp_v {2e-6 2e-3} noise_sample_v {10e-6 1e-3}
    }

    # decks in the order run, each with its parser
    variable decks {model_stage parse_stage model_amp parse_amp comp parse_comp}

    # Phases whose samples all stay within this of their end value are left out of the settling
    # fit, because what moves in them is the solver's error.
    variable least_movement 1e-3

    # fewest samples in the exponential tail of one phase
    variable fewest_samples 8

    # steps between samples below this are taken as the solver's noise
    variable noise_step 1e-5

    # fewest amplifying phases of each stage and configuration that the settling fit needs
    variable fewest_phases 3

    variable boltzmann 1.380649e-23

    # what the last extraction saw beside its figures, for the log
    variable notes {}
}

# a number as ngspice prints it, never nan or inf
proc params::numeric {text} {
    regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text
}

proc params::number {text where} {
    if {![numeric $text]} {
        fail "$where: '$text' is not a number"
    }
    return [expr {double($text)}]
}

# a number as the parameter file holds it
proc params::file_number {text} {
    regexp {^[+-]?[0-9]+(\.[0-9]+)?([eE][+-]?[0-9]+)?$} $text
}

# record lines of a simulator log, each as {line_number words}
proc params::records {text} {
    set result {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[regexp {^record\s+(.*)$} [string trim $line] -> rest]} {
            lappend result [list $line_number [regexp -all -inline {\S+} $rest]]
        }
    }
    return $result
}

# keyword value pairs after a fixed head, every keyword present exactly once
proc params::fields {words names line_number} {
    if {[llength $words] != 2 * [llength $names]} {
        fail "line $line_number: cannot read '[join $words]'"
    }
    set result [dict create]
    foreach {name value} $words expected $names {
        if {$name ne $expected} {
            fail "line $line_number: cannot read '[join $words]'"
        }
        dict set result $name [number $value "line $line_number"]
    }
    return $result
}

# gain, offset and dac step of residue = gain input - digit dac + offset, on all three bands
proc params::fit_stage {points} {
    if {[catch {residue::fit $points 3} result]} {
        fail $result
    }
    return [dict create gain [dict get $result gain] offset [dict get $result offset] \
        dac [dict get $result reference] rms [expr {1e-3 * [dict get $result rms_mv]}] \
        count [dict get $result count]]
}

# Settling time constant of one amplifying phase from its samples, spaced by step, as distances
# from the settled value. The tail is the monotonic run after the last turn of the waveform, from
# where its steps have halved from their largest to where they reach the solver's noise. A line is
# fitted to the logarithm of the steps, which fall as exp(-step/tau). Returns an empty string when
# the tail is too short or falls by less than a factor e.
proc params::tail_tau {step values} {
    variable least_movement
    variable fewest_samples
    variable noise_step
    if {[llength $values] < $fewest_samples + 2} {
        fail "[llength $values] samples, fewer than [expr {$fewest_samples + 2}]"
    }
    set movement 0.0
    foreach value $values {
        set movement [expr {max($movement, abs($value - [lindex $values end]))}]
    }
    if {$movement < $least_movement} {
        return ""
    }
    set steps {}
    foreach current [lrange $values 0 end-1] next [lrange $values 1 end] {
        lappend steps [expr {$next - $current}]
    }

    # last turn, then the end of the run above the floor
    set largest 0.0
    foreach value $steps {
        set largest [expr {max($largest, abs($value))}]
    }
    set floor [expr {max($noise_step, 1e-4 * $largest)}]
    set last [expr {[llength $steps] - 1}]
    while {$last > 0 && abs([lindex $steps $last]) < $floor} {
        incr last -1
    }
    set sign [expr {[lindex $steps $last] > 0 ? 1 : -1}]
    set first $last
    while {$first > 0 && $sign * [lindex $steps $first-1] > 0} {
        incr first -1
    }
    for {set k $first} {$k <= $last} {incr k} {
        if {abs([lindex $steps $k]) < $floor} {
            set last [expr {$k - 1}]
            break
        }
    }

    set peak 0.0
    for {set k $first} {$k <= $last} {incr k} {
        set peak [expr {max($peak, abs([lindex $steps $k]))}]
    }
    set times {}
    set logs {}
    set started 0
    for {set k $first} {$k <= $last} {incr k} {
        set value [expr {abs([lindex $steps $k])}]
        if {$value == $peak} {
            set started 0
            set times {}
            set logs {}
        } elseif {$value <= 0.5 * $peak} {
            set started 1
        }
        if {$started} {
            lappend times [expr {$k * $step}]
            lappend logs [expr {log($value)}]
        }
    }
    set count [llength $times]
    if {$count < $fewest_samples || [lindex $logs 0] - [lindex $logs end] < 1.0} {
        return ""
    }
    set mean_time [expr {[tcl::mathop::+ {*}$times] / $count}]
    set mean_log [expr {[tcl::mathop::+ {*}$logs] / $count}]
    set covariance 0.0
    set variance 0.0
    foreach time $times log $logs {
        set covariance [expr {$covariance + ($time - $mean_time) * ($log - $mean_log)}]
        set variance [expr {$variance + ($time - $mean_time)**2}]
    }
    set slope [expr {$covariance / $variance}]
    if {$slope >= 0} {
        return ""
    }
    return [expr {-1.0 / $slope}]
}

# model_stage.sp: residues, phase widths, aperture and settling waveforms
proc params::parse_stage {text} {
    variable fewest_phases
    set vdd ""
    set points [dict create 1 {} 2 {}]
    set widths [dict create 1 {} 2 {} 3 {} 4 {}]
    set apertures {}
    set taus [dict create]
    foreach stage {1 2} {
        foreach config {a b} {
            dict set taus $stage$config {}
        }
    }

    foreach record [records $text] {
        lassign $record line_number words
        set where "line $line_number"
        switch -- [lindex $words 0] {
            vdd {
                if {[llength $words] != 2} {
                    fail "$where: cannot read '[join $words]'"
                }
                set vdd [number [lindex $words 1] $where]
            }
            stage {
                lassign $words - stage - index
                if {$stage ni {1 2} || [lindex $words 2] ne "point"} {
                    fail "$where: cannot read '[join $words]'"
                }
                if {$index ne [llength [dict get $points $stage]] + 1} {
                    fail "$where: point '$index' of stage $stage out of order"
                }
                set point [fields [lrange $words 4 end] {input residue high low} $line_number]
                dict set point line $line_number
                dict lappend points $stage $point
            }
            phase {
                lassign $words - phase
                if {$phase ni {1 2 3 4}} {
                    fail "$where: cannot read '[join $words]'"
                }
                set fields [fields [lrange $words 2 end] {start width} $line_number]
                dict lappend widths $phase [dict get $fields width]
            }
            aperture {
                if {[llength $words] != 2} {
                    fail "$where: cannot read '[join $words]'"
                }
                lappend apertures [number [lindex $words 1] $where]
            }
            settle {
                lassign $words - stage_word stage config_word config start_word start step_word step values_word
                if {$stage_word ne "stage" || $stage ni {1 2} || $config_word ne "config" || $config ni {a b}
                        || $start_word ne "start" || $step_word ne "step" || $values_word ne "values"} {
                    fail "$where: cannot read '[join [lrange $words 0 9]] ...'"
                }
                number $start $where
                set step [number $step $where]
                if {$step <= 0} {
                    fail "$where: step $step is not positive"
                }
                set values [lmap value [lrange $words 10 end] {number $value $where}]
                if {[catch {tail_tau $step $values} tau]} {
                    fail "$where: $tau"
                }
                if {$tau ne ""} {
                    dict lappend taus $stage$config $tau
                }
            }
            default {
                fail "$where: cannot read '[join $words]'"
            }
        }
    }

    if {$vdd eq ""} {
        fail "no supply line"
    }
    set result [dict create]
    foreach stage {1 2} {
        set fitted [residue::digits [dict get $points $stage] $vdd]
        if {[catch {fit_stage $fitted} fit]} {
            fail "stage $stage: $fit"
        }
        dict set result stage${stage}_gain [dict get $fit gain]
        dict set result stage${stage}_offset_v [dict get $fit offset]
        dict set result stage${stage}_dac_v [dict get $fit dac]
        dict set result notes stage$stage $fit
        foreach config {a b} {
            set found [dict get $taus $stage$config]
            if {[llength $found] < $fewest_phases} {
                fail "stage $stage settles visibly in [llength $found] phases of configuration $config,\
                    fewer than $fewest_phases"
            }
            dict set result stage${stage}_tau_${config}_s [tcl::mathfunc::max {*}$found]
        }
    }

    # configuration a amplifies in P2 and P4, b in P1 and P3
    foreach config {a b} phases {{2 4} {1 3}} {
        set all {}
        foreach phase $phases {
            if {[llength [dict get $widths $phase]] == 0} {
                fail "no width of P$phase"
            }
            lappend all {*}[dict get $widths $phase]
        }
        dict set result phase_${config}_s [tcl::mathfunc::min {*}$all]
    }
    if {[llength $apertures] == 0} {
        fail "no aperture line"
    }
    dict set result aperture_s [tcl::mathfunc::max {*}$apertures]
    return $result
}

# comp.sp: the trip points, printed in mV
proc params::parse_comp {text} {
    set found [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[regexp {^\s*(trip_high_mv|trip_low_mv)\s*=\s*(\S*)\s*$} $line -> name value]} {
            if {[dict exists $found $name]} {
                fail "line $line_number: $name appears twice"
            }
            dict set found $name [expr {1e-3 * [number $value "line $line_number"]}]
        }
    }
    foreach name {trip_high_mv trip_low_mv} {
        if {![dict exists $found $name]} {
            fail "no $name line"
        }
    }
    return [dict create comp_high_v [dict get $found trip_high_mv] comp_low_v [dict get $found trip_low_mv]]
}

# model_amp.sp: output noise, the resistors' share of it, supply response and the unit capacitor
proc params::parse_amp {text} {
    set found [dict create]
    foreach record [records $text] {
        lassign $record line_number words
        set where "line $line_number"
        set key [lrange $words 0 1]
        switch -- $key {
            {quiescent differential} {
                set fields [fields [lrange $words 1 end] {differential common} $line_number]
                set value [list [dict get $fields differential] [dict get $fields common]]
            }
            {noise total} {
                if {[llength $words] != 3} {
                    fail "$where: cannot read '[join $words]'"
                }
                set value [number [lindex $words 2] $where]
                if {$value <= 0} {
                    fail "$where: total output noise $value is not positive"
                }
            }
            {noise density} {
                if {[llength $words] != 5} {
                    fail "$where: cannot read '[join $words]'"
                }
                set value [lmap word [lrange $words 2 end] {number $word $where}]
            }
            default {
                if {[lindex $words 0] ni {supply unit} || [llength $words] != ([lindex $words 0] eq "supply" ? 3 : 2)} {
                    fail "$where: cannot read '[join $words]'"
                }
                set key [lindex $words 0]
                set value [lmap word [lrange $words 1 end] {number $word $where}]
            }
        }
        if {[dict exists $found $key]} {
            fail "$where: '$key' appears twice"
        }
        dict set found $key $value
    }
    foreach key {{quiescent differential} {noise total} {noise density} supply unit} {
        if {![dict exists $found $key]} {
            fail "no '$key' line"
        }
    }

    lassign [dict get $found {quiescent differential}] differential common
    if {abs($differential) > 0.05 || abs($common - 0.9) > 0.1} {
        fail "the quiescent output is $differential V differential at $common V, not balanced at 0.9 V"
    }

    # each poly resistor body's integrated thermal noise at the output
    set resistors 0
    set squares 0.0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[regexp {^onoise_total_r\.(\S+)\.rbody_thermal\s*=\s*(\S+)\s*$} $line -> name value]} {
            set value [number $value "line $line_number"]
            incr resistors
            set squares [expr {$squares + $value**2}]
        }
    }
    if {$resistors == 0 || $squares <= 0} {
        fail "the poly resistors make no noise"
    }

    lassign [dict get $found supply] real imaginary
    set unit [expr {abs([lindex [dict get $found unit] 0]) / (2 * acos(-1) * 1.1e6)}]
    if {$unit <= 0} {
        fail "the unit capacitor draws no current"
    }
    return [dict create noise_amp_v [dict get $found {noise total}] \
        psr_v_per_v [expr {($real < 0 ? -1 : 1) * hypot($real, $imaginary)}] \
        unit_capacitance $unit resistors $resistors resistor_noise [expr {sqrt($squares)}] \
        density [dict get $found {noise density}]]
}

# units of c1 and c2 on each side in a cell of the netlist, which must all be the deck's probe unit
proc params::sampled_units {netlist cell width length} {
    set inside 0
    set count [dict create p 0 n 0]
    foreach line [split [string map {"\n+" " "} $netlist] \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [lindex $words 3] ne "sky130_fd_pr__cap_mim_m3_1"} {
            continue
        }
        lassign [lsort [lrange $words 1 2]] plate sum
        if {![regexp {^(.*)plate([12])([pn])$} $plate -> prefix number side]
                || $sum ne "${prefix}sum$number$side"} {
            continue
        }
        set size [dict create]
        foreach word [lrange $words 4 end] {
            if {[regexp {^([wl])=(\S+)$} $word -> key value]} {
                dict set size $key $value
            }
        }
        if {![dict exists $size w] || ![dict exists $size l]
                || ![string is double -strict [dict get $size w]] || ![string is double -strict [dict get $size l]]
                || abs([dict get $size w] - $width) > 1e-6 || abs([dict get $size l] - $length) > 1e-6} {
            fail "a unit of C$number$side in $cell is not $width by $length: '[string trim $line]'"
        }
        dict incr count $side
    }
    if {[dict get $count p] == 0 || [dict get $count n] == 0} {
        fail "no units of C1 and C2 in $cell"
    }
    return $count
}

# 2kT/C of one differential sample, as kT/C of each side
proc params::sample_noise {temperature units capacitance} {
    variable boltzmann
    set kelvin [expr {$temperature + 273.15}]
    set variance 0.0
    foreach side {p n} {
        set variance [expr {$variance + $boltzmann * $kelvin / ([dict get $units $side] * $capacitance)}]
    }
    return [expr {sqrt($variance)}]
}

proc params::check {name value} {
    variable ranges
    lassign [dict get $ranges $name] low high
    if {$value < $low || $value > $high} {
        fail "$name = $value is outside $low to $high"
    }
}

proc params::format_number {value} {
    set text [format %.10g $value]
    if {![string match {*[.e]*} $text]} {
        append text .0
    }
    return $text
}

# entries of a parameter dictionary against the file's names
proc params::validate {entries} {
    variable names
    foreach name [dict keys $entries] {
        if {$name ni $names} {
            fail "unknown entry '$name'"
        }
    }
    foreach name $names {
        if {![dict exists $entries $name]} {
            fail "missing entry '$name'"
        }
        set value [dict get $entries $name]
        if {$name eq "corner"} {
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
                fail "corner '$value' is not a corner name"
            }
        } elseif {![file_number $value]} {
            fail "$name '$value' is not a number"
        }
    }
}

proc params::write {path entries} {
    variable names
    set formatted [dict create]
    dict for {name value} $entries {
        if {$name ne "corner" && [numeric $value]} {
            set value [format_number $value]
        }
        dict set formatted $name $value
    }
    validate $formatted
    set channel [open $path w]
    foreach name $names {
        puts $channel "$name [dict get $formatted $name]"
    }
    close $channel
    return $path
}

proc params::read {path} {
    set entries [dict create]
    foreach {line_number line words} [codes::data_lines $path "parameter file"] {
        if {[llength $words] != 2} {
            fail "$path line $line_number: cannot read '$line'"
        }
        lassign $words name value
        if {[dict exists $entries $name]} {
            fail "$path line $line_number: '$name' appears twice"
        }
        dict set entries $name $value
    }
    if {[catch {validate $entries} message]} {
        fail "$path: $message"
    }
    return $entries
}

# the deck with the signoff header and netlist after its title, and its own includes made absolute
proc params::deck_text {deck_path header netlist} {
    set lines {}
    foreach line [split [slurp $deck_path deck] \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> path]} {
            set line ".include [file normalize [file join [file dirname $deck_path] $path]]"
        }
        lappend lines $line
    }
    return [join [linsert $lines 1 ".include $header" ".include $netlist"] \n]
}

# one ngspice run in run_dir; returns its log
proc params::simulate {run_dir name header netlist} {
    variable root
    set run_path [file join $run_dir $name.sp]
    set log_path [file join $run_dir $name.log]
    set channel [open $run_path w]
    puts $channel [deck_text [file join $root benches $name.sp] $header $netlist]
    close $channel
    if {[catch {exec ngspice -b $run_path > $log_path 2>@1} message]} {
        fail "ngspice failed ($message), see $log_path"
    }
    set log [slurp $log_path "simulator output"]
    set line_number 0
    foreach line [split $log \n] {
        incr line_number
        if {[regexp {Error|error:|Timestep too small|singular matrix|aborted|failed!} $line]} {
            fail "line $line_number of $log_path: [string trim $line]"
        }
    }
    return $log
}

proc params::extract {run_dir} {
    variable decks
    variable names
    variable root
    set header [codes::environment SIGNOFF_HEADER]
    set netlist [codes::environment SIGNOFF_NETLIST]
    file mkdir $run_dir
    set entries [dict create corner [codes::environment SIGNOFF_CORNER] \
        vdda_v [number [codes::environment SIGNOFF_VDD] SIGNOFF_VDD]]
    set temperature [number [codes::environment SIGNOFF_TEMP] SIGNOFF_TEMP]

    set other [dict create]
    dict for {deck parser} $decks {
        set log [simulate $run_dir $deck $header $netlist]
        if {[catch {$parser $log} found]} {
            fail "$deck.sp: $found"
        }
        dict for {name value} $found {
            if {$name ni $names} {
                dict set other $name $value
                continue
            }
            if {[catch {check $name $value} message]} {
                fail "$deck.sp: $message"
            }
            dict set entries $name $value
        }
    }

    # noise referred to the input, and the sampled noise of the drawn array at this corner
    set probe [lsearch -inline -regexp [split [slurp [file join $root benches model_amp.sp] deck] \n] {^xunit }]
    if {![regexp {w=(\S+)\s+l=(\S+)} $probe -> width length]} {
        fail "model_amp.sp: no probe unit"
    }
    if {[catch {sampled_units [slurp $netlist netlist] stage_core $width $length} units]} {
        fail "model_amp.sp: $units"
    }
    dict set entries noise_v [expr {[dict get $entries noise_amp_v] / [dict get $entries stage1_gain]}]
    dict set entries noise_sample_v [sample_noise $temperature $units [dict get $other unit_capacitance]]
    foreach name {vdda_v noise_v noise_sample_v} {
        if {[catch {check $name [dict get $entries $name]} message]} {
            fail $message
        }
    }

    variable notes
    set notes {}
    foreach stage {1 2} {
        dict with other notes stage$stage {
            lappend notes [format "stage %d fitted on %d points, rms residual %.4f mV" $stage $count [expr {1e3 * $rms}]]
        }
    }
    lappend notes [format "sampled capacitance %.1f fF positive and %.1f fF negative, in units of %.2f fF" \
        [expr {1e15 * [dict get $units p] * [dict get $other unit_capacitance]}] \
        [expr {1e15 * [dict get $units n] * [dict get $other unit_capacitance]}] \
        [expr {1e15 * [dict get $other unit_capacitance]}]]
    lappend notes [format "output noise density %.3g, %.3g and %.3g V/rtHz at 10 kHz, 1 MHz and 100 MHz" \
        {*}[dict get $other density]]
    lappend notes [format "%d poly resistor bodies give %.3g V rms of the output noise" \
        [dict get $other resistors] [dict get $other resistor_noise]]
    return [write [file join $run_dir params.txt] $entries]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argv eq "--figures"} {
        if {[catch {
            set path [params::extract [codes::run_dir]]
            set entries [params::read $path]
        } message]} {
            puts stderr "params: $message"
            exit 1
        }
        puts "note: parameters in $path"
        foreach note $params::notes {
            puts "note: $note"
        }
        dict for {name value} $entries {
            if {$name ne "corner"} {
                puts "$name = $value"
            }
        }
    } elseif {[llength $argv] == 1} {
        if {[catch {params::extract [lindex $argv 0]} path]} {
            puts stderr "params: $path"
            exit 1
        }
        puts $path
    } else {
        puts stderr "usage: tclsh tools/model_params.tcl RUN_DIR | --figures"
        exit 1
    }
}
