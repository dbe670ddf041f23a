#!/usr/bin/env tclsh
# ==============================================================================
# agreement.tcl                  transistor loop against the model, step
# ==============================================================================

set bench_name agreement
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches bench_common.tcl]
source [file join $root benches modelmeas.tcl]
source [file join $root benches spurmeas.tcl]

# ------------------------------------------------------------------------------
# bench settings
# ------------------------------------------------------------------------------
set ratio           30
set ref_period      10e-9
set step_ppm        1000
set open_cycles     8
set pre_cycles      11
set post_cycles     26
set close_lead      1.5e-9
set gain_window     1024
set gain_points     {0.5 0.9 1.3}
set search_vtune    0.9
set ref_edge        0.2e-9
set kick_v          0.07
set snapshot_lead   2e-9

# Balance search on detector, pump and filter, fb phases at the sources
set search_phases   {-290e-12 -50e-12}
set search_edge     3e-9
set search_step     10e-12
set search_limit    100e-12
set charge_before   1.5e-9
set charge_after    8.5e-9

# Every oscillator run and the transistor run take at most 25 steps a tank
# cycle, half the 50 used elsewhere for frequency. The transistor run then
# costs about 3.6 s of CPU a simulated ns at tt, against 7.2 s at 50 steps.
# The coarser step moves the oscillator period by about 1.1 ps, but the
# start point and the model's tuning curve share it with the loop. A point
# at reference_steps measures the shift in every run.
set steps_a_cycle   25
set reference_steps 50

# The .ic that holds the tank apart in the operating point also sets the
# coil's starting current. A kick of 0.2 V drove the tank to 2.9 V
# differential in the first nanosecond and pumped charge into the varactor
# and bank bias nodes. 0.07 V starts the coil near the current of the
# settled swing. The start point's snapshot is taken snapshot_lead ahead of
# the divider edge that the transistor run starts on.

set f_target   [expr {$ratio / $ref_period}]
set ref_after  [expr {$ref_period / (1.0 + $step_ppm * 1e-6)}]

signoff_setup
set python  [expr {[info exists env(PYTHON)] && $env(PYTHON) ne "" ? $env(PYTHON) : "python3"}]
set half    [expr {$vdd / 2.0}]
proc step_limit {steps} {
    return [format %.4g [expr {1.0 / ($steps * $::f_target)}]]
}
set tmax [step_limit $steps_a_cycle]
cd $run_dir
write_text .spiceinit "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"

# The search aims where the sequencer's band search does, below 3.000 GHz by
# its target offset, and the loop then locks at 3.000 GHz in that band.
if {![regexp {parameter\s+int\s+TARGET_PPM\s*=\s*(\d+)} \
        [read_text [file join $root rtl lilac_sequencer.sv]] -> target_ppm]} {
    fail "no TARGET_PPM in lilac_sequencer.sv"
}
set f_search [expr {$f_target * (1.0 - $target_ppm * 1e-6)}]

# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------
proc fill_template {template fields} {
    set text [read_text [file join $::root benches $template]]
    set text [string map $fields $text]
    if {[regexp {@[A-Z_]+@} $text field]} {
        fail "template $template: field $field left unset"
    }
    return $text
}

# CPU seconds by stage, one run at a time
set cpu [dict create]
proc timed {stage script} {
    set before [cpu_seconds]
    set started [clock milliseconds]
    set failed [catch {uplevel 1 $script} result]
    set seconds [expr {[cpu_seconds] - $before}]
    if {![dict exists $::cpu $stage]} {
        dict set ::cpu $stage 0.0
    }
    dict set ::cpu $stage [expr {[dict get $::cpu $stage] + $seconds}]
    note [format "%s: %.0f s CPU, %.0f s wall" $stage $seconds [expr {([clock milliseconds] - $started) / 1000.0}]]
    if {$failed} {
        fail $result
    }
    return $result
}

proc run_ngspice {stage deck text log} {
    write_text $deck $text
    set failed [timed $stage {catch {exec ngspice -b $deck > $log 2>@1}}]
    set output [read_text $log]
    if {$failed} {
        fail "ngspice on $deck failed, see $log"
    }
    set line [modelmeas::log_error $output]
    if {$line ne ""} {
        fail "ngspice on $deck reported '$line', see $log"
    }
    return $output
}

