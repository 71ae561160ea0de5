# Thevenin write terminator drawn from the kit's device generators

set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build layout]
file mkdir $build

drc off
units internal
snap internal
cellname create terminator
load terminator

# The pull-up leg is drawn above the pad strip and the pull-down leg below it as a mirror
# image, so every y below is a distance from the pad strip's centre line and sy gives the side.
set sy 1

proc grid {value} { return [expr {int(round($value * 200.0))}] }

proc set_box {x1 y1 x2 y2} {
    global sy
    set ya [expr {$sy * $y1}]
    set yb [expr {$sy * $y2}]
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($ya, $yb)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($ya, $yb)}]]
}

proc rect {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# One generator cell, kept as a definition for placement
proc device {generator args} {
    box values 0 0 0 0
    magic::gencell sky130::$generator scratch {*}$args
    set def [instance list celldef scratch]
    select cell scratch
    delete
    return $def
}

proc place {def x y} {
    global sy
    if {$sy > 0} {
        getcell $def child 0 0 parent [grid $x] [grid $y]
    } else {
        getcell $def v child 0 0 parent [grid $x] [grid [expr {-$y}]]
    }
    select clear
}

# via1 on a 0.26 track at x, with the metal1 landing stretched along the stub
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + 0.26}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.03}] [expr {$x + 0.13}] [expr {$y + 0.29}]
}

# metal2 track to a metal3 spine at x1..x2, widened for via2
proc via2_stack {x1 x2 y} {
    rect metal2 $x1 [expr {$y - 0.07}] $x2 [expr {$y + 0.33}]
    rect via2 [expr {$x1 + 0.1}] [expr {$y - 0.01}] [expr {$x2 - 0.1}] [expr {$y + 0.27}]
}

# metal2 track to a metal4 spine at x1..x2
proc via3_stack {x1 x2 y} {
    via2_stack $x1 $x2 $y
    rect metal3 $x1 [expr {$y - 0.07}] $x2 [expr {$y + 0.33}]
    rect via3 [expr {$x1 + 0.1}] [expr {$y - 0.03}] [expr {$x2 - 0.1}] [expr {$y + 0.29}]
}

# tap column of diffusion, contacts and a metal1 stub down to a track at y_track
proc tap_column {type x y y_track} {
    set contact [expr {$type eq "nsd" ? "nsc" : "psc"}]
    rect $type $x $y [expr {$x + 0.41}] [expr {$y + 1.0}]
    rect $contact [expr {$x + 0.12}] [expr {$y + 0.2}] [expr {$x + 0.29}] [expr {$y + 0.8}]
    rect locali [expr {$x + 0.12}] [expr {$y + 0.12}] [expr {$x + 0.29}] [expr {$y + 0.88}]
    rect mcon [expr {$x + 0.12}] [expr {$y + 0.2}] [expr {$x + 0.29}] [expr {$y + 0.8}]
    rect metal1 [expr {$x + 0.09}] [expr {$y + 0.14}] [expr {$x + 0.32}] [expr {$y + 0.86}]
    set middle [expr {$x + 0.205}]
    rect metal1 [expr {$middle - 0.115}] $y_track [expr {$middle + 0.115}] [expr {$y + 0.5}]
    via1 $middle $y_track
}

# Device generators, at the schematic's sizes
set resistor [device sky130_fd_pr__res_high_po_0p35 l 7.06 nx 1 guard 0]
set pass(pu) [device sky130_fd_pr__pfet_01v8 w 2.75 l 0.15 nf 1 guard 0 topc 1 botc 0]
set pass(pd) [device sky130_fd_pr__nfet_01v8 w 0.77 l 0.15 nf 1 guard 0 topc 1 botc 0]
foreach size {0.5 1 2} { set nfet($size) [device sky130_fd_pr__nfet_01v8 w $size l 0.15 nf 1 guard 0 topc 1 botc 0] }
foreach size {1 2 4} { set pfet($size) [device sky130_fd_pr__pfet_01v8 w $size l 0.15 nf 1 guard 0 topc 1 botc 0] }

