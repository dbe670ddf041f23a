#!/usr/bin/env tclsh
# ==============================================================================
# mmd_bench.tcl                  divider speed with P changing every cycle
# ==============================================================================
# Usage under signoff: tclsh benches/mmd_bench.tcl ?GHZ early|late?
# With a frequency and a timing it runs that one point and prints its count.

set bench_name mmd
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches bench_common.tcl]
source [file join $root benches pumpmeas.tcl]
source [file join $root benches mmdmeas.tcl]
source [file join $root benches tank_terms.tcl]

# ------------------------------------------------------------------------------
# settings
# ------------------------------------------------------------------------------
set sequence_file  [file join $root tests cases mmd mash_sequence.txt]
set limit          3.6e9
set grid_step      100e6
# grid of 3.6 to 4.3 GHz, and as many steps below it for a divider that
# fails at the limit
set grid_span      8
set steps_a_period 10
# Start-up allowed before the first cell-2 clock. The first fb edge can come
# a whole cycle later than the start state asks (tt 3.9 GHz, slow 3.6 GHz),
# so the run-in is this and one ratio-31 cycle, and the first cycle can be
# short (tt 3.9 GHz). At slow the first fb edge comes 7.7 ns in at 4.3 GHz,
# and at ss, -40 C, 1.71 V 8.3 ns in at 4.0 GHz.
set start_time     {tt 5e-9 slow 10e-9 fast 4e-9}
set xtrtol         7

# Set-up time of the divider's P register (sky130_fd_sc_hd__dfxtp_1), the
# worse of D rising and falling at 0.06 ns on D and 0.1 ns on the clock, from
# the kit's Liberty at tt 25 C 1.80 V, ss 100 C 1.60 V and ff -40 C 1.95 V
set setup_time     {tt 0.13e-9 slow 0.28e-9 fast 0.09e-9}

# Latest launch: a pulse flip-flop on fb_out, then coarse delay stages and
# fine cells. The delays and the fixed part of the path (pulse flip-flop, P
# register, buffer) come from development runs, and every late run measures
# its arrival and corrects the next chain.
set coarse_cell    sky130_fd_sc_hd__clkdlybuf4s50_1
set fine_cell      sky130_fd_sc_hd__clkbuf_1
set cell_delays    {tt {0.38e-9 0.052e-9} slow {0.50e-9 0.070e-9} fast {0.29e-9 0.040e-9}}
set late_fixed     {tt 1.09e-9 slow 1.46e-9 fast 0.92e-9}
set reset_tap      4
set late_tolerance 120e-12
set late_margin    10e-12

