EPIDOT data-pin and strobe slice
================================

Every figure below names the run that made it and whether it comes from the model, the schematic or an
extracted layout. What has not been verified is listed at the end.

EPIDOT is the data-pin and strobe slice of a synchronous SRAM's I/O ring on SKY130. One data pin (DQ)
carries 1.6 Gb/s double data rate against an 800 MHz forwarded strobe (DQS), from VDDQ = 1.8 V ±5 %
over 0 to 110 °C. The pad is held at 50 Ω by a Thevenin terminator of 100 Ω up and 100 Ω down, built
from thermometer segments of pass gates and poly resistors. A programmable impedance controller (PIC)
tracks an external 200 Ω resistor on the zq pad and holds the centre of a two- or three-code dither,
and the held codes reach the terminator's segments only in a data hold window. On writes, a
preamplifier and two StrongARM slicers sample the pad against VDDQ/2 on both edges of the trained,
delayed strobe. On reads, an 8:1 latch tree feeds a segmented 25 Ω push-pull driver.

The logic (``epidot_logic``) runs at the 100 MHz word clock and serves eight data pins and their strobe.
The transistor level covers one data pin and the strobe.

Block diagram
-------------

::

   read    16 b @100 MHz -> word_split -> 8 b @200 MHz -> mux2_latch tree (200, 400, 800 MHz) -> tx_driver 25 ohm -> DQ pad
           strobe: mux2_latch @800 MHz -> tx_driver -> DQS pad

   write   DQ pad -> terminator 100 ohm || 100 ohm -> preamp (against VREF) -> strongarm rise / fall -> deser4 x2
           DQS pad -> terminator -> strobe_rx (gated) -> delay_line (7-bit code) -> ck, ckb -> clk_div2 x2
           deser4 bytes @200 MHz -> rx_fifo (Gray pointers) -> 16 b @100 MHz

   PIC     zq pad (200 ohm external) <- zq_mirror <- zq_amp x2 ; zq_replica -> zq_comparator -> zq_cal
           zq_cal -> code_link (one wire along the ring) -> code_rx at every pin -> terminator segments
           vref_divider: VDDQ/2, powered in idle, with a start-up path

   logic   sequencer, zq_cal, code_link, code_rx, dqs_train, rx_fifo, word_split, prbs7_gen, prbs7_check, regs

Pins
----

Pads and supplies of the slice:

============  =========  ==========================================================================
pin           direction  function
============  =========  ==========================================================================
dq_pad        inout      data pad: driver output, terminator and receiver input
dqs_pad       inout      strobe pad: strobe driver output, terminator and strobe receiver input
zq            analog     external 200 Ω ±1 % to VSS, the PIC's reference
vddq          supply     1.8 V ±5 %, every block of the slice
vss           supply     ground, the only substrate tie
============  =========  ==========================================================================

The logic's ports, at the word clock ``clk`` (100 MHz) unless noted:

======================  =========  =================================================================
port                    direction  function
======================  =========  =================================================================
clk, clk200             in         word clock and the serializer's 200 MHz clock
rst_n                   in         asynchronous reset, low active
idle_request            in         enter idle while high, leave it when low
write_command           in         a write burst of ``write_words`` words follows
write_words[4:0]        in         burst length in words
write_ready             out        a write command is taken on this clock
train_request           out        training asks the controller for a burst of the training pattern,
                                   eight words of PRBS7 from the seed 0x7F on every data pin (Modes)
write_data, valid       out        received words, 16 bits a pin, with their valid
read_data, valid        in         words to send, 16 bits a pin, with their valid
read_ready              out        a read word is taken on this clock
ready                   out        calibrated and trained, bursts may start
reg_*                   in/out     register port (below)
status[3:0], cal_fail   out        bring-up result: none, end code held, calibration time-out,
                                   training time-out, no eye
======================  =========  =================================================================

The ports towards the PIC and the terminators, at the word clock:

==========================  =========  =============================================================
port                        direction  function
==========================  =========  =============================================================
comparator_up               in         replica comparator's answer, synchronised inside
comparator_select           out        comparator input: pull-down replica low, pull-up high
comparator_clock            out        comparator clock, one decision every two word clocks
replica_pu_m[6:0]           out        pull-up replica's weight-4 lines, bit k to the PIC's ``pu_mk``
replica_pu_l[2:0]           out        pull-up replica's weight-1 lines, bit k to ``pu_lk``
replica_pd_m[6:0]           out        pull-down replica's weight-4 lines, bit k to ``pd_mk``
replica_pd_l[2:0]           out        pull-down replica's weight-1 lines, bit k to ``pd_lk``
pic_enable                  out        PIC's amplifiers and mirrors on
vref_fast                   out        VREF divider's start-up path on
bias_enable                 out        ``bias_gen`` on, and the strobe receiver's enable with it
code_line                   out        serial impedance codes, out along the I/O ring
code_line_return            in         the same line at its far end, into every pin's ``code_rx``
terminator_on               out        terminators of every pin on
pu_major, pu_minor          out        pull-up terminator lines, 7 + 3 a pad, data pins first
pd_major, pd_minor          out        pull-down terminator lines, 7 + 3 a pad, data pins first
==========================  =========  =============================================================

The replica lines are the thermometer of ``zq_cal``'s running counts (code 13 turns on ``m0`` to ``m2``
and ``l0``), and they follow every step of the counters. The terminator lines are decoded the same way
from the held codes at every pin. The strobe gate, delay code and the deserialised and serializer bytes are
listed in ``rtl/epidot_logic.sv``.

Registers, read one word clock after the address:

=======  ================  =======================================================================
address  name              contents
=======  ================  =======================================================================
0        STATUS            state, status code, held, cal_fail
1        CODES             pull-down code [12:8], pull-up code [4:0]
2        STROBE            bit slip [10:8], delay code [6:0]
3        TRAIN_CYCLES      training time in word clocks
4        PRBS_ERRORS       PRBS7 word errors since the last clear
5        PRBS_WORDS        PRBS7 words checked
6        CONTROL           code override [2], strobe override [1], PRBS mode [0]; write [15] clears
7        STROBE_OVERRIDE   slip and delay code used under the strobe override
8        CODE_OVERRIDE     pull-down and pull-up codes used under the code override
=======  ================  =======================================================================

Modes
-----

After reset the sequencer starts VREF with its fast path for 10 word clocks, waits 5 for the bias, and
runs calibration. ``zq_cal`` compares every two word clocks, pull-down and pull-up alternating, and holds
each code at the centre of its two- or three-code dither. After that first hold it follows the mean of each
block of 32 decisions, and loads a new code only when that mean has moved a code down or one and a half up.
The held codes then travel to every pin in 23-bit frames (a start bit, ten code bits, parity, a stop bit and
ten idle ones; a receiver aligns only after eleven ones and loads a code after two identical good frames)
while the terminators are off (120 word clocks), and training sweeps the strobe delay over bursts of the
training pattern that it requests from the controller with ``train_request``. It stores the delay code and
the bit slip, and the slice is ready.

The controller answers each training request with a write command, whose burst is eight words whatever
``write_words`` says. The burst carries PRBS7 (x^7 + x^6 + 1) from the seed 0x7F, the same on every data
pin, with the earliest bit in bit 0 of each word, and the sequence restarts with every burst. The checkers
compare against this pattern alone, so another seed or bit order, a pattern per pin, or a sequence that
runs on across bursts will in general leave training with no eye and the slice never ready.

The calibration latency below counts from the start of calibration, with ``zq_cal`` enabled as it leaves
its own reset. From the slice's reset, the sequencer's 15 word clocks of VREF and bias waits and its step
into calibration come first.