# A generator transistor with its top gate contact has its diffusion top at w/2 - 0.18 (PMOS)
# or w/2 - 0.155 (NMOS) from its origin. place_fet puts the diffusion bottom at y.
proc place_fet {def kind width x y} {
    set offset [expr {$kind eq "p" ? 0.18 : 0.155}]
    place $def $x [expr {$y + $width / 2.0 + $offset}]
}

# stub from a transistor's gate contact, above its diffusion top, up to a track
proc gate_stub {x top y_track} {
    rect metal1 [expr {$x - 0.07}] [expr {$top + 0.205}] [expr {$x + 0.07}] [expr {$y_track + 0.26}]
    via1 $x $y_track
}

# source or drain stub from the diffusion bottom down to a track
proc drain_stub {x bottom y_track} {
    rect metal1 [expr {$x - 0.115}] $y_track [expr {$x + 0.115}] [expr {$bottom + 0.1}]
    via1 $x $y_track
}

# Array columns: two resistor pitches of 0.83 um each, 65 pairs and a dummy at each end
set columns 67
proc column_x {k} { return [expr {$k * 1.66}] }
proc boundary_x {n} { return [expr {-0.83 + 1.66 * $n}] }
set last [expr {$columns - 1}]
set centre [expr {$last / 2}]

# Groups in track order: the base, seven weight-4 and three weight-1 segments
set groups {base m0 m1 m2 m3 m4 m5 m6 l0 l1 l2}

# Each weight-4 segment has two pairs in each half of the row at mirrored places, and the
# weight-1 segments sit in the middle, so every segment has its centroid at the row's centre.
proc group_of {k} {
    global centre
    if {$k == $centre} { return l0 }
    if {$k == $centre - 1} { return l1 }
    if {$k == $centre + 1} { return l2 }
    set j [expr {$k < $centre ? $k : 2 * $centre - $k}]
    if {$j % 2 == 0 && $j >= 2 && $j <= 28} {
        set slot [expr {$j / 2 - 1}]
        set segment [expr {$slot < 7 ? $slot : 13 - $slot}]
        return m$segment
    }
    return base
}

# Rows, from the pad strip outwards
set head_bottom 0.75
set resistor_centre [expr {$head_bottom + 5.61}]
set pad_bar {2.2 2.885}
set top_bar {11.6 11.94}
set mid_band 12.3
set diffusion_bottom 16.4
set tap_strip [list [expr {$diffusion_bottom - 0.71}] [expr {$diffusion_bottom - 0.3}]]

# The supply strap runs on metal2 across the middle of the transistors, with metal3 and
# metal4 above it and over the gate lines. Every wire beside a drain adds to the pad's
# capacitance while the legs are off, so the sources take no stubs of their own.
set strap(pu) [list [expr {$diffusion_bottom + 0.9}] [expr {$diffusion_bottom + 1.85}]]
set strap(pd) [list $diffusion_bottom [expr {$diffusion_bottom + 0.77}]]
proc track_y {base k} { return [expr {$base + 0.4 * $k}] }

# spines
set array_left -1.2
set array_right [expr {[column_x $last] + 1.2}]
set spine(vddq_left) [list [expr {$array_left - 2.3}] [expr {$array_left - 0.5}]]
set spine(vss_left) [list [expr {$array_left - 4.8}] [expr {$array_left - 3.0}]]
set spine(en) [list [expr {$array_right + 0.5}] [expr {$array_right + 1.1}]]
set spine(enb) [list [expr {$array_right + 1.6}] [expr {$array_right + 2.2}]]
set spine(vddq_right) [list [expr {$array_right + 3.6}] [expr {$array_right + 5.4}]]
set spine(vss_right) [list [expr {$array_right + 5.9}] [expr {$array_right + 7.7}]]

