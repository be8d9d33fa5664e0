Design review table
===================

This table follows every finding of the design review of the all-pass plan (Design review of the all-pass plan, the findings table) and every case of the second review of the plan that held. Each row names the failing case, its severity, the fix and the test or run that covers it. A test that does not exist yet is written as such, and the pending row ``ammlay:review:findings`` stays in the pending list until every row here has its test or run in CI.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - One absolute VC_MIN cannot cover every corner, because AGND = VDD/2 moves the source of R_M by 330 mV between supplies.
     - serious
     - VC is referred to AGND (VC_MIN = AGND + 1.10 V, VC_MAX = VDD), both in the sizes file.
     - The sizing package sets VC_MIN = AGND + 1.06 V over the five corners and the fast crossings at 2.97 V, and writes it to the sizes file. ``sizing/tests/test_design.py`` (``test_vc_min_hand_calculation_and_binding_corner_in_either_order``, ``test_a_target_just_past_3p8_mhz_moves_vc_min``) and ``make sizing-check`` in CI cover it. The ac bench at all five corners is not built yet.
   * - 2
     - The diamond W buffer's substrate-bulk NMOS followers give gamma of about 0.85, so B2_min fails above f0.
     - serious
     - Class-AB followers inside an error-amplifier loop, gamma >= 0.95 to 18 MHz.
     - Partly. On the W buffer's schematic, the rows ``gamma_min`` (\|OUT/ZN\| at least 0.95 to 18 MHz) and ``gamma_max`` (at most 1.05 to 100 MHz), each with no load and with 5 pF, of ``signoff/wbuffer.toml`` at the five corners, in CI. The section's ac bench (B2) is not built yet.
   * - 3
     - A translinear replica bias runs the output pair far below its design current, so \|Z\| at OUT misses B4.
     - serious
     - A bias loop senses the output devices, and the pair is sized for B4 at ss cold by simulation.
     - Partly. The buffer's stack diode XDN has its source within about 10 mV of OUT, so it sees the output NMOS's body bias, and the rows ``zout`` (\|Zout\| at most 80 ohm to 10 MHz) and ``iq`` of ``signoff/wbuffer.toml`` hold the output pair's current at the five corners, in CI. The section's zout bench (B4) and the output-pair fault are not built yet.
   * - 4
     - The Zn copies and the XN output pair run at different drain voltages, which gives about 20 mV of systematic offset.
     - serious
     - Cascoded X output pairs with the cascode bias of their copies, at about 30 uA.
     - On the conveyor's schematic, the rows ``alpha`` (I(Z)/I(X) within 3 % at 5 MHz) and ``offset_x`` of ``signoff/conveyor.toml`` at the five corners, in CI. The section's offset bench (B6, B6_sample) is not built yet.
   * - 5
     - The offset budget was taken at 6.4 kohm, while R_M reaches 22 kohm at VC_MIN at ss cold.
     - serious
     - The offset bench runs at VC_MIN, with 90 um2 copies at 30 uA.
     - Partly. The sizing package computes the error current that half of B6 allows through the largest R_M/2 at VC_MIN (``sizing/tests/test_design.py``, ``test_targets_hand_calculation_in_either_order``). The offset bench at VC_MIN, ``make mc300`` and the crossings study are not built yet.
   * - 6
     - A measure of f0 at a -90 degree phase of OUT/IN does not exist, because the phase runs from +180 to 0 degrees.
     - serious
     - f0 is taken where the phase of OUT/IN falls through +90 degrees, and a sweep without that crossing is a failed measurement.
     - ``sizing/tests/test_f0.py``: ``test_ideal_decks_in_ngspice`` (both signs), ``test_sweep_stopping_below_f0_raises``, ``test_rising_phase_is_not_f0`` and ``test_agreement_limits``. The section's benches must use the same function when they are built.
   * - 7
     - 1/gds cannot be read from the extracted netlist, and C from w and l ignores the corner's cap_carea.
     - serious
     - The f0check bench is a command bench that simulates the triode device and the extracted capacitor under the corner header.
     - Partly. ``benches/extracted_c.py`` simulates C between IN and ZN of the extracted pole core under each corner's model header, so that cap_bcs and cap_wcs apply, and ``make extracted-c`` holds it at tt within 2 % of the sizes file and of a hand calculation from the unit area and perimeter in CI; its tests fail a netlist with one unit missing and a garbled netlist (``benches/test_extracted_c.py``). The f0 preview on the extracted pole core (the pole core report, f0 preview) takes R_M as 1/gds at the operating point. The f0check bench (A1) on the section is not built yet.
   * - 8
     - The W buffer's current spreads with the corners, about 2.3 times from ss cold to ff hot.
     - minor
     - The buffer is budgeted at ff hot (460 uA for the output pair).
     - Partly. The row ``iq`` (at most 540 uA with its reference) of ``signoff/wbuffer.toml`` at the five corners, in CI; its worst corner is ff cold (485 uA). The section's idd bench (B5) is not built yet.
   * - 9
     - The kit's DRC deck takes about 10 s per tile on 2 cores, not 5 s.
     - minor
     - The tiles are budgeted at 18 minutes, and a whole run is timed in the first step.
     - The CI run of the layout compiler core. A whole ``.ci/run`` on two cores is timed in that work's closing note.

