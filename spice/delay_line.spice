* Strobe delay line: a 16-cell NAND ladder for the upper four code bits, switched loads for the lower three

* One ladder cell. The strobe runs forward through f while pass_en is high, crosses to
* the return path through t in the first cell whose turn_en is high, and comes back
* through r. Every cell adds one forward and one return gate, so the coarse step is the
* same in each cell and the delay is linear in the upper code. The return gate has two
* mirrored stacks, so that it falls as fast from turn as from back. With a single stack
* the turning cell's edge came a stack position later than the passing ones, and odd
* and even cells moved the two slicers' clocks apart.
.subckt delay_line_cell a turn_en pass_en back anext bout vddq vss
XMfn1 anext a fx vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of two, each twice a single pull-down
XMfn2 fx pass_en vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ static enable at the foot of the stack
XMfp1 anext a vddq vddq sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.566 as=0.566 pd=4.48 ps=4.48 $ ratio to the stack sets equal steps for odd and even cells
XMfp2 anext pass_en vddq vddq sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.566 as=0.566 pd=4.48 ps=4.48 $ holds anext high in the cells past the turn
XMtn1 turn a tx vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same gate as the forward path, so the first cell's input edge cancels out
XMtn2 tx turn_en vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ static enable at the foot of the stack
XMtp1 turn a vddq vddq sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.566 as=0.566 pd=4.48 ps=4.48 $ as the forward gate
XMtp2 turn turn_en vddq vddq sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.566 as=0.566 pd=4.48 ps=4.48 $ holds turn high before the turning cell
XMrn1 bout back rx vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 ad=0.325 as=0.325 pd=2.82 ps=2.82 $ half stack, back next to the output, 1.5 times the forward gate's half for a sharp edge into the next return gate
XMrn2 rx turn vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 ad=0.325 as=0.325 pd=2.82 ps=2.82 $ as XMrn1
XMrn3 bout turn ry vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 ad=0.325 as=0.325 pd=2.82 ps=2.82 $ mirrored half stack, turn next to the output
XMrn4 ry back vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 ad=0.325 as=0.325 pd=2.82 ps=2.82 $ mirrored half stack
XMrp1 bout back vddq vddq sky130_fd_pr__pfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ 1.5 times the forward gate, as the stacks
XMrp2 bout turn vddq vddq sky130_fd_pr__pfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ as XMrp1
XMload vss anext vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ MOS capacitor, keeps a cell a few ps longer than seven fine steps at ff, where the two come closest
Cw_anext anext vss 1f $ estimated wire load
Cw_turn turn vss 1f $ estimated wire load
Cw_bout bout vss 1f $ estimated wire load
.ends delay_line_cell

* First cell. Its return gate drives the output stage and the fine loads, so it is
* wider. The turn gate of this cell and the return gate of the next both drive its
* inputs, which keeps code 0 in step with the other codes. Both of those drivers are 1.5
* times the forward gate. A slow edge into the wide return gate crosses its low threshold
* early when rising and late when falling, more at ss than at ff, and that split ck rising
* from ckb rising at the far receiver.
.subckt delay_line_cell0 a turn_en pass_en back anext bout vddq vss
XMfn1 anext a fx vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as delay_line_cell
XMfn2 fx pass_en vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as delay_line_cell
XMfp1 anext a vddq vddq sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.566 as=0.566 pd=4.48 ps=4.48 $ as delay_line_cell
XMfp2 anext pass_en vddq vddq sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 ad=0.566 as=0.566 pd=4.48 ps=4.48 $ as delay_line_cell
XMtn1 turn a tx vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.653 as=0.653 pd=5.08 ps=5.08 $ 1.5 times the forward gate, for a sharp edge into the wide return gate
XMtn2 tx turn_en vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.653 as=0.653 pd=5.08 ps=5.08 $ as XMtn1
XMtp1 turn a vddq vddq sky130_fd_pr__pfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ as XMtn1
XMtp2 turn turn_en vddq vddq sky130_fd_pr__pfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ as XMtn1
XMrn1 bout back rx vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.09 as=1.09 pd=8.08 ps=8.08 $ drives about 50 fF of output stage at fanout three
XMrn2 rx turn vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.09 as=1.09 pd=8.08 ps=8.08 $ as XMrn1
XMrn3 bout turn ry vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.09 as=1.09 pd=8.08 ps=8.08 $ mirrored half stack
XMrn4 ry back vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.09 as=1.09 pd=8.08 ps=8.08 $ mirrored half stack
XMrp1 bout back vddq vddq sky130_fd_pr__pfet_01v8 w=9.8 l=0.15 ad=2.84 as=2.84 pd=20.18 ps=20.18 $ ratio to the stacks makes both edges equally slow per fine step
XMrp2 bout turn vddq vddq sky130_fd_pr__pfet_01v8 w=9.8 l=0.15 ad=2.84 as=2.84 pd=20.18 ps=20.18 $ as XMrp1
XMload vss anext vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ smaller than in delay_line_cell, so that the step from code 7 to code 8 stays within 35 ps at ss
Cw_anext anext vss 1f $ estimated wire load
Cw_turn turn vss 1f $ estimated wire load
Cw_bout bout vss 1f $ estimated wire load
.ends delay_line_cell0

