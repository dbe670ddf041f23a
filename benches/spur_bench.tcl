#!/usr/bin/env tclsh
# ==============================================================================
# spur_bench.tcl                 reference spur after trim
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches spurmeas.tcl]
source [file join $root benches lockmeas.tcl]
source [file join $root benches pumpmeas.tcl]

# ------------------------------------------------------------------------------
# bench settings
# ------------------------------------------------------------------------------
set f_ref         100e6
set ref_period    10e-9
set ratio         30
set f_nominal     3.0e9
set spread_ppm    4500
set target_ppm    2250
set gain_window   1024
set first_edge    3e-9
set time_step     10e-12

# Charge of a cycle is taken from 1.5 ns before its reference edge to
# 8.5 ns after, which holds the pulses and the rest of the period.
set before        1.5e-9
set after         8.5e-9
set margin        0.1e-9

# Phases are set at the sources. The kit buffer on fb puts the fb clock
# about 156 ps behind the reference clock at tt, and the balance lies at
# -223 to -105 ps over the corners. The charge is nearly straight over that
# span, so two phases serve, one a cycle from the enable on. The spur run
# takes one cycle to settle and the Fourier component over the next.
set search_phases {-290e-12 -50e-12}
set spur_cycles   1

proc fail {message} {
    puts stderr "spur: $message"
    exit 1
}

