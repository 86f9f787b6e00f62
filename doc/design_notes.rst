Design notes
============

Each entry is a design failure met while building the modulator, with its cause and its fix.
Figures are from the schematic at the typical corner unless another corner or the extracted layout is named.

Linear stage
------------

Divider pole at the feedback gate
   The 20 kohm + 20 kohm divider drove the input gate with nothing across it, so a pole near 12 MHz sat on the crossover and the loop phase fell by 120 degrees between 6 and 16 MHz.
   Matched capacitors now sit across the divider (4 pF over 1 pF plus the input gate), which makes the divider flat.

Sign of the current-injection ratio
   The loop bench first took the current ratio with the wrong sign, which showed a loop gain near 1 from 40 MHz up.
   The ratio follows Middlebrook's definition now, and the method was checked against a passive loop with a known answer (agreement to seven digits).

Output inductance with plain Miller compensation
   Plain Miller capacitors gave L_eff = 211 nH at idle (3.0 V), because gm2 is only about 40 mS at 1.4 mA of idle current.
   The Miller capacitors now feed the cascode sources, so L_eff follows C1 rather than C1 + Cc.

Inner loop of the cascoded compensation
   With 50 mA sourced, the loop from VOUT through the cascoded capacitor, the cascode source and GP back to VOUT has two integrators and little damping, and the gain margin fell to 5 to 8 dB near 80 MHz.
   A series resistor made it worse.
   A 2 pF plain Miller part on GP damps it, and the cascoded capacitors are 12 pF (pMOS side) and 6 pF (nMOS side).
   The gain margin is now 12.6 dB or more at every corner, but L_eff at idle rose to 128 nH against the 80 nH budget (row ``output_inductance``, pending).

Sink mirror ratio after a length change
   The folded sinks went to L = 2 um with twice the width while their bias diode kept its width, so each sink ran at 600 uA and the amplifier railed at 1.85 V.
   The diode now has two fingers.
   The offset bench's regulation check printed its failing value, as it should.

Offset from the kit's length spread
   The kit draws an absolute 3 nm sigma on L for every instance, so at L = 0.4 um the input pair alone gave an offset sigma of 3.1 mV.
   The pair is now 2400/0.8 um, and the sigma over 30 samples is 0.77 mV (offset bench, tt).

Idle current after bias mirror changes
   The floating class-AB pair split its current differently after the bias mirror lengths changed, and the idle current fell from 1.46 to 0.91 mA.
   The translinear reference is now 12 fingers of the output finger, which gives 1.37 mA at 3.3 V.

Operating points of the loop bench at the fast corner
   Forcing up to 98 mA into VOUT from an ideal bench source started Newton far from the solution, and some points diverged during gmin stepping.
   A point could pass its operating point and then fail in the AC analysis, which re-solves it, and one such point printed a stale 99.5 degrees.
   The bench now holds VOUT near its target through 1 kohm (no current at the solution), and prints -180 degrees and -100 dB for any point whose analyses did not all run.

Output inductance, third attempt
   After the first two attempts L_eff at idle was 84.9 nH (fast) to 184 nH (slow) against 80 nH.
   The device gm values of that circuit fit L_eff = C / (beta gm1 gm2) with C of about 10.5 pF at all four corners, so the attempt attacked C, gm1 and gm2 together.
   The 2 pF Miller part on GP went (slow 184 to 129 nH on its own), the tail current doubled to 800 uA (gm1 3.5 to 5.7 mS at slow, 184 to 117 nH on its own), a 0.5 pF Miller part on GN kept the gain margin, and the class-AB idle current rose about 1.5 times (8 reference fingers instead of 12).
   The cascoded capacitors are 15 pF and 7.5 pF (see the slewing entry below).
   L_eff is now 36.0 nH (fast) to 73.4 nH (slow), so the row is met at every corner.
   The cost is 1.2 mA of quiescent current at tt (2.40 to 3.60 mA against 4 mA), 1.9 points of efficiency at tt (69.0 to 67.1% before the power stage changed) and about 3 pF more MIM.
   The idle current now runs from 1.31 mA (slow_cold, 0.8 V out) to 2.70 mA (fast, 2.4 V out).

