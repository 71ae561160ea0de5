* Read serializer, an 8:1 tree of mux2_latch with d0 sent first and d7 last.
* ck400 falls at every edge of ck200, and ck800 falls at every edge of ck400. A faster
* clock may lead by up to 150 ps but must not lag by more than 50 ps.
* A word on d0..d7 is captured at a ck200 rising edge and must be stable from 300 ps before
* to 300 ps after it, so the word changes at ck200 falling edges. Bit d0 reaches y at the
* second ck800 rising edge after the capture (1.875 ns, plus clk to y), and d1..d7 follow
* on the next seven ck800 edges.

.subckt serializer d0 d1 d2 d3 d4 d5 d6 d7 ck200 ck200b ck400 ck400b ck800 ck800b y vddq vss
* 200 MHz stage
Xword0 d0 d4 ck200 ck200b s400_0 vddq vss mux2_latch
Xword1 d2 d6 ck200 ck200b s400_1 vddq vss mux2_latch
Xword2 d1 d5 ck200 ck200b s400_2 vddq vss mux2_latch
Xword3 d3 d7 ck200 ck200b s400_3 vddq vss mux2_latch

* 400 MHz stage
Xhalf0 s400_0 s400_1 ck400 ck400b s800_0 vddq vss mux2_latch
Xhalf1 s400_2 s400_3 ck400 ck400b s800_1 vddq vss mux2_latch

* 800 MHz stage
Xlast s800_0 s800_1 ck800 ck800b y vddq vss mux2_latch

* wire loads
Cw_s400_0 s400_0 vss 4f ; estimated wire load
Cw_s400_1 s400_1 vss 4f ; estimated wire load
Cw_s400_2 s400_2 vss 4f ; estimated wire load
Cw_s400_3 s400_3 vss 4f ; estimated wire load
Cw_s800_0 s800_0 vss 3f ; estimated wire load
Cw_s800_1 s800_1 vss 3f ; estimated wire load
.ends serializer