# Pass-gate pair and its two resistors in column k. The two transistors share the middle
# diffusion as their drain.
proc draw_column {leg k} {
    global pass resistor resistor_centre pad_bar top_bar mid_band strap tap_strip diffusion_bottom width last
    set x [column_x $k]
    set kind [expr {$leg eq "pu" ? "p" : "n"}]
    set w $width($leg)
    set top [expr {$diffusion_bottom + $w}]
    place_fet $pass($leg) $kind $w [expr {$x - 0.22}] $diffusion_bottom
    place_fet $pass($leg) $kind $w [expr {$x + 0.22}] $diffusion_bottom
    place $resistor [expr {$x - 0.415}] $resistor_centre
    place $resistor [expr {$x + 0.415}] $resistor_centre

    # sources up to the supply strap and down to the tap strip
    lassign $strap($leg) strap_bottom strap_top
    lassign $tap_strip tap_bottom tap_top
    set tap [expr {$leg eq "pu" ? "nsc" : "psc"}]
    foreach side {-0.44 0.44} {
        set source [expr {$x + $side}]
        rect via1 [expr {$source - 0.13}] [expr {$strap_bottom + 0.1}] [expr {$source + 0.13}] [expr {$strap_top - 0.1}]
        rect metal1 [expr {$source - 0.13}] [expr {$strap_bottom + 0.07}] [expr {$source + 0.13}] [expr {$strap_top - 0.07}]
        rect metal1 [expr {$source - 0.115}] [expr {$tap_bottom + 0.05}] [expr {$source + 0.115}] [expr {$diffusion_bottom + 0.1}]
        rect $tap [expr {$source - 0.085}] [expr {$tap_bottom + 0.12}] [expr {$source + 0.085}] [expr {$tap_top - 0.12}]
        rect mcon [expr {$source - 0.085}] [expr {$tap_bottom + 0.12}] [expr {$source + 0.085}] [expr {$tap_top - 0.12}]
    }

    # The two gate contacts stand closer than the poly and li spacing rules allow, so poly, li
    # and metal1 bridge them over the drain.
    set pad [expr {$kind eq "p" ? 0.045 : 0.0}]
    rect poly [expr {$x - 0.385}] [expr {$top + $pad + 0.11}] [expr {$x + 0.385}] [expr {$top + $pad + 0.44}]
    rect locali [expr {$x - 0.385}] [expr {$top + $pad + 0.19}] [expr {$x + 0.385}] [expr {$top + $pad + 0.36}]
    rect metal1 [expr {$x - 0.365}] [expr {$top + 0.205}] [expr {$x + 0.365}] [expr {$top + 0.435}]

    if {$k == 0 || $k == $last} {
        # Dummy: gate, drain and source on the supply, both resistor heads on vss
        rect metal1 [expr {$x - 0.555}] [expr {$top - 0.3}] [expr {$x + 0.555}] [expr {$top + 0.435}]
        set outer [expr {$k == 0 ? $x - 1.0 : $x + 0.8}]
        rect metal1 $outer 0 [expr {$outer + 0.2}] [lindex $top_bar 1]
        rect metal1 [expr {min($outer, $x - 0.54)}] [lindex $top_bar 0] [expr {max($outer + 0.2, $x + 0.54)}] [lindex $top_bar 1]
        rect metal1 [expr {min($outer, $x - 0.54)}] 0 [expr {max($outer + 0.2, $x + 0.54)}] [lindex $pad_bar 1]
        return
    }

    # drain to both resistors' inner heads
    rect metal1 [expr {$x - 0.54}] [lindex $top_bar 0] [expr {$x + 0.54}] [lindex $top_bar 1]
    rect metal1 [expr {$x - 0.115}] [lindex $top_bar 0] [expr {$x + 0.115}] [expr {$diffusion_bottom + 0.1}]

    # group's gate line and mid strap; a weight-1 segment is one pair and needs no strap
    set group [lsearch [group_names] [group_of $k]]
    global gate_band
    gate_stub $x $top [track_y $gate_band($leg) $group]
    if {$group < 8} { via1 $x [track_y $mid_band $group] }

    # pad-side heads joined by a metal1 bar
    rect metal1 [expr {$x - 0.54}] [lindex $pad_bar 0] [expr {$x + 0.54}] [lindex $pad_bar 1]
}