proc run_python {stage arguments log} {
    set failed [timed $stage {catch {exec $::python [file join $::root model agreement.py] {*}$arguments > $log 2>@1}}]
    set output [read_text $log]
    if {$failed} {
        fail "model: [string trim $output]"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc bits {value width} {
    set result {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend result [expr {($value >> $bit) & 1}]
    }
    return $result
}

proc ic_line {pairs} {
    return [join [lmap {node value} $pairs {format "v(%s)=%.6g" $node $value}] " "]
}

# ------------------------------------------------------------------------------
# state nodes
# ------------------------------------------------------------------------------
# Divider, detector and bias start from a snapshot of the start point, since
# the operating point leaves the divider's state to chance.
set cells [lockmeas::subckt_table [read_text $netlist]]
set state_nodes {fb}
foreach {instance cell} {xmmd lilac_mmd xpfd lilac_pfd xbias lilac_bias} {
    foreach node [lockmeas::subckt_nodes $cells $cell] {
        lappend state_nodes $instance.$node
    }
}
if {"xpfd.fb_clk" ni $state_nodes} {
    fail "lilac_pfd has no node fb_clk"
}

# ------------------------------------------------------------------------------
# oscillator search on transistors
# ------------------------------------------------------------------------------
# The tank starts about its common mode in oscillation, about 0.1 V above
# vdd/2. The first run probes it with a kick about vdd/2 and restarts about
# it, and later runs take the mean common mode of the last run's points.
set tank_cm ""
proc kick {} {
    return [list lp [expr {$::tank_cm + $::kick_v}] ln [expr {$::tank_cm - $::kick_v}]]
}
set probe {2 8 3e-9}

# Wire loads of lilac_top on the nets that the oscillator deck shares with it
proc top_wires {nodes} {
    set lines {}
    foreach line [split [read_text [file join $::root spice lilac_top.spice]] \n] {
        if {[regexp -nocase {^(cw\S*)\s+(\S+)\s+vss\s+(\S+)} $line -> name node value]
                && [string tolower $node] in $nodes} {
            lappend lines "$name $node 0 $value"
        }
    }
    if {![llength $lines]} {
        fail "no wire loads found in lilac_top.spice"
    }
    return $lines
}
set wires [top_wires {lp ln outp outn fb vtune vctrl ibias_cp ibias_vco ibias_mmd ibias_ob
    v_lo v_mid v_hi p3 p2 p1 p0 band3 band2 band1 band0 en force1 force0 win_low win_high}]

# Points {band vtune stop first last extra} run one after another in one
# ngspice. The frequency is taken from rising tank crossings first to last.
# Unseeded, every operating point takes gmin stepping, about 12 s. Runs
# after the first are seeded by .nodeset from its first solution. The
# varactors' internal nodes stay out, since a .nodeset there stops ngspice
# under KLU.
set osc_runs 0
set osc_seed {}
proc oscillator_points {points {steps ""}} {
    global vdd root header netlist wires half
    set tmax [step_limit [expr {$steps eq "" ? $::steps_a_cycle : $steps}]]
    set lines {}
    set probed [expr {$::tank_cm eq ""}]
    if {$probed} {
        lassign [lindex $points 0] band vtune
        lassign $::probe first last stop
        foreach source {vb3 vb2 vb1 vb0} bit [bits $band 4] {
            lappend lines "alter $source dc=[expr {$bit * $vdd}]"
        }
        lappend lines "alter vtune_src dc=$vtune" "let t_a = -1" "let t_b = -1" "let cm = -1" \
            "tran $tmax $stop 0 $tmax" "let vd = v(outp) - v(outn)" "let vcm = (v(lp) + v(ln)) / 2" \
            "meas tran t_a when vd=0 rise=$first" "meas tran t_b when vd=0 rise=$last" \
            "meas tran cm avg vcm from=\$&t_a to=\$&t_b" "echo PROBE \$&t_a \$&t_b \$&cm" \
            "alterparam tank_cm=\$&cm" "destroy all" "reset"
    }
    foreach point $points {
        lassign $point band vtune stop first last extra
        foreach source {vb3 vb2 vb1 vb0} bit [bits $band 4] {
            lappend lines "alter $source dc=[expr {$bit * $vdd}]"
        }
        lappend lines "alter vtune_src dc=$vtune" "let t_a = -1" "let t_b = -1" "let cm = -1" \
            "tran $tmax $stop 0 $tmax" "let vd = v(outp) - v(outn)" "let vcm = (v(lp) + v(ln)) / 2" \
            "meas tran t_a when vd=0 rise=$first" "meas tran t_b when vd=0 rise=$last" \
            "meas tran cm avg vcm from=\$&t_a to=\$&t_b" \
            "echo OSCPOINT $band $vtune $first $last \$&t_a \$&t_b \$&cm" {*}$extra
    }
    set seed [expr {[llength $::osc_seed] ? ".nodeset [ic_line $::osc_seed]" : "* no seed"}]
    set text [fill_template agreement_osc.sp [list @HEADER@ $header @NETLIST@ $netlist \
        @ROOT@ $root @CM@ [format %.4f [expr {$probed ? $half : $::tank_cm}]] @KICK@ $::kick_v \
        @WIRES@ [join $wires \n] @SEED@ $seed @POINTS@ [join $lines \n]]]
    incr ::osc_runs
    set output [run_ngspice search osc_$::osc_runs.sp $text osc_$::osc_runs.log]
    set ::osc_output $output
    if {[catch {lockmeas::initial_solution $output} solution]
            || [catch {lockmeas::bias_reference $solution xbias.vref 1.10 1.35} message]} {
        fail "osc_$::osc_runs.sp: [expr {[info exists message] ? $message : $solution}]"
    }
    if {![llength $::osc_seed]} {
        dict for {node value} $solution {
            if {![regexp {^xvco\.(xcv|vb[1-4]$|gp[1-4]$|gn[1-4]$)|^(lp|ln|vtune|vctrl|vtsrc)$} $node]} {
                lappend ::osc_seed $node $value
            }
        }
    }

    set result {}
    set modes {}
    foreach line [split $output \n] {
        if {[regexp {^OSCPOINT (\d+) (\S+) (\d+) (\d+) (\S+) (\S+) (\S+)} $line -> band vtune first last t_a t_b cm]} {
            if {![string is double -strict $t_a] || ![string is double -strict $t_b] \
                    || ![string is double -strict $cm] || $t_a <= 0 || $t_b <= $t_a || $cm <= 0} {
                fail "oscillator point band $band vtune $vtune was not measured"
            }
            lappend result [list $band $vtune [expr {($last - $first) / ($t_b - $t_a)}]]
            lappend modes $cm
        }
    }
    if {[llength $result] != [llength $points]} {
        fail "oscillator run gave [llength $result] of [llength $points] points"
    }
    set ::tank_cm [expr {[tcl::mathop::+ {*}$modes] / [llength $modes]}]
    note [format "tank common mode %.4f V" $::tank_cm]
    return $result
}

proc frequency_of {results band vtune} {
    foreach result $results {
        if {[lindex $result 0] == $band && [lindex $result 1] == $vtune} {
            return [lindex $result 2]
        }
    }
    fail "no oscillator point at band $band, $vtune V"
}

# Two bands fix the LC law 1/f^2 = a + b*band, which predicts the band. The
# band's curve is run at once, and the band is kept when the law, anchored on
# its measured frequency, puts neither neighbour nearer the target at 0.9 V,
# as the sequencer's check of a band against its neighbour would.
set ends [oscillator_points [list [list 0 $search_vtune 4.5e-9 4 11 {}] [list 15 $search_vtune 4.5e-9 4 11 {}]]]
set f_band0  [frequency_of $ends 0 $search_vtune]
set f_band15 [frequency_of $ends 15 $search_vtune]
set law_a [expr {1.0 / ($f_band0 * $f_band0)}]
set law_b [expr {(1.0 / ($f_band15 * $f_band15) - $law_a) / 15.0}]
set band [expr {min(15, max(0, int(round((1.0 / ($f_search * $f_search) - $law_a) / $law_b))))}]

proc neighbour_frequency {f_band step} {
    set inverse [expr {1.0 / ($f_band * $f_band) + $::law_b * $step}]
    return [expr {$inverse > 0 ? 1.0 / sqrt($inverse) : Inf}]
}

set tried {}
for {set trial 0} {$trial < 3} {incr trial} {
    lappend tried $band
    set results [oscillator_points [lmap vtune $gain_points {list $band $vtune 4e-9 4 11 {}}]]
    set curve [dict create]
    foreach result $results {
        dict set curve [lindex $result 1] [lindex $result 2]
    }
    set f_band [dict get $curve $search_vtune]
    set nearest $band
    set miss [expr {abs($f_band - $f_search)}]
    foreach step {-1 1} {
        set neighbour [expr {$band + $step}]
        if {$neighbour >= 0 && $neighbour <= 15
                && abs([neighbour_frequency $f_band $step] - $f_search) < $miss} {
            set nearest $neighbour
            set miss [expr {abs([neighbour_frequency $f_band $step] - $f_search)}]
        }
    }
    if {$nearest == $band} {
        break
    }
    set band $nearest
}
if {$trial == 3 || [llength [lsort -unique $tried]] < [llength $tried]} {
    fail "band check did not settle (bands $tried)"
}
note [format "band %d at %.2f V: %.4f GHz against the search target %.4f GHz" \
    $band $search_vtune [expr {$f_band / 1e9}] [expr {$f_search / 1e9}]]

set curve [lsort -stride 2 -real -index 0 $curve]
lassign [dict keys $curve] v_low v_mid v_high
lassign [dict values $curve] f_low f_mid f_high
dict for {vtune frequency} $curve {
    note [format "band %d at %.2f V: %.4f GHz" $band $vtune [expr {$frequency / 1e9}]]
}
if {!($f_low < $f_mid && $f_mid < $f_high)} {
    fail "tuning curve of band $band does not rise"
}

# Gain count and trim as the sequencer makes them
set gain_count [expr {int(round(($f_high - $f_low) / $ratio * $gain_window * $ref_period))}]
set model_trim [run_python model [list trim $gain_count] trim.log]
if {![dict exists $model_trim code]} {
    fail "no pump code for gain count $gain_count"
}
set icp [dict get $model_trim code]

# Lock point at 3.000 GHz on the parabola through the three points
proc parabola {v} {
    global v_low v_mid v_high f_low f_mid f_high
    return [expr {$f_low * ($v - $v_mid) * ($v - $v_high) / (($v_low - $v_mid) * ($v_low - $v_high))
        + $f_mid * ($v - $v_low) * ($v - $v_high) / (($v_mid - $v_low) * ($v_mid - $v_high))
        + $f_high * ($v - $v_low) * ($v - $v_mid) / (($v_high - $v_low) * ($v_high - $v_mid))}]
}
set low 0.4
set high [expr {$vdd - 0.4}]
if {[parabola $low] > $f_target || [parabola $high] < $f_target} {
    fail [format "band %d does not hold %.4f GHz inside the tuning window" $band [expr {$f_target / 1e9}]]
}
for {set index 0} {$index < 60} {incr index} {
    set middle [expr {0.5 * ($low + $high)}]
    if {[parabola $middle] < $f_target} {
        set low $middle
    } else {
        set high $middle
    }
}
set vtune_lock [format %.5f [expr {0.5 * ($low + $high)}]]
set kvco [expr {([parabola [expr {$vtune_lock + 0.01}]] - [parabola [expr {$vtune_lock - 0.01}]]) / 0.02}]
note [format "band %d, gain count %d, pump code %d, lock point %.4f V, local gain %.1f MHz/V" \
    $band $gain_count $icp $vtune_lock [expr {$kvco / 1e6}]]

# ------------------------------------------------------------------------------
# blocks at this corner for the model
# ------------------------------------------------------------------------------
# Pump at the trimmed code over the window and filter loaded by the band's
# varactors, as the model bench measures them, beside the band's tuning
# curve from the search
set modelmeas::pump_codes [list $icp]
set pump_rows [timed blocks {modelmeas::pump [list $temp]}]
set filter_files [timed blocks {modelmeas::filter [list $temp] $band $vtune_lock}]
set block_lines [list "# block runs of the agreement bench, corner $corner" \
    "vdd_v         $vdd" "band          $band" "code          $icp" "vtune_lock_v  $vtune_lock"]
dict for {vtune frequency} $curve {
    lappend block_lines [format "tune          %.4f %.10g" $vtune $frequency]
}
foreach row $pump_rows {
    lassign $row at code vctrl up down
    lappend block_lines [format "pump          %.4f %.6g %.6g" $vctrl $up $down]
}
lappend block_lines "filter        [lindex $filter_files 1]"
write_text blocks.txt [join $block_lines \n]
set model_loop [run_python model [list loop blocks.txt] model_loop.log]
foreach name {model_band model_code model_kvco_mhz_v model_icp_ua model_bw_mhz} {
    if {![dict exists $model_loop $name]} {
        fail "the model printed no $name, see model_loop.log"
    }
}
if {[dict get $model_loop model_band] != $band || [dict get $model_loop model_code] != $icp} {
    fail "the model loop is not the transistor run's band and code"
}
note [format "model: pump %.1f uA, gain %.1f MHz/V, bandwidth %.3f MHz" [dict get $model_loop model_icp_ua] \
    [dict get $model_loop model_kvco_mhz_v] [dict get $model_loop model_bw_mhz]]

# ------------------------------------------------------------------------------
# balance of detector and pump
# ------------------------------------------------------------------------------
# The loop closes where a reference cycle moves no net charge, because a
# start off that balance pulls the output away before the step (design
# notes, 13.11). The spur bench's deck runs detector, pump and bleed into
# the filter at the lock point, with the first phase repeated and its cycle
# dropped. The balance is kept as the fb clock's delay behind the reference
# clock.
set code_lines {}
foreach name {icp5 icp4 icp3 icp2 icp1 icp0} bit [bits $icp 6] {
    lappend code_lines "v$name d$name 0 [expr {$bit * $vdd}]" \
        "x$name d$name 0 0 vddd vddd $name sky130_fd_sc_hd__buf_2"
}
set search_all [concat [lindex $search_phases 0] $search_phases]
set search_edges [spurmeas::edge_times $search_edge $ref_period [llength $search_all]]
set search_stop [format %.6g [expr {[lindex $search_edges end] + $charge_after + 0.1e-9}]]
set search_text [fill_template spur_pump.sp [list @HEADER@ $header @NETLIST@ $netlist \
    @VCTRL@ $vtune_lock @TREF@ $search_edge @FBPWL@ [spurmeas::fb_pwl $search_edge $ref_period $vdd $search_all] \
    @CODE@ [join $code_lines \n] @TSTEP@ $search_step @TMAX@ $search_limit @TSTOP@ $search_stop \
    @WAVES@ balance.txt @OPTIONS@ {}]]
run_ngspice blocks balance.sp $search_text balance.log
set search_waves [lockmeas::read_columns balance.txt {i(vmeter) v(vctrl) v(ref_clk) v(xpfd.fb_clk)}]
set search_time [dict get $search_waves time]
if {[catch {
    set charges [lrange [spurmeas::cycle_charges $search_time [dict get $search_waves i(vmeter)] \
        $search_edges $charge_before $charge_after] 1 end]
    set balance [spurmeas::balance $search_phases $charges]
} message]} {
    fail "balance search: $message"
}

# Clock delays of the searched cycles, drawn through to the balance
set ref_clocks [lockmeas::rising_edges $search_time [dict get $search_waves v(ref_clk)] $half]
set fb_clocks  [lockmeas::rising_edges $search_time [dict get $search_waves v(xpfd.fb_clk)] $half]
set clock_delays {}
set ref_delays {}
foreach edge [lrange $search_edges 1 end] {
    set ref_clock [spurmeas::nearest_edge $ref_clocks [expr {$edge + 0.3e-9}]]
    set fb_clock [spurmeas::nearest_edge $fb_clocks $ref_clock]
    if {$ref_clock eq "" || $fb_clock eq "" || abs($ref_clock - $edge - 0.3e-9) > 0.3e-9
            || abs($fb_clock - $ref_clock) > 1e-9} {
        fail [format "balance search: no clock edges about the reference edge at %.3f ns" [expr {$edge * 1e9}]]
    }
    lappend clock_delays [expr {$fb_clock - $ref_clock}]
    lappend ref_delays [expr {$ref_clock - $edge - 0.1e-9}]
}
lassign $search_phases phase_a phase_b
lassign $clock_delays delay_a delay_b
set clock_balance [expr {$delay_a + ($balance - $phase_a) * ($delay_b - $delay_a) / ($phase_b - $phase_a)}]
set ref_delay [expr {[tcl::mathop::+ {*}$ref_delays] / [llength $ref_delays]}]
note [format "balance: charges %s fC at fb %s ps, fb clock %+.1f ps behind the reference clock, reference path %.1f ps" \
    [join [lmap charge $charges {format %+.2f [expr {$charge * 1e15}]}] /] \
    [join [lmap phase $search_phases {format %+.0f [expr {$phase * 1e12}]}] /] \
    [expr {$clock_balance * 1e12}] [expr {$ref_delay * 1e12}]]

# ------------------------------------------------------------------------------
# start point and step limit
# ------------------------------------------------------------------------------
# The start point runs at the lock point until the divider has counted whole
# cycles, and gives the oscillator frequency there and the state snapshot.
# The parked divider starts about 22 ns after its enable (29.5 ns at slow),
# counts 16 for two cycles from its reset word and ends its first whole
# cycle about 50 ns in. The frequency is read from 33 ns on, long after the
# varactors' charge from the tank's start has drained from vtune, since the
# loop starts at the voltage that gives 3.000 GHz there.
# The band's 0.9 V point run again at reference_steps gives the period shift
# of the bench's step limit.
set snapshot_save [concat {v(lp) v(ln)} [lmap node $state_nodes {format v(%s) $node}]]
proc snapshot_edge {waves f_start} {
    set time [dict get $waves time]
    set edges [lockmeas::rising_edges $time [dict get $waves v(fb)] $::half]
    set whole [expr {$::ratio / $f_start}]
    set chosen ""
    foreach previous [lrange $edges 0 end-1] edge [lrange $edges 1 end] {
        if {abs($edge - $previous - $whole) < 0.05 * $whole && $edge - $::snapshot_lead > $previous
                && $edge + 0.5e-9 < [lindex $time end]} {
            set chosen $edge
        }
    }
    return [list $chosen $edges]
}

foreach stop {60e-9 80e-9} {
    set start_kick [kick]
    set point [list $band $vtune_lock $stop 100 170 [list "wrdata snapshot.txt [join $snapshot_save " "]"]]
    set f_start [lindex [oscillator_points [list $point]] 0 2]
    set waves [lockmeas::read_columns snapshot.txt $snapshot_save]
    lassign [snapshot_edge $waves $f_start] snapshot_edge edges
    if {$snapshot_edge ne ""} {
        break
    }
    note "no whole divider cycle in the start point (edges $edges)"
}
if {$snapshot_edge eq ""} {
    fail "the divider gave no whole cycle in the start point (edges $edges)"
}
if {[catch {lockmeas::initial_solution $osc_output} start_solution]} {
    fail "start point: $start_solution"
}

set fine [oscillator_points [list [list $band $search_vtune 4e-9 4 11 {}]] $reference_steps]
set f_fine [lindex $fine 0 2]
set period_shift [expr {1.0 / $f_mid - 1.0 / $f_fine}]
note [format "start point %.6f GHz; at %.2f V %.6f GHz, at %d steps a cycle %.6f GHz, period shift %+.3f ps" \
    [expr {$f_start / 1e9}] $search_vtune [expr {$f_mid / 1e9}] $reference_steps [expr {$f_fine / 1e9}] \
    [expr {$period_shift * 1e12}]]

# Snapshot at the falling tank crossing nearest snapshot_lead ahead of the
# edge, the phase at which the kicked tank starts
set time [dict get $waves time]
set falling [lockmeas::rising_edges $time \
    [lmap p [dict get $waves v(lp)] n [dict get $waves v(ln)] {expr {$n - $p}}] 0.0]
set snapshot_time [lindex $falling 0]
foreach crossing $falling {
    if {abs($crossing - ($snapshot_edge - $snapshot_lead)) < abs($snapshot_time - ($snapshot_edge - $snapshot_lead))} {
        set snapshot_time $crossing
    }
}
set snapshot {}
foreach node $state_nodes {
    lappend snapshot $node [lockmeas::interpolate $time [dict get $waves v($node)] $snapshot_time]
}
set clock_edges [lockmeas::rising_edges $time [dict get $waves v(xpfd.fb_clk)] $half]
set snapshot_clock [lindex $clock_edges [lsearch -sorted -real -bisect $clock_edges [expr {$snapshot_edge + 0.5e-9}]]]
set clock_delay [expr {$snapshot_clock - $snapshot_edge}]
if {$clock_delay <= 0 || $clock_delay > 0.5e-9} {
    fail "no fb clock edge follows the divider edge at $snapshot_edge"
}

# ------------------------------------------------------------------------------
# transistor run: reference step from lock
# ------------------------------------------------------------------------------
# Tank cycles from the first crossing up to a time, with the fraction of the
# cycle in progress
proc tank_phase {edges at} {
    set index [lsearch -sorted -real -bisect $edges $at]
    if {$index < 0 || $index >= [llength $edges] - 1} {
        fail "no tank crossings around [expr {$at * 1e9}] ns"
    }
    set before [lindex $edges $index]
    return [expr {$index + ($at - $before) / ([lindex $edges $index+1] - $before)}]
}

# The tank restarts from its kick in the transistor run and runs up to about
# 2000 ppm fast for its first 30 ns, as in the start point, and still
# 250 ppm fast after 40 ns. The detector is therefore held in reset for
# open_cycles, and the loop closes on a settled oscillator. The divider
# edge it closes on is predicted from the start point's tank, which started
# alike, moved by the start voltage's offset.
set start_crossings [lockmeas::rising_edges $time \
    [lmap p [dict get $waves v(lp)] n [dict get $waves v(ln)] {expr {$p - $n}}] 0.0]
set first_edge [expr {$snapshot_edge - $snapshot_time}]
set offset_hz [expr {$f_target - $f_start}]

# Beyond the start point's end its tank runs on at its frequency there.
proc loop_phase {at} {
    set last [lindex $::start_crossings end-1]
    if {$at < $last} {
        return [expr {[tank_phase $::start_crossings $at] + $::offset_hz * $at}]
    }
    return [expr {[tank_phase $::start_crossings $last] + ($::f_start + $::offset_hz) * ($at - $last)
        + $::offset_hz * $last}]
}
set close_edge $first_edge
set wanted [expr {[loop_phase $first_edge] + $ratio * $open_cycles}]
for {set index 0} {$index < 4} {incr index} {
    set close_edge [expr {$close_edge + ($wanted - [loop_phase $close_edge]) / $f_target}]
}
if {abs([loop_phase $close_edge] - $wanted) > 1e-3} {
    fail "no divider edge predicted for the loop's closing"
}

# The reference crosses vdd/2 half an edge after its start. Its crossing is
# placed so that the fb clock follows the reference clock by the balance at
# the closing edge, from the divider's clock delay in the start point and
# the reference path's in the search.
set ref_shift [expr {$clock_delay - $ref_delay - $clock_balance}]
set ref_edges {}
set at [expr {$close_edge + $ref_shift - $open_cycles * $ref_period}]
for {set index 0} {$index <= $pre_cycles + $post_cycles} {incr index} {
    lappend ref_edges $at
    set at [expr {$at + ($index < $pre_cycles ? $ref_period : $ref_after)}]
}
set close_at [expr {$close_edge - $close_lead}]
note [format "loop closes at %.3f ns on the divider edge predicted at %.3f ns, %.1f ps off even spacing, reference %+.1f ps from it" \
    [expr {$close_at * 1e9}] [expr {$close_edge * 1e9}] \
    [expr {($close_edge - $first_edge - $open_cycles * $ratio / $f_target) * 1e12}] [expr {$ref_shift * 1e12}]]
set pwl [list 0 0]
foreach edge $ref_edges next [concat [lrange $ref_edges 1 end] [expr {[lindex $ref_edges end] + $ref_after}]] {
    set rise [expr {$edge - $ref_edge / 2}]
    set fall [expr {$rise + ($next - $edge) / 2}]
    lappend pwl $rise 0 [expr {$rise + $ref_edge}] $vdd $fall $vdd [expr {$fall + $ref_edge}] 0
}
set pwl_text [join [lmap {at value} $pwl {format "%.10gn %g" [expr {$at * 1e9}] $value}] " "]
set loop_stop [format %.6g [expr {[lindex $ref_edges end] + 0.6e-9}]]

set logic {}
foreach {prefix count value} [list p 4 14 band 4 $band icp 6 $icp force 2 0] {
    foreach bit [bits $value $count] index [lreverse [lsearch -all [lrepeat $count x] x]] {
        lappend logic "v$prefix$index d_$prefix$index 0 [expr {$bit * $vdd}]"
    }
}
lappend logic "ven d_en 0 $vdd"

# The start point's frequency corrects the lock point along the local gain,
# since the short search points read the oscillator before it settles.
set vtune_start [format %.5f [expr {$vtune_lock + ($f_target - $f_start) / $kvco}]]
set loop_ic [list xtop.vctrl $vtune_start xtop.vtune $vtune_start]
foreach {node value} [concat $snapshot $start_kick] {
    lappend loop_ic xtop.$node $value
}
# The oscillator, the buffer and the nets that the start point shares with
# lilac_top start from the start point's solution. Varactor inner nodes stay
# out, since a .nodeset there stops ngspice under KLU.
set shared_nets {outp outn up up_b dn dn_b ibias_vco ibias_mmd ibias_ob v_lo v_mid v_hi
    p3 p2 p1 p0 band3 band2 band1 band0 en}
set loop_seed {}
dict for {node value} $start_solution {
    if {([regexp {^(xvco|xob)\.} $node] && ![regexp {^xvco\.xcv} $node]) || $node in $shared_nets} {
        lappend loop_seed xtop.$node $value
    } elseif {$node in {clk_p clk_n clk_pb clk_nb}} {
        lappend loop_seed $node $value
    }
}
if {[llength $loop_seed] < 20} {
    fail "the operating-point seed holds only [expr {[llength $loop_seed] / 2}] nodes"
}

set loop_save {v(ref_clk) v(xtop.fb) v(xtop.xpfd.fb_clk) v(xtop.up) v(xtop.dn) v(xtop.vctrl)
    v(xtop.vtune) v(xtop.xlf.vzero) v(xtop.lp) v(xtop.ln)}
set loop_text [fill_template agreement_loop.sp [list @HEADER@ $header @NETLIST@ $netlist \
    @ROOT@ $root @REFPWL@ $pwl_text @LOGIC@ [join $logic \n] @IC@ [ic_line $loop_ic] \
    @NODESET@ [ic_line $loop_seed] @SAVE@ [join $loop_save " "] @TMAX@ $tmax \
    @CLOSE@ [format %.6gn [expr {$close_at * 1e9}]] @CLOSED@ [format %.6gn [expr {($close_at + 50e-12) * 1e9}]] \
    @TSTOP@ $loop_stop @WAVES@ loop.txt]]
note [format "transistor run to %.1f ns, reference step of %d ppm at %.3f ns" \
    [expr {$loop_stop * 1e9}] $step_ppm [expr {[lindex $ref_edges $pre_cycles] * 1e9}]]
set loop_output [run_ngspice loop loop.sp $loop_text loop.log]
if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $loop_output -> total]
        || ![regexp {Transient analysis time = ([0-9.eE+-]+)} $loop_output -> transient]} {
    fail "the transistor run printed no analysis times"
}
set op_loop [expr {$total - $transient}]

