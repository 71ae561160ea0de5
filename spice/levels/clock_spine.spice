* Strobe clock spine: ck, ckb, ck2 and ck4 on met5 from DQS to four data receivers on each side

* One section of one spine line, a pitch of the byte's I/O row: 1.3 mm holds nine signal pads and
* the supply pads between them, so each receiver is 162.5 um further out than the last. The line is
* 3 um of met5, whose sheet resistance the kit's model gives per corner (27.5 mohm/sq typical, so
* 1.5 ohm a section). Its capacitance is estimated from the kit's extraction rules at 0.23 fF/um:
* 112 aF/um of area with half the width over a met4 supply strap, 78 aF/um of fringe and 39 aF/um
* to the neighbouring spine line 2 um away. That is 37 fF a section, split at both ends.
.subckt spine_section a b vss
Rwire a b sky130_fd_pr__res_generic_m5 w=3 l=162.5
Ca a vss 18.5f
Cb b vss 18.5f
.ends spine_section

* Clock inputs of one deser4 with its data parked low. Every flip-flop of the shift and word
* registers then holds zero in its master and one in its slave, so each pass gate's source and
* drain sit at a rail and load the clock exactly as a MOS capacitor of the same size there. Those
* gates stay as such capacitors, four of a kind (m=4), named after the flip-flop device they stand
* for. The clock inverters, the load window's logic and its flip-flop switch with ck2 and ck4 and
* stay as in deser4. Keep this cell in step with deser4 and deser4_dff.
.subckt deser4_clock clk wclk clk2 clk4 vddq vss

* local clock phases
XMckn1p clkn clk vddq vddq sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as deser4
XMckn1n clkn clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ as deser4
XMckp1p clkp clkn vddq vddq sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as deser4
XMckp1n clkp clkn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ as deser4

* shift register's clock gates, cp = clkn and cn = clkp
XMshift_t1n vss clkp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=4 $ as deser4_dff, d and master low
XMshift_t1p vss clkn vss vddq sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=4 $ as deser4_dff, d and master low
XMshift_t2n vss clkn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 $ as deser4_dff, keeper and master low
XMshift_t2p vss clkp vss vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 $ as deser4_dff, keeper and master low
XMshift_t3n vddq clkn vddq vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=4 $ as deser4_dff, master's complement and slave high
XMshift_t3p vddq clkp vddq vddq sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=4 $ as deser4_dff, master's complement and slave high
XMshift_t4n vddq clkp vddq vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 $ as deser4_dff, keeper and slave high
XMshift_t4p vddq clkn vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 $ as deser4_dff, keeper and slave high

* word register's clock gates, cp = clkp and cn = clkn
XMword_t1n vss clkn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=4 $ as deser4_dff, d and master low
XMword_t1p vss clkp vss vddq sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=4 $ as deser4_dff, d and master low
XMword_t2n vss clkp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 $ as deser4_dff, keeper and master low
XMword_t2p vss clkn vss vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 $ as deser4_dff, keeper and master low
XMword_t3n vddq clkp vddq vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=4 $ as deser4_dff, master's complement and slave high
XMword_t3p vddq clkn vddq vddq sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=4 $ as deser4_dff, master's complement and slave high
XMword_t4n vddq clkn vddq vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 $ as deser4_dff, keeper and slave high
XMword_t4p vddq clkp vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 $ as deser4_dff, keeper and slave high

* load window, as deser4
XMc4p clk4n clk4 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as deser4
XMc4n clk4n clk4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ as deser4
XMnorp1 norstack clk2 vddq vddq sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as deser4
XMnorp2 window clk4n norstack vddq sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as deser4
XMnorn1 window clk2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ as deser4
XMnorn2 window clk4n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ as deser4
XMwn1p wclkn wclk vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as deser4
XMwn1n wclkn wclk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ as deser4
XMwp1p wclkp wclkn vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as deser4
XMwp1n wclkp wclkn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ as deser4
Xwindow window load wclkn wclkp vddq vss deser4_dff
XMldp loadn load vddq vddq sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as deser4
XMldn loadn load vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ as deser4

* the four selectors' gates, both inputs and the output low
XMsel_an vss load vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ as deser4_mux
XMsel_ap vss loadn vss vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ as deser4_mux
XMsel_bn vss loadn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=4 $ as deser4_mux
XMsel_bp vss load vss vddq sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=4 $ as deser4_mux

Cw_clkn clkn vss 4f $ as deser4
Cw_clkp clkp vss 4f $ as deser4
Cw_window window vss 0.5f $ as deser4
Cw_wclkn wclkn vss 1f $ as deser4
Cw_wclkp wclkp vss 1f $ as deser4
Cw_load load vss 1f $ as deser4
Cw_loadn loadn vss 1f $ as deser4
.ends deser4_clock

