# Logic command bench, run from the project root: the self-checking testbench cases, the reset test, the
# code line sweep and the replica lines

source [file join [file dirname [info script]] lib logic.tcl]

if {[catch {logic::run} result]} {
    puts stderr "logic: $result"
    spice::report_cpu_seconds
    exit 1
}

foreach case [dict get $result results] {
    set lines [split [dict get $case output] \n]
    foreach line $lines {
        if {[regexp {^(PASS|FAIL) } $line] || [regexp {^  } $line]} { puts $line }
    }
}
spice::report failures [dict get $result failures]
spice::report cases [dict get $result cases]
spice::report reset_unknowns [dict get $result reset_unknowns]
foreach key $logic::code_line_figures { spice::report $key [dict get $result $key] }
foreach key $logic::replica_figures { spice::report $key [dict get $result $key] }
spice::report_cpu_seconds