proc group_names {} { global groups; return $groups }

# via stack from a column's pad bar up to the metal4 pad strip
proc pad_stack {x} {
    global pad_bar
    lassign $pad_bar y1 y2
    rect via1 [expr {$x - 0.4}] [expr {$y1 + 0.07}] [expr {$x + 0.4}] [expr {$y2 - 0.07}]
    rect metal2 [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] $y2
    rect via2 [expr {$x - 0.4}] [expr {$y1 + 0.07}] [expr {$x + 0.4}] [expr {$y2 - 0.07}]
    rect metal3 [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] $y2
    rect via3 [expr {$x - 0.4}] [expr {$y1 + 0.07}] [expr {$x + 0.4}] [expr {$y2 - 0.07}]
}

# Local gate logic, one cell a group. Every transistor has its gate contact on the side away
# from the array and its source and drain stubs towards it, so the inputs run on tracks above
# the transistors, and the supplies and outputs below them. Transistors with different gates
# stand 1 um apart on diffusions of their own, because two gate contacts 0.44 um apart break
# the poly spacing rule. Cells return their width and the place of their output drop.

# series NMOS pair joined under the diffusion
proc series_link {left right diffusion} {
    rect metal1 [expr {$left - 0.115}] [expr {$diffusion - 0.35}] [expr {$right + 0.115}] [expr {$diffusion + 0.1}]
}

proc nand_cell {x rows} {
    global nfet pfet
    dict with rows {}
    set top [expr {$diffusion + 1.0}]
    tap_column nsd $x $diffusion $vddq
    foreach gate {1.1 2.1} { place_fet $pfet(1) p 1 [expr {$x + $gate}] $diffusion }
    foreach gate {3.4 4.4} { place_fet $nfet(1) n 1 [expr {$x + $gate}] $diffusion }
    rect nwell [expr {$x - 0.18}] [expr {$diffusion - 0.31}] [expr {$x + 2.645}] [expr {$top + 0.5}]
    tap_column psd [expr {$x + 5.065}] $diffusion $vss

    foreach stub {0.88 2.32} { drain_stub [expr {$x + $stub}] $diffusion $vddq }
    foreach stub {1.32 1.88 3.18} { drain_stub [expr {$x + $stub}] $diffusion $output }
    drain_stub [expr {$x + 4.62}] $diffusion $vss
    series_link [expr {$x + 3.62}] [expr {$x + 4.18}] $diffusion
    rect metal2 [expr {$x + 1.09}] $output [expr {$x + 3.41}] [expr {$output + 0.26}]

    # input a on its own segment, input b on the enable track
    foreach gate {1.1 3.4} { gate_stub [expr {$x + $gate}] $top $input }
    rect metal2 [expr {$x + 0.87}] $input [expr {$x + 3.63}] [expr {$input + 0.26}]
    foreach gate {2.1 4.4} { gate_stub [expr {$x + $gate}] $top $en }
    return [dict create width 5.48 drop 2.6 pin [expr {$x + 1.1}]]
}

