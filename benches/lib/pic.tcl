# Impedance-controller measurements for the EPIDOT benches

source [file join [file dirname [info script]] ngspice.tcl]
source [file join [file dirname [info script]] supply.tcl]
source [file join [file dirname [info script]] logic.tcl]

namespace eval pic {
    variable lines {m0 m1 m2 m3 m4 m5 m6 l0 l1 l2}
    variable slot_ns 20
    variable ramp_mv 12
    variable ramp_pairs 60
    variable stdcells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
}

# The replica's lines for every running count, as epidot_logic's ports give them in Icarus, read and
# checked once a process: both legs at every count 0..31, ten known levels each
proc pic::logic_lines {} {
    variable logic_lines
    if {![info exists logic_lines]} {
        set table [dict get [logic::replica_lines] table]
        foreach leg {pu pd} {
            for {set code 0} {$code < 32} {incr code} {
                if {![dict exists $table $leg $code]} { error "the logic gave no $leg replica lines for count $code" }
                set levels [dict get $table $leg $code]
                if {[llength $levels] != 10 || [lsearch -not -regexp $levels {^[01]$}] >= 0} {
                    error "the logic's $leg replica lines at count $code are '$levels', not ten known levels"
                }
            }
        }
        set logic_lines $table
    }
    return $logic_lines
}

# One leg's lines at a running count, as a list of 0 and 1 in port order m0..m6 l0..l2
proc pic::lines {leg code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "impedance code must be an integer 0..31, got '$code'"
    }
    return [dict get [pic::logic_lines] $leg $code]
}

proc pic::line_nets {} {
    variable lines
    set nets {}
    foreach leg {pu pd} { foreach line $lines { lappend nets ${leg}_$line } }
    return $nets
}

# Bench sources holding both legs at the logic's lines for one count, from the die's vssq as the logic's
# outputs are
proc pic::code_sources {code} {
    variable lines
    set vdd [spice::vdd]
    set text {}
    foreach leg {pu pd} {
        foreach line $lines on [pic::lines $leg $code] {
            lappend text "V${leg}_$line ${leg}_$line vssq [expr {$on ? $vdd : 0}]"
        }
    }
    return [join $text \n]
}

# VREF's divider on its own pads, and the zq pad with its board trace and external resistor
# returning to the board's ground. The controller draws from the die's vddq through Vpic and the
# resistor returns through Vext, so that both currents can be read.
proc pic::surroundings {} {
    return [join [list \
        "Vpic vddq vdd_pic 0" \
        [supply::vref vref vssq] \
        "Cpad zq vssq 200f" \
        "Cboard zq 0 1p" \
        "Rext zq ext_return 200" \
        "Vext ext_return 0 0"] \n]
}

# The byte's supply network. Every deck places it after the controller, so that a mismatch sample
# draws the same values for the controller's devices whatever the network contains. The decks keep
# ngspice's default solver, with Gear integration in the clocked transients. Under KLU the
# start-up deck stalled with the network in this place, and the idle deck took 60 times as long.
proc pic::network {} {
    return [join [supply::lines] \n]
}

# Static controls of the controller, from the die's vssq
proc pic::controls {enable select clock} {
    return [join [list "Ven en vssq $enable" "Vsel sel vssq $select" "Vclk clk vssq $clock"] \n]
}

# The comparator's output load, a gate of the logic on the die's rails
proc pic::up_load {} {
    return "Xload up vssq vssq vddq vddq up_load sky130_fd_sc_hd__inv_1"
}

# The pic level itself, as the calibration decks use it
proc pic::level {} {
    return [join [list [spice::level pic] \
        "Xpic zq vref vpu vpd sel clk up en [pic::line_nets] vdd_pic vssq pic"] \n]
}

# Starting guesses for an operating point, design values of the bench taken near the loop's solution
# at tt; no figure takes them. Without them every op of the loop fell back to gmin stepping, which
# made the replica sweep five times longer. prefix is "xpic." for the level and
# empty for a bench that places pic_core itself.
proc pic::nodesets {prefix} {
    set vdd [spice::vdd]
    set half [expr {$vdd / 2.0}]
    set core ${prefix}xcore.
    return ".nodeset v(zq)=$half v(${prefix}vn)=$half v(${core}gp)=[expr {$vdd - 1.24}] v(${core}gn)=0.85\
        v(${core}xcomparator.q)=0 v(${core}xcomparator.qb)=$vdd"
}

# The pic level's core with the amplifier inputs given, so that a bench can break either loop.
# Without a replica, vpd and vpu are left to the bench.
proc pic::core {amp1_in amp2_in with_replica} {
    set text [list [spice::level pic] "Xcore zq vref vpu vpd vn sel clk up en $amp1_in $amp2_in vdd_pic vssq pic_core"]
    if {$with_replica} {
        lappend text "Xreplica vpu vpd [pic::line_nets] vdd_pic vssq zq_replica"
    }
    return [join $text \n]
}