A write burst opens the strobe gate on a word-clock edge inside the controller's DQS low time, one word
clock after the command is taken. The controller holds DQS low for two word clocks, sends one byte of
preamble, the data centre-aligned and one word of postamble. The impedance codes are loaded only in hold
windows, once per 64 word clocks, outside bursts. A read turns the terminators off for its burst and its
postamble.

Idle turns off the terminator, the driver, the bias and the PIC and closes the strobe gate. It keeps the
impedance codes, the delay code and the bit slip, and VREF stays on, so leaving idle waits only for the bias
and needs neither calibration nor training.

.. results:latencies begin: generated by tools/results.py from the CI run of commit abe1696; edit the generator, not this block

All latencies are from the CI run of commit abe1696.

.. list-table:: Latencies in word clocks (10 ns)
   :header-rows: 1

   * - mode
     - tt
     - ss
     - ff
     - limit
     - source
   * - start of calibration to held codes
     - 90
     - 96
     - 116
     - 512
     - logic on the model, calibration bench
   * - training, from its start to the stored code
     - 2580
     - 2580
     - 2580
     -
     - logic on the model, link bench
   * - idle exit to the first error-free word
     - 11
     - 12
     - 11
     - 16
     - transistor lane and RTL, lane bench; the model gives the same
   * - first DQS edge after a write command is taken
     - 2
     - 2
     - 2
     -
     - RTL (``WRITE_LATENCY``)

.. results:latencies end

Electrical characteristics
--------------------------

Corners: tt (1.8 V, 25 °C), ss (1.71 V, 110 °C, resistors and capacitors high) and ff (1.89 V, 0 °C,
low).

.. results:summary begin: generated by tools/results.py from the CI run of commit abe1696; edit the generator, not this block

All figures are from the CI run of commit abe1696 (``signoff run`` on ``signoff/terminator.toml``, SIGNOFF
PASS, and ``signoff/epidot.toml``, SIGNOFF PASS with every row holding).

.. results:summary end

Every deck that runs the slice uses the byte's supply network (twelve VDDQ and twelve VSSQ pads, the decap
bank, VREF on its own pair of pads) and the strobe clock spine with eight receivers' clock loads. The
terminator is simulated from its extracted layout (capacitance only, parallel units merged) and every other
block from its schematic. Margins, drift and the supply allowance are estimates of the link model, which
charges the receiver's offset at the pad (32 fixed-seed samples of the preamp with both slicers, \|mean\| + 3σ),
2 mV rms input noise and the sso bench's VREF error, all through the preamp's gain, 3 ps rms random jitter and
a bit error rate of 1e-12 (Q = 7.03).

.. results:electrical begin: generated by tools/results.py from the CI run of commit abe1696; edit the generator, not this block