# NAND and inverter for a pull-down segment. The NAND output rises between the wells to the
# inverter's input segment.
proc and_cell {x rows} {
    global nfet pfet
    dict with rows {}
    set top [expr {$diffusion + 1.0}]
    tap_column nsd $x $diffusion $vddq
    foreach gate {1.1 2.1 3.1} { place_fet $pfet(1) p 1 [expr {$x + $gate}] $diffusion }
    foreach gate {4.6 5.6} { place_fet $nfet(1) n 1 [expr {$x + $gate}] $diffusion }
    place_fet $nfet(0.5) n 0.5 [expr {$x + 6.6}] $diffusion
    rect nwell [expr {$x - 0.18}] [expr {$diffusion - 0.31}] [expr {$x + 3.645}] [expr {$top + 0.5}]
    tap_column psd [expr {$x + 7.265}] $diffusion $vss

    foreach stub {0.88 2.32 2.88} { drain_stub [expr {$x + $stub}] $diffusion $vddq }
    foreach stub {1.32 1.88 4.38} { drain_stub [expr {$x + $stub}] $diffusion $inner }
    foreach stub {3.32 6.38} { drain_stub [expr {$x + $stub}] $diffusion $output }
    foreach stub {5.82 6.82} { drain_stub [expr {$x + $stub}] $diffusion $vss }
    series_link [expr {$x + 4.82}] [expr {$x + 5.38}] $diffusion
    rect metal2 [expr {$x + 1.09}] $inner [expr {$x + 4.61}] [expr {$inner + 0.26}]
    rect metal2 [expr {$x + 3.09}] $output [expr {$x + 6.61}] [expr {$output + 0.26}]

    # NAND inputs
    foreach gate {1.1 4.6} { gate_stub [expr {$x + $gate}] $top $input }
    rect metal2 [expr {$x + 0.87}] $input [expr {$x + 4.83}] [expr {$input + 0.26}]
    foreach gate {2.1 5.6} { gate_stub [expr {$x + $gate}] $top $en }

    # NAND output to the inverter
    set riser [expr {$x + 3.9}]
    via1 $riser $inner
    rect metal1 [expr {$riser - 0.07}] $inner [expr {$riser + 0.07}] $link
    via1 $riser $link
    gate_stub [expr {$x + 3.1}] $top $link
    gate_stub [expr {$x + 6.6}] [expr {$diffusion + 0.5}] $link
    rect metal2 [expr {$x + 2.87}] $link [expr {$x + 6.83}] [expr {$link + 0.26}]
    return [dict create width 7.68 drop 5.1 pin [expr {$x + 1.1}]]
}

proc inv_cell {x rows wn wp input_track} {
    global nfet pfet
    dict with rows {}
    set px [expr {$x + 1.1}]
    set nx [expr {$x + 2.4}]
    tap_column nsd $x $diffusion $vddq
    place_fet $pfet($wp) p $wp $px $diffusion
    place_fet $nfet($wn) n $wn $nx $diffusion
    rect nwell [expr {$x - 0.18}] [expr {$diffusion - 0.31}] [expr {$px + 0.545}] [expr {$diffusion + $wp + 0.5}]
    tap_column psd [expr {$nx + 0.665}] $diffusion $vss

    drain_stub [expr {$px - 0.22}] $diffusion $vddq
    drain_stub [expr {$px + 0.22}] $diffusion $output
    drain_stub [expr {$nx - 0.22}] $diffusion $output
    drain_stub [expr {$nx + 0.22}] $diffusion $vss
    rect metal2 [expr {$px - 0.01}] $output [expr {$nx + 0.01}] [expr {$output + 0.26}]

    gate_stub $px [expr {$diffusion + $wp}] $input_track
    gate_stub $nx [expr {$diffusion + $wn}] $input_track
    rect metal2 [expr {$px - 0.23}] $input_track [expr {$nx + 0.23}] [expr {$input_track + 0.26}]
    return [dict create width 3.48 drop 1.75]
}

# Output drop from a cell's output track down to its gate line
proc drop {x output line} {
    via1 $x $output
    rect metal1 [expr {$x - 0.07}] $line [expr {$x + 0.07}] [expr {$output + 0.26}]
    via1 $x $line
}

# First cell origin at or after free_x whose drop lands on a column boundary
proc cell_origin {free_x drop} {
    set n [expr {int(ceil(($free_x + $drop + 0.83) / 1.66 - 1e-9))}]
    return [expr {[boundary_x $n] - $drop}]
}

