* Thevenin write terminator: segmented pass-gate legs of res_high_po units

* Every leg is built from one unit (pass gate plus poly resistor), 9.4 kohm at tt with
* 2 units per code step and a 68-unit base, so code 13 gives 94 units and 100 ohm.
* The pass gate sits on the rail side with full gate drive, which keeps its share of the
* leg nearly constant over the pad swing and hides its drain behind the resistor. A single
* device per unit then holds each leg within 2 % from 20 % to 80 % of VDDQ, so the transmission
* gate of the Programmable Digital On-Chip Terminator paper (section 2) is not needed.

* One instance stands for a whole group of identical units. Its devices take the unit count as
* their multiplier (m) and as the kit's mismatch area factor (mult), so a group carries the
* spread of that many units. The group's mid nodes are one net, which the layout must strap.
* Every group has an even count, so the pass gates are laid out in pairs that share one drain.
* That halves the drain area and removes most of its sidewall, which the pad sees while the
* legs are off.
.subckt terminator_unit_pu gate pad vddq vss units=1
XMp mid gate vddq vddq sky130_fd_pr__pfet_01v8 w=2.75 l=0.15 ad=0.4 as=0.8 pd=3.04 ps=6.08 mult={units} m={units} $ about 1.4 kohm a unit, 15 % of the unit at tt
XRu mid pad vss sky130_fd_pr__res_high_po w=0.35 l=7.06 mult={units} m={units} $ 8.0 kohm a unit with its head, minimum width keeps the pad-side poly capacitance small
.ends terminator_unit_pu

.subckt terminator_unit_pd gate pad vddq vss units=1
XMn mid gate vss vss sky130_fd_pr__nfet_01v8 w=0.77 l=0.15 ad=0.11 as=0.22 pd=1.06 ps=2.12 mult={units} m={units} $ about 1.35 kohm a unit, same share as the pull-up gate
XRu mid pad vss sky130_fd_pr__res_high_po w=0.35 l=7.06 mult={units} m={units} $ same resistor as the pull-up unit
.ends terminator_unit_pd

* local gate logic
.subckt terminator_nand a b y vddq vss
XMna y a x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair pulls 22 um of pass gate down in about 50 ps
XMnb x b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair pulls 22 um of pass gate down in about 50 ps
XMpa y a vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rise edge of the same order as the fall
XMpb y b vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rise edge of the same order as the fall
.ends terminator_nand

.subckt terminator_inv a y vddq vss wn=0.5 wp=1
XMn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ sized per instance for its pass-gate load
XMp y a vddq vddq sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ twice the NMOS for a balanced edge
.ends terminator_inv

.subckt terminator pad en pu_m0 pu_m1 pu_m2 pu_m3 pu_m4 pu_m5 pu_m6 pu_l0 pu_l1 pu_l2
+ pd_m0 pd_m1 pd_m2 pd_m3 pd_m4 pd_m5 pd_m6 pd_l0 pd_l1 pd_l2 vddq vss

* enable
Xenb en enb vddq vss terminator_inv wn=2 wp=4
Xenp enb gpd_base vddq vss terminator_inv wn=1 wp=2

* pull-up leg
Xpu_base enb pad vddq vss terminator_unit_pu units=68
Xgu_m0 pu_m0 en gpu_m0 vddq vss terminator_nand
Xgu_m1 pu_m1 en gpu_m1 vddq vss terminator_nand
Xgu_m2 pu_m2 en gpu_m2 vddq vss terminator_nand
Xgu_m3 pu_m3 en gpu_m3 vddq vss terminator_nand
Xgu_m4 pu_m4 en gpu_m4 vddq vss terminator_nand
Xgu_m5 pu_m5 en gpu_m5 vddq vss terminator_nand
Xgu_m6 pu_m6 en gpu_m6 vddq vss terminator_nand
Xgu_l0 pu_l0 en gpu_l0 vddq vss terminator_nand
Xgu_l1 pu_l1 en gpu_l1 vddq vss terminator_nand
Xgu_l2 pu_l2 en gpu_l2 vddq vss terminator_nand
Xpu_m0 gpu_m0 pad vddq vss terminator_unit_pu units=8
Xpu_m1 gpu_m1 pad vddq vss terminator_unit_pu units=8
Xpu_m2 gpu_m2 pad vddq vss terminator_unit_pu units=8
Xpu_m3 gpu_m3 pad vddq vss terminator_unit_pu units=8
Xpu_m4 gpu_m4 pad vddq vss terminator_unit_pu units=8
Xpu_m5 gpu_m5 pad vddq vss terminator_unit_pu units=8
Xpu_m6 gpu_m6 pad vddq vss terminator_unit_pu units=8
Xpu_l0 gpu_l0 pad vddq vss terminator_unit_pu units=2
Xpu_l1 gpu_l1 pad vddq vss terminator_unit_pu units=2
Xpu_l2 gpu_l2 pad vddq vss terminator_unit_pu units=2

* pull-down leg
Xpd_base gpd_base pad vddq vss terminator_unit_pd units=68
Xgd_m0 pd_m0 en npd_m0 vddq vss terminator_nand
Xgd_m1 pd_m1 en npd_m1 vddq vss terminator_nand
Xgd_m2 pd_m2 en npd_m2 vddq vss terminator_nand
Xgd_m3 pd_m3 en npd_m3 vddq vss terminator_nand
Xgd_m4 pd_m4 en npd_m4 vddq vss terminator_nand
Xgd_m5 pd_m5 en npd_m5 vddq vss terminator_nand
Xgd_m6 pd_m6 en npd_m6 vddq vss terminator_nand
Xgd_l0 pd_l0 en npd_l0 vddq vss terminator_nand
Xgd_l1 pd_l1 en npd_l1 vddq vss terminator_nand
Xgd_l2 pd_l2 en npd_l2 vddq vss terminator_nand
Xid_m0 npd_m0 gpd_m0 vddq vss terminator_inv
Xid_m1 npd_m1 gpd_m1 vddq vss terminator_inv
Xid_m2 npd_m2 gpd_m2 vddq vss terminator_inv
Xid_m3 npd_m3 gpd_m3 vddq vss terminator_inv
Xid_m4 npd_m4 gpd_m4 vddq vss terminator_inv
Xid_m5 npd_m5 gpd_m5 vddq vss terminator_inv
Xid_m6 npd_m6 gpd_m6 vddq vss terminator_inv
Xid_l0 npd_l0 gpd_l0 vddq vss terminator_inv
Xid_l1 npd_l1 gpd_l1 vddq vss terminator_inv
Xid_l2 npd_l2 gpd_l2 vddq vss terminator_inv
Xpd_m0 gpd_m0 pad vddq vss terminator_unit_pd units=8
Xpd_m1 gpd_m1 pad vddq vss terminator_unit_pd units=8
Xpd_m2 gpd_m2 pad vddq vss terminator_unit_pd units=8
Xpd_m3 gpd_m3 pad vddq vss terminator_unit_pd units=8
Xpd_m4 gpd_m4 pad vddq vss terminator_unit_pd units=8
Xpd_m5 gpd_m5 pad vddq vss terminator_unit_pd units=8
Xpd_m6 gpd_m6 pad vddq vss terminator_unit_pd units=8
Xpd_l0 gpd_l0 pad vddq vss terminator_unit_pd units=2
Xpd_l1 gpd_l1 pad vddq vss terminator_unit_pd units=2
Xpd_l2 gpd_l2 pad vddq vss terminator_unit_pd units=2
.ends terminator
