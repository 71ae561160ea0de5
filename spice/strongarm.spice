* StrongARM slicer with a set-reset output latch driven from both latch outputs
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

* sense inverters
XMsan ra outa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switches near mid-rail, so the output stage waits less for the slow tail of outa
XMsap ra outa vddq vddq sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for a mid-rail threshold
XMsbn rb outb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMsan
XMsbp rb outb vddq vddq sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMsap

* set-reset latch
* Each output is pulled up straight from its own latch side and pulled down through the
* other side's sense inverter, so neither edge waits for the other output, and weak keepers
* hold the decision. The pull-ups are high-threshold devices: outa and outb first fall
* together to about 0.7 VDDQ, which turns a standard PMOS on, and its load on the latch
* then depends on the held q. With standard devices that gave 3 mV of hysteresis at ff.
XMqup q outa vddq vddq sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 um for the rising q at ss, off until outa falls past the common dip
XMqdn q rb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls q down against the keeper within one gate delay
XMqbup qb outb vddq vddq sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches XMqup
XMqbdn qb ra vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMqdn
XMkqp q qb vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper, loses to the 2 um drivers
XMkqn q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper
XMkqbp qb q vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper
XMkqbn qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper

Cw_outa outa vss 1f $ estimated wire load
Cw_outb outb vss 1f $ estimated wire load
Cw_dinp dinp vss 0.5f $ estimated wire load
Cw_dinn dinn vss 0.5f $ estimated wire load
Cw_tail tail vss 0.5f $ estimated wire load
Cw_ra ra vss 0.5f $ estimated wire load
Cw_rb rb vss 0.5f $ estimated wire load
Cw_q q vss 1f $ estimated wire load
Cw_qb qb vss 1f $ estimated wire load
.ends strongarm