proc note {message} {
    puts stderr $message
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

proc write_text {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

set run_dir [require_env SIGNOFF_DIR]
set header  [require_env SIGNOFF_HEADER]
set netlist [require_env SIGNOFF_NETLIST]
set vdd     [require_env SIGNOFF_VDD]
set corner  [require_env SIGNOFF_CORNER]
set half    [expr {$vdd / 2.0}]
cd $run_dir
write_text .spiceinit "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"

# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------
set cpu_seconds 0.0

proc fill_template {template fields} {
    set text [string map $fields [read_text [file join $::root benches $template]]]
    if {[regexp {@(?!OPTIONS@)[A-Z_]+@} $text field]} {
        fail "template $template: field $field left unset"
    }
    return $text
}

# ngspice prints no CPU time of its own, so bash's times reports it.
proc ngspice_once {deck text log outputs} {
    write_text $deck $text
    file delete -force $deck.status $deck.times {*}$outputs
    exec bash -c "ngspice -b $deck > $log 2>&1; echo \$? > $deck.status; times > $deck.times"
    set child [lindex [split [string trim [read_text $deck.times]] \n] end]
    if {![regexp {^(\d+)m([0-9.]+)s (\d+)m([0-9.]+)s$} $child -> user_min user_s system_min system_s]} {
        fail "no CPU time for $deck: '$child'"
    }
    set seconds [expr {60 * $user_min + $user_s + 60 * $system_min + $system_s}]
    set ::cpu_seconds [expr {$::cpu_seconds + $seconds}]
    note [format "%s: %.1f s CPU" $deck $seconds]

    set output [read_text $log]
    if {[string trim [read_text $deck.status]] ne "0"} {
        return [list 0 "ngspice on $deck failed, see $log"]
    }
    set error [pumpmeas::log_error $output]
    if {$error ne ""} {
        return [list 0 "ngspice on $deck reported '$error', see $log"]
    }
    foreach path $outputs {
        if {![file exists $path]} {
            return [list 0 "ngspice on $deck wrote no $path"]
        }
    }
    return [list 1 $output]
}

# Some mismatch samples overflow an xhigh_po resistor on the way to the
# operating point by gmin stepping, and others fail source stepping, so a
# run that fails the first way is made again the second way.
proc run_ngspice {deck text log outputs} {
    set first [string map {@OPTIONS@ {}} $text]
    lassign [ngspice_once $deck $first $log $outputs] ok result
    if {$ok} {
        return $result
    }
    note "$result; again with source stepping"
    file rename -force $log $log.first
    set second [string map [list @OPTIONS@ [join {
        {.options noopiter gminsteps=0}
        {.nodeset v(xbias.hi_raw)=1.34 v(xbias.vref_fb)=1.27 v(xbias.vref)=1.27 v(xbias.mid_raw)=0.92}
        {+ v(xbias.casc)=0.72 v(xbias.lo_raw)=0.515}} \n]] $text]
    lassign [ngspice_once $deck $second $log $outputs] ok result
    if {!$ok} {
        fail $result
    }
    return $result
}

proc bits {value width} {
    set result {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend result [expr {($value >> $bit) & 1}]
    }
    return $result
}

# Static logic levels through kit buffers, as the logic drives them
proc logic_lines {names value} {
    set lines {}
    foreach name $names bit [bits $value [llength $names]] {
        lappend lines "v$name d$name 0 [expr {$bit * $::vdd}]" \
            "x$name d$name 0 0 vddd vddd $name sky130_fd_sc_hd__buf_2"
    }
    return [join $lines \n]
}

# fb source with one rising edge a reference cycle, each at its own phase
proc fb_pwl {phases} {
    set points {0 0}
    set index 0
    foreach phase $phases {
        set start [expr {$::first_edge + $index * $::ref_period + $phase}]
        lappend points [format %.6g $start] 0 [format %.6g [expr {$start + 0.2e-9}]] $::vdd \
            [format %.6g [expr {$start + 5.0e-9}]] $::vdd [format %.6g [expr {$start + 5.2e-9}]] 0
        incr index
    }
    return [join $points " "]
}

proc edge_times {count} {
    set edges {}
    for {set index 0} {$index < $count} {incr index} {
        lappend edges [expr {$::first_edge + $index * $::ref_period}]
    }
    return $edges
}

# Mean delay of each fb clock edge behind the nearest reference clock edge
proc clock_phase {waves from} {
    set time [dict get $waves time]
    set ref_edges [lockmeas::rising_edges $time [dict get $waves v(ref_clk)] $::half]
    set fb_edges  [lockmeas::rising_edges $time [dict get $waves v(xpfd.fb_clk)] $::half]
    set delays {}
    foreach edge [lmap edge $ref_edges {expr {$edge > $from ? $edge : [continue]}}] {
        set nearest ""
        foreach fb $fb_edges {
            if {$nearest eq "" || abs($fb - $edge) < abs($nearest - $edge)} {
                set nearest $fb
            }
        }
        if {$nearest eq "" || abs($nearest - $edge) > 1e-9} {
            fail [format "no fb clock edge within 1 ns of the reference clock edge at %.3f ns" [expr {$edge * 1e9}]]
        }
        lappend delays [expr {$nearest - $edge}]
    }
    if {[llength $delays] < 1} {
        fail "no reference clock edge after [expr {$from * 1e9}] ns"
    }
    return [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
}

# ------------------------------------------------------------------------------
# band, gain count and trim as the logic sets them
# ------------------------------------------------------------------------------
# The oscillator's curves come from the logic bench's band tables of this
# corner, where the lock bench measures them on transistors at 6 CPU minutes.
# The trim holds pump current times chord gain, so the spur, which scales
# with their product, moves little with the tables' age.
set table_path [file join $root tests cases logic vco_$corner.txt]
if {[catch {spurmeas::read_bands $table_path} table]} {
    fail $table
}
if {abs([dict get $table vdd] - $vdd) > 1e-3} {
    fail "band table $table_path is for vdd [dict get $table vdd], the corner has $vdd"
}
set search_target [expr {$f_nominal * (1.0 - $target_ppm * 1e-6)}]
set band [spurmeas::band $table $search_target]
set row  [dict get $table band $band]

# The edge count can read either side of the exact difference, and the
# lower count gives the higher code and pump current.
set gain_exact [spurmeas::gain_count $row $ratio $f_ref $gain_window]
set gain [expr {int(floor($gain_exact))}]
if {[catch {spurmeas::trim_code $gain} icp]} {
    fail $icp
}

# Lock points at the top and bottom of the spread; the larger local gain
set f_bottom [expr {$f_nominal * (1.0 - $spread_ppm * 1e-6)}]
if {[catch {
    set vtune_lock [format %.4f [spurmeas::lock_point $row $f_nominal]]
    spurmeas::worst_gain $row [list $f_nominal $f_bottom] 0.4 [expr {$vdd - 0.4}]
} kvco]} {
    fail "band $band: $kvco"
}
note [format "band %d, gain count %.2f read as %d, code %d, lock point %.3f V, gain %.1f MHz/V" \
    $band $gain_exact $gain $icp $vtune_lock [expr {$kvco / 1e6}]]

set code_lines [logic_lines {icp5 icp4 icp3 icp2 icp1 icp0} $icp]

# ------------------------------------------------------------------------------
# filter transimpedance at the reference
# ------------------------------------------------------------------------------
set output [run_ngspice filter.sp [fill_template spur_filter.sp [list @HEADER@ $header \
    @NETLIST@ $netlist @ROOT@ $root @VCTRL@ $vtune_lock @FREF@ $f_ref \
    @BAND@ [logic_lines {band3 band2 band1 band0} $band]]] filter.log {}]
if {![regexp -line {^SPURZ (\S+) (\S+) (\S+)\s*$} $output -> z_tune z_phase z_ctrl]} {
    fail "the filter run printed no transimpedance, see filter.log"
}
foreach value [list $z_tune $z_phase $z_ctrl] {
    if {[catch {spurmeas::number $value "filter run"} message]} {
        fail $message
    }
}
note [format "filter at %.0f MHz: %.2f ohm at %.1f deg to vtune, %.2f ohm at vctrl" \
    [expr {$f_ref / 1e6}] $z_tune $z_phase $z_ctrl]

# ------------------------------------------------------------------------------
# balance search into the filter
# ------------------------------------------------------------------------------
# The search runs the very netlist of the spur run, because a mismatch sample
# draws its devices in netlist order, so another netlist is another sample.
# The charge of a cycle moves vctrl by about 0.2 mV on the filter.
proc pump_run {name phases} {
    global header netlist vtune_lock code_lines first_edge ref_period time_step after margin
    set stop [format %.6g [expr {$first_edge + ([llength $phases] - 1) * $ref_period + $after + $margin}]]
    run_ngspice $name.sp [fill_template spur_pump.sp [list @HEADER@ $header @NETLIST@ $netlist \
        @VCTRL@ $vtune_lock @TREF@ $first_edge @FBPWL@ [fb_pwl $phases] @CODE@ $code_lines \
        @TSTEP@ $time_step @TSTOP@ $stop @WAVES@ $name.txt]] $name.log [list $name.txt]
    if {[catch {lockmeas::read_columns $name.txt {i(vmeter) v(vctrl) v(ref_clk) v(xpfd.fb_clk)}} waves]} {
        fail "$name: $waves"
    }
    return $waves
}

proc charge_search {phases name} {
    global before after
    set waves [pump_run $name $phases]
    if {[catch {
        spurmeas::cycle_charges [dict get $waves time] [dict get $waves i(vmeter)] \
            [edge_times [llength $phases]] $before $after
    } charges]} {
        fail "$name: $charges"
    }
    foreach phase $phases charge $charges {
        note [format "%s: fb %+.0f ps, %+.2f fC" $name [expr {$phase * 1e12}] [expr {$charge * 1e15}]]
    }
    return $charges
}

set charges [charge_search $search_phases search]
set charge_slope [expr {([lindex $charges end] - [lindex $charges 0]) /
    ([lindex $search_phases end] - [lindex $search_phases 0])}]
if {[catch {spurmeas::balance $search_phases $charges} balance]} {
    # One more search past the end that the charges point to, at the slope
    # found between the outer phases
    if {$charge_slope <= 0} {
        fail "search: $balance"
    }
    set guess [expr {[lindex $search_phases 0] - [lindex $charges 0] / $charge_slope}]
    set more [list [expr {$guess - 30e-12}] [expr {$guess + 30e-12}]]
    note [format "no balance inside the search phases, a second search at %+.0f ps" [expr {$guess * 1e12}]]
    set charges [concat $charges [charge_search $more search_more]]
    set search_phases [concat $search_phases $more]
    if {[catch {spurmeas::balance $search_phases $charges} balance]} {
        fail "search: $balance"
    }
}
note [format "balance at fb %+.1f ps against ref at the sources" [expr {$balance * 1e12}]]

# ------------------------------------------------------------------------------
# detector and pump at the balance into the filter
# ------------------------------------------------------------------------------
set spur_edges [edge_times [expr {$spur_cycles + 1}]]
set waves [pump_run spur [lrepeat [llength $spur_edges] $balance]]

if {[catch {
    set time    [dict get $waves time]
    set current [dict get $waves i(vmeter)]
    set t_from  [expr {[lindex $spur_edges 1] - $before}]
    set t_to    [expr {$t_from + $spur_cycles * $ref_period}]
    set component [spurmeas::fourier $time $current $f_ref $t_from $t_to]
    set residuals [spurmeas::cycle_charges $time $current [lrange $spur_edges 1 end] $before $after]
    set vctrl_from [lockmeas::interpolate $time [dict get $waves v(vctrl)] $t_from]
    set vctrl_to   [lockmeas::interpolate $time [dict get $waves v(vctrl)] $t_to]
} message]} {
    fail "spur run: $message"
}
set i_ref [spurmeas::amplitude $component]
set residual [expr {[tcl::mathop::+ {*}$residuals] / [llength $residuals]}]
set clock_balance [clock_phase $waves [expr {$t_from}]]
if {[catch {spurmeas::spur_dbc $kvco $z_tune $i_ref $f_ref} spur]} {
    fail $spur
}
note [format "pump current at %.0f MHz: %.3f uA, cycle charges %s fC, vctrl %.4f to %.4f V" \
    [expr {$f_ref / 1e6}] [expr {$i_ref * 1e6}] \
    [join [lmap charge $residuals {format %+.2f [expr {$charge * 1e15}]}] " "] $vctrl_from $vctrl_to]

# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------
# CPU of this script from its own process record, in clock ticks of 10 ms
set own 0.0
if {![catch {read_text /proc/[pid]/stat} stat] && [regexp {\)\s+(.*)$} $stat -> fields]} {
    set own [expr {([lindex $fields 11] + [lindex $fields 12]) / 100.0}]
} else {
    fail "cannot read the CPU time of this process"
}

puts [format "ref_spur_dbc = %.3f" $spur]
puts [format "pump_ref_component_ua = %.4f" [expr {$i_ref * 1e6}]]
puts [format "filter_z_vtune_ohm = %.3f" $z_tune]
puts [format "filter_z_vtune_deg = %.2f" $z_phase]
puts [format "filter_z_vctrl_ohm = %.3f" $z_ctrl]
puts [format "kvco_mhz_v = %.2f" [expr {$kvco / 1e6}]]
puts "band = $band"
puts "gain_count = $gain"
puts [format "gain_count_exact = %.3f" $gain_exact]
puts "icp_code = $icp"
puts [format "vtune_lock_v = %.4f" $vtune_lock]
puts [format "charge_slope_fc_ps = %.4f" [expr {$charge_slope * 1e3}]]
puts [format "balance_source_ps = %.2f" [expr {$balance * 1e12}]]
puts [format "balance_clock_ps = %.2f" [expr {$clock_balance * 1e12}]]
puts [format "balance_residual_fc = %.3f" [expr {$residual * 1e15}]]
puts [format "cpu_min = %.3f" [expr {($cpu_seconds + $own) / 60.0}]]