Gain margin at 50 mA sunk without the Miller part on GP
   Every capacitor on the output gates adds to L_eff, so the 2 pF Miller part on GP was taken out, which cut L_eff by 30%.
   The nMOS inner loop (VOUT, cascoded capacitor, folding node, cascode, GN, output nMOS) then peaked near 100 MHz, and the gain margin at 1.6 V with 50 mA sunk fell to 9.5 dB.
   A 0.5 pF Miller part on GN restores 16 dB for about 4.6 nH of L_eff.

Slewing with larger cascoded capacitors
   With 18 pF and 9 pF cascoded capacitors the tracking error at slow_cold rose from 7.3 to 13.8 mV, because a 5 V/us edge draws 90 uA through the pMOS-side capacitor against a branch current of 61 uA.
   More branch current cured the slewing but lowered the class-AB idle current, and a larger floating pair to restore it loaded the gate nodes and raised L_eff at slow to 89 nH.
   The capacitors are 15 pF and 7.5 pF, which gives 6.9 mV at slow_cold.

MIM parts above the PCell's range
   The 12 pF cascoded capacitor was one instance, above the 8 pF that the kit's MIM PCell draws.
   The compensation capacitors are now built from parts of 3.75 to 5 pF.

Dead amplifier passing the loop bench
   With the forced inductor current the output sits at twice the reference into 50 ohm whether the amplifier works or not.
   With IB_AMP open the output pair's floating gates still draw 2 to 9 mA, which lies inside the biased range at four points, so a supply-current check alone cannot show a dead amplifier.
   Each point now also needs the amplifier's own supply current in range, 0.3 V of gate room on GP and GN, and at least 20 dB of loop gain at 10 kHz.
   A scratch copy with IB_AMP open printed -180 degrees and -100 dB at all 11 points at tt.

Power stage
-----------

Dead time too short
   The first cut fed the big gates straight back into the break-before-make gating, so the dead time was one gate and a driver chain, 0.5 to 0.7 ns.
   Each turn-off is now sensed through a one-sided RC (19.4 kohm rppd, 256 fF MIM) and an inverter.
   The dead time is 3.8 to 6.5 ns over the four corners (power bench).

Switch stress with a clamp alone
   With the package modelled, the inductor current moves from the PVDD bond wire to the PGND bond wire when the pMOS lets go, so PVDD - PGND rises while LX sits on the clamp (-0.38 V at -40 C).
   The pMOS saw 4.08 to 4.2 V with anything from 135 pF to 2 nF of decoupling.
   The incoming switch is now turned on as soon as LX has swung (``lx_low`` and ``lx_high_bar``, sensed at the stage before the last driver), and LX stops at -0.1 V at 69 mA.

Slow LX sense
   The first LX sense went through three-input gates with three pMOS in series, so ``lx_low`` took 0.7 ns and LX still reached -0.37 V.
   Two-input gates with the enable combined beforehand (``n_sense_bar``, ``p_sense``) are fast enough.

Gate kick at the hard edge
   The edge of the stage before the last driver couples through the last driver's gate-drain capacitance and lifted pgate about 60 mV above PVDD while LX was on the clamp, which gave 4.02 V gate to drain at the fast corner.
   A half-size last driver did not help, because its on-resistance rose as its capacitance fell.
   The normal path of each gating gate is now small (a 16 um pull-up in the NAND, a 5 um pull-down in the NOR) while the LX-sense branches stay large, which gives 3.98 V.

Decoupling ringing with the bond wires
   400 pF of plain decoupling rang with the two bond wires, PVDD - PGND reached 3.83 V after the hard turn-on at the fast corner, and the runs slowed several times over.
   With all of it behind 2.2 ohm the rail dipped by 0.65 V at the turn-on.
   150 pF plain and 250 pF behind 1.3 ohm of rppd hold PVDD - PGND within 3.36 to 3.77 V at the fast corner.

Schottky clamp drop at cold
   Each kit Schottky cell carries 1360 ohm in its model, so 4000 cells still drop 0.36 V at 30 mA at -40 C.
   More cells gain about 15 mV a doubling and leak more (about 0.5 mA at 27 C and over 1 mA at 85 C), so the count is a trade against efficiency.

Schottky model loaded twice
   The kit's diode corner library already includes the Schottky model, so a second include of it in the configuration stopped every run with a parameter mismatch.
   The configuration does not include it again.

Power bench run time
   Three instances of the stage, each on its own package, took over 10 minutes at the fast corner.
   The bench now has one switching instance, and reads Ron where the inductor current passes +50 mA and -50 mA (0.832 ohm both ways for the nMOS at slow).

