#!/usr/bin/env tclsh
# Write-data receiver block bench

source [file join [file dirname [info script]] .. lib ngspice.tcl]

set vdd [spice::vdd]
set half [expr {$vdd / 2.0}]
set vref $half
set stdcells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]

set ui 625e-12
set edge 150e-12
set clock_edge 50e-12
set swing 0.2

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

proc seconds {value} { return [format %.6e $value] }

# PWL text for a bit stream, each edge centred on a bit boundary
proc pwl_bits {bits start period low high rise} {
    set level [expr {[lindex $bits 0] ? $high : $low}]
    set points [list 0 $level]
    set time $start
    foreach bit $bits {
        set next [expr {$bit ? $high : $low}]
        if {$next != $level} {
            lappend points [seconds [expr {$time - $rise / 2.0}]] $level [seconds [expr {$time + $rise / 2.0}]] $next
            set level $next
        }
        set time [expr {$time + $period}]
    }
    return "pwl([join $points { }])"
}

# PWL text for a clock that toggles count times from first, low or high before it
proc pwl_clock {first count period low high rise {start_high 0}} {
    set level [expr {$start_high ? $high : $low}]
    set points [list 0 $level]
    for {set i 0} {$i < $count} {incr i} {
        set time [expr {$first + $i * $period / 2.0}]
        set next [expr {$level == $high ? $low : $high}]
        lappend points [seconds [expr {$time - $rise / 2.0}]] $level [seconds [expr {$time + $rise / 2.0}]] $next
        set level $next
    }
    return "pwl([join $points { }])"
}

set supplies "
.include $stdcells
[spice::level rx_data]
Vsupply vddq 0 $vdd
Vsupply_rx vrx 0 $vdd
Vsupply_bias vbias 0 $vdd
"

set figures [dict create]
set started [clock milliseconds]

# Preamplifier in its real load
# A second preamp stands in for the strobe receiver on ibias1, since both take it into the same kind of diode.
set body "$supplies
Vensource ensource 0 $vdd
Xenbuffer ensource 0 0 vddq vddq en sky130_fd_sc_hd__buf_2
Xbias en ib0 ib1 vbias 0 bias_gen
Vibmeter ib0 ibrx 0
Xibload vref vref loadp loadn ib1 vbias 0 preamp

Vpadsource padsource 0 dc $vref ac 1
Rpadsource padsource padmeter 50
Vpadmeter padmeter pad 0
Vrefsource refsource 0 $vref
Rrefsource refsource vref 50

Vcksource cksource 0 0
Vckbsource ckbsource 0 $vdd
Xckbuffer cksource 0 0 vddq vddq ck sky130_fd_sc_hd__clkbuf_16
Xckbbuffer ckbsource 0 0 vddq vddq ckb sky130_fd_sc_hd__clkbuf_16
Xdivbuffer cksource 0 0 vddq vddq ckdiv sky130_fd_sc_hd__buf_2

Xrx pad vref ck ckb ckdiv ckdiv ibrx qr0 qr1 qr2 qr3 qf0 qf1 qf2 qf3 vrx 0 rx_data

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
set result [spice::run rx_preamp $body]
set figures [dict merge $figures $result]
set out_cm [dict get $result preamp_out_cm]

# Slicer resolution at 10 mV, with the preamp output impedance and the deserialiser load
set period [expr {2 * $ui}]
set low [expr {$out_cm - 0.005}]
set high [expr {$out_cm + 0.005}]
set first [expr {1.5 * $period}]
set body "$supplies
Vcksource cksource 0 pulse(0 $vdd $first $clock_edge $clock_edge [expr {$ui - $clock_edge}] $period)
Xckbuffer cksource 0 0 vddq vddq ck sky130_fd_sc_hd__clkbuf_16
Vdivsource divsource 0 0
Xdivbuffer divsource 0 0 vddq vddq ckdiv sky130_fd_sc_hd__buf_2

Vinpsource inpsource 0 pulse($low $high [expr {$first + $ui}] $clock_edge $clock_edge [expr {$period - $clock_edge}] [expr {2 * $period}])
Vinnsource innsource 0 pulse($high $low [expr {$first + $ui}] $clock_edge $clock_edge [expr {$period - $clock_edge}] [expr {2 * $period}])
Rinpsource inpsource inp 1.3k
Rinnsource innsource inn 1.3k

