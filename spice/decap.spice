* On-die decoupling: a 10 x 10 um tile of thin-oxide MOS capacitance with MIM above

* The channel length sets the series resistance, which damps the package resonance: a tile's
* channel, contacted on both sides, is about Rsq * l / (12 w), some 250 ohm in inversion, so
* 4800 tiles (4 nF) give about 50 mOhm. A shorter channel lowers it and the damping with it.

.subckt decap vddq vss units=1
XMcap vss vddq vss vss sky130_fd_pr__nfet_01v8 w=9 l=9 ad=0 as=0 pd=0 ps=0 mult={units} m={units} $ 81 um2 of gate, about 0.67 pF in inversion, l=9 for the damping above
XCmim vddq vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9 mult={units} m={units} $ 0.16 pF above the same tile, clear of the gate's contacts
.ends decap
