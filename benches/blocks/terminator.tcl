# Terminator, replica and reference block bench at one corner

source [file join [file dirname [info script]] .. lib terminator.tcl]

proc bench {} {
    # code sweep of both legs
    set sweep [term::sweep 100]
    for {set code 0} {$code < 32} {incr code} {
        spice::report pullup_ohm_code$code [dict get $sweep pullup_ohm_$code]
        spice::report pulldown_ohm_code$code [dict get $sweep pulldown_ohm_$code]
    }
    spice::report pullup_code_100ohm [dict get $sweep pullup_code]
    spice::report pulldown_code_100ohm [dict get $sweep pulldown_code]

    # the codes that calibration would hold here
    set pu_code [expr {int(round([dict get $sweep pullup_code]))}]
    set pd_code [expr {int(round([dict get $sweep pulldown_code]))}]
    spice::report pu_code $pu_code
    spice::report pd_code $pd_code

    # resistance and linearity
    set dc [term::dc $pu_code $pd_code]
    foreach key {term_ohm pullup_ohm pulldown_ohm pullup_dev_pct pulldown_dev_pct} {
        spice::report $key [dict get $dc $key]
    }
    set share [term::gate_share $pu_code $pd_code]
    spice::report pullup_gate_pct [dict get $share pullup_gate_pct]
    spice::report pulldown_gate_pct [dict get $share pulldown_gate_pct]

    # replica against half a leg
    set replica [term::replica $pu_code $pd_code]
    set pu_match [expr {100.0 * ([dict get $replica replica_pu_ohm] / (2.0 * [dict get $dc pullup_ohm]) - 1.0)}]
    set pd_match [expr {100.0 * ([dict get $replica replica_pd_ohm] / (2.0 * [dict get $dc pulldown_ohm]) - 1.0)}]
    spice::report replica_pu_ohm [dict get $replica replica_pu_ohm]
    spice::report replica_pd_ohm [dict get $replica replica_pd_ohm]
    spice::report replica_pu_match_pct $pu_match
    spice::report replica_pd_match_pct $pd_match

    # pad loading
    spice::report pad_cap_on_ff [dict get [term::pad_cap $pu_code $pd_code 1] pad_cap_ff]
    spice::report pad_cap_off_ff [dict get [term::pad_cap $pu_code $pd_code 0] pad_cap_ff]
    set loss [term::return_loss $pu_code $pd_code]
    spice::report return_loss_db [dict get $loss return_loss_db]
    spice::report return_loss_freq_mhz [dict get $loss return_loss_freq_mhz]

    # code update glitch
    set glitch [term::glitch $pu_code $pd_code]
    foreach key {glitch_mv glitch_at_ns glitch_case_count} {
        spice::report $key [dict get $glitch $key]
    }

    # merged unit groups against separate units under mismatch, with the count of a weight-4 segment
    foreach leg {pu pd} {
        dict for {key value} [term::unit_spread $leg 8 200] { spice::report ${leg}_$key $value }
    }

    # reference start-up
    set vref [term::vref_startup]
    foreach key {vref_settle_ns vref_current_ua vref_error_mv vref_kick_mv vref_ripple_mv vref_release_ns} {
        spice::report $key [dict get $vref $key]
    }
}

if {[catch bench message]} {
    puts stderr "terminator bench failed: $message"
    exit 1
}
