#!/usr/bin/env tclsh
# ==============================================================================
# window.tcl                     window comparator thresholds on vctrl
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
set bench_name window
source [file join $root benches bench_common.tcl]
source [file join $root benches pumpmeas.tcl]

signoff_setup
cd $run_dir

# ------------------------------------------------------------------------------
# deck and run
# ------------------------------------------------------------------------------
set fields [list @HEADER@ $header @NETLIST@ $netlist]
set text [string map $fields [read_text [file join $root benches window.sp]]]
if {[regexp {@[A-Z_]+@} $text field]} {
    fail "template field $field left unset"
}
write_text window.sp $text
write_text .spiceinit "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"

file delete -force window_tran.txt
if {[catch {exec ngspice -b window.sp >& window.log} message]} {
    fail "ngspice failed, see window.log: $message"
}
set log [read_text window.log]
set line [pumpmeas::log_error $log]
if {$line ne ""} {
    fail "ngspice reported '$line', see window.log"
}

# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------
if {[catch {
    set waves [pumpmeas::read_table window_tran.txt \
        {time v(vctrl) v(vctrl_low) v(vctrl_high) i(vammeter) i(vlf)}]
    set time  [dict get $waves time]
    set vctrl [dict get $waves v(vctrl)]
    set level [expr {$vdd / 2.0}]

    # each flag from its own out-and-back sweep
    set low [pumpmeas::flag_thresholds {*}[pumpmeas::slice $time 15e-6 115e-6 \
        $vctrl [dict get $waves v(vctrl_low)]] $level]
    set high [pumpmeas::flag_thresholds {*}[pumpmeas::slice $time 115e-6 225e-6 \
        $vctrl [dict get $waves v(vctrl_high)]] $level]

    # static load on vctrl near both window edges, and the comparators' supply
    set load_high [pumpmeas::average $time [dict get $waves i(vammeter)] 245e-6 250e-6]
    set load_low  [pumpmeas::average $time [dict get $waves i(vammeter)] 270e-6 275e-6]
    set supply    [pumpmeas::average $time [dict get $waves i(vlf)] 10e-6 15e-6]
} message]} {
    fail $message
}
set load_na [expr {max(abs($load_high), abs($load_low)) * 1e9}]

set low_error  [pumpmeas::worst_error [dict values $low] 0.4]
set high_error [pumpmeas::worst_error [dict values $high] [expr {$vdd - 0.4}]]

puts [format "low_falling_v = %.4f"   [dict get $low asserted]]
puts [format "low_rising_v = %.4f"    [dict get $low deasserted]]
puts [format "high_rising_v = %.4f"   [dict get $high asserted]]
puts [format "high_falling_v = %.4f"  [dict get $high deasserted]]
puts [format "low_error_mv = %.2f"    [expr {$low_error * 1000}]]
puts [format "high_error_mv = %.2f"   [expr {$high_error * 1000}]]
puts [format "vctrl_load_na = %.3f"   $load_na]
puts [format "supply_ua = %.2f"       [expr {abs($supply) * 1e6}]]
print_times
