* Strobe delay line: inverter chain with binary-weighted switched MOS capacitor loads

* One chain stage
.subckt delay_line_stage a y vddq vss
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ chain inverter, sets the delay per fF of load
XMp y a vddq vddq sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for equal edges
Cw_y y vss 1.5f $ estimated wire load
.ends delay_line_stage

* One switched load of a given number of half-LSB units
.subckt delay_line_load node code codeb vddq vss units=1
XMs node code load vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={units} $ unit switch, NMOS half
XMsp node codeb load vddq sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 m={units} $ PMOS half, so the capacitor follows the full swing and keeps no history
XMc vss load vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={units} $ unit MOS capacitor, half an LSB
.ends delay_line_load

* Output stage: buffer and complementary clock drivers. The slicer block bench clocks
* its slicers from this stage, as the lane does.
.subckt delay_line_output in out outb vddq vss

* buffer
XMb1n buf1 in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps the last chain node as lightly loaded as the others
XMb1p buf1 in vddq vddq sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for equal edges
XMb2n buf2 buf1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout of two into the splitter
XMb2p buf2 buf1 vddq vddq sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS for equal edges
Cw_buf1 buf1 vss 1f $ estimated wire load
Cw_buf2 buf2 vss 2f $ estimated wire load

* complementary outputs
XMan1 split buf2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ inverting branch, matched to the pass gate
XMap1 split buf2 vddq vddq sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ inverting branch, matched to the pass gate
XMtn pass vddq buf2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always-on pass gate, delay of one inverter
XMtp pass vss buf2 vddq sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ always-on pass gate, delay of one inverter
XMkn1 pass split vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak cross-coupling aligns the two branches
XMkp1 pass split vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ weak cross-coupling aligns the two branches
XMkn2 split pass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak cross-coupling aligns the two branches
XMkp2 split pass vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ weak cross-coupling aligns the two branches
XMon out split vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives about 60 fF of clock inputs and wire
XMop out split vddq vddq sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ sized with the NMOS for equal edges at the clock inputs
XMobn outb pass vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.39 as=1.39 pd=10.2 ps=10.2 $ stronger than the out driver, makes up for the slower falling edge through the pass gate
XMobp outb pass vddq vddq sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ same as the out driver
Cw_split split vss 2f $ estimated wire load
Cw_pass pass vss 2f $ estimated wire load
.ends delay_line_output

.subckt delay_line in code0 code1 code2 code3 code4 code5 code6 out outb vddq vss

* chain
Xstage0 in n0 vddq vss delay_line_stage
Xstage1 n0 n1 vddq vss delay_line_stage
Xstage2 n1 n2 vddq vss delay_line_stage
Xstage3 n2 n3 vddq vss delay_line_stage
Xstage4 n3 n4 vddq vss delay_line_stage
Xstage5 n4 n5 vddq vss delay_line_stage
Xstage6 n5 n6 vddq vss delay_line_stage
Xstage7 n6 n7 vddq vss delay_line_stage
Xstage8 n7 n8 vddq vss delay_line_stage
Xstage9 n8 n9 vddq vss delay_line_stage
Xstage10 n9 n10 vddq vss delay_line_stage
Xstage11 n10 n11 vddq vss delay_line_stage
Xstage12 n11 n12 vddq vss delay_line_stage
Xstage13 n12 n13 vddq vss delay_line_stage
Xstage14 n13 n14 vddq vss delay_line_stage
Xstage15 n14 n15 vddq vss delay_line_stage
Xstage16 n15 n16 vddq vss delay_line_stage
Xstage17 n16 n17 vddq vss delay_line_stage
Xstage18 n17 n18 vddq vss delay_line_stage
Xstage19 n18 n19 vddq vss delay_line_stage
Xstage20 n19 n20 vddq vss delay_line_stage
Xstage21 n20 n21 vddq vss delay_line_stage
Xstage22 n21 n22 vddq vss delay_line_stage
Xstage23 n22 n23 vddq vss delay_line_stage
Xstage24 n23 n24 vddq vss delay_line_stage
Xstage25 n24 n25 vddq vss delay_line_stage
Xstage26 n25 n26 vddq vss delay_line_stage
Xstage27 n26 n27 vddq vss delay_line_stage
Xstage28 n27 n28 vddq vss delay_line_stage
Xstage29 n28 n29 vddq vss delay_line_stage
Xstage30 n29 n30 vddq vss delay_line_stage
Xstage31 n30 n31 vddq vss delay_line_stage
Xstage32 n31 n32 vddq vss delay_line_stage
Xstage33 n32 n33 vddq vss delay_line_stage
Xstage34 n33 n34 vddq vss delay_line_stage
Xstage35 n34 n35 vddq vss delay_line_stage
Xstage36 n35 n36 vddq vss delay_line_stage
Xstage37 n36 n37 vddq vss delay_line_stage
Xstage38 n37 n38 vddq vss delay_line_stage
Xstage39 n38 n39 vddq vss delay_line_stage

