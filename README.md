# EPIDOT

EPIDOT is the data-pin and strobe slice of a synchronous SRAM's I/O ring on SKY130. One data pin (DQ) runs
at 1.6 Gb/s double data rate against an 800 MHz forwarded strobe (DQS), from VDDQ = 1.8 V ±5 % over 0 to
110 °C. The pad is held at 50 Ω by an on-die Thevenin terminator, which a programmable impedance controller
(PIC) tracks to an external 200 Ω resistor. The controller's logic detects two- and three-code dithering and
holds the centre code, and the codes reach the terminator's thermometer segments only in a data hold window.

Every block is a hand-written SPICE subcircuit on the kit's devices, simulated in ngspice. The calibration
logic is synthesisable SystemVerilog, simulated in Icarus Verilog on a model built from the transistor
sweeps. The board channel and the measurement code are a Python package.

## Block diagram

```
read   16 b @100 MHz ─► 8 b @200 MHz ─► mux2_latch ×4 ─► ×2 ─► ×1 ─► tx_driver 25 Ω ─► DQ pad ─► channel ─► controller (50 Ω Thevenin)
                                        200 MHz        400   800 MHz
       strobe: mux2_latch (d0=1, d1=0) @800 MHz ─► tx_driver ─► DQS pad

write  controller 25 Ω, 150 ps ─► channel ─► DQ pad (200 fF) ─► terminator 100 Ω ∥ 100 Ω ─► preamp (against VREF)
                                                               ─► strongarm rising / falling ─► deser4 ×2 ─► 2 × 4 b @200 MHz
       controller ─► channel ─► DQS pad ─► terminator ─► strobe_rx (gated) ─► delay_line (7-bit code) ─► ck, ckb
                                                                                   ck ─► clk_div2 ─► clk_div2 ─► 400, 200 MHz

PIC    zq pad (200 Ω external) ◄─ zq_mirror ◄─ zq_amp ×2 ; zq_replica (pull-up, pull-down) ─► zq_comparator ─► zq_cal ─► codes
       vref_divider (VDDQ/2, always on, start-up path)
```

The fifteen leaf cells are in `spice/`, one a file. The levels above them (serializer, read strobe,
write receiver, strobe path, PIC, DQ and DQS slices) are in `spice/levels/` and are included by the benches.

| cell | function |
|---|---|
| mux2_latch | one node of the 8:1 serializer tree, input 1 delayed half a clock inside |
| tx_driver | predriver and four 100 Ω push-pull segments with poly in series, output enable |
| terminator | pull-up and pull-down legs of base + 7 × 4 + 3 × 1 units, pass gate and res_high_po |
| vref_divider | res_high_po VDDQ/2 divider with MIM decoupling and a switched start-up path |
| preamp | LVT differential pair with poly loads, against VREF |
| strongarm | StrongARM slicer with an SR latch that holds the decision for a strobe period |
| strobe_rx | strobe receiver against VREF, to CMOS levels, with a gate that holds it low |
| delay_line | inverter chain with switched MOS capacitor loads, 7-bit code, complementary outputs |
| clk_div2 | divide-by-two with asynchronous reset (400 and 200 MHz) |
| deser4 | 1:4 deserialiser, shift on the strobe, load at 200 MHz |
| bias_gen | beta-multiplier bias with start-up and power-down, two 50 µA outputs |
| zq_amp | holding amplifier (AMP1 on the zq pad, AMP2 on the mirror drain) |
| zq_mirror | PMOS and NMOS mirrors that copy the external resistor's current |
| zq_replica | pull-up and pull-down replicas, each half a terminator leg in the same unit |
| zq_comparator | clocked StrongARM comparator with an input selector |

## Results

All figures are from the schematic (no layout is drawn yet), from the CI run (`.ci/run` on a clean clone,
which runs `signoff run signoff/epidot.toml`). Its verdict is **SIGNOFF OPEN**: every failing item is on
`signoff/pending`.

| figure | tt | ss | ff | limit | source |
|---|---|---|---|---|---|
| write PRBS7 errors / bits compared | 0 / 128 | 0 / 128 | 0 / 128 | 0 errors, at least 127 bits | schematic, lane |
| read PRBS7 errors / bits compared | 0 / 128 | 0 / 128 | 0 / 128 | 0 errors, at least 127 bits | schematic, lane |
| write eye at the receiver pad (mV / UI) | 711.4 / 0.948 | 650.7 / 0.943 | 770.6 / 0.949 | 350 mV and 0.55 UI at ss | schematic, lane |
| write energy (pJ/bit) | 17.96 | 16.19 | 20.16 | 35 (stretch) | schematic, lane |
| termination at VDDQ/2 (Ω) | 50.96 | 51.59 | 51.32 | 45 to 55 | schematic, calibration |
| pull-up / pull-down leg deviation, 20 to 80 % of VDDQ (%) | 0.78 / 0.87 | 0.73 / 1.51 | 0.88 / 0.64 | 15 | schematic, calibration |
| pad return loss, 50 to 800 MHz (dB) | 21.80 | 21.56 | 21.94 | 10 (14 stretch) | schematic, calibration |
| code-update glitch, one leg at a time (mV) | 34.4 | 26.6 | 40.7 | 50 | schematic, calibration |
| reset to held codes (word clocks) | 90 | 96 | 116 | 512 | logic on the model, calibration |
| held codes, pull-up / pull-down | 12 / 12 | 19 / 21 | 6 / 5 | between 2 and 29 | logic on the model, calibration |
| strobe delay code / bit slip | 50 / 7 | 60 / 5 | 52 / 0 | | schematic, strobe-path sweep in lane |

