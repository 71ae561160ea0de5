* Write-strobe path: receiver, delay line, the spine's clock drivers and the two dividers

* ck, ckb, ck2 and ck4 are the spine's centre, where the path drives it. The dividers sit here at
* DQS, once for the byte, so that every receiver takes the same word framing from one reset and
* ck carries one divider's clock input instead of eight.
.subckt strobe_rx_path pad vref ibias bias_en gate code0 code1 code2 code3 code4 code5 code6 ck ckb ck2 ck4 vddq vss

Xrx pad vref ibias bias_en gate rx vddq vss strobe_rx
Xline rx code0 code1 code2 code3 code4 code5 code6 line_ck line_ckb vddq vss delay_line
Xbuffer line_ck line_ckb ck ckb vddq vss ck_buffer

* divider reset
XMrn rst gate vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives both divider resets, not timing critical
XMrp rst gate vddq vddq sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ twice the NMOS for equal edges

* dividers
Xdiv800 ck rst div2 div2b vddq vss clk_div2
Xdiv400 div2 rst div4 div4b vddq vss clk_div2

* The dummy divider, held in reset, gives ckb the same clock-input load as ck, so
* the complementary clocks stay matched.
Xdummy ckb vddq dummyq dummyqb vddq vss clk_div2

* spine drivers of the divided clocks
XMck2n ck2 div2b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 350 fF of spine and deserialiser inputs in under 200 ps at ss, against a window with 700 ps to spare
XMck2p ck2 div2b vddq vddq sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 2.4 times the NMOS for equal edges
XMck4n ck4 div4b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XMck2n
XMck4p ck4 div4b vddq vddq sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ as XMck2p

Cw_rx rx vss 5f $ estimated wire load
Cw_line_ck line_ck vss 5f $ estimated wire load
Cw_line_ckb line_ckb vss 5f $ estimated wire load
Cw_div2 div2 vss 4f $ estimated wire load
Cw_div2b div2b vss 4f $ estimated wire load
Cw_div4b div4b vss 4f $ estimated wire load
Cw_rst rst vss 5f $ estimated wire load

.ends strobe_rx_path