Xslicer inp inn ck q qb vddq 0 strongarm
Cw_q q 0 3f
Xdeser q ck ckdiv ckdiv d0 d1 d2 d3 vddq 0 deser4

.control
tran 1p [expr {$first + 6 * $period}] 0 5p
meas tran fall_time trig v(ck) val=$half rise=3 targ v(q) val=$half fall=1 td=[expr {$first + 1.8 * $period}]
meas tran rise_time trig v(ck) val=$half rise=4 targ v(q) val=$half rise=1 td=[expr {$first + 2.8 * $period}]
let resolve_ps = max(rise_time, fall_time) * 1e12
echo \"FIG slicer_resolve_ps = \$&resolve_ps\"
.endc
"
set figures [dict merge $figures [spice::run rx_slicer $body]]

# Slicer offset from kit mismatch samples, each on a slow ramp behind its own source resistors
set samples 20
set ramp_time 75e-9
set ramp_span 0.02
set slicers ""
set trips ""
for {set i 0} {$i < $samples} {incr i} {
    append slicers "Xckbuffer$i cksource 0 0 vddq vddq ck$i sky130_fd_sc_hd__clkbuf_4\n"
    append slicers "Xckinverter$i cksource 0 0 vddq vddq ckn$i sky130_fd_sc_hd__clkinv_2\n"
    append slicers "Rinp$i rampp inp$i 1.1k\nRinn$i rampn inn$i 1.1k\n"
    append slicers "Xslicer$i inp$i inn$i ck$i q$i qb$i vddq 0 strongarm\n"
    append slicers "Xshift$i q$i shift$i ckn$i ck$i vddq 0 deser4_dff\n"
    append trips "meas tran tripp$i find v(inp$i) when v(q$i)=$half rise=1 td=2n\n"
    append trips "meas tran tripn$i find v(inn$i) when v(q$i)=$half rise=1 td=2n\n"
    append trips "echo \"FIG tripp$i = \$&tripp$i\"\necho \"FIG tripn$i = \$&tripn$i\"\n"
}
set body "$supplies
.param MC_MM_SWITCH=1
Vcksource cksource 0 pulse(0 $vdd [expr {$period / 2.0}] $clock_edge $clock_edge [expr {$ui - $clock_edge}] $period)
Vrampp rampp 0 pwl(0 [expr {$out_cm - $ramp_span / 2.0}] $ramp_time [expr {$out_cm + $ramp_span / 2.0}])
Vrampn rampn 0 pwl(0 [expr {$out_cm + $ramp_span / 2.0}] $ramp_time [expr {$out_cm - $ramp_span / 2.0}])
$slicers
.control
tran 5p $ramp_time 0 20p
$trips
.endc
"
set result [spice::run rx_offset $body]
set table [open [file join [spice::workdir] rx_offset_trips.txt] w]
puts $table "# sample inp_volts inn_volts"
for {set i 0} {$i < $samples} {incr i} { puts $table "$i [dict get $result tripp$i] [dict get $result tripn$i]" }
close $table
set here [pwd]
cd [spice::root]
set output [exec python3 -m model.rx offset [file join [spice::workdir] rx_offset_trips.txt]]
cd $here
foreach {all key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
    dict set figures $key $value
}

# Bias generator wake-up and power-down, loaded by two preamp diodes
set on_time 5e-9
set off_time 65e-9
set body "$supplies
Vensource ensource 0 pwl(0 0 [expr {$on_time - 50e-12}] 0 [expr {$on_time + 50e-12}] $vdd [expr {$off_time - 50e-12}] $vdd [expr {$off_time + 50e-12}] 0)
Xenbuffer ensource 0 0 vddq vddq en sky130_fd_sc_hd__buf_2
Xbias en ib0 ib1 vbias 0 bias_gen
Vibmeter ib0 ibload 0
Xload0 vddq vddq load0p load0n ibload vrx 0 preamp
Xload1 vddq vddq load1p load1n ib1 vrx 0 preamp

