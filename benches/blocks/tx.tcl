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

proc tx::cells {} {
    set library [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    return ".include $library"
}

# Clock pair through clock buffers, rising (50 %) at rise_at and every period after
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

# Pad load of the lane: pad, ESD, terminator, preamp and wiring, then the line
proc tx::lane_load {pad far} {
    variable pad_extra
    set vdd [spice::vdd]
    set lines [list "Cload_$pad $pad 0 $pad_extra"]
    if {[file exists [file join [spice::root] spice levels channel.spice]]} {
        lappend lines "Xline_$pad $pad $far channel"
    } else {
        lappend lines "Tline_$pad $pad 0 $far 0 Z0=50 TD=1n"
    }
    lappend lines "Rfar_$pad $far vtt 50"
    return [join $lines \n]
}

proc tx::channel_include {} {
    if {[file exists [file join [spice::root] spice levels channel.spice]]} { return [spice::level channel] }
    return ""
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
    set body [list [tx::cells] [tx::channel_include] [tx::supplies] \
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
    lappend body "let worst_ps = worst * 1e12" {echo "FIG mux_clk_to_y_ps = $&worst_ps"}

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

# 64 PRBS7 bits through serializer, driver and line, each checked at the far end
proc tx::prbs {} {
    variable ui
    variable max_step
    variable lead_words
    variable prbs_bits
    set vdd [spice::vdd]
    set half [expr {$vdd / 2.0}]
    set word [expr {8 * $ui}]

    # ck200 rises at word + word/2 and every word after, data changes at its falling edges
    set bits [tx::prbs7 $prbs_bits]
    set idle [expr {1 - [lindex $bits 0]}]
    set words [expr {$prbs_bits / 8}]
    set stream [concat [lrepeat [expr {8 * $lead_words}] $idle] $bits [lrepeat 8 $idle]]
    set first_rise [expr {$word / 2.0}]
    set body [list [tx::cells] [tx::channel_include] [spice::level serializer] [tx::supplies] \
        [tx::clock_pair ck200 $word $first_rise] \
        [tx::clock_pair ck400 [expr {$word / 2}] [expr {$first_rise + $word / 4}]] \
        [tx::clock_pair ck800 [expr {$word / 4}] [expr {$first_rise + $word / 8}]]]
    for {set position 0} {$position < 8} {incr position} {
        set changes {}
        for {set index 1} {$index < $lead_words + $words + 1} {incr index} {
            lappend changes [list [expr {$index * $word}] [lindex $stream [expr {8 * $index + $position}]]]
        }
        lappend body [tx::data d$position $idle $changes]
    }
    lappend body \
        "Xserializer d0 d1 d2 d3 d4 d5 d6 d7 ck200 ck200b ck400 ck400b ck800 ck800b serial vddq 0 serializer" \
        "Cw_serial serial 0 5f" "Voe oe 0 $vdd" "Xdriver serial oe pad vddq 0 tx_driver" [tx::lane_load pad far]

    # the first crossing after the lead words starts bit 0, each bit is read at its centre
    set stop [expr {($lead_words + $words + 1) * $word + 6e-9}]
    set search [expr {$lead_words * $word + $first_rise}]
    lappend body ".control" "tran 2p $stop 0 $max_step" \
        "wrdata [file join [spice::workdir] tx_prbs_far.txt] v(far) v(pad)" \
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
    lappend body "let bits = $prbs_bits" "let margin_mv = margin * 1e3" "let latency_ns = bit_start * 1e9" \
        {echo "FIG prbs_bits = $&bits"} {echo "FIG prbs_errors = $&errors"} \
        {echo "FIG prbs_margin_mv = $&margin_mv"} {echo "FIG prbs_latency_ns = $&latency_ns"} ".endc"
    return [spice::run tx_prbs [join $body \n]]
}

# Strobe against a data pad driven by the same last stage and driver
proc tx::strobe {} {
    variable ui
    variable max_step
    set vdd [spice::vdd]
    set half [expr {$vdd / 2.0}]
    set period [expr {2 * $ui}]
    set first [expr {8 * $period}]
    set body [list [tx::cells] [tx::channel_include] [spice::level strobe_tx] [tx::supplies] \
        [tx::clock_pair ck $period $ui] [tx::data slow 0 [list [list $first 1]]] \
        "Voe oe 0 $vdd" "Xstrobe ck ckb oe strobe_pad vddq 0 strobe_tx" [tx::lane_load strobe_pad strobe_far] \
        "Xlast slow slow ck ckb serial vddq 0 mux2_latch" "Cw_serial serial 0 5f" \
        "Xdriver serial oe data_pad vddq 0 tx_driver" [tx::lane_load data_pad data_far] \
        ".control" "tran 2p [expr {12 * $period}] 0 $max_step" \
        "meas tran strobe_rise when v(strobe_pad)=$half rise=1 td=$first" \
        "meas tran strobe_fall when v(strobe_pad)=$half fall=1 td=$first" \
        "meas tran data_rise when v(data_pad)=$half rise=1 td=$first" \
        "let skew_ps = (strobe_rise - data_rise) * 1e12" \
        "let duty_error_ps = (strobe_fall - strobe_rise - $ui) * 1e12" \
        {echo "FIG strobe_skew_ps = $&skew_ps"} {echo "FIG strobe_duty_error_ps = $&duty_error_ps"} ".endc"]
    return [spice::run tx_strobe [join $body \n]]
}

proc tx::main {} {
    set figures [dict create]
    foreach step {driver_dc pad_capacitance last_stage strobe prbs} {
        set began [::clock milliseconds]
        set figures [dict merge $figures [tx::$step]]
        puts stderr [format "tx %s: %.1f s" $step [expr {([::clock milliseconds] - $began) / 1000.0}]]
    }
    dict for {key value} $figures { spice::report $key $value }
}

if {[info script] eq $::argv0} {
    if {[catch {tx::main} message]} {
        puts stderr "tx bench failed: $message"
        exit 1
    }
}