Second review
-------------

The second review read the plan and the specification without simulating. The shortest run that shows each case is in ``studies/second-review``, and the figures below come from its ``run.sh`` (ngspice 45, tt unless a corner is named). Cases 1 and 5 were argued, not simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A section that oscillates at VC_MIN or at VC = VDD passes every row, because only the thd bench runs a transient and it runs at the 5 MHz setting. The X loop gain scales with R_M/2, which spans about 0.54 to 11 kohm over the VC range and corners. Start-up from a railed ZN is never simulated.
     - serious
     - A gating transient bench on the extracted section: a supply ramp, then a small step at IN, at VC_MIN, at the 5 MHz setting and at VC = VDD, in every corner. It fails on sustained ringing or on ringing that decays slowly, and it includes a start from ZN held at either rail.
     - Partly. The row ``phase_margin`` of ``signoff/conveyor.toml`` holds each X loop to 45 degrees with loads of 0.27 to 22 kohm (R_M/2 from VC = VDD on a fast cold die to VC_MIN on a slow cold die) at the five corners in CI, and fails a loop gain that crosses unity more than once. The section's settle bench does not exist yet, so the case stands under ``ammlay:review:findings`` and ``ammlay:block:allpass``.
   * - 2
     - With one tail for the six DD devices, V(XP) - V(XN) gains a term in (v_in^2 + v_out^2)/Vov. It vanishes at f0, where B3 is measured, but not below f0. The study gives 7.95 % HD2 at OUT at 1 MHz and 0.049 % at 5 MHz with a shared tail, and 0.012 % and 0.003 % with three tails. A hand estimate gives 7.8 % at 1 MHz.
     - serious
     - Each of the three pairs of a DD stage has its own matched tail, and the DD pair primitive has three tail ports. The thd bench also runs at 1 MHz with VC set for f0 = 5 MHz, to the same 1 % limit.
     - The conveyor's schematic gives each of its six input pairs its own tail, and its rows ``gain_dc`` and ``lag_18mhz`` of ``signoff/conveyor.toml`` hold the X loops' gain and lag at the five corners in CI. The 1 MHz thd run stands under the B3 row, and the DD pair layout under ``ammlay:primitive:ddpair``.
   * - 3
     - OUT feeds back through Y3, so the measured impedance is Z_buffer s/(s + gamma w0) and depends on VC. A 140 ohm buffer reads 94.6 ohm at VC = VDD and 138.8 ohm at VC_MIN at ss cold, and 125.2 ohm at the 5 MHz setting.
     - serious
     - zout_max_ohm is the largest \|Z\| over VC_MIN, the 5 MHz setting and VC = VDD. The W buffer is sized at VC_MIN, and the output-pair fault runs under the same settings.
     - Not built yet. The case stands under the B4 row.
   * - 4
     - A fast die at 2.97 V gives f0 = 4.68 MHz (-40 C) and 4.81 MHz (125 C) at VC_MIN = AGND + 1.10 V, above the 4 MHz limit, because the locked ff corners run only at 3.63 V (2.93 and 3.58 MHz there).
     - serious
     - The sizing takes W/L, C, VC_MIN and the copies together, with ff at 2.97 V at both temperatures and the offset at ss cold. VC_MIN must be at most about AGND + 1.05 V. At AGND + 1.03 V, R_M at VC_MIN rises to 27.6 kohm at tt and 74.8 kohm at ss cold, where the gate drive equals Vth, so the offset budget and the inversion claim must be redone.
     - Partly. The sizing package takes ff at 2.97 V at both temperatures as corners and sets VC_MIN = AGND + 1.06 V, where 2/(2 pi R_M C) is 3.69 MHz at worst. At ss cold the device is then only 36 mV above threshold, with R_M = 44 kohm. ``make sizing-check`` holds both in CI. The section's ac bench at these crossings stands under ``ammlay:study:crossings``.
   * - 5
     - The tiled arrays took their LVS schematic from the same placement as their GDS, so a unit that the tiler turned into a dummy, or two exchanged gate nets, would pass LVS.
     - serious
     - ``ammlay build`` writes each array's netlist again from the request alone (device, sizes, rows, columns) and fails when the netlister's output differs from it. signoff's LVS compares the GDS with the netlister's output, so the layout is held to the request through both.
     - Fixed. The Rust tests ``reference::tests::finds_a_unit_turned_into_a_dummy``, ``finds_exchanged_gate_nets``, ``finds_a_wrong_size`` and ``agrees_with_the_tiler_at_every_size`` run in CI. The DD pair and mirror arrays must get the same treatment when they are built.