# Leg geometry
set width(pu) 2.75
set width(pd) 0.77
# Logic levels, from the gate lines outwards: output, inner output, vss, vddq, transistors,
# enable tracks, input a and the inverter input of the pull-down cells
foreach leg {pu pd} {
    set top [expr {$diffusion_bottom + $width($leg)}]
    set gate_band($leg) [expr {$top + 0.8}]
    set output [expr {$gate_band($leg) + 4.6}]
    set diffusion [expr {$output + 1.95}]
    set tallest [expr {$leg eq "pu" ? 4.0 : 2.0}]
    set en [expr {$diffusion + $tallest + 0.7}]
    set logic($leg) [dict create output $output inner [expr {$output + 0.4}] vss [expr {$output + 0.85}] \
        vddq [expr {$output + 1.35}] diffusion $diffusion en $en enb [expr {$en + 0.55}] \
        input [expr {$en + 1.05}] link [expr {$en + 1.55}] edge [expr {$en + 2.5}]]
}

# Both legs
foreach leg {pu pd} side {1 -1} {
    set sy $side
    set rows $logic($leg)
    set edge [dict get $rows edge]
    set supply [expr {$leg eq "pu" ? "vddq" : "vss"}]
    set top [expr {$diffusion_bottom + $width($leg)}]

    for {set k 0} {$k < $columns} {incr k} { draw_column $leg $k }
    for {set k 1} {$k < $last} {incr k} { pad_stack [column_x $k] }

    # tap strip under the sources, in the well for the pull-up
    set tap [expr {$leg eq "pu" ? "nsd" : "psd"}]
    rect $tap [expr {[column_x 0] - 0.75}] [lindex $tap_strip 0] [expr {[column_x $last] + 0.75}] [lindex $tap_strip 1]
    rect locali [expr {[column_x 0] - 0.7}] [expr {[lindex $tap_strip 0] + 0.12}] [expr {[column_x $last] + 0.7}] [expr {[lindex $tap_strip 1] - 0.12}]
    if {$leg eq "pu"} {
        rect nwell [expr {[column_x 0] - 0.93}] [expr {[lindex $tap_strip 0] - 0.18}] [expr {[column_x $last] + 0.93}] [expr {$top + 0.5}]
    }

    # Supply strap: metal2 on the sources, metal3 and metal4 from there over the gate lines
    lassign $strap($leg) strap_bottom strap_top
    set cover [expr {$gate_band($leg) + 4.36}]
    rect metal2 [expr {[column_x 0] - 0.6}] $strap_bottom [expr {[column_x $last] + 0.6}] $strap_top
    rect via2 [expr {[column_x 0] - 0.5}] [expr {$strap_bottom + 0.1}] [expr {[column_x $last] + 0.5}] [expr {$strap_top - 0.1}]
    rect via3 [expr {[column_x 0] - 0.5}] [expr {$strap_bottom + 0.1}] [expr {[column_x $last] + 0.5}] [expr {$strap_top - 0.1}]
    if {$leg eq "pu"} {
        rect metal3 [expr {[column_x 0] - 0.6}] $strap_bottom [expr {[column_x $last] + 0.6}] $cover
        rect metal4 [lindex $spine(vddq_left) 0] $strap_bottom [lindex $spine(vddq_right) 1] $cover
    } else {
        # vss crosses the vddq spines on metal3
        rect metal3 [lindex $spine(vss_left) 0] $strap_bottom [expr {[column_x $last] + 0.6}] $cover
        rect metal4 [expr {[lindex $spine(vddq_left) 1] + 0.5}] $strap_bottom [expr {[lindex $spine(enb) 1] + 0.87}] $cover
        set via_x [expr {[lindex $spine(enb) 1] + 0.5}]
        rect via3 $via_x [expr {$strap_bottom + 0.1}] [expr {$via_x + 0.32}] [expr {$cover - 0.1}]
        rect metal3 [expr {$via_x - 0.05}] $strap_bottom [lindex $spine(vss_right) 1] $cover
    }

    # gate lines and mid straps
    for {set g 0} {$g < 11} {incr g} {
        set members {}
        for {set k 1} {$k < $last} {incr k} {
            if {[group_of $k] eq [lindex $groups $g]} { lappend members [column_x $k] }
        }
        if {[llength $members] > 1} {
            set y [track_y $mid_band $g]
            rect metal2 [expr {[lindex $members 0] - 0.3}] $y [expr {[lindex $members end] + 0.3}] [expr {$y + 0.26}]
        }
        set y [track_y $gate_band($leg) $g]
        set right [expr {$g == 0 && $leg eq "pu" ? [lindex $spine(enb) 1] : [column_x [expr {$last - 1}]] + 0.3}]
        rect metal2 [boundary_x 0] $y $right [expr {$y + 0.26}]
    }
    if {$leg eq "pu"} { via2_stack {*}$spine(enb) [track_y $gate_band(pu) 0] }

    # logic rows: supplies and enable tracks to the spines
    set y [dict get $rows vss]
    rect metal2 [lindex $spine(vss_left) 0] $y [lindex $spine(vss_right) 1] [expr {$y + 0.26}]
    via2_stack {*}$spine(vss_left) $y
    via2_stack {*}$spine(vss_right) $y
    set y [dict get $rows vddq]
    rect metal2 [lindex $spine(vddq_left) 0] $y [lindex $spine(vddq_right) 1] [expr {$y + 0.26}]
    via3_stack {*}$spine(vddq_left) $y
    via3_stack {*}$spine(vddq_right) $y
    set y [dict get $rows en]
    rect metal2 [boundary_x 0] $y [lindex $spine(en) 1] [expr {$y + 0.26}]
    via2_stack {*}$spine(en) $y

    # gate logic
    set output [dict get $rows output]
    set free [expr {[boundary_x 0] + 0.4}]
    if {$leg eq "pu"} {
        set x [cell_origin $free 1.75]
        set cell [inv_cell $x $rows 2 4 [dict get $rows en]]
        drop [expr {$x + 1.75}] $output [track_y $gate_band(pu) 0]
        set free [expr {$x + [dict get $cell width] + 0.6}]
        foreach group [lrange $groups 1 end] g {1 2 3 4 5 6 7 8 9 10} {
            set x [cell_origin $free 2.6]
            set cell [nand_cell $x $rows]
            drop [expr {$x + 2.6}] $output [track_y $gate_band(pu) $g]
            set pin_x [dict get $cell pin]
            rect metal1 [expr {$pin_x - 0.07}] [dict get $rows input] [expr {$pin_x + 0.07}] $edge
            pin pu_$group metal1 [expr {$pin_x - 0.07}] [expr {$edge - 0.3}] [expr {$pin_x + 0.07}] $edge
            set free [expr {$x + [dict get $cell width] + 0.6}]
        }
    } else {
        set y [dict get $rows enb]
        rect metal2 [boundary_x 0] $y [lindex $spine(enb) 1] [expr {$y + 0.26}]
        via2_stack {*}$spine(enb) $y
        set x [cell_origin $free 1.75]
        set cell [inv_cell $x $rows 1 2 $y]
        drop [expr {$x + 1.75}] $output [track_y $gate_band(pd) 0]
        set free [expr {$x + [dict get $cell width] + 0.6}]
        foreach group [lrange $groups 1 end] g {1 2 3 4 5 6 7 8 9 10} {
            set x [cell_origin $free 5.1]
            set cell [and_cell $x $rows]
            drop [expr {$x + 5.1}] $output [track_y $gate_band(pd) $g]
            set pin_x [dict get $cell pin]
            rect metal1 [expr {$pin_x - 0.07}] [dict get $rows input] [expr {$pin_x + 0.07}] $edge
            pin pd_$group metal1 [expr {$pin_x - 0.07}] [expr {$edge - 0.3}] [expr {$pin_x + 0.07}] $edge
            set free [expr {$x + [dict get $cell width] + 0.6}]
        }
    }
}
set sy 1

