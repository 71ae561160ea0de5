* mux2_latch: 2:1 latch multiplexer, one node of the read serializer tree

.subckt mux2_latch d0 d1 clk clkb y vddq vss
* latch a, d0, transparent while clk is low
XMA1 d0 clkb a vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  ; settles the latch node in under 200 ps at ss
XMA2 d0 clk a vddq sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  ; equal to the NMOS for a full-swing pass
XMA3 a_n a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; drives the keeper alone
XMA4 a_n a vddq vddq sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  ; drives the keeper alone
XMA5 a_keep_p a_n vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, the keeper only fights leakage
XMA6 a clkb a_keep_p vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum keeper
XMA7 a clk a_keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum keeper
XMA8 a_keep_n a_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum keeper

* latch b, d1, transparent while clk is low
XMB1 d1 clkb b vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  ; settles the latch node in under 200 ps at ss
XMB2 d1 clk b vddq sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  ; equal to the NMOS for a full-swing pass
XMB3 b_n b vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  ; drives the pass gate of latch c
XMB4 b_n b vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; drives the pass gate of latch c
XMB5 b_keep_p b_n vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, the keeper only fights leakage
XMB6 b clkb b_keep_p vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum keeper
XMB7 b clk b_keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum keeper
XMB8 b_keep_n b_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum keeper

* latch c, extra half clock for d1, transparent while clk is high
XMC1 b_n clk c vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  ; settles the latch node in under 200 ps at ss
XMC2 b_n clkb c vddq sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  ; equal to the NMOS for a full-swing pass
XMC3 c_n c vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  ; drives the selector and keeper
XMC4 c_n c vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; drives the selector and keeper
XMC5 c_keep_p c_n vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, the keeper only fights leakage
XMC6 c clk c_keep_p vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum keeper
XMC7 c clkb c_keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum keeper
XMC8 c_keep_n c_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum keeper

* clocked selector, d0 while clk is high and d1 while clk is low
* The clocked devices sit next to sel_n, so a clock edge finds the data devices already settled.
XMS1 sel_a_p a vddq vddq sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 8 um stacked pull-up, sets clk to y falling
XMS2 sel_n clkb sel_a_p vddq sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; same width as MS1 in the stack
XMS3 sel_n clk sel_a_n vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 nf=2 ad=0.464 as=0.464 pd=3.78 ps=3.78  ; stacked pull-down, sets clk to y rising
XMS4 sel_a_n a vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 nf=2 ad=0.464 as=0.464 pd=3.78 ps=3.78  ; same width as MS3 in the stack
XMS5 sel_c_p c_n vddq vddq sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; same stack as MS1 so both half periods match
XMS6 sel_n clk sel_c_p vddq sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; same as MS2
XMS7 sel_n clkb sel_c_n vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 nf=2 ad=0.464 as=0.464 pd=3.78 ps=3.78  ; same as MS3
XMS8 sel_c_n c_n vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 nf=2 ad=0.464 as=0.464 pd=3.78 ps=3.78  ; same as MS4

* output inverter
XMY1 y sel_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; drives the next latch or the driver input, sized for 120 ps clk to y at ss
XMY2 y sel_n vddq vddq sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=0.725 pd=5.58 ps=5.58  ; a little under twice the NMOS, more only loads sel_n

* wire loads
Cw_a a vss 0.5f ; estimated wire load
Cw_b b vss 0.5f ; estimated wire load
Cw_b_n b_n vss 0.5f ; estimated wire load
Cw_c c vss 0.5f ; estimated wire load
Cw_c_n c_n vss 0.8f ; estimated wire load
Cw_sel_n sel_n vss 1.0f ; estimated wire load
.ends mux2_latch
