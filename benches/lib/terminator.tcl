# Terminator, replica and reference measurements for the EPIDOT benches

source [file join [file dirname [info script]] ngspice.tcl]
source [file join [file dirname [info script]] supply.tcl]

namespace eval term {
    variable lines {m0 m1 m2 m3 m4 m5 m6 l0 l1 l2}
    variable pad_ff 200f
    variable default_load "Cload_tx pad 0 600f\nCload_preamp pad 0 50f"
    variable skew_ps 100
}

# Thermometer lines of a 5-bit code, as a dict of line name to 0 or 1
proc term::thermometer {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "terminator code must be an integer 0..31, got '$code'"
    }
    set weight4 [expr {$code / 4}]
    set weight1 [expr {$code % 4}]
    set result [dict create]
    for {set k 0} {$k < 7} {incr k} { dict set result m$k [expr {$k < $weight4}] }
    for {set k 0} {$k < 3} {incr k} { dict set result l$k [expr {$k < $weight1}] }
    return $result
}

# Port list of the terminator or the replica with its thermometer nets named by leg
proc term::line_nets {} {
    variable lines
    set nets {}
    foreach leg {pu pd} { foreach line $lines { lappend nets ${leg}_$line } }
    return $nets
}

# Static bench sources that hold both codes on the lines
proc term::code_sources {pu_code pd_code} {
    set vdd [spice::vdd]
    set text {}
    foreach leg {pu pd} code [list $pu_code $pd_code] {
        dict for {line on} [term::thermometer $code] {
            lappend text "V${leg}_$line ${leg}_$line 0 [expr {$on ? $vdd : 0}]"
        }
    }
    return [join $text \n]
}

proc term::python {args} {
    return [spice::python terminator {*}$args]
}

# term::dc pu_code pd_code -> dict term_ohm pullup_dev_pct pulldown_dev_pct pullup_ohm pulldown_ohm
proc term::dc {pu_code pd_code} {
    set vdd [spice::vdd]
    set name terminator_dc_${pu_code}_$pd_code
    set data [spice::datafile $name]
    set body "
Vsupply vddq 0 $vdd
Vground vss 0 0
Ven en 0 $vdd
Vpad pad 0 [expr {$vdd / 2}]
[term::code_sources $pu_code $pd_code]
Xterm pad en [term::line_nets] vddq vss terminator
.control
set wr_singlescale
set wr_vecnames
dc Vpad 0 $vdd [expr {$vdd / 200.0}]
let pullup = -i(Vsupply)
let pulldown = i(Vground)
wrdata $data pullup pulldown
echo \"FIG swept = 1\"
.endc
"
    spice::run $name $body
    return [term::python dc $data $vdd]
}

# Estimated load of the tx_driver (off) and the preamp input, used when the caller passes none
proc term::default_load {} {
    variable default_load
    return $default_load
}

# term::return_loss pu_code pd_code ?pad_load? -> dict return_loss_db return_loss_freq_mhz (worst from 50 to 800 MHz against 50 ohm)
proc term::return_loss {pu_code pd_code {pad_load ""}} {
    variable pad_ff
    if {$pad_load eq ""} { set pad_load [term::default_load] }
    set vdd [spice::vdd]
    set name terminator_rl_${pu_code}_$pd_code
    set data [spice::datafile $name]
    set body "
[join [supply::lines] \n]
.option klu
Vground vss vssq 0
Ven en 0 $vdd
[term::code_sources $pu_code $pd_code]
Xterm pad en [term::line_nets] vddq vss terminator
Cpad pad vss $pad_ff
$pad_load
Iprobe 0 pad dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
ac lin 151 50meg 800meg
let zreal = real(v(pad))
let zimag = imag(v(pad))
wrdata $data zreal zimag
echo \"FIG swept = 1\"
.endc
"
    spice::run $name $body
    return [term::python return_loss $data 50e6 800e6 50]
}

# Board channel from the controller to the pad: the project's ladder, which make channel writes
proc term::channel {near far} {
    set path [file join [spice::root] spice levels channel.spice]
    if {![file exists $path]} {
        error "no channel ladder at $path (make channel writes it)"
    }
    return [list [spice::level channel] "Xchannel $near $far channel"]
}

