* 1:4 deserialiser. The shift register samples d on clk falling, in the middle of the slicer's held decision,
* and the word register loads on the clk rising edge after a wclk falling edge that has seen the load window.
* wclk is the strobe complement in both instances, so the window is always sampled at the strobe's rising
* edge, where the dividers that make clk2 and clk4 (clocked on that edge) are a whole divider delay from
* their next transition. The window is clk4=1 and clk2=0 at the clk2 input; the rising-edge instance takes
* the complement of clk2 there, so it sees clk4=1 and clk2=1 one strobe period earlier.
* Counting E(1) as the first gated strobe rising edge, the rising-edge instance (clk = strobe) holds the
* decisions of E(4m-1), E(4m), E(4m+1) and E(4m+2) on q0..q3 from E(4m+3). The falling-edge instance
* (clk = strobe complement) holds the falling edges that follow those four rising edges, from the falling
* edge after E(4m+3). clk4 rises just after E(4m+1), so each word is captured on the clk4 rising edge after E(4m+5).

* master-slave flip-flop, captures on cp rising (cn is its complement)
.subckt deser4_dff d q cp cn vddq vss
XMt1n d cn m vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum pass gate keeps the slicer output light, master open while cp is low
XMt1p d cp m vddq sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ same as XMt1n
XMi1p mb m vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the slave pass gate
XMi1n mb m vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ drives the slave pass gate
XMf1p mf mb vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper
XMf1n mf mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper
XMt2n mf cp m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper pass gate, closes the master while cp is high
XMt2p mf cn m vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper pass gate
XMt3n mb cp s vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum pass gate, slave open while cp is high
XMt3p mb cn s vddq sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum pass gate
XMi2p q s vddq vddq sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ drives the next stage and the output wire
XMi2n q s vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08 $ drives the next stage and the output wire
XMf2p sf q vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper
XMf2n sf q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper
XMt4n sf cn s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper pass gate, closes the slave while cp is low
XMt4p sf cp s vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper pass gate
Cw_m m vss 0.3f $ estimated wire load
Cw_s s vss 0.3f $ estimated wire load
.ends deser4_dff

* two-way pass-gate selector, y = a when sel is high
.subckt deser4_mux a b sel selb y vddq vss
XMan a sel y vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load path, settles within half a strobe period at ss
XMap a selb y vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XMan
XMbn b selb y vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ hold path, never timing-critical
XMbp b sel y vddq sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ hold path, never timing-critical
.ends deser4_mux

.subckt deser4 d clk wclk clk2 clk4 q0 q1 q2 q3 vddq vss

* local clock phases
XMckn1p clkn clk vddq vddq sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives sixteen pass-gate gates and the second inverter
XMckn1n clkn clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ drives sixteen pass-gate gates and the second inverter
XMckp1p clkp clkn vddq vddq sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same load as clkn
XMckp1n clkp clkn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ same load as clkn

* shift register on clk falling
Xshift3 d s3 clkn clkp vddq vss deser4_dff
Xshift2 s3 s2 clkn clkp vddq vss deser4_dff
Xshift1 s2 s1 clkn clkp vddq vss deser4_dff
Xshift0 s1 s0 clkn clkp vddq vss deser4_dff

* load window, high while clk4=1 and clk2=0
XMc4p clk4n clk4 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic inverter
XMc4n clk4n clk4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum logic inverter
XMnorp1 norstack clk2 vddq vddq sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked PMOS, twice the inverter width
XMnorp2 window clk4n norstack vddq sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked PMOS, twice the inverter width
XMnorn1 window clk2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum logic
XMnorn2 window clk4n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum logic

* The window is retimed on wclk falling, the strobe's rising edge, before it selects the word register
* input. There clk2 and clk4 are a divider delay (about 420 ps at ss) from their next transition in both
* instances, and the selector has a half period (falling-edge instance) or a whole one (rising-edge
* instance) to settle. The rising-edge instance used to sample the window on its own clk falling, about
* 130 ps after clk2 moved at ss, which missed its loads in the strobe's first cycles after the gate opened.
XMwn1p wclkn wclk vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the window flip-flop's four pass gates only
XMwn1n wclkn wclk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ drives the window flip-flop's four pass gates only
XMwp1p wclkp wclkn vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same load as wclkn
XMwp1n wclkp wclkn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ same load as wclkn
Xwindow window load wclkn wclkp vddq vss deser4_dff
XMldp loadn load vddq vddq sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives eight pass-gate gates
XMldn loadn load vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ drives eight pass-gate gates

* word register on clk rising
Xsel0 s0 q0 load loadn n0 vddq vss deser4_mux
Xsel1 s1 q1 load loadn n1 vddq vss deser4_mux
Xsel2 s2 q2 load loadn n2 vddq vss deser4_mux
Xsel3 s3 q3 load loadn n3 vddq vss deser4_mux
Xword0 n0 q0 clkp clkn vddq vss deser4_dff
Xword1 n1 q1 clkp clkn vddq vss deser4_dff
Xword2 n2 q2 clkp clkn vddq vss deser4_dff
Xword3 n3 q3 clkp clkn vddq vss deser4_dff

Cw_clkn clkn vss 4f $ estimated wire load
Cw_clkp clkp vss 4f $ estimated wire load
Cw_window window vss 0.5f $ estimated wire load
Cw_wclkn wclkn vss 1f $ estimated wire load
Cw_wclkp wclkp vss 1f $ estimated wire load
Cw_load load vss 1f $ estimated wire load
Cw_loadn loadn vss 1f $ estimated wire load
Cw_q0 q0 vss 2f $ estimated wire load
Cw_q1 q1 vss 2f $ estimated wire load
Cw_q2 q2 vss 2f $ estimated wire load
Cw_q3 q3 vss 2f $ estimated wire load
.ends deser4
