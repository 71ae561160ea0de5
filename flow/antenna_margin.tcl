# Diodes for every net within 30 % of its antenna limit after global routing. Detailed routing then
# finds none to repair, so it runs once rather than again after the flow's own repair.
repair_antennas -ratio_margin 30 -iterations 5
check_placement -verbose
