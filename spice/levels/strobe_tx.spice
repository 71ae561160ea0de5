* Read strobe, a copy of the serializer's last stage and driver sending 1, 0 every ck800 period.
* The pad is high while ck800 is high, with the same delay as the data pad.

.subckt strobe_tx ck800 ck800b oe pad vddq vss
Xlast vddq vss ck800 ck800b strobe vddq vss mux2_latch
Xdriver strobe oe pad vddq vss tx_driver

* wire loads
Cw_strobe strobe vss 5f ; estimated wire load
.ends strobe_tx
