* Write-data preamplifier
.subckt preamp inp inn outp outn ibias vddq vss

* input pair
XMinp outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ LVT for headroom at ss, gm sets gain near 3
XMinn outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches XMinp

* poly loads
XRp vddq outp vss sky130_fd_pr__res_high_po w=1 l=3.4 $ about 1.35 kOhm keeps the outputs near 1.2 V at tt
XRn vddq outn vss sky130_fd_pr__res_high_po w=1 l=3.4 $ matches XRp

* tail mirror
XMdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1 $ one unit, takes the 50 uA from bias_gen
XMtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=16 $ sixteen units give a 0.8 mA tail

Cw_outp outp vss 5f $ estimated wire load
Cw_outn outn vss 5f $ estimated wire load
Cw_tail tail vss 2f $ estimated wire load
.ends preamp