proc pic::python {args} {
    return [spice::python pic {*}$args]
}

# pic::replica_sweep: no arguments; returns a dict with file (table path), code, vpd, vpu and vref (lists over
# codes 0..31). Each line's source steps through the levels that the logic gives it at counts 0 to 31.
proc pic::replica_sweep {} {
    variable lines
    set vdd [spice::vdd]
    set levels {}
    set alters {}
    foreach leg {pu pd} {
        set values [dict create]
        for {set code 0} {$code < 32} {incr code} {
            foreach line $lines on [pic::lines $leg $code] { dict lappend values $line [expr {$on ? $vdd : 0}] }
        }
        foreach line $lines {
            lappend levels "compose levels_${leg}_$line values [dict get $values $line]"
            lappend alters "  let level = levels_${leg}_$line\[code\]" "  alter v${leg}_$line dc = \$&level"
        }
    }
    # At DC the network only drops the controller's 18 mA across the pads and regulator, under 1 mV
    set body [join [list [pic::surroundings] [pic::level] [pic::nodesets xpic.] [pic::code_sources 0] \
        [pic::controls $vdd 0 0] \
        [pic::network] \
        ".control" \
        {*}$levels \
        "let code = 0" \
        "while code lt 32" \
        {*}$alters \
        "  op" \
        "  let out_vpd = v(vpd)" "  let out_vpu = v(vpu)" "  let out_vref = v(vref)" \
        "  echo \"FIG vpd_\$&code = \$&out_vpd\"" \
        "  echo \"FIG vpu_\$&code = \$&out_vpu\"" \
        "  echo \"FIG vref_\$&code = \$&out_vref\"" \
        "  let code = code + 1" \
        "end" \
        ".endc"] \n]
    set figures [spice::run pic_replica_sweep $body]

    set path [file join [spice::workdir] pic_replica_sweep.txt]
    set handle [open $path w]
    puts $handle "# replica sweep, generated by benches/lib/pic.tcl at corner [dict get [spice::corner] name]"
    puts $handle "# code vpd_V vpu_V vref_V"
    set result [dict create file $path code {} vpd {} vpu {} vref {}]
    for {set code 0} {$code < 32} {incr code} {
        set row [list $code]
        foreach node {vpd vpu vref} {
            if {![dict exists $figures ${node}_$code]} { error "replica sweep lost $node at code $code" }
            set value [dict get $figures ${node}_$code]
            dict lappend result $node $value
            lappend row [format %.6f $value]
        }
        dict lappend result code $code
        puts $handle [join $row " "]
    }
    close $handle
    return $result
}

# Standard-cell buffer on the die's rails, fed from a PWL source with 150 ps edges behind 25 ohm
proc pic::buffered {name net points} {
    return [join [list \
        "V${name}_src ${name}_src 0 PWL($points)" \
        "R${name}_src ${name}_src ${name}_in 25" \
        "X${name}_buf ${name}_in vssq vssq vddq vddq $net sky130_fd_sc_hd__clkbuf_4"] \n]
}

# Comparison clock and alternating selection, one decision a slot (sel changes at the falling edge)
proc pic::slot_sources {slots} {
    variable slot_ns
    set vdd [spice::vdd]
    set half [expr {$slot_ns / 2.0}]
    set clock {0n 0}
    set select {0n 0}
    for {set k 0} {$k < $slots} {incr k} {
        set start [expr {$k * $slot_ns + 2.0}]
        lappend clock ${start}n 0 [expr {$start + 0.15}]n $vdd \
            [expr {$start + $half}]n $vdd [expr {$start + $half + 0.15}]n 0
        set level [expr {($k + 1) % 2 ? $vdd : 0}]
        set previous [expr {$k % 2 ? $vdd : 0}]
        lappend select [expr {$start + $half}]n $previous [expr {$start + $half + 0.15}]n $level
    }
    return [join [list [pic::buffered clk clk [join $clock " "]] [pic::buffered sel sel [join $select " "]]] \n]
}

