# usage: tclsh tools/conv_bench.tcl   (run by signoff with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR set)
# Runs benches/conv.sp on the netlist signoff supplies and prints the code errors, then the model's
# codes of the same levels.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools codes.tcl]
source [file join $root tools model_run.tcl]

proc quit {message} {
    puts stderr "conv: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        quit "$name is not set"
    }
}
if {[catch {codes::run_dir} run_dir]} {
    quit $run_dir
}
set deck_path [file join $root benches conv.sp]

# the deck's own includes are resolved against its folder
set channel [open $deck_path]
set deck {}
foreach line [split [read $channel] \n] {
    if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> path]} {
        set line ".include [file normalize [file join [file dirname $deck_path] $path]]"
    }
    lappend deck $line
}
close $channel
set deck [linsert $deck 1 ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"]

set run_path [file join $run_dir conv_run.sp]
set channel [open $run_path w]
puts $channel [join $deck \n]
close $channel

set log_path [file join $run_dir conv_run.log]
if {[catch {exec ngspice -b $run_path > $log_path 2>@1} message]} {
    quit "ngspice failed ($message), see $log_path"
}

set channel [open $log_path]
set log [read $channel]
close $channel
if {[regexp -line {^.*(Error|error:|Timestep too small|singular matrix).*$} $log bad]} {
    quit "ngspice reported '[string trim $bad]', see $log_path"
}

set record_path [file join $run_dir digits.rec]
if {[catch {codes::extract $log_path $record_path} message]} {
    quit $message
}

if {[catch {codes::evaluate $record_path} result]} {
    quit $result
}
puts [codes::report $result]

# Model on the same levels, from the corner's block runs. Its noise is set to zero, because the
# transistors are silent in a transient and a noisy model would differ from them by chance.
set model_dir [file join $run_dir model]
if {[catch {
    file mkdir $model_dir
    set param_path [params::extract $model_dir]
    set levels [lmap code [dict get $result ideal] {expr {($code - $codes::midscale) * 1.2 / 1024}}]
    modelrun::run $param_path [dict create mode levels levels $levels] $model_dir \
        {noise_v 0.0 noise_sample_v 0.0}
} model_codes]} {
    quit "model: $model_codes"
}
set worst 0
foreach ideal [dict get $result ideal] code [dict get $result measured] model_code $model_codes {
    puts [format "model level code %4d: transistors %4d, model %4d" $ideal $code $model_code]
    set worst [expr {max($worst, abs($model_code - $code))}]
}
puts "model_diff_lsb = $worst"
