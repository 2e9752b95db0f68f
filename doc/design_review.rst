Design review
=============

The plan of tinfoil-steer was read for one kind of fault at a time, and fixed before the first
circuit. The table keeps each failing case with its
severity, the fix that the design carries, and the run that covers it. A covering run that belongs
to a later step of the design is named as such.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - id
     - severity
     - failing case
     - fix
     - covering test or run
   * - R1
     - high
     - At ss_cold a pfet_01v8 switch with its gate at vssd holds the common node 1.1 to 1.35 V above
       ground, which leaves the source and cascode in triode in the 2 mA range.
     - Switches and cascodes are pfet_01v8_lvt, each switch pair in an n-well tied to its common
       node. Sources stay pfet_01v8 for matching. The cascode bias diode is sized for the source's
       margin (doc/notes/ts_cell-cascode-bias.md).
     - ``fullscale`` prints the margin (VDS minus Vdsat) of every cell's source and cascode at every
       corner, and ``range_ratio`` and ``dnl`` run at ss_cold.
   * - R2
     - high
     - A unit sigma of 1.25 % without a range becomes 1.77 % in the 1 mA range, and a cell netlisted
       with one draw for 32 units shows a unit's sigma.
     - The unit is 8/2 um (16 um2). Every unit of a cell is carried by ``mult`` equal to ``m``, which
       the kit's mismatch model divides by, so a 32-unit cell shows 1/sqrt(32) of a unit's sigma.
     - ``dnl_mismatch`` and ``inl_mismatch`` in both ranges (10 fixed seeds at tt). The unit bench of
       the 32-unit sigma belongs to a later step.
   * - R3
     - high
     - VEB/R moves from 0.73 to 1.4 of its typical value over the locked corners, wider than a PMOS
       sensor's process spread, so ss_hot and ff_cold read typical.
     - The reference adds a delta-VBE share, the sensor is a degenerated pfet_01v8_lvt whose gate is
       driven from the reference, and the same res_high_po sets both currents. res_xhigh_po is not
       used.
     - ``process_class`` at every corner, and ``benches/detector.sp`` at the resistor crossings and at
       tt at both temperature ends and both supply ends.
   * - R4
     - high
     - A class latched on a timer can be taken before the reference has settled, or before the logic
       has a supply on a slow ramp.
     - ts_pnp_ref raises ref_ok. ts_cal_logic is held in reset until ref_ok and rst_n, releases it
       through a two-flop synchroniser, counts 64 updates and restarts the count if c[1:0] moves in
       the last 32.
     - ``logic_bench`` and ``logic_reset`` (Icarus), the whole-circuit benches, which keep rst_n
       low until both supplies pass 1.7 V, and ``slow_ramp_class`` (a 10 us supply ramp).
   * - R5
     - medium
     - A DNL window that starts at a nominal latency splits a carry transient from its calibration
       pulse when the switches move 0.15 ns early at ff_cold.
     - Each code's window starts at the crossing of the LSB driver's outputs measured in the same run.
     - ``tests/test_ts_measure.py``: a synthetic carry shifted by 0.15 ns gives the same DNL, and a
       fixed window does not.
   * - R6
     - high
     - About 1700 MOS and a ramp simulated twice put CI near two hours.
     - At most 1200 MOS, drivers at most 20 MOS, t_now taken from the unary drivers, and one
       linearity bench for the transistor ramp and the model.
     - The README gives the MOS count, the CPU time of one linearity run at tt and at ss_hot, and
       the DNL with reltol ten times tighter at each corner.
   * - R7
     - medium
     - hd cells at 1.6 V are slower cold than hot, so drivers sized at ss_hot miss at ss_cold.
     - Clock to switch, skew and setup are budgeted at the worse of ss_cold and ss_hot.
     - ``settle`` and ``dnl`` at both slow corners, and ``logic_setup_slack`` and
       ``logic_hold_slack``, which time the routed logic at ss_100C_1v60, ss_n40C_1v60 and
       ff_n40C_1v95.
   * - R8
     - medium
     - A class two off adds a 0.3 LSB step in the wrong direction on top of a 0.3 LSB raw error.
     - The calibration step is about 0.2 LSB and the raw carry error is budgeted at 0.2 LSB away
       from tt.
     - ``dnl`` at every corner. The crossing run and the forced-class run at ff_cold belong to a later
       step.

A second reading of the plan found three more cases. Each was run on the block concerned, and the
figures below come from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - id
     - severity
     - failing case
     - fix
     - covering test or run
   * - P1
     - high
     - The sensor's drive moves about +60 mV at -40 C and -52 mV at 85 C against about 90 mV of
       process, so trips placed for ss at -40 C and ff at 85 C can read a typical die as slow when
       hot and fast when cold. The locked corners check tt only at 27 C and 1.8 V.
     - The sensor drive is set from the reference by two resistors of the same kind, the sensor is
       sized so that its VSG tracks VEB over temperature, and the trips sit at ratios 0.75 and 1.0.
       A typical die keeps at least 10.2 % from both trips at -40 and 85 C and at 1.7 and 1.9 V.
     - ``detector_margin_typical_range`` and ``detector_class_typical_range`` (the detector bench at
       tt, at both temperature ends and both supply ends), and ``detector_margin`` at every corner.
   * - P2
     - high
     - On a 10 us supply ramp with rst_n following the supply, the class can be latched near 1.36 V,
       where the sensor and comparators lack headroom, and then held until the next reset.
     - The port table requires rst_n to stay low until vdda and vddd are both above 1.7 V, and every
       whole-circuit bench applies that sequence. ref_ok also waits for the reference amplifier, so
       the count starts on a settled reference.
     - ``slow_ramp_class`` at every corner: the slowramp bench ramps both supplies over 10 us and
       releases rst_n as they cross 1.7 V. The other whole-circuit benches release rst_n 30 ns after
       the supplies reach their final value.
   * - P3
     - medium
     - The loop bench broke only the comparators' loops, so a poorly damped ts_pnp_ref loop would pass
       loop_margin and could reach 90 % of its current early while still ringing.
     - The loop bench also breaks the reference amplifier's loop and the self-biased core's loop with
       their real loads, and prints the worst margin of all. The core loop has no unity-gain crossing,
       so its gain margin is printed beside it.
     - ``loop_margin`` at every corner.
