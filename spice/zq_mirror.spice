* Current mirrors of the impedance controller

* Ports: zq (pad source), vpd (pull-down replica feed), vpu (pull-up replica sink),
* vn (drain of the held NMOS mirror, AMP2 input), gp (PMOS gate, AMP1 output),
* gn (NMOS gate, AMP2 output), en (1 runs the mirrors), vddq, vss, and the sources of the five
* mirror devices, which the level joins to the rails through the mirrors' straps.

.subckt zq_mirror zq vpd vpu vn gp gn en vddq vss source_pz source_pd source_pn source_nn source_nu

* PMOS mirror, 4.5 mA each
XMpz zq gp source_pz vddq sky130_fd_pr__pfet_01v8 w=10 l=1 mult=240 m=240 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1.9 uA/um, saturation voltage 0.24 V at ss against 0.855 V of drain headroom
XMpd vpd gp source_pd vddq sky130_fd_pr__pfet_01v8 w=10 l=1 mult=240 m=240 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy into the pull-down replica
XMpn vn gp source_pn vddq sky130_fd_pr__pfet_01v8 w=10 l=1 mult=240 m=240 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy into the NMOS mirror

* NMOS mirror held by AMP2
* AMP2 holds the drain of the input device at vref, so the copy out of vpu sees the same
* drain voltage as the PMOS copies once the code is near balance.
XMnn vn gn source_nn vss sky130_fd_pr__nfet_01v8 w=10 l=1 mult=48 m=48 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ Vgs near 0.85 V at 4.5 mA, 1 um for output resistance
XMnu vpu gn source_nu vss sky130_fd_pr__nfet_01v8 w=10 l=1 mult=48 m=48 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy out of the pull-up replica

* AMP2 compensation
* vn is a high-impedance node of its own, so the AMP2 loop has two slow poles and would ring.
* The Miller capacitor from gn to vn splits them.
XCc gn vn sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF puts the loop's crossover near 40 MHz, far below the vn pole

* power-down clamps
XMen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives one gate
XMen_p enb en vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, drives one gate
XMoffp gp en vddq vddq sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns the PMOS mirror off within about 100 ns
XMoffn gn enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns the NMOS mirror off, so vpu draws nothing in power-down
Cw_enb enb vss 5f $ estimated wire load
.ends zq_mirror
