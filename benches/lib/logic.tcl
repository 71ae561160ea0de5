# Logic bench procedures: the self-checking testbench on the model, one Icarus run a case

source [file join [file dirname [info script]] ngspice.tcl]

namespace eval logic {
    variable testbench_files {verif/idle_exit_tb.sv verif/logic_tb.sv}
    variable top logic_tb
    variable code_line_figures {code_line_cases code_wrong_loads code_pairs_not_restored}
    variable replica_figures {replica_codes_checked replica_code_errors}
}

proc logic::sources {} {
    set sources [lsort [glob -nocomplain [file join [spice::root] rtl *.sv]]]
    if {[llength $sources] == 0} { error "no SystemVerilog sources in rtl/" }
    return $sources
}

# Builds an Icarus image of the RTL and the given testbench files. Icarus writes warnings to stderr,
# and a warning fails the build as an error does.
proc logic::compile {image top files} {
    set paths {}
    foreach file $files { lappend paths [file join [spice::root] $file] }
    file delete -force $image
    if {[catch {exec iverilog -g2012 -s $top -o $image {*}[logic::sources] {*}$paths} output]} {
        error "iverilog failed on $top: $output"
    }
    if {![file exists $image]} { error "iverilog wrote no image for $top" }
    return $image
}

# PASS or FAIL of one case from its testbench output; any other outcome is an error
proc logic::verdict {name text} {
    set lines [regexp -all -inline -line "^(PASS|FAIL) [string map {. \\.} $name]( .*)?\$" $text]
    if {[llength $lines] != 3} { error "case $name printed no single PASS or FAIL line" }
    return [lindex $lines 1]
}

# Tables and plusargs of a case from the model
proc logic::plusargs {case out} {
    set text [spice::python_output logic case $case --out $out]
    set plusargs {}
    foreach line [split $text \n] {
        if {$line eq ""} { continue }
        if {![regexp {^\+\w+=\S+$} $line]} { error "model.logic case printed '$line', not a plusarg" }
        lappend plusargs $line
    }
    if {[llength $plusargs] == 0} { error "model.logic case gave no plusargs for $case" }
    return $plusargs
}

# Runs one case and returns a dict of name, verdict and output
proc logic::run_case {image case} {
    set name [file rootname [file tail $case]]
    set plusargs [logic::plusargs $case [file join [spice::workdir] cases $name]]
    if {[catch {exec vvp -n $image {*}$plusargs 2>@1} output]} {
        error "case $name could not run: $output"
    }
    return [dict create name $name verdict [logic::verdict $name $output] output $output]
}

# Figures of the code line sweep over `pairs` code pairs. Each must be printed once as a whole number, for
# the number of pairs asked and with at least three cases a pair.
proc logic::code_line_result {text pairs} {
    variable code_line_figures
    set result [dict create]
    foreach key [concat code_line_pairs $code_line_figures] {
        set found [regexp -all -inline -line "^$key = (\\d+)\$" $text]
        if {[llength $found] != 2} { error "code line sweep printed no single whole $key: $text" }
        dict set result $key [lindex $found 1]
    }
    if {[dict get $result code_line_pairs] != $pairs} {
        error "code line sweep ran [dict get $result code_line_pairs] code pairs, not $pairs"
    }
    if {[dict get $result code_line_cases] < 3 * $pairs} {
        error "code line sweep ran [dict get $result code_line_cases] cases, too few for $pairs code pairs"
    }
    return [dict remove $result code_line_pairs]
}

# code_link into code_rx for every code pair with each frame bit spoiled in turn
proc logic::code_line {} {
    set image [logic::compile [file join [spice::workdir] code_line_tb.vvp] code_line_tb verif/code_line_tb.sv]
    if {[catch {exec vvp -n $image 2>@1} output]} { error "code line sweep could not run: $output" }
    return [logic::code_line_result $output 1024]
}

# Figures and line table of the replica line testbench. Each figure must be printed once as a whole number,
# every code of either leg at most once with ten lines in the PIC's port order, and no more codes than 64.
proc logic::replica_result {text} {
    set result [dict create]
    foreach key {replica_line_checks replica_codes_checked replica_code_errors} {
        set found [regexp -all -inline -line "^$key = (\\d+)\$" $text]
        if {[llength $found] != 2} { error "replica line testbench printed no single whole $key: $text" }
        dict set result $key [lindex $found 1]
    }
    foreach key {replica_codes_checked replica_code_errors} {
        if {[dict get $result $key] > 64} { error "replica line testbench gave $key [dict get $result $key], over 64 codes" }
    }
    set table [dict create pu {} pd {}]
    foreach line [split $text \n] {
        if {![string match "replica_lines *" $line]} { continue }
        if {![regexp {^replica_lines (pu|pd) (\d+) ([01xzXZ]{10})$} $line all leg code lines] || $code > 31} {
            error "replica line testbench printed '$line', not a leg, a code and ten lines"
        }
        if {[dict exists $table $leg $code]} { error "replica line testbench printed $leg code $code twice" }
        dict set table $leg $code [split $lines {}]
    }
    if {[dict size [dict get $table pu]] + [dict size [dict get $table pd]] != [dict get $result replica_codes_checked]} {
        error "replica line testbench listed lines for other codes than the [dict get $result replica_codes_checked] it checked"
    }
    dict set result table $table
    return $result
}

# epidot_logic's replica lines at its ports against the thermometer of zq_cal's running counts, codes 0 to 31
proc logic::replica_lines {} {
    set image [logic::compile [file join [spice::workdir] replica_lines_tb.vvp] replica_lines_tb \
        verif/replica_lines_tb.sv]
    if {[catch {exec vvp -n $image 2>@1} output]} { error "replica line testbench could not run: $output" }
    return [logic::replica_result $output]
}

# Every case in tests/cases/logic, with the count of failures and the reset test's unknown outputs
proc logic::run {} {
    variable testbench_files
    variable top
    set cases [lsort [glob -nocomplain [file join [spice::root] tests cases logic *.toml]]]
    if {[llength $cases] == 0} { error "no cases in tests/cases/logic" }
    set image [logic::compile [file join [spice::workdir] logic_tb.vvp] $top $testbench_files]

    set results {}
    set failures 0
    set unknowns {}
    foreach case $cases {
        set result [logic::run_case $image $case]
        lappend results $result
        if {[dict get $result verdict] ne "PASS"} { incr failures }
        set figures [regexp -all -inline -line {^reset_unknowns = (\d+)$} [dict get $result output]]
        if {[llength $figures]} { lappend unknowns [lindex $figures 1] }
    }
    if {[llength $unknowns] != 1} { error "[llength $unknowns] cases printed reset_unknowns, not exactly one" }
    set result [dict create results $results failures $failures cases [llength $cases] \
        reset_unknowns [lindex $unknowns 0]]
    set replica [logic::replica_lines]
    foreach key $logic::replica_figures { dict set result $key [dict get $replica $key] }
    return [dict merge $result [logic::code_line]]
}
