* Holding amplifier of the impedance controller, used as AMP1 and AMP2

* A five-transistor stage with an NMOS pair, because a PMOS pair has no headroom at a
* VDDQ/2 input on this kit (|Vth| near 1 V). The PMOS load runs at the current density of
* the 1 um mirror devices that the output drives, so at balance the load diode and the
* output sit near the same voltage and the systematic offset stays well below 1 mV.
* With en low the tail and the bias resistor are cut and the output floats, so the
* mirror cell clamps the gate that it drives.

.subckt zq_amp inp inn out en vddq vss

* enable
XMen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives two gates
XMen_p enb en vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, drives two gates

* bias reference, about 20 uA
XMsw rtop enb vddq vddq sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a few ohm against 50 kohm
XRb rtop nbias vss sky130_fd_pr__res_high_po w=0.35 l=52 $ 50 kohm sets 20 uA with 1.1 V across it
XMref nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ reference diode, 2 uA/um like the tail
XMoff nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the tail off in power-down
Cw_nbias nbias vss 10f $ estimated wire load

* tail, 80 uA
XMtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 mult=4 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ four times the reference
Cw_tail tail vss 5f $ estimated wire load

* input pair
XMinp dp inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 mult=4 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 40 um2 for 0.75 mV offset sigma, 1 uA/um keeps the tail out of triode at ss
XMinn out inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 mult=4 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to the other input

* load
XMld dp dp vddq vddq sky130_fd_pr__pfet_01v8 w=10 l=1 mult=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 uA/um, the mirror's own density
XMlo out dp vddq vddq sky130_fd_pr__pfet_01v8 w=10 l=1 mult=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to the diode
Cw_dp dp vss 10f $ estimated wire load
Cw_out out vss 10f $ estimated wire load
.ends zq_amp