# ------------------------------------------------------------------------------
# record and comparison
# ------------------------------------------------------------------------------
set waves [lockmeas::read_columns loop.txt $loop_save]
set time [dict get $waves time]
set tank [lmap p [dict get $waves v(xtop.lp)] n [dict get $waves v(xtop.ln)] {expr {$p - $n}}]
set osc_edges [lockmeas::rising_edges $time $tank 0.0]
set fb_edges [lockmeas::rising_edges $time [dict get $waves v(xtop.fb)] $half]
set ref_clock [lockmeas::rising_edges $time [dict get $waves v(ref_clk)] $half]
set fb_clock [lockmeas::rising_edges $time [dict get $waves v(xtop.xpfd.fb_clk)] $half]
if {[llength $ref_clock] != [llength $ref_edges]} {
    fail "[llength $ref_clock] reference clock edges for [llength $ref_edges] source edges"
}

# The record starts at the loop's closing, with the frequency of the open
# cycle before it. Divider edges are kept from the record's start.
set first_record $open_cycles
set record_lead [expr {$pre_cycles - $open_cycles}]
set lead_from [lindex $ref_edges $first_record-1]
set lead_to   [lindex $ref_edges $first_record]
set f_record_start [expr {([tank_phase $osc_edges $lead_to] - [tank_phase $osc_edges $lead_from]) / ($lead_to - $lead_from)}]
set lines [list "# agreement record, corner $corner" \
    "ratio $ratio" "period_before_s $ref_period" [format "period_after_s %.12g" $ref_after] \
    "step_edge $record_lead" [format "start_frequency_hz %.10g" $f_record_start]]
