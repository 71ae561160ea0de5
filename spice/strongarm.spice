* StrongARM slicer with NAND set-reset output latch
.subckt strongarm inp inn clk q qb vddq vss

* clocked tail
XMtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ wide so the long input pair still resolves 10 mV inside 250 ps at ss

* input pair
XMinp dinp inp tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 4 um2 above minimum length, since the kit adds mismatch at short channels
XMinn dinn inn tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XMinp

* cross-coupled latch
XMlatnp outa outb dinp vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sets the regeneration time constant with the output load
XMlatnn outb outa dinn vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XMlatnp
XMlatpp outa outb vddq vddq sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half the NMOS width, enough to restore the winning side
XMlatpn outb outa vddq vddq sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches XMlatpp

* precharge
XMrsta outa clk vddq vddq sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ resets outa within the 625 ps low phase
XMrstb outb clk vddq vddq sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMrsta
XMrstp dinp clk vddq vddq sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clears the pair drains so no decision carries over
XMrstn dinn clk vddq vddq sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMrstp

* set-reset latch
* The PMOS on outa and outb stays at 2 um. A flipping q couples back onto outa through its gate-drain
* capacitance and favours the previous decision, and at 3 um this hysteresis reaches 7 mV.
XMqp1 q outa vddq vddq sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets q one gate after outa falls
XMqp2 q qb vddq vddq sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ holding device only
XMqn1 qstack outa vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ at the foot so its gate load on outa does not depend on the latch state
XMqn2 q qb qstack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, twice the unit width
XMqbp1 qb outb vddq vddq sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of the q side
XMqbp2 qb q vddq vddq sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ same as XMqp2
XMqbn1 qbstack outb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XMqn1
XMqbn2 qb q qbstack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XMqn2

Cw_outa outa vss 1f $ estimated wire load
Cw_outb outb vss 1f $ estimated wire load
Cw_dinp dinp vss 0.5f $ estimated wire load
Cw_dinn dinn vss 0.5f $ estimated wire load
Cw_tail tail vss 0.5f $ estimated wire load
Cw_q q vss 1f $ estimated wire load
Cw_qb qb vss 1f $ estimated wire load
.ends strongarm