Later findings
--------------

These findings came from a read of the first landed code with faults planted in a copy, and from a run of the kit's own KLayout LVS deck on the tiles (Design review of the all-pass plan, Later findings). The cases on the section's benches (one tail, the zout setting, VC_MIN, ringing) are the second-review cases above.

.. list-table::
   :header-rows: 1
   :widths: 30 28 42

   * - Failing case
     - Fix
     - Test or run
   * - The generator's output was checked against itself, so a tile with a wrong ratio passed LVS.
     - A netlist from the request alone that shares no code with the netlister (its own model names, number format, writer and reader).
     - The ``reference`` unit tests (``finds_a_misspelt_model_in_the_netlister``, ``finds_formatting_faults``, ``holds_the_name_and_port_order_exactly`` and the second-review case 5 tests), and ``ammlay/tests/golden.rs`` (``goldens_match_both_netlists``, ``goldens_use_the_kit_models_and_parameters``), which reads each golden line against the kit's HV MOS model library.
   * - The unit tests were blind to layout faults: a renamed model, a label on the wrong strap, a missing finger and a tie strip without implant all passed ``cargo test``.
     - GDS and LEF read-back tests, and the latch-up measurement on the drawn shapes.
     - ``ammlay/tests/readback.rs``: ``draws_every_gate_finger``, ``puts_every_label_on_its_own_terminal``, ``gives_every_tie_its_implant_and_contacts``, ``covers_every_device_with_oxide_and_well``, ``abstracts_agree_with_the_layout`` and ``lef_check_sees_each_kind_of_fault``. The ``latchup`` unit tests hold LU.a and LU.b 5 nm either side of 20 um. A renamed model is caught by the golden tests, and a rule value moved by one grid step by ``ammlay/tests/kit_rules.rs`` (``every_rule_equals_the_kit_deck``), which reads the kit's DRC rule values.
   * - An unbounded gate length (``--l 1100000``) wrote a 2.5 GB GDS with wrapped coordinates.
     - Bounds on L, W, fingers, rows and columns from the kit's device limits, and every coordinate held within xy.max before anything is written.
     - ``ammlay/tests/cli.rs`` (``refuses_sizes_past_their_bounds``, ``refuses_arrays_past_their_bounds``, ``builds_just_inside_the_bounds``) and ``ammlay/tests/bounds.rs``.
   * - The kit's KLayout LVS deck reads X lines for kit devices as empty subcircuits, and purges shorted dummies only on the layout side.
     - A CDL view with M lines and without shorted dummies, in the views step.
     - Not built yet. It stands under ``ammlay:review:findings``.
