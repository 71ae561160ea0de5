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
    # With both kinds of decap device in the tile, ngspice's default sparse solver stopped on a
    # too-small time step at the board's node within the first 0.1 ps, and KLU runs the same deck.
    return [list [spice::level supply] ".option klu" \
        "Vregulator regulator 0 $vdd" \
        "Rregulator regulator regulator_r $regulator_ohm" \
        "Lregulator regulator_r board $regulator_henry" \
        "Xsupply board vddq vssq supply"]
}

# The shared VREF divider on the die's rails, its supply through a measured branch where given
proc supply::vref {vref fast {vddq vddq}} {
    return "Xvref $vref $fast $vddq vssq vref_divider"
}