# Middle substrate tap strip, shared by both legs' resistors
rect psd [expr {[column_x 0] - 0.6}] -0.25 [expr {[column_x $last] + 0.6}] 0.25
rect locali [expr {[column_x 0] - 0.6}] -0.085 [expr {[column_x $last] + 0.6}] 0.085
rect metal1 [lindex $spine(vss_left) 0] -0.2 [lindex $spine(vss_right) 1] 0.2
for {set k 0} {$k < $columns} {incr k} {
    set x [column_x $k]
    rect psc [expr {$x - 0.085}] -0.085 [expr {$x + 0.085}] 0.085
    rect mcon [expr {$x - 0.085}] -0.085 [expr {$x + 0.085}] 0.085
}
foreach name {vss_left vss_right} {
    lassign $spine($name) x1 x2
    rect via1 [expr {$x1 + 0.2}] -0.13 [expr {$x2 - 0.2}] 0.13
    rect metal2 $x1 -0.2 $x2 0.2
    rect via2 [expr {$x1 + 0.2}] -0.14 [expr {$x2 - 0.2}] 0.14
}

# Pad strip: metal4 and metal5 over both legs' pad-side heads
set pad_left [expr {[column_x 1] - 0.69}]
set pad_right [expr {[column_x [expr {$last - 1}]] + 0.69}]
set pad_half [lindex $pad_bar 1]
rect metal4 $pad_left -$pad_half $pad_right $pad_half
rect via4 [expr {$pad_left + 0.2}] [expr {0.2 - $pad_half}] [expr {$pad_right - 0.2}] [expr {$pad_half - 0.2}]
rect metal5 $pad_left -$pad_half $pad_right $pad_half

