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

if {[catch {
    set header [codes::environment SIGNOFF_HEADER]
    set netlist [codes::environment SIGNOFF_NETLIST]
    set run_dir [codes::run_dir]
    set deck [params::deck_text [file join $root benches conv.sp] $header $netlist]
} message]} {
    quit $message
}

set run_path [file join $run_dir conv_run.sp]
set channel [open $run_path w]
puts $channel $deck
close $channel

set log_path [file join $run_dir conv_run.log]
if {[catch {exec ngspice -b $run_path > $log_path 2>@1} message]} {
    quit "ngspice failed ($message), see $log_path"
}

if {[catch {codes::slurp $log_path "simulator output"} log]} {
    quit $log
}
if {[regexp -line {^.*(Error|error:|Timestep too small|singular matrix|aborted|failed!).*$} $log bad]} {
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
