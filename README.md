# EPIDOT

EPIDOT is the data-pin and strobe slice of a synchronous SRAM's I/O ring on SKY130. One data pin (DQ) runs
at 1.6 Gb/s double data rate against an 800 MHz forwarded strobe (DQS), from VDDQ = 1.8 V ±5 % over 0 to
110 °C. The pad is held at 50 Ω by an on-die Thevenin terminator, which a programmable impedance controller
(PIC) tracks to an external 200 Ω resistor. The controller's logic detects two- and three-code dithering and
holds the centre code, and the codes reach the terminator's thermometer segments only in a data hold window.

Every block is a hand-written SPICE subcircuit on the kit's devices, simulated in ngspice. The slice's logic
(calibration, code link, strobe training, PRBS, FIFO, sequencer) is synthesisable SystemVerilog, simulated in
Icarus Verilog on tables that the model builds from transistor runs. The board channel, the link model and
the measurement code are a Python package.

## Block diagram

```
read   16 b @100 MHz ─► 8 b @200 MHz ─► mux2_latch ×4 ─► ×2 ─► ×1 ─► tx_driver 25 Ω ─► DQ pad ─► channel ─► controller (50 Ω Thevenin)
                                        200 MHz        400   800 MHz
       strobe: mux2_latch (d0=1, d1=0) @800 MHz ─► tx_driver ─► DQS pad

write  controller 25 Ω, 150 ps ─► channel ─► DQ pad (200 fF) ─► terminator 100 Ω ∥ 100 Ω ─► preamp (against VREF)
                                                               ─► strongarm rising / falling ─► deser4 ×2 ─► 2 × 4 b @200 MHz
       controller ─► channel ─► DQS pad ─► terminator ─► strobe_rx (gated) ─► delay_line (7-bit code) ─► ck_buffer
                                                                                   ck ─► clk_div2 ─► clk_div2 ─► 400, 200 MHz
       ck_buffer, clk_div2 drivers ─► clock_spine: ck, ckb, ck2, ck4 on met5, 4 × 162.5 µm each side of DQS
                                      ─► 8 receivers (the lane's DQ at the far end, 7 × rx_clock_load)

supply regulator ─► board (100 nF, 0.5 nH) ─► 12 VDDQ + 12 VSSQ pads (1.5 nH, 0.15 Ω each) ─► die VDDQ, VSSQ
                                            ─► VREF pad pair ─► vref_divider
       die VDDQ − VSSQ: decap × 9600 tiles (MOS + MIM, series poly), about 7.8 nF on 0.96 mm² of the core side
       controller, ZQ resistor and channel returns on the board's ground

PIC    zq pad (200 Ω external) ◄─ zq_mirror ◄─ zq_amp ×2 ; zq_replica (pull-up, pull-down) ─► zq_comparator ─► zq_cal ─► codes
       zq_cal's running counts ─► thermometer ×2 ─► 20 replica lines (pu_m0..6, pu_l0..2, pd_m0..6, pd_l0..2)
       vref_divider (VDDQ/2 on its own pad pair, always on, start-up path)

logic  epidot_logic: word_split, rx_fifo, zq_cal, thermometer, code_link, code_rx, dqs_train, prbs7_gen,
       prbs7_check, regs, sequencer, for eight data pins and the strobe
```

## Results

<!-- results:summary begin: typed in from the CI run of commit a65d3ee until tools/results.py generates this block from a whole run -->

The figures below are from the CI run of commit a65d3ee (`.ci/run`, which runs `signoff run` on
`signoff/terminator.toml` and `signoff/epidot.toml`). The terminator's configuration ends **SIGNOFF PASS**. In
the slice's, all 40 rows hold at every corner, the specification's and the project's own. That configuration
ends **SIGNOFF OPEN**, not signed off: what fails is the planted fault `delay_line_fine_bit1_units`, on the
pending list (`signoff/pending`). Of four planted faults, each a patch applied to a copy, three were caught
and `delay_line_fine_bit1_units` was not (table under Sign-off).

<!-- results:summary end -->