The six fixed-seed mismatch samples of the calibration bench at tt give 50.87 to 51.52 Ω (row
`term_ohm_mismatch`, limit 45 to 55 Ω), with held codes of 12 and 11 to 12.

The write side compares all 128 bits at the bit slip that the strobe-path sweep predicts. The read side
finds the burst in the controller's samples by read levelling (the offset with the fewest differing bits),
as a memory controller does; a PRBS7 burst at a wrong offset differs in about half its bits. ngspice's
devices are silent in transient, so a run of 128 bits each way shows that the lane works and proves no
error rate.

Plots, each made by a committed script from a run:

- `doc/plots/channel_loss.png`: board channel |S21|, from the model (`python3 tools/plot_channel.py`).
- `doc/plots/write_eye_tt.png` and `doc/plots/read_eye_tt.png`: eyes at the DQ pad and at the controller,
  from the schematic lane at tt (`python3 tools/plot_lane.py --run RUNFOLDER --corner tt --vdd 1.8` on the
  run folder of `signoff sim signoff/epidot.toml lane --corner tt`).

## Sign-off

The project needs the `signoff` tool. It runs the benches at the three corners of the limits (tt; ss at
1.71 V, 110 °C, resistors and capacitors high; ff at 1.89 V, 0 °C, low), the calibration bench also on six
fixed-seed mismatch samples, and holds each figure to the specification's limit. Only a run that ends
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

`signoff/epidot.toml` lists the fifteen leaf cells and two Tcl command benches:

| bench | what it runs | figures |
|---|---|---|
| calibration | VREF start-up from power-up, PIC start-up, replica sweep, comparator offset, `zq_cal` in Icarus on the calibration model, terminator at the held codes (DC, return loss, one-leg code steps across every segment boundary) | term_ohm, pullup_dev_pct, pulldown_dev_pct, return_loss_db, glitch_mv, lock_cycles, pu_code, pd_code |
| lane | the calibration afresh, a strobe-path sweep for the delay code and bit slip, then one transient of the whole transistor lane: 128 PRBS7 bits written and 128 read with a bus turnaround between | write_errors, read_errors, write_bits, read_bits, write_eye_mv, write_eye_ui, write_energy_pj |

`signoff/epidot.limits.toml` is an unchanged copy of the locked limits. `signoff/pending` lists every row not
met, with its measured value and reason, and every part of the specification that isn't built yet.

## Setting up and running

Two commands do all the set-up on a fresh machine that has the kit under `$PDK_ROOT`, ngspice, Icarus
Verilog, Tcl and `signoff`:

```
make test    # installs the Python packages and runs the unit tests (CI calls this)
make lane    # the main job: the whole transistor lane at the typical corner (about 15 minutes)
```

`make calibration` runs the calibration bench, `make signoff` the whole sign-off, `make plots` redraws the plots, and `make channel`
regenerates the board channel's SPICE ladder from the model. `CORNER=ss make lane` picks another corner.

The Python packages that the specification names (numpy, scipy, scikit-rf) are all served by the package
index, so none is replaced. matplotlib draws the plots, pillow reduces their palette, and pytest runs the
tests.

`.ci/run` installs what it uses, runs `make test`, then `signoff run signoff/epidot.toml`, whole, and prints
`signoff/pending`. SIGNOFF FAIL or ERROR fails CI. The last CI run took 1114 s of wall time on 8 cores (unit tests and set-up about 13 s, sign-off 1101 s).

## Repository

| folder | contents |
|---|---|
| spice/ | the fifteen leaf cells; `spice/levels/` the levels above them and the generated channel ladder |
| benches/ | `calibration.tcl` and `lane.tcl`, their procedures in `benches/lib/`, block benches in `benches/blocks/` |
| model/ | Python package: channel, calibration model, measurement code (PRBS7, bit comparison, eye) and bench figures |
| rtl/ | `zq_cal.sv` |
| verif/ | the calibration model bench for Icarus |
| tests/ | unit tests of the model, the calibration model and the measurement code |
| tools/ | plot scripts |
| doc/ | `design_review.rst` (the review's findings and their coverage), `design_notes.rst` (failures met and fixed), plots |
| signoff/ | the sign-off configuration, the locked limits and the pending list |

Block benches (`benches/blocks/*.tcl`) run one block group standalone while designing, for example
`EPIDOT_CORNER=ss tclsh benches/blocks/tx.tcl`. They are not part of CI.
