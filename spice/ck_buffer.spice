* Strobe clock buffer: ck and ckb from the delay line's output stage onto the spine

* Two inverters a side keep each clock's polarity. The ck side's rising path is a little stronger
* than ckb's: at ss the delay line leaves ck rising some 20 ps late against ckb rising, which is
* the far receiver's duty error, and a fixed skew here shrinks at ff with the rest of the delay.
* Weak cross-coupling between the two middle nodes keeps ck and ckb complementary when the line's
* two outputs arrive a little apart.
.subckt ck_buffer in inb out outb vddq vss

* ck side
XMin in_mid in vss vss sky130_fd_pr__nfet_01v8 w=6.45 l=0.15 ad=1.87 as=1.87 pd=13.48 ps=13.48 $ fanout about six into the spine driver; wider than XMibn, so ck rises early enough to meet ckb rising a half period later
XMip in_mid in vddq vddq sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 2.4 times the NMOS, as the output inverter
XMon out in_mid vss vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ about 750 fF of met5 and eight receivers' clock inputs at fanout five
XMop out in_mid vddq vddq sky130_fd_pr__pfet_01v8 w=89 l=0.15 ad=25.81 as=25.81 pd=178.6 ps=178.6 $ 2.4 times the NMOS for equal edges at the spine, a little more for an early ck rise

* ckb side, the same devices
XMibn inb_mid inb vss vss sky130_fd_pr__nfet_01v8 w=5.65 l=0.15 ad=1.639 as=1.639 pd=11.88 ps=11.88 $ narrower than XMin, which delays ckb rising against ck rising
XMibp inb_mid inb vddq vddq sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ as XMip
XMobn outb inb_mid vss vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ as XMon
XMobp outb inb_mid vddq vddq sky130_fd_pr__pfet_01v8 w=83 l=0.15 ad=24.07 as=24.07 pd=166.6 ps=166.6 $ narrower than XMop, for the same reason as XMibn

* cross-coupling
XMkn1 inb_mid in_mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ a seventh of the first inverter, aligns without fighting it
XMkp1 inb_mid in_mid vddq vddq sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMkn1
XMkn2 in_mid inb_mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as XMkn1
XMkp2 in_mid inb_mid vddq vddq sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMkn1

Cw_in_mid in_mid vss 3f $ estimated wire load
Cw_inb_mid inb_mid vss 3f $ estimated wire load

.ends ck_buffer
