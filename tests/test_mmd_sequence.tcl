# ----------------------------------------------------------------------------
# test_mmd_sequence.tcl    Ring window taken from a dumped divide sequence
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches pumpmeas.tcl]
source [file join $here .. benches mmdmeas.tcl]
set cases     [file join $here cases mmd]
set generator [file join $here .. benches mmd_sequence.tcl]
set output    [file join [::tcltest::temporaryDirectory] mmd_ring.txt]

proc generate {dump length} {
    file delete -force $::output
    exec tclsh $::generator [file join $::cases $dump] $length $::output
    mmdmeas::read_sequence $::output
}

# ----------------------------------------------------------------------------
# Ring
# ----------------------------------------------------------------------------

test ring-known {the first four ratios hold every ratio and change, the wrap 29 to 30 included} -body {
    generate dump_small.txt 16
} -result {30 31 30 29}

test ring-too-long {a ring longer than LENGTH is an error} -body {
    generate dump_no_ring.txt 5
} -returnCodes error -match glob -result {*the shortest ring holds 6 ratios, more than 5*}

test ring-garbled {a garbled ratio is an error} -body {
    generate dump_garbled.txt 16
} -returnCodes error -match glob -result {*"3x" is not a ratio*}

test ring-missing {a missing dump is an error} -body {
    generate no_such_dump.txt 16
} -returnCodes error -match glob -result {*cannot read*}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
::tcltest::cleanupTests
exit $failed
