* Byte supply: board decoupling, the supply pads' package and the die's rails with their decap

* The board's supply and ground are the node board and node 0, which the controller, the
* external ZQ resistor and the channels' returns use. The die's rails are vddq and vssq.
.subckt supply board vddq vssq pads=4 tiles=4800

* board decoupling, 100 nF
Lboard_cap board board_cap_l 0.5n
Rboard_cap board_cap_l board_cap_r 10m
Cboard_cap board_cap_r 0 100n

* supply pads: bond wire, lead and ball of 1.5 nH and 0.15 ohm each, in parallel on each rail
Lvddq board vddq_pad {1.5n / pads}
Rvddq vddq_pad vddq {0.15 / pads}
Lvssq 0 vssq_pad {1.5n / pads}
Rvssq vssq_pad vssq {0.15 / pads}

* on-die decoupling on the core side, about 4 nF, its leakage measured through Vdecap
Vdecap vddq decap_top 0
Xdecap decap_top vssq decap units={tiles}

.ends supply
