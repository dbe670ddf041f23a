#!/usr/bin/env tclsh
# ==============================================================================
# mmd_bench.tcl                  divider speed with P changing every cycle
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches pumpmeas.tcl]
source [file join $root benches mmdmeas.tcl]

# ------------------------------------------------------------------------------
# settings
# ------------------------------------------------------------------------------
set sequence_file  [file join $root tests cases mmd mash_sequence.txt]
set grid_low       2.0e9
set grid_step      50e6
set grid_top       51
set start_index    20
set current_index  20
set steps_a_period 10
set first_checked  2
# The P bus is read this long before each fb edge. The divider's register
# loads on its internal edge about 0.1 ns earlier, and P leaves at the
# earliest 0.3 ns after an fb edge, so the word read is the one loaded.
set word_guard     0.25e-9
set launch_bound   400e-12
set parallel       2

# First tap of the launch delay line at least launch_bound behind fb_out at
# each corner, from the tap delays that every run prints
set delay_taps     6
set late_tap       {tt 4 slow 3 fast 6}

# Generated: the "tank terms" of benches/outbuf_tank.tcl at the lock bench's
# band and vtune (2.97 GHz), as in benches/outbuf_bench.tcl. Each side holds
# its mean in V and the amplitude in V and sine phase in degrees of
# harmonics 1 to 4.
set tank_terms {
    tt   {p {0.9801 {0.7489 0.0} {0.0129 -164.9} {0.0244 -62.0} {0.0093 95.1}}
          n {0.9800 {0.7488 180.0} {0.0129 -165.1} {0.0244 118.1} {0.0093 95.1}}}
    slow {p {0.9454 {0.6819 0.0} {0.0137 116.5} {0.0190 -67.1} {0.0064 63.4}}
          n {0.9454 {0.6818 180.0} {0.0137 116.5} {0.0190 112.9} {0.0064 63.4}}}
    fast {p {1.0224 {0.8242 0.0} {0.0178 -124.1} {0.0320 -58.0} {0.0121 126.2}}
          n {1.0224 {0.8242 180.0} {0.0177 -124.2} {0.0320 122.0} {0.0121 126.1}}}
}

# Divider state at the start: CML latch outputs as {p n} in V below vdd,
# static nodes as 0 or 1
set cml_state {q1 {0.25 0} m1 {0 0.25} m2 {0.25 0} r1 {0.25 0}}
set logic_state {
    q2 0 q2b 1 r2 0 r2b 1 sw 0 swb 1 mod1 0 mod1b 1
    q3 0 r3 0 mod2 0 q4 0 r4 0 mod3 0 fb 0
}
set bandgap_vref 1.23

