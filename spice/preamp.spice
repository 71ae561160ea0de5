* Write-data preamplifier
.subckt preamp inp inn outp outn ibias vddq vss

* input pair
XMinp outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ LVT for headroom at ss, gm sets gain near 3
XMinn outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches XMinp

* poly loads
XRp vddq outp vss sky130_fd_pr__res_high_po w=1 l=2.6 $ about 1.1 kOhm keeps the output common mode above 1.3 V at ss for the slicer
XRn vddq outn vss sky130_fd_pr__res_high_po w=1 l=2.6 $ matches XRp

* tail mirror
* At ss the input common mode leaves the tail device about 0.1 V, so it runs near triode and the tail
* current follows the input common mode. The differential gain is unaffected.
XMdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1 $ one unit, takes the 50 uA from bias_gen
XMtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=14 $ fourteen units, 0.7 mA nominal, stay under 1.2 mA with the ff bias current

Cw_outp outp vss 5f $ estimated wire load
Cw_outn outn vss 5f $ estimated wire load
Cw_tail tail vss 2f $ estimated wire load
.ends preamp
