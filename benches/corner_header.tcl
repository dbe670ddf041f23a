#!/usr/bin/env tclsh
# ==============================================================================
# corner_header.tcl              model header of one corner for block decks
# ==============================================================================
# Block development decks include build/dev/CORNER.spice, written here with
# the same corners as the sign-off configuration. Sign-off runs bring their
# own header.

set corners {
    tt   {tt 1.80   27 nom  typical}
    slow {ss 1.71  125 high high}
    fast {ff 1.89  -40 low  low}
}

if {[llength $argv] != 2 || ![dict exists $corners [lindex $argv 0]]} {
    puts stderr "usage: corner_header.tcl tt|slow|fast OUTPUT"
    exit 1
}
lassign $argv corner output
lassign [dict get $corners $corner] process vdd temp rescap rc
set kit $env(PDK_ROOT)/sky130A
set models $kit/libs.tech/combined

set lines [list "* $corner" \
    ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1" \
    ".param process_mc_factor=1" ".param mismatch_factor=1"]
foreach part [list parameters_fet_$process parameters_res_$rescap parameters_cap_$rescap \
        models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
    lappend lines ".include $models/continuous/$part.spice"
}
lappend lines ".include $models/corners/$process.spice" \
    ".include $models/corners/$process/specialized_cells.spice" \
    ".include $models/rescap/res_${rc}__cap_${rc}.spice" \
    ".include $models/rescap/res_${rc}__cap_${rc}__lin.spice" \
    ".option seed=1" ".temp $temp" ".param vdd=$vdd" \
    ".include \"$kit/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\""

foreach line $lines {
    if {[regexp {^\.include "?([^"]+)"?$} $line -> path] && ![file exists $path]} {
        puts stderr "corner_header.tcl: missing $path"
        exit 1
    }
}
set channel [open $output w]
puts $channel [join $lines \n]
close $channel
