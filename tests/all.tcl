# Runs every tests/*.test; exits non-zero if any test fails or a file errors.
# Temporary files (tcltest's folders and its error file) go under build/tests,
# never the project's root (review L6: an empty errors.txt was left there).
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set tmp [file join $here .. build tests]
file mkdir $tmp
configure -testdir $here -tmpdir $tmp -singleproc 1
set ::tcltest::errorFile [file join $tmp errors.txt]
runAllTests
# runAllTests prints the summary; its failure count is read back from it
set fh [open $::tcltest::errorFile a]; close $fh
if {[info exists ::tcltest::numTests(Failed)] && $::tcltest::numTests(Failed) > 0} { exit 1 }
if {[llength $::tcltest::failFiles] > 0} { exit 1 }
