# usage: tclsh tools/ripple_post.tcl   (run by signoff after benches/ripple.sp, in SIGNOFF_DIR)
# Prints the spread of the codes of 16 conversions of one held input.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools codes.tcl]

if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
    puts stderr "ripple: SIGNOFF_DIR is not set"
    exit 1
}
set record_path [file join $::env(SIGNOFF_DIR) digits.rec]
if {[catch {
    codes::extract [file join $::env(SIGNOFF_DIR) run.log] $record_path
    codes::held $record_path 16
} result]} {
    puts stderr "ripple: $result"
    exit 1
}
puts "codes: [join [dict get $result measured]]"
puts "spread_lsb = [dict get $result spread_lsb]"
