* Holding amplifier of the impedance controller, used as AMP1 and AMP2

.subckt zq_amp inp inn out en vddq vss

* enable
* With en low the tail, the bias resistor and the load supply are cut and the output floats,
* so the mirror cell clamps the gate that the output drives. Cutting the tail alone left a
* path from the load through both inputs, backwards through the pair, into the clamp (170 uA).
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
* The pair is NMOS because a PMOS pair has no headroom at a VDDQ/2 input on this kit
* (|Vth| near 1 V).
XMinp dp inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 mult=4 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 40 um2 for 0.75 mV offset sigma, 1 uA/um keeps the tail out of triode at ss
XMinn out inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 mult=4 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to the other input

* load
* The load runs at the current density of the PMOS mirror, so as AMP1 the load diode and the
* output sit at nearly the same voltage and the systematic offset stays below 0.3 mV. As AMP2
* the output sits at an NMOS gate voltage instead, which leaves about 2 mV on vn. That moves
* the NMOS mirror drains by the same 2 mV and the copy by less than 0.03 %.
XMlsw lsrc enb vddq vddq sky130_fd_pr__pfet_01v8 w=10 l=0.15 mult=4 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ load supply switch, under 1 mV of drop at 80 uA
XMld dp dp lsrc vddq sky130_fd_pr__pfet_01v8 w=10 l=1 mult=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 uA/um, the mirror's own density
XMlo out dp lsrc vddq sky130_fd_pr__pfet_01v8 w=10 l=1 mult=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to the diode
Cw_dp dp vss 10f $ estimated wire load
Cw_lsrc lsrc vss 5f $ estimated wire load
Cw_out out vss 10f $ estimated wire load
.ends zq_amp
