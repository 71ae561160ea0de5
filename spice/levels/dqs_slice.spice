* DQS slice: terminator, gated strobe receive path and read strobe transmitter on one pad

* As in the DQ slice, the terminator, the receive path and the transmitter have their own
* supply ports so that a bench can measure them apart.

.subckt dqs_slice pad vref ibias bias_en gate code0 code1 code2 code3 code4 code5 code6 en oe
+ pu_m0 pu_m1 pu_m2 pu_m3 pu_m4 pu_m5 pu_m6 pu_l0 pu_l1 pu_l2
+ pd_m0 pd_m1 pd_m2 pd_m3 pd_m4 pd_m5 pd_m6 pd_l0 pd_l1 pd_l2
+ clk800 clk800b ck ckb ck2 ck4 vddq_term vddq_rx vddq_tx vss

* termination
Xterm pad en pu_m0 pu_m1 pu_m2 pu_m3 pu_m4 pu_m5 pu_m6 pu_l0 pu_l1 pu_l2
+ pd_m0 pd_m1 pd_m2 pd_m3 pd_m4 pd_m5 pd_m6 pd_l0 pd_l1 pd_l2 vddq_term vss terminator

* write strobe to sampling clocks
Xrx pad vref ibias bias_en gate code0 code1 code2 code3 code4 code5 code6 ck ckb ck2 ck4 vddq_rx vss strobe_rx_path

* read strobe
Xtx clk800 clk800b oe pad vddq_tx vss strobe_tx

.ends dqs_slice
