* Receiver reference: VDDQ/2 poly divider with split MIM decoupling and a start-up path

* The decoupling is split between vddq and vss, so vref follows VDDQ/2 through a supply
* ramp and the divider only has to correct the imbalance of its loads. While `fast` is asserted,
* a 1.5 kohm pair pulls the core node to VDDQ/2 through two identical transmission gates that
* sit at mid-rail, so their drops are near mirror images. Half-size dummies take back the
* charge that the gates release.

.subckt vref_divider_tgate a b on onb vddq vss
XMn a on b vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 mult=16 m=16 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 192 um, the overdrive at mid-rail is only 0.3 V
XMp a onb b vddq sky130_fd_pr__pfet_01v8 w=12 l=0.15 mult=16 m=16 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ equal to the NMOS, roughly halves the gate's resistance
.ends vref_divider_tgate

.subckt vref_divider vref fast vddq vss

* divider, 120 kohm
* The units are wide and long because vref must hold VDDQ/2 under the kit's res_high_po mismatch,
* which is 2.06 % / sqrt(w*l) in the body and 6.3 % / sqrt(w) in the heads.
XRt0 vddq t1 vss sky130_fd_pr__res_high_po w=2.5 l=114.1 $ 15 kohm, four a side keep 18.7 uA at ff, 285 um2 each for 0.4 mV sigma on vref
XRt1 t1 t2 vss sky130_fd_pr__res_high_po w=2.5 l=114.1 $ 15 kohm, four a side keep 18.7 uA at ff, 285 um2 each for 0.4 mV sigma on vref
XRt2 t2 t3 vss sky130_fd_pr__res_high_po w=2.5 l=114.1 $ 15 kohm, four a side keep 18.7 uA at ff, 285 um2 each for 0.4 mV sigma on vref
XRt3 t3 vref vss sky130_fd_pr__res_high_po w=2.5 l=114.1 $ 15 kohm, four a side keep 18.7 uA at ff, 285 um2 each for 0.4 mV sigma on vref
XRb0 vref b1 vss sky130_fd_pr__res_high_po w=2.5 l=114.1 $ 15 kohm, matches the top side
XRb1 b1 b2 vss sky130_fd_pr__res_high_po w=2.5 l=114.1 $ 15 kohm, matches the top side
XRb2 b2 b3 vss sky130_fd_pr__res_high_po w=2.5 l=114.1 $ 15 kohm, matches the top side
XRb3 b3 vss vss sky130_fd_pr__res_high_po w=2.5 l=114.1 $ 15 kohm, matches the top side

* split decoupling
* The vddq pair is 150 fF larger than the vss pair. It returns the charge that the wide resistors'
* capacitance to the substrate draws from vref during a supply ramp, which would slow the start-up.
XCt0 vddq vref sky130_fd_pr__cap_mim_m3_1 w=31.6 l=32.2 $ 2.05 pF, 8 pF in all holds the write-burst ripple near 3 mV
XCt1 vddq vref sky130_fd_pr__cap_mim_m3_1 w=31.6 l=32.2 $ 2.05 pF, 8 pF in all holds the write-burst ripple near 3 mV
XCb0 vref vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.0 $ 1.98 pF, the vddq side less the ramp trim
XCb1 vref vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.0 $ 1.98 pF, the vddq side less the ramp trim
XCct vddq core sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, holds the core while the start-up gates open
XCcb core vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, equal to the vddq side

* The start-up gates open on the far side of an isolation resistor, because the onb and on
* edges still land a few hundred picoseconds apart and leave a 4 mV doublet on the core.
* The 1 ns filter keeps it off vref.
XRiso core vref vss sky130_fd_pr__res_high_po w=1.41 l=1.5 $ 620 ohm, short against the start-up path's own resistance

* start-up path
* While `fast` is asserted this pair, not the divider, sets vref, so it is sized for matching too.
XRft vddq ft vss sky130_fd_pr__res_high_po w=14 l=63.3 $ 1.5 kohm a side for a 15 ns start-up, 14 um wide for 0.46 mV sigma on vref
XRfb fb vss vss sky130_fd_pr__res_high_po w=14 l=63.6 $ 7 ohm above the top, offsets the weaker upper gate at mid-rail
Xtg_top ft core on onb vddq vss vref_divider_tgate
Xtg_bottom core fb on onb vddq vss vref_divider_tgate
XMdn core onb core vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 mult=16 m=16 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ dummy, half the NMOS width of the two gates on core
XMdp core on core vddq sky130_fd_pr__pfet_01v8 w=12 l=0.15 mult=16 m=16 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ dummy, half the PMOS width of the two gates on core

* gate drive
XMi0n fastb fast vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives only the on driver
XMi0p fastb fast vddq vddq sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives only the on driver
XMd0n fast vddq fastd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always-on pass gate, delays fastd by about one inverter
XMd0p fast vss fastd vddq sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always-on pass gate, delays fastd by about one inverter
XMi1n onb fastd vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ edge of about 150 ps on 600 fF of gate
XMi1p onb fastd vddq vddq sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ edge of about 150 ps on 600 fF of gate
XMi2n on fastb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches the onb driver
XMi2p on fastb vddq vddq sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches the onb driver

Cw_ft ft vss 5f $ estimated wire load
Cw_fb fb vss 5f $ estimated wire load
Cw_on on vss 20f $ estimated wire load
Cw_onb onb vss 20f $ estimated wire load
Cw_fastb fastb vss 2f $ estimated wire load
Cw_fastd fastd vss 2f $ estimated wire load
Cw_core core vss 10f $ estimated wire load
Cw_vref vref vss 30f $ estimated wire load
.ends vref_divider