* deser_pair's clock inputs, connected as in deser_pair
.subckt deser_pair_clock ck ckb ck2 ck4 vddq vss
XMck2np ck2n ck2 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as deser_pair
XMck2nn ck2n ck2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ as deser_pair
Xdeser_rise ck ckb ck2n ck4 vddq vss deser4_clock
Xdeser_fall ckb ckb ck2 ck4 vddq vss deser4_clock
Cw_ck2n ck2n vss 1f $ as deser_pair
.ends deser_pair_clock

* The clock load of one data receiver away from the lane: both StrongARM slicers, whole because
* every node of theirs moves with the clock, with their inputs parked apart so that each decision
* is quick and alike, and the deserialisers' clock inputs
.subckt rx_clock_load ck ckb ck2 ck4 vddq vss
Xslicer_rise vddq vss ck rise_q rise_qb vddq vss strongarm
Xslicer_fall vddq vss ckb fall_q fall_qb vddq vss strongarm
Xdeser ck ckb ck2 ck4 vddq vss deser_pair_clock
Cw_rise_q rise_q vss 3f $ as rx_data
Cw_fall_q fall_q vss 3f $ as rx_data
.ends rx_clock_load

* The spine from DQS at its centre. Side a carries receivers a1 to a4 and side b receivers b1 to
* b4, one section apart. The lane's own receiver is the farthest, at a4, on the far ports, and the
* nearest, a1, is brought out as near_ck and near_ckb for the skew.
.subckt clock_spine ck ckb ck2 ck4 near_ck near_ckb far_ck far_ckb far_ck2 far_ck4 vddq vss

* lines
Xa1_ck ck near_ck vss spine_section
Xa2_ck near_ck a2_ck vss spine_section
Xa3_ck a2_ck a3_ck vss spine_section
Xa4_ck a3_ck far_ck vss spine_section
Xb1_ck ck b1_ck vss spine_section
Xb2_ck b1_ck b2_ck vss spine_section
Xb3_ck b2_ck b3_ck vss spine_section
Xb4_ck b3_ck b4_ck vss spine_section
Xa1_ckb ckb near_ckb vss spine_section
Xa2_ckb near_ckb a2_ckb vss spine_section
Xa3_ckb a2_ckb a3_ckb vss spine_section
Xa4_ckb a3_ckb far_ckb vss spine_section
Xb1_ckb ckb b1_ckb vss spine_section
Xb2_ckb b1_ckb b2_ckb vss spine_section
Xb3_ckb b2_ckb b3_ckb vss spine_section
Xb4_ckb b3_ckb b4_ckb vss spine_section
Xa1_ck2 ck2 a1_ck2 vss spine_section
Xa2_ck2 a1_ck2 a2_ck2 vss spine_section
Xa3_ck2 a2_ck2 a3_ck2 vss spine_section
Xa4_ck2 a3_ck2 far_ck2 vss spine_section
Xb1_ck2 ck2 b1_ck2 vss spine_section
Xb2_ck2 b1_ck2 b2_ck2 vss spine_section
Xb3_ck2 b2_ck2 b3_ck2 vss spine_section
Xb4_ck2 b3_ck2 b4_ck2 vss spine_section
Xa1_ck4 ck4 a1_ck4 vss spine_section
Xa2_ck4 a1_ck4 a2_ck4 vss spine_section
Xa3_ck4 a2_ck4 a3_ck4 vss spine_section
Xa4_ck4 a3_ck4 far_ck4 vss spine_section
Xb1_ck4 ck4 b1_ck4 vss spine_section
Xb2_ck4 b1_ck4 b2_ck4 vss spine_section
Xb3_ck4 b2_ck4 b3_ck4 vss spine_section
Xb4_ck4 b3_ck4 b4_ck4 vss spine_section

* the other seven receivers
Xa1 near_ck near_ckb a1_ck2 a1_ck4 vddq vss rx_clock_load
Xa2 a2_ck a2_ckb a2_ck2 a2_ck4 vddq vss rx_clock_load
Xa3 a3_ck a3_ckb a3_ck2 a3_ck4 vddq vss rx_clock_load
Xb1 b1_ck b1_ckb b1_ck2 b1_ck4 vddq vss rx_clock_load
Xb2 b2_ck b2_ckb b2_ck2 b2_ck4 vddq vss rx_clock_load
Xb3 b3_ck b3_ckb b3_ck2 b3_ck4 vddq vss rx_clock_load
Xb4 b4_ck b4_ckb b4_ck2 b4_ck4 vddq vss rx_clock_load

.ends clock_spine
