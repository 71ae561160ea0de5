#!/usr/bin/env tclsh
# Impedance-controller block bench at one corner

source [file join [file dirname [info script]] .. lib pic.tcl]

proc rename_figures {figures renames} {
    set result [dict create]
    foreach {from to} $renames { dict set result $to [dict get $figures $from] }
    return $result
}

proc main {} {
    set figures [dict create]

    # AMP1 hold error and mirror copy errors
    set figures [dict merge $figures [rename_figures [pic::hold_and_copy] {
        hold_error_mv amp1_hold_error_mv amp2_hold_error_mv amp2_hold_error_mv
        copy_error_pd_pct copy_error_pd_pct copy_error_pu_pct copy_error_pu_pct
        copy_error_pct copy_error_pct zq_current_ma zq_current_ma}]]

    # loop stability
    foreach loop {amp1 amp2} {
        set figures [dict merge $figures [rename_figures [pic::loop_margin $loop] [list \
            pm_deg ${loop}_pm_deg crossover_mhz ${loop}_crossover_mhz dc_gain_db ${loop}_loop_gain_db]]]
    }

    # comparator
    set figures [dict merge $figures [rename_figures [pic::comparator_offset] {
        offset_pd_mv comparator_offset_pd_mv offset_pu_mv comparator_offset_pu_mv
        hysteresis_pd_mv comparator_hysteresis_pd_mv hysteresis_pu_mv comparator_hysteresis_pu_mv
        delay_ns comparator_delay_ns step_mv comparator_step_mv}]]

    # replica sweep
    set sweep [pic::replica_sweep]
    set figures [dict merge $figures [pic::python cross [dict get $sweep file]]]

    # supply current and start-up
    set figures [dict merge $figures [pic::current] [pic::startup]]

    dict for {name value} $figures { spice::report $name $value }
}

if {[catch main message]} {
    puts stderr "pic bench failed: $message"
    exit 1
}
