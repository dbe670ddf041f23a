#!/usr/bin/env tclsh
# ==============================================================================
# outbuf_bench.tcl               output buffer duty cycle and swing
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches outbuf_meas.tcl]

# ------------------------------------------------------------------------------
# settings
# ------------------------------------------------------------------------------
# The coupling networks settle with time constants near 10 ns. At 8 ns the
# duty cycle at the slow corner lies within 0.2 % of its value at 35 ns.
set measure_start   8e-9
set periods         10
# Each half period is averaged from 40 % to 55 % of its length after its
# crossing. The driver's input edge kicks the output beyond the rail through
# the gate-drain capacitance from 55 % of the half period on at the slow
# corner, 65 % at tt.
set settle_from     0.40
set settle_to       0.55
set bandgap_vref    1.23
set frequency       3.0e9

# ------------------------------------------------------------------------------
# tank waveform
# ------------------------------------------------------------------------------
# Generated: the "tank terms" line that benches/outbuf_tank.tcl prints for each
# corner at the lock bench's band and vtune (2.97 GHz). Each side holds
# its mean in V and the amplitude in V and sine phase in degrees of harmonics
# 1 to 4, with time counted from the rising zero crossing of outp. The 2nd
# and 4th harmonics are common mode.
set tank_terms {
    tt   {p {0.9801 {0.7489 0.0} {0.0129 -164.9} {0.0244 -62.0} {0.0093 95.1}}
          n {0.9800 {0.7488 180.0} {0.0129 -165.1} {0.0244 118.1} {0.0093 95.1}}}
    slow {p {0.9454 {0.6819 0.0} {0.0137 116.5} {0.0190 -67.1} {0.0064 63.4}}
          n {0.9454 {0.6818 180.0} {0.0137 116.5} {0.0190 112.9} {0.0064 63.4}}}
    fast {p {1.0224 {0.8242 0.0} {0.0178 -124.1} {0.0320 -58.0} {0.0121 126.2}}
          n {1.0224 {0.8242 180.0} {0.0177 -124.2} {0.0320 122.0} {0.0121 126.1}}}
}

proc fail {message} {
    puts stderr "outbuf: $message"
    exit 1
}

proc require_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "environment variable $name is not set"
    }
    return $::env($name)
}

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# CPU seconds of the finished child processes, from the kernel's own count
proc child_cpu {} {
    set stat [read_text /proc/self/stat]
    if {[catch {exec getconf CLK_TCK} ticks] || ![string is integer -strict $ticks]} {
        fail "cannot read the clock tick of the CPU count"
    }
    # The command name may hold spaces, so the fields are counted from its
    # closing parenthesis. cutime and cstime are fields 16 and 17.
    set fields [split [string trim [string range $stat [string last ")" $stat]+1 end]]]
    set cutime [lindex $fields 13]
    set cstime [lindex $fields 14]
    if {![string is integer -strict $cutime] || ![string is integer -strict $cstime]} {
        fail "cannot parse /proc/self/stat"
    }
    return [expr {($cutime + $cstime) / double($ticks)}]
}

set run_dir [require_env SIGNOFF_DIR]
set header  [require_env SIGNOFF_HEADER]
set netlist [require_env SIGNOFF_NETLIST]
set vdd     [outbuf_meas::number [require_env SIGNOFF_VDD] SIGNOFF_VDD]
set corner  [require_env SIGNOFF_CORNER]
cd $run_dir

# ------------------------------------------------------------------------------
# transient
# ------------------------------------------------------------------------------
set out [open .spiceinit w]
puts $out "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"
close $out

if {![dict exists $tank_terms $corner]} {
    fail "no tank waveform for corner $corner"
}
set sources {}
foreach side {p n} {
    set terms [dict get $tank_terms $corner $side]
    set node tank_$side
    set h 0
    foreach term [lrange $terms 1 end] {
        incr h
        lassign $term amplitude phase
        set next [expr {$h == [llength $terms] - 1 ? 0 : "tank_${side}$h"}]
        set offset [expr {$h == 1 ? [lindex $terms 0] : 0}]
        lappend sources [format "vtank_%s%d  %-8s %-8s sin(%s %s %.6g 0 0 %s)" \
            $side $h $node $next $offset $amplitude [expr {$h * $frequency}] $phase]
        set node $next
    }
}
set text [string map [list @HEADER@ $header @NETLIST@ $netlist @VREF@ $bandgap_vref \
    @TANK_SOURCES@ [join $sources \n]] [read_text [file join $root benches outbuf.sp]]]
if {[regexp {@[A-Z_]+@} $text field]} {
    fail "template field $field left unset"
}
set out [open outbuf_run.sp w]
puts $out $text
close $out

file delete -force outbuf_wave.txt
set cpu_before [child_cpu]
if {[catch {exec ngspice -b outbuf_run.sp >& outbuf_run.log} message]} {
    fail "ngspice failed, see $run_dir/outbuf_run.log: $message"
}
set cpu [expr {[child_cpu] - $cpu_before}]
foreach line [split [read_text outbuf_run.log] \n] {
    if {[regexp -nocase {^\s*error\y|fatal|aborted|timestep too small|simulation interrupted} $line]} {
        fail "ngspice reported '$line', see $run_dir/outbuf_run.log"
    }
}

# ------------------------------------------------------------------------------
# measurements
# ------------------------------------------------------------------------------
set names {time v(clk_p) v(clk_n) v(inp) v(inn) i(vdd_ob) i(vmob)}
if {[catch {outbuf_meas::read_columns outbuf_wave.txt $names} waves]} {
    fail $waves
}
set time [dict get $waves time]
set half [expr {$vdd / 2.0}]
set measure_stop [expr {$measure_start + $periods / $frequency}]

if {[catch {
    foreach side {p n} {
        set values [dict get $waves v(clk_$side)]
        lassign [outbuf_meas::crossings $time $values $half] rising falling
        set duty($side) [outbuf_meas::duty $rising $falling $measure_start $periods]
        lassign [outbuf_meas::settled_levels $time $values $rising $falling \
            $measure_start $periods $settle_from $settle_to] high($side) low($side)
        set swing($side) [expr {100.0 * ($high($side) - $low($side)) / $vdd}]
    }
    set difference [lmap a [dict get $waves v(inp)] b [dict get $waves v(inn)] {expr {$a - $b}}]
    set current [expr {-[outbuf_meas::mean $time [dict get $waves i(vdd_ob)] $measure_start $measure_stop]}]
    set bias [outbuf_meas::mean $time [dict get $waves i(vmob)] $measure_start $measure_stop]
} message]} {
    fail $message
}

# Differential input amplitude from the extremes of the settled window, for
# the record only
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
puts [format "cpu_s = %.2f" $cpu]