foreach edge [lrange $ref_edges $first_record end] {
    lappend lines [format "ref %.15g" $edge]
}
foreach edge $osc_edges {
    if {$edge > $lead_to - 1e-9} {
        lappend lines [format "osc %.15g" $edge]
    }
}
foreach edge $fb_edges {
    if {$edge > $lead_to - 1e-9} {
        lappend lines [format "fb %.15g" $edge]
    }
}
write_text loop.rec [join $lines \n]

# Detector phase error, fb clock less reference clock, at every reference
# edge, read with the control voltage as a check that the loop is in lock
# and quiet before the step
set phase_errors {}
foreach edge $ref_clock {
    set nearest [lindex $fb_clock 0]
    foreach clock $fb_clock {
        if {abs($clock - $edge) < abs($nearest - $edge)} {
            set nearest $clock
        }
    }
    lappend phase_errors [expr {($nearest - $edge) * 1e12}]
}
set quiet [lrange $phase_errors $first_record $pre_cycles]
set phase_before [lindex $phase_errors $pre_cycles]
set phase_wander [expr {max(0.0, [tcl::mathfunc::max {*}$quiet] - [tcl::mathfunc::min {*}$quiet])}]
note "detector phase error at each edge (ps): [lmap value $phase_errors {format %.1f $value}]"

