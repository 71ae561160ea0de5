# Slack, antenna check and size of the routed logic at one Liberty corner (openroad)
read_db $::env(EPIDOT_ODB)
read_liberty $::env(EPIDOT_LIBERTY)

# The platform has OpenRCX rules, so the parasitics are extracted from the routed wires. The rules
# hold one nominal model, so both corners get the same wires. They are read before the SDC too,
# because its port delays take the clock tree's arrival; without them the slacks move by 8 to 16 ps.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(EPIDOT_RCX_RULES)
write_spef $::env(EPIDOT_SPEF)
read_spef $::env(EPIDOT_SPEF)

set ::clock_tree_built 1
source $::env(EPIDOT_SDC)

# The SDC's set_load is timed wrongly until the parasitics are read again.
read_spef $::env(EPIDOT_SPEF)

# reports
set reports $::env(EPIDOT_REPORTS)
check_setup -verbose > [file join $reports check_setup.rpt]
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3 \
    > [file join $reports setup.rpt]
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3 \
    > [file join $reports hold.rpt]

set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
foreach slack [list $setup $hold] {
    if {abs($slack) > 1e6} { error "no constrained path to time" }
}
set antenna [check_antennas -report_file [file join $reports antenna.rpt]]

# size, without fill, tap and decap cells
set block [ord::get_db_block]
set units [[ord::get_db_tech] getDbUnitsPerMicron]
set cells 0
set cell_area 0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[regexp {__(fill|tapvpwrvgnd|decap)_} [$master getName]]} continue
    incr cells
    set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $units / $units}]
}
set die [$block getDieArea]
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $units / $units}]

puts [format "result setup_slack_ns %.4f" $setup]
puts [format "result hold_slack_ns %.4f" $hold]
puts "result antenna_violations $antenna"
puts "result cells $cells"
puts [format "result die_width_um %.2f" [expr {double([$die dx]) / $units}]]
puts [format "result die_height_um %.2f" [expr {double([$die dy]) / $units}]]
puts [format "result utilisation_pct %.1f" [expr {100.0 * $cell_area / $core_area}]]
