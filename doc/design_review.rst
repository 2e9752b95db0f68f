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
     - About 1450 MOS at most with the array extracted, drivers at most 24 MOS, t_now taken from
       the unary drivers, and one linearity bench for the transistor ramp and the model.
     - The README gives the MOS count, the CPU time of one linearity run at tt, and the DNL with
       reltol ten times tighter at each corner.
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

The first circuit was then run whole, and the revised plan read again for faults between the
calibration, the drawn array and the model. The figures below come from the schematic unless they
say extracted, 2 mA range and nominal devices unless named.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - id
     - severity
     - failing case
     - fix
     - covering test or run
   * - F1
     - high
     - Every clock edge put a glitch of 0.5 to 1.3 LSB on the differential output with no code
       change, because the driver's clocked latch sat directly on the switch gates. The glitch, not
       the step, set settle at 3.23 to 3.65 ns.
     - The slave latch drives the switches through a static inverter pair (24 MOS a driver), and
       the state for the logic is taken from the driver output through an inv_1 on every data
       driver (doc/notes/ts_latch_driver-clocked-output.md, doc/notes/ts_core-state-tap-skew.md).
     - ``feedthrough`` (project row, at most 0.25 LSB) and ``settle`` on the step bench at every
       corner, with the array extracted.
   * - F2
     - high
     - With the pulse held off the carry update gained up to 0.28 LSB, and the slow class's step
       into outp doubled it. The step scaled with the range while the raw error did not.
     - The excess came from the clocked driver output and, once that was static, from the state
       tap on the latch node. Both were removed at their cause, which leaves a raw carry error
       within 0.1 LSB. The step is now built from one, two and four copies of one device, steered
       into outp or outn, and a table in ts_cal_logic sets its size and sign for each class and
       range from the measured raw error.
     - ``make calibration-effect`` (README, calibration table).
   * - F3
     - medium
     - A fast die calibrated as slow read 0.28 LSB at ff_cold, above its raw error.
     - The steps are a few hundredths of an LSB, so a class one or two off moves DNL by that much.
     - ``make calibration-effect``: the class forced one off at ss_hot and ff_cold and two off at
       both, in both ranges.
   * - F4
     - high
     - One linearity run took 9.9 CPU minutes, and CI 265 CPU minutes on two cores, against a
       120 minute stop.
     - The linearity, step and fullscale benches run the logic through d_cosim with hd cells at
       its boundary, every bench starts its codes right after cal_done, the drawn array is simulated with its
       parallel devices merged, and the function fault runs at tt only.
     - CPU minutes of CI in every landing's note.
   * - F5
     - low
     - The vref amplifier's phase margin was 46.5 deg at ff_cold against 45.
     - Met, and kept in view.
     - ``loop_margin``.
   * - S1
     - high
     - A cascode a unit would give the extracted array 504 MOS and every run about a third more
       CPU time.
     - The cascodes are shared, one per cell quarter. Magic extracts 454 devices (76 of them
       shorted dummies), and python/merge_parallel.py merges the parallel ones into 98 instances
       with m and mult equal to their count, as LVS merges them, so the simulated array costs what
       its schematic did.
     - ``make extracted`` prints the counts; CPU minutes in the landing note.
   * - S2
     - high
     - LVS could not match a cascode a unit, and a cell merged into m=32 with mult=1 would draw one
       unit's sigma for the whole cell.
     - Each cell's sources join on one strap. The merge keeps mult equal to m, so the mismatch
       model sees the whole area.
     - ``lvs`` in signoff/ts_unary_array.toml, and ``unit_sigma_ratio`` (project row) on the
       extracted array.
   * - S3
     - high
     - The step bench took the settled value while the calibration pulse still flowed, so a step
       0.6 LSB short at 4 ns read 2.9 ns and passed.
     - The settled value comes from the update after next, before the data move
       (``--final-ns 10 15``).
     - ``tests/test_ts_measure.py`` carries that case (4.5 ns); ``settle``.
   * - S4
     - medium
     - With the array listed by its layout, a fault in ts_cell_unary reached no deck, and the
       linearity bench defined the array twice.
     - The function fault sits in ts_cell_binary, and the command bench includes only the levels
       above the listed cells. The model fault (binary_source_width_slip) draws the binary cell's
       unit source 7 um wide instead of 8 um, so the 16-unit cell gives about 14 units. The block
       runs read the short cells, and the model bench reads sfdr 45.9 to 46.5 dB over the corners
       and ranges in run L (48 is the limit), while the agreement row sees the same cells in the
       ramp and cannot catch it.
     - ``faults`` in CI (four planted faults with the layout fault and the logic fault).
   * - S5
     - medium
     - Without hysteresis or a bound on the restarts, a die at a trip point may never raise
       cal_done.
     - The count restarts at most twice, and the class is the sample held at the end. Each
       comparator has about 1.8 % hysteresis on its rising trip (two devices), well inside the 8 %
       margin, which is counted against the trip that the hysteresis moves. A majority of the last
       32 samples was built first and passed its benches, but it grew the logic from 580 to 942 MOS
       and a step run from 2.5 to 4.0 CPU minutes (doc/notes/digital-restart-limit-hysteresis.md).
     - the logic bench's random-c case (cal_done by edge 191), ``comparator_hysteresis_a`` and
       ``_b`` (project rows), and ``detector_margin`` at every corner.

