# Terminator figures on its extracted netlist at one corner, outside CI: the codes for 100 ohm,
# resistance and linearity, and the pad capacitance with the legs on and off. Return loss is
# the calibration bench's, which loads the pad with the real driver and receiver.

set root [file normalize [file join [file dirname [info script]] ..]]
set ::env(EPIDOT_EXTRACTED) terminator
source [file join $root benches lib terminator.tcl]

proc main {} {
    set sweep [term::sweep 100]
    set pu [expr {int(round([dict get $sweep pullup_code]))}]
    set pd [expr {int(round([dict get $sweep pulldown_code]))}]
    spice::report pu_code $pu
    spice::report pd_code $pd

    set dc [term::dc $pu $pd]
    foreach key {term_ohm pullup_ohm pulldown_ohm pullup_dev_pct pulldown_dev_pct} {
        spice::report $key [dict get $dc $key]
    }
    spice::report pad_cap_on_ff [dict get [term::pad_cap $pu $pd 1] pad_cap_ff]
    spice::report pad_cap_off_ff [dict get [term::pad_cap $pu $pd 0] pad_cap_ff]
}

if {[catch main message]} {
    puts stderr "terminator_extracted: $message"
    exit 1
}
