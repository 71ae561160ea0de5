#!/usr/bin/env tclsh
# Write-data receiver block bench

source [file join [file dirname [info script]] .. lib rx.tcl]

set vdd [spice::vdd]
set half [expr {$vdd / 2.0}]
set ui [expr {$rx::period / 2.0}]

# PRBS7 (x^7 + x^6 + 1) from the all-ones seed
proc prbs7 {count} {
    set state 0x7f
    set bits {}
    for {set i 0} {$i < $count} {incr i} {
        set bit [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
        set state [expr {(($state << 1) | $bit) & 0x7f}]
        lappend bits $bit
    }
    return $bits
}

# PWL text for a bit stream, bit k starting at start + k period
proc pwl_bits {bits start period low high rise} {
    set level [expr {[lindex $bits 0] ? $high : $low}]
    set points [list 0 $level]
    set time $start
    foreach bit $bits {
        set next [expr {$bit ? $high : $low}]
        if {$next != $level} {
            lappend points [rx::seconds [expr {$time - $rise / 2.0}]] $level [rx::seconds [expr {$time + $rise / 2.0}]] $next
            set level $next
        }
        set time [expr {$time + $period}]
    }
    return "pwl([join $points { }])"
}

proc timed {name script} {
    set started [clock milliseconds]
    set result [uplevel 1 $script]
    puts stderr "rx bench: $name [expr {([clock milliseconds] - $started) / 1000.0}] s"
    return $result
}

proc figure {name value} { spice::report $name $value }

set figures [dict create]
if {[catch {

# Preamplifier in its real load, with the strobe receiver on the second bias output
set body "[rx::cell_include]
[spice::level rx_data]
Vsupply vddq 0 $vdd
Vsupply_rx vrx 0 $vdd
Vsupply_bias vbias 0 $vdd
Venable enable_source 0 $vdd
Renable enable_source enable_input 50
Xenable enable_input 0 0 vddq vddq en sky130_fd_sc_hd__buf_2
Xbias en ib0 ib1 vbias 0 bias_gen
Vibmeter ib0 ibrx 0
Xvref vref 0 vddq 0 vref_divider
Xstrobe 0 vref ib1 en 0 strobe_out vddq 0 strobe_rx

Vpadsource padsource 0 dc $half ac 1
Rpadsource padsource padmeter 50
Vpadmeter padmeter pad 0

Xrx pad vref 0 0 0 0 ibrx qr0 qr1 qr2 qr3 qf0 qf1 qf2 qf3 vrx 0 rx_data

.control
op
let preamp_ma = (-i(vsupply_rx) + i(vibmeter)) * 1000
let bias_ua = i(vibmeter) * 1e6
let out_cm = (v(xrx.outp) + v(xrx.outn)) / 2
let tail_v = v(xrx.xpreamp.tail)
echo \"FIG preamp_ma = \$&preamp_ma\"
echo \"FIG bias0_ua = \$&bias_ua\"
echo \"FIG preamp_out_cm = \$&out_cm\"
echo \"FIG preamp_tail_v = \$&tail_v\"

ac dec 40 1e7 2e10
let gain = abs(v(xrx.outp) - v(xrx.outn)) / abs(v(pad))
let cin = imag(i(vpadmeter) / v(pad)) / (2 * pi * frequency)
meas ac preamp_gain find gain at=1e7
let corner_gain = preamp_gain / sqrt(2)
meas ac preamp_bw when gain=corner_gain fall=1
meas ac cin_value find cin at=2e8
let bw_ghz = preamp_bw / 1e9
let cin_ff = cin_value * 1e15
echo \"FIG preamp_gain = \$&preamp_gain\"
echo \"FIG preamp_bw_ghz = \$&bw_ghz\"
echo \"FIG preamp_cin_ff = \$&cin_ff\"
.endc
"
set figures [dict merge $figures [timed preamp { spice::run [rx::name rx_preamp] $body }]]

# Slicer, data path and bias from the procedures that the link uses
set slicer [timed rx::slicer { rx::slicer }]
dict for {key value} $slicer { dict set figures slicer_$key $value }
dict set figures data_delay_ps [format %.4f [expr {1e12 * [timed rx::data_delay { rx::data_delay }]}]]
set sensitivity [timed rx::data_sensitivity { rx::data_sensitivity }]
dict for {key value} $sensitivity { dict set figures data_$key $value }
set figures [dict merge $figures [timed rx::bias_wake { rx::bias_wake }]]

# PRBS7 burst through rx_data, clocked as in the lane: the slicer units' clock chain and the
# two dividers, released from reset 5 ns before the first strobe edge. Each bit reaches the
# slicer inputs at the centre of its slicer's aperture. The pad swings 0.4 V, well under the
# write swing, so that the burst also shows some margin.
set lead 8
set data_bits 32
set tail 8
set swing 0.2
set pad_edge 150e-12
set sent {}
for {set i 0} {$i < $lead} {incr i} { lappend sent [expr {$i % 2}] }
set sent [concat $sent [prbs7 [expr {$data_bits + $tail}]]]

set first_edge 30e-9
set periods 26
set release [expr {$first_edge - 5e-9}]
set stop [expr {$first_edge + $periods * $rx::period + 1e-9}]
set clock_delay [expr {([dict get $slicer ck_delay_s] + [dict get $slicer ckb_delay_s]) / 2.0}]
set centre [expr {([dict get $slicer aperture_start_ps] + [dict get $slicer aperture_end_ps]) / 2.0e12}]
set bit0 [expr {$first_edge + $clock_delay + $centre - [dict get $figures data_delay_ps] * 1e-12 - $ui / 2.0}]
set pad_wave [pwl_bits $sent $bit0 $ui [expr {$half - $swing}] [expr {$half + $swing}] $pad_edge]
set reset_points [list 0 $vdd [rx::seconds [expr {$release - 50e-12}]] $vdd [rx::seconds [expr {$release + 50e-12}]] 0]

set body "[rx::cell_include]
[spice::level rx_data]
Vsupply vddq 0 $vdd
Vsupply_rx vrx 0 $vdd
Vsupply_bias vbias 0 $vdd
Venable enable_source 0 pwl(0 0 0.5n 0 0.6n $vdd)
Renable enable_source enable_input 50
Xenable enable_input 0 0 vddq vddq en sky130_fd_sc_hd__buf_2
Xbias en ib0 ib1 vbias 0 bias_gen
Xvref vref 0 vddq 0 vref_divider
Xstrobe 0 vref ib1 en 0 strobe_out vddq 0 strobe_rx

Vpadsource padsource 0 $pad_wave
Rpadsource padsource pad 50
Cpad pad 0 $rx::pad_cap

[rx::clock_source clock [expr {$periods + 1}] $first_edge]
[join [rx::clock_chain {} clock ck ckb] \n]
Vreset reset_source 0 pwl([join $reset_points { }])
Rreset reset_source reset_input 50
Xreset reset_input 0 0 vddq vddq reset sky130_fd_sc_hd__buf_2
Xdivide2 ck reset ck2 ck2b vddq 0 clk_div2
Xdivide4 ck2 reset ck4 ck4b vddq 0 clk_div2
Xdummy ckb vddq dummyq dummyqb vddq 0 clk_div2
Cw_ck ck 0 10f
Cw_ckb ckb 0 10f
Cw_ck2 ck2 0 8f
Cw_ck4 ck4 0 8f

Xrx pad vref ck ckb ck2 ck4 ib0 qr0 qr1 qr2 qr3 qf0 qf1 qf2 qf3 vrx 0 rx_data

.control
tran 2p $stop 0 10p
[rx::write_waves [file join [spice::workdir] [rx::name rx_prbs].txt] {v(ck4) v(qr0) v(qr1) v(qr2) v(qr3) v(qf0) v(qf1) v(qf2) v(qf3)}]
meas tran pad_high max v(pad)
echo \"FIG pad_high = \$&pad_high\"
.endc
"
timed burst { spice::run [rx::name rx_prbs] $body }
set figures [dict merge $figures [rx::python burst [file join [spice::workdir] [rx::name rx_prbs].txt] \
    --vdd $vdd --bits [join $sent {}] --first-word 1 --last-word 5]]

} message]} {
    puts stderr "rx bench failed: $message"
    exit 1
}

dict for {key value} $figures { figure $key $value }
