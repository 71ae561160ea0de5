* Write-strobe receiver: self-biased complementary comparator against VREF with a strobe gate

.subckt strobe_rx in vref ibias gate out vddq vss

* The comparator biases itself, so the bias input only keeps its diode, which gives
* bias_gen the load that it was designed for.
XMbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load of the 50 uA bias output

* NMOS and PMOS pairs share their drains. The VREF side sets both tails through vb,
* so the tail currents follow process and supply without a reference. amp is low
* while the pad is above VREF.
XMn_in amp in ntail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.2 V about VREF steers the NMOS tail at ss
XMn_ref vb vref ntail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches the input device
XMp_in amp in ptail vddq sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ three times the NMOS, so vb sits near mid-rail
XMp_ref vb vref ptail vddq sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matches the input device
XMn_tail ntail vb vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ about 270 uA in both tails at ss, sets the delay
XMp_tail ptail vb vddq vddq sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.9 as=13.9 pd=96.6 ps=96.6 $ twice the NMOS tail for equal currents
Cw_amp amp vss 2f $ estimated wire load
Cw_vb vb vss 2f $ estimated wire load
Cw_ntail ntail vss 2f $ estimated wire load
Cw_ptail ptail vss 2f $ estimated wire load

* gate inverter
XMgn gateb gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static control, minimum size
XMgp gateb gate vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static control, minimum size

* gated output, out = not amp and gate
XMon1 out amp vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.70 as=0.70 pd=5.38 ps=5.38 $ ratio to the PMOS pair sets the duty balance with the delay line
XMon2 out gateb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds out low while the gate is closed
XMop1 mid gateb vddq vddq sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ series pair drives the ladder's first two gates
XMop2 out amp mid vddq sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ switching device next to out
Cw_out out vss 3f $ estimated wire load

.ends strobe_rx