proc fail {message} {
    puts stderr "mmd: $message"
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
set corner  [require_env SIGNOFF_CORNER]
set vdd     [require_env SIGNOFF_VDD]
if {[catch {mmdmeas::number $vdd SIGNOFF_VDD} vdd]} {
    fail $vdd
}
set half [expr {$vdd / 2.0}]
if {![dict exists $tank_terms $corner] || ![dict exists $late_tap $corner]} {
    fail "no tank waveform or launch tap for corner $corner"
}
if {[catch {mmdmeas::read_sequence $sequence_file} sequence]} {
    fail $sequence
}
set checked_cycles [llength $sequence]
cd $run_dir
set cpu_start [pumpmeas::cpu_seconds]

# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------
proc frequency {index} {
    return [expr {$::grid_low + $index * $::grid_step}]
}

proc tank_sources {frequency} {
    set sources {}
    foreach side {p n} {
        set terms [dict get $::tank_terms $::corner $side]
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
    return [join $sources \n]
}

proc delay_line {} {
    set lines {}
    set from fb_out
    for {set tap 1} {$tap <= $::delay_taps} {incr tap} {
        lappend lines [format "xdly%d    %-7s 0 0 vddd vddd tap%d sky130_fd_sc_hd__clkdlybuf4s15_1" $tap $from $tap]
        set from tap$tap
    }
    return [join $lines \n]
}

# Ring of digital flip-flops, stage i holding ratio i of the sequence, each
# stage taking the next one's word at every fb_out edge
proc ring {} {
    set length [llength $::sequence]
    set lines {}
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        for {set stage 0} {$stage < $length} {incr stage} {
            set word [expr {[lindex $::sequence $stage] - 16}]
            set model [expr {($word >> $bit) & 1 ? "ring_one" : "ring_zero"}]
            set next [expr {($stage + 1) % $length}]
            lappend lines [format "ar%d_%d   r%d_%d ring_clk ring_low ring_low r%d_%d nr%d_%d %s" \
                $bit $stage $bit $next $bit $stage $bit $stage $model]
        }
    }
    lappend lines "aword    \[r3_0 r2_0 r1_0 r0_0\] \[word3 word2 word1 word0\] ring_out"
    return [join $lines \n]
}

proc start_state {} {
    set vdd $::vdd
    set pairs [list xbias.vref $::bandgap_vref]
    foreach {name levels} $::cml_state {
        lassign $levels below_p below_n
        lappend pairs xmmd.${name}p [expr {$vdd - $below_p}] xmmd.${name}n [expr {$vdd - $below_n}]
    }
    foreach {node level} $::logic_state {
        lappend pairs [expr {$node eq "fb" ? "fb" : "xmmd.$node"}] [expr {$level * $vdd}]
    }
    # register and bus hold the last word of the ring, which precedes the first
    set word [expr {[lindex $::sequence end] - 16}]
    foreach bit {3 2 1 0} {
        set level [expr {(($word >> $bit) & 1) * $vdd}]
        lappend pairs xmmd.p${bit}i $level d_p$bit $level p$bit $level
    }
    return [join [lmap {node value} $pairs {format "v(%s)=%.4g" $node $value}] " "]
}

proc stop_time {period} {
    # The first cycle out of the start state runs up to 50 input periods
    # (slow corner), so 140 periods lead the first checked cycle.
    set cycles [expr {140 + [tcl::mathop::+ {*}$::sequence]}]
    return [expr {$cycles * $period + 1e-9}]
}

proc clock_node {timing} {
    return [expr {$timing eq "early" ? "fb_out" : "tap[dict get $::late_tap $::corner]"}]
}

proc save_list {timing} {
    set names {v(inp) v(inn) v(fb) v(fb_out) v(p3) v(p2) v(p1) v(p0) i(vdd_mmd)}
    for {set tap 1} {$tap <= $::delay_taps} {incr tap} {
        lappend names v(tap$tap)
    }
    return $names
}

proc deck {index timing} {
    set frequency [frequency $index]
    set period [expr {1.0 / $frequency}]
    set fields [list \
        @HEADER@      $::header \
        @NETLIST@     $::netlist \
        @TANK_SOURCES@ [tank_sources $frequency] \
        @DELAY_LINE@  [delay_line] \
        @RING@        [ring] \
        @WORD_DELAY@  [format %.4g [expr {14 * $period}]] \
        @PCLK@        [clock_node $timing] \
        @IC@          [start_state] \
        @STEP@        [format %.4g [expr {$period / $::steps_a_period}]] \
        @STOP@        [format %.6g [stop_time $period]] \
        @SAVE@        [join [save_list $timing] " "]]
    set text [string map $fields [read_text [file join $::root benches mmd.sp]]]
    if {[regexp {@[A-Z_]+@} $text field]} {
        fail "template field $field left unset"
    }
    return $text
}

# ------------------------------------------------------------------------------
# runs, up to two at once
# ------------------------------------------------------------------------------
write_text .spiceinit "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"

proc folder {index timing} {
    return [format "run_%s_%02d" $timing $index]
}

proc run_batch {points} {
    set started {}
    foreach point $points {
        lassign $point index timing
        set folder [folder $index $timing]
        file delete -force $folder
        file mkdir $folder
        file copy .spiceinit [file join $folder .spiceinit]
        write_text [file join $folder mmd.sp] [deck $index $timing]
        cd $folder
        set channel [open "|ngspice -b mmd.sp >& mmd.log" w]
        cd ..
        lappend started $point $channel
    }
    set passes {}
    foreach {point channel} $started {
        lassign $point index timing
        set folder [folder $index $timing]
        if {[catch {close $channel} message]} {
            fail "ngspice failed in $folder: $message"
        }
        set problem [pumpmeas::log_error [read_text [file join $folder mmd.log]]]
        if {$problem ne ""} {
            fail "ngspice reported '$problem' in $folder"
        }
        if {[catch {analyse $folder $index $timing} result]} {
            fail "$folder: $result"
        }
        dict set ::results $timing $index $result
        note [format "%-5s %.3f GHz  %s  cycles %d, wrong %d, missing %d, extra %d, undecided %d" \
            $timing [expr {[frequency $index] / 1e9}] \
            [expr {[dict get $result pass] ? "pass" : "FAIL"}] \
            [dict get $result checked] [dict get $result wrong] [dict get $result missing] \
            [dict get $result extra] [dict get $result undecided]]
        lappend passes [dict get $result pass]
    }
    return $passes
}

# ------------------------------------------------------------------------------
# one run's record
# ------------------------------------------------------------------------------
proc analyse {folder index timing} {
    set names [concat time [save_list $timing]]
    set table [pumpmeas::read_table [file join $folder mmd_wave.txt] $names]
    set times [dict get $table time]
    set difference [lmap p [dict get $table v(inp)] n [dict get $table v(inn)] {expr {$p - $n}}]
    set input_edges [mmdmeas::rising $times $difference 0.0]
    set fb_edges [mmdmeas::rising $times [dict get $table v(fb)] $::half]
    set bits [lmap bit {3 2 1 0} {dict get $table v(p$bit)}]

    # words on the bus just before each fb edge
    set words [mmdmeas::bus_words $times $bits $fb_edges $::word_guard $::half]
    set result [mmdmeas::count_cycles $input_edges $fb_edges $words $::first_checked $::checked_cycles]

    # A passing run must have walked the dumped sequence, every word in turn.
    if {[dict get $result pass]} {
        set used [lrange $words [expr {$::first_checked - 1}] [expr {$::first_checked + $::checked_cycles - 2}]]
        dict set result ring_start [mmdmeas::ring_start $used $::sequence]
    }

    # P arrival at the divider after each fb edge
    set changes [lmap column $bits {
        lmap {time direction} [pumpmeas::crossings $times $column $::half] {set time}
    }]
    set checked_edges [lrange $fb_edges $::first_checked end]
    dict set result arrivals [mmdmeas::launch_delays $checked_edges $changes]

    # launch clock and delay line behind fb_out
    set clock_edges [mmdmeas::rising $times [dict get $table v(fb_out)] $::half]
    set taps {}
    if {[llength $clock_edges] >= 2} {
        for {set tap 1} {$tap <= $::delay_taps} {incr tap} {
            set tap_edges [mmdmeas::rising $times [dict get $table v(tap$tap)] $::half]
            lappend taps [mean_delay $clock_edges $tap_edges]
        }
    }
    dict set result taps $taps

    # divider supply current over the checked cycles
    set cycles [dict get $result cycles]
    if {[llength $cycles] >= 2} {
        set from [lindex $cycles 0 0]
        set to [lindex $fb_edges [expr {$::first_checked + [llength $cycles]}]]
        dict set result current [expr {-[pumpmeas::average $times [dict get $table i(vdd_mmd)] $from $to]}]
    }
    return $result
}

# Mean delay from each edge of the first list to the next edge of the second
proc mean_delay {from_edges to_edges} {
    set delays {}
    foreach edge $from_edges {
        set index [lsearch -bisect -real $to_edges $edge]
        set next [lindex $to_edges [expr {$index + 1}]]
        if {$next ne ""} {
            lappend delays [expr {$next - $edge}]
        }
    }
    if {[llength $delays] == 0} {
        error "no edges to measure a delay"
    }
    return [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
}

# ------------------------------------------------------------------------------
# search
# ------------------------------------------------------------------------------
set results [dict create]
lassign [run_batch [list [list $start_index early] [list $start_index late]]] early_start late_start

foreach timing {early late} {
    if {[set ${timing}_start]} {
        set state($timing) [mmdmeas::search_start $start_index $grid_top]
    } else {
        lassign [run_batch [list [list 0 $timing]]] floor
        if {!$floor} {
            fail "$timing launch: the divider miscounts at [expr {[frequency 0] / 1e9}] GHz, the floor of the search"
        }
        set state($timing) [mmdmeas::search_start 0 [expr {$start_index - 1}]]
    }
}

while {1} {
    set points {}
    foreach timing {early late} {
        set index [mmdmeas::search_next $state($timing)]
        if {$index ne ""} {
            lappend points [list $index $timing]
        }
    }
    if {[llength $points] == 0} {
        break
    }
    foreach point $points pass [run_batch $points] {
        lassign $point index timing
        set state($timing) [mmdmeas::search_update $state($timing) $index $pass]
    }
}

# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------
foreach timing {early late} {
    set f_max($timing) [expr {[frequency [lindex $state($timing) 0]] / 1e9}]
}
set early_run [dict get $results early $current_index]
set late_run [dict get $results late $current_index]
if {![dict exists $early_run current]} {
    fail "no supply current at [expr {[frequency $current_index] / 1e9}] GHz"
}
set tap [dict get $late_tap $corner]
set launch [lindex [dict get $late_run taps] [expr {$tap - 1}]]
if {$launch eq ""} {
    fail "no launch delay measured at [expr {[frequency $current_index] / 1e9}] GHz"
}
if {$launch < $launch_bound} {
    fail [format "launch tap %d gives %.0f ps, less than %.0f ps" $tap [expr {$launch * 1e12}] [expr {$launch_bound * 1e12}]]
}
foreach timing {early late} {
    set arrivals [dict get [dict get $results $timing $current_index] arrivals]
    if {[llength $arrivals] == 0} {
        fail "$timing launch: P never changed at [expr {[frequency $current_index] / 1e9}] GHz"
    }
}

puts [format "f_max_ghz = %.3f" [mmdmeas::worst $f_max(early) $f_max(late)]]
puts [format "f_max_early_ghz = %.3f" $f_max(early)]
puts [format "f_max_late_ghz = %.3f" $f_max(late)]
puts [format "idd_3ghz_ma = %.4f" [expr {[dict get $early_run current] * 1e3}]]
puts [format "launch_delay_ps = %.1f" [expr {$launch * 1e12}]]
puts [format "p_arrival_early_ps = %.1f" [expr {[tcl::mathfunc::min {*}[dict get $early_run arrivals]] * 1e12}]]
puts [format "p_arrival_late_ps = %.1f" [expr {[tcl::mathfunc::max {*}[dict get $late_run arrivals]] * 1e12}]]
puts "cycles_checked = $checked_cycles"
puts "runs = [llength [concat {*}[dict values [dict map {timing runs} $results {dict keys $runs}]]]]"
note "tap delays behind fb_out at [expr {[frequency $current_index] / 1e9}] GHz: [lmap delay [dict get $early_run taps] {format %.0f [expr {$delay * 1e12}]}] ps"
puts [format "cpu_min = %.2f" [expr {([pumpmeas::cpu_seconds] - $cpu_start) / 60.0}]]
