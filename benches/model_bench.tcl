#!/usr/bin/env tclsh
# ==============================================================================
# model_bench.tcl                block fits and phase-domain model of a corner
# ==============================================================================

set bench_name model
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches bench_common.tcl]
source [file join $root benches modelmeas.tcl]

# ------------------------------------------------------------------------------
# bench settings
# ------------------------------------------------------------------------------
# The spectra need at least 32 whole profile periods between the first and
# the last bottom cusp, so the dumps run 34 periods before the register stop.
set periods     34
set min_periods 32

# Figures of run.py that are judged or read beside the rows
set shown {
    loop_cases trim_failures temperatures lock_points_outside bands_min bands_max code_min code_max
    bw_min_mhz bw_max_mhz pm_min_deg pm_sampled_min_deg peaking_max_db
    step_change_low_pct step_change_high_pct
    spread_band spread_gain_count spread_code spread_kvco_mhz_v spread_bw_mhz spread_vtune_v spread_chord_mhz_v
    hk_periods hk_reduction_db hk_peak_hold_db hk_depth_ppm hk_margin_ppm hk_stop_top_ppm
    tri_periods tri_reduction_db tri_peak_hold_db tri_depth_ppm tri_margin_ppm tri_stop_top_ppm
    hk_advantage_db cold_lock_us div_min div_max divider_delay_ps reset_delay_ps
}

# CPU of each stage, as a note
set stage_start [cpu_seconds]
proc stage_done {name} {
    set now [cpu_seconds]
    note [format "model: %-22s %6.1f s CPU" $name [expr {$now - $::stage_start}]]
    set ::stage_start $now
}

signoff_setup
cd $run_dir

# ------------------------------------------------------------------------------
# blocks at this corner
# ------------------------------------------------------------------------------
if {[catch {modelmeas::measure $run_dir} corner_file]} {
    fail "block measurements: $corner_file"
}
note [read_text $corner_file]
foreach {name seconds} [modelmeas::run_cpu] {
    note [format "model: %-22s %6.1f s CPU" $name $seconds]
}
stage_done "block measurements"

# ------------------------------------------------------------------------------
# divide sequences from the shipped RTL
# ------------------------------------------------------------------------------
set sources [lsort [glob [file join $root rtl *.sv]]]
if {[catch {exec iverilog -g2012 -Wall -o tb_dump.vvp [file join $root tb tb_dump.sv] {*}$sources 2>@1} message]} {
    fail "iverilog: $message"
}
set sequences {}
foreach name {hershey_kiss triangular} triangular {0 1} {
    file delete -force $name.txt
    if {[catch {exec vvp -n tb_dump.vvp +dump=$name.txt +periods=$periods +triangular=$triangular 2>@1} message]} {
        fail "dump of the $name profile: $message"
    }
    if {![file exists $name.txt] || [file size $name.txt] == 0} {
        fail "dump of the $name profile wrote nothing"
    }
    lappend sequences [file normalize $name.txt]
}
stage_done "divide sequences"

# ------------------------------------------------------------------------------
# model
# ------------------------------------------------------------------------------
file mkdir spectra
if {[catch {exec python3 [file join $root model run.py] $corner_file {*}$sequences \
        --min-periods $min_periods --sequencer [file join $root rtl lilac_sequencer.sv] \
        --spectra spectra 2>@1} output]} {
    fail "model/run.py: $output"
}
set figures [dict create]
foreach line [split $output \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
        if {[dict exists $figures $name]} {
            fail "model/run.py printed $name twice"
        }
        dict set figures $name $value
    } elseif {[string trim $line] ne ""} {
        puts stderr $line
    }
}
stage_done "model"

# ------------------------------------------------------------------------------
# noise
# ------------------------------------------------------------------------------
# The noise procedures run in a folder of their own, because their decks
# share names with the block decks. They take the filter as fitted here, and
# the band, chord, lock point and trimmed pump code of the model's searched
# band with the tank common mode that the oscillator runs probed, in place of
# their own search.
source [file join $root benches noise.tcl]
set filter {}
foreach {name scale} {r1_ohm 1 c1_pf 1e-12 c2_pf 1e-12 r3_ohm 1 c3_pf 1e-12} {
    if {![regexp -line "^$name\\s+(\\S+)\\s*$" [read_text $corner_file] -> value]
            || ![string is double -strict $value] || $value <= 0} {
        fail "corner file holds no $name"
    }
    lappend filter [expr {$value * $scale}]
}
set noise::filter $filter
foreach name {spread_band spread_code spread_vtune_v spread_chord_mhz_v} {
    if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
        fail "model/run.py printed no $name"
    }
}
if {[catch {modelmeas::tank_common $temp} common]} {
    fail $common
}
set noise::given [dict create band [dict get $figures spread_band] \
    frequency [expr {$noise::ratio * $noise::reference_hz}] \
    chord [expr {[dict get $figures spread_chord_mhz_v] * 1e6}] \
    lock [dict get $figures spread_vtune_v] common $common code [dict get $figures spread_code]]
file mkdir noise
cd noise
noise::write_text .spiceinit "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"
if {[catch {noise::estimate $header $netlist $vdd} result]} {
    fail "noise: $result"
}
cd $run_dir
stage_done "noise"
set noise_figures [dict create]
foreach line [split [dict get $result figures] \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
        if {[dict exists $figures $name] || [dict exists $noise_figures $name]} {
            fail "noise estimate printed $name twice"
        }
        dict set noise_figures $name $value
    } elseif {[string trim $line] ne ""} {
        puts stderr $line
    }
}
if {![dict exists $noise_figures jitter_ps]} {
    fail "noise estimate printed no jitter"
}
dict for {name value} $noise_figures {
    if {![string is double -strict $value]} {
        fail "noise estimate printed $name = $value"
    }
}
dict set noise_figures noise_band [dict get $result band]
dict set noise_figures noise_pump_code [dict get $result code]
dict set noise_figures noise_lock_vtune_v [dict get $result lock]

# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------
foreach name $shown {
    if {![dict exists $figures $name]} {
        fail "model/run.py printed no $name"
    }
    set value [dict get $figures $name]
    if {![string is double -strict $value]} {
        fail "model/run.py printed $name = $value"
    }
    puts "$name = $value"
}
foreach {name value} [modelmeas::figures] {
    puts "$name = $value"
}
dict for {name value} $noise_figures {
    puts "$name = $value"
}
print_times
