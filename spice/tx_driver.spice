* tx_driver: segmented 25 ohm push-pull pad driver with output enable

* One segment: a transistor and its own res_high_po on each side, so the poly sets most of the 100 ohm.
* Identical segments in parallel are one instance, with their count as the devices' multiplier and
* mismatch area factor.
.subckt tx_driver_segment gate_p gate_n pad vddq vss segments=1
XMP drain_p gate_p vddq vddq sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=14.5 pd=105.8 ps=105.8 mult={segments} m={segments} ; about 40 ohm at VDDQ/2, PMOS spreads little over corners
XMN drain_n gate_n vss vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=8 ad=5.22 as=5.22 pd=38.32 ps=38.32 mult={segments} m={segments} ; about 25 ohm at VDDQ/2, kept small because the NMOS spreads most
XRP drain_p pad vss sky130_fd_pr__res_high_po w=12 l=0.9 mult={segments} m={segments} ; 60 ohm with heads, 12 um wide for 7 mA per segment
XRN drain_n pad vss sky130_fd_pr__res_high_po w=10 l=1 mult={segments} m={segments} ; 75 ohm with heads
Cw_drain_p drain_p vss 3f m={segments} ; estimated wire load
Cw_drain_n drain_n vss 2f m={segments} ; estimated wire load
.ends tx_driver_segment

.subckt tx_driver d oe pad vddq vss
* input buffer
XMI1 d_n d vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98  ; light load on the last serializer stage
XMI2 d_n d vddq vddq sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  ; twice the NMOS
XMI3 drive d_n vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58  ; with MI4, sets equal pad rise and fall delays
XMI4 drive d_n vddq vddq sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58  ; kept weak so that the pad rise is not early against its fall (strobe duty cycle)

* enable inverter
XME1 oe_n oe vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  ; static control, small
XME2 oe_n oe vddq vddq sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  ; static control, small

* pull-up gate driver, NAND
* Fast rise and slow fall on gate_p turn the PMOS off before the NMOS comes on, and the slow fall sets the pad edge.
XMGP1 gate_p drive vddq vddq sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=4 ad=4.35 as=4.35 pd=31.16 ps=31.16  ; strong turn-off
XMGP2 gate_p oe vddq vddq sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=4 ad=4.35 as=4.35 pd=31.16 ps=31.16  ; same as MGP1
XRGP gate_p gate_p_slow vss sky130_fd_pr__res_high_po w=4 l=3.2 ; about 370 ohm into the PMOS gates sets the rising edge, poly tracks corners better than a weak transistor
XMGP3 gate_p_slow drive gate_p_mid vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; wide, so the poly sets the slope
XMGP4 gate_p_mid oe vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; same as MGP3

* pull-down gate driver, NOR
XMGN1 gate_n drive vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; strong turn-off
XMGN2 gate_n oe_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; same as MGN1
XRGN gate_n gate_n_slow vss sky130_fd_pr__res_high_po w=2 l=4 ; about 850 ohm into the smaller NMOS gate load sets the falling edge
XMGN3 gate_n_slow drive gate_n_mid vddq sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16  ; wide, so the poly sets the slope
XMGN4 gate_n_mid oe_n vddq vddq sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16  ; same as MGN3

* four segments
XS gate_p gate_n pad vddq vss tx_driver_segment segments=4

* wire loads
Cw_d_n d_n vss 1f ; estimated wire load
Cw_drive drive vss 8f ; estimated wire load
Cw_oe_n oe_n vss 3f ; estimated wire load
Cw_gate_p gate_p vss 25f ; estimated wire load
Cw_gate_n gate_n vss 20f ; estimated wire load
Cw_gate_p_mid gate_p_mid vss 2f ; estimated wire load
Cw_gate_n_mid gate_n_mid vss 2f ; estimated wire load
.ends tx_driver
