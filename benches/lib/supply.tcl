# The byte's supply network for the slice decks: the regulator, the board and the package

source [file join [file dirname [info script]] ngspice.tcl]

namespace eval supply {
    # regulator output behind the board's plane
    variable regulator_ohm 20m
    variable regulator_henry 2n
}

# Deck lines that make the die's rails vddq and vssq and the board's supply node board; the
# board's ground is node 0
proc supply::lines {} {
    variable regulator_ohm
    variable regulator_henry
    set vdd [spice::vdd]
    return [list [spice::level supply] \
        "Vregulator regulator 0 $vdd" \
        "Rregulator regulator regulator_r $regulator_ohm" \
        "Lregulator regulator_r board $regulator_henry" \
        "Xsupply board vddq vssq vref_vddq vref_vssq supply"]
}

# The shared VREF divider on its own pair of pads
proc supply::vref {vref fast} {
    return "Xvref $vref $fast vref_vddq vref_vssq vref_divider"
}
