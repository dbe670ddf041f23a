# ==============================================================================
# bench_common.tcl               set-up shared by the sign-off benches
# ==============================================================================
# A bench sets bench_name and then sources this file. Scripts in at_fail run,
# and processes in background are killed, before a failing bench exits.

set background {}
set at_fail    {}
set bench_wall_start [clock milliseconds]

# ------------------------------------------------------------------------------
# messages
# ------------------------------------------------------------------------------
proc fail {message} {
    puts stderr "$::bench_name: $message"
    foreach script $::at_fail {
        catch {uplevel #0 $script}
    }
    foreach pid $::background {
        catch {exec pkill -P $pid}
        catch {exec kill $pid}
    }
    exit 1
}

proc note {message} {
    puts stderr $message
}

# ------------------------------------------------------------------------------
# environment and files
# ------------------------------------------------------------------------------
proc require_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "environment variable $name is not set"
    }
    return $::env($name)
}

proc require_number {name} {
    set value [require_env $name]
    if {![string is double -strict $value]} {
        fail "environment variable $name is not a number: \"$value\""
    }
    return $value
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
    if {[catch {open $path w} channel]} {
        fail "cannot write $path"
    }
    puts $channel $text
    close $channel
}

# The corner as signoff hands it to a command: run folder, header, netlist,
# corner name, process, supply and temperature.
proc signoff_setup {} {
    set ::run_dir [require_env SIGNOFF_DIR]
    set ::header  [require_env SIGNOFF_HEADER]
    set ::netlist [require_env SIGNOFF_NETLIST]
    set ::corner  [require_env SIGNOFF_CORNER]
    set ::process [require_env SIGNOFF_PROCESS]
    set ::vdd     [require_number SIGNOFF_VDD]
    set ::temp    [require_number SIGNOFF_TEMP]
}

# ------------------------------------------------------------------------------
# CPU and wall time
# ------------------------------------------------------------------------------
# Own CPU and that of every child waited for, from /proc/self/stat. A child
# started in the background is counted by the bench that started it.
proc cpu_seconds {} {
    set stat [read_text /proc/self/stat]
    set fields [split [string trim [string range $stat [string last ")" $stat]+1 end]]]
    set ticks 0
    foreach index {11 12 13 14} {
        set value [lindex $fields $index]
        if {![string is integer -strict $value]} {
            fail "cannot read the CPU time from /proc/self/stat"
        }
        incr ticks $value
    }
    return [expr {$ticks / double([exec getconf CLK_TCK])}]
}

proc print_times {{background_seconds 0}} {
    puts [format "cpu_min = %.2f" [expr {([cpu_seconds] + $background_seconds) / 60.0}]]
    puts [format "wall_min = %.2f" [expr {([clock milliseconds] - $::bench_wall_start) / 60000.0}]]
}
