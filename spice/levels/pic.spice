* Programmable impedance controller, analog part

* The amplifier inputs are ports, so that a bench can break either loop. pic closes both.
.subckt pic_core zq vref vpu vpd vn sel clk up en amp1_in amp2_in vddq vss

* holding amplifiers
Xamp1 amp1_in vref gp en vddq vss zq_amp
Xamp2 amp2_in vref gn en vddq vss zq_amp

* mirrors
Xmirror zq vpd vpu vn gp gn en vddq vss strap_p source_pd source_pn strap_n source_nu zq_mirror

* Mirror straps
* Each mirror array lies under one metal5 strap that its rail feeds at the middle, and every device
* is spread over the whole array in common centroid. The strap's drop is then common to the devices,
* and for current drawn evenly along it equals that of a twelfth of its length carrying all of it.
* The layout rule lets a copy's source differ from its input device's by at most 20 mOhm, 0.73
* squares of the strap. We put that limit on every copy, the side that lowers the copied current
* and so raises the termination. Metal5 is 27.5 mOhm/sq in the kit's model at 30 C.
Rstrap_p vddq strap_p sky130_fd_pr__res_generic_m5 w=40 l=19.33 $ 40 x 232 um over four rows of 180 fingers at 1.29 um, 5.8 squares and 160 mOhm end to end, 0.48 squares and 13 mOhm as an even draw
Rrule_pd strap_p source_pd sky130_fd_pr__res_generic_m5 w=40 l=29.2 $ rule limit on the pull-down copy, 0.73 squares, 20 mOhm
Rrule_pn strap_p source_pn sky130_fd_pr__res_generic_m5 w=40 l=29.2 $ rule limit on the copy into the NMOS mirror, 0.73 squares, 20 mOhm
Rstrap_n strap_n vss sky130_fd_pr__res_generic_m5 w=20 l=5.17 $ 20 x 62 um over two rows of 48 fingers at 1.29 um, 3.1 squares and 85 mOhm end to end, 0.26 squares and 7 mOhm as an even draw
Rrule_nu strap_n source_nu sky130_fd_pr__res_generic_m5 w=20 l=14.6 $ rule limit on the pull-up copy, 0.73 squares, 20 mOhm

* comparator
Xcomparator vpu vpd vref sel clk up vddq vss zq_comparator

* The mirror devices span a few hundred microns, so the branch nets are long.
Cw_gp gp vss 100f $ estimated wire load
Cw_gn gn vss 60f $ estimated wire load
Cw_vn vn vss 60f $ estimated wire load
Cw_vpd vpd vss 80f $ estimated wire load
Cw_vpu vpu vss 80f $ estimated wire load
Cw_vref vref vss 60f $ estimated wire load
Cw_zq zq vss 50f $ estimated wire load
.ends pic_core

.subckt pic zq vref vpu vpd sel clk up en pu_m0 pu_m1 pu_m2 pu_m3 pu_m4 pu_m5 pu_m6 pu_l0 pu_l1 pu_l2
+ pd_m0 pd_m1 pd_m2 pd_m3 pd_m4 pd_m5 pd_m6 pd_l0 pd_l1 pd_l2 vddq vss
Xcore zq vref vpu vpd vn sel clk up en zq vn vddq vss pic_core
Xreplica vpu vpd pu_m0 pu_m1 pu_m2 pu_m3 pu_m4 pu_m5 pu_m6 pu_l0 pu_l1 pu_l2
+ pd_m0 pd_m1 pd_m2 pd_m3 pd_m4 pd_m5 pd_m6 pd_l0 pd_l1 pd_l2 vddq vss zq_replica
.ends pic