# One line's PWL that passes through the updates, with edges of 100 ps into its buffer
proc term::line_pwl {events initial} {
    set points [list 0 $initial]
    set level $initial
    foreach {time value} $events {
        if {$value == $level} continue
        lappend points [format %.4gn $time] $level [format %.4gn [expr {$time + 0.1}]] $value
        set level $value
    }
    return "PWL([join $points { }])"
}

# term::glitch pu_code pd_code ?boundaries {4 8 .. 28}? ?pad_load? -> dict glitch_mv glitch_at_ns glitch_case_count
proc term::glitch {pu_code pd_code {boundaries {4 8 12 16 20 24 28}} {pad_load ""}} {
    variable lines
    variable pad_ff
    variable skew_ps
    if {$pad_load eq ""} { set pad_load [term::default_load] }
    set vdd [spice::vdd]
    set name terminator_glitch_${pu_code}_$pd_code
    set data [spice::datafile $name]
    lassign [term::channel near pad] include instance

    # Each leg steps up and back across every boundary in turn, with the pad held high and then
    # low. The first update waits 30 ns after a level change for the channel's slow tail.
    set spacing 6.0
    set time 4.0
    set updates {}
    set controller {}
    set codes [dict create pu $pu_code pd $pd_code]
    set history [dict create pu [list 0 $pu_code] pd [list 0 $pd_code]]
    foreach level {1 0} {
        lappend controller [format %.4gn $time] [expr {(1 - $level) * $vdd}] \
            [format %.4gn [expr {$time + 0.15}]] [expr {$level * $vdd}]
        set time [expr {$time + 30.0}]
        foreach leg {pu pd} {
            foreach boundary $boundaries {
                foreach code [list [expr {$boundary - 1}] $boundary [expr {$boundary - 1}]] step {0 1 1} {
                    dict lappend history $leg $time $code
                    if {$step} { lappend updates $time }
                    set time [expr {$time + $spacing}]
                }
            }
            dict lappend history $leg $time [dict get $codes $leg]
            set time [expr {$time + 12.0}]
        }
    }
    set stop $time

    # line drivers, the weight-4 line leads the weight-1 lines by the skew
    set drivers {}
    foreach leg {pu pd} {
        foreach line $lines {
            set events {}
            set initial {}
            foreach {start code} [dict get $history $leg] {
                set on [dict get [term::thermometer $code] $line]
                if {$initial eq ""} { set initial [expr {$on ? 0 : $vdd}]; continue }
                set late [expr {[string index $line 0] eq "l" ? $skew_ps / 1000.0 : 0.0}]
                lappend events [expr {$start + $late}] [expr {$on ? 0 : $vdd}]
            }
            lappend drivers "V${leg}_${line}_in ${leg}_${line}_in 0 [term::line_pwl $events $initial]"
            lappend drivers "X${leg}_${line}_buf ${leg}_${line}_in vss vss vddq vddq ${leg}_$line sky130_fd_sc_hd__inv_2"
        }
    }
    set controller_pwl "PWL(0 0 [join $controller { }])"

    # A tight truncation error tolerance puts the time steps on each update spike and lets them
    # grow to 100 ps between spikes. A fixed 20 ps step took four times the points, and the peaks
    # of both lie within 2 mV of a 5 ps run.
    set body "
.include [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
$include
[join [supply::lines] \n]
.option klu
Vground vss vssq 0
Ven en 0 $vdd
[join $drivers \n]
Xterm pad en [term::line_nets] vddq vss terminator
Cpad pad vss $pad_ff
$pad_load
Vcontroller source 0 $controller_pwl
Rcontroller source near 25
$instance
.option trtol=1
.control
set wr_singlescale
set wr_vecnames
tran 5p ${stop}n 0 100p
wrdata $data v(pad)
echo \"FIG swept = 1\"
.endc
"
    spice::run $name $body
    set events [lmap update $updates { expr {$update * 1e-9} }]
    set result [term::python glitch $data [join $events ,] 0.5e-9 [expr {($spacing - 0.5) * 1e-9}]]
    dict set result glitch_case_count [llength $updates]
    return $result
}

# term::vref_startup -> dict vref_settle_ns vref_current_ua vref_error_mv vref_kick_mv vref_ripple_mv vref_release_ns
proc term::vref_startup {} {
    set vdd [spice::vdd]
    set name terminator_vref
    set data [spice::datafile $name]
    # supply ramp of 10 ns, release at 100 ns, burst from 300 to 380 ns
    set release 100
    set body "
.include [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
Vsupply supply 0 PWL(0 0 10n $vdd)
Rsupply supply vddq 0.5
Vmeter vddq vddq_divider 0
Xvref vref fast vddq_divider 0 vref_divider
Vrelease release 0 PWL(0 0 ${release}n 0 [expr {$release + 0.2}]n $vdd)
Xfast release 0 0 vddq vddq fast sky130_fd_sc_hd__inv_1
Cconsumers vref 0 100f
* The receivers' kickback is stood in for by 10 fF from a full-swing node toggling at the
* 1.6 Gb/s bit rate, about twice the charge that the preamp and strobe inputs return.
Vburst burst 0 PULSE(0 $vdd 300n 50p 50p 575p 1.25n 64)
Xburst burst 0 0 vddq vddq kick sky130_fd_sc_hd__inv_2
Ckick kick vref 10f
.control
set wr_singlescale
set wr_vecnames
tran 50p 400n 0 0.5n
let vhalf = v(vddq_divider) / 2
let current = i(Vmeter)
wrdata $data v(vref) vhalf current
meas tran vref_current avg current from=250n to=300n
let vref_current_ua = vref_current * 1e6
echo \"FIG vref_current_ua = \$&vref_current_ua\"
.endc
"
    set figures [spice::run $name $body]
    set result [term::python vref $data 2e-3 250e-9 300e-9 ${release}e-9 300e-9 380e-9]
    dict set result vref_current_ua [dict get $figures vref_current_ua]
    dict set result vref_release_ns $release
    return $result
}

# term::replica pu_code pd_code -> dict replica_pu_ohm replica_pd_ohm at VDDQ/2 across each half leg
proc term::replica {pu_code pd_code} {
    set vdd [spice::vdd]
    set name terminator_replica_${pu_code}_$pd_code
    set body "
Vsupply vddq 0 $vdd
Vground vss 0 0
Vpu vpu 0 [expr {$vdd / 2}]
Vpd vpd 0 [expr {$vdd / 2}]
[term::code_sources $pu_code $pd_code]
Xreplica vpu vpd [term::line_nets] vddq vss zq_replica
.control
op
let replica_pu_ohm = [expr {$vdd / 2}] / i(Vpu)
let replica_pd_ohm = [expr {$vdd / 2}] / (-i(Vpd))
echo \"FIG replica_pu_ohm = \$&replica_pu_ohm\"
echo \"FIG replica_pd_ohm = \$&replica_pd_ohm\"
.endc
"
    return [spice::run $name $body]
}

# term::pad_cap pu_code pd_code enable -> dict pad_cap_ff (terminator alone at 800 MHz)
proc term::pad_cap {pu_code pd_code enable} {
    set vdd [spice::vdd]
    set name terminator_cap_${pu_code}_${pd_code}_$enable
    set body "
Vsupply vddq 0 $vdd
Vground vss 0 0
Ven en 0 [expr {$enable ? $vdd : 0}]
Vbias bias 0 [expr {$vdd / 2}]
Rbias bias pad 1meg
[term::code_sources $pu_code $pd_code]
Xterm pad en [term::line_nets] vddq vss terminator
Iprobe 0 pad dc 0 ac 1
.control
ac lin 1 800meg 800meg
let admittance = 1 / v(pad)
let pad_cap_ff = imag(admittance) / (2 * pi * 800e6) * 1e15
echo \"FIG pad_cap_ff = \$&pad_cap_ff\"
.endc
"
    return [spice::run $name $body]
}

# term::gate_share pu_code pd_code -> dict pullup_gate_pct pulldown_gate_pct (pass gate's share of a base unit at VDDQ/2)
proc term::gate_share {pu_code pd_code} {
    set vdd [spice::vdd]
    set half [expr {$vdd / 2}]
    set name terminator_share_${pu_code}_$pd_code
    set body "
Vsupply vddq 0 $vdd
Vground vss 0 0
Ven en 0 $vdd
Vpad pad 0 $half
[term::code_sources $pu_code $pd_code]
Xterm pad en [term::line_nets] vddq vss terminator
.control
op
let pullup_gate_pct = 100 * ($vdd - v(xterm.xpu_base.mid)) / $half
let pulldown_gate_pct = 100 * v(xterm.xpd_base.mid) / $half
echo \"FIG pullup_gate_pct = \$&pullup_gate_pct\"
echo \"FIG pulldown_gate_pct = \$&pulldown_gate_pct\"
.endc
"
    return [spice::run $name $body]
}

# term::sweep target_ohm -> dict pullup_ohm_N pulldown_ohm_N for N = 0..31, pullup_code pulldown_code (fractional code at target_ohm)
proc term::sweep {target_ohm} {
    variable lines
    set vdd [spice::vdd]
    set half [expr {$vdd / 2}]
    set name terminator_sweep
    set steps {}
    for {set code 0} {$code < 32} {incr code} {
        foreach leg {pu pd} {
            dict for {line on} [term::thermometer $code] {
                lappend steps "alter V${leg}_$line dc = [expr {$on ? $vdd : 0}]"
            }
        }
        lappend steps "op" \
            "let pullup_ohm_$code = [expr {$vdd - $half}] / (-i(Vsupply))" \
            "let pulldown_ohm_$code = $half / i(Vground)" \
            "echo \"FIG pullup_ohm_$code = \$&pullup_ohm_$code\"" \
            "echo \"FIG pulldown_ohm_$code = \$&pulldown_ohm_$code\""
    }
    set body "
Vsupply vddq 0 $vdd
Vground vss 0 0
Ven en 0 $vdd
Vpad pad 0 $half
[term::code_sources 0 0]
Xterm pad en [term::line_nets] vddq vss terminator
.control
[join $steps \n]
.endc
"
    set figures [spice::run $name $body]

    set data [spice::datafile $name]
    set handle [open $data w]
    puts $handle "code pullup pulldown"
    for {set code 0} {$code < 32} {incr code} {
        puts $handle "$code [dict get $figures pullup_ohm_$code] [dict get $figures pulldown_ohm_$code]"
    }
    close $handle
    return [dict merge $figures [term::python sweep $data $target_ohm]]
}

# term::unit_spread leg units samples -> dict unit_sigma_pct separate_sigma_pct merged_sigma_pct
# expected_sigma_pct merged_to_separate_sigma merged_to_separate_mean separate_to_unit_mean
proc term::unit_spread {leg units samples} {
    if {$leg ni {pu pd}} { error "leg must be pu or pd, got '$leg'" }
    if {![string is integer -strict $units] || $units < 2} { error "units must be an integer of at least 2" }
    set vdd [spice::vdd]
    set gate [expr {$leg eq "pu" ? 0 : $vdd}]
    set name terminator_spread_$leg

    # Every sample is its own instance, so the kit draws its mismatch afresh for each one.
    # The header's mismatch switch is overridden, so the check runs at any corner.
    set text [list ".param MC_MM_SWITCH=1" "Vsupply vddq 0 $vdd" "Vgate gate 0 $gate" "Vpad pad 0 [expr {$vdd / 2}]"]
    set control {}
    for {set k 0} {$k < $samples} {incr k} {
        lappend text "Vsingle$k pad single$k 0" "Xsingle$k gate single$k vddq 0 terminator_unit_$leg"
        lappend text "Vseparate$k pad separate$k 0"
        for {set j 0} {$j < $units} {incr j} {
            lappend text "Xseparate${k}_$j gate separate$k vddq 0 terminator_unit_$leg"
        }
        lappend text "Vmerged$k pad merged$k 0" "Xmerged$k gate merged$k vddq 0 terminator_unit_$leg units=$units"
        foreach group {single separate merged} {
            lappend control "let value = i(V$group$k)" "echo \"FIG ${group}_$k = \$&value\""
        }
    }
    set body [join [list {*}$text ".control" "op" {*}$control ".endc"] \n]
    set figures [spice::run $name $body]

    set data [spice::datafile $name]
    set handle [open $data w]
    puts $handle "sample single separate merged"
    for {set k 0} {$k < $samples} {incr k} {
        set row [list $k]
        foreach group {single separate merged} {
            if {![dict exists $figures ${group}_$k]} { error "$name lost $group at sample $k" }
            lappend row [dict get $figures ${group}_$k]
        }
        puts $handle [join $row " "]
    }
    close $handle
    return [term::python spread $data $units]
}
