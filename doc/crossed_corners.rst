Crossed corners
===============

The locked corners of the limits pair slow transistors with a hot, low supply and high resistors and
capacitors (ss), and fast ones with a cold, high supply and low passives (ff). The specification's ranges
(VDDQ 1.71 to 1.89 V, 0 to 110 °C, each process corner of transistors and of passives) also allow the four
crossings below, which ``make crossed`` (``tools/crossed_corners.tcl``) runs once, outside CI. Each block
group's shortest bench runs once at each crossing: ``calibration``, ``link`` and the block benches
``strobe``, ``rx``, ``tx`` and ``pic`` under ``benches/blocks/``. The figures that carry a limit of the
specification, a budget of the architecture or a row of the project's own are judged.

.. list-table::
   :header-rows: 1

   * - crossing
     - transistors
     - VDDQ
     - temperature
     - resistors and capacitors
   * - ``ss_cold``
     - ss
     - 1.71 V
     - 0 °C
     - high
   * - ``ff_hot_low``
     - ff
     - 1.71 V
     - 110 °C
     - low
   * - ``ss_rc_low``
     - ss
     - 1.71 V
     - 110 °C
     - low
   * - ``ff_rc_high``
     - ff
     - 1.89 V
     - 0 °C
     - high

What failed
-----------

The first run, on the design before the fixes below, had 57 misses, most of them figures that a failing
bench never printed. Their causes were these:

- VREF sat 21 mV low at the release of its start-up path at ``ss_cold``, and drifted 43 mV high after the
  release at ``ff_hot_low``, so calibration and the link stopped at both. The start-up path was redrawn
  (design notes, VREF at the crossed corners).
- The strobe receiver starved at ``ss_cold`` (587 ps rising, 320 ps falling against 250 ps), and the strobe
  and receiver benches could not find their clock edges. The receiver was redrawn (design notes, strobe
  receiver starved at ss and 0 °C).
- The comparator's trip ramp missed the comparator at ``ff_hot_low``, where VREF sat high. The ramp is now
  centred on VREF.
- The receiver's PRBS burst had 13 to 16 errors in 40 bits at three crossings, and the strobe bench's
  deserialiser-load run found no ck2 edge at ``ff_rc_high``. Both were bench faults (a kit inverter in place
  of the ladder cell in front of the output stage, and dividers left in an unknown state), and both benches
  were mended.

The second run, below, is on commit 9c00a15 (the strobe receiver and the bench fixes in). It has three misses,
all at ``ss_cold`` and all of the architecture's budgets of the read path: the serializer's last latch takes
122.9 ps from clock to output against 120 ps, and the driver's pad edges are 174.3 ps rising and 155.6 ps
falling against 80 to 150 ps. They stand in ``signoff/pending`` (``crossed_tx``). The whole lane, run once standalone at ``ss_cold`` on the same commit (``EPIDOT_CORNER=ss_cold tclsh benches/lane.tcl``, 14 CPU minutes), trained to code 12 and slip 7 on the model and wrote and read 128 PRBS7 bits each way with 0 errors, with a write eye of 660.8 mV and 0.936 UI at the pad, so the slower read edges still give an error-free read there. Every other figure
holds at every crossing. The locked corners are unchanged, so the crossings stay cases of ``make crossed`` and
are not rows of the sign-off configuration.

Both runs measured the slicer's offset alone (``slicer_offset_sigma_mv`` against the architecture's 5 mV).
The receiver bench now measures the offset of the preamp with both slicers, referred to the pad, from 32
fixed-seed samples, so ``make crossed`` prints ``slicer_rx_offset_sigma_mv`` with no bound, and no run of
``make crossed`` has been made since.

Figures from the schematic, from ``make crossed`` on commit 9c00a15 (36 minutes of wall time and 73 CPU
minutes on 8 cores, four benches at a time). The table holds the judged figures that the run printed, laid
out one row a figure with the values rounded to three significant figures; the bound's source is the one
that ``tools/crossed_corners.tcl`` names. The VREF start-up gate's PMOS became a standard device after this
run, and only VREF itself was rerun at the crossings (design notes, VREF at the crossed corners).

