* Beta-multiplier bias with start-up and power-down
.subckt bias_gen en ibias0 ibias1 vddq vss

* enable inverter
XMenp enb en vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic inverter
XMenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum logic inverter

* core
XMn1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit device, about 0.2 V overdrive at 25 uA
XMn2 pgate ngate source vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 $ four units, so the resistor drops half the unit overdrive
XRs source vss vss sky130_fd_pr__res_high_po w=1 l=11 $ sets the 25 uA core current
XMp1 pgate pgate vddq vddq sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit PMOS, moderate overdrive keeps pgate light
XMp2 ngate pgate vddq vddq sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XMp1

* outputs
XMout0 ibias0 pgate vddq vddq sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2 $ two units give 50 uA into the preamp diode
XMout1 ibias1 pgate vddq vddq sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2 $ two units give 50 uA into the strobe receiver diode

* power-down
XMoffp pgate en vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds every PMOS gate at vddq when en is low
XMoffn ngate enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the NMOS gates at vss when en is low
* Left floating, the outputs' diode loads discharge through their own subthreshold current, and
* the preamp's tail still drew 4 uA 30 ns after power-down, so both outputs are clamped.
XMclamp0 ibias0 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, only discharges the diode node
XMclamp1 ibias1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, only discharges the diode node

* start-up
XMkp1 kickp enb vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long and weak, so ngate above one threshold wins
XMkp2 kick ngate kickp vddq sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long and weak, limits the running current to a few uA
XMkn1 kick ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong, trips the kick off once the core conducts
XMkn2 kick enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the kick off in power-down
XMkick pgate kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, pulls pgate only far enough to start the loop

Cw_pgate pgate vss 5f $ estimated wire load
Cw_ngate ngate vss 2f $ estimated wire load
Cw_source source vss 1f $ estimated wire load
Cw_kick kick vss 1f $ estimated wire load
.ends bias_gen
