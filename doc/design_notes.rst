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

Sustained slope of the linear stage
   The slew bench steps the output from 0.8 to 2.4 V and back with the PA load and the coil's 32 mA held, so the stage crosses from sinking 16 mA to sourcing 16 mA on the way up.
   Before any change the 20 to 80% slope up was 5.55, 7.33, 8.46 and 10.08 V/us at slow_cold, slow, tt and fast, and the slope down 18.0, 19.2, 25.1 and 32.7 V/us (slew bench, extracted core).
   Rising, the first stage can only deliver twice its branch current, about 120 uA at slow_cold, into 22.5 pF of cascoded Miller capacitance.
   Falling, the pMOS cascode cuts off and frees its 15 pF, which is why that direction was faster.
   More branch current alone would take about 560 uA at slow_cold and break the 4 mA quiescent limit, so the stage got a slew booster that adds current only under a large error.

Slew booster, first attempt: pull on GN
   The booster is a degenerated pMOS pair on VREF and FB_GATE whose two sides each feed a threshold sink 12.5% above their half of the tail, so nothing flows at DC.
   The excess was mirrored 40 times into a pull on GN for a rising output and 16 times into a push on GP for a falling one.
   The falling slope rose to 45.7 V/us at slow_cold, but the rising one reached only 11.2 (slow_cold), 15.7 (tt) and 18.1 V/us (fast).
   The error that reached the pair was too small, because the big input pair bootstraps its own gate: with one side off the tail follows FB_GATE, the 3 pF of gate drops out of the divider, and the flat 4 pF over 1 pF divider passed 0.8 of a fast output step to FB.
   The divider is now 10 pF over 7 pF, which passes 0.59 of a step with the gate bootstrapped and 0.5 without, at 12 pF more MIM.
   With that divider and an 80-times pull on GN the rising slope reached 26.5 (slow_cold) to 37.4 V/us (fast).

Slew booster, second attempt: ringing with the booster on
   A 10 mV reference step halfway up a 12.7 V/us ramp (booster bench) overshot by 47% at slow_cold, and the ramp itself climbed in 60 MHz stairs.
   The loop bench with the booster biased on (its rising sink at 7 of 9 fingers, the standing 200 uA cancelled by a source into GN) gave 12 degrees and 1.5 dB at 50 mA sunk and 5.8 dB at idle, at slow_cold.
   An ideal 3.8 mS from the input error into GN alone gave 3 degrees at 50 mA sourced and into GP alone 18 degrees, so any current injected at a gate node bypasses the shaping of the cascoded compensation.
   Halving the mirror ratio with twice the pair current, to move the mirror's pole up, still overshot by 40%.
   A 40 ns RC low-pass on the booster's inputs kept it stable but let a full step overshoot by 337 mV, and left the booster off on the ramp.

Slew booster, third attempt: pull at the cascode sources
   The rising pull now goes equally to both cascode sources, FOLD_R and MIRROR_R, where the first stage's own current enters (20 times each), and the falling push stays on GP (8 times).
   In the loop bench an ideal 2.5 mS injected that way kept 56 degrees and 8.7 dB at slow_cold, and an ideal 0.8 mS push on GP raised the margins at every point.
   The sustained slope is 31.7, 41.8, 49.5 and 58.2 V/us rising and 48.0, 57.8, 67.6 and 80.4 V/us falling at slow_cold, slow, tt and fast, with at most 2.9% overshoot on either step (slew bench).
   On the 12.7 V/us ramp the 20 mV step overshoots by 9.7, 2.6, 18.6 and 15.3% (worse direction) with 69 to 122 uA in the rising booster (booster bench), inside the 23% that 45 degrees of phase margin gives.
   At the loop bench's DC points the booster is off: phase margin at least 56.0 degrees, gain margin at least 11.7 dB (12.5 dB before, slow_cold), L_eff 32.7 to 67.9 nH (36.0 to 73.4 nH before).
   The quiescent current rose from 3.60 to 3.73 mA at tt (quiescent bench), and the offset spread over 120 samples is -2.23 to 1.84 mV (offset bench).
   The tracking error is 3.75, 6.46, 6.86 and 3.33 mV at tt, slow, slow_cold and fast (4.29 mV at tt before).
   The power-up overshoot of the tracking bench fell from 329, 262, 304 and 404 mV to 103, 53, 32 and 81 mV at tt, slow, slow_cold and fast.

Efficiency cost of the booster
   The tracking bench's efficiency moved from 64.84 to 64.45% at tt, 66.24 to 65.93% at slow, 72.66 to 72.38% at slow_cold and 64.38 to 63.85% at fast (extracted core).
   The 0.53 points at fast are over the half point that a repair may cost here.
   The booster's pair and threshold reference draw 120 uA, which is 0.43 mW at 3.6 V and about 0.3 points at fast.
   The rest was not separated, and the booster's current on the sine was not recorded.
   A threshold reference of a quarter of the current would give back about 0.1 point.

Booster bench that never turned the push on
   The booster bench's 12.7 V/us fall left the push at 1.1 uA at fast, 6.2 uA at tt and at most 22 uA at slow_cold, and its conducting check looked at the rise only, so the fall passed as "booster conducting" with the push off.
   The bench now adds a 25 V/us fall with its 10 mV step 24 ns into the ramp, after the push conducts, and checks the pull on the rise and the push on the 25 V/us fall for at least 10 uA from the step to the end of the judged span.
   Every case also runs with the coil at 0, where the stage sources the whole load.
   At slow and slow_cold with the coil's 32 mA the 25 V/us fall crosses over during its level span, and the step reaches only 16.2 and 15.3 mV, so the step check accepts 12 to 25 mV.

Slew booster, fourth attempt: a weaker, earlier push
   On a 25 V/us fall with the coil at 0 the push at 8 times its diode rang at about 100 MHz for four cycles as it turned on, and at fast the slope went 43, 14, 36, 18 and 31 V/us (booster bench, tt and fast, extracted core).
   An ideal 2.69 mS from the input error into GP, the push's transconductance at fast, left 37.9 degrees at 0.4 V and 50 mA sourced and 9.2 dB at 0.8 V and 50 mA sunk (loop bench with injection, fast, schematic lin_amp).
   The push is now 4 times its diode, and the same check keeps at least 66.3 degrees and 11.1 dB at every point and corner.
   With the push off, a 12.7 V/us fall with the coil at 0 overshot by 27.2% at fast, a ring of the main loop at about 20 MHz (booster bench, extracted core).
   Halving the push alone (28.4%) or pushing through the mirror instead (32.2%) did not mend it.
   The push's sink now sits 6.25% above its half tail instead of 12.5%, so the push carries 14 to 21 uA on that fall and the overshoot is 14.5%.
   The threshold reference is 20 uA instead of 40 uA, and the tracking efficiency rose by 0.05 to 0.09 points (64.50, 65.98, 72.44 and 63.89% at tt, slow, slow_cold and fast, tracking bench, extracted core).
   The falling slope is 38.5, 44.9, 53.7 and 65.0 V/us at slow_cold, slow, tt and fast (48.0 to 80.4 before), because the weaker push gives less current on a full step (slew bench, extracted core).

