# ----------------------------------------------------------------------------
# test_logic_bench.tcl    Tests of the logic bench's summary reader
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches logic_bench.tcl]
set cases [file join $here cases logic]

proc case_text {name} {
    set handle [open [file join $::cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

set required {checks failures unknown_outputs reset_checks}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

test summary-good {every figure read, other lines ignored} -body {
    set summary [logicbench::parse_summary [case_text summary_good.txt] $::required]
    list [dict get $summary checks] [dict get $summary failures] \
         [dict get $summary unknown_outputs] [dict get $summary reset_checks]
} -result {137 2 0 143}

test summary-order {lines in any order give the same figures} -body {
    set lines [split [string trim [case_text summary_good.txt]] "\n"]
    set reversed [join [lreverse $lines] "\n"]
    set forward  [logicbench::parse_summary [join $lines "\n"] $::required]
    set backward [logicbench::parse_summary $reversed $::required]
    expr {$forward eq [dict merge $forward $backward] && [dict get $backward failures] == 2}
} -result 1

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

test summary-missing {a missing figure is an error} -body {
    logicbench::parse_summary [case_text summary_missing.txt] $::required
} -returnCodes error -match glob -result {missing line: checks}

test summary-garbled {a garbled figure is an error, not a zero} -body {
    logicbench::parse_summary [case_text summary_garbled.txt] $::required
} -returnCodes error -match glob -result {unparsed line: checks = 1x7}

test summary-twice {a figure printed twice is an error} -body {
    logicbench::parse_summary [case_text summary_twice.txt] $::required
} -returnCodes error -match glob -result {checks printed twice}

test summary-empty {an empty log is an error} -body {
    logicbench::parse_summary "" $::required
} -returnCodes error -match glob -result {missing line: *}

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

set failed $::tcltest::numTests(Failed)
::tcltest::cleanupTests
exit [expr {$failed > 0}]