Threshold-to-LX delay after the power stage was rebuilt
   With the drawn comparator and the rebuilt power stage the delay on the fast ramp read 40.24 ns at slow against 40 ns, on the rising LX edge.
   The new stage's SW-to-LX rise took 9.7 ns, of which 7.5 ns was the break-before-make dead time set by the n-off RC.
   The n-off resistor is now 14.3 kohm instead of 19.4 kohm, which gives a dead time of 6.4 ns at slow and 3.6 ns at fast and a delay of 39.07 ns.
   The margin is under 1 ns.

Figures printed by meas
   ngspice's meas prints ``name = value`` lines, which the sign-off read as figures.
   Every meas in the benches writes to /dev/null, and each result is preset to a failing value, because a failed meas keeps its old value.

Comparator and bias
-------------------

Latching window too slow on a ramp
   The first comparator set its window with a cross-coupled pMOS latch of ratio 1.1 on the folded cascode.
   Its static window was right (12.9 mV), but on the 0.04 mV/ns ramp LX had not moved 75 ns after the threshold.
   Before the flip the off-side latch node sits near VDD and has to slew about 1 V on roughly 100 fF with only the growing imbalance current, about 9 nA/ns, so the passage takes about 150 ns however fast the latch regenerates afterwards.
   The window now comes from a current of about 1.2 uA (1/17 of the tail) that the output state steers into one folding node, so h = 4 n UT atanh(IH / It), which still follows absolute temperature.
   The cross-coupled load stays at ratio 0.6, as a gain boost that never latches.
   The delay is now 24.6 to 31.9 ns on the fast ramp and 26.9 to 35.7 ns on the slow one over the four corners (comp_delay).

Systematic offset from the second stage
   The second-stage mirror tripped with very different drain voltages on its two sides, which gave 1.4 mV of systematic offset.
   The mirror is now 1 um long, and the first buffer inverter has a weak pMOS so it trips near the mirror's diode voltage.
   The systematic offset is below 0.1 mV at every corner.

Random offset of the comparator
   Short sinks and small loads gave an offset sigma of 1.25 mV against the 1 mV target.
   Sinks of 12/16 um and loads of 3/3 um bring it to 0.85 to 0.88 mV over 30 samples at each corner (hysteresis bench), at a cost of about 8 ns of delay.

Timestep too small at the comparator trip
   Up to 10 of 30 mismatch samples of the hysteresis bench stopped with "timestep too small" at the moment the steered current snaps over, nearly always naming the bias node NA, and only with the bias and the power stage both present.
   The steering switch on the SW side floated for one stage delay, so both switches are now driven from the first buffer stage through at most one small inverter, and the steering node has its 20 fF wire load.
   That left one sample at the fast corner.
   The trip is decided by nanoamps on small nodes, so the bench now runs with abstol = 1e-13 and vntol = 1e-7 and a 5 ns step limit, and all 120 samples run at the four corners.

Static thresholds by DC sweep
   The first delay bench found the static thresholds by DC sweeps, whose operating points stopped converging once the power stage had its break-before-make loop.
   The comparator benches now ramp both supplies over 1 us and find the thresholds by a slow triangle (about 0.015 mV of threshold error).

Negative inductor current at the rising LX edge
   With the output held at 1.6 V, a full-window ramp at 0.015 mV/ns left the inductor current at -13 mA by the rising edge, so LX rose during the dead time and the delay read short at the slow corner.
   Each slope now crosses a threshold only from 3 mV before to 3 mV after, and moves at 0.1 mV/ns between the thresholds, so the inductor current at every rising edge is 62 to 161 mA (printed as il_at_rise_min_ma).

Start-up bench blind to a dead start-up branch
   A supply ramp couples enough charge into the beta multiplier to start it in simulation even with the start-up device removed, so a ramp alone cannot show a dead start-up branch.
   The bench adds a run from the zero-current state.
   That run first also preset the start-up node itself, which started the core whatever the start-up branch did, and a pull-up with its gate on VDD still settled in 4.4 us.
   The start-up node is now left free, and the same fault prints settle_us = 1000.

Bias current at slow process with fast resistors
   At the crossed corner ss with bcs resistors and capacitors, 3.0 V and 85 C (``make crossed``, outside CI) the bias settles but ends at 30.9 uA, 54% above its 20 uA design value.
   The beta multiplier's current goes as 1 / (mu Cox R^2), so the low resistor and the low hot mobility both raise it.
   The start-up bench's band of 20 uA +-50% then prints settle_us = 1000.
   It is not mended yet and stands in ``signoff/pending``.