set last_start [expr {[lindex $time end] - 10e-9}]
set swing_max -Inf
set swing_min Inf
foreach at $time value $tank {
    if {$at >= $last_start} {
        set swing_max [expr {max($swing_max, $value)}]
        set swing_min [expr {min($swing_min, $value)}]
    }
}
set vctrl [dict get $waves v(xtop.vctrl)]
set vtune [dict get $waves v(xtop.vtune)]
set vzero [dict get $waves v(xtop.xlf.vzero)]
set step_at [lindex $ref_edges $pre_cycles]
set record_at [lindex $ref_edges $first_record]
note [format "vctrl %.4f V at the record's start, %.4f V at the step, %.4f V at the end; C1 %.4f V and %.4f V; tank swing %.3f to %.3f V" \
    [lockmeas::interpolate $time $vctrl $record_at] [lockmeas::interpolate $time $vctrl $step_at] [lindex $vctrl end] \
    [lockmeas::interpolate $time $vzero $step_at] [lindex $vzero end] $swing_min $swing_max]

set result [run_python model [list compare blocks.txt loop.rec --cycles cycles.txt] compare.log]
set shown {step_error_pct loop_gain_pct worst_cycle_us fitted_bw_mhz start_phase_ps fit_start_phase_ps
    start_error_ppm pre_step_max_pct window_us window_cycles divider_cycles model_vtune_v model_kvco_mhz_v
    model_icp_ua model_up_ua model_down_ua model_r1_ohm model_c1_pf model_c2_pf model_r3_ohm model_c3_pf
    filter_fit_error_pct model_bw_mhz model_pm_deg}
