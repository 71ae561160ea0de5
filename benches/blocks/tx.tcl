# Read path block bench: mux2_latch, tx_driver, serializer and strobe_tx

source [file join [file dirname [info script]] .. lib ngspice.tcl]

namespace eval tx {
    variable ui 625e-12
    variable edge 50e-12
    variable source_ohm 25
    variable pad_extra 650f
    variable max_step 5e-12
    variable lead_words 2
    variable prbs_bits 64
}

proc tx::standard_cells {} {
    set library [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    return ".include $library"
}

# Clock pair through clock buffers, rising (50 %) at rise_at and every period after.
# clkbuf_16 keeps the clock edge short, because clk to y of mux2_latch counts from the
# 50 % point and a slower edge adds to it.
proc tx::clock_pair {net period rise_at} {
    variable edge
    variable source_ohm
    set vdd [spice::vdd]
    set start [expr {$rise_at - $edge / 2.0}]
    set width [expr {$period / 2.0 - $edge}]
    set lines {}
    foreach suffix {{} b} low [list 0 $vdd] high [list $vdd 0] {
        lappend lines "V${net}${suffix} ${net}${suffix}_source 0 PULSE($low $high $start $edge $edge $width $period)"
        lappend lines "R${net}${suffix} ${net}${suffix}_source ${net}${suffix}_in $source_ohm"
        lappend lines "X${net}${suffix} ${net}${suffix}_in 0 0 vddq vddq ${net}${suffix} sky130_fd_sc_hd__clkbuf_16"
    }
    return [join $lines \n]
}

# Data line through a buffer, from a list of {time level} changes
proc tx::data {net initial changes} {
    variable edge
    variable source_ohm
    set vdd [spice::vdd]
    set level [expr {$initial * $vdd}]
    set points [list 0 $level]
    foreach change $changes {
        lassign $change time bit
        set next [expr {$bit * $vdd}]
        lappend points [expr {$time - $edge / 2.0}] $level [expr {$time + $edge / 2.0}] $next
        set level $next
    }
    return [join [list "V$net ${net}_source 0 PWL([join $points { }])" \
        "R$net ${net}_source ${net}_in $source_ohm" \
        "X$net ${net}_in 0 0 vddq vddq $net sky130_fd_sc_hd__buf_4"] \n]
}

# Pad load of the lane: pad, ESD, terminator, preamp and wiring, then the board trace
proc tx::lane_load {pad far} {
    variable pad_extra
    return [join [list "Cload_$pad $pad 0 $pad_extra" "Xline_$pad $pad $far channel" "Rfar_$pad $far vtt 50"] \n]
}

proc tx::supplies {} {
    set vdd [spice::vdd]
    return "Vsupply vddq 0 $vdd\nVtt vtt 0 [expr {$vdd / 2.0}]"
}

# PRBS7, x^7 + x^6 + 1, from the all-ones state
proc tx::prbs7 {count} {
    set state 0x7f
    set bits {}
    for {set k 0} {$k < $count} {incr k} {
        set bit [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
        set state [expr {(($state << 1) | $bit) & 0x7f}]
        lappend bits $bit
    }
    return $bits
}

# Driver resistance at VDDQ/2, all four segments and one alone
proc tx::driver_dc {} {
    set vdd [spice::vdd]
    set half [expr {$vdd / 2.0}]
    set body [list [tx::supplies] \
        "Vd d 0 $vdd" "Voe oe 0 $vdd" "Vpad pad 0 $half" "Xdriver d oe pad vddq 0 tx_driver" \
        "Vgate_p gate_p 0 0" "Vgate_n gate_n 0 0" "Vseg seg 0 $half" "Xsegment gate_p gate_n seg vddq 0 tx_driver_segment" \
        ".control" "op" \
        "let rpu = v(pad) / i(vpad)" "let seg_pu = v(seg) / i(vseg)" \
        {echo "FIG rpu_ohm = $&rpu"} {echo "FIG segment_pu_ohm = $&seg_pu"} \
        "alter vd dc=0" "alter vgate_p dc=$vdd" "alter vgate_n dc=$vdd" "op" \
        "let rpd = v(pad) / (-i(vpad))" "let seg_pd = v(seg) / (-i(vseg))" \
        {echo "FIG rpd_ohm = $&rpd"} {echo "FIG segment_pd_ohm = $&seg_pd"} \
        ".endc"]
    return [spice::run tx_driver_dc [join $body \n]]
}

# Pad capacitance with the driver off, from the pad admittance
proc tx::pad_capacitance {} {
    set vdd [spice::vdd]
    set body [list [tx::supplies] \
        "Vd d 0 0" "Voe oe 0 0" "Vpad pad 0 DC [expr {$vdd / 2.0}] AC 1" "Xdriver d oe pad vddq 0 tx_driver" \
        ".control" "ac lin 8 100e6 800e6" \
        "let cpad = -imag(i(vpad)) / (2 * pi * real(frequency)) * 1e15" \
        "meas ac cap_100 find cpad at=100e6" "meas ac cap_800 find cpad at=800e6" \
        {echo "FIG pad_cap_off_100mhz_ff = $&cap_100"} {echo "FIG pad_cap_off_800mhz_ff = $&cap_800"} \
        ".endc"]
    return [spice::run tx_pad_cap [join $body \n]]
}

# Last stage at 800 MHz: clk to y into a latch and into the driver, and the driver's edges
proc tx::last_stage {} {
    variable ui
    variable max_step
    set vdd [spice::vdd]
    set half [expr {$vdd / 2.0}]
    set period [expr {2 * $ui}]

    # slow data on the driven stage, so that the pad settles before each edge
    set changes {}
    set level 0
    for {set k 1} {$k <= 3} {incr k} {
        set level [expr {1 - $level}]
        lappend changes [list [expr {$k * 8 * $period}] $level]
    }
    set body [list [tx::standard_cells] [spice::level channel] [tx::supplies] \
        [tx::clock_pair ck $period $ui] [tx::data slow 0 $changes] \
        "Xpattern vddq 0 ck ckb y_pattern vddq 0 mux2_latch" \
        "Xinverse 0 vddq ck ckb y_inverse vddq 0 mux2_latch" \
        "Xdriven slow slow ck ckb y_driven vddq 0 mux2_latch" \
        "Xload_pattern y_pattern 0 ck ckb spare_pattern vddq 0 mux2_latch" \
        "Xload_inverse 0 y_inverse ck ckb spare_inverse vddq 0 mux2_latch" \
        "Voe oe 0 $vdd" "Xdriver y_driven oe pad vddq 0 tx_driver" [tx::lane_load pad far] \
        ".control" "tran 2p [expr {28 * $period}] 0 $max_step"]

    # clk to y, four polarities into a latch and two into the driver
    set start [expr {4 * $period}]
    set first [expr {8 * $period}]
    set second [expr {16 * $period}]
    lappend body \
        "meas tran latch_rise trig v(ck) val=$half td=$start rise=1 targ v(y_pattern) val=$half td=$start rise=1" \
        "meas tran latch_fall trig v(ck) val=$half td=$start fall=1 targ v(y_pattern) val=$half td=$start fall=1" \
        "meas tran inverse_fall trig v(ck) val=$half td=$start rise=1 targ v(y_inverse) val=$half td=$start fall=1" \
        "meas tran inverse_rise trig v(ck) val=$half td=$start fall=1 targ v(y_inverse) val=$half td=$start rise=1" \
        "meas tran driven_rise trig v(ck) val=$half td=$first rise=1 targ v(y_driven) val=$half td=$first rise=1" \
        "meas tran driven_fall trig v(ck) val=$half td=$second rise=1 targ v(y_driven) val=$half td=$second fall=1" \
        "let worst = 0"
    foreach name {latch_rise latch_fall inverse_rise inverse_fall driven_rise driven_fall} {
        lappend body "let worst = worst + ($name - worst) * ($name gt worst)" \
            "let ${name}_ps = $name * 1e12" "echo \"FIG mux_${name}_ps = \$&${name}_ps\""
    }
    lappend body "let worst_ps = worst * 1e12" {echo "FIG mux_clk_to_y_ps = $&worst_ps"} \
        "meas tran clock_low when v(ck)=[expr {0.2 * $vdd}] td=$start rise=1" \
        "meas tran clock_high when v(ck)=[expr {0.8 * $vdd}] td=$start rise=1" \
        "let clock_edge_ps = (clock_high - clock_low) * 1e12" {echo "FIG clock_edge_ps = $&clock_edge_ps"}

    # 20-80 % edges at the pad against the settled levels
    set high_at [expr {16 * $period - $ui}]
    set low_at [expr {24 * $period - $ui}]
    lappend body \
        "meas tran pad_high find v(pad) at=$high_at" "meas tran pad_low find v(pad) at=$low_at" \
        "let low20 = pad_low + 0.2 * (pad_high - pad_low)" "let high80 = pad_low + 0.8 * (pad_high - pad_low)" \
        "meas tran rise20 when v(pad)=low20 rise=1 from=$start" "meas tran rise80 when v(pad)=high80 rise=1 from=$start" \
        "meas tran fall80 when v(pad)=high80 fall=1 from=$start" "meas tran fall20 when v(pad)=low20 fall=1 from=$start" \
        "let rise_ps = (rise80 - rise20) * 1e12" "let fall_ps = (fall20 - fall80) * 1e12" \
        {echo "FIG pad_rise_ps = $&rise_ps"} {echo "FIG pad_fall_ps = $&fall_ps"} \
        {echo "FIG pad_high_v = $&pad_high"} {echo "FIG pad_low_v = $&pad_low"} ".endc"
    return [spice::run tx_last_stage [join $body \n]]
}

# 64 PRBS7 bits through serializer, driver and line, each checked at the far end.
# lead moves ck400 earlier than ck200, and ck800 earlier than ck400, by that time (negative
# for a lag). change is when each word is applied against its capturing ck200 rising edge.
proc tx::prbs {{tag prbs} {lead 0} {change {}}} {
    variable ui
    variable max_step
    variable lead_words
    variable prbs_bits
    set vdd [spice::vdd]
    set half [expr {$vdd / 2.0}]
    set word [expr {8 * $ui}]

    # ck200 rises at word/2 and every word after, and each word is applied by default at
    # the ck200 falling edge before its capture
    if {$change eq {}} { set change [expr {-$word / 2.0}] }
    set bits [tx::prbs7 $prbs_bits]
    set idle [expr {1 - [lindex $bits 0]}]
    set words [expr {$prbs_bits / 8}]
    set stream [concat [lrepeat [expr {8 * $lead_words}] $idle] $bits [lrepeat 8 $idle]]
    set first_rise [expr {$word / 2.0}]
    set body [list [tx::standard_cells] [spice::level channel] [spice::level serializer] [tx::supplies] \
        [tx::clock_pair ck200 $word $first_rise] \
        [tx::clock_pair ck400 [expr {$word / 2}] [expr {$first_rise + $word / 4 - $lead}]] \
        [tx::clock_pair ck800 [expr {$word / 4}] [expr {$first_rise + $word / 8 - 2 * $lead}]]]
    for {set position 0} {$position < 8} {incr position} {
        set changes {}
        for {set index 1} {$index < $lead_words + $words + 1} {incr index} {
            set time [expr {$index * $word + $first_rise + $change}]
            lappend changes [list $time [lindex $stream [expr {8 * $index + $position}]]]
        }
        lappend body [tx::data d$position $idle $changes]
    }
    lappend body \
        "Xserializer d0 d1 d2 d3 d4 d5 d6 d7 ck200 ck200b ck400 ck400b ck800 ck800b serial vddq 0 serializer" \
        "Cw_serial serial 0 5f" "Voe oe 0 $vdd" "Xdriver serial oe pad vddq 0 tx_driver" [tx::lane_load pad far]

    # the first crossing after the capture of the first word starts bit 0, each bit is read
    # at its centre, and the latency runs from that capture to the far end
    set stop [expr {($lead_words + $words + 1) * $word + 6e-9}]
    set search [expr {$lead_words * $word + $first_rise}]
    lappend body ".control" "tran 2p $stop 0 $max_step" \
        "wrdata [file join [spice::workdir] tx_${tag}_far.txt] v(far) v(pad)" \
        "meas tran bit_start when v(far)=$half cross=1 from=$search" \
        "let errors = 0" "let margin = $vdd"
    for {set k 0} {$k < $prbs_bits} {incr k} {
        set sign [expr {[lindex $bits $k] ? 1 : -1}]
        lappend body \
            "let at_$k = bit_start + [expr {($k + 0.5) * $ui}]" \
            "meas tran sample_$k find v(far) at=\$&at_$k" \
            "let eye_$k = $sign * (sample_$k - $half)" \
            "let errors = errors + (eye_$k le 0)" \
            "let margin = margin + (eye_$k - margin) * (eye_$k lt margin)"
    }
    lappend body "let bits = $prbs_bits" "let margin_mv = margin * 1e3" "let latency_ns = (bit_start - $search) * 1e9" \
        "echo \"FIG ${tag}_bits = \$&bits\"" "echo \"FIG ${tag}_errors = \$&errors\"" \
        "echo \"FIG ${tag}_margin_mv = \$&margin_mv\"" "echo \"FIG ${tag}_latency_ns = \$&latency_ns\"" ".endc"
    return [spice::run tx_$tag [join $body \n]]
}

# Strobe against a data pad toggling through the same last stage and driver
proc tx::strobe {} {
    variable ui
    variable max_step
    set vdd [spice::vdd]
    set half [expr {$vdd / 2.0}]
    set period [expr {2 * $ui}]
    set first [expr {8 * $period}]
    set settled [expr {$first + 8 * $period}]
    set body [list [tx::standard_cells] [spice::level channel] [spice::level strobe_tx] [tx::supplies] \
        [tx::clock_pair ck $period $ui] [tx::data slow 0 [list [list $first 1]]] \
        "Voe oe 0 $vdd" "Xstrobe ck ckb oe strobe_pad vddq 0 strobe_tx" [tx::lane_load strobe_pad strobe_far] \
        "Xlast slow 0 ck ckb serial vddq 0 mux2_latch" "Cw_serial serial 0 5f" \
        "Xdriver serial oe data_pad vddq 0 tx_driver" [tx::lane_load data_pad data_far] \
        ".control" "tran 2p [expr {20 * $period}] 0 $max_step" \
        "meas tran clock_rise when v(ck)=$half rise=1 td=$settled" \
        "meas tran data_rise when v(data_pad)=$half rise=1 td=\$&clock_rise" \
        "let strobe_search = data_rise - $ui" \
        "meas tran strobe_rise when v(strobe_pad)=$half rise=1 td=\$&strobe_search" \
        "meas tran strobe_fall when v(strobe_pad)=$half fall=1 td=\$&strobe_rise" \
        "let delay_ps = (data_rise - clock_rise) * 1e12" \
        "let skew_ps = (strobe_rise - data_rise) * 1e12" \
        "let duty_error_ps = (strobe_fall - strobe_rise - $ui) * 1e12" \
        {echo "FIG clock_to_pad_ps = $&delay_ps"} \
        {echo "FIG strobe_skew_ps = $&skew_ps"} {echo "FIG strobe_duty_error_ps = $&duty_error_ps"} ".endc"]
    return [spice::run tx_strobe [join $body \n]]
}

# Serializer timing rule at its edges: faster clocks 150 ps early with the word applied
# 300 ps before capture, then 50 ps late with the next word applied 300 ps after capture
proc tx::tolerance {} {
    variable ui
    set word [expr {8 * $ui}]
    return [dict merge [tx::prbs prbs_early 150e-12 -300e-12] \
        [tx::prbs prbs_late -50e-12 [expr {300e-12 - $word}]]]
}

proc tx::main {steps} {
    set figures [dict create]
    foreach step $steps {
        set began [::clock milliseconds]
        set figures [dict merge $figures [tx::$step]]
        puts stderr [format "tx %s: %.1f s" $step [expr {([::clock milliseconds] - $began) / 1000.0}]]
    }
    dict for {key value} $figures { spice::report $key $value }
}

# The timing-rule check is not in the default set because it doubles the run time
if {[info script] eq $::argv0} {
    set steps {driver_dc pad_capacitance last_stage strobe prbs}
    if {[lindex $::argv 0] eq "tolerance"} { set steps tolerance }
    if {[catch {tx::main $steps} message]} {
        puts stderr "tx bench failed: $message"
        exit 1
    }
}