* One fine load of a given number of units behind a transmission gate. The unit count
* is passed to the kit devices' own m.
.subckt delay_line_load node code codeb vddq vss units=1
XMs node code load vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 m={units} $ switch wide enough that the load is seen within the edge at ss
XMsp node codeb load vddq sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 m={units} $ PMOS half, so the capacitor follows the full swing and keeps no history
XMcn vss load vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=1 ad=0.653 as=0.653 pd=5.08 ps=5.08 m={units} $ MOS capacitor, sets one fine step of an eighth of a cell at ss
XMcp vddq load vddq vddq sky130_fd_pr__pfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 m={units} $ PMOS capacitor for the low half of the swing, ratio balances the duty cycle over the fine code at ss
.ends delay_line_load

* Output stage: complementary clock drivers into ck_buffer. The slicer bench clocks its slicers
* from this stage through ck_buffer and the spine, as the lane does.
.subckt delay_line_output in out outb vddq vss
XMsn split in vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ inverting branch
XMsp split in vddq vddq sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ threshold near the pass branch's, so the fine loads' slower edges move ck and ckb alike
XMtn pass vddq in vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ always-on pass gate, delay of the inverting branch
XMtp pass vss in vddq sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ always-on pass gate, delay of the inverting branch
XMkn1 pass split vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak cross-coupling aligns the two branches
XMkp1 pass split vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ weak cross-coupling aligns the two branches
XMkn2 split pass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak cross-coupling aligns the two branches
XMkp2 split pass vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ weak cross-coupling aligns the two branches
XMon out split vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sized for 80 fF of clock inputs, now ck_buffer's 30 fF, so its edges into the buffer are sharp
XMop out split vddq vddq sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ strong, so that ck rises with ckb at the slicers
XMobn outb pass vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.04 as=1.04 pd=7.78 ps=7.78 $ weaker than the out driver, so ckb falls with ck rising
XMobp outb pass vddq vddq sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weaker than the out driver, because the pass branch starts earlier
Cw_split split vss 2f $ estimated wire load
Cw_pass pass vss 2f $ estimated wire load
.ends delay_line_output

.subckt delay_line in code0 code1 code2 code3 code4 code5 code6 out outb vddq vss

* code inverters
XMc0n codeb0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static control, minimum size
XMc0p codeb0 code0 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static control, minimum size
XMc1n codeb1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static control, minimum size
XMc1p codeb1 code1 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static control, minimum size
XMc2n codeb2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static control, minimum size
XMc2p codeb2 code2 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static control, minimum size
XMc4n codeb4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static control, minimum size
XMc4p codeb4 code4 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static control, minimum size
XMc6n codeb6 code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static control, minimum size
XMc6p codeb6 code6 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static control, minimum size

