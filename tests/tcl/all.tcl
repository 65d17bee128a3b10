package require tcltest 2
namespace import ::tcltest::*

# every case runs in this interpreter, so each failure is named in the output
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv
runAllTests