# pic::comparator_offset: no arguments; returns a dict with offset_pd_mv, offset_pu_mv, hysteresis_pd_mv, hysteresis_pu_mv, delay_ns and step_mv (the ramp step per decision)
proc pic::comparator_offset {} {
    variable slot_ns
    variable ramp_mv
    variable ramp_pairs
    variable stdcells
    set vdd [spice::vdd]

    # Both replica nodes follow one triangle behind the replica's own 200 ohm, and the
    # selection alternates every slot, so each selection meets the ramp in both directions.
    # The triangle is centred on vref from an operating point rather than on VDDQ/2, because
    # the comparator trips near vref and a corner can move vref by more than the ramp's span.
    set slots [expr {4 * $ramp_pairs + 2}]
    set low [expr {-$ramp_mv * 1e-3}]
    set high [expr {$ramp_mv * 1e-3}]
    set turn [expr {(2 * $ramp_pairs + 1) * $slot_ns}]
    set stop [expr {$slots * $slot_ns + 2}]
    set ramp "0n $low [expr {$slot_ns}]n $low ${turn}n $high ${stop}n $low"
    set step [expr {2.0 * $ramp_mv / $ramp_pairs}]

    # Gear integration, because the trapezoidal rule stopped with a too-small time step at a
    # selection edge. The 0.5 ns print step also caps the internal step, and a finer one
    # made the run ten times longer without moving a decision.
    set path [spice::datafile pic_comparator_offset]
    set body [join [list \
        ".include $stdcells" \
        [supply::vref vref vssq] \
        "Vcentre centre 0 [expr {$vdd / 2.0}]" \
        "Vramp ramp centre PWL($ramp)" \
        "Rpd ramp vpd 200" \
        "Rpu ramp vpu 200" \
        [pic::slot_sources $slots] \
        "Xcomparator vpu vpd vref sel clk up vddq vssq zq_comparator" \
        [pic::up_load] \
        [pic::network] \
        ".option method=gear" \
        ".control" \
        "op" \
        "let centre = v(vref)" \
        "alter Vcentre dc = \$&centre" \
        "echo \"FIG vref_op = \$&centre\"" \
        "tran 0.5n ${stop}n" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata $path v(clk) v(sel) v(vpd) v(vpu) v(vref) v(up) v(vddq) v(vssq)" \
        "meas tran vref_mean avg v(vref)" \
        "echo \"FIG vref_mean = \$&vref_mean\"" \
        ".endc"] \n]
    spice::run pic_comparator_offset $body
    set result [pic::python trip $path $vdd $slot_ns]
    dict set result step_mv $step
    return $result
}

# pic::current: optional code (default 16); returns a dict with pic_current_ma averaged over running slots
proc pic::current {{code 16}} {
    variable slot_ns
    variable stdcells
    set vdd [spice::vdd]
    set stop [expr {12 * $slot_ns + 2}]
    set from [expr {4 * $slot_ns + 2}]
    # The current is averaged over eight slots, far longer than the rails' ringing after a clock edge
    set body [join [list ".include $stdcells" [pic::surroundings] [pic::level] [pic::nodesets xpic.] [pic::code_sources $code] \
        "Ven en vssq $vdd" [pic::slot_sources 12] [pic::up_load] \
        [pic::network] \
        ".option method=gear" \
        ".control" \
        "tran 0.5n ${stop}n" \
        "meas tran supply avg i(Vpic) from=${from}n to=${stop}n" \
        "let current_ma = 1000 * supply" \
        "echo \"FIG pic_current_ma = \$&current_ma\"" \
        ".endc"] \n]
    return [spice::run pic_current $body]
}

# pic::idle_current: code; returns a dict with pic_idle_ua, the supply current in idle with the enables
# low and the comparator clock stopped
proc pic::idle_current {{code 16}} {
    variable stdcells
    set vdd [spice::vdd]
    # An operating point alone can leave the comparator's output latch at its metastable point, where it
    # drew 144 uA at ff. The latch starts from a decision instead, and the current is averaged over the
    # two halves of a 1 us hold after it, which must agree.
    set latch xpic.xcore.xcomparator
    # Nothing switches in idle, so the network carries only leakage and drops nothing
    set body [join [list ".include $stdcells" [pic::surroundings] [pic::level] [pic::nodesets xpic.] \
        [pic::code_sources $code] [pic::controls 0 0 0] [pic::up_load] \
        ".ic v($latch.q)=0 v($latch.qb)=$vdd" \
        [pic::network] \
        ".control" \
        "tran 0.1n 1u 0 10n" \
        "meas tran first avg i(Vpic) from=10n to=505n" \
        "meas tran second avg i(Vpic) from=505n to=1u" \
        "let first_ua = 1e6 * first" \
        "let second_ua = 1e6 * second" \
        "echo \"FIG pic_idle_first_ua = \$&first_ua\"" \
        "echo \"FIG pic_idle_second_ua = \$&second_ua\"" \
        ".endc"] \n]
    return [spice::run pic_idle $body]
}

