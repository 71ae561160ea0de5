* Calibration replica: half a terminator leg for each of pull-up and pull-down

* The units repeat the terminator's unit devices (same sizes and orientation), at half the
* count of every segment: a 34-unit base, 4 units per weight-4 line and 1 unit per weight-1
* line. The local NAND gates keep their enable input tied high, so every pass gate sees the
* same full-rail drive as in the terminator. A weight-1 line has a single unit here, so the
* pass gates keep drains of their own, where the terminator's share them in pairs. That
* changes only the junction capacitance, not the DC match.

* As in the terminator, one instance stands for a group of units, with the unit count as the
* devices' multiplier and mismatch area factor.
.subckt zq_replica_unit_pu gate node vddq vss units=1
XMp mid gate vddq vddq sky130_fd_pr__pfet_01v8 w=2.75 l=0.15 ad=0.8 as=0.8 pd=6.08 ps=6.08 mult={units} m={units} $ copy of the terminator pull-up gate
XRu mid node vss sky130_fd_pr__res_high_po w=0.35 l=7.06 mult={units} m={units} $ copy of the terminator unit resistor
.ends zq_replica_unit_pu

.subckt zq_replica_unit_pd gate node vddq vss units=1
XMn mid gate vss vss sky130_fd_pr__nfet_01v8 w=0.77 l=0.15 ad=0.22 as=0.22 pd=2.12 ps=2.12 mult={units} m={units} $ copy of the terminator pull-down gate
XRu mid node vss sky130_fd_pr__res_high_po w=0.35 l=7.06 mult={units} m={units} $ copy of the terminator unit resistor
.ends zq_replica_unit_pd

* local gate logic
.subckt zq_replica_nand a b y vddq vss
XMna y a x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same gate as the terminator
XMnb x b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same gate as the terminator
XMpa y a vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same gate as the terminator
XMpb y b vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same gate as the terminator
.ends zq_replica_nand

.subckt zq_replica_inv a y vddq vss
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ same gate as the terminator
XMp y a vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same gate as the terminator
.ends zq_replica_inv

.subckt zq_replica vpu vpd pu_m0 pu_m1 pu_m2 pu_m3 pu_m4 pu_m5 pu_m6 pu_l0 pu_l1 pu_l2
+ pd_m0 pd_m1 pd_m2 pd_m3 pd_m4 pd_m5 pd_m6 pd_l0 pd_l1 pd_l2 vddq vss

* pull-up half leg
Xpu_base vss vpu vddq vss zq_replica_unit_pu units=34
Xgu_m0 pu_m0 vddq gpu_m0 vddq vss zq_replica_nand
Xgu_m1 pu_m1 vddq gpu_m1 vddq vss zq_replica_nand
Xgu_m2 pu_m2 vddq gpu_m2 vddq vss zq_replica_nand
Xgu_m3 pu_m3 vddq gpu_m3 vddq vss zq_replica_nand
Xgu_m4 pu_m4 vddq gpu_m4 vddq vss zq_replica_nand
Xgu_m5 pu_m5 vddq gpu_m5 vddq vss zq_replica_nand
Xgu_m6 pu_m6 vddq gpu_m6 vddq vss zq_replica_nand
Xgu_l0 pu_l0 vddq gpu_l0 vddq vss zq_replica_nand
Xgu_l1 pu_l1 vddq gpu_l1 vddq vss zq_replica_nand
Xgu_l2 pu_l2 vddq gpu_l2 vddq vss zq_replica_nand
Xpu_m0 gpu_m0 vpu vddq vss zq_replica_unit_pu units=4
Xpu_m1 gpu_m1 vpu vddq vss zq_replica_unit_pu units=4
Xpu_m2 gpu_m2 vpu vddq vss zq_replica_unit_pu units=4
Xpu_m3 gpu_m3 vpu vddq vss zq_replica_unit_pu units=4
Xpu_m4 gpu_m4 vpu vddq vss zq_replica_unit_pu units=4
Xpu_m5 gpu_m5 vpu vddq vss zq_replica_unit_pu units=4
Xpu_m6 gpu_m6 vpu vddq vss zq_replica_unit_pu units=4
Xpu_l0 gpu_l0 vpu vddq vss zq_replica_unit_pu
Xpu_l1 gpu_l1 vpu vddq vss zq_replica_unit_pu
Xpu_l2 gpu_l2 vpu vddq vss zq_replica_unit_pu
Cw_vpu vpu vss 20f $ estimated wire load
Cw_gpu_m0 gpu_m0 vss 3f $ estimated wire load
Cw_gpu_m1 gpu_m1 vss 3f $ estimated wire load
Cw_gpu_m2 gpu_m2 vss 3f $ estimated wire load
Cw_gpu_m3 gpu_m3 vss 3f $ estimated wire load
Cw_gpu_m4 gpu_m4 vss 3f $ estimated wire load
Cw_gpu_m5 gpu_m5 vss 3f $ estimated wire load
Cw_gpu_m6 gpu_m6 vss 3f $ estimated wire load
Cw_gpu_l0 gpu_l0 vss 2f $ estimated wire load
Cw_gpu_l1 gpu_l1 vss 2f $ estimated wire load
Cw_gpu_l2 gpu_l2 vss 2f $ estimated wire load

