#!/usr/bin/env tclsh
# Block benches at the crossings of the specification's ranges that the locked corners leave out.
# Usage: tclsh tools/crossed_corners.tcl ?-j JOBS? ?CROSSING ...?
# Each bench runs once a crossing in build/crossed/CROSSING/BENCH, and the figures that carry a
# budget or a limit are judged and printed as a table, beside a few printed without a bound. A bench
# that fails or prints a figure that isn't a number is a miss, and so is a listed figure that is missing.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set crossings {ss_cold ff_hot_low ss_rc_low ff_rc_high}
set benches {
    calibration benches/calibration.tcl
    link benches/link.tcl
    strobe benches/blocks/strobe.tcl
    rx benches/blocks/rx.tcl
    tx benches/blocks/tx.tcl
    pic benches/blocks/pic.tcl
}

# figure, bench, lowest, highest, what sets the bound
set judged {
    term_ohm calibration 45 55 specification
    pullup_dev_pct calibration {} 15 specification
    pulldown_dev_pct calibration {} 15 specification
    return_loss_db calibration 10 {} specification
    glitch_mv calibration {} 50 specification
    lock_cycles calibration {} 512 specification
    pu_code calibration 2 29 architecture
    pd_code calibration 2 29 architecture
    margin_early_ui link 0.12 {} specification
    margin_late_ui link 0.12 {} specification
    margin_drift_ui link 0.06 {} project
    idle_exit_cycles link {} 16 specification
    rx_rise_ps strobe {} 250 architecture
    rx_fall_ps strobe {} 250 architecture
    strobe_monotonic strobe 1 1 architecture
    strobe_worst_step_ps strobe {} 35 architecture
    dividers_ok strobe 1 1 architecture
    slicer_resolve_ps rx {} 250 architecture
    slicer_rx_offset_sigma_mv rx {} {} printed
    bias_wake_ns rx {} 40 architecture
    preamp_gain rx 2 {} architecture
    preamp_bw_ghz rx 1.2 {} architecture
    rx_prbs_errors rx 0 0 architecture
    mux_clk_to_y_ps tx {} 120 architecture
    pad_rise_ps tx 80 150 architecture
    pad_fall_ps tx 80 150 architecture
    amp1_pm_deg pic 60 {} architecture
    amp2_pm_deg pic 60 {} architecture
}

set jobs 4
set chosen {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set word [lindex $argv $i]
    if {$word eq "-j"} {
        set jobs [lindex $argv [incr i]]
    } elseif {$word in $crossings} {
        lappend chosen $word
    } else {
        puts stderr "crossed: unknown crossing or option '$word' (crossings: $crossings)"
        exit 2
    }
}
if {$chosen ne {}} { set crossings $chosen }

# run queue
set queue {}
foreach crossing $crossings {
    foreach {name script} $benches { lappend queue [list $crossing $name $script] }
}
set running [dict create]

proc start {crossing name script} {
    global root running
    set dir [file join $root build crossed $crossing $name]
    file delete -force $dir
    file mkdir $dir
    set command "tclsh $script > $dir/bench.out 2> $dir/bench.err; echo \$? > $dir/bench.rc"
    set pid [exec env EPIDOT_CORNER=$crossing EPIDOT_WORKDIR=$dir sh -c $command &]
    dict set running $pid [list $crossing $name [file join $dir bench.rc]]
    puts stderr "crossed: started $name at $crossing"
}

while {[llength $queue] || [dict size $running]} {
    while {[llength $queue] && [dict size $running] < $jobs} {
        start {*}[lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    after 5000
    dict for {pid item} $running {
        if {[file exists [lindex $item 2]]} {
            dict unset running $pid
            puts stderr "crossed: finished [lindex $item 1] at [lindex $item 0]"
        }
    }
}

# A bench that exits non-zero, leaves no exit code or prints no figure has failed
proc figures {crossing name} {
    global root
    set dir [file join $root build crossed $crossing $name]
    set handle [open [file join $dir bench.out] r]
    set text [read $handle]
    close $handle
    set code 1
    if {[file exists [file join $dir bench.rc]]} {
        set handle [open [file join $dir bench.rc] r]
        set code [string trim [read $handle]]
        close $handle
    }
    set result [dict create]
    foreach {all key value} [regexp -all -inline -line {^(\w+)\s*=\s*(\S+)\s*$} $text] {
        dict set result $key $value
    }
    set failed [expr {$code ne "0" || [dict size $result] == 0}]
    return [list $result $failed]
}

set misses 0
puts [format "%-12s %-22s %-12s %12s %10s %10s  %s" crossing figure bench value lowest highest verdict]
foreach crossing $crossings {
    foreach {name script} $benches {
        lassign [figures $crossing $name] values failed
        if {$failed} {
            puts [format "%-12s %-22s %-12s %12s %10s %10s  %s" $crossing - $name - - - "MISS: bench failed (see build/crossed/$crossing/$name/bench.err)"]
            incr misses
        }
        foreach {figure bench low high source} $judged {
            if {$bench ne $name} { continue }
            if {![dict exists $values $figure] || ![string is double -strict [dict get $values $figure]]} {
                set verdict "MISS: not printed"
                set value -
                incr misses
            } else {
                set value [dict get $values $figure]
                set verdict ok
                if {($low ne {} && $value < $low) || ($high ne {} && $value > $high)} {
                    set verdict "MISS ($source)"
                    incr misses
                }
            }
            puts [format "%-12s %-22s %-12s %12s %10s %10s  %s" $crossing $figure $name $value $low $high $verdict]
        }
    }
}
puts "crossed_misses = $misses"