Comparator falling trip after the wire loads left the cell
   The drawn comparator gets its capacitance from extraction, so its three estimated wire loads were taken out of the schematic.
   With only that change the falling trip on the slow ramp at slow_cold went from 22.1 to 36.0 ns, and with the sinks stacked and the pair split into units it reached 48.6 ns, still inside 70 ns.
   The 20 fF on the steering node probably helped the steered current change sides, but this was not proven.
   On the extracted netlist the falling trip is 35.7 to 37 ns, with 14 fF of wiring on that node.

Comparator delay of the first drawn core
   The first layout gave 53.6 ns on the fast ramp at slow_cold once extracted, against 40 ns.
   The cascodes sat at the far end of the row from the loads and the input pair's row was 150 um wide, so the output nodes O1 and O2 carried 37 to 47 fF and the folding nodes 51 to 55 fF.
   The cascodes now sit beside the sinks and under the loads, the pair has 10 um fingers (a row of about 95 um) and the tracks run at 1.0 um pitch.
   O1 and O2 fell to 25 fF and the folding nodes to 45 fF, and the extracted delay is 36.6 ns at slow_cold and 38.1 ns at slow.

Sense bench vectors lost at the next operating point
   Vectors made with ``let`` after an ``op`` were gone after the following ``op``, so the gain ratio read an unavailable vector.
   Every vector of the sense bench is now made before the first analysis.

Whole modulator
---------------

Operating point at the fast corner
   With every block present, the operating point of the tracking and quiescent benches failed at the fast corner (gmin and source stepping both failed, the result was NaN).
   Any one block removed let it converge, so it is the sum of several stable states (comparator, break-before-make gating), not a faulty block.
   Raising gmin steps helped the whole modulator but broke the loop bench's points.
   A 1 Tohm shunt from each node (``rshunt``) serves every bench.

Timestep too small at an LX edge
   The switching bench at the fast corner stopped at 2.9 us with "timestep too small" on a hard LX edge.
   ``trtol=1`` (the default is 7) holds the step to the truncation error more tightly and carries it through, at about twice the run time.

Whole-modulator benches from the zero state
   The tracking, switching and quiescent benches used to start from an operating point that ngspice only reached by its transient fallback.
   They now ramp both supplies from zero over 1 us with BUCK_EN following, through 1 nH and 50 mohm on every supply and ground pin, and the envelope holds its mean until 2 us.
   The whole power-up is therefore in the run, and VOUT overshoots its 1.6 V target by about 0.2 to 0.3 V before it settles (``powerup_overshoot_mv``).
   The tracking bench at tt takes about 3.5 minutes on one thread instead of 45 s. The share of the bond wires, the longer run and the power-up in that was not separated.

Start-up fault blind to the drawn bias
   Once the bias simulated its extracted layout, the planted start-up fault, which patched only the schematic, no longer reached the simulated netlist.
   The LVS mismatch it caused also left the extracted netlist without its inner net names, so the start-up bench stopped on its initial conditions and the fault caught nothing.
   The fault now puts the same slip in the schematic and in the layout script and rebuilds the layout, and the startup row prints 1000.

Bench time-outs on a loaded machine
   With other simulations running beside a whole sign-off run, three of the four switching runs passed their 15-minute time-out and the switching rows gave no value.
   The tracking and switching time-outs are now 40 minutes and those of loop, comp_delay and power 20 minutes.

Edge counter
------------

Pin beside the ring's via stack
   The first flow run placed CLK on Metal3 at the left edge, 0.1 um from the via stack that joins a Metal1 row to the TopMetal1 ring.
   The detailed router spent 25 iterations on that one spacing error before it cleared, and routing took 136 s of the 208 s flow.
   The pins are now kept to the top and bottom edges, where the ring has no via stacks, and routing takes 80 to 107 s with no error left.

Hold slack at the fast Liberty corner
   With a hold margin of 0.1 ns in the flow's repair, the routed counter kept 0.093 ns of hold slack at the fast corner with the 5% derate.
   The margin is now 0.25 ns, which leaves 0.246 ns at the fast corner and 0.951 ns at the slow one, at a cost of 0.8 ns of setup slack at the slow corner (12.261 to 11.488 ns).

