# The byte's supply network for the slice decks: the regulator, the board and the package

source [file join [file dirname [info script]] ngspice.tcl]

namespace eval supply {
    # regulator output behind the board's plane
    variable regulator_ohm 20m
    variable regulator_henry 2n
}

# Deck lines that make the die's rails vddq and vssq and the board's supply node board; the
# board's ground is node 0. With both kinds of decap device in the tile, ngspice's default sparse
# solver stopped on a too-small time step at the board's node within the first 0.1 ps of the
# slice's transients, so those decks select KLU themselves. The impedance controller's decks run
# under Gear integration, where KLU was the slower solver, and keep the default one.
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

# The shared VREF divider on its own pair of pads, its supply through a measured branch where given
proc supply::vref {vref fast {vddq vref_vddq}} {
    return "Xvref $vref $fast $vddq vref_vssq vref_divider"
}