# Spines, from the bottom edge to the top edge
set bottom [expr {-[dict get $logic(pd) edge]}]
set upper [dict get $logic(pu) edge]
foreach name {vddq_left vddq_right} { rect metal4 [lindex $spine($name) 0] $bottom [lindex $spine($name) 1] $upper }
foreach name {vss_left vss_right en enb} { rect metal3 [lindex $spine($name) 0] $bottom [lindex $spine($name) 1] $upper }

# Ports
pin pad metal5 [expr {[column_x $centre] - 1.0}] -1.0 [expr {[column_x $centre] + 1.0}] 1.0
pin en metal3 [lindex $spine(en) 0] [expr {$upper - 1.0}] [lindex $spine(en) 1] $upper
pin vddq metal4 [lindex $spine(vddq_right) 0] 17.0 [lindex $spine(vddq_right) 1] 18.0
pin vss metal3 [lindex $spine(vss_right) 0] -18.0 [lindex $spine(vss_right) 1] -17.0

# Pad-side wiring from the pad port to the farthest unit's resistor head, from drawn squares:
# half the metal4 and metal5 strip in parallel, then the farthest column's metal1 bar
set sheet_m1 0.125
set sheet_m4 0.047
set sheet_m5 0.029
set strip_squares [expr {([column_x [expr {$last - 1}]] - [column_x $centre]) / (2.0 * $pad_half)}]
set strip_ohm [expr {$strip_squares / (1.0 / $sheet_m4 + 1.0 / $sheet_m5)}]
set bar_squares [expr {0.415 / ([lindex $pad_bar 1] - [lindex $pad_bar 0])}]
set bar_ohm [expr {$bar_squares * $sheet_m1}]
puts [format "pad wiring: strip %.2f squares %.3f ohm, bar %.2f squares %.3f ohm, total %.3f ohm" \
    $strip_squares $strip_ohm $bar_squares $bar_ohm [expr {$strip_ohm + $bar_ohm}]]

select top cell
puts [format "terminator size: %.2f x %.2f um" \
    [expr {([lindex [box values] 2] - [lindex [box values] 0]) / 200.0}] \
    [expr {([lindex [box values] 3] - [lindex [box values] 1]) / 200.0}]]
gds write [file join $build terminator.gds]
quit -noprompt