* pull-down half leg
Xpd_base vddq vpd vddq vss zq_replica_unit_pd units=34
Xgd_m0 pd_m0 vddq npd_m0 vddq vss zq_replica_nand
Xgd_m1 pd_m1 vddq npd_m1 vddq vss zq_replica_nand
Xgd_m2 pd_m2 vddq npd_m2 vddq vss zq_replica_nand
Xgd_m3 pd_m3 vddq npd_m3 vddq vss zq_replica_nand
Xgd_m4 pd_m4 vddq npd_m4 vddq vss zq_replica_nand
Xgd_m5 pd_m5 vddq npd_m5 vddq vss zq_replica_nand
Xgd_m6 pd_m6 vddq npd_m6 vddq vss zq_replica_nand
Xgd_l0 pd_l0 vddq npd_l0 vddq vss zq_replica_nand
Xgd_l1 pd_l1 vddq npd_l1 vddq vss zq_replica_nand
Xgd_l2 pd_l2 vddq npd_l2 vddq vss zq_replica_nand
Xid_m0 npd_m0 gpd_m0 vddq vss zq_replica_inv
Xid_m1 npd_m1 gpd_m1 vddq vss zq_replica_inv
Xid_m2 npd_m2 gpd_m2 vddq vss zq_replica_inv
Xid_m3 npd_m3 gpd_m3 vddq vss zq_replica_inv
Xid_m4 npd_m4 gpd_m4 vddq vss zq_replica_inv
Xid_m5 npd_m5 gpd_m5 vddq vss zq_replica_inv
Xid_m6 npd_m6 gpd_m6 vddq vss zq_replica_inv
Xid_l0 npd_l0 gpd_l0 vddq vss zq_replica_inv
Xid_l1 npd_l1 gpd_l1 vddq vss zq_replica_inv
Xid_l2 npd_l2 gpd_l2 vddq vss zq_replica_inv
Xpd_m0 gpd_m0 vpd vddq vss zq_replica_unit_pd units=4
Xpd_m1 gpd_m1 vpd vddq vss zq_replica_unit_pd units=4
Xpd_m2 gpd_m2 vpd vddq vss zq_replica_unit_pd units=4
Xpd_m3 gpd_m3 vpd vddq vss zq_replica_unit_pd units=4
Xpd_m4 gpd_m4 vpd vddq vss zq_replica_unit_pd units=4
Xpd_m5 gpd_m5 vpd vddq vss zq_replica_unit_pd units=4
Xpd_m6 gpd_m6 vpd vddq vss zq_replica_unit_pd units=4
Xpd_l0 gpd_l0 vpd vddq vss zq_replica_unit_pd
Xpd_l1 gpd_l1 vpd vddq vss zq_replica_unit_pd
Xpd_l2 gpd_l2 vpd vddq vss zq_replica_unit_pd
Cw_vpd vpd vss 20f $ estimated wire load
Cw_gpd_m0 gpd_m0 vss 2f $ estimated wire load
Cw_gpd_m1 gpd_m1 vss 2f $ estimated wire load
Cw_gpd_m2 gpd_m2 vss 2f $ estimated wire load
Cw_gpd_m3 gpd_m3 vss 2f $ estimated wire load
Cw_gpd_m4 gpd_m4 vss 2f $ estimated wire load
Cw_gpd_m5 gpd_m5 vss 2f $ estimated wire load
Cw_gpd_m6 gpd_m6 vss 2f $ estimated wire load
Cw_gpd_l0 gpd_l0 vss 2f $ estimated wire load
Cw_gpd_l1 gpd_l1 vss 2f $ estimated wire load
Cw_gpd_l2 gpd_l2 vss 2f $ estimated wire load
.ends zq_replica
