# Diodes for every net within 30 % of its antenna limit after global routing, so that the detailed
# route leaves at most a few nets for the flow's repair and second route. Diodes alone, because the
# flow's own pass, which also inserts jumpers, is skipped.
repair_antennas -ratio_margin 30 -iterations 5 -diode_only
check_placement -verbose
