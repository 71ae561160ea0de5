# Whole transistor lane: a write burst and a read burst of PRBS7 through pads and channel

source [file join [file dirname [info script]] lib lane.tcl]
source [file join [file dirname [info script]] lib calibration.tcl]
source [file join [file dirname [info script]] lib strobe.tcl]

proc lane::main {} {
    # impedance codes
    set calibration [calibration::run 0]
    set pu_code [dict get $calibration pu_code]
    set pd_code [dict get $calibration pd_code]
    lane::log "held codes: pull-up $pu_code, pull-down $pd_code"

    # strobe delay and bit slip
    set data_delay [lane::data_delay]
    set choice [lane::delay_code $data_delay]
    set code [dict get $choice code]
    lane::log "data path [format %.1f [expr {$data_delay * 1e12}]] ps, delay code $code, lag [dict get $choice lag] UI, word [dict get $choice word], slip [dict get $choice slip]"

    # stimulus and the transient
    set bits [lane::bursts]
    set deck [lane::deck $pu_code $pd_code $code [dict get $bits write] [dict get $bits read]]
    set start [clock seconds]
    set run [spice::run lane_burst $deck]
    lane::log "transient took [expr {[clock seconds] - $start}] s"

    # figures
    set figures [lane::measure $choice [dict get $bits write] [dict get $bits read] \
        [dict get $run vref_mean] $pd_code]
    foreach key {write_errors read_errors write_bits read_bits write_eye_mv write_eye_ui write_energy_pj} {
        if {![dict exists $figures $key]} { error "no figure $key" }
        spice::report $key [dict get $figures $key]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {lane::main} message]} {
        puts stderr "lane: $message"
        exit 1
    }
}
