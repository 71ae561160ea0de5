#!/usr/bin/env tclsh
# Write-strobe path block bench at the running corner

source [file join [file dirname [info script]] .. lib strobe.tcl]

proc figure {name value} { spice::report $name $value }

if {[catch {
    set receiver [strobe::receiver]
    foreach name {rx_rise_ps rx_fall_ps rx_duty_error_ps rx_bias_ua} {
        figure $name [dict get $receiver $name]
    }

    set gate [strobe::gate_check]
    foreach name {gated_pad_edges gated_ck_edges gated_ck2_edges gated_ck4_edges first_ck2_after_open dividers_ok ck2_delay_ps} {
        figure $name [dict get $gate $name]
    }

    set divider [strobe::divider]
    dict for {name value} $divider { figure $name $value }

    set sweep [strobe::sweep]
    foreach name {codes range_ps worst_step_ps monotonic duty_error_ps skew_ps delay_min_ps delay_max_ps} {
        figure strobe_$name [dict get $sweep $name]
    }
    for {set code 0} {$code < (1 << $strobe::bits)} {incr code} {
        figure strobe_ck_rise_${code}_ps [format %.3f [expr {[dict get $sweep ck_rise_$code] * 1e12}]]
        figure strobe_ck_fall_${code}_ps [format %.3f [expr {[dict get $sweep ck_fall_$code] * 1e12}]]
    }
} message]} {
    puts stderr "strobe bench failed: $message"
    exit 1
}
