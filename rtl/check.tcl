# Lint and synthesis of the slice logic; a lint warning or a synthesis warning or error fails
# Usage: tclsh rtl/check.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
set top epidot_logic
set sources [lsort [glob -nocomplain [file join $root rtl *.sv]]]
set work [file join $root build dev logic check]
file mkdir $work
set ::env(TMPDIR) /tmp

proc fail {message} {
    puts stderr "rtl check: $message"
    exit 1
}

if {[llength $sources] == 0} { fail "no SystemVerilog sources in rtl/" }
foreach tool {verilator yosys iverilog} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not on PATH" }
}

# lint
if {[catch {exec verilator --lint-only -Wall --top-module $top {*}$sources 2>@1} output]} {
    fail "verilator lint failed:\n$output"
}
if {[regexp -line {^%(Warning|Error).*$} $output line]} { fail "verilator: $line" }
puts "lint_warnings = 0"

# Icarus, which the benches use, must build the RTL without a word on stderr
if {[catch {exec iverilog -g2012 -o [file join $work rtl.vvp] {*}$sources} output]} {
    fail "iverilog failed or warned:\n$output"
}

# synthesis
set log [file join $work yosys.log]
set script "read_slang [join $sources { }] --top $top; synth -top $top; stat"
if {[catch {exec yosys -l $log -p $script >/dev/null 2>@1} output]} {
    fail "yosys failed (see $log): $output"
}
set handle [open $log r]
set text [read $handle]
close $handle
if {![regexp {Build succeeded: 0 errors, 0 warnings} $text]} { fail "slang reported errors or warnings (see $log)" }
if {[regexp -line {^(Warning|ERROR):.*$} $text line]} { fail "yosys: $line (see $log)" }
if {![regexp "=== $top ===.*?\n\\s*(\\d+) cells\n" $text all cells]} { fail "no cell count for $top in $log" }
puts "cells = $cells"
