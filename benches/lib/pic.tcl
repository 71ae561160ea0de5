# Impedance-controller measurements for the EPIDOT benches

source [file join [file dirname [info script]] ngspice.tcl]

namespace eval pic {
    variable lines {m0 m1 m2 m3 m4 m5 m6 l0 l1 l2}
    variable slot_ns 20
    variable ramp_mv 12
    variable ramp_pairs 60
    variable stdcells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
}

# Thermometer lines of a 5-bit code, as a list of 0 and 1 in port order m0..m6 l0..l2
proc pic::thermometer {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "impedance code must be an integer 0..31, got '$code'"
    }
    set result {}
    for {set k 0} {$k < 7} {incr k} { lappend result [expr {$k < $code / 4}] }
    for {set k 0} {$k < 3} {incr k} { lappend result [expr {$k < $code % 4}] }
    return $result
}

proc pic::line_nets {} {
    variable lines
    set nets {}
    foreach leg {pu pd} { foreach line $lines { lappend nets ${leg}_$line } }
    return $nets
}

# Bench sources holding one code on both legs
proc pic::code_sources {code} {
    variable lines
    set vdd [spice::vdd]
    set text {}
    foreach leg {pu pd} {
        foreach line $lines on [pic::thermometer $code] {
            lappend text "V${leg}_$line ${leg}_$line 0 [expr {$on ? $vdd : 0}]"
        }
    }
    return [join $text \n]
}

# Bench supply, reference divider, and the zq pad with its board trace and external resistor.
# The controller draws from vdd_pic and the resistor returns through 0 V sources, so that
# both currents can be read.
proc pic::surroundings {} {
    return [join [list \
        "Vdd vdd 0 [spice::vdd]" \
        "Vpic vdd vdd_pic 0" \
        "Vfast fast 0 0" \
        "Xdivider vref fast vdd 0 vref_divider" \
        "Cpad zq 0 200f" \
        "Cboard zq 0 1p" \
        "Rext zq ext_return 200" \
        "Vext ext_return 0 0"] \n]
}

# The pic level itself, as the calibration decks use it
proc pic::level {} {
    return [join [list [spice::level pic] \
        "Xpic zq vref vpu vpd sel clk up en [pic::line_nets] vdd_pic 0 pic"] \n]
}

# Starting guesses for an operating point. Without them every op of the loop fell back to gmin
# stepping, which made the replica sweep five times longer. prefix is "xpic." for the level.
proc pic::nodesets {prefix} {
    set vdd [spice::vdd]
    set half [expr {$vdd / 2.0}]
    return ".nodeset v(zq)=$half v(${prefix}vn)=$half v(${prefix}gp)=[expr {$vdd - 1.24}] v(${prefix}gn)=0.85\
        v(${prefix}xcomparator.q)=0 v(${prefix}xcomparator.qb)=$vdd"
}

# The pic level's own connections, with the amplifier inputs brought out so that a bench can
# break either loop. Without a replica, vpd and vpu are left to the bench.
proc pic::core {amp1_in amp2_in with_replica} {
    set text [list \
        "Xamp1 $amp1_in vref gp en vdd_pic 0 zq_amp" \
        "Xamp2 $amp2_in vref gn en vdd_pic 0 zq_amp" \
        "Xmirror zq vpd vpu vn gp gn en vdd_pic 0 zq_mirror" \
        "Xcomparator vpu vpd vref sel clk up vdd_pic 0 zq_comparator"]
    if {$with_replica} {
        lappend text "Xreplica vpu vpd [pic::line_nets] vdd_pic 0 zq_replica"
    }
    foreach {net load} {gp 100f gn 60f vn 60f vpd 80f vpu 80f vref 60f zq 50f} {
        lappend text "Cw_$net $net 0 $load"
    }
    return [join $text \n]
}

proc pic::python {args} {
    set here [pwd]
    cd [spice::root]
    set failed [catch {exec python3 -m model.pic {*}$args} output]
    cd $here
    if {$failed} { error "model.pic $args failed: $output" }
    set result [dict create]
    foreach {all key value} [regexp -all -inline -line {^(\w+)\s*=\s*(\S+)\s*$} $output] {
        dict set result $key $value
    }
    if {[dict size $result] == 0} { error "model.pic $args printed no figure: $output" }
    return $result
}

proc pic::datafile {name} {
    set path [file join [spice::workdir] $name.dat]
    file delete -force $path
    return $path
}