.. list-table::
   :header-rows: 1

   * - characteristic
     - tt
     - ss
     - ff
     - limit
     - source
   * - termination at VDDQ/2 with the held codes (Ω)
     - 50.96
     - 51.59
     - 51.32
     - 45 to 55
     - extracted terminator, calibration
   * - termination over six fixed-seed mismatch samples (Ω)
     - 50.99 to 51.62
     -
     -
     - 45 to 55
     - extracted terminator, calibration
   * - leg deviation from 20 to 80 % of VDDQ, pull-up / pull-down (%)
     - 0.78 / 0.87
     - 0.73 / 1.51
     - 0.88 / 0.64
     - 15
     - extracted terminator, calibration
   * - pad return loss, 50 to 800 MHz (dB)
     - 20.67
     - 20.83
     - 20.41
     - 10
     - extracted terminator, calibration
   * - receiver input step at a one-code update (mV)
     - 21.9
     - 18.7
     - 24.1
     - 50
     - extracted terminator, calibration
   * - write eye at the receiver pad (mV / UI)
     - 711.7 / 0.947
     - 647.2 / 0.945
     - 772.6 / 0.951
     - 350 mV and 0.55 UI
     - lane
   * - write PRBS7 bit errors / bits compared
     - 0 / 128
     - 0 / 128
     - 0 / 128
     - 0
     - lane
   * - read PRBS7 bit errors / bits compared
     - 0 / 128
     - 0 / 128
     - 0 / 128
     - 0
     - lane
   * - write energy (pJ/bit)
     - 15.96
     - 14.35
     - 17.78
     -
     - lane
   * - idle supply current, both slices, VREF, bias and PIC (µA)
     - 15.27
     - 14.57
     - 19.73
     - 25
     - lane, mean of a 1 µs hold, with the PIC from its own 1 µs hold
   * - first word after the idle exit, bit errors / bits compared
     - 0 / 16
     - 0 / 16
     - 0 / 16
     - 0
     - lane and RTL
   * - trained margin, early / late (UI)
     - 0.287 / 0.291
     - 0.246 / 0.299
     - 0.326 / 0.344
     - 0.12
     - model estimate, link
   * - worse margin after the worse of a 40 °C rise and fall inside 0 to 110 °C, with the die's supply noise (UI)
     - 0.227
     - 0.139
     - 0.264
     - 0.06
     - model estimate, link
   * - VDDQ change since training that leaves 0.06 UI, linear / from a direct run at the other supply limit (mV)
     - 216.4 / 183.0
     - 91.1 / 111.3
     - 314.3 / 245.7
     -
     - model estimate and schematic, link
   * - slicer sampling instant less its eye centre, lane against model (UI)
     - −0.027
     - −0.037
     - −0.016
     - −0.05 to 0.05
     - lane against the model
   * - receiver offset at the pad, mean / σ (mV)
     - −0.31 / 6.96
     - −0.35 / 7.09
     - −0.67 / 6.82
     -
     - schematic, 32 fixed-seed samples, link
   * - strobe duty error at the far receiver (ps)
     - 11.3
     - 15.8
     - 16.4
     - 20 (project)
     - schematic, link
   * - strobe skew, nearest to farthest receiver (ps)
     - 0.71
     - 1.10
     - 0.54
     - 15 (project)
     - schematic, link
   * - die VDDQ − VSSQ, peak to peak, byte switching (mV)
     - 29.7
     - 26.6
     - 34.0
     - 50 (project)
     - schematic drivers, extracted terminators, sso
   * - die VSSQ against the board, peak to peak (mV)
     - 332.6
     - 329.1
     - 427.0
     -
     - sso
   * - written pad less VREF at the sampling instants, byte switching (mV)
     - 17.9
     - 22.6
     - 22.9
     - 30 (project)
     - sso
   * - held read pin's noise at the controller, share of the read eye (%)
     - 6.71
     - 6.13
     - 7.53
     - 10 (project)
     - sso

.. results:electrical end

The terminator's pad capacitance with its legs off is 545, 576 and 517 fF at tt, ss and ff (``make padcap``
on commit 5575839, the extracted terminator alone).

The lane's bit counts show that the lane works and prove no error rate, because ngspice's devices are
silent in transient.

.. results:drift begin: generated by tools/results.py from the CI run of commit abe1696; edit the generator, not this block

One training holds over a 40 °C change either way with the die's supply noise that the link charges, with at
least 0.139 UI left on the worse side (ss). After that change, VDDQ may move 91.1 mV from its value at
training (ss) before the worse side falls to 0.06 UI, and 111.3 mV by a direct run of the strobe path at the
corner's other supply limit. At tt and ff the allowance is 183.0 mV or more, more than the whole supply range
of 1.71 to 1.89 V. At ss a slow drift of VDDQ by more than 91.1 mV since training calls for training again.

.. results:drift end

Training and margins
--------------------

Training sweeps the 128 strobe delay codes. At every corner the link model passes or fails each code on the
budgeted eye, and ``dqs_train`` in Icarus picks the centre of the passing run it keeps. Each plot below names
the sign-off run that it was drawn from.

.. image:: plots/training.png
   :width: 100%

The margin scan shows the model's worst-case levels at the slicer input against the sampling phase, the eye
left after the voltage and timing budget, and the trained phase with its early and late margins. These are
estimates of the model with the noise and jitter stated above.

