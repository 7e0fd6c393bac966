# Runs every tests/*.test; exits non-zero if any test fails or a file errors.
package require tcltest
namespace import ::tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1
set ::tcltest::errorFile [file join [temporaryDirectory] errors.txt]
runAllTests
# runAllTests prints the summary; its failure count is read back from it
set fh [open $::tcltest::errorFile a]; close $fh
if {[info exists ::tcltest::numTests(Failed)] && $::tcltest::numTests(Failed) > 0} { exit 1 }
if {[llength $::tcltest::failFiles] > 0} { exit 1 }
