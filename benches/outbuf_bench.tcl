#!/usr/bin/env tclsh
# ==============================================================================
# outbuf_bench.tcl               output buffer duty cycle and swing
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
set bench_name outbuf
source [file join $root benches bench_common.tcl]
source [file join $root benches tank_terms.tcl]

# ------------------------------------------------------------------------------
# settings
# ------------------------------------------------------------------------------
# The buffer is measured on the running oscillator, over the periods that
# give the tank terms. Each half period is averaged from 40 % to 55 % of its
# length after its crossing. The driver's input edge kicks the output beyond
# the rail through the gate-drain capacitance from 55 % of the half period
# on at the slow corner, 65 % at tt.
set settle_from     0.40
set settle_to       0.55
# The buffer's coupling networks settle for tens of ns after the start, the
# two sides converging on one duty cycle. Against 24 ns, the p and n duty
# cycles differ by 0.11 and 0.27 % at 8 ns and by 0.06 and 0.06 % at 16 ns
# at tt, and by 0.29 and 0.28 % and by 0.12 and 0.10 % at slow.
set buffer_wait     16e-9

signoff_setup
cd $run_dir

# ------------------------------------------------------------------------------
# oscillator near 3.0 GHz with the buffer as one of its loads
# ------------------------------------------------------------------------------
if {[catch {tank_terms::run [file join $run_dir tank] $header $netlist $vdd $temp $buffer_wait} tank]} {
    fail $tank
}
set measure_start [dict get $tank start]
set periods       $tank_terms::periods
set frequency     [dict get $tank frequency]

# ------------------------------------------------------------------------------
# measurements
# ------------------------------------------------------------------------------
set names {time v(clk_p) v(clk_n) v(outp) v(outn) i(vdd_ob) i(vmob)}
if {[catch {outbuf_meas::read_columns [dict get $tank wave] $names} waves]} {
    fail $waves
}
set time [dict get $waves time]
set half [expr {$vdd / 2.0}]
set measure_stop [dict get $tank stop]
if {[catch {
    foreach side {p n} {
        set values [dict get $waves v(clk_$side)]
        lassign [outbuf_meas::crossings $time $values $half] rising falling
        set duty($side) [outbuf_meas::duty $rising $falling $measure_start $periods]
        lassign [outbuf_meas::settled_levels $time $values $rising $falling \
            $measure_start $periods $settle_from $settle_to] high($side) low($side)
        set swing($side) [expr {100.0 * ($high($side) - $low($side)) / $vdd}]
    }
    set difference [lmap a [dict get $waves v(outp)] b [dict get $waves v(outn)] {expr {$a - $b}}]
    set current [expr {-[outbuf_meas::mean $time [dict get $waves i(vdd_ob)] $measure_start $measure_stop]}]
    set bias [outbuf_meas::mean $time [dict get $waves i(vmob)] $measure_start $measure_stop]
} message]} {
    fail $message
}

# Differential input amplitude from the extremes of the measured periods,
# for the record only
set window [lmap t $time v $difference {expr {$t >= $measure_start && $t <= $measure_stop ? $v : [continue]}}]
set input_pp [expr {[tcl::mathfunc::max {*}$window] - [tcl::mathfunc::min {*}$window]}]

# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------
puts [format "duty_pct = %.3f" [outbuf_meas::worst_duty [list $duty(p) $duty(n)]]]
puts [format "swing_pct = %.3f" [outbuf_meas::worst_swing [list $swing(p) $swing(n)]]]
foreach side {p n} {
    puts [format "duty_%s_pct = %.3f" $side $duty($side)]
    puts [format "swing_%s_pct = %.3f" $side $swing($side)]
    puts [format "high_%s_v = %.4f" $side $high($side)]
    puts [format "low_%s_v = %.4f" $side $low($side)]
}
puts [format "input_diff_pp_v = %.4f" $input_pp]
puts [format "idd_ma = %.4f" [expr {$current * 1e3}]]
puts [format "ibias_ua = %.3f" [expr {$bias * 1e6}]]
puts [format "oscillator_ghz = %.4f" [expr {$frequency / 1e9}]]
puts "band = [dict get $tank band]"
puts [format "vtune_v = %.4f" [dict get $tank vtune]]
puts [format "tank_common_v = %.4f" [dict get $tank common_mode]]
puts [format "vref_v = %.4f" [dict get $tank vref]]
puts [format "drift_ppm = %.0f" [dict get $tank drift_ppm]]
puts stderr "tank terms {[dict get $tank terms]}"
print_times
