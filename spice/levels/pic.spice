* Programmable impedance controller, analog part

.subckt pic zq vref vpu vpd sel clk up en pu_m0 pu_m1 pu_m2 pu_m3 pu_m4 pu_m5 pu_m6 pu_l0 pu_l1 pu_l2
+ pd_m0 pd_m1 pd_m2 pd_m3 pd_m4 pd_m5 pd_m6 pd_l0 pd_l1 pd_l2 vddq vss

* holding amplifiers
Xamp1 zq vref gp en vddq vss zq_amp
Xamp2 vn vref gn en vddq vss zq_amp

* mirrors and replicas
Xmirror zq vpd vpu vn gp gn en vddq vss zq_mirror
Xreplica vpu vpd pu_m0 pu_m1 pu_m2 pu_m3 pu_m4 pu_m5 pu_m6 pu_l0 pu_l1 pu_l2
+ pd_m0 pd_m1 pd_m2 pd_m3 pd_m4 pd_m5 pd_m6 pd_l0 pd_l1 pd_l2 vddq vss zq_replica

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
.ends pic
