* DQ slice: terminator, receive data path, serializer and driver on one pad

* Each block has its own supply port (vddq_term, vddq_rx, vddq_tx), so a bench can
* measure the terminator, the receiver and the transmitter apart. Tie them together
* for normal use.

.subckt dq_slice pad vref ibias ck ckb ck2 ck4 en oe
+ pu_m0 pu_m1 pu_m2 pu_m3 pu_m4 pu_m5 pu_m6 pu_l0 pu_l1 pu_l2
+ pd_m0 pd_m1 pd_m2 pd_m3 pd_m4 pd_m5 pd_m6 pd_l0 pd_l1 pd_l2
+ d0 d1 d2 d3 d4 d5 d6 d7 clk200 clk200b clk400 clk400b clk800 clk800b
+ qr0 qr1 qr2 qr3 qf0 qf1 qf2 qf3 vddq_term vddq_rx vddq_tx vss

* termination
Xterm pad en pu_m0 pu_m1 pu_m2 pu_m3 pu_m4 pu_m5 pu_m6 pu_l0 pu_l1 pu_l2
+ pd_m0 pd_m1 pd_m2 pd_m3 pd_m4 pd_m5 pd_m6 pd_l0 pd_l1 pd_l2 vddq_term vss terminator

* write data path
Xrx pad vref ck ckb ck2 ck4 ibias qr0 qr1 qr2 qr3 qf0 qf1 qf2 qf3 vddq_rx vss rx_data

* read data path
Xser d0 d1 d2 d3 d4 d5 d6 d7 clk200 clk200b clk400 clk400b clk800 clk800b serial vddq_tx vss serializer
Xdrv serial oe pad vddq_tx vss tx_driver
Cw_serial serial vss 5f $ estimated wire load

.ends dq_slice