The whole lane runs on the byte's supply network, with the strobe clock spine loaded by eight receivers.
The terminator is simulated from its extracted layout (Magic's capacitance, parallel units merged) and every
other block from its schematic, and signoff labels such mixed figures "on the schematic". Margins, drift,
the supply allowance and the link's idle exit are estimates of the link model (2 mV rms input noise, the
receiver's offset and the VREF error at the pad, 3 ps rms random jitter, BER 1e-12). The lane's figures are
transistor-level, and its bit counts show that the lane works but prove no error rate, because ngspice's
devices are silent in transient.

<!-- results:table begin: typed in from the CI run of commit a65d3ee until tools/results.py generates this block from a whole run -->

| figure | tt | ss | ff | limit | source |
|---|---|---|---|---|---|
| write PRBS7 errors / bits compared | 0 / 128 | 0 / 128 | 0 / 128 | 0 errors, at least 127 bits | extracted terminator, schematic elsewhere; lane |
| read PRBS7 errors / bits compared | 0 / 128 | 0 / 128 | 0 / 128 | 0 errors, at least 127 bits | extracted terminator, schematic elsewhere; lane |
| write eye at the receiver pad (mV / UI) | 712.2 / 0.948 | 647.3 / 0.945 | 772.7 / 0.951 | 350 mV and 0.55 UI at ss | extracted terminator, schematic elsewhere; lane |
| PDA eye at the pad against the lane's, over the smaller (%) | 9.04 | 5.89 | 10.23 | 20 | model against the lane |
| write energy (pJ/bit) | 20.59 | 18.66 | 23.83 | 35 (stretch) | extracted terminator, schematic elsewhere; lane |
| slicer sampling instant less its eye centre, lane against model, larger slicer (UI) | −0.025 | −0.037 | −0.018 | −0.05 to 0.05 (project) | lane against the model at the trained code |
| slicer-input eye at the sampling instant, lane / model (mV) | 1077.7 / 1205.5 | 1155.8 / 1226.3 | 1152.4 / 1316.5 | | lane and model, printed |
| trained margin, early / late (UI) | 0.297 / 0.322 | 0.264 / 0.305 | 0.341 / 0.347 | 0.12 | model estimate, link |
| worse margin after the worse of a 40 °C rise and fall and the die's supply noise (UI) | 0.261 | 0.201 | 0.280 | 0.06 (project) | model estimate, link, with the sso bench's noise |
| drift from a rise / fall of up to 40 °C inside 0 to 110 °C, and from the die's supply noise (UI) | 0.014 / −0.009, 0.027 | 0.000 / −0.012, 0.052 | 0.041 / 0.000, 0.027 | | model estimate, link |
| VDDQ change since training that leaves 0.06 UI, linear / from a direct run at the other supply limit (mV) | 235.7 / 197.8 | 99.4 / 122.6 | 314.9 / 249.2 | | model estimate and schematic, link |
| idle exit to the first error-free word (word clocks) | 11 | 12 | 11 | 16 | logic on the model, link |
| trained strobe code / bit slip | 16 / 7 | 39 / 6 | 28 / 7 | | logic on the model, link |
| training time (word clocks) | 2580 | 2580 | 2580 | | logic on the model, link |
| predicted against direct strobe codes, worst / at the trained code (ps) | 4.01 / 0.74 | 1.16 / 1.16 | 1.17 / 1.07 | | schematic, link |
| strobe delay range, code 0 to 127 (ps) | 1808 | 2368 | 1456 | 1250 (project) | schematic, link |
| strobe duty error at the far receiver (ps) | 12.8 | 15.8 | 16.7 | 20 (project) | schematic, link |
| strobe skew, nearest to farthest receiver (ps) | 0.83 | 1.26 | 0.61 | 15 (project) | schematic, link |
| receiver offset at the pad, mean / σ of 32 samples (mV) | −0.31 / 6.96 | −0.35 / 7.09 | −0.67 / 6.82 | | schematic, preamp with both slicers on the spine; link |
| voltage budget at the pad, offset + noise + VREF error (mV), and the preamp's gain to the slicer | 21.2 + 14.1 + 18.2, × 3.33 | 21.6 + 14.1 + 22.6, × 3.05 | 21.1 + 14.1 + 20.8, × 3.12 | | model, link |
| timing budget each side (ps) | 48.9 | 64.5 | 48.0 | | model, link |
| termination at VDDQ/2 (Ω) | 50.96 | 51.59 | 51.32 | 45 to 55 | extracted terminator, mirror straps; calibration |
| pull-up / pull-down leg deviation, 20 to 80 % of VDDQ (%) | 0.78 / 0.87 | 0.73 / 1.51 | 0.88 / 0.64 | 15 | extracted terminator; calibration |
| pad return loss, 50 to 800 MHz (dB) | 20.67 | 20.83 | 20.41 | 10 (14 stretch) | extracted terminator, schematic receiver and driver, supply network; calibration |
| code-update glitch, one leg at a time (mV) | 21.9 | 18.7 | 24.1 | 50 | extracted terminator, schematic receiver and driver, supply network; calibration |
| both legs at code 13, pull-up / pull-down (Ω) | 99.15 / 97.90 | 114.65 / 118.53 | 86.48 / 84.07 | 79 to 131 (project) | extracted terminator alone; `signoff/terminator.toml` |
| reset to held codes (word clocks) | 90 | 96 | 116 | 512 | logic on the model, calibration |
| held codes, pull-up / pull-down | 12 / 12 | 19 / 21 | 6 / 5 | between 2 and 29 | logic on the model, calibration |
| idle supply current (µA) | 15.27 | 14.61 | 19.73 | 25 (project) | extracted terminator, schematic elsewhere, decap bank; lane |
| first word after the idle exit, bit errors / bits compared | 0 / 16 | 0 / 16 | 0 / 16 | 0 errors (project) | lane and RTL |
| idle exit on the lane, and its difference from the model (word clocks) | 11, 0 | 12, 0 | 11, 0 | 16, and −1 to 1 (project) | lane and RTL |
| die supply noise, VDDQ − VSSQ peak to peak (mV) | 29.7 | 26.6 | 34.0 | 50 (project) | schematic drivers, extracted terminators; sso |
| die VSSQ against the board, peak to peak (mV) | 332.6 | 329.1 | 427.0 | stated | sso |
| written victim's pad less VREF at its sampling instants (mV) | 17.9 | 22.6 | 22.9 | 30 (project) | sso |
| held read pin's noise at the controller, share of the read eye (%) | 6.71 | 6.13 | 7.53 | 10 (project) | sso |
| victim's read eye alone / with aggressors (mV), and its closure (%) | 794.1 / 777.8, 2.05 | 666.6 / 670.0, −0.51 | 885.7 / 865.8, 2.25 | | sso |
| decap bank: capacitance (nF), series resistance (mΩ) | 7.82, 50.9 | 8.00, 60.3 | 7.63, 43.3 | | sso |
| logic bench failures / cases, unknown output bits after reset | 0 / 25, 0 | | | 0 failures, at least 8 cases, 0 | RTL on the model, logic |
| code line sweep: cases, wrong codes loaded, pairs not restored | 70,656, 0, 0 | | | 0 and 0 (project) | RTL, logic |

The six fixed-seed mismatch samples of the calibration bench at tt give 50.99 to 51.62 Ω (row
`term_ohm_mismatch`, limit 45 to 55 Ω).

The trained margins hold with 0.264 UI on the worse side at ss against 0.12 UI, and after drift they hold with
0.201 UI at ss against 0.06 UI. The link charges a VREF error at the pad of 18.2, 22.6 and 20.8 mV at tt, ss
and ff, and the sso bench of the same run measured 17.9, 22.6 and 22.9 mV, so at ff the link charges 2.1 mV
less than was measured.

At tt, ss and ff the slicer's aperture window at the far receiver is 26.2, 35.0 and 22.1 ps wide and the
strobe's duty error there 12.8, 15.8 and 16.7 ps, against the architecture's 20 ps for each, so the aperture
window is over its term at every corner. The link budgets half of each on each side, with the whole skew.

<!-- results:table end -->

The terminator's pad capacitance with its legs off is 545, 576 and 517 fF at tt, ss and ff (`make padcap`
on commit 5575839, on Magic's netlist), against the architecture's budget of 300 fF (`signoff/pending`). The
lane ran once standalone at the crossing of ss transistors, 0 °C and 1.71 V on commit 9c00a15, with the
terminator's schematic and one receiver on ck and ckb, with 0 errors each way (`doc/crossed_corners.rst`).

The link charges the limits of the sso bench's rows as allocations, which the same CI run enforces: 30 mV of
error of the written pad against VREF in the voltage budget at the pad (row `vref_error`) and 50 mV of the
die's supply noise in the drift margin (row `supply_noise`). It reads both from `signoff/epidot.toml` at run
time, so no figure of another run reaches its budget.

The logic goes through the kit's stock OpenROAD flow (`flow/flow.tcl`, below) and is timed on the routed
design at the slow and fast Liberty corners with a 5 % derate:

<!-- results:flow begin: typed in from the CI run of commit a65d3ee until tools/results.py generates this block from a whole run -->

| figure | ss, 1.60 V, 100 °C | ff, 1.95 V, −40 °C | limit | source |
|---|---|---|---|---|
| worst setup slack (ns) | 0.167 | 1.237 | 0 | routed logic, OpenRCX parasitics; flow |
| worst hold slack (ns) | 0.287 | 0.101 | 0 | routed logic, OpenRCX parasitics; flow |
| detailed-route violations | 0 | | 0 | flow |
| antenna violations (`check_antennas`) | 0 | | 0 | flow |

<!-- results:flow end -->

![write eyes](doc/plots/write_eye.png)

Plots, each made by a committed script from a run and naming it:

| plot | what | made by |
|---|---|---|
| `doc/plots/write_eye.png`, `doc/plots/read_eye.png` | write eye at the DQ pad and read eye at the controller, 128 PRBS7 bits at tt, ss and ff, transistor lane | `tools/plot_lane.py` on the CI run of commit a65d3ee |
| `doc/plots/margin_scan.png` | the link model's worst-case levels at the slicer against sampling phase, with the budgeted eye and the trained phase's margins, per corner | `tools/plot_margin.py` on the CI run of commit a65d3ee, checked against the link's printed figures to their digits |
| `doc/plots/training.png` | pass and lag per strobe code and the code that `dqs_train` chose, per corner | `tools/plot_training.py`, same run |
| `doc/plots/channel_loss.png` | board channel \|S21\| | `tools/plot_channel.py`, model |
| `doc/plots/terminator_layout.png` | the terminator's layout | `tools/plot_layout.py` on the GDS of `make layout` |
| `doc/plots/logic_layout.png` | the routed logic, metal1 to metal5 | `tools/plot_logic.py` on the flow's final GDS (`tclsh flow/flow.tcl -gds` on commit 5159fe7 with the flow settings of commit 3856b68) |

`make plots RUN=build/signoff/epidot/spec SOURCE="..."` redraws the eyes, the margin scan and the training
trace from a sign-off run's folder.

## Blocks

The sixteen leaf cells are in `spice/`, one a file. The levels above them (serializer, read strobe,
write receiver, strobe path, PIC, DQ and DQS slices) are in `spice/levels/` and are included by the benches.

| cell | function |
|---|---|
| mux2_latch | one node of the 8:1 serializer tree, input 1 delayed half a clock inside |
| tx_driver | predriver and four 100 Ω push-pull segments with poly in series, output enable |
| terminator | pull-up and pull-down legs of base + 7 × 4 + 3 × 1 units, pass gate and res_high_po |
| vref_divider | res_high_po VDDQ/2 divider with MIM decoupling and a start-up path switched at the rails |
| preamp | LVT differential pair with poly loads, against VREF |
| strongarm | StrongARM slicer with an SR latch that holds the decision for a strobe period |
| strobe_rx | self-biased complementary comparator against VREF (LVT NMOS pair and tail, PMOS mirror load), with a gate that holds it low and an enable that powers it down in idle |
| delay_line | 16-cell NAND ladder for the upper four code bits and switched MOS capacitor loads for the lower three, complementary outputs |
| clk_div2 | divide-by-two with asynchronous reset (400 and 200 MHz) |
| deser4 | 1:4 deserialiser, shift on the strobe, load window retimed at the strobe's rising edge, load at 200 MHz |
| bias_gen | beta-multiplier bias with start-up and power-down, two 50 µA outputs clamped low in power-down |
| zq_amp | holding amplifier (AMP1 on the zq pad, AMP2 on the mirror drain) |
| zq_mirror | PMOS and NMOS mirrors that copy the external resistor's current |
| zq_replica | pull-up and pull-down replicas, each half a terminator leg in the same unit |
| zq_comparator | clocked StrongARM comparator with an input selector |
| decap | on-die decoupling tile, thin-oxide MOS gate under MIM with a series res_high_po that damps the package resonance |

The logic's modules are in `rtl/`, one a file, under the top `epidot_logic`. `verif/` holds the
self-checking testbench (`logic_tb.sv`) with its models of the slice, the training and idle-exit benches that
the link runs on the model, the PRBS and calibration benches, and the replica line testbench
(`replica_lines_tb.sv`).

The replicas take twenty lines, as the terminator's legs do: `epidot_logic` decodes each of `zq_cal`'s
running counts into seven weight-4 lines (count bits 4 to 2 as a thermometer) and three weight-1 lines (bits
1 and 0), with the same decode that `code_rx` applies to the held codes. The replica line testbench walks both
counts over every code from 0 to 31 and checks the lines at the block's ports against that thermometer. The
impedance controller's decks run it first and set their line sources to the levels that it gives for each
count, so the calibration bench's replica sweep drives the transistors with the logic's own lines.

## How the lane is trained

The link bench runs short transistor benches at the corner: the write pulse responses (controller, channel,
pad, terminator at the held codes, receiver load), the strobe path's delay for code 0 and the seven
single-bit codes with the controller's strobe driven through the channel onto the pad and its terminator, as
in the lane, from which every code's delay is predicted and checked against direct codes, the trained code
among them, the receiver's offset over 32 fixed-seed mismatch samples of the preamp with both StrongARM
slicers, referred to the pad, the slicer's resolution time and aperture, the data path's delay and its drift,
and the bias wake-up time. `model/link.py` finds the worst-case eye by peak-distortion analysis and subtracts a
budget at a bit error rate of 1e-12 (Q = 7.03): the receiver's offset as |mean| + 3σ and 2 mV rms input noise,
both at the pad and carried to the slicer input through the preamp's gain, 3 ps rms random jitter, half the
worst delay step, half the strobe duty error and half the aperture window each side of a sampling instant at
the window's centre. Each code passes or fails on that eye, `dqs_train` runs on the per-code table in Icarus,
and the trained code gives the margins. The drift is the worse of a 40 °C rise and a 40 °C fall inside 0 to
110 °C, and one direct run of the strobe path at the corner's other supply limit checks the linear supply
allowance. The lane then runs the whole transistor deck at the trained code and bit slip, and compares the
read burst at a read latency fixed beforehand from the serializer and driver delays. It saves the preamp's
outputs and measures where each slicer's clock edge falls in its input eye over the 128 written bits, against
the model's sampling phase at the trained code (`sampling_phase_error_ui`, held within ±0.05 UI by the
project's row `sampling_phase`).

Every margin and drift figure, and the link's idle exit, is an estimate of the model with the noise and jitter
above. ngspice's
devices are silent in transient, so the lane's 128 bits each way show that the lane works and prove no error
rate.

## Idle

Idle turns off both terminators, the drivers, `bias_gen` and the PIC, closes the strobe gate and keeps the
impedance codes, the strobe code and the bit slip, so leaving it needs neither calibration nor training. VREF
stays on, and so its divider should draw nearly all of the idle current. The strobe receiver biases itself, so
it has its own enable, which follows the bias enable.

The lane bench checks this in transistors with a second, short transient after its PRBS run. The testbench
`verif/idle_lane_tb.sv` runs `epidot_logic` in Icarus with the link's trained code and slip in the override
registers. Its controller writes one word, requests idle, leaves it four word clocks after the bias enable
falls and writes one word as soon as the logic takes it, at the controller phase where the model's idle exit
is slowest. The logic's edges of the strobe gate, the bias enable and the terminator enable drive the deck
through kit buffers. The driver's enable stays low, so the read path is parked with its clocks stopped. After
the transient the divided strobe (`ck4`) and the deserialised bytes of the data pin are played back into the
same logic, which counts the word clocks from the exit request to the first word at the user port and compares
that word with the one sent. The analog part of the exit time thus comes from the transistors and the logic's
part from the RTL.

The idle current is the mean of every supply branch of both slices and of the shared VREF and bias over a
1 µs hold at the idle operating point, with one node of every latch, slicer, deserialiser and divider loop held
at its state from the transient, plus the PIC's supply current over a 1 µs hold with its enables low and its
comparator clock stopped (the PIC is not in the lane's deck). Each hold fails if its two halves differ by more
than 5 %. Its limit is the VREF divider's budget of 20 µA and 5 µA for leakage at ss and 110 °C.

The CI run of commit 1888ed1, with the extracted terminator, gave these figures:

| figure | tt | ss | ff | limit | source |
|---|---|---|---|---|---|
| idle supply current (µA) | 15.27 | 14.48 | 19.67 | 25 (project) | extracted terminator, schematic elsewhere; lane |
| of which the PIC with its enables low (µA) | 0.010 | 0.152 | 0.029 | | schematic, 1 µs hold |
| the hold's two halves, slices, VREF and bias (µA) | 15.262 / 15.262 | 14.326 / 14.326 | 19.638 / 19.638 | within 5 % | extracted terminator, schematic elsewhere; 1 µs hold |
| first word after the exit, bit errors / bits compared | 0 / 16 | 0 / 16 | 0 / 16 | 0 errors | lane and RTL |
| the word before idle, bit errors / bits compared | 0 / 16 | 0 / 16 | 0 / 16 | | lane and RTL, logged |
| idle exit to the first word at the user port (word clocks) | 11 | 11 | 11 | 16 | lane and RTL |
| the same on the model (word clocks) | 11 | 11 | 11 | 16 | logic on the model, link |
| idle transient, ngspice's `rusage` (CPU seconds) | 171.2 | 161.7 | 159.8 | | |
| idle hold (CPU seconds) | 4.8 | 5.5 | 14.7 | | |

Before the deserialisers retimed their load window at the strobe's rising edge, the CI run of commit cf24232
read 1 bit wrong in the first word after the exit at ss, and the lane run alone there on the same logic and
circuits read 2 in the word before idle, because the rising-edge deserialiser missed its loads in the
strobe's first cycles (`doc/design_notes.rst`).

Runs of the lane on the schematic terminator (commit 9f39a8e, `signoff sim` at tt and standalone at ss and
ff) put 15.03, 12.00 and 18.66 µA of the idle current in VREF and the bias.

Leakage sets the idle current at the crossing of ff, 1.71 V and 110 °C, which the locked corners leave out.
The lane run standalone there (`EPIDOT_CORNER=ff_hot_low` on commit c18d022, which differs from 9f39a8e in comments only) drew 125.7 µA in idle, of which
24.4 µA in each terminator, 23.3 and 20.9 µA in the two drivers and 3.3 µA in the PIC, against 25 µA. It
wrote and read 128 PRBS7 bits each way with 0 errors, and the first word after the exit had 0 errors in 11
word clocks. This miss stands in `signoff/pending` (`idle_leakage`).

## Terminator layout

The terminator is the slice's one drawn block. `layout/terminator.tcl` draws it in Magic from the kit's
`sky130::` device generators (`make layout`, into `build/layout/terminator.gds`). The pull-up array sits above
a shared pad strip and the pull-down array below it as its mirror image, 67 columns each at a 1.66 µm pitch:
65 pass-gate pairs with their two poly units, and a dummy column at each end. Every weight-4 segment has two
pairs in each half of the row at mirrored places and the weight-1 pairs sit in the middle, so every segment's
centroid is at the row's centre. Each row has its well or substrate taps, one row of gate logic serves each
leg, and every port is labelled on metal. The block is 124.46 × 63.42 µm.

![terminator layout](doc/plots/terminator_layout.png)

The pad strip is metal4 and metal5 in parallel. From the pad port to the farthest resistor head it is
0.241 Ω from drawn squares and the kit's sheet resistance (the script prints the sum), 0.5 % of the
termination, which the replica does not copy. Extraction is capacitance only.

`signoff/terminator.toml` (kind analog) checks the layout with DRC and LVS, and holds both legs at code 13
between 79 and 131 Ω on the extracted netlist at tt, ss and ff (`benches/terminator_legs.spice`); the
planted fault `pad_contact_left_out` drops one column's pad-side via stack from the script, and LVS finds it.
`make extracted` runs `signoff extract` and then `tools/merge_extracted.py`, which merges each group of
parallel units into one instance with its count as `m` and `mult`, drops the dummies, and keeps every
extracted capacitor. `signoff/epidot.toml` names that netlist, so the calibration, link and lane benches
simulate the extracted terminator at every corner, the mismatch samples included. `make padcap
CORNER=ss` prints the terminator's figures on Magic's netlist at one corner, with the pad capacitance.

## Logic place and route

`flow/flow.tcl` writes the stock OpenROAD-flow-scripts configuration for `epidot_logic` on sky130hd into
`build/flow/` and runs the flow through detailed routing. Yosys reads the SystemVerilog with its built-in
slang front end. The flow repairs timing at both of its corners (`CORNERS = slow fast`, the kit's
`ss_100C_1v60` and `ff_n40C_1v95` Liberty) with a hold margin of 0.1 ns and a setup margin of 0.05 ns. The
script then times the routed design in OpenROAD once for each corner, with only that corner's Liberty loaded,
OpenRCX parasitics from the platform's rules and `flow/epidot_logic.sdc`, and counts the detailed router's
violations and `check_antennas`' antenna violations. The Liberty corners bracket the slice's ss (1.71 V,
110 °C) and ff (1.89 V, 0 °C). The slow one is lower in supply and 10 °C cooler, because the kit has no
hot ss Liberty above 1.60 V.

The SDC has the 100 MHz word clock `clk`, the 200 MHz serializer clock `clk200` (same source, timed against
`clk`) and the 200 MHz divided strobe `ck4`, a derate of 5 % early and late, and 0.1 ns of setup and 0.05 ns
of hold uncertainty. The strobe domain is asynchronous to the word clock. Its crossings are bounded with
`set_max_delay -ignore_clock_latency` rather than cut, so a slow crossing still shows. The Gray pointers and
the FIFO word they select get one strobe period, and the burst length, bit slip, gate and clear going the
other way get one word clock, because they settle at least a word clock before the gate opens. Port delays
are 30 % of the period against the clock that launches or captures them.

<!-- results:die begin: typed in from the CI run of commit a65d3ee until tools/results.py generates this block from a whole run -->

The die is 504.3 × 504.3 µm with 13,675 cells at 63.5 % utilisation (flow bench in the CI run of commit
a65d3ee).

<!-- results:die end -->

The flow showed two timing faults in the RTL, now mended (`doc/design_notes.rst`): the FIFO's write
enable at 200 MHz and the PRBS error counter's add in one word clock. After global routing every gate
whose side-area ratio on some layer passes 30 % of the plain antenna limit gets a diode of its own
(`flow/antenna_margin.tcl`), because the detailed route can leave a gate with several times its global-route
ratio and without its driver's diffusion. The detailed route then reuses the global route's pin access and
runs once. Should a net still break the rule, `flow/post_route_antennas.tcl` repairs it and routes again,
and `check_antennas` on the final routed design gives the row's figure.

![routed logic](doc/plots/logic_layout.png)

## Supply and simultaneous switching

The byte's supply network is `spice/levels/supply.spice`. Every deck that runs a slice uses it: the lane
and its idle transient, the link's steps, the strobe path's table, sensitivity and gate check, the receive
data path's delay and sensitivity, the terminator's return loss and glitch, and the impedance controller's
decks (replica sweep, comparator offset, current, start-up, hold and loop margin) with the external ZQ
resistor returning to the board's ground. The block decks of single cells (slicer offset and aperture,
dividers, leg resistance, the VREF divider's start-up) stay on an ideal supply. The board's regulator and its 100 nF capacitor
(0.5 nH, 10 mΩ) feed the die through twelve VDDQ and twelve VSSQ pads of 1.5 nH and 0.15 Ω each,
interleaved with the nine signal pads. The die's VDDQ and VSSQ are nets of their own, and the controller,
the external ZQ resistor and the channels' returns stay on the board's supply and ground. The VREF divider
sits on a pair of pads of its own that carry only its current, so VREF follows the board and not the
die's bounce. `supply::lines` puts the network into a deck and `supply::vref` the divider on its pair.

The decoupling is 9600 `decap` tiles on the core side of the I/O row, 0.96 mm² in all, twice the
architecture's first estimate. Each 10 × 10 µm tile is 81 µm² of thin-oxide NMOS gate with MIM above and
a res_high_po of 480 Ω in series, which damps the package resonance. The kit's MOS models are
quasi-static and leave out the channel's own resistance, so the tile's gate is two short fingers that
keep it small beside the poly. The `sso` bench measures the bank at 71 MHz and its leakage at the
operating point:

<!-- results:decap begin: typed in from a run of the sso bench on commit 59332d5 until tools/results.py generates this block from a whole CI run -->

| decap bank, 9600 tiles, commit 59332d5 | tt | ss | ff |
|---|---|---|---|
| capacitance (nF) | 7.82 | 8.00 | 7.63 |
| series resistance (mΩ) | 50.9 | 60.3 | 43.3 |
| leakage (µA) | 0.000 | 0.000 | 0.000 |

<!-- results:decap end -->

The kit's models have gate tunnelling switched off (`igcmod` and `igbmod` are 0) and the tiles' diffusions
are tied to their body, so the bank draws no leakage in simulation and the idle row gains nothing from the
decap there.

The `sso` bench (`benches/sso.tcl`) runs a byte's nine pins on that network. On reads each pin sends its
bits through its last serializer latch (`mux2_latch`, fed by kit buffers behind 50 Ω) and its `tx_driver`
into its channel and the controller's 100/100 Ω termination. On writes the controller drives every
channel into the extracted terminator at the held codes that the bench's own calibration finds at the
corner (`calibration::run 0`, as in the link). Every pad carries its off driver or terminator and 200 fF, and the victim (DQ4)
its preamp against VREF. The patterns, one after the other in each transient, are the PRBS7 word on all
eight data pins, every pin on its own PRBS7 phase, runs of the package's half period (12 bits with the
final network) with the victim switching the other way, and the victim held high and then low while the
others send the word. The strobe toggles throughout. Each direction runs again with the victim alone
(the other pins' last latches stay on the clock), and `model/sso.py` compares the two:

| figure | what it is |
|---|---|
| supply_noise_mv | die VDDQ − VSSQ peak to peak, the worse of reads and writes |
| ground_bounce_mv | die VSSQ against the board's ground, peak to peak, the worse of the two |
| vref_error_mv | largest change of the victim's pad less VREF at its sampling instants that the aggressors cause |
| quiet_pin_pct | held read pin's noise at the controller, the worse hold, over the read eye without aggressors |
| sso_eye_mv, sso_eye_closure_pct | victim's read eye at the controller with aggressors, and how much of its eye alone they close |
| sso_bits | bits in each transient |

The CI run's figures of this bench stand in the Results table above. A negative closure means that the
bounce at the sampling instant moved with the victim's own level and opened its eye a little. The link
does not take these figures: it charges the rows' limits, 30 mV of VREF error and 50 mV of die noise, and
the same run holds the bench to them.

`make sso-long` on commit 59332d5 sends 127 bits of the PRBS7 word on every pin (179 bits a transient).
The die noise holds, but the VREF error misses at every corner and the quiet pin at ff, so the run ends
in failure:

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| die supply noise, reads / writes (mV) | 30.9 / 25.2 | 31.3 / 23.5 | 40.4 / 27.4 | 50 (project) |
| die VSSQ against the board, reads / writes (mV) | 321.7 / 362.9 | 245.6 / 344.0 | 433.6 / 377.7 | stated |
| victim's pad less VREF (mV) | 33.6 | 30.7 | 32.1 | 30 (project) |
| quiet read pin (mV, % of the eye) | 68.5, 9.10 | 53.2, 8.40 | 85.1, 10.17 | 10 % (project) |
| victim's read eye alone / with aggressors (mV) | 752.6 / 749.8 | 633.2 / 634.4 | 837.1 / 828.1 | |
| eye closure (%) | 0.36 | −0.18 | 1.07 | |

The longer word holds all eight data pins one way for up to seven bits at a time, which rings the package
harder than the CI patterns do, and its intersymbol interference closes the victim's own eye by 26 to 49
mV, so the quiet pin's share rises too (`signoff/pending`, `sso_long`).

The levers, each run at tt with the CI patterns:

| change | supply noise (mV) | VREF error (mV) | quiet pin (%) | VSSQ bounce (mV) |
|---|---|---|---|---|
| four pads a rail, VREF on the die's rails, 4800 tiles without series poly | 38.4 | 49.9 | 17.4 | 661 |
| eight pads a rail | 67.5 | 58.5 | 9.56 | 430 |
| eight pads, VREF on its own pair | 67.6 | 35.3 | 9.55 | 441 |
| eight pads, 0.1 Ω of series poly in the decap (reads) | 46.4 | | 9.93 | 393 |
| eight pads, 0.2 Ω (reads) | 56.8 | | 9.99 | 385 |
| eight pads, 0.1 Ω, VREF weighted 40 % to the die by MIM (writes) | 39.7 | 102.4 | | 413 |
| eight pads, 0.1 Ω, VREF on its pair (commit a8bbdcd) | 50.4 | 43.7 | 9.92 | 438 |
| twelve pads (commit 53f6f74) | 69.3 | 23.1 | 7.42 | 344 |
| twelve pads, 9600 tiles (commit 59332d5) | 28.2 | 18.2 | 6.85 | 333 |

On commit a8bbdcd, ss and ff gave 48.8 and 57.8 mV of die noise, 44.5 and 20.2 mV of VREF error and 9.03
and 10.88 % on the quiet pin; on 53f6f74, 54.4 and 72.7 mV, 24.0 and 17.0 mV, and 6.89 and 8.31 %. The
bench took 390, 422 and 476 s of one core at tt, ss and ff on a shared machine, against an aim of about
3 CPU minutes a corner (`signoff/pending`, `sso_time`).

## Strobe clock distribution

The strobe path clocks the byte's eight data receivers. `ck_buffer` takes ck and ckb from the delay line's
output stage at DQS and drives them onto `clock_spine`, four sections of 162.5 µm of met5 on each side
(1.5 Ω and 37 fF a section at tt), with four receivers a side. The dividers stay at DQS, once for the byte,
and their drivers put ck2 and ck4 on the spine beside ck and ckb, so every receiver takes its word framing
from the same reset. The lane's own receiver sits at the far end of one side, and each of the seven other
taps carries `rx_clock_load`: a receiver's two StrongARM slicers, whole, with their inputs parked, and its
deserialisers' clock devices (`deser4_clock`, which a test checks against `deser4` device by device). A
receiver loads each of ck and ckb with about 50 fF.

The strobe table, the drift, the slicer bench, the lane and idle all run on the spine, and measure at the
far receiver. The link prints the far receiver's duty error (`strobe_duty_ps`) and the larger difference
of the two rising clocks between the farthest and the nearest receiver (`strobe_skew_ps`), and its timing
budget counts the whole skew on each side, because one strobe code serves all eight pins.

<!-- results:strobe begin: typed in from the CI run of commit a65d3ee until tools/results.py generates this block from a whole run -->

| figure, CI run of commit a65d3ee | tt | ss | ff | limit |
|---|---|---|---|---|
| duty error at the far receiver (ps) | 12.8 | 15.8 | 16.7 | 20 (project) |
| skew, nearest to farthest receiver (ps) | 0.83 | 1.26 | 0.61 | 15 (project) |
| slicer aperture window at the far receiver (ps) | 26.2 | 35.0 | 22.1 | |
| lane's link steps, CPU seconds (strobe table, direct strobe point, slicer) | 420, 88, 166 | 231, 25, 191 | 590, 88, 197 | |

<!-- results:strobe end -->

The seven other receivers cost CPU time in every deck that runs the strobe path. With one receiver on ck and
ckb, the CI run of commit 8c26c1a took 647 to 674 CPU seconds a corner in the lane's transient and about 330
in the link's steps (`signoff/pending`, `spine_cpu_time`). The lane runs only the trained code's direct strobe
point of the link's drift steps, because it reads none of the drift figures; the link bench and its planted
fault still run the whole sensitivity.

The duty error at the far receiver comes mostly from the delay line's ladder. The first cell's wide return
gate was driven by gates of the forward gate's size, so its input edges were slow, and with its threshold
below mid-rail the line's output fell sooner after the pad fell than it rose after the pad rose, by 20 to
30 ps at ss and under 6 ps at ff. A skew in `ck_buffer` moves ff by about 0.6 of ss and could not close
both corners. The first cell's turn gate and every later return gate are now 1.5 times the forward gate,
the fine loads' PMOS capacitor is wider, and every cell but the first carries a larger capacitor on its
forward node so that a cell stays longer than seven fine steps; the attempts are in `doc/design_notes.rst`
(Duty error at the far receiver).

## Sign-off

The project needs the `signoff` tool. It runs the benches at the three corners of the limits (tt; ss at
1.71 V, 110 °C, resistors and capacitors high; ff at 1.89 V, 0 °C, low), the calibration bench also on six
fixed-seed mismatch samples, and holds each figure to the specification's limit. Only a run that ends
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

`signoff/epidot.toml` lists the sixteen leaf cells of the Blocks table, six Tcl command benches, the
project's own rows (`margin_drift`, `delay_range` and `sampling_phase` of the timing; `idle_first_word`,
`idle_exit_lane`, `idle_exit_agreement` and `idle_current` of the lane's idle run; `code_wrong_loads` and
`code_pairs_not_restored` of the logic bench's code line sweep; `supply_noise`, `vref_error` and
`quiet_pin` of the sso bench) and three planted faults;
`signoff/terminator.toml` adds the fourth, in the layout:

| bench | what it runs | figures |
|---|---|---|
| calibration | VREF start-up from power-up, PIC start-up, replica sweep on the lines that `epidot_logic` gives for each count, comparator offset, `zq_cal` in Icarus on the calibration model, terminator at the held codes (DC, return loss, one-leg code steps across every segment boundary) | term_ohm, pullup_dev_pct, pulldown_dev_pct, return_loss_db, glitch_mv, lock_cycles, pu_code, pd_code |
| link | the calibration afresh, the step responses, the strobe table driven through the channel, the receiver's offset (32 samples of preamp and slicers), the slicer, the data path, the model, `dqs_train` in Icarus on the model's table, the drift both ways with a direct point at the other supply limit, and the idle exit on the model; a training that finds no eye prints its status and the budgeted eye's signed half-width as both margins | train_status, margin_early_ui, margin_late_ui, eye_half_width_ui, margin_drift_ui, drift_rise_ui, drift_fall_ui, supply_allowance_mv, supply_allowance_direct_mv, delay_range_ps, idle_exit_cycles, trained_code, trained_slip, train_cycles, prediction_error_ps, rx_offset_mean_mv, rx_offset_sigma_mv, budget_gain, the budget terms |
| lane | the link's steps, then one transient of the whole transistor lane at the trained code: 128 PRBS7 bits written and 128 read with a bus turnaround between; then a second transient of one word written, idle, the exit and one word written, on the logic's schedule | write_errors, read_errors, write_bits, read_bits, write_eye_mv, write_eye_ui, write_energy_pj, pda_error_pct, sampling_phase_error_ui, slicer_eye_mv, model_slicer_eye_mv, slicer_eye_error_pct, idle_current_ua, idle_word_errors, idle_word_bits, idle_exit_cycles, idle_exit_difference |
| sso | its own calibration's held codes at the corner, a byte's nine drivers, then nine extracted terminators at those codes, on the supply network with the victim alone beside each, and the decap bank's small-signal run (Supply and simultaneous switching, above) | supply_noise_mv, ground_bounce_mv, vref_error_mv, quiet_pin_pct, sso_eye_mv, sso_eye_closure_pct, sso_bits, the read and write parts of the first two, sso_eye_alone_mv, quiet_pin_mv, pu_code, pd_code, resonance_run_bits, and the decap bank's decap_nf, decap_esr_mohm, decap_leakage_ua |
| logic | the self-checking testbench in Icarus, one run a case in `tests/cases/logic/`, the reset test of `epidot_logic` (unknowns at both edges of every clock), the code line sweep of `code_link` into `code_rx` (1024 code pairs, every bit of a frame period flipped, dropped or repeated) and the replica line testbench (both legs' lines at `epidot_logic`'s ports for every count from 0 to 31) | failures, cases, reset_unknowns, code_line_cases, code_wrong_loads, code_pairs_not_restored, replica_codes_checked, replica_code_errors |
| flow | the kit's OpenROAD flow on `epidot_logic` through detailed routing (diodes after global routing at every gate over 30 % of its antenna limit, so that the detailed route runs once), then OpenROAD's timing of the routed design at the ss and ff Liberty corners, and `check_setup` (an unconstrained or unclocked endpoint fails) | setup_slack_ns, hold_slack_ns, drc_violations, antenna_violations |

Every command bench also prints its own CPU time as its last figure, `cpu_seconds` (user and system, with
the child processes that it waited for), also when it stops on an error.

| planted fault | patch | aimed at |
|---|---|---|
| code_rx_one_frame | `code_rx` loads a code after one good frame | logic bench, `logic_failures` (2 on commit 1888ed1, against 0) |
| delay_line_fine_bit1_units | the fine load of delay code bit 1 has eight units instead of two | link, `margin_early` (0.143, 0.028 and 0.127 UI at tt, ss and ff on commit 1888ed1, against 0.12) |
| zq_replica_pd_m0_units | the pull-down replica's first weight-4 line keeps the base line's 34 units, so calibration holds pull-down code 3 | calibration, `term_ohm` (56.53, 61.64 and 52.67 Ω at tt, ss and ff on commit 1888ed1, against 45 to 55) |
| pad_contact_left_out (`signoff/terminator.toml`) | the layout script's loop of pad-side via stacks stops one column early | LVS of the terminator |

<!-- results:faults begin: typed in from the CI run of commit a65d3ee until tools/results.py generates this block from a whole run -->

In the CI run of commit a65d3ee the fault `delay_line_fine_bit1_units` gave `margin_early` 0.040 and 0.053 UI
at tt and ff, and no eye at ss, where the link bench stops, so signoff counts no catch: a listed miss
(`signoff/pending`). The other three were caught.

<!-- results:faults end -->

`signoff/epidot.limits.toml` is an unchanged copy of the locked limits. `signoff/pending` lists every row not
met, with its measured value and reason, every part of the specification that isn't built yet, and the
figures that miss a budget of the architecture.

## Setting up and running

These commands do all the set-up on a fresh machine that has the kit under `$PDK_ROOT`, ngspice, Icarus
Verilog, Verilator, Yosys, Magic, Netgen, KLayout, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`,
Tcl and `signoff`:

```
make test    # installs the Python packages, lints and synthesises the logic, runs the unit tests (CI calls this)
make lane    # the main job: builds the extracted terminator if it is missing, then the link's steps and the whole transistor lane at the typical corner
```

`make link`, `make logic`, `make calibration` and `make sso` run one bench, `make signoff` the whole
sign-off, `make flow` runs the logic's OpenROAD flow on to its final GDS and draws
`doc/plots/logic_layout.png`, `make plots` redraws the other plots from a sign-off run and `make channel`
regenerates the board channel's SPICE ladder from the model.
`CORNER=ss make lane` picks another corner. Three longer runs stay outside CI: `make sso-long` (the sso
bench with 127 PRBS7 bits of the word on every pin, at tt, ss and ff), `make timestep` (a short lane burst
at a 5 ps and at the lane's 20 ps maximum step) and `make crossed` (the block benches at the crossings of
the specification's ranges, see `doc/crossed_corners.rst`).

The Python packages that the specification names (numpy, scipy, scikit-rf) are all served by the package
index, so none is replaced. matplotlib draws the plots, pillow reduces their palette, and pytest runs the
tests.

`.ci/run` installs what it uses, runs `make test`, builds the terminator's layout and extracted netlist
(`make extracted`), then runs `signoff run signoff/terminator.toml` and `signoff run signoff/epidot.toml`,
each whole, and prints `signoff/pending`, the wall time and the CPU time, which it also keeps in
`build/ci_time.txt`. SIGNOFF FAIL or ERROR fails CI.

CI's ceiling is 200 CPU minutes on 8 cores, so that a 2-core machine still finishes within CI's limit of
120 minutes, and it aims at 40 minutes of wall time and 150 CPU minutes. `.ci/run` keeps its wall time,
its CPU time (the shell's `times`, user and system of the shell and of every command that it ran), its
cores and its commit in `build/ci_time.txt`.

<!-- results:ci-time begin: typed in from the CI run of commit 80d3fc8 until tools/results.py generates this block from a whole run -->

The final CI run, of commit 80d3fc8 (the code of a65d3ee, with the documents updated from its CI run), took
3671 s of wall time on 8 cores (the slice's rows 2521 s and its planted faults 1099 s of it) and 237.6 CPU
minutes in all, user and system, over the ceiling and both aims: on 2 cores its work needs at least 119
minutes, with no room left under the limit (`signoff/pending`, `ci_time`). The lane's transient took 989 to
1081 s of ngspice's analysis time a corner, and the flow bench took 817 s and 2660 CPU seconds while it
shared the cores.

<!-- results:ci-time end -->

The CI run of commit a65d3ee, the same code as 80d3fc8, took 4256 s and 282.8 CPU minutes on the same
machine, and its flow bench 1020 s and 3296 CPU seconds. The run of commit 8c26c1a, before the supply
network, the spine and the sso bench, took 1854 s and 162.1 CPU minutes, its lane's transient 646.5 to
673.6 s of analysis time a corner and its flow bench 999 s and 4115 CPU seconds (`flow_time`). The growth
since comes from the seven other receivers' clock loads in every deck that runs the strobe path, whose
link steps the link, the lane and the link fault each run (`spine_cpu_time`, `bench_time`), and from the
sso bench (`sso_time`).

`make results COMMIT=...` writes the README's and the datasheet's generated blocks from a CI run of that
commit: `tools/results.py` reads the run's `build/signoff/epidot/` and `build/signoff/terminator/`, each
bench's log in them and `build/ci_time.txt`, and fails, writing nothing, on a missing, duplicated or
garbled figure or a run folder that is not whole.

## Repository

| folder | contents |
|---|---|
| spice/ | the fifteen leaf cells; `spice/levels/` the levels above them and the generated channel ladder |
| benches/ | `calibration.tcl`, `link.tcl`, `lane.tcl` and `logic.tcl`, their procedures in `benches/lib/`, block benches in `benches/blocks/` |
| model/ | Python package: channel, calibration and link models, logic case tables, measurement code (PRBS7, bit comparison, eye, slicer, strobe) and bench figures |
| rtl/ | the slice's logic under `epidot_logic`, and `check.tcl` (Verilator lint and Yosys synthesis) |
| verif/ | testbenches for Icarus |
| tests/ | unit tests; `tests/cases/logic/` the logic bench's cases, `tests/cases/results/` a small run folder for the results generator; `tests/faults/` the planted faults |
| layout/ | `terminator.tcl`, the terminator drawn in Magic from the kit's generators |
| flow/ | `flow.tcl`, the logic through the kit's OpenROAD flow, its SDC and the flow's hook scripts |
| tools/ | plot scripts, the results generator, the extracted netlist's merge, the time-step check and the crossed-corner runner |
| doc/ | `datasheet.rst`, `design_review.rst` (the review's findings and their coverage), `design_notes.rst` (failures met and fixed), `crossed_corners.rst`, plots |
| signoff/ | the sign-off configurations of the slice and of the drawn terminator, the locked limits and the pending list |

Block benches (`benches/blocks/*.tcl`) run one block group standalone while designing, for example
`EPIDOT_CORNER=ss tclsh benches/blocks/tx.tcl`. They are not part of CI.
