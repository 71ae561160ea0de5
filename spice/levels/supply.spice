* Byte supply: board decoupling, the supply pads' package and the die's rails with their decap

* The board's supply and ground are the node board and node 0, which the controller, the
* external ZQ resistor and the channels' returns use. The die's rails are vddq and vssq.
* VREF has a pair of pads of its own, vref_vddq and vref_vssq, which carry only the divider's
* current, so the divider follows the board's supply as the controller's levels do.
* Twelve pads a rail, interleaved with the nine signal pads, hold the die's common-mode bounce to
* about 0.4 V peak to peak, so a held read pin stays under 10 % of the read eye and a written pad
* less VREF under 30 mV at every corner. With eight the held pin reached 10.9 % at ff and the VREF
* error 44.5 mV at ss, with four 17 % and 50 mV at tt.
.subckt supply board vddq vssq vref_vddq vref_vssq pads=12 tiles=9600

* board decoupling, 100 nF
Lboard_cap board board_cap_l 0.5n
Rboard_cap board_cap_l board_cap_r 10m
Cboard_cap board_cap_r 0 100n

* supply pads: bond wire, lead and ball of 1.5 nH and 0.15 ohm each, in parallel on each rail
Lvddq board vddq_pad {1.5n / pads}
Rvddq vddq_pad vddq {0.15 / pads}
Lvssq 0 vssq_pad {1.5n / pads}
Rvssq vssq_pad vssq {0.15 / pads}

* VREF's pair
Lvref_vddq board vref_vddq_pad 1.5n
Rvref_vddq vref_vddq_pad vref_vddq 0.15
Lvref_vssq 0 vref_vssq_pad 1.5n
Rvref_vssq vref_vssq_pad vref_vssq 0.15

* On-die decoupling on the core side, about 7.8 nF and 50 mohm on 0.96 mm2, its leakage measured
* through Vdecap. With twelve pads the package resonance rang the rails to 69 mV at tt with half as
* many tiles.
Vdecap vddq decap_top 0
Xdecap decap_top vssq decap units={tiles}

.ends supply