Slew booster, fifth attempt: the pull below gm1
   The pull at 20 times its diode was 4.7 to 6.6 mS beyond its dead zone, and at fast above gm1 at the same corner.
   An ideal transconductance of that size from the input error, split between the two cascode sources, left 47.0 to 48.6 degrees but only 5.0 to 6.5 dB of gain margin at the 50 mA sourced points and the BUCK_EN-low idle point (loop bench with injection, every corner, schematic lin_amp).
   The pull is now 16 times its diode, 3.7 to 5.3 mS or 0.63 to 0.69 of gm1 at the same corner, where gm1 is one input device's own transconductance at the operating point (5.7 to 7.6 mS, booster_gm bench).
   The same check then gives at least 48.8 degrees and 6.1 to 7.4 dB (loop bench with injection).
   At each corner, gm1, the pull and the push are 6.51, 4.37 and 0.85 mS at tt, 5.73, 3.83 and 0.62 mS at slow, 5.99, 3.74 and 0.85 mS at slow_cold and 7.60, 5.25 and 1.37 mS at fast (booster_gm bench, schematic lin_amp, bias extracted).
   The worst points with the pull injected are 51.1 degrees and 6.8 dB at tt, 48.8 degrees and 7.4 dB at slow, 51.6 degrees and 6.5 dB at slow_cold and 50.0 degrees and 6.1 dB at fast, and with the push injected 66.3 degrees and 12.1 dB, 66.5 degrees and 12.8 dB, 68.7 degrees and 13.0 dB and 66.9 degrees and 11.1 dB (loop bench with injection, same corners).
   Ten decibels with the pull conducting would take a pull of about 0.2 gm1, which would leave the rising slope far below 25 V/us, so the pull-on state is judged by the booster bench's transient instead, as the overshoot that 45 degrees gives.
   The rising slope fell from 31.4 to 26.8 V/us at slow_cold, and is 34.4, 40.7 and 47.3 V/us at slow, tt and fast (slew bench, extracted core).
   The small step on the 12.7 V/us rise now overshoots by 10.4% at tt (18.5% before, booster bench, extracted core).

Operating point of the booster sweep at fast
   With the pull at 16 times, the booster sweep's DC analysis at fast failed its first point at 0.79 V ("timestep too small" at the bias), although the operating point at 0.8 V converged.
   Both sweeps now start at 0.8 V and run away from it, and gm1 is read as the input device's own transconductance at the operating point, because near zero error the closed loop moves the error by only a fifth of the reference step and the pair's differential current over it read 5.9 to 7.4 mS at fast depending on the point.

Booster conducting at rest
   With both threshold sinks drawn at 7 fingers, 35 uA against the 40 uA half tail (planted fault booster_threshold), the booster conducts at rest, and its pull and push carry 175 uA together at tt (quiescent bench, schematic lin_amp).
   The quiescent current then fell to 3.52 mA and the output rose to 1.620 V, so the quiescent row does not see it.
   The loop's gain margin fell to 7.2 dB and its phase margin to 41.5 degrees at tt (loop bench), the booster bench read 31.4% at tt with the pull at 20 times, and one of 30 offset samples reached 16.3 mV.
   The quiescent bench now prints the booster's output current at rest, and the row booster_idle holds it to 1 uA at every corner (0.08 to 4.2 nA without the fault), so the fault costs four runs of 25 s instead of four loop runs of 2.5 to 5 minutes.

MIM parts above the PCell's range
   The 12 pF cascoded capacitor was one instance, above the 8 pF that the kit's MIM PCell draws.
   The compensation capacitors are now built from parts of 3.75 to 5 pF.

Dead amplifier passing the loop bench
   With the forced inductor current the output sits at twice the reference into 50 ohm whether the amplifier works or not.
   With IB_AMP open the output pair's floating gates still draw 2 to 9 mA, which lies inside the biased range at four points, so a supply-current check alone cannot show a dead amplifier.
   Each point now also needs the amplifier's own supply current in range, 0.3 V of gate room on GP and GN, and at least 20 dB of loop gain at 10 kHz.
   A scratch copy with IB_AMP open printed -180 degrees and -100 dB at all 11 points at tt.