First window of the bounds test
   The bounds test expected four edges in every window of a 2 MHz train against 2 us windows, but the first window after reset release loses the synchroniser's latency and held three, so the RTL and the reference model agreed and the test failed.
   The bounds are now judged from the second window on, and the first window is still checked against the model.

Counted window in the switching post script
   The post script first closed the LX window one clock period before the counter's last clock edge.
   An edge sampled first by the window's second-to-last clock edge reaches the count two edges later, in the next window, so the window closes two periods before the last edge.
   The tt run was not affected, because its nearest LX edge lies 0.21 us inside the window.

A vector named done in the switching deck
   ``let done = v(done_level)`` in the control section gave a vector of 6 points rather than the transient's length, and wrdata refused to write the table.
   The column is named count_done.

Clock of the co-simulation
   A 50 MHz pulse source sliced by an adc_bridge tripled the time points of an 8 us test deck (12,433 against 4,263), because every corner of the pulse is a breakpoint.
   The clock is a d_osc digital source, which leaves the analog time steps alone.

Averaged model
--------------

Operating point of each analysis
   The linear stage's characterisation first put all seven copies (response, impedance, class AB, headroom and slew) in one deck with an op, two AC runs and a transient.
   Plain op failed on every copy set, and each analysis repeated the transient operating point, so the deck took 3 minutes at tt.
   The regulating copies are now one deck with one op and one AC sweep from 10 kHz to 10 MHz (23 s), and the headroom and slew copies another with a transient only (17 s).

Amperes in the coil at the start of the comparator deck
   The comparator deck held its output at 1.6 V with a constant source while the supplies ramped from zero.
   At t = 0 that source drove about 2 A back through the LX clamp into the unpowered PVDD, and the coil took some 10 us to shed it, so at slow and slow_cold the delay ramps found LX stuck high and printed the failing 1000 ns.
   A start from the zero state (uic) instead stopped with "timestep too small" at the damping node at the fast corner.
   The output source now ramps with the supplies, and the coil starts at zero at every corner.
   The project's own comp_delay bench holds the same constant source but waits over 20 us before its first delay ramp, which hides it.

A model parameter ignored without an error
   The first model card named the class-AB bias i_class_ab while the model still had two older parameters for it, and ngspice only warned "unrecognized parameter" and ran on with their defaults.
   Every run of the characterisation now fails on that warning.

Reference file for the envelope
   ngspice 45 refused ``pwl file=...`` on a voltage source, and a source that included 40,000 PWL points took 9.5 s for a 20 us run against 0.23 s for XSPICE's filesource, because of its per-point search and breakpoints.
   The envelope deck reads the reference through filesource, whose lack of breakpoints needs the step limit held at the file's step.

Delay search of the envelope error
   The first error search took 15 s on 40,000 samples, because each coarse delay walked the whole reference.
   The reference is now resampled once on a uniform grid for the coarse scan, and the fine stage is a golden-section search over the best coarse step (3.5 s).
   A gain error also shifts the best-fit delay (gain 1 against twice the reference moved it from 40 to 42 ns), which is how the definition behaves with the mean kept.

Loop gain data for the datasheet
   ``wrdata loop_gain_$&index.dat`` failed with "no such variable" and wrote a file named ``loop_gain_``, and ``loop_gain_{$&index}.dat`` works.

Envelope plot of the datasheet
   The first plot of the model on both envelopes showed two periods of each and came to 104 kB, over the datasheet's 100 kB for a picture, so it now shows the last period of each (87 kB).
   It was also drawn but never copied to ``doc/``, because the generator's list of the plots that it owns did not name it, and the text pointed at a missing file. The list now holds it.

CI time
-------

CI over 30 minutes
   The first clean-clone CI with the model, the agreement bench and the counter took 34.6 minutes on 8 cores (228 CPU-minutes), with SIGNOFF PASS on both configurations.
   The 120 hysteresis samples took 27 to 33 s each, and the agreement bench (about 9 minutes a corner) started only after them, so it set the end of the run.
   The hysteresis triangle now runs at 1 mV/us only from 1.5 to 10.5 mV of either sign, where every trip lies, and at 10 mV/us elsewhere (26 us instead of 56 us). A trip outside those bands prints a window of 0. At tt and slow_cold the 60 samples gave the same windows as before within 0.1 uV.
   The model's five characterisation decks run side by side, each with its own folder and one ngspice thread, and the agreement bench starts its transistor run beside them.
   Listing the longest benches first in the configuration did not change the order of the runs, which follows the order of the rows.
