* On-die decoupling: a 10 x 10 um tile of thin-oxide MOS capacitance with MIM above and a series poly

* The tiles damp the resonance of the package's inductance with their own capacitance through the
* poly in series with each tile. With 4800 tiles on eight pads a rail, 480 ohm a tile (0.1 ohm for
* the bank) left the least die noise in the sso bench, where 960 ohm let the edges' steps through
* and none let the resonance ring. The kit's MOS models are quasi-static, so they leave out the
* channel's own distributed resistance. The gate is two fingers of 4.5 um, which keeps that
* resistance near 60 ohm a tile, small beside the poly that we simulate.

.subckt decap vddq vss units=1
XRdamp vddq damp vss sky130_fd_pr__res_high_po w=5.73 l=7.4 mult={units} m={units} $ 480 ohm with heads, sets the bank's 0.1 ohm of damping
XMcap vss damp vss vss sky130_fd_pr__nfet_01v8 w=18 l=4.5 nf=2 ad=0 as=0 pd=0 ps=0 mult={units} m={units} $ 81 um2 of gate, about 0.67 pF in inversion, two fingers of l=4.5 for a channel small beside the poly
XCmim damp vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9 mult={units} m={units} $ 0.16 pF above the same tile, clear of the gate's contacts
.ends decap
