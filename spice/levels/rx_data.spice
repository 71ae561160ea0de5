* The receiver's two deserialisers. Both sample their load window at the strobe's rising edge
* (wclk = ckb). The rising-edge one loads a strobe period after that edge, so it decodes clk2's
* complement (clk4=1 and clk2=1).
.subckt deser_pair dr df ck ckb ck2 ck4 qr0 qr1 qr2 qr3 qf0 qf1 qf2 qf3 vddq vss
XMck2np ck2n ck2 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter: one NOR input and a short wire, about 50 ps at ss against about 290 ps of window setup
XMck2nn ck2n ck2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum inverter
Xdeser_rise dr ck ckb ck2n ck4 qr0 qr1 qr2 qr3 vddq vss deser4
Xdeser_fall df ckb ckb ck2 ck4 qf0 qf1 qf2 qf3 vddq vss deser4
Cw_ck2n ck2n vss 1f $ estimated wire load
.ends deser_pair

* Write-data receiver: preamplifier, rising and falling slicers and their deserialisers
.subckt rx_data pad vref ck ckb ck2 ck4 ibias qr0 qr1 qr2 qr3 qf0 qf1 qf2 qf3 vddq vss

Xpreamp pad vref outp outn ibias vddq vss preamp

Xslicer_rise outp outn ck dr drb vddq vss strongarm
Xslicer_fall outp outn ckb df dfb vddq vss strongarm

Xdeser dr df ck ckb ck2 ck4 qr0 qr1 qr2 qr3 qf0 qf1 qf2 qf3 vddq vss deser_pair

Cw_outp outp vss 8f $ estimated wire load
Cw_outn outn vss 8f $ estimated wire load
Cw_dr dr vss 3f $ estimated wire load
Cw_df df vss 3f $ estimated wire load
Cw_drb drb vss 1f $ estimated wire load
Cw_dfb dfb vss 1f $ estimated wire load
.ends rx_data