.. list-table::
   :header-rows: 1
   :widths: 24 12 11 11 11 11 20

   * - figure
     - bench
     - ss_cold
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
     - bound
   * - ``term_ohm``
     - calibration
     - 51.2
     - 51.6
     - 52.2
     - 50.8
     - 45 to 55 (specification)
   * - ``pullup_dev_pct``
     - calibration
     - 1.04
     - 0.934
     - 1.29
     - 0.489
     - at most 15 (specification)
   * - ``pulldown_dev_pct``
     - calibration
     - 1.07
     - 1.18
     - 2.81
     - 0.348
     - at most 15 (specification)
   * - ``return_loss_db``
     - calibration
     - 21.8
     - 22.3
     - 21.4
     - 22.5
     - at least 10 (specification)
   * - ``glitch_mv``
     - calibration
     - 30.4
     - 33.9
     - 32.2
     - 34.2
     - at most 50 (specification)
   * - ``lock_cycles``
     - calibration
     - 82
     - 102
     - 106
     - 86
     - at most 512 (specification)
   * - ``pu_code``
     - calibration
     - 17
     - 9
     - 8
     - 18
     - 2 to 29 (architecture)
   * - ``pd_code``
     - calibration
     - 16
     - 9
     - 10
     - 16
     - 2 to 29 (architecture)
   * - ``margin_early_ui``
     - link
     - 0.318
     - 0.34
     - 0.31
     - 0.337
     - at least 0.12 (specification)
   * - ``margin_late_ui``
     - link
     - 0.308
     - 0.359
     - 0.303
     - 0.332
     - at least 0.12 (specification)
   * - ``margin_drift_ui``
     - link
     - 0.273
     - 0.327
     - 0.287
     - 0.293
     - at least 0.06 (project)
   * - ``idle_exit_cycles``
     - link
     - 11
     - 11
     - 11
     - 11
     - at most 16 (specification)
   * - ``rx_rise_ps``
     - strobe
     - 162.8
     - 81.0
     - 129.5
     - 67.7
     - at most 250 (architecture)
   * - ``rx_fall_ps``
     - strobe
     - 169.0
     - 91.9
     - 135.1
     - 84.4
     - at most 250 (architecture)
   * - ``strobe_monotonic``
     - strobe
     - 1
     - 1
     - 1
     - 1
     - 1 (architecture)
   * - ``strobe_worst_step_ps``
     - strobe
     - 34.0
     - 14.1
     - 33.7
     - 11.6
     - at most 35 (architecture)
   * - ``dividers_ok``
     - strobe
     - 1
     - 1
     - 1
     - 1
     - 1 (architecture)
   * - ``slicer_resolve_ps``
     - rx
     - 206.1
     - 171.0
     - 199.6
     - 116.1
     - at most 250 (architecture)
   * - ``slicer_offset_sigma_mv``
     - rx
     - 3.89
     - 3.99
     - 4.07
     - 3.7
     - at most 5 (architecture)
   * - ``bias_wake_ns``
     - rx
     - 16.5
     - 13.1
     - 20.1
     - 9.43
     - at most 40 (architecture)
   * - ``preamp_gain``
     - rx
     - 3.29
     - 2.82
     - 2.88
     - 3.17
     - at least 2 (architecture)
   * - ``preamp_bw_ghz``
     - rx
     - 2.89
     - 4.1
     - 3.48
     - 3.49
     - at least 1.2 (architecture)
   * - ``rx_prbs_errors``
     - rx
     - 0
     - 0
     - 0
     - 0
     - 0 (architecture)
   * - ``mux_clk_to_y_ps``
     - tx
     - 122.9 (miss)
     - 84.1
     - 105.3
     - 74.8
     - at most 120 (architecture)
   * - ``pad_rise_ps``
     - tx
     - 174.3 (miss)
     - 98.2
     - 114.3
     - 120.9
     - 80 to 150 (architecture)
   * - ``pad_fall_ps``
     - tx
     - 155.6 (miss)
     - 101.5
     - 112.9
     - 109.3
     - 80 to 150 (architecture)
   * - ``amp1_pm_deg``
     - pic
     - 82.9
     - 83.9
     - 83.7
     - 82.4
     - at least 60 (architecture)
   * - ``amp2_pm_deg``
     - pic
     - 76.2
     - 72.9
     - 71.9
     - 76.2
     - at least 60 (architecture)