* Thermometer decoder of the upper code U = code6..code3. turn_j is high when U <= j
* and pass_j is its complement. Pairs of bits give high_p (code6 code5 <= p) and
* low_q (code4 code3 <= q), and turn(4p + q) = high(p-1) or (high(p) and low(q)).
* high1 and low1 are codeb6 and codeb4. All gates are static and minimum size.
Xhigh0 code6 code5 high0 vddq vss delay_line_nor2
Xhigh2 code6 code5 high2 vddq vss delay_line_nand2
Xlow0 code4 code3 low0 vddq vss delay_line_nor2
Xlow2 code4 code3 low2 vddq vss delay_line_nand2
Xpass0 high0 low0 pass0 vddq vss delay_line_nand2
Xpass1 high0 codeb4 pass1 vddq vss delay_line_nand2
Xpass2 high0 low2 pass2 vddq vss delay_line_nand2
Xpass3 high0 pass3 vddq vss delay_line_inv
Xpass4 high0 codeb6 low0 pass4 vddq vss delay_line_aoi21
Xpass5 high0 codeb6 codeb4 pass5 vddq vss delay_line_aoi21
Xpass6 high0 codeb6 low2 pass6 vddq vss delay_line_aoi21
Xpass8 codeb6 high2 low0 pass8 vddq vss delay_line_aoi21
Xpass9 codeb6 high2 codeb4 pass9 vddq vss delay_line_aoi21
Xpass10 codeb6 high2 low2 pass10 vddq vss delay_line_aoi21
Xpass11 high2 pass11 vddq vss delay_line_inv
Xpass12 high2 low0 pass12 vddq vss delay_line_nor2
Xpass13 high2 codeb4 pass13 vddq vss delay_line_nor2
Xpass14 high2 low2 pass14 vddq vss delay_line_nor2
Xturn0 pass0 turn0 vddq vss delay_line_inv
Xturn1 pass1 turn1 vddq vss delay_line_inv
Xturn2 pass2 turn2 vddq vss delay_line_inv
Xturn4 pass4 turn4 vddq vss delay_line_inv
Xturn5 pass5 turn5 vddq vss delay_line_inv
Xturn6 pass6 turn6 vddq vss delay_line_inv
Xturn8 pass8 turn8 vddq vss delay_line_inv
Xturn9 pass9 turn9 vddq vss delay_line_inv
Xturn10 pass10 turn10 vddq vss delay_line_inv
Xturn12 pass12 turn12 vddq vss delay_line_inv
Xturn13 pass13 turn13 vddq vss delay_line_inv
Xturn14 pass14 turn14 vddq vss delay_line_inv

* ladder, input in, output back0
Xcell0 in turn0 pass0 back1 a1 back0 vddq vss delay_line_cell0
Xcell1 a1 turn1 pass1 back2 a2 back1 vddq vss delay_line_cell
Xcell2 a2 turn2 pass2 back3 a3 back2 vddq vss delay_line_cell
Xcell3 a3 high0 pass3 back4 a4 back3 vddq vss delay_line_cell
Xcell4 a4 turn4 pass4 back5 a5 back4 vddq vss delay_line_cell
Xcell5 a5 turn5 pass5 back6 a6 back5 vddq vss delay_line_cell
Xcell6 a6 turn6 pass6 back7 a7 back6 vddq vss delay_line_cell
Xcell7 a7 codeb6 code6 back8 a8 back7 vddq vss delay_line_cell
Xcell8 a8 turn8 pass8 back9 a9 back8 vddq vss delay_line_cell
Xcell9 a9 turn9 pass9 back10 a10 back9 vddq vss delay_line_cell
Xcell10 a10 turn10 pass10 back11 a11 back10 vddq vss delay_line_cell
Xcell11 a11 high2 pass11 back12 a12 back11 vddq vss delay_line_cell
Xcell12 a12 turn12 pass12 back13 a13 back12 vddq vss delay_line_cell
Xcell13 a13 turn13 pass13 back14 a14 back13 vddq vss delay_line_cell
Xcell14 a14 turn14 pass14 back15 a15 back14 vddq vss delay_line_cell

* The last cell always turns. Its forward gate stays as a load, so that a15 carries
* the same load as every other forward node.
Xcell15 a15 vddq vss vddq a16 back15 vddq vss delay_line_cell

* fine loads on the ladder output, in units of one step
Xfine0 back0 code0 codeb0 vddq vss delay_line_load units=1
Xfine1 back0 code1 codeb1 vddq vss delay_line_load units=2
Xfine2 back0 code2 codeb2 vddq vss delay_line_load units=4

* output stage
Xoutput back0 out outb vddq vss delay_line_output

.ends delay_line

* Decoder gates, static, minimum size
.subckt delay_line_inv a y vddq vss
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static control, minimum size
XMp y a vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static control, minimum size
.ends delay_line_inv

.subckt delay_line_nand2 a b y vddq vss
XMn1 y a x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static control, minimum size
XMn2 x b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static control, minimum size
XMp1 y a vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static control, minimum size
XMp2 y b vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static control, minimum size
.ends delay_line_nand2

.subckt delay_line_nor2 a b y vddq vss
XMn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static control, minimum size
XMn2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static control, minimum size
XMp1 y a x vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static control, minimum size
XMp2 x b vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static control, minimum size
.ends delay_line_nor2

* y = not (a or (b and c))
.subckt delay_line_aoi21 a b c y vddq vss
XMn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static control, minimum size
XMn2 y b x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static control, minimum size
XMn3 x c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static control, minimum size
XMp1 y a z vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static control, minimum size
XMp2 z b vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static control, minimum size
XMp3 z c vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static control, minimum size
.ends delay_line_aoi21
