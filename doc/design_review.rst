Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the plan. They
worked concrete cases through it by hand and reported only faults that they could show. The plan was then
fixed. A second reading of the plan and the specification found five more cases (rows 9 to 13), which were
checked against the first lane.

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
     - ``lane`` picks the code from a sweep of the strobe path at each corner and has 0 errors at tt, ss
       and ff: covered now. Trained code and margins from ``link``, and the logic bench's two-partial-eye
       sweep: pending.
   * - 2
     - res_high_po is +19.7 % at ss and 110 °C and the pass gate adds about 1.6 times its share, so the ss
       leg needs more conductance than code 31 gives. Calibration ends at the top still deciding "up"
       and the termination is 64 Ω.
     - serious
     - Codes span 0.72 to 1.38 of the leg's conductance with the pass gate at most 20 % of the leg at tt;
       an end code seen out of range twice is held with ``cal_fail`` as a flag.
     - ``calibration`` prints ``pu_code`` and ``pd_code``, which must lie between 2 and 29 (19 and 21 at
       ss): covered now.
       Logic bench with the resistor open, shorted and just out of range: pending.
   * - 3
     - VREF (28 kΩ, 12 pF) is still rising when calibration starts, so the pull-up loop walks down and
       holds code 8 instead of 16, giving 54 Ω at tt.
     - serious
     - vref_divider has a switched low-resistance start-up path, and ``zq_cal`` waits a fixed count
       before its first comparison. The counter keeps running after a hold.
     - ``calibration`` starts from power-up with the real divider and counts lock from reset: covered now.
       Logic bench case with a slow reference: pending.
   * - 4
     - Nothing gates the strobe, so the slice's own read strobe and a DQS parked at VTT clock the dividers
       and every later word is rotated.
     - serious
     - A strobe gate holds ``strobe_rx`` low and both ``clk_div2`` in reset outside write bursts; whole
       words of 128 bits with a preamble and a one-word postamble.
     - ``lane`` writes after a read-free start, reads after a turnaround and compares all 128 bits each way:
       covered now at every corner. Logic bench write, read, idle, write: pending.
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
     - ``lane`` compares all 128 written bits at the slip it derived (7, 5 and 0 at tt, ss and ff): covered
       now. Training of the slip and ``rx_fifo`` dropping the preamble: pending.
   * - 10
     - A 100 MHz sequencer can't open the strobe gate inside a preamble of 1.25 ns. About one controller
       phase in eight works, and a lane with one fixed phase hides it.
     - serious
     - The controller holds DQS low for at least two word clocks before its first edge, and the gate
       opens on a word-clock edge well inside that time.
     - ``lane`` opens the gate on a word-clock edge inside 20 ns of low DQS: covered now for one phase.
       Sequencer and a logic-bench sweep of controller phases: pending.
   * - 11
     - A 1.5 UI delay range doesn't always hold a whole eye. With a 0.8 UI eye at ff starting 60 ps inside
       code 0, one passing run touches code 0 and the other is cut off by the top code, so training times
       out on a working link.
     - serious
     - Range at least 2 UI (1250 ps) at ff with the step at most 35 ps at ss, adding a code bit where the
       step needs it.
     - The delay line has seven bits: 1677 ps of range at ff and a worst step of 31.7 ps at ss, monotonic,
       from the block bench ``benches/blocks/strobe.tcl`` (not run in CI). Training time-out: pending.
   * - 12
     - ``rx_fifo`` writes every divided-strobe byte, so postamble bytes enter it and shift the next burst
       by a byte, or hand the user a false word.
     - serious
     - ``rx_fifo`` takes the burst length, writes only that burst's data bytes and restarts its byte pairing
       at each burst.
     - Not built yet: pending (logic bench with two bursts in a row).
   * - 13
     - No terminator layout was planned, so rows required on extracted data would pass on schematics. For
       example 2.5 Ω of shared pad-side wiring sits outside the replica, adds 5 % and breaks the 10 %
       termination limit while a schematic ``term_ohm`` still passes.
     - serious
     - Draw the terminator and its pad-side wiring in Magic by Tcl, with a configuration of kind analog and
       a layout fault, and run ``calibration`` and ``lane`` on the extracted netlist.
     - Not built yet: pending. The terminator rows are judged on the schematic until then, and say so.
