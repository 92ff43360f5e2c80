# usage: tclsh tools/ripple_post.tcl   (run by signoff after benches/ripple.sp, in SIGNOFF_DIR)
# Prints the spread of the codes of 16 conversions of one held input.

source [file join [file dirname [file normalize [info script]]] codes.tcl]

if {[catch {
    set record_path [file join [codes::run_dir] digits.rec]
    codes::extract [file join [codes::run_dir] run.log] $record_path
    codes::held $record_path 16
} result]} {
    puts stderr "ripple: $result"
    exit 1
}
puts "codes: [join [dict get $result measured]]"
puts "spread_lsb = [dict get $result spread_lsb]"