foreach name $shown {
    if {![dict exists $result $name]} {
        fail "the comparison printed no $name, see compare.log"
    }
}

# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------
foreach name $shown {
    puts "$name = [dict get $result $name]"
}
puts "step_ppm = $step_ppm"
puts "band = $band"
puts "gain_count = $gain_count"
puts "icp_code = $icp"
puts [format "vtune_lock_v = %.4f" $vtune_lock]
puts [format "vtune_start_v = %.5f" $vtune_start]
puts [format "start_point_ppm = %.1f" [expr {($f_start / $f_target - 1.0) * 1e6}]]
puts [format "record_start_ppm = %.1f" [expr {($f_record_start / $f_target - 1.0) * 1e6}]]
puts [format "balance_clock_ps = %.1f" [expr {$clock_balance * 1e12}]]
puts [format "reference_shift_ps = %.1f" [expr {$ref_shift * 1e12}]]
puts [format "first_phase_error_ps = %.1f" [lindex $phase_errors 0]]
puts [format "step_phase_error_ps = %.1f" $phase_before]
puts [format "pre_step_phase_wander_ps = %.1f" $phase_wander]
puts [format "vctrl_pre_step_mv = %.2f" [expr {([lockmeas::interpolate $time $vctrl $step_at] - [lockmeas::interpolate $time $vctrl $record_at]) * 1e3}]]
puts [format "vctrl_change_mv = %.2f" [expr {([lindex $vctrl end] - [lockmeas::interpolate $time $vctrl $step_at]) * 1e3}]]
puts [format "tank_swing_v = %.3f" [expr {$swing_max - $swing_min}]]
puts "steps_a_cycle = $steps_a_cycle"
puts [format "period_shift_ps = %.4f" [expr {$period_shift * 1e12}]]
puts [format "op_loop_s = %.1f" $op_loop]
foreach stage {search blocks loop} {
    puts [format "cpu_%s_min = %.2f" $stage [expr {[dict get $cpu $stage] / 60.0}]]
}
print_times