Gain margin at the class-AB handover
   The loop bench took the stage at idle and at +-50 mA only, where the gain margin was 11.8 dB or more.
   A sweep of i_lin from -30 to +30 mA at the three references (scratch copies of the loop bench with only the point list changed, four corners, schematic lin_amp) found it least between +4 and +16 mA sourced, and 15 dB or more while sinking.
   The bench's fifteen handover points (4, 6, 8, 12 and 16 mA sourced at each reference) gave 9.12 dB at slow_cold (VREF 0.4 V, +6 mA) and 9.81 dB at fast (VREF 0.4 V, +12 mA), against 10 dB (signoff sim, loop bench).
   Cause: while the pMOS sources, the nMOS output falls to about 0.1 mA, and its gate GN is held only by XMABN of the class-AB pair, which carries the whole 60 uA branch.
   XMABN's 0.46 mS with an estimated 1.7 pF on GN puts a pole near 43 MHz in the half of the first stage's signal that reaches GP through it (slow_cold, +8 mA), and the loop phase fell from -146 to -273 degrees between 30 and 100 MHz.
   First attempt: a capacitor from GP to GN, to carry that half past XMABN.
   On the handover points 2 pF gave 11.55 dB at slow_cold and 11.97 dB at fast, and 3 pF gave 12.34 and 12.78 dB, with the phase margin within 0.3 degrees of its earlier value (scratch copies of the loop bench).
   With 3 pF the loop bench itself failed at fast (and scratch copies of its unloaded point): at the unloaded point (PA and buck off) the operating-point transient stopped at its first step ("timestep too small", at the power stage's gate node), at every size from 2 to 4 pF, and also with optran's supplies ramped over 1 us.
   A transient from ngspice's own operating point at that point stayed flat, so the stage is stable there and the failure is the start from zero.
   Second attempt, kept: 230 ohm of rppd in series with the 3 pF, its zero near 230 MHz. The start then passes with 130, 230 and 550 ohm.
   The loop bench now gives 12.26 dB at slow_cold, 12.71 dB at fast, 14.74 dB at tt and 16.38 dB at slow, and a phase margin of at least 51.3 degrees (signoff sim, loop bench, 26 points).
   L_eff moved from 48.02 to 47.94 nH at tt and from 55.70 to 55.54 nH at slow_cold.
   At the five crossed corners the loop gives at least 13.17 dB and 47.8 degrees (make crossed, rerun on this netlist beside make coils; doc/crossed_corners.rst).
   The rows around it moved little at the four corners (signoff sim, schematic lin_amp, against the CI run of fed67d8 and, for the booster, signoff sim of 713315d): the rising slope at slow_cold from 26.8 to 26.7 V/us, the booster's worst overshoot from 14.43 to 15.26% (fast, fall, coil at 0), the tracking error at tt from 3.07 to 3.16 mV, while the efficiency at tt stayed at 66.85%.
   The offset samples moved (worst at fast from -2.23 to -2.52 mV) because the two new parts take mismatch draws and shift the seeded draws of the devices after them: with both parts shorted at their own terminals the offset bench at fast gave the same -2.52 mV.
   The listed misses did not worsen: with the pull injected (make injection) the idle and +-50 mA points give 9.1 to 10.3 dB against 6.1 to 7.4 dB before, and the handover points 7.4 to 9.4 dB against 4.8 to 6.4 dB without the capacitor. The phase margin with the pull fell from at least 48.8 to at least 46.8 degrees at the idle and +-50 mA points, a drop of 4%, and is 41.4 to 47.1 degrees at the handover points against 39.9 to 45.3 without the capacitor; the hot efficiency at hot_high is 57.23% against 57.24% (corners/crossed.toml, tracking bench).
   With 26 points the loop bench took 155 to 172 s a corner, four corners side by side.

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

Switch stress at ss, 3.6 V and -40 C
   The power bench at ss, 3.6 V, -40 C with wcs passives (crossed corner slow_cold_high, schematic) read 4.031 V against the 4.0 V stress row, the pMOS drain to source at the falling LX edge with 72 mA.
   LX fell at about 4 V/ns once the pMOS let go, and the LX sense turned the nMOS on only after LX had reached the low clamp, 0.36 V below PGND, while the bond wires lifted PVDD - PGND to 3.67 V.
   The LX sense branches and the gates that enable them are now twice as wide, and the incoming switch is on 0.4 ns after LX passes half supply (power bench, slow_cold_high, schematic).
   On a hard edge the outgoing switch lets go against the inductor current, and LX waits on a clamp for the whole dead time at the ripple's valley (32 mA on the low clamp, 24 mA on the high clamp in the power bench).
   The stress there is the supply plus the clamp's steady drop (3.61 V and 0.37 V at slow_cold_high), and a shorter dead time would not lower it, because LX reaches that drop 0.2 ns after the switch lets go.
   The power bench now reads 3.984 V at slow_cold_high, 3.968 V at fast, 3.859 V at hot_high, 3.620 V at tt, 3.351 V at slow and 3.389 V at slow_cold, against 4.031, 3.985, 3.935, 3.680, 3.378 and 3.454 V before (schematic).
   The margin at slow_cold_high is 16 mV.

Gate charge injection at the hard edge
   At the end of the n-to-p dead time the last pull-up of pgate released its channel charge into pgate as it turned off, which lifted pgate 25 mV above PVDD while LX sat on the low clamp and gave 3.995 V gate to drain (power bench, slow_cold_high, schematic).
   A dummy pMOS of half that device's area, with source and drain on pgate and its gate on p_drive1, takes the charge back out, and the gate-drain voltage now lies within 2 mV of the drain-source voltage at every corner (power bench, schematic).
   A 24 um p_drive1 pull-down and an n-off resistor of 13.8 instead of 14.3 kohm keep the SW-to-LX delays from growing, and they moved by -0.02 to -0.38 ns at every corner (power bench, schematic).
   The threshold-to-LX delay at slow read 38.98 ns on the fast ramp and 41.11 ns on the slow ramp, against 39.05 and 41.17 ns before (comp_delay bench, slow, extracted core, before the ramps were scaled to the new RS).

Clamp leakage against the hard edges
   The clamp facing the other rail leaks 0.525 mA at tt, 0.961 mA at slow, 2.623 mA at 3.6 V and 85 C, and 0.028 to 0.157 mA at -40 C (static deck of one 4000-cell clamp at each corner's supply).
   The leakage scales with the cell count, while the drop at 30 mA at ss and -40 C is 0.353, 0.372, 0.395 and 0.427 V for 8000, 4000, 2000 and 1000 cells.
   With 3000 and 2000 cells on each clamp the power bench reads 4.0015 and 4.078 V at slow_cold_high (schematic, with the faster LX sense), so both clamps stay at 4000 cells.
   The high clamp cannot shrink alone, because the power bench's -50 mA half puts it on the same kind of hard edge at 24 mA (3.982 V at slow_cold_high).
   A scratch stage that held the outgoing gate near its threshold through the dead time kept LX off the clamps (3.875 V at slow_cold_high with 4000 cells), but its SW-to-LX delays grew to 9.2 and 13.2 ns against 6.6 and 9.1 ns, and it was not kept.
   That hold, with a gate that still swings fast, is the route to fewer clamp cells.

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

Coil current at the start of the delay bench
   The comp_delay bench held its output at 1.6 V with a constant source while both supplies ramped from zero over 1 us.
   At t = 0 that source drove 1.95 to 2.32 A back through the LX clamp into the unpowered PVDD, which lifted LX to 4.0 to 4.6 V at the end of the supply ramp, and the coil took 8 to 10 us to shed the current.
   The first delay ramp comes 45 to 51 us into the run, long after the coil had settled, so no delay showed it.
   The output source now ramps with the supplies, as in the comparator deck of the model, and the coil current stays within 31 uA of zero over the first microsecond at every corner.
   On the extracted comparator and bias with the power stage's schematic, no delay moved by more than 0.02 ns (comp_delay bench, four corners).
   The fast-ramp delay (delay_fast_ns) reads 34.25, 39.07, 37.14 and 30.05 ns before and 34.24, 39.07, 37.15 and 30.05 ns after at tt, slow, slow_cold and fast.
   The slow-ramp delay (delay_slow_ns) reads 35.33, 41.22, 39.73 and 29.69 ns before and 35.33, 41.21, 39.73 and 29.70 ns after.
   The static window stays at 12.81, 14.69, 10.36 and 10.91 mV, and il_at_rise_min_ma at 103.7, 67.3, 77.4 and 131.8 mA.
   The inductor current at the four measured edges lies between 67 and 257 mA at every corner and moved by less than 0.02 mA.

Timestep too small in three hysteresis samples
   With the bench's source resistors at the 200 ohm of the new RS, three of the 120 hysteresis samples at fast (7, 28 and 29) stopped with "timestep too small" at ns2, a node inside the bias's start-up pull-up stack, during the triangle (clean-clone CI run of c2f7715, extracted core), so the hysteresis and window_spread rows had no value there.
   A 4 ns step limit carried those three through (10.88, 10.67 and 10.57 mV), but in the next clean-clone CI run (7b2189c) three others stopped at the same node instead (tt samples 1 and 16, fast sample 27).
   The bench's sources are back at 170 ohm with the 5 ns step, the netlist with which every CI run before the RS change finished all 120 samples. The trip is static, and at slow_cold sample 10 the window read 9.96443 mV with 200 ohm against 9.95849 mV with 170 ohm.
   The stops come from the tight absolute tolerances on a node that carries a fraction of a microamp, not from the comparator, and they were not pursued further.

Sense gain bounds for a larger RS
   The sense_gain row holds the replica's copy ratio r to what keeps f = Vout (VDD - Vout) / (VDD L dI), with dI = 500 h / (RS r) + VDD td / L, within 0.7 to 3.5 MHz, and it was derived for 160 ohm with the specification's window of 8 to 18 mV and a delay of 20 to 60 ns.
   For the 198 ohm of RS the same equations with that window allow r only up to 1.108, while the samples reach 1.197 (sense bench, fast, sinking, 30 samples, extracted core).
   The window now has a floor of its own, row window_spread (at least 9.5 mV at 3.0 V over the corners and 30 samples, 9.96 mV at least in the last CI run), and the derivation with it and the specification's 18 mV gives 0.512 to 1.315.
   The upper bound is taken and the lower stays at 0.63, so both bounds are the same or tighter.
   The delay rows' ramps scale with RS, from 0.04 and 0.015 to 0.05 and 0.0186 mV/ns, and the delay hardly moved with them (33.84 against 34.21 ns at tt, comp_delay bench, extracted core).

Sense fault after the RS change
   The planted sense fault halved RS (resistor halves at half their length), and with 198 ohm that left 99 ohm, where the model's efficiency at tt read 60.69% against the 60% row (agreement bench, extracted core with the fault), so the fault was no longer caught.
   The slip is now a dropped digit (0.8 um instead of 2.8 um, 69 ohm), and the model then reads 54.02% at tt (agreement bench with the fault), so the row fails again.

Window floor row too tight at the crossed corners
   The first window_spread row also had a ceiling of 16 mV, but make crossed gave 16.22 mV at slow_fast_passives (hysteresis bench, extracted core).
   The ceiling feeds only the lower sense_gain bound, which stays at 0.63 with the specification's 18 mV as well (0.512 derived), so the row now holds the floor alone.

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
   The power stage has since been rebuilt with LX-sensed turn-on, Schottky clamps and last edges near 1 ns, and the default tolerance now carries every whole-modulator bench through at the fast corner.
   Rerun with the default, the tracking deck read 3.748 against 3.749 mV and 64.454 against 64.453% at tt and 3.340 against 3.335 mV and 63.79 against 63.85% at fast, in 154 s instead of 267 s at tt and 191 s instead of 302 s at fast.
   The power and comp_delay decks at fast, the loop deck at three corners and four hysteresis samples moved by at most 0.05 ns, 0.03 degrees and 1.3 uV, and the configuration no longer sets trtol.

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

Loss budget on the sine
   The tracking bench prints where the drawn power goes over its 5 to 9 us window, from the ids of the output pair and the switches, the clamps' main-path current, the VDD pin current and the node voltages, with the rest taken by difference (tracking bench, schematic power stage and amplifier, extracted core).
   Before the efficiency work, at tt, 88.94 mW was drawn and 57.37 mW reached the load (64.50%). Of the 31.57 mW lost, the output pair took 22.98 mW (11.69 sourcing and 11.29 sinking), the rest of VDD and VDD_LV 4.98 mW (1.51 mA), clamp leakage 1.72 mW, the switches 1.00 mW, the coil 0.32 mW, and gate drive, LX charge and bond wires 0.58 mW.
   At fast (63.80%) the 32.62 mW lost split into 24.87 mW in the output pair, 5.35 mW quiescent, 0.56 mW leakage, 0.81 mW in the switches, 0.37 mW in the coil and 0.67 mW of rest.
   At tt, 3.6 V, 85 C (crossed corner hot_high, 55.15%) the 46.68 mW lost split into 28.55 mW in the output pair, 6.52 mW quiescent, 9.39 mW leakage, 1.22 mW in the switches, 0.36 mW in the coil and 0.65 mW of rest.
   The load swing alone, carried class B beside an ideal buck, costs 10.43 mW at tt (11.99 at fast, 11.97 at hot_high). The ripple and the coil's lag added 10.52 mW (9.94, 13.71), and the current through both devices 2.03 mW (2.94, 2.87).
   While the buck runs, the current through both devices averages 0.61 mA at tt, and the pair reaches its class-AB idle only at the crossovers (1.7 mA at 0.97 V and 2.7 mA at 2.24 V at tt).
   Forward conduction of the clamps in the dead time stays at or below 0.003 mW.
   After the first attempt, at tt, 85.86 mW was drawn and 28.48 mW lost: 19.90 mW in the output pair (10.42 swing, 7.20 ripple and lag, 2.28 through both devices), 4.93 mW quiescent, 1.71 mW leakage, 1.07 mW in the switches, 0.33 mW in the coil and 0.54 mW of rest (tracking bench, extracted core, before the power-stage changes, which moved the efficiency by less than 0.01 points).
   At hot_high the output pair's ripple and lag fell from 13.71 to 9.49 mW and the efficiency rose from 55.15 to 57.24%, while the 9.31 mW of leakage stayed (make crossed, final design).

Direction of ids in reverse conduction
   The first loss split read the nMOS switch at -0.34 mW at tt (tracking bench, schematic power stage, extracted core), because the PSP model reports ids as positive from the terminal at the higher potential, also while the nMOS switch conducts from PGND up to LX.
   The split takes |VDS| times ids for every MOS, which gives 0.34 mW for that switch and 1.00 mW for both.
   ngspice reports the current of a resistor inside an instance with m for all m copies (0.525 mA through the 40 clamp copies at 3.3 V reverse, 27 C, checked against a series source), so rsmain's current is not multiplied again.

Efficiency at every corner, first attempt: RS of 198 ohm
   The ripple band at 1.6 V (49.1 mA at tt, switching bench) was wider than the 32 mA load swing of the sine, and the output pair's ripple loss was the largest line of the budget that a design change can reach.
   The window cannot carry a cut, because it already reaches 9.96 mV at slow_cold over the samples, and the threshold-to-LX delay barely follows the sense ramp.
   RS rose from 160 to 198 ohm (each rppd half 2 um by 2.8 um instead of 2.2 um, redrawn).
   With the power stage unchanged, the tracking bench then gave 66.83, 67.31, 75.05 and 66.03% at tt, slow, slow_cold and fast, against 64.50, 65.98, 72.44 and 63.80% before (extracted core), and the output pair's ripple loss at tt fell from 10.52 to 7.20 mW.
   The switching bench at fast_slow_passives (ff, 3.6 V, -40 C, wcs passives), which sets the top of the frequency range, gave 2.71 MHz with 32.8 mA of ripple (extracted core, no samples). At tt the ripple is 41.3 mA and the frequency 1.99 MHz.
   A larger RS is held back by the sense_gain bound (comparator section), not by the frequency.

Efficiency at every corner, second attempt: fewer clamp cells
   The clamp facing the other rail leaks 1.72 mW at tt and 9.39 mW at hot_high (tracking bench's split), and fewer cells were tried against the stress rows.
   3000 cells a clamp gave 4.0015 V and 2000 gave 4.078 V on the power bench at slow_cold_high against the 4.0 V row, so both clamps stay at 4000 cells (power stage section).
   Half the leakage gone would give about 60.0% at hot_high (57.24% with 9.31 mW of leakage, tracking bench, make crossed, extracted core), still short of 65%, and it would need the gate hold described in the power stage section.

Switch stress above the supply is dead-time conduction
   LX falls more than 0.1 V below PGND for about 2.8 ns before a rising edge on the tracking bench at fast and 4.4 ns before every rising edge at slow_cold_high, while the low clamp carries the coil current (schematic power stage, extracted core).
   Only PVDD to LX (VDS of the pMOS switch) and pgate to LX (its VGD) exceed the die's supply by more than 0.1 V for any real time: 1.86 and 1.61 ns a cycle on the tracking bench at fast, 4.41 and 4.01 ns at slow_cold_high, and 2.85 and 2.48 ns on the switching bench at fast. VGS never does.
   The largest VGD is 3.98 V on the tracking bench at slow_cold_high, 0.68 V over the 3.3 V oxide rating, and VDS reaches 3.98 V there, 1.3 V under BVDSS.
   The longest are 5.96 ns a cycle of VDS and 5.23 ns of VGD on the switching bench at slow (clean-clone CI run of c2f7715), where the dead time is longest, and 4.79 and 4.05 ns on the tracking bench at slow_fast_passives (make crossed).
   A 0.25 ns largest step moved the tracking figures at fast by under 0.003 ns (scratch copy of the deck).

Co-simulated counter over coils and corners
   The switching bench with the counter in Icarus ran with 6.8 and 15 uH at tt and with 10 uH at the four locked and five crossed corners (make coils, extracted core), and no run was voided.
   COUNT equalled the rising LX edges of its window in every run.
   On the design before the efficiency work a scratch copy of the 6.8 uH run at tt with the counter's output delay back at 1 ns did not void either, and it gave the same figures with three more time points, so the void needs a rare step pattern.
   d_cosim cuts a step back only when a counter output lies more than its output delay before the step's end (ngspice's cfunc.mod of d_cosim), so with 5 ns against the 2 ns step limit no step is cut, and tests/cosim_deck.test keeps the delay above the deck's step limit.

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

Co-simulation stopped by a rejected step
   With the slew booster in the linear stage, the switching bench at tt stopped at 7.51 us with "time reversal ... in Icarus Shim VPI", where the counter's window closes (clean-clone CI run of the first commit with the booster).
   When Icarus produces an output at a time that the analog step has already passed by more than d_cosim's output delay, d_cosim cuts the step back to just after that time.
   The next time the solver accepted was 7.5096 us, below the output's time, and Icarus, which had already run to 7.51 us, cannot step back.
   Declaring the counter irreversible did not help.
   The counter's d_cosim now has an output delay of 5 ns, longer than the deck's 2 ns step limit, so an output is always passed on at once and no step is cut.
   The counter's outputs reach the analog side about 5 ns after their clock edge, which the post script's reading of COUNT half a clock period after DONE already allows for.
   On the same deck the run went through and gave the same figures to the last printed digit (1.6710 MHz, count 8 against 8 LX edges).
   The runs with other coils and at the crossed corners are not done.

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

Switching energy booked as a current
   The model added the switching rate times the switching energy per cycle to the supply current, so the energy cost VDD times what it should.
   At slow the card's 1.677 nJ at the model's mean rate of 1.22 MHz on the 1 MHz sine is 2.04 mW, and the model drew 6.13 mW for it.
   The energy now enters the supply current divided by VDD.
   With that change alone the model's efficiency on the sine rose from 62.89% to 65.68% at tt and from 63.78% to 66.81% at slow, against 64.84% and 66.24% for the transistors (sine deck of the model bench on the cards of the model runs, agreement bench, extracted core).
   The model bench now also runs the model in the power deck's setup, with the window set for the deck's 2 MHz and the output at the deck's level, and compares its stage loss with the deck's.
   It reads 4.831 mW against 4.851 mW at tt (-0.42%), and -0.58%, -0.72% and -0.31% at slow, slow_cold and fast (model bench).
   With the energy booked as a current again the check reads +61.8% at tt and +34.8% at slow, so a gap beyond 10% fails the bench.

LX clamp leakage booked per cycle
   The power deck took the stage's static power with LX held at 1.6 V and counted the rest of the loss at 2 MHz, less the conduction, as switching energy.
   While the buck runs LX sits at a rail, and the Schottky clamp facing the other rail sees the whole supply.
   The stage then draws 0.52 mA at tt and 0.96 mA at slow with LX at either rail, against 16 uA and 61 uA with BUCK_EN low at 1.6 V.
   The old static copy was enabled with SW low and LX held at 1.6 V, so the LX sense gate conducted from rail to rail with its input at mid-supply, 0.74 mW at tt and 0.62 mW at slow, which it does only during an edge.
   A static deck now holds the stage with BUCK_EN low at 1.6 V, as the quiescent current does, and with SW high and low and LX left to the switch that is on, so that the leakage returns through that switch to the supply pin.
   The model draws duty * i_static_high + (1 - duty) * i_static_low beyond the quiescent current, 0.509 mA each at tt and 0.898 mA each at slow.
   The switching energy is the loss less this static power and the conduction at the deck's LX duty, 0.656 nJ at tt (1.149 nJ before) and 0.554 nJ at slow (1.677 nJ before).
   The model's efficiency on the sine fell from 65.68% to 64.97% at tt and from 66.81% to 65.80% at slow, because the leakage is now drawn at any switching rate (sine deck of the model bench).

Switching rate on the envelope
   The model switched at the DC rate VOUT (VDD - VOUT) / (VDD L dI) all along the 1 MHz sine, 1.47 MHz on average at tt and 1.22 MHz at slow.
   The transistors switch once per envelope period there, with four rising LX edges from 5 to 9 us in the tracking deck of the agreement bench at tt and at slow, because the 32 mA load swing is smaller than the ripple band and the loop locks to the envelope.
   Over one cycle the sensed current rises by dI at (VDD - VOUT) / L - s_load for a load slope s_load and falls back by dI, so the rate is D ((VDD - VOUT) / L - s_load) / dI, which is D (1 - D) VDD / (L dI) at the local duty D.
   The model now takes that rate at its own smooth duty, which gives the DC rate at D = VOUT / VDD and no switching where the duty saturates.
   At 1.6 V DC the model switches at 1.665 MHz at tt against 1.671 MHz on the switching bench (tt, extracted core), and at 1.416, 1.860 and 1.960 MHz at slow, slow_cold and fast (model bench).
   On the sine it averages 1.002 MHz at tt, 0.767 MHz at slow, 0.951 MHz at slow_cold and 1.282 MHz at fast.
   The rate is an operating-point variable of the compiled model, because OpenVAF exposes a module variable that carries a desc attribute and ngspice reads it as @nmodulator[frequency].
   The model's efficiency on the sine rose from 64.97% to 65.19% at tt and from 65.80% to 65.99% at slow.
   The agreement gap fell from 1.95 to 0.35 pp at tt (model 65.19%, transistors 64.84%) and from 2.46 to 0.25 pp at slow (65.99% against 66.24%), on the agreement bench with the extracted core.

Slew read from a kick
   The large deck took slew_up and slew_down as the largest derivative of the output on a 0.8 to 2.4 V step, with the coil holding the low level's 16 mA, so the stage never crossed over and the figure read the first nanoseconds of the step.
   With the slew booster in the stage the cards carried 116.0 and 128.6 V/us at tt and 79.6 and 105.9 V/us at slow_cold (model bench).
   The deck now holds the coil at 32 mA into the PA load, so that the stage sinks 16 mA at 0.8 V and sources 16 mA at 2.4 V, and writes the output and the stage's own current, taken through a 0 V source at its output, as a table.
   The characterisation takes the 20 to 80% slope of each direction with measure::step_response, and fails if i_lin does not change sign in the step's direction.
   slew_up and slew_down now read 49.35 and 67.75 V/us at tt and 31.59 and 48.13 V/us at slow_cold (large deck, extracted core).
   The model's error on the 5 MHz envelope went from 0.151% to 0.154% at tt and from 0.196% to 0.214% at slow_cold, and on the 10 MHz envelope from 0.349% to 0.414% and from 0.768% to 1.046%.
   Its efficiency on the sine stayed at 64.88% at tt and 72.82% at slow_cold (model bench, model).
   The deck now runs five copies for 1.3 us, which took 54 s at tt beside other runs.

Current limit through crossover
   The model had no limit on the rate of the stage's current through crossover.
   To find whether the current or the slope binds, the large deck also steps a heavy copy, 25 ohm with the coil at 64 mA, which swings twice the current through crossover in the same step.
   Its slope is 48.62 and 58.70 V/us at tt and 29.78 and 43.72 V/us at slow_cold, 1.5 to 13% below the PA copy's, while its current changes 1.5 to 1.9 times as fast (2.14 and 2.38 A/us against 1.43 and 1.56 A/us at tt, 1.19 and 1.79 A/us against 0.63 and 1.10 A/us at slow_cold, large deck, extracted core).
   On the PA load the slope binds and i_lin follows it.
   A coil current stepped in 1 ns from 48 to 16 mA at 1.6 V moved i_lin at 4.6 to 5.4 A/us, and one from 64 to 0 mA at 10.2 to 12.5 A/us, in proportion to the step, so the stage shows no limit of its own below that (scratch copy of the large deck on the same netlists, tt and slow_cold).
   The model now holds the rate of its r_out + L_eff branch current with a tanh limit in each direction, current_slew_up and current_slew_down, at the heavy copy's rate, which is the fastest change through crossover that the step shows.
   A limit at the PA copy's rate would slow the step a second time, and with it the model read the heavy copy's rise at 15.8 V/us at slow_cold against 29.8 V/us for the transistors.
   With the heavy copy's rates the model reads the PA copy at 47.7 and 60.9 V/us at tt and 30.6 and 45.1 V/us at slow_cold, and the heavy copy at 47.4 and 56.9 V/us and 29.3 and 42.9 V/us (model on the large deck's steps, cards of the model runs).
   Lifting the limit moves the model's envelope errors by less than 0.001 points at both corners (envelope decks of the same runs).

Slope limit on a small step
   The slope limit is a tanh on the pole pair's demanded slope, so the model is symmetric and linear on small steps.
   The transistors are not.
   The large deck's small copy, 1.5 to 1.7 V through crossover, rises at 8.26 V/us and falls at 15.31 V/us at tt, and at 6.01 and 16.12 V/us at slow_cold, where the model gives 11.97 and 12.12 V/us and 10.06 and 10.31 V/us (large deck, extracted core, and model on the same step).
   On reference ramps of 2.5 to 20 V/us at slow_cold the output lags by 45 to 338 mV rising and by 35 to 231 mV falling, against 35 to 299 mV and 33 to 280 mV for the model (scratch copy of the large deck, and model on the same ramps).
   The rise fits a main path that saturates and a booster that adds current with its lower transconductance beyond its dead zone.
   The fall is faster than the pole pair's own linear response, which no shape of a limit on the slope can give.
   Both would take a loop bandwidth that depends on the direction of the error, which the AC characterisation does not measure.
   The small copy's slopes are therefore printed as slew_small_up_v_per_us and slew_small_down_v_per_us for a check and are not used.
   On the same model runs the transistors read 0.638% at tt and 1.166% at slow_cold on the 5 MHz envelope, against 0.155% and 0.217% for the model over the same span.

Transistors on the 5 MHz envelope
   The envelope rows were taken on the model alone, so an optimistic model could pass the binding row, as the slope read from a 20 ns kick once did.
   The model bench now also runs the whole modulator on transistors, with the tracking bench's package, supply ramps, coil and PA, on the model's own 5 MHz envelope file at its 1 ns step.
   The run starts beside the characterisation, and the bench prints its error (envelope_error_transistors_pct) and the transistors' error less the model's over the same span (envelope_gap_pp).
   A run of the hold and three periods took 8.5 CPU-minutes at tt, so the transistors run the hold and two periods, and both errors are taken over those two periods, from 2.0 to 9.6 us.
   On that three-period run the transistors read 0.638% over the first two periods and 0.635% over the last two.
   VOUT overshoots the 1.40 V hold level by 24 mV (slow_cold) to 104 mV (fast) during the supply ramp and stays within 15 mV of it from 1.5 us on, so the power-up has settled when the envelope starts.
   The model's error over the new span (envelope_error_model_span_pct) lies within 0.003 points of its error over the last two of three periods.
   The transistors read 0.638%, 0.729%, 1.166% and 0.560% at tt, slow, slow_cold and fast, the model 0.155%, 0.237%, 0.217% and 0.181% over the same span, and the gap is +0.48, +0.49, +0.95 and +0.38 points (model bench, extracted core).
   The transistor run costs 5.4 to 8.0 CPU-minutes, the most at fast, and the bench took 5.5 to 8.3 minutes on a lightly loaded machine, where its characterisation and model runs finish within 1.5 minutes.
   Most of the gap lies on the steepest rise, 12.5 V/us into the 2.4 V crest, where VOUT trails its target by up to 31 mV at tt, 48 mV at slow and 74 mV at slow_cold, and the model by at most 7 mV.
   At fast VOUT trails there by 25 mV and then overshoots the crest by 21 mV.
   At slow_cold VOUT also dips about 40 mV further for some 10 ns as it passes 1.3 V on that rise, once in each period.
   On average VOUT sits 3.8 to 6.7 mV below twice the delayed reference on the transistors and 0.8 to 2.6 mV below it on the model.
   VOUT stays between 0.85 and 2.42 V over the span at every corner, with no clipping at either rail.

Slope from reference ramps
   The model's slope was the 20 to 80% slope of a 1.6 V step, where the slew booster is at full drive, and on the 5 MHz envelope it never bound.
   It now has the stage's two paths: the main path holds the pole pair's demanded slope softly to its own slew in each direction, and the booster adds boost_gain times the lag beyond its dead zone (softplus, 10 mV knee).
   A ramps deck drives five stage copies with the PA load and the coil at 32 mA on output ramps of 2.5, 5, 10, 15 and 25 V/us through 1.6 V each way, and the lag is twice the reference less the output where the output passes 1.6 V.
   The fit uses the steady-ramp relation after taking off the drop across L_eff into the PA (about 1 ns times the slope) and the model's own excess over steady state on the same ramps (up to 20 mV on the 25 V/us rise).
   The model's lags then lie within 1 to 5 mV of the transistors' up to 15 V/us and within 21 mV at 25 V/us (model bench at every corner, extracted core and model, with the booster as it was before its push was halved).
   The fall stays close to the pole pair's linear response up to 25 V/us, so the ramps do not resolve the falling main slew, and the fit places it at its bound, the full step's slope, at tt, slow_cold and fast.

Booster left unsaturated in the model
   With a full drive of the full step's slope less the main path, the model read the rising full step at 34.3 V/us against 49.6 V/us on the transistors at tt (large deck and model on the same step).
   Without the cap it reads 41.4 V/us, with the ramp lags unchanged within 13 mV, because on a step the booster's pair sees more error than the output's lag shows.

Current limit removed
   current_slew_up and current_slew_down were the voltage slope over the heavy copy's 25 ohm, so they and the drop state are gone, and L_eff carries dI/dt again.
   The large deck's coil copy steps the coil current from 48 to 16 mA in 1 ns at 1.6 V and back, and i_lin changes at 4.77 and 5.40 A/us at tt, 3.97 and 4.38 at slow, 4.61 and 4.87 at slow_cold and 5.76 and 6.95 at fast (large deck, extracted core), far above the 0.6 to 1.6 A/us that the PA load asks on a full step.
   The stage therefore shows no current limit of its own, and the coil copy's rates are printed as a record.

Transistors on the 5 MHz envelope with the ramp-fitted model
   The transistors read 0.638, 0.728, 1.166 and 0.559% at tt, slow, slow_cold and fast, the model 0.721, 0.967, 1.449 and 0.593% over the same span, and the gap is -0.08, -0.24, -0.28 and -0.03 points, against +0.48, +0.49, +0.95 and +0.38 before (model bench, extracted core and model, booster as before its push was halved).
   The model's 10 MHz error rose from 0.414 to 1.942% at tt and from 1.046 to 3.354% at slow_cold (model bench, model).
   Its efficiency on the sine is 64.79% at tt and the agreement gap 0.339 points (agreement bench, tt, model and extracted core).
   With the final booster (push at 4 times, pull at 16 times) the transistors read 0.693, 0.820, 1.325 and 0.591%, the model 0.835, 1.102, 1.612 and 0.651%, and the gap is -0.14, -0.28, -0.29 and -0.06 points at tt, slow, slow_cold and fast (model bench, clean-clone CI run of 97aa04e, extracted core and model).
   The model's 10 MHz error is then 2.34, 2.94, 3.69 and 1.87%, inside the 4% stretch at every corner.

Model slower than the transistors on a small step
   On the 1.5 to 1.7 V step the transistors rise at 8.27, 7.03, 6.01 and 9.77 V/us and the model at 7.31, 5.76, 4.93 and 10.21 V/us at tt, slow, slow_cold and fast (large deck, extracted core, and model).
   The transistors hold about 5 V/us for some 50 ns at 60 to 80 mV of lag at slow_cold, where a steady ramp needs about 100 mV for 5 V/us, so a slope set by the lag alone is pessimistic in a short transient.
   At slow the model's envelope error stayed at 0.92 to 1.03% over five choices of slope parameters that fit the ramps, against 0.23% for the pole pair alone (model on the 5 MHz envelope, card of the model bench run).
   On a ramp the transistors' lag peaks at the 1.6 V crossing, by about 10 to 20 mV at 10 V/us at slow, and averaging it over 1.4 to 1.8 V moved the model's envelope error at slow by only 0.02 points.

Switching rate beside the transistors' edges
   The model's rate on the 1 MHz sine was 1.002 MHz at tt and 0.767 MHz at slow, where the transistors switch once per envelope period, and no row compared the two.
   The agreement bench now counts the transistors' rising LX edges through half the supply from 5 to 9 us of the sine and divides them by the 4 us window, which is how the model's mean rate counts the cycles whose switching energy it draws.
   The transistors give four edges, 1.000 MHz, at tt, slow, slow_cold and fast (agreement bench, extracted core), against 1.0016, 0.7660, 0.9487 and 1.2832 MHz from the model's rate deck (agreement bench, model, before the ramp-fitted slope and the halved push).
   A rate error df costs df e_switch of supply power, so the row switching_rate_agreement holds the difference to 0.3 MHz, a tenth of the 3-point efficiency agreement taken as 0.3% of the 92 mW drawn at fast, where e_switch is largest (0.785 nJ).
   The model's mean on the sine is 0.60, 0.54, 0.51 and 0.65 of its DC rate at tt, slow, slow_cold and fast, while the transistors lock to the envelope, so the agreement at tt is a coincidence and the margin at fast is thin.

Loop at fast slips on the 1 MHz sine
   A copy of the tracking deck run to 16 us at fast (scratch run, extracted core) shows edge spacings of 0.96 to 0.99 us, with an extra 0.40 us cycle after 8.79 us, about 1.09 MHz from 2 to 16 us.
   The 5 to 9 us window holds four edges, but 9 to 13 us holds five, so a slip inside the window would read 1.25 MHz.

CI time
-------

CI over 30 minutes
   The first clean-clone CI with the model, the agreement bench and the counter took 34.6 minutes on 8 cores (228 CPU-minutes), with SIGNOFF PASS on both configurations.
   The 120 hysteresis samples took 27 to 33 s each, and the agreement bench (about 9 minutes a corner) started only after them, so it set the end of the run.
   The hysteresis triangle now runs at 1 mV/us only from 1.5 to 10.5 mV of either sign, where every trip lies, and at 10 mV/us elsewhere (26 us instead of 56 us). A trip outside those bands prints a window of 0. At tt and slow_cold the 60 samples gave the same windows as before within 0.1 uV.
   The model's five characterisation decks run side by side, each with its own folder and one ngspice thread, and the agreement bench starts its transistor run beside them.
   Listing the longest benches first in the configuration did not change the order of the runs, which follows the order of the rows.

CI over 30 minutes with the slew and envelope benches
   The first clean-clone CI with the slew booster, the slew and booster benches and the transistors on the 5 MHz envelope took 37.4 minutes on 8 cores and 250 CPU-minutes (user and system time of the whole run).
   On one thread at tt, the characterisation took 3.5 minutes, the transistors on the envelope 5.4 minutes, the tracking deck 4.5 minutes, the switching deck 6.6 minutes, the loop bench 4.4 minutes, comp_delay 4.2 minutes and a hysteresis sample 15 s.
   The default truncation tolerance (above), a 4 us operating-point transient in the loop bench, a 4 mV/us coarse triangle in comp_delay and a 2 ns step for the transistors on the envelope bring these down.
   The booster bench uses two linear stages with their loads instead of two whole modulators (48 s instead of about 5 minutes a corner).
   That CI ran 12 to 14 ngspice runs at once on the 8 cores, because each of the two benches that characterise started its six decks side by side beside its transistor run, and the model bench took 13.4 minutes of wall time for about 9 minutes of CPU.
   The decks now run two at a time, so a bench holds at most three runs.
   The row model_efficiency now reads the model's efficiency as the agreement bench prints it (the same model on the same sine), so the sense fault reruns the shorter bench.
   With these changes the clean-clone CI of 154130f took 28.8 minutes on 8 cores and 205 CPU-minutes, against 31.7 minutes and 206 CPU-minutes for the run before the last two changes, which only shortened the model bench and the fault phase.
   The 180 CPU-minute aim is missed by 25 minutes.
   On one thread at tt the tracking deck now takes 2.6 minutes and the switching deck 5.4, the transistors on the 5 MHz envelope took 6.3 before their step was doubled, and the 120 hysteresis samples take about 26 minutes in all.
   The two benches that characterise still spend 3.5 minutes each on it at every corner, because benches share no results, and the tracking deck runs in the tracking bench and again in the agreement bench.

CI over 30 minutes with the booster in both directions and the ramp fit
   The first clean-clone CI with the booster bench's two coil cases, the ramps deck in both benches that characterise and the booster fault on the loop bench took 45.4 minutes on 8 cores and 277 CPU-minutes, with SIGNOFF PASS on both configurations.
   Its fault phase alone took 10.5 minutes, because the booster fault reran the loop bench at every corner (4.5 CPU-minutes a corner) after every other bench had finished.
   The fault now fails the row booster_idle on the quiescent bench, 25 s a corner, and the next clean-clone CI, of 97aa04e, took 31.2 minutes and 221 CPU-minutes, with a fault phase of 3 minutes.
   The 30-minute aim is missed by 1.2 minutes and the 180 CPU-minute aim by 41 minutes.
   The clean-clone CI of 8af0740, which adds only documents to 97aa04e, gave the same figures in every row in 34.2 minutes and 242 CPU-minutes, so the run time varies by about 10% between runs on this machine.
   Against the run of 154130f (205 CPU-minutes) the booster bench costs about 8 CPU-minutes more (eight runs of 1.5 to 1.7 minutes instead of four) and the ramps deck with the model's ramp runs about 1.5 CPU-minutes at each corner in each of the two benches that characterise.
   The largest users are still the model bench (the transistors on the 5 MHz envelope and the characterisation, 9 to 11 minutes of wall time a corner), the 120 hysteresis samples, the four switching runs and the agreement bench.

CI time with the loss split, the ratings times and the window floor
   The clean-clone CI run of c2f7715 took 31.4 minutes on 8 cores and 218.6 CPU-minutes (user and system time of the whole run), with SIGNOFF FAIL on the models configuration because three hysteresis samples gave no value (comparator section).
   The run of 7b2189c, with the hysteresis step at 4 ns, took 40.3 minutes and 282.6 CPU-minutes and failed the same way at three other samples. How much of its extra time the shorter step took was not separated.
   The run of 2fa2126, with the hysteresis bench back on its 170 ohm sources, gave SIGNOFF PASS on both configurations in 37.0 minutes and 262.2 CPU-minutes, against 31.2 minutes and 221 CPU-minutes for 97aa04e before this work.
   The run of c2f7715 had the same benches and took 218.6 CPU-minutes, so the time varies by about a fifth between runs on this machine.
   The 30-minute aim is missed by 7.0 minutes and the 180 CPU-minute aim by 82. The model bench, the 120 hysteresis samples, the four switching runs and the agreement bench are still the largest users, and this work added no bench to CI.

Planted fault's build lost the kit's bond-pad code
   The clean-clone CI run of a7d2e4d failed at the planted fault sense_resistor_short: its build (``make layout`` on a patched copy) stopped in the kit's PCell library with "No such file or directory: '/tmp/bondpad_code_pre.py'".
   The library writes its preprocessed bond-pad code under that one name in the temporary folder, imports it and deletes it, and the two planted faults that draw the layout (startup_pullup_gate and sense_resistor_short) build side by side, so one build can delete the file just before the other imports it.
   Every KLayout run of the Makefile now has a temporary folder of its own (``TMPDIR``).
   Four builds started at once in four clones passed with the new command, and so did twelve with the old one, so the race is rare and these runs do not show it.

Transistor runs at trtol 1 beside XSPICE devices
   The switching deck (the counter's d_cosim, its bridges and its clock) and the transistors on the 5 MHz envelope (the envelope's filesource) hold XSPICE A devices, and ngspice then lowers trtol from 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices" in their logs).
   Both ran at the tight truncation tolerance that the configuration had dropped (timestep too small at an LX edge, above).
   In the clean-clone CI run of 2fa2126 the transistors on the envelope took 67,722 time points and 916 s at tt for 9.6 us, where the tracking deck took 22,096 time points for 9 us (scratch run of that CI's netlists).
   The switching deck of that CI at tt took 53,119 time points and 553 s, and 28,972 and 317 s with its counter taken out, which leaves no A device (scratch runs side by side).
   ``set xtrtol=7`` in both decks keeps the default. The transistors on the envelope then took 36,809 time points and 340 s at tt (signoff sim, extracted core).
   Against the CI run of 2fa2126 at tt, fsw_mhz moved from 1.9886 to 1.9893 MHz, ripple_ma from 41.259 to 41.244 mA, stress_v from 3.5780 to 3.5782 V, stress_vds_above_ns from 3.985 to 3.978 ns, vss_bounce_mv from 1.894 to 1.887 mV, envelope_error_transistors_pct from 0.7090 to 0.7103% and envelope_gap_pp from -0.1264 to -0.1251 pp, and the counter's count did not move.
   The coil sweep and the crossed-corner runs recorded in ``doc/`` were made at trtol 1, before this change.

Characterisation and tracking deck run twice a corner
   The model and agreement benches characterised the same cells at every corner, 7 to 8 minutes of one thread each, and the agreement bench ran the tracking deck that the tracking bench runs (clean-clone CI run of 2fa2126), because benches share no results.
   The first bench to ask now makes each of these runs in ``spec/shared/KIND/KEY`` and the others read it. KEY is a digest of the header, the netlists less their comment lines, the corner and the decks and scripts that make the run, so a bench never reads a run of another circuit or corner.
   The tracking bench is now the tracking deck and its post script behind ``bench/tracking.tcl``, which links the deck's table into the bench's own folder.
   ``tests/characterise.test`` covers a second reader, a changed netlist, another corner, a failed run, a claimant that ended without a result, a claim that never completes, a missing netlist, and a shared two-resistor deck that two benches read, that fails on an ngspice error and that fails on a missing figure.
   At tt (signoff sim, extracted core) the model and agreement benches run together printed every figure of the CI run of 2fa2126 again except the two that xtrtol moved, and the tracking and agreement benches run together printed every figure of the CI run of f57afae again.

Delay bench's schedule lost after its first pass
   The first cut of comp_delay in two passes built the delay pass's input from the schedule vectors after the static pass had run, and ngspice stopped with "TSTOP is invalid": a vector made with ``let`` belongs to the plot that is current, and the static pass's transient had made a new one, so the schedule was gone (signoff sim at tt, fast and slow).
   The schedule is now built in the const plot before either pass, where both see it. Its vectors are named ``ts`` and ``vs``, because a vector named ``v`` there would stand beside the ``v()`` of every node voltage in the measures.

CI time with xtrtol and the shared runs
   The clean-clone CI run of f57afae (xtrtol and the shared characterisation) gave SIGNOFF PASS on both configurations in 32.6 minutes on 8 cores and 220.5 CPU-minutes (user and system time of the whole run), against 37.0 minutes and 262.2 CPU-minutes for 2fa2126.
   The run of b52ecef, which also shares the tracking deck's run, gave SIGNOFF PASS on both configurations in 27.2 minutes and 181.1 CPU-minutes, with all six planted faults caught.
   Summed over its runs (each from its deck's writing to its log's last line, so a run that waits for a core counts its wait), the models configuration took 302 minutes in the run of 2fa2126 and 188 in the run of b52ecef.
   The switching decks fell from 36.5 to 23.0 of those minutes, the transistors on the 5 MHz envelope from 63.1 to 27.9, the characterisation from 57.7 (two benches) to 22.3, and the tracking deck from 40.6 (two benches) to 17.2.
   The largest users are now the 120 hysteresis samples (35.8 minutes, 17 s each, at the 5 ns step that the comparator's snap needs), the model bench, the four switching runs, the characterisation, the tracking deck and the loop bench.
   The fault phase took 2.6 minutes, most of it the sense fault's characterisation and tracking run at tt.
   The comp_delay deck ran its static thresholds (0.1 mV/us with BUCK_EN low) and its delay ramps in one transient of about 50 us at a 1 ns step, 3.7 to 4.5 minutes a corner in the run of b52ecef.
   The static pass now runs as a transient of its own at the coarse pass's 5 ns step, and the delay ramps in a second transient from a 3 us hold and a 10 mV/us rise to the top, at 1 ns, about 1.5 minutes a corner with three runs side by side.
   Against the run of b52ecef (signoff sim, extracted comparator and bias, schematic power stage), the delays moved by at most 0.09 ns (delay_slow_fall_ns at fast, 27.96 to 27.87 ns), the rows' figures delay_fast_ns and delay_slow_ns by at most 0.031 ns, the static window by at most 1.3 uV and il_at_rise_min_ma by at most 4 uA at the four corners.
   The clean-clone CI run of fed67d8, with the comp_delay deck in two passes, gave SIGNOFF PASS on both configurations in 21.4 minutes on 8 cores and 149.2 CPU-minutes, with all six planted faults caught. Its runs sum to 157 minutes, the comp_delay decks to 6.0 of them.
   Both aims, 30 minutes and 180 CPU-minutes, are met in that run, the second by 31 minutes.
   The largest users are now the 120 hysteresis samples (27.3 minutes of the runs' sum), the model bench (26.3), the characterisation (22.8), the four switching runs (20.1), the loop bench (17.5) and the tracking deck (15.5).
   A second clean-clone CI run, of 28c239d (which adds only the datasheet, the README and these notes to fed67d8), gave SIGNOFF PASS on both configurations with all six planted faults caught in 26.4 minutes and 171.2 CPU-minutes.
   A third, of 7f20ced (comments and these notes only), gave SIGNOFF PASS with all six faults caught in 28.3 minutes and 188.1 CPU-minutes.
   The same benches thus took 149 to 188 CPU-minutes in three runs on an otherwise idle machine, so the 30-minute aim holds in all three and the 180 CPU-minute aim in two of them; it is not met with margin. The hysteresis samples, the model bench and the characterisation are where the next cut would have to come from.

CI time with the loop's handover points
   The clean-clone CI run of 817d5c3, with the loop bench at 26 points, gave SIGNOFF PASS on both configurations with all six planted faults caught in 10.5 minutes on 8 cores and 72.1 CPU-minutes.
   It ran on a faster machine than the runs above (the 120 hysteresis samples summed to 12.3 minutes against 27.3), so its times do not compare with theirs.
   Its runs sum to 73 minutes. The loop bench took 13.4 of them (195 to 207 s a corner), against 17.5 of 157 in the run of fed67d8, and it is now the longest deck beside the hysteresis samples (12.3) and the model bench (12.0); the shared characterisation and tracking runs took 15.1.
