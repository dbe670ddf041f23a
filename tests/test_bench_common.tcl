# ==============================================================================
# test_bench_common.tcl          tests of the benches' shared set-up
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::test

set here   [file dirname [file normalize [info script]]]
set common [file join $here .. benches bench_common.tcl]
set bench_name common_test
source $common

# A failing procedure exits, so it runs in a child interpreter of its own.
proc child {script {environment {}}} {
    set path [::tcltest::makeFile "set bench_name demo\nsource {$::common}\n$script" child.tcl]
    foreach {name value} $environment {
        set ::env($name) $value
    }
    set status [catch {exec tclsh $path} output]
    foreach {name value} $environment {
        unset ::env($name)
    }
    return [list $status $output]
}

set corner_env {SIGNOFF_DIR /tmp SIGNOFF_HEADER h.sp SIGNOFF_NETLIST n.sp
    SIGNOFF_CORNER slow SIGNOFF_PROCESS ss SIGNOFF_VDD 1.71 SIGNOFF_TEMP 125}

# ------------------------------------------------------------------------------
# messages and environment
# ------------------------------------------------------------------------------
test fail-prefix {fail prints the bench's name and exits 1} -body {
    child {fail "no lock"}
} -result {1 {demo: no lock}}

test fail-at-fail {fail runs the scripts in at_fail first} -body {
    child {lappend at_fail {puts stderr last-words}; fail "stop"}
} -result {1 {demo: stop
last-words}}

test setup-reads {signoff_setup reads every variable of the corner} -body {
    child {signoff_setup; puts "$run_dir $corner $process $vdd $temp"} $corner_env
} -result {0 {/tmp slow ss 1.71 125}}

test setup-missing {a missing variable fails} -body {
    child {signoff_setup} [lreplace $corner_env 12 13 SIGNOFF_TEMP {}]
} -result {1 {demo: environment variable SIGNOFF_TEMP is not set}}

test setup-garbled {a supply that is not a number fails} -body {
    child {signoff_setup} [lreplace $corner_env 10 11 SIGNOFF_VDD 1.71V]
} -result {1 {demo: environment variable SIGNOFF_VDD is not a number: "1.71V"}}

# ------------------------------------------------------------------------------
# files
# ------------------------------------------------------------------------------
test text-round-trip {write_text then read_text gives the text and a newline} -body {
    set path [::tcltest::makeFile {} round.txt]
    write_text $path "a = 1"
    read_text $path
} -result "a = 1\n"

test read-missing {reading a missing file fails} -body {
    child {read_text /nonexistent/nokit.txt}
} -result {1 {demo: cannot read /nonexistent/nokit.txt}}

# ------------------------------------------------------------------------------
# CPU and wall time
# ------------------------------------------------------------------------------
# A child that spins for 0.6 s of its own CPU time is counted once waited for.
test cpu-child {a waited child's CPU time is counted} -body {
    set before [cpu_seconds]
    exec python3 -c {import time
t = time.process_time()
while time.process_time() - t < 0.6:
    pass}
    set spent [expr {[cpu_seconds] - $before}]
    expr {$spent > 0.45 && $spent < 0.9}
} -result 1

test times-lines {print_times prints CPU and wall minutes} -body {
    lindex [child {after 1200; print_times 30}] 1
} -match regexp -result {^cpu_min = 0\.5[0-9]\nwall_min = 0\.0[2-3]$}

::tcltest::cleanupTests
