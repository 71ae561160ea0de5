* Write-strobe receiver: comparator against VREF with a strobe gate

.subckt strobe_rx in vref ibias gate out vddq vss

* bias mirror
XMbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes the 50 uA from bias_gen, long L to match the tail
XMtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=12 $ 600 uA tail, sets the delay at ss
Cw_tail tail vss 2f $ estimated wire load

* input pair with diode loads
XMinp side_in in tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ low overdrive, so 0.4 V steers the tail fully and the tail keeps headroom at ss
XMref side_ref vref tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches the input device
XMdin side_in side_in vddq vddq sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode load, small so its node stays fast
XMdref side_ref side_ref vddq vddq sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode load, matches the other side
XMbleed_in side_in ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 $ 100 uA bleed keeps the diode on, so it turns off fast when the pair steers away
XMbleed_ref side_ref ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 $ same bleed on the other side
Cw_side_in side_in vss 2f $ estimated wire load
Cw_side_ref side_ref vss 2f $ estimated wire load

* Each edge of ampn is driven by one direct and one folded mirror, so the
* rising and falling delays stay close. ampn is low while the pad is high.
XMsrc ampn side_ref vddq vddq sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 mirror, sources up to the whole tail into ampn
XMfold fold side_in vddq vddq sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 mirror into the NMOS diode
XMfd fold fold vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NMOS diode of the folded mirror
XMsnk ampn fold vss vss sky130_fd_pr__nfet_01v8 w=1.79 l=0.15 ad=0.52 as=0.52 pd=4.16 ps=4.16 $ sinks the folded current, ratio sets the duty balance
Cw_fold fold vss 2f $ estimated wire load
Cw_ampn ampn vss 2f $ estimated wire load

* gate inverter
XMgn gateb gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static control, minimum size
XMgp gateb gate vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static control, minimum size

* gated output, out = not ampn and gate
XMon1 out ampn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18 $ pulls out low, small to keep ampn light
XMon2 out gateb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ holds out low while the gate is closed
XMop1 mid gateb vddq vddq sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ series pair, wide so the rise matches the fall
XMop2 out ampn mid vddq sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ switching device next to out
Cw_out out vss 3f $ estimated wire load

.ends strobe_rx