# pic::hold_and_copy: no arguments; returns a dict with hold_error_mv, amp2_hold_error_mv, copy_error_pd_pct, copy_error_pu_pct and zq_current_ma
proc pic::hold_and_copy {} {
    set vdd [spice::vdd]

    # The replicas give way to bench sources that are set to the zq voltage, so every
    # mirror output sees exactly the drain voltage of its input device. At DC the network only
    # drops the controller's current across the pads and regulator, under 1 mV.
    set path [spice::datafile pic_copy]
    set body [join [list [pic::surroundings] [pic::core zq vn 0] [pic::nodesets ""] \
        [pic::controls $vdd 0 0] \
        "Vpd_hold vpd 0 [expr {$vdd / 2.0}]" "Vpu_hold vpu 0 [expr {$vdd / 2.0}]" \
        [pic::network] \
        ".control" \
        "op" \
        "let zq_now = v(zq)" \
        "alter Vpd_hold dc = \$&zq_now" \
        "alter Vpu_hold dc = \$&zq_now" \
        "op" \
        "let hold_mv = 1000 * (v(zq) - v(vref))" \
        "let amp2_mv = 1000 * (v(vn) - v(vref))" \
        "let drain_mv = 1000 * (v(vpd) - v(zq))" \
        "echo \"FIG hold_error_mv = \$&hold_mv\"" \
        "echo \"FIG amp2_hold_error_mv = \$&amp2_mv\"" \
        "echo \"FIG drain_match_mv = \$&drain_mv\"" \
        "let i_zq = i(Vext)" "let i_pd = i(Vpd_hold)" "let i_pu = -i(Vpu_hold)" \
        "set wr_vecnames" \
        "let rail_vddq = v(vddq)" "let rail_vssq = v(vssq)" \
        "wrdata $path i_zq i_pd i_pu rail_vddq rail_vssq" \
        ".endc"] \n]
    set figures [spice::run pic_copy $body]
    set copy [pic::python copy $path]
    return [dict merge [dict filter $figures key hold_error_mv amp2_hold_error_mv] $copy]
}

# pic::loop_margin: loop (amp1 or amp2); returns a dict with pm_deg and crossover_mhz of that loop
proc pic::loop_margin {loop} {
    switch -- $loop {
        amp1 { set node zq }
        amp2 { set node vn }
        default { error "loop must be amp1 or amp2, got '$loop'" }
    }
    set vdd [spice::vdd]
    set amp1_in [expr {$loop eq "amp1" ? "loop_in" : "zq"}]
    set amp2_in [expr {$loop eq "amp2" ? "loop_in" : "vn"}]

    # The loop is broken at the amplifier's input gate: 1 GH closes it at DC and opens it
    # at every frequency of interest, and 1 F injects the test signal there.
    set path [spice::datafile pic_loop_$loop]
    set body [join [list [pic::surroundings] [pic::core $amp1_in $amp2_in 1] [pic::nodesets ""] [pic::code_sources 16] \
        [pic::controls $vdd 0 0] \
        "Lbreak $node loop_in 1G" \
        "Cinject loop_in inject 1" \
        "Vinject inject 0 dc 0 ac 1" \
        [pic::network] \
        ".control" \
        "ac dec 40 1k 10G" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata $path v($node) v(loop_in)" \
        "let dc_gain = vdb($node)\[0\]" \
        "echo \"FIG dc_gain_db = \$&dc_gain\"" \
        ".endc"] \n]
    set figures [spice::run pic_loop_$loop $body]
    set result [pic::python margin $path]
    dict set result dc_gain_db [dict get $figures dc_gain_db]
    return $result
}

# pic::startup: optional code (default 16); returns a dict with settle_ns, the time from en rising until zq, vpd and vpu stay within 2 mV
proc pic::startup {{code 16}} {
    set vdd [spice::vdd]
    set stop 3000

    # Steps of up to 5 ns still follow both loops, which cross over near 18 and 44 MHz.
    # A 1 ns step took three times as long and moved settle_ns by 2 ns. The controller's current
    # rises over tens of ns, slowly for the package, so the rails move little.
    set path [spice::datafile pic_startup]
    set body [join [list [pic::surroundings] [pic::level] [pic::code_sources $code] \
        "Ven_src en_src 0 PWL(0n 0 20n 0 20.15n $vdd)" \
        "Ren_src en_src en 25" \
        "Vsel sel vssq 0" "Vclk clk vssq 0" \
        [pic::network] \
        ".option method=gear" \
        ".control" \
        "tran 1n ${stop}n 0 5n" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata $path v(en) v(zq) v(vpd) v(vpu) v(vddq) v(vssq)" \
        "let zq_end = v(zq)\[length(v(zq)) - 1\]" \
        "echo \"FIG zq_end = \$&zq_end\"" \
        ".endc"] \n]
    spice::run pic_startup $body
    return [pic::python settle $path $vdd 2]
}
