package require tcltest
namespace import ::tcltest::*

set scratch [file join [file dirname [file dirname [file normalize [info script]]]] build tests]
file mkdir $scratch
configure -testdir [file dirname [file normalize [info script]]] -tmpdir $scratch -singleproc 1
set passed 0
set failed 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}
runAllTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
