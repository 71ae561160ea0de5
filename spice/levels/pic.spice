* Programmable impedance controller, analog part

* The amplifier inputs are ports, so that a bench can break either loop. pic closes both.
.subckt pic_core zq vref vpu vpd vn sel clk up en amp1_in amp2_in vddq vss

* holding amplifiers
Xamp1 amp1_in vref gp en vddq vss zq_amp
Xamp2 amp2_in vref gn en vddq vss zq_amp

* mirrors
Xmirror zq vpd vpu vn gp gn en vddq vss zq_mirror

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