.. image:: plots/margin_scan.png
   :width: 100%

The lane's eyes at tt, ss and ff are from 128 PRBS7 bits each way on the transistor lane.

.. image:: plots/write_eye.png
   :width: 100%

.. image:: plots/read_eye.png
   :width: 100%

Terminator layout
-----------------

The terminator is drawn in Magic from the kit's device generators, 124.46 × 63.42 µm, with the pull-up
array above a metal4 and metal5 pad strip and the pull-down array below it as its mirror image. Its
segments are interleaved so that every segment's centroid is at the row's centre, and a dummy column closes
each end. It passes DRC and LVS, and the slice's benches simulate its extracted netlist.

.. image:: plots/terminator_layout.png
   :width: 100%

Logic implementation
--------------------

``epidot_logic`` goes through the kit's stock OpenROAD flow on sky130hd (``flow/flow.tcl``) to detailed
routing, and the routed design is timed with OpenRCX parasitics, one Liberty corner at a time, with a 5 %
derate, 0.1 ns of setup and 0.05 ns of hold uncertainty.

.. results:flow begin: generated by tools/results.py from the CI run of commit abe1696; edit the generator, not this block

Figures are from the flow bench in the CI run of commit abe1696.

.. list-table::
   :header-rows: 1

   * - figure
     - ss, 1.60 V, 100 °C
     - ff, 1.95 V, −40 °C
     - limit
   * - worst setup slack (ns)
     - 0.071
     - 1.189
     - 0
   * - worst hold slack (ns)
     - 0.146
     - 0.090
     - 0
   * - detailed-route violations
     - 0
     -
     - 0
   * - antenna violations
     - 0
     -
     - 0

The die is 504.4 × 504.4 µm with 14,235 cells at 64.4 % utilisation.

.. results:flow end

The layout picture is from ``tclsh flow/flow.tcl -gds`` on commit 5159fe7 with the flow settings of commit 3856b68.

.. image:: plots/logic_layout.png
   :width: 60%

Not verified
------------

- Only the terminator is drawn. Every other block is simulated from its schematic with estimated wire loads,
  and the terminator's extraction is capacitance only: its pad-side wiring, 0.241 Ω from drawn squares, is not
  in any simulation.
- The terminator's pad capacitance with its legs off (517 to 576 fF, ``make padcap`` on commit 5575839) exceeds
  the architecture's 300 fF budget.
- The idle current at the crossing of ff, 1.71 V and 110 °C, which the locked corners leave out, is 125.7 µA
  (lane on the terminator's schematic, commit c18d022), against 25 µA, set by the leakage of the terminators
  and drivers.
- The logic is timed at the kit's ss Liberty (1.60 V, 100 °C) and ff Liberty (1.95 V, −40 °C). The slow one
  is 10 °C cooler than the slice's ss corner, because the kit has no hot ss Liberty above 1.60 V. Both
  corners use the platform's one set of OpenRCX rules.
- The 127-bit run of the simultaneous-switching bench (``make sso-long``, commit 59332d5) gives 30.7 to
  33.6 mV of VREF error against 30 mV, and 10.17 % of the read eye on the quiet pin at ff against 10 %.
  The CI patterns (68 bits) meet both. The byte uses twelve VDDQ and twelve VSSQ pads and 0.96 mm² of
  decap for nine signal pads.
- The kit's MOS models have gate leakage switched off, so the decap bank draws no leakage in simulation.
- The write and read figures come from 128 bits each way at one corner each, and the idle exit from one
  controller phase.
- No compliance with any interface standard is claimed, and the board channel is the project's own model.

.. results:terms begin: generated by tools/results.py from the CI run of commit abe1696; edit the generator, not this block

- The slicer's aperture window at the far receiver (26.2, 35.0 and 22.1 ps at tt, ss and ff) exceeds the
  architecture's 20 ps term. The link budgets the measured value.

.. results:terms end