# pic::replica_sweep: no arguments; returns a dict with file (table path), code, vpd, vpu and vref (lists over codes 0..31)
proc pic::replica_sweep {} {
    variable lines
    set vdd [spice::vdd]
    set alters {}
    foreach leg {pu pd} {
        foreach line $lines k {0 1 2 3 4 5 6 0 1 2} {
            set weight [expr {[string index $line 0] eq "m" ? "floor(code / 4)" : "code - 4 * floor(code / 4)"}]
            lappend alters "  let level = $vdd * (($weight) gt $k)" "  alter v${leg}_$line dc = \$&level"
        }
    }
    set body [join [list [pic::surroundings] [pic::level] [pic::nodesets xpic.] [pic::code_sources 0] \
        "Ven en 0 $vdd" "Vsel sel 0 0" "Vclk clk 0 0" \
        ".control" \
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

# Standard-cell buffer fed from a PWL source with 150 ps edges behind 25 ohm
proc pic::buffered {name net points} {
    return [join [list \
        "V${name}_src ${name}_src 0 PWL($points)" \
        "R${name}_src ${name}_src ${name}_in 25" \
        "X${name}_buf ${name}_in 0 0 vdd vdd $net sky130_fd_sc_hd__clkbuf_4"] \n]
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
    set slots [expr {4 * $ramp_pairs + 2}]
    set low [expr {$vdd / 2.0 - $ramp_mv * 1e-3}]
    set high [expr {$vdd / 2.0 + $ramp_mv * 1e-3}]
    set turn [expr {(2 * $ramp_pairs + 1) * $slot_ns}]
    set stop [expr {$slots * $slot_ns + 2}]
    set ramp "0n $low [expr {$slot_ns}]n $low ${turn}n $high ${stop}n $low"
    set step [expr {2.0 * $ramp_mv / $ramp_pairs}]

    # Gear integration, because the trapezoidal rule stopped with a too-small time step at a
    # selection edge. The 0.5 ns print step also caps the internal step, and a finer one
    # made the run ten times longer without moving a decision.
    set path [pic::datafile pic_comparator_offset]
    set body [join [list \
        ".include $stdcells" \
        "Vdd vdd 0 $vdd" \
        "Vfast fast 0 0" \
        "Xdivider vref fast vdd 0 vref_divider" \
        "Vramp ramp 0 PWL($ramp)" \
        "Rpd ramp vpd 200" \
        "Rpu ramp vpu 200" \
        [pic::slot_sources $slots] \
        "Xcomparator vpu vpd vref sel clk up vdd 0 zq_comparator" \
        "Xload up 0 0 vdd vdd up_load sky130_fd_sc_hd__inv_1" \
        ".option method=gear" \
        ".control" \
        "tran 0.5n ${stop}n" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata $path v(clk) v(sel) v(vpd) v(vpu) v(vref) v(up)" \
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
    set body [join [list ".include $stdcells" [pic::surroundings] [pic::level] [pic::nodesets xpic.] [pic::code_sources $code] \
        "Ven en 0 $vdd" [pic::slot_sources 12] \
        "Xload up 0 0 vdd vdd up_load sky130_fd_sc_hd__inv_1" \
        ".option method=gear" \
        ".control" \
        "tran 0.5n ${stop}n" \
        "meas tran supply avg i(Vpic) from=${from}n to=${stop}n" \
        "let current_ma = 1000 * supply" \
        "echo \"FIG pic_current_ma = \$&current_ma\"" \
        ".endc"] \n]
    return [spice::run pic_current $body]
}

# pic::hold_and_copy: no arguments; returns a dict with hold_error_mv, amp2_hold_error_mv, copy_error_pd_pct, copy_error_pu_pct and zq_current_ma
proc pic::hold_and_copy {} {
    set vdd [spice::vdd]

    # The replicas give way to bench sources that are set to the zq voltage, so every
    # mirror output sees exactly the drain voltage of its input device.
    set path [pic::datafile pic_copy]
    set body [join [list [pic::surroundings] [pic::core zq vn 0] [pic::nodesets ""] \
        "Ven en 0 $vdd" "Vsel sel 0 0" "Vclk clk 0 0" \
        "Vpd_hold vpd 0 [expr {$vdd / 2.0}]" "Vpu_hold vpu 0 [expr {$vdd / 2.0}]" \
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
        "wrdata $path i_zq i_pd i_pu" \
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
    set path [pic::datafile pic_loop_$loop]
    set body [join [list [pic::surroundings] [pic::core $amp1_in $amp2_in 1] [pic::nodesets ""] [pic::code_sources 16] \
        "Ven en 0 $vdd" "Vsel sel 0 0" "Vclk clk 0 0" \
        "Lbreak $node loop_in 1G" \
        "Cinject loop_in inject 1" \
        "Vinject inject 0 dc 0 ac 1" \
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
    set path [pic::datafile pic_startup]
    set body [join [list [pic::surroundings] [pic::level] [pic::code_sources $code] \
        "Ven_src en_src 0 PWL(0n 0 20n 0 20.15n $vdd)" \
        "Ren_src en_src en 25" \
        "Vsel sel 0 0" "Vclk clk 0 0" \
        ".option method=gear" \
        ".control" \
        "tran 1n ${stop}n" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata $path v(en) v(zq) v(vpd) v(vpu)" \
        "let zq_end = v(zq)\[length(v(zq)) - 1\]" \
        "echo \"FIG zq_end = \$&zq_end\"" \
        ".endc"] \n]
    spice::run pic_startup $body
    return [pic::python settle $path $vdd 2]
}
