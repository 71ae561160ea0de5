#!/usr/bin/env tclsh
# Write-strobe path block bench at the running corner

source [file join [file dirname [info script]] .. lib strobe.tcl]
source [file join [file dirname [info script]] .. lib calibration.tcl]

proc figure {name value} { spice::report $name $value }

# The terminator's held codes, from EPIDOT_CODES (pull-up and pull-down) or from calibration
proc held_codes {} {
    if {[info exists ::env(EPIDOT_CODES)]} {
        if {[llength $::env(EPIDOT_CODES)] != 2} { error "EPIDOT_CODES must hold the pull-up and pull-down codes" }
        return $::env(EPIDOT_CODES)
    }
    set calibration [calibration::run 0]
    return [list [dict get $calibration pu_code] [dict get $calibration pd_code]]
}

if {[catch {
    set receiver [strobe::receiver]
    foreach name {rx_rise_ps rx_fall_ps rx_duty_error_ps rx_bias_ua} {
        figure $name [dict get $receiver $name]
    }

    set gate [strobe::gate_check]
    foreach name {gated_pad_edges gated_ck_edges gated_ck2_edges gated_ck4_edges first_ck2_after_open dividers_ok ck2_delay_ps} {
        figure $name [dict get $gate $name]
    }

    # the gate again at the slowest code, where the line's edges are slowest
    set top [expr {(1 << $strobe::bits) - 1}]
    set gate [strobe::gate_check $top]
    foreach name {gated_ck_edges gated_ck2_edges first_ck2_after_open dividers_ok ck2_delay_ps} {
        figure ${name}_$top [dict get $gate $name]
    }

    set divider [strobe::divider]
    dict for {name value} $divider { figure $name $value }

    # predicted table, the pad driven as in the lane
    lassign [held_codes] pu_code pd_code
    figure pu_code $pu_code
    figure pd_code $pd_code
    set table [strobe::table $pu_code $pd_code]
    foreach name {intrinsic_ps range_ps worst_step_ps monotonic duty_error_ps pulse_width_error_ps prediction_error_ps pulse_error_ps pulses_ok} {
        figure strobe_$name [dict get $table $name]
    }

    # sensitivity at the code nearest a 150 ps data path plus 1.5 UI
    if {[info exists ::env(EPIDOT_STROBE_CODE)]} {
        set code $::env(EPIDOT_STROBE_CODE)
    } else {
        set code [dict get [strobe::model nearest [dict get $table table] [expr {150e-12 + 1.5 * 625e-12}]] code]
    }
    figure sensitivity_code $code
    set sensitivity [strobe::sensitivity $code $pu_code $pd_code [dict get $table loads]]
    foreach name {delay_ps split_ps ps_per_mv ps_per_c thermometer_mv_per_c temp_low temp_high limit_v limit_shift_ps
            limit_linear_ps} {
        figure sensitivity_$name [dict get $sensitivity $name]
    }

    # every code directly, against the prediction
    set sweep [strobe::sweep $pu_code $pd_code]
    foreach name {codes range_ps worst_step_ps monotonic edges_monotonic duty_error_ps pulse_width_error_ps skew_ps delay_min_ps delay_max_ps pulse_error_ps pulses_ok} {
        figure sweep_$name [dict get $sweep $name]
    }
    set check [strobe::model compare [dict get $table table] [dict get $sweep table]]
    dict for {name value} $check { figure $name $value }
    for {set code 0} {$code < (1 << $strobe::bits)} {incr code} {
        figure strobe_ck_rise_${code}_ps [format %.3f [expr {[dict get $sweep ck_rise_$code] * 1e12}]]
        figure strobe_ckb_rise_${code}_ps [format %.3f [expr {[dict get $sweep ckb_rise_$code] * 1e12}]]
    }
} message]} {
    puts stderr "strobe bench failed: $message"
    exit 1
}