# Divider state at the start: CML latch outputs as {p n} in V below vdd,
# static nodes as 0 or 1. Cells 2 to 4 stand two cell-2 clocks before mod1
# rises, as a tt run showed them, so the first fb edge can come about 10
# input periods in.
set cml_state {q1 {0.25 0} m1 {0 0.25} m2 {0.25 0} r1 {0.25 0}}
set logic_state {
    q2 1 q2b 0 r2 0 r2b 1 sw 0 swb 1 mod1 0 mod1b 1
    q3 0 r3 0 mod2 1 q4 0 r4 0 mod3 1 fb 0
}
# kit flip-flops of cells 3 and 4, whose slave latches are set to match, and
# the slave nodes of their cell (sky130_fd_sc_hd__dfrtp_1): level, complement
set divider_registers {x11 q3 x12 r3 x14 mod2 x16 q4 x17 r4 x18 mod3}
set register_slave    {a_1108_47# a_1283_21#}
set bandgap_vref 1.23

signoff_setup

# Crossings take the delay tables of their process corner
if {$corner ni {tt slow fast}} {
    if {![dict exists {tt tt ss slow ff fast} $process]} {
        fail "no delay tables for process $process of corner $corner"
    }
    set corner [dict get {tt tt ss slow ff fast} $process]
}
set half [expr {$vdd / 2.0}]
foreach table {setup_time cell_delays late_fixed start_time} {
    if {![dict exists [set $table] $corner]} {
        fail "no entry for corner $corner in $table"
    }
}
if {[catch {mmdmeas::read_sequence $sequence_file} sequence]} {
    fail $sequence
}
if {[llength $argv] ni {0 2} || ([llength $argv] == 2 &&
        (![string is double -strict [lindex $argv 0]] || [lindex $argv 1] ni {early late}))} {
    fail "usage: mmd_bench.tcl ?GHZ early|late?"
}

# Every ratio and every change between neighbours of the ring is checked:
# one cycle more than the ring, so that the wrap lies between checked cycles.
set checked_cycles [expr {[llength $sequence] + 1}]
set late_offset    0.0
set run_count      0
cd $run_dir

# Tank terms of the loaded oscillator at this corner
if {[catch {tank_terms::run [file join $run_dir tank] $header $netlist $vdd $temp} tank]} {
    fail $tank
}
note [format "tank at %.4f GHz, band %d, vtune %s V: %s" [expr {[dict get $tank frequency] / 1e9}] \
    [dict get $tank band] [dict get $tank vtune] [dict get $tank terms]]

# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------
proc frequency {index} {
    return [expr {$::limit + $index * $::grid_step}]
}

# The tank's own waveform near 3.0 GHz, moved to the frequency of the run
proc tank_sources {frequency} {
    return [tank_terms::sources [dict get $::tank terms] $frequency]
}

# Latest arrival of P at the divider that its own register still takes at
# the next fb edge of a ratio-28 cycle: the register loads on mod1, lag
# before fb, and needs its set-up time.
proc arrival_bound {frequency lag} {
    return [expr {28.0 / $frequency - $lag - [dict get $::setup_time $::corner]}]
}

# Lag of fb behind mod1 until a run has measured it, from development runs
set fb_lag [dict get {tt 0.169e-9 slow 0.227e-9 fast 0.137e-9} $corner]

# Returns the clock node of the P register, the chain's lines, and for a
# late launch the stage counts and the arrival they should give. Each coarse
# stage is a delay cell and an inverter, so that a pulse meets the cell's
# rising and falling delays in turn and keeps its width. An odd count ends
# in one more inverter. The pulse flip-flop is reset from a tap of the chain,
# so the pulse is a few stages wide and ends well before the next fb edge.
proc launch_chain {frequency timing} {
    if {$timing eq "early"} {
        return [list fb_out {} {}]
    }
    lassign [dict get $::cell_delays $::corner] coarse fine
    set fixed [expr {[dict get $::late_fixed $::corner] + $::late_offset}]
    set target [expr {[arrival_bound $frequency $::fb_lag] - $::late_margin - $fixed}]
    if {[catch {mmdmeas::chain_cells $target $coarse $fine} cells]} {
        fail "late launch at [expr {$frequency / 1e9}] GHz: $cells"
    }
    lassign $cells coarse_cells fine_cells
    if {$coarse_cells <= $::reset_tap} {
        fail "late launch at [expr {$frequency / 1e9}] GHz: $coarse_cells delay stages, the pulse needs more than $::reset_tap"
    }
    set lines [list \
        "xpulse   fb_out  vddd pulse_rb 0 0 vddd vddd dly0 sky130_fd_sc_hd__dfrtp_1" \
        "xpulse_r dly$::reset_tap 0 0 vddd vddd pulse_rb sky130_fd_sc_hd__inv_1"]
    for {set index 1} {$index <= $coarse_cells} {incr index} {
        lappend lines [format "xdly%-4d dly%-4d 0 0 vddd vddd dly%d_m %s" $index [expr {$index - 1}] $index $::coarse_cell]
        lappend lines [format "xinv%-4d dly%d_m 0 0 vddd vddd dly%d sky130_fd_sc_hd__inv_1" $index $index $index]
    }
    set from dly$coarse_cells
    if {$coarse_cells % 2} {
        lappend lines "xinv_end $from 0 0 vddd vddd dly_end sky130_fd_sc_hd__inv_1"
        set from dly_end
    }
    for {set k 1} {$k <= $fine_cells} {incr k} {
        lappend lines [format "xfine%-3d %-7s 0 0 vddd vddd fine%d %s" $k $from $k $::fine_cell]
        set from fine$k
    }
    set predicted [expr {$fixed + $coarse_cells * $coarse + $fine_cells * $fine}]
    return [list $from [join $lines \n] [list $coarse_cells $fine_cells $predicted]]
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

# Words of the checked cycles, which run from the second fb edge on and use
# the bus words at the first edge and after. The bus holds its start word at
# the first edge. An early launch then takes the ring's first word there. A
# late one takes its second, because the ring has moved on by then.
proc checked_words {timing} {
    set length [llength $::sequence]
    set first [expr {$timing eq "early" ? $length - 1 : 0}]
    set words {}
    for {set k 0} {$k < $::checked_cycles} {incr k} {
        lappend words [expr {[lindex $::sequence [expr {($first + $k) % $length}]] - 16}]
    }
    return $words
}

# Word in the divider's own register at the start, the one before the first
# checked word in the ring
proc inside_word {timing} {
    set length [llength $::sequence]
    set first [expr {$timing eq "early" ? $length - 1 : 0}]
    return [expr {[lindex $::sequence [expr {($first + $length - 1) % $length}]] - 16}]
}

proc start_state {timing chain} {
    set vdd $::vdd
    set pairs [list xbias.vref $::bandgap_vref]
    foreach {name levels} $::cml_state {
        lassign $levels below_p below_n
        lappend pairs xmmd.${name}p [expr {$vdd - $below_p}] xmmd.${name}n [expr {$vdd - $below_n}]
    }
    foreach {node level} $::logic_state {
        lappend pairs [expr {$node eq "fb" ? "fb" : "xmmd.$node"}] [expr {$level * $vdd}]
    }
    lassign $::register_slave stored complement
    foreach {register node} $::divider_registers {
        set level [expr {[dict get $::logic_state $node] * $vdd}]
        lappend pairs xmmd.$register.$stored $level xmmd.$register.$complement [expr {$vdd - $level}]
    }
    # The registers hold their words in their slave latches as well, because
    # with only Q set the operating point can leave a flip-flop in the other
    # state, and it flips 0.3 ns into the run.
    set inside [inside_word $timing]
    set bus [lindex [checked_words $timing] 0]
    set x 22
    foreach bit {3 2 1 0} {
        set level [expr {(($inside >> $bit) & 1) * $vdd}]
        set bus_level [expr {(($bus >> $bit) & 1) * $vdd}]
        lappend pairs xmmd.p${bit}i $level d_p$bit $bus_level p$bit $bus_level
        lappend pairs xmmd.x$x.$stored $level xmmd.x$x.$complement [expr {$vdd - $level}]
        lappend pairs xpr$bit.a_891_413# $bus_level xpr$bit.a_1059_315# [expr {$vdd - $bus_level}]
        incr x
    }
    # pulse chain idle, so that no stray edge clocks the P register
    if {$chain ne ""} {
        lassign $chain coarse_cells fine_cells
        lappend pairs dly0 0 pulse_rb $vdd
        for {set index 1} {$index <= $coarse_cells} {incr index} {
            set level [expr {$index % 2 ? $vdd : 0}]
            lappend pairs dly${index}_m [expr {$vdd - $level}] dly$index $level
        }
        if {$coarse_cells % 2} {
            lappend pairs dly_end 0
        }
        for {set k 1} {$k <= $fine_cells} {incr k} {
            lappend pairs fine$k 0
        }
    }
    return [join [lmap {node value} $pairs {format "v(%s)=%.4g" $node $value}] " "]
}

# The first fb edge within the run-in, the first cycle, the checked ones and
# a few periods for the last edge
proc stop_time {period timing} {
    set periods [expr {31 + [inside_word $timing] + 16 * ($::checked_cycles + 1) + 3}]
    foreach word [checked_words $timing] {
        incr periods $word
    }
    return [expr {[dict get $::start_time $::corner] + $periods * $period}]
}

proc save_list {} {
    return {v(inp) v(inn) v(fb) v(xmmd.mod1) v(p3) v(p2) v(p1) v(p0) i(vdd_mmd)}
}

proc deck {frequency timing} {
    set period [expr {1.0 / $frequency}]
    lassign [launch_chain $frequency $timing] clock chain cells
    set fields [list \
        @HEADER@       $::header \
        @NETLIST@      $::netlist \
        @TANK_SOURCES@ [tank_sources $frequency] \
        @LAUNCH_CHAIN@ $chain \
        @RING@         [ring] \
        @WORD_DELAY@   [format %.4g [expr {14 * $period}]] \
        @PCLK@         $clock \
        @IC@           [start_state $timing $cells] \
        @STEP@         [format %.4g [expr {$period / $::steps_a_period}]] \
        @STOP@         [format %.6g [stop_time $period $timing]] \
        @XTRTOL@       $::xtrtol \
        @SAVE@         [join [save_list] " "]]
    set text [string map $fields [read_text [file join $::root benches mmd.sp]]]
    if {[regexp {@[A-Z_]+@} $text field]} {
        fail "template field $field left unset"
    }
    return [list $text $cells]
}

# ------------------------------------------------------------------------------
# runs, one at a time
# ------------------------------------------------------------------------------
write_text .spiceinit "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"

proc folder {frequency timing} {
    return [format "run_%s_%04.0f" $timing [expr {$frequency / 1e6}]]
}

proc simulate {frequency timing} {
    set folder [folder $frequency $timing]
    file delete -force $folder
    file mkdir $folder
    file copy .spiceinit [file join $folder .spiceinit]
    lassign [deck $frequency $timing] text cells
    write_text [file join $folder mmd.sp] $text
    incr ::run_count
    cd $folder
    set failed [catch {exec ngspice -b mmd.sp >& mmd.log} message]
    cd ..
    if {$failed} {
        fail "ngspice failed in $folder: $message"
    }
    set problem [pumpmeas::log_error [read_text [file join $folder mmd.log]]]
    if {$problem ne ""} {
        fail "ngspice reported '$problem' in $folder"
    }
    if {[catch {analyse $folder $frequency $timing} result]} {
        fail "$folder: $result"
    }
    dict set result cells $cells
    report_run $frequency $timing $result
    return $result
}

proc report_run {frequency timing result} {
    set line [format "%-5s %.3f GHz  %s  cycles %d, wrong %d, missing %d, extra %d, undecided %d" \
        $timing [expr {$frequency / 1e9}] \
        [expr {[dict get $result pass] ? "pass" : "FAIL"}] \
        [dict get $result checked] [dict get $result wrong] [dict get $result missing] \
        [dict get $result extra] [dict get $result undecided]]
    if {[dict exists $result arrivals] && [llength [dict get $result arrivals]]} {
        append line [format ", P arrival %.0f to %.0f ps" \
            [expr {[tcl::mathfunc::min {*}[dict get $result arrivals]] * 1e12}] \
            [expr {[tcl::mathfunc::max {*}[dict get $result arrivals]] * 1e12}]]
    }
    if {$timing eq "late"} {
        lassign [dict get $result cells] coarse_cells fine_cells
        append line [format " (bound %.0f ps, %d + %d cells)" [expr {[dict get $result bound] * 1e12}] \
            $coarse_cells $fine_cells]
    }
    note $line
}

# One grid point of one launch. A late run is valid when P arrives within
# late_tolerance of its bound, when it passed with P later still, or when it
# failed with P earlier. Any other late run is run again, at most twice, its
# chain corrected by what it measured. A chain that ran past the next fb
# edge takes the third run.
proc passes {timing index} {
    set frequency [frequency $index]
    foreach attempt {1 2 3} {
        set result [simulate $frequency $timing]
        dict set ::results $timing $frequency $result
        if {$timing ne "late" || [late_valid $result]} {
            return [dict get $result pass]
        }
    }
    fail [format "late launch at %.3f GHz: P arrives at %.0f ps against a bound of %.0f ps" \
        [expr {$frequency / 1e9}] [expr {[late_arrival $result] * 1e12}] \
        [expr {[dict get $result bound] * 1e12}]]
}

proc late_arrival {result} {
    set arrivals [dict get $result arrivals]
    if {[llength $arrivals] == 0} {
        return -Inf
    }
    return [tcl::mathfunc::max {*}$arrivals]
}

# Judges a late run's arrival against its bound and keeps the measured
# error of the chain for the next one
proc late_valid {result} {
    set arrival [late_arrival $result]
    set pass [dict get $result pass]
    if {$arrival == -Inf} {
        if {$pass} {
            fail "late launch: P never changed in a passing run"
        }
        return 1
    }
    set predicted [lindex [dict get $result cells] 2]

    # At a crossing the chain can run longer than a whole cycle, and its
    # change then shows early after the next fb edge. A passing run with
    # such an arrival passed nothing: the arrival is taken a cycle later and
    # the run is made again, as is a passing run whose words left the ring's
    # order. Failing runs are judged as they are.
    set wrapped 0
    if {$pass} {
        if {![dict exists $result cycle]} {
            fail "late launch: a passing run with too few fb edges"
        }
        if {[catch {mmdmeas::unwrap_arrival $arrival $predicted [dict get $result cycle]} unwrapped]} {
            fail "late launch: $unwrapped"
        }
        lassign $unwrapped arrival wrapped
        if {[dict get $result misaligned]} {
            set wrapped 1
        }
    }
    set ::late_offset [expr {$::late_offset + $arrival - $predicted}]
    if {[dict get $result lag] ne ""} {
        set ::fb_lag [dict get $result lag]
    }
    set bound [dict get $result bound]
    if {$wrapped} {
        return 0
    }
    if {[mmdmeas::on_target $arrival $bound $::late_tolerance]} {
        return 1
    }
    return [expr {$pass ? $arrival > $bound : $arrival < $bound}]
}

# ------------------------------------------------------------------------------
# one run's record
# ------------------------------------------------------------------------------
proc analyse {folder frequency timing} {
    set names [concat time [save_list]]
    set table [pumpmeas::read_table [file join $folder mmd_wave.txt] $names]
    set times [dict get $table time]
    set difference [lmap p [dict get $table v(inp)] n [dict get $table v(inn)] {expr {$p - $n}}]
    set input_edges [mmdmeas::rising $times $difference 0.0]
    set fb_edges [mmdmeas::rising $times [dict get $table v(fb)] $::half]
    set mod1_edges [mmdmeas::rising $times [dict get $table v(xmmd.mod1)] $::half]
    set bits [lmap bit {3 2 1 0} {dict get $table v(p$bit)}]

    # The word on the bus at each fb edge is the one launched in the cycle
    # before. An early launch changes P well after the edge and a late one
    # ends at least the register's set-up time before it. The first cycle
    # can be short or long after the start, so it is not checked.
    set words [mmdmeas::bus_words $times $bits $fb_edges 0.0 $::half]
    set result [mmdmeas::count_cycles $input_edges $fb_edges $words 1 $::checked_cycles]
    # A late launch that reaches the divider after the next fb edge loads
    # each word a cycle late, so its words leave the ring's order. Such a
    # run is judged by late_valid and run again, never passed.
    dict set result misaligned 0
    if {[dict get $result pass]} {
        set used [lrange $words 0 [expr {$::checked_cycles - 1}]]
        if {[catch {mmdmeas::ring_start $used $::sequence} start]} {
            if {$timing ne "late"} {
                error $start
            }
            dict set result misaligned 1
        } else {
            dict set result ring_start $start
        }
    }
    if {[llength $fb_edges] >= 2} {
        dict set result cycle [expr {([lindex $fb_edges end] - [lindex $fb_edges 0]) / ([llength $fb_edges] - 1)}]
    }

    # P arrival at the divider after each checked fb edge
    set changes [lmap column $bits {
        lmap {time direction} [pumpmeas::crossings $times $column $::half] {set time}
    }]
    set checked_edges [lrange $fb_edges 1 [expr {$::checked_cycles + 1}]]
    dict set result arrivals [mmdmeas::launch_delays $checked_edges $changes]

    # A run whose first fb edge came after the run-in may have lost its last
    # cycles to the stop time, not to the divider. Where it miscounted as
    # well, the fail stands.
    set run_in [expr {[dict get $::start_time $::corner] + 31.0 / $frequency}]
    set miscounts [expr {[dict get $result wrong] + [dict get $result extra] + [dict get $result undecided]}]
    if {![dict get $result pass] && $miscounts == 0 && [llength $fb_edges] && [lindex $fb_edges 0] > $run_in} {
        error [format "first fb edge at %.2f ns, after the run-in of %.2f ns" \
            [expr {[lindex $fb_edges 0] * 1e9}] [expr {$run_in * 1e9}]]
    }

    # fb behind the divider's own register clock, where it still runs
    if {[catch {mmdmeas::mean_delay $mod1_edges $fb_edges} lag]} {
        if {[dict get $result pass]} {
            error $lag
        }
        set lag ""
    }
    dict set result lag $lag
    dict set result bound [arrival_bound $frequency [expr {$lag eq "" ? $::fb_lag : $lag}]]

    # divider supply current over the checked cycles
    set cycles [dict get $result cycles]
    if {[llength $cycles] >= 2} {
        set from [lindex $cycles 0 0]
        set to [lindex $fb_edges [expr {[llength $cycles] + 1}]]
        dict set result current [expr {-[pumpmeas::average $times [dict get $table i(vdd_mmd)] $from $to]}]
    }
    return $result
}

# ------------------------------------------------------------------------------
# one development point
# ------------------------------------------------------------------------------
set results [dict create]
if {[llength $argv] == 2} {
    lassign $argv ghz timing
    set frequency [expr {$ghz * 1e9}]
    set start [cpu_seconds]
    set result [simulate $frequency $timing]
    if {$timing eq "late"} {
        note [format "late arrival %.0f ps against %.0f ps predicted" \
            [expr {[late_arrival $result] * 1e12}] [expr {[lindex [dict get $result cells] 2] * 1e12}]]
    }
    foreach cycle [dict get $result cycles] {
        note [format "  fb %8.3f ns  count %2d  ratio %2d  %s" [expr {[lindex $cycle 0] * 1e9}] {*}[lrange $cycle 1 end]]
    }
    note [format "fb lag %.0f ps, bound %.0f ps, cpu %.1f s" [expr {[dict get $result lag] * 1e12}] \
        [expr {[dict get $result bound] * 1e12}] [expr {[cpu_seconds] - $start}]]
    exit 0
}

# ------------------------------------------------------------------------------
# search
# ------------------------------------------------------------------------------
# The early launch is searched on the grid, its top first, then by halvings
# (mmdmeas::grid_search). The late launch then runs at the early figure, and
# only when it fails there is it searched below that point. A corner whose
# divider counts at the top of the grid with both launches takes two runs.
# A divider that fails at the limit is searched on the steps below it, from
# a floor that must pass, so that its figure is printed.
#
# Both searches assume that a divider which counts at one frequency counts
# at every lower one. A divider that miscounts in a band and counts again
# above it can be reported above that band. The figure's own run and the
# failing run just above it (none at the top of the grid) are the guard, so
# the point reported has counted every cycle and the next one up has not.
proc highest {timing top} {
    if {$top >= 0} {
        lassign [mmdmeas::grid_search 0 $top [list passes $timing]] best
        if {$best ne ""} {
            return $best
        }
        set top -1
    }
    if {$top >= -$::grid_span} {
        lassign [mmdmeas::grid_search -$::grid_span $top [list passes $timing]] best
        if {$best ne ""} {
            return $best
        }
    }
    fail "$timing launch: the divider miscounts at [expr {[frequency -$::grid_span] / 1e9}] GHz, the floor of the search"
}

set best(early) [highest early [expr {$grid_span - 1}]]
if {[passes late $best(early)]} {
    set best(late) $best(early)
} else {
    set best(late) [highest late [expr {$best(early) - 1}]]
}

# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------
# The late figure is searched no higher than the early one. Supply current
# and arrival times are those of the runs at the figure.
set figure [expr {min($best(early), $best(late))}]
set f_max [expr {[frequency $figure] / 1e9}]
set early_run [dict get $results early [frequency $best(early)]]
set late_run [dict get $results late [frequency $best(late)]]
if {![dict exists $early_run current]} {
    fail "no supply current in the early run at [expr {[frequency $best(early)] / 1e9}] GHz"
}
puts [format "f_max_ghz = %.3f" $f_max]
puts [format "f_max_early_ghz = %.3f" [expr {[frequency $best(early)] / 1e9}]]
puts [format "idd_ma = %.4f" [expr {[dict get $early_run current] * 1e3}]]
puts [format "p_arrival_early_ps = %.1f" [expr {[tcl::mathfunc::min {*}[dict get $early_run arrivals]] * 1e12}]]
puts [format "p_arrival_late_ps = %.1f" [expr {[late_arrival $late_run] * 1e12}]]
puts [format "p_arrival_bound_ps = %.1f" [expr {[dict get $late_run bound] * 1e12}]]
puts [format "fb_lag_ps = %.1f" [expr {[dict get $early_run lag] * 1e12}]]
puts "cycles_checked = $checked_cycles"
puts "runs = $run_count"
print_times
