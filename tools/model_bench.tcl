# usage: tclsh tools/model_bench.tcl ?PARAMS?   (run by signoff with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR set)
# Without PARAMS the parameters come from the corner's block runs.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools model_run.tcl]
source [file join $root tools spectrum.tcl]

proc quit {message} {
    puts stderr "model: $message"
    exit 1
}

set conversions 4096
set carrier_bin 2039
set carrier_dbfs -0.5
set lsb [expr {1.2 / 1024}]
set amplitude_v [expr {512 * $lsb * pow(10.0, $carrier_dbfs / 20.0)}]
set ripple_vpp 0.03
set ripple_hz 1.1e6
set sample_rate [expr {2.4e6 / 6}]

if {[catch {codes::run_dir} run_dir]} {
    quit $run_dir
}

# parameters
if {[llength $argv] > 1} {
    quit "usage: tclsh tools/model_bench.tcl ?PARAMS?"
}
if {[llength $argv] == 1} {
    set param_path [file normalize [lindex $argv 0]]
} else {
    set params_dir [file join $run_dir params]
    file mkdir $params_dir
    if {[catch {params::extract $params_dir} param_path]} {
        quit "parameter extraction failed: $param_path"
    }
}
if {[catch {params::read $param_path} parameters]} {
    quit $parameters
}

# 1.1 MHz makes exactly 11264 cycles in 4096 conversions at 400 kS/s, so the ripple is coherent
# and falls on bin 1024 after folding, with no leakage into its neighbours.
set cycles [expr {$ripple_hz * $conversions / $sample_rate}]
if {abs($cycles - round($cycles)) > 1e-9} {
    quit "the ripple makes $cycles cycles in the record, not a whole number"
}
set ripple_bin [expr {round($cycles) % $conversions}]
if {$ripple_bin > $conversions / 2} {
    set ripple_bin [expr {$conversions - $ripple_bin}]
}

set sine [dict create mode sine amplitude_v $amplitude_v bin $carrier_bin conversions $conversions]

# near-Nyquist sine just under full scale
if {[catch {
    set codes [modelrun::run $param_path $sine [file join $run_dir sine]]
    spectrum::measure $codes $carrier_bin
} result]} {
    quit $result
}

# The ripple record takes the same sine, whose codes dither the quantization, so the ripple's
# bin shows its own level. A held input would give one code throughout.
if {[catch {
    set codes [modelrun::run $param_path \
        [dict merge $sine [dict create ripple_vpp $ripple_vpp ripple_hz $ripple_hz]] \
        [file join $run_dir ripple]]
    spectrum::level_dbfs $codes $ripple_bin
} ripple_dbfs]} {
    quit $ripple_dbfs
}

dict for {name value} $parameters {
    puts "param $name $value"
}
puts [format "carrier: bin %d, %.2f dBFS, largest spur in bin %d, ripple in bin %d" \
    $carrier_bin [dict get $result carrier_dbfs] [dict get $result spur_bin] $ripple_bin]
puts [format "sndr_db = %.2f" [dict get $result sndr_db]]
puts [format "sfdr_db = %.2f" [dict get $result sfdr_db]]
puts [format "ripple_spur_dbfs = %.2f" $ripple_dbfs]
