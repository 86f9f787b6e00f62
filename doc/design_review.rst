Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation.
A second reading of the plan and the specification added cases C1 to C4.
Each finding below has its failing case, its severity, the fix taken (or the reason for none) and the test or run that covers it.
Rows whose bench is not built yet name the pending row that holds them open.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Output pair of 8 pF at the slow corner makes the closed loop look like 136 to 312 nH, so the ripple alone gives 19 to 48 mV rms.
     - serious
     - L_eff = (C1 + Cc) / (beta gm1 gm2) budgeted at 80 nH or less, gm1 at least 3.5 mS, Cc at least 2 C1.
     - ``loop`` prints ``zout_1p5mhz_ohm``, ``zout_3mhz_ohm`` and ``leff_nh``, held by the project row ``output_inductance``, which misses (128 nH at tt, 184 nH at slow) and is pending. Row ``tracking_error`` at every corner meets 30 mV.
   * - R2
     - A loop delay of 40 ns adds VDD td / L = 13 mA of overshoot to the ripple, so efficiency reads 3 to 4 points high in a model fed the static window.
     - serious
     - dI = 500 h / RS + VDD td / L, and RS is set from the measured delay.
     - ``switching`` prints ``ripple_ma`` beside ``fsw_mhz``. The model's ripple is 500 h / RS + VDD td / L from the measured window, sense gain and delay (``model`` prints ``param_ripple_ma``), and row ``model_agreement`` holds the model's efficiency to the transistors' at every corner.
   * - R3
     - The comparator delay was given for a step, but the sense node ramps at 0.015 to 0.04 mV/ns, so the real delay is 45 to 73 ns plus the driver.
     - serious
     - Threshold-to-LX delay specified for both ramps: 40 ns at 0.04 mV/ns and 70 ns at 0.015 mV/ns.
     - ``comp_delay`` with the project rows ``comp_delay_fast`` and ``comp_delay_slow`` at every corner.
   * - R4
     - A 4 us window with the inductor current anywhere between 7 and 57 mA at its edges moves the efficiency by +-3 points.
     - serious
     - The stored energy of L and C between the window edges is subtracted from the supply energy.
     - ``tracking_post.tcl`` through ``measure.tcl``; the lossless LC case in ``tests/measure.test`` reads 100%.
   * - R5
     - The 32 mA load swing is smaller than the ripple band, so the buck locks to one cycle per envelope period and its power share falls to 68 to 75%.
     - serious
     - buck_share is the mean inductor current over the mean load current; the power share is printed beside it.
     - ``tracking`` prints ``buck_share_pct`` and ``buck_power_share_pct``. The model carries the lag as a first-order lag of the loop delay on the sensed current and a duty that only saturates outside the window; row ``model_agreement``.
   * - R6
     - Counting edges in a 5 us window reads a true 0.65 MHz as 0.8 MHz in some phases.
     - serious
     - f = (N - 1) / (t_last - t_first) over rising LX edges, 0 with fewer than three edges.
     - ``tests/measure.test``: known answers at 0.65 and 3.55 MHz in two phases each.
   * - R7
     - A window set by overdrive under constant-gm bias falls to 7.5 mV at slow_cold.
     - serious
     - The window is set in weak inversion, so it follows absolute temperature (9.7 to 14.9 mV for 12.5 mV at 27 C).
     - Row ``hysteresis`` at four corners by 30 samples at 3.0 V.
   * - R8
     - With BUCK_EN low, 10 uH against the LX capacitance resonates near the loop crossover with nothing to damp it.
     - serious
     - A damping switch of about 2 kohm from LX to VOUT is on while BUCK_EN is low (see C4).
     - ``loop`` points with BUCK_EN low, with and without the PA, at every corner.
   * - R9
     - A bias that never starts is within 2% of its final value of zero, a slow ramp gives a negative figure, and a measure that finds nothing prints nothing.
     - serious
     - settle_us counts from the end of the ramp and fails unless every current ends in its band and settles (see C1); each measure prints a failing value when it finds nothing.
     - Row ``startup`` for both ramps, project row ``startup_branch``; ``tests/startup_post.test``.

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - m1
     - The cost of comparator offset was overstated about nine times (0.7 mW per mV, not 6.6 mW).
     - minor
     - Offset sigma target of 1 mV.
     - ``hysteresis`` prints ``comp_offset_mv`` for every sample (sigma 0.86 mV at fast).
   * - m2
     - The buck's slew margin near 2.0 V at 3.0 V is under 3 mA/us, not 7 mA/us.
     - minor
     - The linear stage carries the shortfall near the crest.
     - Row ``tracking_error`` at the slow corners.
   * - m3
     - IB_SENSE fed no port.
     - minor
     - Removed; the sense replicas need no bias.
     - ``replica_sense`` has no bias port.
   * - m4
     - The replica copy ignored the Vds difference at the crest.
     - minor
     - None in this cut, because switching and tracking meet their rows with the plain replica. A cascode to VOUT stays the option.
     - Rows ``switching_frequency`` and ``tracking_error``.
   * - m5
     - The flow's slack figures were not named as the locked rows need them.
     - minor
     - Names follow the locked rows.
     - ``counter_flow`` prints them for rows ``counter_setup_slow``, ``counter_hold_slow``, ``counter_setup_fast``, ``counter_hold_fast``, ``counter_derate`` and ``counter_route``.
   * - m6
     - The CPU budget left out several benches.
     - minor
     - Budget recomputed; the layout fault is judged by DRC or LVS.
     - The whole CI run (unit tests, layout, both configurations and their five faults, with the model, the agreement bench and the counter's flow) took 28.7 minutes on 8 cores (202 CPU-minutes) in a clean clone. It had taken 45.5 minutes before the hysteresis triangle was shortened and ``mux_dc_path`` moved to the quiescent bench, and 34.6 minutes before the characterisation decks ran side by side. With the slew and booster benches and the transistors on the 5 MHz envelope it took 28.8 minutes and 205 CPU-minutes (commit 154130f), over the 180 CPU-minutes aimed at (design notes, CI time).
   * - m7
     - The tracking budget's ripple line depended on the switching frequency.
     - minor
     - Written with L_eff.
     - ``loop`` prints ``leff_nh``; row ``output_inductance``.
   * - m8
     - The idle device of the output pair carries less than its idle current during the ripple.
     - minor
     - The model uses the operating bias.
     - The model averages the pMOS current of the geometric-mean class-AB law over the ripple triangle, with the bias taken from the linear deck's supply currents at i_lin of 0 and -25 mA; row ``model_agreement``.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A bias that stays in its zero-current state has final currents at leakage and prints settle_us = 0. A supply ramp alone also starts the beta multiplier in simulation, so a ramp bench cannot see a dead start-up branch.
     - serious
     - settle_us prints 1000 unless every final current lies within 20 uA +-50% and has settled, and each run lasts at least 60 us after the ramp. A second run starts with the supply up and the core held at zero current, the start-up node left free.
     - Row ``startup``; planted fault ``startup_pullup_gate`` (the start-up pull-up's gate on VDD) must fail it.
   * - C2
     - Hysteresis and tracking simulate the schematic even once the core is drawn, so a slower or narrower extracted comparator would pass unseen.
     - serious
     - The core is drawn by ``layout/core.py``. ``signoff/leotrack.toml`` gives the three cells their layout, so the hysteresis row (30 samples at four corners) and the tracking rows simulate the extracted core, and a missing layout fails every run that needs it. ``signoff/leotrack_core.toml`` (kind analog) checks DRC and LVS of the three cells.
     - Rows ``hysteresis``, ``tracking_error``, ``hysteresis_drawn`` and ``startup_drawn``; planted fault ``layout_cascode_track`` fails LVS.
   * - C3
     - "Counts SW_LV edges" does not say which edges, so bounds set for one edge per cycle can be wrong by a factor of two, and a slow clock can miss edges.
     - serious
     - COUNT is the number of rising SW_LV edges after a two-flop synchroniser, it saturates, LO and HI are inclusive, and CLK must be at least four times the highest switching frequency.
     - ``rtl/edge_counter.sv`` with rows ``counter_failures`` and ``counter_unknowns`` (edge trains of 0.5 to 4 MHz, counts at LO and HI and one beyond, saturation, back-to-back windows), project row ``counter_agreement`` in the switching bench; planted fault ``counter_both_edges`` must fail ``counter_failures``.
   * - C4
     - With BUCK_EN low, 10 uH against the LX capacitance forms a series resonance near 14 MHz, which can add a unity crossing with little phase margin that a coarse sweep steps over.
     - serious
     - A 2 kohm rppd with a transmission gate from LX to VOUT is on while BUCK_EN is low. The loop bench includes the real power stage, sweeps at 1000 points a decade (steps of 0.23%, finer than the notch), and reports the worst crossing.
     - Row ``phase_margin`` and ``gain_margin``, BUCK_EN-low points. Without the damping switch the gain margin at those points fell to about 5.5 dB, so the bench does see the resonance.

Review of the first transistor cut
----------------------------------

The first transistor cut was read as a designer reads it at a review (every netlist and bench, the waveforms of the tracking and switching runs, and the kit's ratings), and its cases were rerun on scratch copies.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - At the fast corner LX fell to -1.24 V at each falling edge and, with the current reversed, rose to 4.91 V, so the pMOS switch saw 5.07 V drain to source and 4.99 V gate to drain. The switches and last drivers were at 0.45 and 0.4 um, below the lengths for which the kit rates VGS. No bench looked at it.
     - serious
     - The project's rating is 4.0 V on every terminal pair of the switches and drivers (the 3.6 V supply plus one clamp drop). The incoming switch turns on as soon as LX has swung (sensed at the stage before the last driver), Schottky clamps hold LX near the rails, the last drivers give edges near 1 ns, and the switches and last drivers are at the rated lengths (0.6 um nMOS, 0.5 um pMOS).
     - ``switching``, ``tracking`` and ``power`` print ``stress_v`` with its parts ``stress_vds_v``, ``stress_vgs_v`` and ``stress_vgd_v``, held at 4.0 V by the project rows ``switch_stress_switching``, ``switch_stress_tracking`` and ``switch_stress_power`` at every corner; unit tests ``stress-1`` to ``stress-3`` in ``tests/measure.test``.
   * - F2
     - With 1 nH and 50 mohm in series with the supplies, the chip rail swung from 2.14 to 4.63 V and VSS bounced by +0.87/-0.70 V at the fast corner, because the switch drivers and the analog blocks shared one unbypassed VDD and VSS.
     - serious
     - The switches and their drivers run from their own PVDD and PGND pins, with 150 pF of MOS decoupling across them and 250 pF more behind 1.3 ohm of rppd to damp the bond-wire resonance.
     - ``tracking``, ``switching`` and ``power`` reach every supply and ground pin through 1 nH and 50 mohm. ``tracking`` and ``switching`` print ``vss_bounce_mv``, held at 10 mV by ``vss_bounce_tracking`` and ``vss_bounce_switching``; ``power`` prints ``pvdd_bounce_v``.
   * - F3
     - With the VREF_DC path removed from test_mux, switching still passed, because both reference inputs sat at 0.8 V and no row held the output voltage.
     - serious
     - The switching bench selects VREF_DC at 0.8 V with VREF_IN at 0.5 V, and prints fsw = 0 unless the mean output lies within 30 mV of 1.6 V.
     - Row ``switching_frequency``; unit tests ``post-switching-off-target``, ``post-switching-above-target`` and ``post-switching-inside-tolerance``. The quiescent bench also runs in test mode with the same two levels and prints a failing current unless the output lies within 0.1 V of 1.6 V, and the planted fault ``mux_dc_path`` (the DC path wired to VREF_IN) fails row ``quiescent_current`` there. It failed ``switching_frequency`` too (1.0 V out, fsw 0 at tt), but at four long switching runs for each CI run, so it now aims at the shorter bench.
   * - F4
     - Devices outside the model card's range: 16 um sinks and an 80 um start-up pull-up, a 200 um single-finger input pair in the comparator, 20 um fingers in the amplifier's input pair and 25 um fingers in the switches.
     - serious
     - Long devices are series stacks of separate instances (the comparator's sinks and their diode, the start-up pull-up), wide ones have fingers of at most 10 um (the comparator's input pair as four units a side, the amplifier's input pair, the switches, the drivers, the test mux), and bench loads follow the same rule.
     - Every row rerun at the four corners; the drawn core's LVS compares the same fingers and stacks.
   * - F5
     - Tracking, switching, offset, quiescent and loop reached their operating points only by ngspice's transient fallback, and the loop bench's regulation check passed a dead amplifier at the i_lin = 0 points.
     - serious
     - The tracking, switching and quiescent benches ramp every supply from zero through the package, BUCK_EN following in tracking and switching. The offset bench measures after a supply ramp and prints 1000 unless the output's drift, the amplifier's supply current and its gate room show a settled, biased state. Each loop point needs the amplifier's own supply current in range, gate room on GP and GN and 20 dB of loop gain at 10 kHz.
     - ``tracking``, ``switching`` and ``quiescent`` start from zero and print ``powerup_overshoot_mv``; rows ``offset``, ``phase_margin`` and ``gain_margin``. A scratch copy of the loop bench with IB_AMP open printed failing margins at all 11 points at tt, and one of the offset bench with the bias cut printed 1000 (run once, not kept as a fault).
   * - m9
     - The replica copies the output finger at 0.91 to 1.47 times at the slow corner, because its drain sits near ground.
     - minor
     - The model takes its sense gain from a bench, not from 1:500.
     - ``sense`` bench of the drawn core prints ``gain_ratio``; the model bench measures the sense transresistance on replica_sense driven by lin_amp at +-25 mA (``param_sense_gain_ohm``). Planted fault ``sense_resistor_short`` (sense resistors at half length) moves it and fails row ``model_efficiency``, the model's efficiency on the sine as the agreement bench prints it.
   * - m10
     - The class-AB idle current spreads from 0.76 mA (slow_cold) to 2.40 mA (fast).
     - minor
     - The spread is stated in the README; L_eff is worst where it is lowest.
     - Loop bench at the four corners: 1.31 mA (slow_cold, 0.8 V out) to 2.70 mA (fast, 2.4 V out) after the third output-inductance attempt; stated in the README.
   * - m11
     - No sampled bench held replica_sense, so its matching never met a mismatch sample.
     - minor
     - The drawn core's configuration samples it.
     - Project row ``sense_gain`` in ``signoff/leotrack_core.toml``: 30 samples at each corner on the extracted replica_sense, 0.63 to 1.37 times the nominal copy.
   * - m12
     - ``bench/startup_post.tcl`` carried its own copy of the table reader.
     - minor
     - It reads through ``measure::read_data`` now.
     - ``tests/startup_post.test`` (missing, garbled and short-row files still fail).
   * - m13
     - output_inductance missed at every corner after two attempts.
     - minor
     - Third attempt recorded in the design notes: 800 uA tail, the GP Miller part moved to a 0.5 pF part on GN, 1.5 times the idle current. L_eff is 36 to 73 nH, at a cost of 1.2 mA of quiescent current and about 2 points of efficiency at tt.
     - ``loop`` prints ``leff_nh``; project row ``output_inductance`` at every corner.
   * - m14
     - Gain margin 9.12 dB at 6 mA sourced (slow_cold), unseen between the loop's idle and 50 mA points.
     - minor
     - 3 pF with 230 ohm across the class-AB control (design notes).
     - Fifteen handover points in ``loop``; locked row ``gain_margin``.

Review of the model landing
---------------------------

The landing with the averaged model, the edge counter and the datasheet was read as a designer reads it (netlists, the tracking and switching waveforms at tt and fast, the model and its characterisation, the layout and its extraction), and cases beyond the benches were run on scratch copies, one bench at one corner.
G4 to G10 were taken up with the work on efficiency at every corner. G6 and G9 are not mended, for the reasons in their rows.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The linear stage's sustained output slope was 5.3 to 5.5 V/us at slow_cold while the model read 22 V/us from the first 20 ns of a step. With the sustained slope the model's 5 MHz envelope error at slow_cold was 6.1 to 7.5%, and the transistors read 5.4% on the same envelope.
     - serious
     - A slew booster in lin_amp (a degenerated pair with a dead zone, pulling at the cascode sources for a rising output and pushing into GP for a falling one) and a feedback divider that no longer leans on the input gate (design notes, slewing entries). The model takes the 20 to 80% slope of a step that crosses over, in both directions, and the output stage's current rate from a heavier copy of that step.
     - ``slew`` bench with project rows ``slew_rise`` and ``slew_fall`` (25 V/us) at every corner; ``model`` prints ``param_slew_up_v_per_us``, ``param_slew_down_v_per_us`` and ``param_current_slew_*``; rows ``envelope_transistors`` and ``envelope_gap`` at every corner; unit tests ``step-*`` in ``tests/measure.test`` (a fast kick followed by a slow ramp reads the ramp) and the large-deck tests in ``tests/characterise.test``.
   * - G2
     - The model added rate times switching energy per cycle to the supply current (VDD times too large), booked the LX clamp leakage per cycle, and switched at the DC rate on the 1 MHz sine, where the transistors switch once per envelope period.
     - serious
     - The energy enters as rate times energy over VDD, the stage's static current with LX at each rail is a static current, and the rate is D (1 - D) VDD / (L dI) at the model's own duty.
     - ``model`` runs the model in the power deck's setup and fails beyond a 10% gap in stage loss (``power_check_gap_pct``), prints ``model_fsw_dc_mhz`` and ``model_fsw_sine_mhz``; unit tests in ``tests/characterise.test``; row ``model_agreement`` at every corner.
   * - G3
     - envelope::error weighted every sample alike, and the solver crowds samples at the LX edges, so a transistor figure was biased (1.07% raw against 1.45% on a uniform grid at tt).
     - serious
     - Trapezoid weights in the sums and a uniform resampling for the coarse delay scan.
     - ``tests/envelope.test``: a crowded spike read by time (2.5% against 17.7% by sample), unequal records in both orders, a gain of twice and an inverted sign, garbled and missing input. ``tests/measure.test`` covers the time-weighting of ``tracking_error`` and ``time_mean``.
   * - G4
     - With a coil other than 10 uH the co-simulated counter met "time reversal" in the Icarus shim and the switching run was voided.
     - serious
     - The same fault voided the switching run at tt once the booster changed the step pattern. d_cosim cut an analog step back to a counter output, the solver then accepted a time before it, and Icarus cannot step back. The counter's output delay is now 5 ns, longer than the deck's 2 ns step limit, so no step is cut (design notes). The coil is a deck parameter, and ``make coils`` runs the switching bench with 6.8 and 15 uH at tt and with 10 uH at every locked and crossed corner, with the counter in the run.
     - ``doc/coil_sweep.rst``, written by ``make coils`` on the final design: no run voided and the count equal to the LX edges in every run. ``tests/cosim_deck.test`` fails if the counter's output delay falls to the step limit. Rows ``switching_frequency`` and ``counter_agreement`` at every corner.
   * - G5
     - The power bench at ss, 3.6 V, -40 C with wcs passives gave 4.031 V against the 4.0 V stress row, and gate-oxide stress was argued from breakdown.
     - serious
     - The LX sense turns the incoming switch on 0.4 ns after LX passes half supply (its branches twice as wide), and a dummy pMOS on pgate takes back the charge that the last pull-up injects as it turns off (design notes). The power bench reads 3.984 V at slow_cold_high, 16 mV inside the row. The README and the datasheet state VDS against the 5.3 V junction rating and VGS, VGD against the 3.3 V oxide rating, with the time above the die's supply.
     - Crossed corner slow_cold_high with the power, tracking and switching benches in ``make crossed`` (``doc/crossed_corners.rst``); rows ``switch_stress_power``, ``switch_stress_tracking`` and ``switch_stress_switching`` at every locked corner; ``tracking`` and ``switching`` print ``stress_vds_above_ns``, ``stress_vgs_above_ns`` and ``stress_vgd_above_ns``.
   * - G6
     - One LX clamp leaks 0.96 mA at 3.0 V and 2.62 mA at 3.6 V at 85 C, and no corner combines high supply and heat.
     - minor
     - Not mended. The stress at the hard edges is the supply plus the clamp's steady drop, so 3000 cells a clamp already give 4.0015 V and 2000 give 4.078 V at slow_cold_high, and the high clamp cannot shrink alone because the power bench's -50 mA half puts it on a hard edge too (design notes). A gate held near threshold through the dead time would keep LX off the clamps, but the scratch version slowed the SW-to-LX delay by 2.6 to 4 ns, and it is not built.
     - Crossed corner hot_high with the tracking bench in ``make crossed``, which prints ``loss_clamp_reverse_mw``; the model prints ``param_static_high_ma`` and ``param_static_low_ma``. Efficiency at hot_high is stated in the README.
   * - G7
     - A reference step from 2.4 to 1.6 V undershot by about 150 mV in the stage, and no bench looked at large-step recovery.
     - minor
     - The booster and the divider repair (G1). The slew bench prints the overshoot and the settling time of both large steps.
     - ``slew`` prints ``overshoot_up_pct``, ``overshoot_down_pct``, ``settle_up_ns`` and ``settle_down_ns`` at every corner.
   * - G8
     - The power-up overshoot reached 0.40 V with a 25 ohm load and 0.42 V at a crossed corner, beyond what the README stated.
     - minor
     - The README now states the power-up overshoot of every run that printed it, the crossed corners and the coil sweep included.
     - ``tracking`` and ``switching`` print ``powerup_overshoot_mv`` at every locked corner, in ``make crossed`` and in ``make coils``.
   * - G9
     - The window follows absolute temperature, so the ripple and its loss are about 40% larger hot.
     - minor
     - Not mended. The window is set in weak inversion on purpose (design notes, latching window) and follows absolute temperature. A flatter window needs a temperature-stable steering current and a new drawing of the comparator. The ripple was cut through RS instead (G10), and the new project row ``window_spread`` holds the window at or above 9.5 mV, the floor from which the sense_gain bounds are derived.
     - Rows ``hysteresis`` and ``window_spread``; stretch row ``efficiency_every_corner``, met at slow.
   * - G10
     - On the 1 MHz sine the ripple is larger than the load swing, so the linear stage carries +-25 mA and the stretch efficiency misses at tt and fast.
     - minor
     - RS rose from 160 to 198 ohm, which cuts the ripple at 1.6 V from 49.1 to 41.3 mA at tt (switching bench) and the output pair's ripple loss on the sine from 10.52 to 7.20 mW at tt (tracking bench's loss split). The tracking bench prints the loss split at every run, and the design notes keep the budget before and after.
     - Stretch row ``efficiency_every_corner``, met at every locked corner; ``tracking`` prints the loss split; ``switching`` prints ``ripple_ma``.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A nominal ripple of 32 mA at tt leaves no frequency margin at ff, 3.6 V, -40 C with wcs passives.
     - serious
     - The ripple was sized at that crossing: with RS at 198 ohm the switching bench reads 2.71 MHz there (32.8 mA of ripple). The sense_gain bounds and the delay rows' ramps were derived again for 198 ohm (design notes), which took the upper sense_gain bound from 1.37 to 1.315 with the window held by the new row ``window_spread``.
     - ``make crossed`` runs the switching bench at fast_slow_passives (``doc/crossed_corners.rst``); rows ``sense_gain`` (0.63 to 1.315), ``window_spread``, ``comp_delay_fast`` and ``comp_delay_slow`` (ramps of 0.05 and 0.0186 mV/ns).
   * - P2
     - A two-sided 1-point agreement lets the binding envelope row pass on an optimistic model (transistors at 4.8%, model at 3.9%).
     - serious
     - The model bench runs the transistors on the same 5 MHz envelope (hold and two periods) and holds them to 4% themselves.
     - Project rows ``envelope_transistors`` (4%) and ``envelope_gap`` (within 1 point) at every corner.
   * - P3
     - Straps sized only to current density break the on-resistance rows of a drawn power stage.
     - serious
     - Open, part of drawing the power stage.
     - None yet.
   * - P4
     - A booster conducts in ordinary tracking and then sets the loop's forward transconductance, which the loop bench's DC points never see.
     - serious
     - The booster's pull is 0.63 to 0.69 of gm1 and its push 0.11 to 0.18 of gm1 at the same corner, and the pull enters where the first stage's own current does. A pull on a gate node was tried first and rang (design notes). With an ideal injection of the pull's size the loop keeps at least 48.8 degrees but only 6.1 to 7.4 dB of gain margin, which stays open (``signoff/pending``, ``booster_pull_injection``).
     - ``booster`` bench, project row ``booster_overshoot`` (23%) at every corner, see S1. ``make booster-gm`` and ``make injection`` (outside CI).

Review of the slew and faithful-model landing
---------------------------------------------

The landing with the slew booster, the slew and booster benches and the transistors on the 5 MHz envelope was read as a designer reads it (the booster's netlist, the benches and their post scripts, the model and its characterisation), and the booster bench was rerun on scratch copies with steeper falls and with the coil current at 0, beside a DC sweep of the booster alone.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The booster bench never turned the falling push on (1.1 uA at fast and at most 22 uA at slow_cold on the 12.7 V/us fall), yet its row called the fall "booster conducting", and the conducting check looked at the rise only.
     - serious
     - A 25 V/us fall with its step placed after the push conducts, the conducting check on the pull for the rise and on the push for the 25 V/us fall (at least 10 uA from the step to the end of the judged span), and every case run with the coil's 32 mA and with the coil at 0. The push at 8 times its diode rang at about 100 MHz as it turned on, and with the push off a 12.7 V/us fall overshot by 27.2% at fast with the coil at 0. The push is now 4 times its diode and its threshold sits 6.25% above its half tail, and the pull is 16 times its diode (design notes, fourth and fifth attempts).
     - Project row ``booster_overshoot`` (23%) at every corner with ``at = {icoil = ["32m", "0"]}``, worst of the three cases. ``tests/booster.test`` fails a fall whose push is off or switches off early. Project row ``booster_idle`` (1 uA at rest, quiescent bench) at every corner, failed by the planted fault ``booster_threshold`` (threshold sinks below the half tail). The injection check (``make injection``, outside CI) reruns the loop bench with an ideal transconductance of the push's and of the pull's drawn size at every corner (design notes).
   * - S2
     - The model's slope was the booster at full drive with no dead zone, so it never bound on the 5 MHz envelope and the model read 0.15 to 0.24% against 0.56 to 1.17% on the transistors (gap 0.949 points at slow_cold against 1).
     - serious
     - The model's slope has the main path's own slew plus the booster's gain beyond its dead zone, each direction fitted to the output's lag on reference ramps of 2.5 to 25 V/us through crossover (``bench/model/ramps.spice``), and the model is run on the same ramps.
     - The model bench prints the transistors' and the model's lag on every ramp side by side, and rows ``envelope_transistors`` and ``envelope_gap`` at every corner. ``tests/characterise.test`` recovers known slope parameters from synthetic lags and fails on garbled or missing ramps.
   * - S3
     - current_slew_up and current_slew_down were the voltage slope over the heavy copy's 25 ohm, not a limit of the stage, and no row could see them.
     - serious
     - Both parameters and the drop state are removed, and L_eff carries the current's derivative again. A coil copy in the large deck steps the coil current by 32 mA in 1 ns and the stage follows at 4 to 7 A/us, so it shows no limit of its own.
     - The model bench prints the coil copy's current rates (``param`` table and ``current_coil_*`` figures) at every corner.
   * - S4
     - The booster's header compared the pull at slow_cold with gm1 at slow, and the push's own transconductance was not stated.
     - minor
     - The header states the pull's and the push's transconductance as fractions of gm1 at the same corner, from ``make booster-gm``.
     - ``make booster-gm`` and ``make injection`` (outside CI), recorded in the design notes.
   * - S5
     - The model's switching rate on the 1 MHz sine was 0.767 MHz at slow where the transistors switch once a period, and no row compared the two.
     - minor
     - The agreement bench counts the transistors' rising LX edges from 5 to 9 us and prints them over the 4 us window beside the model's mean rate over the same window.
     - Project row ``switching_rate_agreement`` (0.3 MHz, from the switching energy that the rate moves) at every corner. ``tests/agreement.test`` covers the edge count and the signed difference.
