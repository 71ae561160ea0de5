* Write-strobe path: receiver, delay line and the two dividers

.subckt strobe_rx_path pad vref ibias bias_en gate code0 code1 code2 code3 code4 code5 code6 ck ckb ck2 ck4 vddq vss

Xrx pad vref ibias bias_en gate rx vddq vss strobe_rx
Xline rx code0 code1 code2 code3 code4 code5 code6 ck ckb vddq vss delay_line

* divider reset
XMrn rst gate vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives both divider resets, not timing critical
XMrp rst gate vddq vddq sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ twice the NMOS for equal edges

* dividers
Xdiv800 ck rst ck2 ck2b vddq vss clk_div2
Xdiv400 ck2 rst ck4 ck4b vddq vss clk_div2

* The dummy divider, held in reset, gives ckb the same clock-input load as ck, so
* the complementary clocks stay matched.
Xdummy ckb vddq dummyq dummyqb vddq vss clk_div2

Cw_rx rx vss 5f $ estimated wire load
Cw_ck ck vss 10f $ estimated wire load
Cw_ckb ckb vss 10f $ estimated wire load
Cw_ck2 ck2 vss 8f $ estimated wire load
Cw_ck4 ck4 vss 8f $ estimated wire load
Cw_rst rst vss 5f $ estimated wire load

.ends strobe_rx_path