* code inverters
XMcn0 codeb0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static control, minimum size
XMcp0 codeb0 code0 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static control, minimum size
XMcn1 codeb1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static control, minimum size
XMcp1 codeb1 code1 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static control, minimum size
XMcn2 codeb2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static control, minimum size
XMcp2 codeb2 code2 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static control, minimum size
XMcn3 codeb3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static control, minimum size
XMcp3 codeb3 code3 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static control, minimum size
XMcn4 codeb4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static control, minimum size
XMcp4 codeb4 code4 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static control, minimum size
XMcn5 codeb5 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static control, minimum size
XMcp5 codeb5 code5 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static control, minimum size
XMcn6 codeb6 code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static control, minimum size
XMcp6 codeb6 code6 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static control, minimum size

* switched loads
* Every code unit is a pair of half loads on an even and an odd node, so the
* rising and falling edges of the strobe move by the same step.
Xload6_0 n0 code6 codeb6 vddq vss delay_line_load units=3
Xload6_1 n1 code6 codeb6 vddq vss delay_line_load units=3
Xload6_2 n2 code6 codeb6 vddq vss delay_line_load units=3
Xload6_3 n3 code6 codeb6 vddq vss delay_line_load units=3
Xload6_4 n4 code6 codeb6 vddq vss delay_line_load units=3
Xload6_5 n5 code6 codeb6 vddq vss delay_line_load units=3
Xload6_6 n6 code6 codeb6 vddq vss delay_line_load units=3
Xload6_7 n7 code6 codeb6 vddq vss delay_line_load units=3
Xload6_8 n8 code6 codeb6 vddq vss delay_line_load units=3
Xload6_9 n9 code6 codeb6 vddq vss delay_line_load units=3
Xload6_10 n10 code6 codeb6 vddq vss delay_line_load units=3
Xload6_11 n11 code6 codeb6 vddq vss delay_line_load units=3
Xload6_12 n12 code6 codeb6 vddq vss delay_line_load units=3
Xload6_13 n13 code6 codeb6 vddq vss delay_line_load units=3
Xload6_14 n14 code6 codeb6 vddq vss delay_line_load units=3
Xload6_15 n15 code6 codeb6 vddq vss delay_line_load units=3
Xload6_16 n16 code6 codeb6 vddq vss delay_line_load units=3
Xload6_17 n17 code6 codeb6 vddq vss delay_line_load units=3
Xload6_18 n18 code6 codeb6 vddq vss delay_line_load units=3
Xload6_19 n19 code6 codeb6 vddq vss delay_line_load units=3
Xload6_20 n20 code6 codeb6 vddq vss delay_line_load units=3
Xload6_21 n21 code6 codeb6 vddq vss delay_line_load units=3
Xload6_22 n22 code6 codeb6 vddq vss delay_line_load units=3
Xload6_23 n23 code6 codeb6 vddq vss delay_line_load units=3
Xload6_24 n24 code6 codeb6 vddq vss delay_line_load units=3
Xload6_25 n25 code6 codeb6 vddq vss delay_line_load units=3
Xload6_26 n26 code6 codeb6 vddq vss delay_line_load units=3
Xload6_27 n27 code6 codeb6 vddq vss delay_line_load units=3
Xload6_28 n28 code6 codeb6 vddq vss delay_line_load units=3
Xload6_29 n29 code6 codeb6 vddq vss delay_line_load units=3
Xload6_30 n30 code6 codeb6 vddq vss delay_line_load units=3
Xload6_31 n31 code6 codeb6 vddq vss delay_line_load units=3
Xload6_32 n32 code6 codeb6 vddq vss delay_line_load units=4
Xload6_33 n33 code6 codeb6 vddq vss delay_line_load units=4
Xload6_34 n34 code6 codeb6 vddq vss delay_line_load units=4
Xload6_35 n35 code6 codeb6 vddq vss delay_line_load units=4
Xload6_36 n36 code6 codeb6 vddq vss delay_line_load units=4
Xload6_37 n37 code6 codeb6 vddq vss delay_line_load units=4
Xload6_38 n38 code6 codeb6 vddq vss delay_line_load units=4
Xload6_39 n39 code6 codeb6 vddq vss delay_line_load units=4
Xload5_0 n0 code5 codeb5 vddq vss delay_line_load units=2
Xload5_1 n1 code5 codeb5 vddq vss delay_line_load units=2
Xload5_2 n2 code5 codeb5 vddq vss delay_line_load units=2
Xload5_3 n3 code5 codeb5 vddq vss delay_line_load units=2
Xload5_4 n4 code5 codeb5 vddq vss delay_line_load units=2
Xload5_5 n5 code5 codeb5 vddq vss delay_line_load units=2
Xload5_6 n6 code5 codeb5 vddq vss delay_line_load units=2
Xload5_7 n7 code5 codeb5 vddq vss delay_line_load units=2
Xload5_8 n8 code5 codeb5 vddq vss delay_line_load units=2
Xload5_9 n9 code5 codeb5 vddq vss delay_line_load units=2
Xload5_10 n10 code5 codeb5 vddq vss delay_line_load units=2
Xload5_11 n11 code5 codeb5 vddq vss delay_line_load units=2
Xload5_12 n12 code5 codeb5 vddq vss delay_line_load units=2
Xload5_13 n13 code5 codeb5 vddq vss delay_line_load units=2
Xload5_14 n14 code5 codeb5 vddq vss delay_line_load units=2
Xload5_15 n15 code5 codeb5 vddq vss delay_line_load units=2
Xload5_16 n16 code5 codeb5 vddq vss delay_line_load units=2
Xload5_17 n17 code5 codeb5 vddq vss delay_line_load units=2
Xload5_18 n18 code5 codeb5 vddq vss delay_line_load units=2
Xload5_19 n19 code5 codeb5 vddq vss delay_line_load units=2
Xload5_20 n20 code5 codeb5 vddq vss delay_line_load units=2
Xload5_21 n21 code5 codeb5 vddq vss delay_line_load units=2
Xload5_22 n22 code5 codeb5 vddq vss delay_line_load units=2
Xload5_23 n23 code5 codeb5 vddq vss delay_line_load units=2
Xload5_24 n24 code5 codeb5 vddq vss delay_line_load units=2
Xload5_25 n25 code5 codeb5 vddq vss delay_line_load units=2
Xload5_26 n26 code5 codeb5 vddq vss delay_line_load units=2
Xload5_27 n27 code5 codeb5 vddq vss delay_line_load units=2
Xload5_28 n28 code5 codeb5 vddq vss delay_line_load units=2
Xload5_29 n29 code5 codeb5 vddq vss delay_line_load units=2
Xload5_30 n30 code5 codeb5 vddq vss delay_line_load units=2
Xload5_31 n31 code5 codeb5 vddq vss delay_line_load units=2
Xload4_16 n16 code4 codeb4 vddq vss delay_line_load
Xload4_17 n17 code4 codeb4 vddq vss delay_line_load
Xload4_18 n18 code4 codeb4 vddq vss delay_line_load
Xload4_19 n19 code4 codeb4 vddq vss delay_line_load
Xload4_20 n20 code4 codeb4 vddq vss delay_line_load
Xload4_21 n21 code4 codeb4 vddq vss delay_line_load
Xload4_22 n22 code4 codeb4 vddq vss delay_line_load
Xload4_23 n23 code4 codeb4 vddq vss delay_line_load
Xload4_24 n24 code4 codeb4 vddq vss delay_line_load
Xload4_25 n25 code4 codeb4 vddq vss delay_line_load
Xload4_26 n26 code4 codeb4 vddq vss delay_line_load
Xload4_27 n27 code4 codeb4 vddq vss delay_line_load
Xload4_28 n28 code4 codeb4 vddq vss delay_line_load
Xload4_29 n29 code4 codeb4 vddq vss delay_line_load
Xload4_30 n30 code4 codeb4 vddq vss delay_line_load
Xload4_31 n31 code4 codeb4 vddq vss delay_line_load
Xload4_32 n32 code4 codeb4 vddq vss delay_line_load units=2
Xload4_33 n33 code4 codeb4 vddq vss delay_line_load units=2
Xload4_34 n34 code4 codeb4 vddq vss delay_line_load units=2
Xload4_35 n35 code4 codeb4 vddq vss delay_line_load units=2
Xload4_36 n36 code4 codeb4 vddq vss delay_line_load units=2
Xload4_37 n37 code4 codeb4 vddq vss delay_line_load units=2
Xload4_38 n38 code4 codeb4 vddq vss delay_line_load units=2
Xload4_39 n39 code4 codeb4 vddq vss delay_line_load units=2
Xload3_0 n0 code3 codeb3 vddq vss delay_line_load
Xload3_1 n1 code3 codeb3 vddq vss delay_line_load
Xload3_2 n2 code3 codeb3 vddq vss delay_line_load
Xload3_3 n3 code3 codeb3 vddq vss delay_line_load
Xload3_4 n4 code3 codeb3 vddq vss delay_line_load
Xload3_5 n5 code3 codeb3 vddq vss delay_line_load
Xload3_6 n6 code3 codeb3 vddq vss delay_line_load
Xload3_7 n7 code3 codeb3 vddq vss delay_line_load
Xload3_8 n8 code3 codeb3 vddq vss delay_line_load
Xload3_9 n9 code3 codeb3 vddq vss delay_line_load
Xload3_10 n10 code3 codeb3 vddq vss delay_line_load
Xload3_11 n11 code3 codeb3 vddq vss delay_line_load
Xload3_12 n12 code3 codeb3 vddq vss delay_line_load
Xload3_13 n13 code3 codeb3 vddq vss delay_line_load
Xload3_14 n14 code3 codeb3 vddq vss delay_line_load
Xload3_15 n15 code3 codeb3 vddq vss delay_line_load
Xload2_32 n32 code2 codeb2 vddq vss delay_line_load
Xload2_33 n33 code2 codeb2 vddq vss delay_line_load
Xload2_34 n34 code2 codeb2 vddq vss delay_line_load
Xload2_35 n35 code2 codeb2 vddq vss delay_line_load
Xload2_36 n36 code2 codeb2 vddq vss delay_line_load
Xload2_37 n37 code2 codeb2 vddq vss delay_line_load
Xload2_38 n38 code2 codeb2 vddq vss delay_line_load
Xload2_39 n39 code2 codeb2 vddq vss delay_line_load
Xload1_0 n0 code1 codeb1 vddq vss delay_line_load
Xload1_1 n1 code1 codeb1 vddq vss delay_line_load
Xload1_2 n2 code1 codeb1 vddq vss delay_line_load
Xload1_3 n3 code1 codeb1 vddq vss delay_line_load
Xload0_30 n30 code0 codeb0 vddq vss delay_line_load
Xload0_31 n31 code0 codeb0 vddq vss delay_line_load

* output stage
Xoutput n39 out outb vddq vss delay_line_output

.ends delay_line
