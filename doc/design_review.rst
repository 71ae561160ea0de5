Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the plan. They
worked concrete cases through it by hand and reported only faults that they could show. The plan was then
fixed. A second reading of the plan and the specification found five more cases (rows 9 to 13), which were
checked against the first lane. A third review of the parts still to build found five more (rows 14 to
18). A fourth review read the signed-off slice as a designer would (rows 19 to 29), and a review of the
plan's new parts, past the specification, added rows 30 to 34. A fifth review read the byte on its package,
the repairs and the logic's new selector (rows 35 to 46), and a review of the plan's changed parts after it
added rows 47 to 51. Row 52 was found in the built slice.

"Covered now" means that a run in CI exercises the case today; "pending" means that the part that would
cover it is not built yet, and the case stands in ``signoff/pending``; "planned" names the part that will
cover a case of the plan past the specification, whose key in ``signoff/pending`` is given. Where a row says that a case fails
without its fix, that case was run on a copy with the fix taken out.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - 1
     - A delay line of 31 steps of 20 ps covers only 0.45 UI at ff, while the strobe-to-data lag moves
       0.37 UI between corners. At ss one sweep sees two partial eyes and training picks a code in the
       closed part.
     - serious
     - 6-bit delay line with a range of at least 1.5 UI at ff, later raised to 2 UI (row 11); training
       centres on the longest passing run that touches neither end and stores the bit slip.
     - ``link`` trains ``dqs_train`` in Icarus on the model's per-code pass table at each corner and
       prints ``margin_early_ui`` and ``margin_late_ui``; ``lane`` runs at the trained code. Logic bench
       cases ``training_partial_eyes``, ``training_two_eyes``, ``training_eye_at_end``: run in CI.
   * - 2
     - res_high_po is +19.7 % at ss and 110 °C and the pass gate adds about 1.6 times its share, so the ss
       leg needs more conductance than code 31 gives. Calibration ends at the top still deciding "up"
       and the termination is 64 Ω.
     - serious
     - Codes span 0.72 to 1.38 of the leg's conductance with the pass gate at most 20 % of the leg at tt;
       an end code seen out of range twice is held with ``cal_fail`` as a flag.
     - ``calibration`` prints ``pu_code`` and ``pd_code``, which must lie between 2 and 29 (19 and 21 at
       ss): covered now.
       Logic bench cases ``resistor_open``, ``resistor_short`` and ``out_of_range``: run in CI.
   * - 3
     - VREF (28 kΩ, 12 pF) is still rising when calibration starts, so the pull-up loop walks down and
       holds code 8 instead of 16, giving 54 Ω at tt.
     - serious
     - vref_divider has a switched low-resistance start-up path, and ``zq_cal`` waits a fixed count
       before its first comparison. The counter keeps running after a hold.
     - ``calibration`` starts from power-up with the real divider and counts lock from reset: covered now.
       Logic bench case ``slow_reference`` (a start-up path three times slower than designed) checks the
       first hold and the codes that the pins first load against the settled model. With ``zq_cal``'s
       start-up wait cut to one word clock it fails (first hold 10/10 against 12/12). Case
       ``vref_without_startup`` (no start-up path) checks that the codes recover by 512 word clocks: run in
       CI.
   * - 4
     - Nothing gates the strobe, so the slice's own read strobe and a DQS parked at VTT clock the dividers
       and every later word is rotated.
     - serious
     - A strobe gate holds ``strobe_rx`` low and both ``clk_div2`` in reset outside write bursts; whole
       words of 128 bits with a preamble and a one-word postamble.
     - ``lane`` writes after a read-free start, reads after a turnaround and compares all 128 bits each way:
       covered now at every corner. Logic bench case ``write_read_idle_write``: run in CI.
   * - 5
     - The termination budget left out two mirrors, AMP1's offset and the external resistor, and counted
       the LSB at tt. The sum was 7.9 %, not 6 %.
     - moderate
     - Budget recounted to 6.4 % with random terms in root-sum-square; ``zq_amp`` offset σ at most 3 mV.
     - ``term_ohm`` at every corner and ``term_ohm_mismatch`` (six fixed-seed samples at tt): run in CI.
   * - 6
     - A 25 Ω ±20 % driver can't hold, because the poly alone spreads −16/+20 %; at ss it is 32.8 Ω.
     - moderate
     - Driver tolerance −20/+35 %.
     - ``prbs_read`` at every corner with the driver as simulated: covered now.
   * - 7
     - With both legs crossing a segment boundary in one window, a held +4 LSB on each gives about 45 mV
       with the far end open.
     - moderate
     - Pull-up and pull-down load in alternate hold windows.
     - ``calibration`` steps one leg at a time across every segment boundary, both directions, and prints
       the worst as ``glitch_mv``: covered now.
   * - 8
     - The budgets miscounted the PIC (four branches, 18 mA) and left mismatch samples and fault reruns out
       of the CPU row.
     - moderate
     - Energy and CPU rows recounted; faults aim at short benches, never at ``lane``.
     - ``write_energy`` from ``lane``, CI wall time in the README: covered now.
   * - 9
     - With DQS driven low for one period before bit 0, the first strobe edge belongs to bit 0. That edge
       passes the receiver and the delay line while data passes only the preamp, so it samples bit 1 or
       later and bit 0 is never sampled. A self-synchronising PRBS check still passes.
     - serious
     - The controller toggles DQS for one byte (four strobe periods) before bit 0. The lane derives the
       bit slip (0 to 7) from the strobe-path sweep and drops the preamble bits, so every data bit is
       compared at a known position.
     - ``lane`` compares all 128 written bits at the slip that ``dqs_train`` stored on the model, and the
       logic bench's traffic cases check that ``rx_fifo`` drops the preamble byte: run in CI.
   * - 10
     - A 100 MHz sequencer can't open the strobe gate inside a preamble of 1.25 ns. About one controller
       phase in eight works, and a lane with one fixed phase hides it.
     - serious
     - The controller holds DQS low for at least two word clocks before its first edge, and the gate
       opens on a word-clock edge well inside that time.
     - ``lane`` opens the gate on a word-clock edge inside 20 ns of low DQS for one phase; the logic
       bench's ``controller_phases`` and ``controller_phases_slow_strobe`` sweep the controller's phase
       against the sequencer's gate opening: run in CI.
   * - 11
     - A 1.5 UI delay range doesn't always hold a whole eye. With a 0.8 UI eye at ff starting 60 ps inside
       code 0, one passing run touches code 0 and the other is cut off by the top code, so training times
       out on a working link.
     - serious
     - Range at least 2 UI (1250 ps) at ff with the step at most 35 ps at ss, adding a code bit where the
       step needs it.
     - The delay line has seven bits: 1677 ps of range at ff and a worst step of 31.7 ps at ss, monotonic,
       from the block bench ``benches/blocks/strobe.tcl`` (not run in CI). The shorter strobe path of
       finding 14 keeps seven bits (range 1378 ps at ff, worst step 33.7 ps at ss, same bench). The link
       prints the range of its predicted table, ``delay_range_ps``, which the project's row ``delay_range``
       holds at 1250 ps (2 UI) or more at every corner, so a line of 1.5 UI fails it: run in CI. Logic bench
       cases ``training_eye_at_end``, ``training_no_eye`` and ``training_timeout`` check training's choice
       and time-out on given tables, not the range.
   * - 12
     - ``rx_fifo`` writes every divided-strobe byte, so postamble bytes enter it and shift the next burst
       by a byte, or hand the user a false word.
     - serious
     - ``rx_fifo`` takes the burst length, writes only that burst's data bytes and restarts its byte pairing
       at each burst.
     - Logic bench case ``bursts_in_a_row``: run in CI.
   * - 13
     - No terminator layout was planned, so rows required on extracted data would pass on schematics. For
       example 2.5 Ω of shared pad-side wiring sits outside the replica, adds 5 % and breaks the 10 %
       termination limit while a schematic ``term_ohm`` still passes.
     - serious
     - Draw the terminator and its pad-side wiring in Magic by Tcl, with a configuration of kind analog and
       a layout fault, and run ``calibration`` and ``lane`` on the extracted netlist.
     - ``signoff run signoff/terminator.toml`` (DRC, LVS, leg row at tt, ss and ff, and the planted fault
       ``pad_contact_left_out``, which LVS catches), and the calibration and lane benches on the extracted
       terminator at every corner: run in CI. The pad-side wiring is 0.241 Ω from drawn squares, and
       extraction is capacitance only, so no run measures it.
   * - 14
     - The trained strobe path was 2.5 to 4.4 ns of open-loop CMOS delay. A 5 % supply step moved it
       0.46 UI and a 40 °C rise 0.09 UI, against 0.18 UI of budgeted margin, so a die trained at one
       supply or temperature failed after idle exit.
     - serious
     - The strobe path is shortened to a NAND-ladder delay line behind a self-biased strobe receiver
       (intrinsic delay 417, 515 and 313 ps at tt, ss and ff, under 1 UI at ss), training takes the
       smallest lag, and the link takes the path's sensitivity from the block benches.
     - ``link`` prints ``margin_drift_ui``, the worse margin after a 40 °C rise with 18 mV of VDDQ noise,
       held by the project's row ``margin_drift`` (at least 0.06 UI) at every corner; the strobe block
       bench prints ps/mV and ps/°C: run in CI (link) and standalone (block bench).
   * - 15
     - The full 128-code strobe table cost 10 minutes a corner in the link, the lane and a model fault.
     - serious
     - Every code's delay is predicted from code 0 and the seven single-bit codes, and checked against
       direct codes.
     - ``link`` runs ``strobe::table`` (twelve codes simulated) and prints ``prediction_error_ps`` at every
       corner; the CI wall and CPU time stand in the README: run in CI.
   * - 16
     - ``zq_cal`` had no enable, so in idle both loops walked to code 0 and the terminator left idle at
       69 Ω.
     - serious
     - ``zq_cal`` has an enable that stops comparisons and the rail count and restarts only the start-up
       wait; held codes are kept.
     - Logic bench case ``idle_ff`` (10 µs of idle on the ff tables, codes unchanged, ``cal_fail`` low):
       run in CI.
   * - 17
     - One parity bit did not protect framing: a frame read one bit late could load 25/24, and a dropped
       frame left a pin on its old code.
     - moderate
     - Stop bit and idle gap, frames repeated continuously, a code loads only after two identical frames
       with good parity, in the hold window, the legs in alternate windows.
     - Logic bench cases ``code_line_glitch``, ``code_frame_shift`` and ``code_hold_windows``, and the code
       line sweep of row 21: run in CI. The planted fault ``code_rx_one_frame`` (a code loaded after one
       frame) fails the logic bench with two failed cases and 6658 wrong loads in the sweep. The sweep on
       the framing before row 21's fix gave 108 wrong loads and 72 pairs not restored.
   * - 18
     - Idle entered mid-burst reset the dividers at once and could cut ck4 to a runt, corrupting
       ``rx_fifo``'s Gray pointer with no reset at exit.
     - moderate
     - The sequencer enters idle only after the burst's gate has closed, and ``rx_fifo``'s pointers reset
       while its write clock is stopped.
     - Logic bench case ``idle_mid_burst`` (idle requested mid-burst, then a clean burst after the exit):
       run in CI.
   * - 19
     - Every deck runs on an ideal VDDQ with ground at node 0, with no package, no on-die decoupling and no
       neighbour switching, while a byte's nine pins step about 108 mA within an edge. The strobe path
       moves about 0.6 ps per mV, and the model assumes 18 mV of supply noise that nothing measured.
     - serious
     - The byte's supply package and on-die decoupling in every deck that runs a slice, a simultaneous
       switching bench, and the measured noise in the drift margin.
     - Every deck that runs a slice (lane, idle, link steps, strobe path, receive data path, the
       terminator's return loss and glitch) runs on ``spice/levels/supply.spice`` with the die's rails as
       nets of their own. The ``sso`` bench runs the byte's nine drivers and nine terminators and prints
       ``supply_noise_mv`` (row ``supply_noise``, at most 50 mV) and the victim's eye with and without
       aggressors; the link's ``margin_drift`` takes its die noise in place of the 18 mV. Run in CI
       (CI run of commit a65d3ee); the impedance controller's decks run on it too, with the external ZQ
       resistor on the board's ground.
   * - 20
     - The strobe path's ck and ckb drive one data receiver in every deck, while the product clocks eight,
       some eight times the load, and the skew to the farthest pin is in no budget.
     - serious
     - ``ck_buffer`` and a spine loaded by eight receivers' clock inputs, with duty error, aperture and skew
       measured at the far pin.
     - ``clock_spine`` with ``ck_buffer`` and the clock inputs of seven more receivers in the strobe table,
       the slicer bench, the drift, the lane and idle, the lane's DQ at the far end. The link prints
       ``strobe_skew_ps`` (row ``strobe_skew``, at most 15 ps) and ``strobe_duty_ps`` (row
       ``strobe_duty``, at most 20 ps), and the timing budget counts the skew. Run in CI (CI run of commit
       a65d3ee): duty error 12.8, 15.8 and 16.7 ps and skew 0.83, 1.26 and 0.61 ps at tt, ss and ff.
   * - 21
     - ``code_rx`` started a frame on any 0 after two ones, which code bits, parity and stop can supply. One
       inverted bit could move every receiver onto a boundary inside the codes, where frames pass parity and
       stop and repeat, so every pin loaded a wrong code and kept it.
     - serious
     - The stop bit and a gap of ten ones make an idle run of eleven, which ``code_rx`` requires before a
       start bit, against at most ten ones inside a frame. Two identical good frames still load a code. The
       sequencer's code wait is 120 word clocks for the 23-bit frame.
     - The logic bench's code line sweep drives ``code_link`` into ``code_rx`` for all 1024 code pairs with
       every single bit of a frame period flipped, dropped or repeated (70,656 cases) and prints
       ``code_wrong_loads`` and ``code_pairs_not_restored``, each held at 0 by a row of the project's own.
       On the framing before the fix it gave 108 and 72: run in CI.
   * - 22
     - The voltage budget charged the slicer's offset and 2 mV of noise at the slicer input and left out
       the preamp, whose LVT pair has about 5.8 mV of offset σ, about 17 mV at 3σ at the pad.
     - moderate
     - The receiver's offset comes from 32 fixed-seed samples of the preamp with both slicers, referred to
       the pad, and the budget charges the magnitude of its mean plus 3σ and the 2 mV of noise at the pad, carried to the
       slicer input through the preamp's gain. The margins still meet the architecture's 0.18 UI, so the
       pair keeps its size.
     - ``link`` prints ``rx_offset_mean_mv``, ``rx_offset_sigma_mv``, ``budget_gain`` and the budget at the
       pad at every corner, and ``margin_early`` and ``margin_late`` hold with it: run in CI.
   * - 23
     - The model's timing was never compared with the lane. The strobe table drove the pad with ±0.2 V
       behind 50 Ω, while the lane's DQS pad sees about ±0.45 V through the channel and the terminator.
     - moderate
     - The strobe table and sensitivity drive the pad as the lane does, and the trained code is among the
       direct codes that check the prediction. The lane measures where each slicer samples in its input eye.
     - ``lane`` prints ``sampling_phase_error_ui``, held within ±0.05 UI by the project's row
       ``sampling_phase`` at every corner, and the slicer-input eye against the model's; ``link`` prints
       ``prediction_error_ps`` with the trained code's direct run: run in CI.
   * - 24
     - No case pinned the three-code centre rule, and the noisy case allowed ±1 code and passed with the rule
       removed. Under noise the held code wandered between three codes.
     - moderate
     - The dither window makes the first hold. After it, the hold register follows the mean of each block of
       32 decisions, loading only when the mean has moved a code down or one and a half up, so a noisy
       loop's code stays within a code of the crossing and still.
     - Logic bench case ``three_code_dither`` (a comparator with hysteresis) holds the centre exactly and
       fails with the three-code rule removed; ``random_comparator`` holds the code within one code of the
       crossing and unchanged over the last hold refreshes, which the selector before the change failed:
       run in CI.
   * - 25
     - The PIC mirrors carry 4.5 mA a branch with no rail resistance in the schematic, where 0.13 Ω between
       two sources is 0.5 % of copy error.
     - moderate
     - The mirrors' sources reach the rails through metal5 straps (common centroid, one wide strap, source
       difference within 20 mΩ), estimated in the PIC's level with the layout rule beside them.
     - ``calibration`` prints ``term_ohm`` with the straps at every corner: run in CI.
   * - 26
     - Nothing protects the pads, and the pad's 200 fF is a linear capacitor.
     - moderate
     - ``pad_esd`` on DQ, DQS and ZQ, counted in the pad capacitance.
     - Pending: the pad protection is a later part of the plan, not built yet (``signoff/pending``,
       ``pad_protection``).
   * - 27
     - ``make lane`` failed on a fresh clone, because the lane needs the extracted terminator.
     - moderate
     - ``make lane``, ``link``, ``calibration`` and ``signoff`` build the extracted terminator when it is
       missing or older than its sources.
     - A fresh clone with an empty HOME ran ``make test`` and then ``make lane`` to the end at tt, every row
       met. Not run in CI, which builds the netlist itself.
   * - 28
     - ``slow_reference`` checked codes only at 512 word clocks, so it passed with no start-up wait, and the
       table named cases that did not cover rows 3, 11 and 17.
     - minor
     - The calibration cases check the first hold and the pins' first codes against the settled model; rows
       3, 11 and 17 name cases that fail without their fix.
     - Logic bench, rows 3, 11 and 17 above: run in CI.
   * - 29
     - Unknown outputs were sampled on one clock edge; ``check_setup`` was written but not read; the idle
       current was averaged over 15 ns with no check that it settled; the drift was a rise only; the
       aperture's position was dropped; ``pda_error_pct`` divided by the lane's eye.
     - minor
     - The reset test counts unknowns at both edges of every clock; the flow bench fails on any
       ``check_setup`` complaint or an unreadable report; the idle current is the mean over a 1 µs hold at
       the idle operating point with the transient's stored states, and fails when its halves differ by
       more than 5 %; the drift takes the worse of a 40 °C rise and fall inside 0 to 110 °C; the sampling
       instant sits at the aperture window's centre with half its width budgeted each side;
       ``pda_error_pct`` divides by the smaller eye.
     - ``logic`` (``reset_unknowns``), ``flow``, ``lane`` (``idle_current_ua``) and ``link``
       (``drift_rise_ui``, ``drift_fall_ui``, ``aperture_centre_ps``): run in CI, with unit tests of the
       report reader, the halves check and the model's functions.
   * - 30
     - Most of the switching current is common mode and moves both die rails against the board. VREF follows
       the die while the data follow the board, so the pad against VREF moves by about half the bounce.
     - serious
     - ``sso`` measures the die's VSSQ against the board, the victim's pad minus VREF and the quiet read
       pin; the levers are interleaved supply pads, a VREF that follows the pad, slew-controlled segments,
       data bus inversion and per-pin PRBS seeds.
     - ``sso`` prints ``ground_bounce_mv``, ``vref_error_mv`` (row ``vref_error``, at most 30 mV) and
       ``quiet_pin_pct`` (row ``quiet_pin``, at most 10 %) at every corner; the link charges the VREF
       error in its voltage budget. Levers used: twelve supply pads a rail and VREF on its own pair of
       pads. Run in CI (CI run of commit a65d3ee); the 127-bit run (``make sso-long``) misses VREF error and the quiet pin
       at ff (``signoff/pending``, ``sso_long``).
   * - 31
     - 4 nF behind 1.25 nH resonates at 71 MHz with a Q of 6.6, and 10 nF with 50 mΩ does not fit under a
       byte's pads.
     - moderate
     - Decoupling on the core side, its area and series resistance stated and sized by the ``sso`` bench.
     - ``sso`` prints the bank's capacitance, series resistance and leakage (``decap_nf``,
       ``decap_esr_mohm``, ``decap_leakage_ua``): 9600 tiles, about 7.8 nF with 43 to 60 mΩ of series
       poly on 0.96 mm² of the core side. Run in CI (CI run of commit a65d3ee).
   * - 32
     - An ``sso`` deck as large as the lane's at three corners takes CI past its CPU aim.
     - serious
     - ``sso`` in CI is short and aimed at the package resonance; its long PRBS run is a make target.
     - ``sso`` in CI runs 68 bits a transient; ``make sso-long`` runs 127 bits of the PRBS7 word and its
       results, failures too, stand in the README. CI's wall and CPU time stand in the README, and the
       aims it misses in ``signoff/pending`` (``ci_time``, ``sso_time``, ``spine_cpu_time``).
   * - 33
     - On ZQ a secondary resistor in series with the mirror's current adds its value to the external
       200 Ω.
     - serious
     - The mirror forces the ZQ pad on the pad side and AMP1 senses behind the resistor.
     - Pending: ``pad_protection``.
   * - 34
     - Three quarters of two 100 Ω legs is 66.7 Ω, not 75, and switching off thermometer segments removes a
       code-dependent fraction.
     - moderate
     - Each leg as three identical sub-legs carrying the code, 3, 2 or 1 enabled.
     - Pending: the termination modes past the specification are not built (``signoff/pending``,
       ``termination_modes``).
   * - 35
     - The byte's pad row cannot hold what the decks model: 35 pads (nine signals, 12 + 12 supply pads and
       VREF's pair) on a 1.3 mm spine is 37 µm a pad, against 65.4 µm for the kit's bare pad, so the spine
       and its clock load roughly double. The decap tile is about 150 µm² drawn, not 100, and 2.9 supply
       pads a signal would not pass a package review.
     - serious
     - A pad-row floorplan from the kit's bare pad, in line or staggered, which sets the spine's length; the
       decap tile's drawn area stated and the bank placed; at most 1.5 supply pads a signal pad.
     - Planned: the byte on a physical package (``signoff/pending``, ``physical_package``), with the
       spine's duty error, skew and aperture measured at the floorplan's length and the pad count and decap
       area in the datasheet.
   * - 36
     - The package is N uncoupled 1.5 nH inductors, which improve exactly as 1/N, with no signal leads, so
       neither same-rail coupling nor signal-to-return coupling nor lead-to-lead crosstalk can appear; the
       board is one capacitor whose node the controller and VREF's pads share.
     - serious
     - One coupled inductance matrix for every lead of the byte from the bond wires' geometry, a board with
       plane capacitance and decaps of more than one size, and the controller's levels from the board's
       plane; pads and decap resized on it.
     - Planned: ``physical_package``; ``sso`` at every corner on the coupled package, the quiet pin with
       signal leads.
   * - 37
     - VREF's own ground pair is not isolated on the die: the divider's devices sit on a ground that taps
       the same substrate as the decap bank on VSSQ.
     - moderate
     - The divider's NMOS in deep n-well and its resistors over an n-well on its own supply, with the
       substrate path in the netlist.
     - Planned: VREF for every receiver (``signoff/pending``, ``vref_receivers``); ``sso`` with the
       substrate path in.
   * - 38
     - The link charged switching figures typed in from an earlier ``sso`` run, and the ``sso`` bench set
       its terminators at held codes typed in from another, so no change of the supply could move the
       margins.
     - moderate
     - No bench takes a figure from an earlier run. The link charges the ``sso`` rows' own limits (30 mV
       of VREF error, 50 mV of die noise) as allocations that the same run enforces, and the ``sso`` bench
       takes its codes from its own calibration at the corner.
     - ``link`` reads the allocations from the rows ``vref_error`` and ``supply_noise`` of the sign-off
       configuration, with a unit test of the reader; ``sso`` runs the calibration's codes. CIRUN_COVERED
   * - 39
     - ``vref_error`` and ``quiet_pin`` are met only on the CI pattern: the 127-bit word gave 31 to 34 mV
       and 10.17 % at ff. The resonance run's length missed the package resonance by about 25 %.
     - serious
     - The CI pattern is built from the long run's worst windows and shown to bound it; the resonance run
       from the measured capacitance over several periods; each window shifted by its flight.
     - Planned: ``physical_package``, with ``make sso-long`` recorded beside CI's figures at every corner
       (``sso_long`` in ``signoff/pending`` until then). The resonance run already takes the decap bank's
       capacitance that the bench measures.
   * - 40
     - The datasheet's drift paragraph came from an older run than the one that its section names.
     - moderate
     - The README's and the datasheet's run figures, prose included, come from the named run through a
       committed generator.
     - ``tools/results.py`` writes the generated blocks; ``tests/test_results.py`` feeds it a small run
       folder of known values and fails it on a missing or garbled figure. CIRUN_GENERATED
   * - 41
     - A closed eye was a crash: with the planted delay-line fault at ss no code passed, training ended
       with status 4 and the link bench stopped, so signoff counted an error and not a catch.
     - moderate
     - A training that finds no eye prints the budgeted eye's signed half-width at its centre as its
       margins (negative when the budgets close it) and its status as a figure, held by a row of the
       project's own.
     - ``link`` prints ``train_status`` (row ``train_status``) and the signed margins; a unit test holds
       the sign with a closed eye. CIRUN_FAULT
   * - 42
     - After the first hold the selector reloads only when a block's mean leaves a band, so a clean dither
       that drifts by about a code keeps the old code, up to 1.2 codes off the crossing.
     - serious
     - A block whose dithers all name the same code loads that code; only a block whose dithers disagree
       falls back to the mean with its band.
     - Planned: the selector's centre under drift (``signoff/pending``, ``selector_drift``); logic bench
       cases of a one-code drift up and down with clean two- and three-code dithers, and the noisy seeds
       counted.
   * - 43
     - Near the end codes the noise filter is bypassed: with both crossings at 30.4 and a noisy comparator
       "out of range twice" fires on noise, ``cal_fail`` rises and the held codes move.
     - moderate
     - Once settled, the rail is flagged only on a block's evidence, and block filtering stays on after the
       rail clears.
     - Planned: ``selector_drift``; a logic bench case with a noisy crossing within half a code of the end.
   * - 44
     - The code-line sweep can't see a receiver that goes deaf, and one spoiled bit in the first frame of
       new codes delays the load past the terminators' turn-on.
     - moderate
     - The sweep changes the codes after each spoiled bit and requires every receiver to load them within
       the code latency; the code wait covers one spoiled frame; the block path is gated by the settled
       state.
     - Planned: ``selector_drift``; the logic bench with a deaf receiver as a planted case.
   * - 45
     - The write energy counted the strobe receive path's whole supply against one data pin while the
       spine clocks eight.
     - minor
     - The strobe receive path counts one share of eight, like the strobe pin's terminator.
     - ``lane`` (``write_energy_pj``), with the shares stated in the README. CIRUN_COVERED
   * - 46
     - VREF is one node for nine receivers, but every deck loads it with one preamp and the strobe
       receiver; in the CI lane at tt it sits 17 mV on average (39 mV at most) off its mean at the far
       receiver's clock edges, kicked by the slicers, and no budget term holds it.
     - serious
     - Each receiver's VREF input isolated by a series resistor and a local capacitor (or a buffer), the
       divider's decoupling sized for every receiver, every deck loading VREF with all receivers' input
       stages, and VREF at the sampling instants charged in the budgets.
     - Planned: ``vref_receivers``; the lane measures VREF at the sampling instants and the link charges
       it.
   * - 47
     - A per-receiver VREF filter whose capacitor returns to the die's VSSQ ties VREF back to the die above
       its corner, near the package's resonance.
     - serious
     - The local capacitor returns to VREF's own ground, routed with VREF as a pair, or a buffer is powered
       from the quiet pair.
     - Planned: ``vref_receivers``; ``sso`` with the filters in.
   * - 48
     - AC inversion can't act on the write-side VREF error, which follows the net terminator current, and a
       DBI long run on one word for every pin bounds nothing.
     - serious
     - DC inversion for the write level, AC inversion for read di/dt; DBI's long run on independent per-pin
       data through the real encoder and on the encoder's worst case.
     - Planned: the switching levers (``signoff/pending``, ``switching_levers``); ``sso`` with DBI on and
       off and logic bench cases of the encoder.
   * - 49
     - The CI aim of 150 CPU-minutes did not add up: the lane, the link's steps, the link fault, the flow
       and ``sso`` alone gave 197 to 238 CPU-minutes.
     - serious
     - A bound of 40 minutes and 150 CPU-minutes, inside the ceiling of 200 that a 2-core machine finishes
       within CI's 120 minutes, and an aim of 30 minutes and 100 CPU-minutes, with every row, corner, sample
       and fault kept; the repeated link steps, the lane's transient and the flow's second route are the
       places to save.
     - Open: CI's CPU seconds by bench are in the README from the clean-clone CI run of commit abe1696,
       386.3 CPU-minutes and 91 minutes, over the bound and the ceiling (``signoff/pending``, ``ci_time``).
   * - 50
     - The DBI pin is counted nowhere: it is a tenth signal pad, a tenth receiver on VREF, a ninth slicer
       pair on the spine and a tenth aggressor in ``sso``.
     - moderate
     - The DBI pin counted in the pad ratio, the spine and ``ck_buffer``, VREF's load and ``sso``.
     - Planned: ``switching_levers``; spine and ``sso`` with the DBI pin.
   * - 51
     - The short form of Grover's mutual inductance grows again past d = l and overstates a row's far
       couplings by 50 to 300 %, and the package lead's own inductance was left out.
     - moderate
     - Grover's full expression, and each lead's trace with its own self and mutual inductance in the
       matrix.
     - Planned: ``physical_package``; a unit test of two matrix entries against the formula and of the
       matrix's positive definiteness.
   * - 52
     - ``epidot_logic`` gave the replicas two 5-bit counts, not their twenty thermometer lines, so
       calibration could not close.
     - serious
     - Each count decoded onto twenty outputs named after the PIC's ports.
     - Row ``replica_lines``; replica sweep on the logic's lines: run in CI.
