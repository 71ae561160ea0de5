Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the plan. They
worked concrete cases through it by hand and reported only faults that they could show. The plan was then
fixed. A second reading of the plan and the specification found five more cases (rows 9 to 13), which were
checked against the first lane. A third review of the parts still to build found five more (rows 14 to
18).

"Covered now" means that a run in CI exercises the case today; "pending" means that the part that would
cover it is not built yet, and the case stands in ``signoff/pending``.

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
       Logic bench case ``slow_reference``: run in CI.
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
       finding 14 keeps seven bits (range 1378 ps at ff, worst step 33.7 ps at ss, same bench). Logic bench
       cases ``training_no_eye`` and ``training_timeout``: run in CI.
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
     - Logic bench cases ``code_line_glitch``, ``code_frame_shift`` and ``code_hold_windows``: run in CI.
       The planted fault ``code_rx_one_frame`` (a code loaded after one frame) makes the logic bench
       print two failures on a patched copy.
   * - 18
     - Idle entered mid-burst reset the dividers at once and could cut ck4 to a runt, corrupting
       ``rx_fifo``'s Gray pointer with no reset at exit.
     - moderate
     - The sequencer enters idle only after the burst's gate has closed, and ``rx_fifo``'s pointers reset
       while its write clock is stopped.
     - Logic bench case ``idle_mid_burst`` (idle requested mid-burst, then a clean burst after the exit):
       run in CI.
