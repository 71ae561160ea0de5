* Impedance comparator: replica selector, StrongARM and SR latch

.subckt zq_comparator_tgate a b on onb vddq vss
XMn a on b vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 250 ohm at mid-rail, settles 4 pF within the precharge and keeps its mismatch to about 1 %
XMp a onb b vddq sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches the NMOS so charge injection is symmetric
.ends zq_comparator_tgate

.subckt zq_comparator_nor a b y vddq vss
XMna y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum for a latch that only holds
XMnb y b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum for a latch that only holds
XMpa mid a vddq vddq sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice the NMOS width
XMpb y b mid vddq sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice the NMOS width
.ends zq_comparator_nor

.subckt zq_comparator_inv a y vddq vss
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a standard-cell input and wiring
XMp y a vddq vddq sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for a balanced edge
.ends zq_comparator_inv

.subckt zq_comparator vpu vpd vref sel clk up vddq vss

* input selector
* sel must change while clk is low, so that the selected node has the precharge phase to
* settle on the input capacitor. vref passes through an always-on gate and an always-off
* dummy, so both inputs carry the same switch capacitance.
Xisel sel selb vddq vss zq_comparator_inv
Xtg_pd vpd cin selb sel vddq vss zq_comparator_tgate
Xtg_pu vpu cin sel selb vddq vss zq_comparator_tgate
Xtg_ref vref rin vddq vss vddq vss zq_comparator_tgate
Xtg_dummy vref rin vss vddq vddq vss zq_comparator_tgate
* Both input gates sit on 4 pF. Without it the kickback dipped the inputs by 80 mV, and the
* 200 ohm of the replica behind the selected side turned that into 5 mV of offset. With 1 pF
* the mismatch of the two selector gates still put 2 mV between the pd and pu trip points.
XChold_cin cin vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF swallows the kickback, 2 ns to settle through the gate and the replica
XChold_rin rin vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ matched to the selected side
Cw_cin cin vss 10f $ estimated wire load
Cw_rin rin vss 10f $ estimated wire load

* StrongARM, evaluating while clk is high
XMtail ts clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast discharge, its mismatch is common to both sides
XMin_p da cin ts vss sky130_fd_pr__nfet_01v8 w=8 l=1 mult=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 um2 gives 1.2 mV offset sigma from the pair
XMin_n db rin ts vss sky130_fd_pr__nfet_01v8 w=8 l=1 mult=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to the other input
XMln_a xa xb da vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 um2, its offset is divided by the pair's gain
XMln_b xb xa db vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched latch half
XMlp_a xa xb vddq vddq sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 um2, the PMOS pair has the kit's larger mismatch
XMlp_b xb xa vddq vddq sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched latch half
XMrs_da da clk vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge, 10 ns is ample
XMrs_db db clk vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge, 10 ns is ample
XMrs_xa xa clk vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge, 10 ns is ample
XMrs_xb xb clk vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge, 10 ns is ample
Cw_ts ts vss 5f $ estimated wire load
Cw_da da vss 5f $ estimated wire load
Cw_db db vss 5f $ estimated wire load
Cw_xa xa vss 5f $ estimated wire load
Cw_xb xb vss 5f $ estimated wire load

* SR latch and output buffer
* The StrongARM outputs drive identical inverters rather than the latch gates, because a
* latch gate's input capacitance depends on the held state and gave 9 mV of hysteresis.
Xsense_a xa sa vddq vss zq_comparator_inv
Xsense_b xb sb vddq vss zq_comparator_inv
Xset sb qb q vddq vss zq_comparator_nor
Xreset sa q qb vddq vss zq_comparator_nor
Cw_sa sa vss 3f $ estimated wire load
Cw_sb sb vss 3f $ estimated wire load
Xbuf1 q upb vddq vss zq_comparator_inv
Xbuf2 upb up vddq vss zq_comparator_inv
Cw_q q vss 3f $ estimated wire load
Cw_qb qb vss 3f $ estimated wire load
Cw_upb upb vss 3f $ estimated wire load
.ends zq_comparator
