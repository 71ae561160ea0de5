* Write-strobe receiver: self-biased complementary comparator against VREF with a strobe gate

.subckt strobe_rx in vref ibias en gate out vddq vss

* bias input diode, also the reference of the tail floor
XMbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load of the 50 uA bias output

* NMOS pair, PMOS pair and PMOS mirror share their drains. The VREF side's drain vb
* sets both tails and the mirror, so most of the current follows process and supply
* without a reference. amp is low while the pad is above VREF.
* At ss and 0 C the PMOS threshold is about VDDQ/2, so the PMOS pair barely conducts
* at VREF and can't set the current. The LVT NMOS pair and tail with the mirror load
* carry it there, and a floor mirrored from the bias input keeps the NMOS tail from
* following the thresholds alone.
XMn_in amp in ntail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ LVT, its Vgs at VREF leaves the tail headroom at ss and 0 C
XMn_ref vb vref ntail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches the input device
XMp_in amp in ptail vddq sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.4 as=10.4 pd=72.58 ps=72.58 $ pulls amp up when the pad falls, where the mirror alone is slow at ss and 0 C
XMp_ref vb vref ptail vddq sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.4 as=10.4 pd=72.58 ps=72.58 $ matches the input device
XMl_in amp vb vddq vddq sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ mirror load, wider speeds ss and 0 C but widens the duty error at ff
XMl_ref vb vb vddq vddq sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches XMl_in, so amp rests at vb
XMn_tail ntail vb foot vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 ad=13.9 as=13.9 pd=96.58 ps=96.58 $ LVT and wide, so vb stays low enough for the mirror to conduct at ss and 0 C
XMn_floor ntail ibias foot vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=24 m=24 $ 24 units of the bias diode, near triode at ss and 0 C, where it cuts the receiver drift by more than half
XMp_tail ptail vb vddq vddq sky130_fd_pr__pfet_01v8 w=72 l=0.15 ad=20.9 as=20.9 pd=144.6 ps=144.6 $ twice the PMOS pair, drops about 25 mV at ss and 0 C

* power-down
* The receiver biases itself, so it keeps running when bias_gen is off. With en low the
* foot switch opens both tails and vb is pulled to vddq, which turns off the PMOS tail and
* the mirror loads, so nothing conducts in idle.
XMfoot foot en vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 mult=24 m=24 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 120 um, drops 3 mV at ss and 0 C, where the tail's headroom is least, and 6 to 13 mV elsewhere
XMvb_off vb en vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small, it only charges vb once the foot is open
Cw_foot foot vss 5f $ estimated wire load
Cw_amp amp vss 2f $ estimated wire load
Cw_vb vb vss 2f $ estimated wire load
Cw_ntail ntail vss 2f $ estimated wire load
Cw_ptail ptail vss 2f $ estimated wire load

* gate inverter
XMgn gateb gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static control, minimum size
XMgp gateb gate vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static control, minimum size

* gated output, out = not amp and gate
XMon1 out amp vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ ratio to the PMOS pair splits the duty error between ff and ff_hot_low
XMon2 out gateb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds out low while the gate is closed
XMop1 mid gateb vddq vddq sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ series pair drives the ladder's first two gates
XMop2 out amp mid vddq sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ switching device next to out
Cw_out out vss 3f $ estimated wire load

.ends strobe_rx
