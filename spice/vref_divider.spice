* Receiver reference: VDDQ/2 poly divider with split MIM decoupling and a start-up path

* The decoupling is split between vddq and vss, so vref follows VDDQ/2 through a supply
* ramp and the divider only has to correct the imbalance of its loads. While `fast` is asserted,
* a 1.5 kohm pair switched at the rails holds fmid at VDDQ/2, and one transmission gate ties
* the core node to fmid. At release the gate opens first and carries no current, so neither
* the skew of the rail switches nor the charge they release reaches the core.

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
XCct vddq core sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, holds the core while the start-up gate opens
XCcb core vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, equal to the vddq side

* The start-up gate opens on the far side of an isolation resistor, because its overlap charge
* leaves a doublet of up to 30 mV on the core for a few hundred picoseconds. The filter keeps
* most of it off vref.
XRiso core vref vss sky130_fd_pr__res_high_po w=1.41 l=1.5 $ 620 ohm, short against the start-up path's own resistance

* start-up path
* While `fast` is asserted this pair, not the divider, sets vref, so it is sized for matching too.
* The switches sit at the rails for full gate drive at every corner. The PMOS to NMOS strength
* ratio still moves by about 20 % over the corners, so both are near 10 ohm, and their difference
* stays within 2 ohm, or 0.6 mV on vref.
XMst ft railb vddq vddq sky130_fd_pr__pfet_01v8 w=10 l=0.25 mult=52 m=52 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 520 um for 9 to 12 ohm, l=0.25 because l=0.15 leaks 10 nA/um at ff and 110 C
XRft ft fmid vss sky130_fd_pr__res_high_po w=14 l=63.3 $ 1.5 kohm a side for a 15 ns start-up, 14 um wide for 0.46 mV sigma on vref
XRfb fmid fb vss sky130_fd_pr__res_high_po w=14 l=63.3 $ matches the top side
XMsb fb rail vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 mult=16 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 80 um for 7 to 13 ohm, equal to the PMOS in the middle of its corner spread

* The gate between fmid and core carries no current once vref has settled, so its resistance
* only slows the start-up. At mid-rail a gate of standard devices of this width reaches 380 ohm
* at ss and 0 C, one of LVT devices 80 ohm. Only the NMOS is LVT, since low-threshold devices are
* kept to NMOS where the slow corner needs them, and the standard PMOS adds little there.
XMgn fmid on core vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 mult=16 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 64 um, at most 80 ohm against the path's 750 ohm, since more width adds overlap charge
XMgp fmid onb core vddq sky130_fd_pr__pfet_01v8 w=4 l=0.15 mult=16 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal width, its overlap charge opposes the NMOS's at release
XMdn core onb core vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 mult=7 m=7 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dummy, 7 of the gate's 16 units, set with XMdp for the least release step over the corners
XMdp core on core vddq sky130_fd_pr__pfet_01v8 w=4 l=0.15 mult=10 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dummy, 10 of the gate's 16 units, set with XMdn for the least release step over the corners

* gate drive
XMi0n fastb fast vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives only the on driver
XMi0p fastb fast vddq vddq sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives only the on driver
XMd0n fast vddq fastd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always-on pass gate, delays fastd by about one inverter
XMd0p fast vss fastd vddq sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always-on pass gate, delays fastd by about one inverter
XMi1n onb fastd vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ edge of about 120 ps on 300 fF of gate
XMi1p onb fastd vddq vddq sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ edge of about 120 ps on 300 fF of gate
XMi2n on fastb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches the onb driver
XMi2p on fastb vddq vddq sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches the onb driver

* The rail switches open an inverter after the gate. They must open together, or the one left
* on pulls fmid towards its rail and the open gate then leaks fmid's charge into the core.
* fmid ends within 220 mV of mid-rail at every corner.
XMr0n railb on vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ closes the rail PMOS at power-up with the rail NMOS
XMr0p railb on vddq vddq sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ edge of about 500 ps on 1.4 pF of rail PMOS gate
XMr1n rail onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width for a 1.1 ns edge, so the rail NMOS opens no earlier than the rail PMOS
XMr1p rail onb vddq vddq sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ an eighth of the railb driver for a ninth of its load

Cw_ft ft vss 5f $ estimated wire load
Cw_fb fb vss 5f $ estimated wire load
Cw_fmid fmid vss 5f $ estimated wire load
Cw_rail rail vss 5f $ estimated wire load
Cw_railb railb vss 5f $ estimated wire load
Cw_on on vss 20f $ estimated wire load
Cw_onb onb vss 20f $ estimated wire load
Cw_fastb fastb vss 2f $ estimated wire load
Cw_fastd fastd vss 2f $ estimated wire load
Cw_core core vss 10f $ estimated wire load
Cw_vref vref vss 30f $ estimated wire load
.ends vref_divider
