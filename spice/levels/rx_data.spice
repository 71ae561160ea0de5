* Write-data receiver: preamplifier, rising and falling slicers and their deserialisers
.subckt rx_data pad vref ck ckb ck2 ck4 ibias qr0 qr1 qr2 qr3 qf0 qf1 qf2 qf3 vddq vss

Xpreamp pad vref outp outn ibias vddq vss preamp

Xslicer_rise outp outn ck dr drb vddq vss strongarm
Xslicer_fall outp outn ckb df dfb vddq vss strongarm

Xdeser_rise dr ck ck2 ck4 qr0 qr1 qr2 qr3 vddq vss deser4
Xdeser_fall df ckb ck2 ck4 qf0 qf1 qf2 qf3 vddq vss deser4

Cw_outp outp vss 8f $ estimated wire load
Cw_outn outn vss 8f $ estimated wire load
Cw_dr dr vss 3f $ estimated wire load
Cw_df df vss 3f $ estimated wire load
Cw_drb drb vss 1f $ estimated wire load
Cw_dfb dfb vss 1f $ estimated wire load
.ends rx_data
