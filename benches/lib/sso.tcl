# Simultaneous switching bench procedures: a byte's nine pins on the supply network, read and write

source [file join [file dirname [info script]] supply.tcl]
source [file join [file dirname [info script]] lane.tcl]

namespace eval sso {
    variable ui 625e-12
    variable max_step 20e-12
    variable pad_cap 200f

    # Bits a segment: PRBS7 word on all pins, independent phases, package resonance runs, victim
    # held high then low. EPIDOT_SSO_PRBS lengthens the first for the long run.
    variable lengths {prbs 16 phases 8 resonance 0 hold 16}

    # first launch of a read pair and of a written bit, after the operating point's ramp-in
    variable read_launch 1.0e-9
    variable write_launch 1.0e-9

    # Held codes of the CI run of commit 1888ed1 (calibration bench, logic on the model): the
    # terminators sit at the codes that the link finds at the corner.
    variable held_codes {tt {12 12} ss {19 21} ff {6 5}}

    variable victim dq4
    variable pins {dq0 dq1 dq2 dq3 dqs dq4 dq5 dq6 dq7}
}

proc sso::log {message} {
    puts stderr "sso: $message"
}

proc sso::lengths {} {
    variable lengths
    set result $lengths
    if {[info exists ::env(EPIDOT_SSO_PRBS)]} {
        if {![string is integer -strict $::env(EPIDOT_SSO_PRBS)] || $::env(EPIDOT_SSO_PRBS) < 8} {
            error "EPIDOT_SSO_PRBS must be a bit count of at least 8"
        }
        dict set result prbs $::env(EPIDOT_SSO_PRBS)
    }
    return $result
}

proc sso::lengths_option {lengths} {
    set items {}
    dict for {name count} $lengths { lappend items $name=$count }
    return [join $items ,]
}

# Bits of one run of the resonance pattern, from the package and the decoupling in supply.spice
proc sso::resonance_run {} {
    set pads [sso::supply_parameter pads]
    set tiles [sso::supply_parameter tiles]
    # both rails' pads in series with the board's capacitor, against about 0.83 pF a decap tile
    set henry [expr {2 * 1.5e-9 / $pads + 0.5e-9}]
    set farad [expr {$tiles * 0.83e-12}]
    return [dict get [spice::python sso run --henry $henry --farad $farad] run]
}

proc sso::patterns {lengths run} {
    variable pins
    set text [spice::python_output sso patterns --lengths [sso::lengths_option $lengths] --run $run]
    set result [dict create]
    foreach {all pin bits} [regexp -all -inline -line {^(\w+) ([01]+)$} $text] {
        dict set result $pin [split $bits {}]
    }
    foreach pin $pins {
        if {![dict exists $result $pin]} { error "model.sso patterns gave no bits for $pin" }
    }
    return $result
}

# A die-side control or clock line, its source on the die's ground, which stands in for an earlier
# serializer stage
proc sso::control {name net initial changes {cell buf_2}} {
    return [lane::control $name $net $initial $changes $cell {vssq vddq} vssq]
}

# Terminator lines of the held codes
proc sso::code_nets {} {
    variable held_codes
    set corner [dict get [spice::corner] name]
    if {![dict exists $held_codes $corner]} { error "no held codes recorded for corner $corner" }
    return [lane::code_nets {*}[dict get $held_codes $corner]]
}

# A parameter of the supply subcircuit as spice/levels/supply.spice sets it
proc sso::supply_parameter {name} {
    set handle [open [file join [spice::root] spice levels supply.spice] r]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\.subckt supply .*$} $text line] || ![regexp "\\m$name=(\\d+)" $line -> value]} {
        error "no $name parameter on the supply subcircuit"
    }
    return $value
}

# One pin: last serializer latch, driver, terminator and pad, with its channel to the controller
proc sso::pin {pin d0 d1 ck ckb oe en codes} {
    variable pad_cap
    set text [list "X${pin}_last $d0 $d1 $ck $ckb ${pin}_serial vddq vssq mux2_latch"]
    lappend text "Cw_${pin}_serial ${pin}_serial vssq 5f \$ estimated wire load"
    lappend text "X${pin}_driver ${pin}_serial $oe ${pin}_pad vddq vssq tx_driver"
    lappend text "X${pin}_term ${pin}_pad $en [join $codes { }] vddq vssq terminator"
    lappend text "C${pin}_pad ${pin}_pad vssq $pad_cap"
    lappend text "X${pin}_channel ${pin}_far ${pin}_pad channel"
    return $text
}

proc sso::head {} {
    set text [list [lane::cell_include] [spice::level channel]]
    lappend text {*}[supply::lines]
    lappend text [supply::vref vref vssq]
    # the victim's receiver input and its bias
    lappend text "Xbias vddq ibias ibias_spare vddq vssq bias_gen"
    return $text
}

proc sso::stop {launch bits} {
    variable ui
    return [expr {$launch + ([llength $bits] + 7) * $ui}]
}