The model was then built and held to the transistor ramp. These are the faults found on the way.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - id
     - severity
     - failing case
     - fix
     - covering test or run
   * - M1
     - high
     - Built from cells that each moved alone, the model read 0.11 LSB at the major carries
       against 0.065 LSB on the transistors at tt, 2 mA (model error 0.099 LSB), because a unary
       cell's head start over the binary cells is about 8 ps shorter in a carry.
     - The block run measures each unary turn-on as the carry into it, and the unary cell's charge
       is what the carry adds to the binary cells' own turn-off (doc/notes/model-carry-timing.md).
     - ``model_dnl_agreement`` at every corner in both ranges.
   * - M2
     - high
     - The operating point of a transient block run could leave a slave latch between its states,
       or the gate line near the 2 mA level in the 1 mA range, and the pulse's charge came out 40
       times too large.
     - Driver outputs start from .ic, vbp and vcp from a .nodeset of the static run, and every
       block run fails unless two updates of the same code agree within 0.01 LSB
       (doc/notes/model-block-run-operating-point.md).
     - ``tests/test_ts_model.py`` and every block run.
   * - M3
     - high
     - In a clone under a folder with capitals every linearity run lost its cosimulated logic,
       because ngspice lowers the case of the vvp's path.
     - The linearity bench copies the vvp beside its deck and names it by a relative path
       (doc/notes/linearity-cosim-path-case.md).
     - CI on a clean clone under a folder with capitals.