.control
tran 10p 100n 0 50p
meas tran settled find i(vibmeter) at=[expr {$off_time - 1e-9}]
let target = 0.95 * settled
meas tran enable_at when v(en)=$half rise=1
meas tran ready_at when i(vibmeter)=target rise=1
meas tran off_before avg i(vsupply_bias) from=1n to=4n
meas tran off_after avg i(vsupply_bias) from=90n to=100n
let wake_ns = (ready_at - enable_at) * 1e9
let off_ua = max(-off_before, -off_after) * 1e6
let on_ua = settled * 1e6
echo \"FIG bias_wake_ns = \$&wake_ns\"
echo \"FIG bias_off_ua = \$&off_ua\"
echo \"FIG bias_on_ua = \$&on_ua\"
.endc
"
set figures [dict merge $figures [spice::run rx_bias $body]]

# PRBS7 burst through rx_data
set lead 8
set data_bits 32
set tail 8
set sent {}
for {set i 0} {$i < $lead} {incr i} { lappend sent [expr {$i % 2}] }
set sent [concat $sent [prbs7 [expr {$data_bits + $tail}]]]

set first_edge 30e-9
set rising_edges 26
set release [expr {$first_edge - 5e-9}]
set data_delay 50e-12
set stop [expr {$first_edge + $rising_edges * $period + 1e-9}]
set pad_wave [pwl_bits $sent [expr {$first_edge + $data_delay - $ui / 2.0}] $ui \
    [expr {$vref - $swing}] [expr {$vref + $swing}] $edge]
set ck_wave [pwl_clock $first_edge [expr {2 * $rising_edges}] $period 0 $vdd $clock_edge]
set ckb_wave [pwl_clock $first_edge [expr {2 * $rising_edges}] $period 0 $vdd $clock_edge 1]

# Word m is captured on clk4 rising edge m+2 and holds the bits of strobe periods 4m-1 to 4m+2
set checks {}
set checked 0
for {set word 1} {$word <= 5} {incr word} {
    set capture [expr {$word + 2}]
    for {set bit 0} {$bit < 4} {incr bit} {
        set rise_index [expr {8 * $word - 4 + 2 * $bit}]
        set fall_index [expr {8 * $word - 3 + 2 * $bit}]
        foreach {port index} [list qr$bit $rise_index qf$bit $fall_index] {
            set name sample_${port}_$word
            append checks "meas tran $name find v($port) when v(ck4)=$half rise=$capture\n"
            append checks "let errors = errors + (($name gt $half) ne [lindex $sent $index])\n"
            incr checked
        }
    }
}

set body "$supplies
Vensource ensource 0 pwl(0 0 0.5n 0 0.6n $vdd)
Xenbuffer ensource 0 0 vddq vddq en sky130_fd_sc_hd__buf_2
Xbias en ib0 ib1 vbias 0 bias_gen
Xibload vref vref loadp loadn ib1 vbias 0 preamp

Vpadsource padsource 0 $pad_wave
Rpadsource padsource pad 50
Vrefsource refsource 0 $vref
Rrefsource refsource vref 50

Vcksource cksource 0 $ck_wave
Vckbsource ckbsource 0 $ckb_wave
Xckbuffer cksource 0 0 vddq vddq ck sky130_fd_sc_hd__clkbuf_16
Xckbbuffer ckbsource 0 0 vddq vddq ckb sky130_fd_sc_hd__clkbuf_16

Vresetsource resetsource 0 pwl(0 0 [expr {$release - 50e-12}] 0 [expr {$release + 50e-12}] $vdd)
Xresetbuffer resetsource 0 0 vddq vddq reset_n sky130_fd_sc_hd__buf_2
Xdivider2 ck ck2n reset_n 0 0 vddq vddq ck2 ck2n sky130_fd_sc_hd__dfrbp_1
Xdivider4 ck2 ck4n reset_n 0 0 vddq vddq ck4 ck4n sky130_fd_sc_hd__dfrbp_1

Xrx pad vref ck ckb ck2 ck4 ib0 qr0 qr1 qr2 qr3 qf0 qf1 qf2 qf3 vrx 0 rx_data

.control
tran 2p $stop 0 10p
let errors = 0
$checks
echo \"FIG rx_prbs_errors = \$&errors\"
echo \"FIG rx_prbs_bits = $checked\"
.endc
"
set figures [dict merge $figures [spice::run rx_prbs $body]]

dict for {key value} $figures { spice::report $key $value }
puts stderr "rx bench: [expr {([clock milliseconds] - $started) / 1000.0}] s"