proc sso::transient {text stop name pins} {
    variable max_step
    lappend text ".option klu" ".control" "set wr_vecnames" "set wr_singlescale"
    set waves {v(vddq) v(vssq) v(vref) v(board)}
    foreach pin $pins { lappend waves v(${pin}_pad) v(${pin}_far) }
    lappend text "save [join $waves { }]"
    lappend text "tran 5p $stop 0 $max_step" "rusage trantime tranpoints"
    lappend text "wrdata [file join [spice::workdir] $name.txt] [join $waves { }]"
    lappend text "meas tran board_mean avg v(board) from=0 to=$stop"
    lappend text {echo "FIG board_mean = $&board_mean"} ".endc"
    return [join $text \n]
}

# Reads: each pin's bits through its last latch and driver, the controller terminating
proc sso::read_deck {patterns pins} {
    variable ui
    variable read_launch
    set vdd [spice::vdd]
    set codes [sso::code_nets]
    set text [sso::head]
    set count [llength [dict get $patterns dq0]]
    set stop [sso::stop $read_launch [dict get $patterns dq0]]

    # The 800 MHz clock rises at each pair's launch. A pair changes at the falling edge before,
    # while both input latches are transparent.
    set rise {}
    set fall {}
    for {set j -1} {$read_launch + $j * $ui < $stop} {incr j} {
        set time [expr {$read_launch + $j * $ui}]
        lappend rise [list $time [expr {$j % 2 == 0}]]
        lappend fall [list $time [expr {$j % 2 != 0}]]
    }

    lappend text [sso::control clock ck 1 $rise clkbuf_16]
    lappend text [sso::control clockb ckb 0 $fall clkbuf_16]

    foreach pin $sso::pins {
        # A pin left out keeps its last latch on the clock, so that the clock's edges do not
        # depend on how many pins a deck holds.
        if {$pin ni $pins} {
            lappend text "X${pin}_last vssq vssq ck ckb ${pin}_serial vddq vssq mux2_latch"
            continue
        }
        set bits [dict get $patterns $pin]
        foreach half {0 1} {
            set changes {}
            for {set k $half} {$k < $count} {incr k 2} {
                set pair [expr {$k / 2}]
                lappend changes [list [expr {$read_launch + (2 * $pair - 1) * $ui}] [lindex $bits $k]]
            }
            lappend text [sso::control ${pin}_d$half ${pin}_d$half [lindex $bits $half] [lrange $changes 1 end]]
        }
        lappend text {*}[sso::pin $pin ${pin}_d0 ${pin}_d1 ck ckb vddq vssq $codes]
        lappend text [lane::held_controller $pin [list 0 0] terminate]
    }
    lappend text "Xpreamp $sso::victim\_pad vref outp outn ibias vddq vssq preamp"
    return [list [join $text \n] $stop]
}

# Writes: the controller drives each pin, the terminators at the held codes
proc sso::write_deck {patterns pins} {
    variable ui
    variable write_launch
    set vdd [spice::vdd]
    set codes [sso::code_nets]
    set text [sso::head]
    set stop [sso::stop $write_launch [dict get $patterns dq0]]
    foreach pin $pins {
        set changes {}
        set k 0
        foreach bit [dict get $patterns $pin] {
            lappend changes [list [expr {$write_launch + $k * $ui}] $bit]
            incr k
        }
        lappend text {*}[sso::pin $pin vssq vssq vssq vddq vssq vddq $codes]
        lappend text [lane::held_controller $pin [lane::pwl_points 0 $changes $vdd] drive]
    }
    lappend text "Xpreamp $sso::victim\_pad vref outp outn ibias vddq vssq preamp"
    return [list [join $text \n] $stop]
}

# The decap bank's capacitance, series resistance at the package resonance and leakage, from a
# small-signal run of the supply subcircuit's own tile count
proc sso::decap {} {
    set tiles [sso::supply_parameter tiles]
    set body [join [list "Vdecap rail 0 DC [spice::vdd] AC 1" "Xdecap rail 0 decap units=$tiles" \
        ".control" "op" "let leak = -i(vdecap)" {echo "FIG decap_leakage_ua = $&leak"} \
        "ac lin 3 70e6 72e6" "let z = v(rail) / (-i(vdecap))" "let zr = real(z)" "let zi = imag(z)" \
        "meas ac resistance find zr at=71e6" "meas ac reactance find zi at=71e6" \
        {let farad = -1 / (2 * 3.14159265 * 71e6 * reactance)} \
        {echo "FIG decap_esr_ohm = $&resistance"} {echo "FIG decap_farad = $&farad"} ".endc"] \n]
    set figures [spice::run sso_decap $body]
    return [dict create decap_nf [expr {[dict get $figures decap_farad] * 1e9}] \
        decap_esr_mohm [expr {[dict get $figures decap_esr_ohm] * 1e3}] \
        decap_leakage_ua [expr {[dict get $figures decap_leakage_ua] * 1e6}] decap_tiles $tiles]
}
