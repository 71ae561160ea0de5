# Reader of the report that `check_setup -verbose` writes, which is empty when the constraints are complete

namespace eval check_setup {}

# The complaints of a report, each a dict of its heading and its listed items. A complaint is a heading
# "Warning: There is|are N <what>." followed by its N items indented by two spaces; a combinational loop
# lists several pins and ends with a dashed line. Any other line, a count that disagrees with the items
# below it, or a missing or unreadable report is an error.
proc check_setup::complaints {path} {
    if {[catch {open $path r} handle]} { error "no readable check_setup report at $path: $handle" }
    set text [read $handle]
    close $handle

    set complaints {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} { continue }
        if {[regexp {^Warning: There (is|are) (\d+) (.+)\.$} $line all verb count what]} {
            if {$count < 1 || ($count == 1) != ($verb eq "is")} {
                error "$path:$number: garbled heading '$line'"
            }
            lappend complaints [dict create heading $line count $count loop [string match "combinational loop*" $what] \
                items {}]
        } elseif {[regexp {^  (\S.*)$} $line all item] && [llength $complaints] > 0} {
            set last [lindex $complaints end]
            dict lappend last items $item
            lset complaints end $last
        } else {
            error "$path:$number: unparsed line '$line'"
        }
    }

    foreach complaint $complaints {
        set items [dict get $complaint items]
        if {[dict get $complaint loop]} {
            set listed [llength [lsearch -all -regexp $items {^-+$}]]
        } else {
            set listed [llength $items]
        }
        if {$listed != [dict get $complaint count]} {
            error "$path: '[dict get $complaint heading]' lists $listed, not [dict get $complaint count]"
        }
    }
    return $complaints
}

# Fails with every complaint's heading and first items, so that the flow stops on any of them
proc check_setup::require_clean {path} {
    set complaints [check_setup::complaints $path]
    if {[llength $complaints] == 0} { return }
    set lines {}
    foreach complaint $complaints {
        set items [dict get $complaint items]
        set shown [join [lrange $items 0 4] ", "]
        if {[llength $items] > 5} { append shown ", ..." }
        lappend lines "[dict get $complaint heading] $shown"
    }
    error "check_setup complains:\n[join $lines \n]"
}