The landed circuit was then run with a package in every supply and ground pin, and read again
for the package, the decoupling and the cost of proof. Figures come from the extracted array and
the extracted ts_decap, the rest schematic, with the package of benches/harness.spice.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - id
     - severity
     - failing case
     - fix
     - covering test or run
   * - T1
     - high
     - With 1 nH and 0.1 ohm in each of vdda, vssa, vddd and vssd and no decoupling in the IP,
       vddd bounced 71 mV peak to peak at every clock edge, feedthrough read 3.6 to 8.2 LSB and
       settle 3.4 to 3.9 ns.
     - The harness models the package (ts_package: board decoupling of 200 pF with 0.5 nH and
       0.1 ohm, 1 nH and 0.1 ohm in every pin, separate returns, sources and loads on the board's
       ground). ts_decap (122 pF direct, 913 pF behind 2.55 ohm) is placed once in each domain.
       The vddd bounce falls to 4.5 to 5.6 mV, feedthrough to 0.127 to 0.173 LSB and settle to
       1.51 to 1.96 ns (doc/ts_decap.md).
     - ``settle_decoupled`` and ``feedthrough_decoupled`` in signoff/ts_decap.toml at every corner,
       and every bench of signoff/tinfoil_steer.toml with the package.
   * - T2
     - medium
     - The settled DNL averaged a window that ran past the next clock edge into the next
       transition, and read up to 0.42 LSB.
     - The window is closed by the clock edge that launches the next code, taken from the bench's
       clock. The settled DNL reads 0.04 to 0.06 LSB at tt.
     - a ts_measure test whose waveform carries a disturbance right after every edge.
   * - T3
     - medium
     - The model's carry charges were measured on the ramp that then judged them, so the agreement
       row was partly true by construction.
     - ``make tone`` runs the whole circuit on transistors through a 1024-update tone and the model
       on the same codes. With the package and ts_decap (run Z) hd2 reads -71.2 to -77.9 dBc on
       the transistors over the four corners and both ranges, against -64.2 to -84.5 dBc in the
       model, which reads 5 to 7 dB more at the slow corners.
     - ``make tone``, outside CI, at every locked corner in both ranges.
   * - T4
     - medium
     - The model bench's SFDR sat at the quantisation floor of its tone in most runs, and the
       second harmonic set 62.9 dB at ss_cold, 2 mA.
     - The bench prints hd2_dbc and hd3_dbc, and the README and datasheet say where SFDR is the
       floor. The second harmonic comes from the unary turn-off removing more charge than the
       turn-on adds (doc/notes/model-second-harmonic.md). No fix local to one cell was found, and
       the -70 dBc aim is missed at tt, ss_cold and ss_hot in the 2 mA range.
     - the ts_model test of ideal codes (67.40 dB at bin 865), ``python/model_ablation.py``.
   * - T5
     - medium
     - CI cost about 130 runs of the speed reference, and did not finish on 2 cores.
     - The ramp was profiled and the slowramp bench and ``make test`` were cut. The package
       multiplies the Newton iterations of a ramp by 2.2, and the limit of 100 runs is missed
       (doc/notes/ci-cost-profile.md, signoff/pending).
     - the ratio in the closing note of each landing.
   * - T6
     - low
     - The block runs held each code two updates and stored no window after a move.
     - They hold each code three updates, store the window after each move and fail a run whose
       tail beyond it exceeds 0.01 LSB. The 0.110 LSB model error at ss_cold is not traced yet.
     - ``tests/test_ts_model.py`` with planted charges, a tail and an unsettled start.
   * - T7
     - low
     - The loop bench's load copies shorted the gate capacitance that they stand for, and the
       calibration pair's well floated while the pulses ran with a zero step.
     - Load copies sit with the gate on the cut net and source and drain on copies of their true
       nodes. The logic gives no calibration pulse where the class's step is zero.
     - ``loop`` at every corner and crossing, the logic bench.
   * - T8
     - medium
     - The comparators' booster loop gain read about 0 dB at ss_cold and fell below unity at ss
       with low R and C at -40 C.
     - The booster has a current-source load (MNL from MNB and RBB) and a 53 fF dominant pole,
       and a nulling resistor keeps the vref amplifier's margin. The loop gain reads 32.2 to
       38.6 dB at every corner and crossing, and the input impedance at the trip 137 to 510 ohm
       (doc/notes/ts_rgc_comparator-booster-gain.md).
     - ``comparator_booster_gain_a`` and ``_b`` at every corner, ``make crossings``.
   * - V1
     - high
     - The locked 4 ns settle row passes with the package and no decoupling at all.
     - signoff/ts_decap.toml carries settle at most 3.0 ns and feedthrough at most 0.25 LSB, and the
       step bench prints the bounce of both supplies.
     - signoff/ts_decap.toml at every corner.
   * - V2
     - high
     - About 1 nF across 2 nH of pins rings near 110 MHz, and the board source's resistance could
       do most of the damping.
     - Rdamp in series with seven eighths of the capacitance, in the middle of the 2.1 to 3.15 ohm
       window. Q reads 0.50 to 0.68 over the corners with the board source at 0 ohm and 0.51 to
       0.68 at 0.5 ohm (doc/notes/ts_decap-damping-corner.md).
     - ``supply_q_vddd`` and ``supply_q_vdda`` at rboard 0 and 0.5.
   * - V3
     - high
     - One leaf holding both domains would join vssa and vssd through the substrate.
     - ts_decap has one supply and one ground and is placed once in each domain.
     - LVS of signoff/ts_decap.toml.
   * - V4
     - medium
     - The kit's MOS cards simulate a MOS capacitor without gate resistance, charging delay or
       leakage.
     - Fingers of L = 4 um, the damping from a res_generic_po, and the leakage written down as not
       modelled by the kit.
     - doc/ts_decap.md.
   * - V5
     - medium
     - The decoupling in thousands of extracted fingers would defeat the cost target, and a tone's
       windows taken from the LSB driver fail where the LSB stays put.
     - python/merge_parallel.py merges the 1636 extracted devices into three. The tone's windows
       come from the bench's clock with the same offset for the model.
     - ``make extracted``, ``make tone``.
   * - D1
     - low
     - README and datasheet gave the kick at cal_done as 0.66 LSB and said the resistor corner
       cancels in the detector's ratio; neither holds.
     - The number is withdrawn and the claim narrowed to temperature.
     - README, doc/datasheet.md, run AG.
