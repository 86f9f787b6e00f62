# leotrack

leotrack is an envelope-tracking supply modulator for the power amplifier of a cellular handset, built on IHP SG13G2 with the 3.3 V sg13_hv MOS devices.
A class-AB linear stage holds the PA rail at twice a 0.4 to 1.2 V reference envelope, and a buck in parallel carries most of the load current.
The buck is switched by a hysteretic comparator that watches the linear stage's output current through 1:500 replicas of the output pair, copied into ground-referenced rppd sense resistors.
It runs from 3.0 to 3.6 V over -40 to 85 C and tracks a 1 MHz envelope into 50 ohm || 100 pF through an external 10 uH inductor.

```
 VREF_IN ──┐                                             VDD          PVDD
           ├─[test_mux]── VREF ──[lin_amp x2]──GP,GN──┐   │             │
 VREF_DC ──┘    ▲ TEST_EN            │ VOUT           │   │   [power_stage]◄── BUCK_EN
                                     ▼                │   │     │    │  ▲ SW
                         VOUT ●──────┴──── 10 uH ─────┼───┼──── LX   │  │
                              │    (off chip, 0.25 ohm)│   │         PGND│
                     50 ohm || 100 pF (PA)             ▼   │            │
                                              [replica_sense]           │
                                                  SP, SN                │
                                                    └──►[hyst_comp]─────┘
                                                             └── SW_LV (1.2 V)
   [bias] ──► IB_AMP, IB_COMP                       VSS: analog ground
```

The switches and their drivers have their own supply and ground (PVDD, PGND), so the 200 mA edges of the switch gates stay off the analog ground to which the sense resistors, the comparator and the feedback divider are referred.
PVDD is tied to VDD on the board.

## Results

The whole modulator is in transistors, and the comparator, its sense resistors and replica mirror, and its bias are drawn and simulated on their extracted netlists.
The figures of the whole modulator come from the `signoff run signoff/leotrack.toml` that `.ci/run` made in a clean clone on 2026-12-20, one commit before the start-up fault was planted in the drawing too and the bench time-outs were raised (neither moves a figure).
The rows of the drawn core alone come from `signoff run signoff/leotrack_core.toml` on the final commit, the same day.
The corners are tt (3.3 V, 27 C), slow (ss, 3.0 V, 85 C), slow_cold (ss, 3.0 V, -40 C) and fast (ff, 3.6 V, -40 C).
"Extracted core" means that hyst_comp, replica_sense and bias run on their extracted layouts while test_mux, lin_amp and power_stage stay schematic with estimated wire loads.
Hysteresis, offset and the sense gain also run 30 fixed-seed mismatch samples at each corner.
The model rows and the datasheet are not built yet, and `signoff/pending` lists them.
The edge counter was added after that run, and its figures are in its own section below.

| Row | Limit | Worst | Where | View |
|---|---|---|---|---|
| Tracking error, 1 MHz sine, 0.8 to 2.4 V | at most 30 mV | 6.90 mV (4.29 mV at tt) | slow_cold | extracted core |
| Efficiency | at least 60% at tt | 64.8% | tt | extracted core |
| Efficiency at every corner (stretch) | at least 65% | 64.4%, missed | fast | extracted core |
| Inductor share of the load current | at least 80% | 91.7% | slow | extracted core |
| Switching frequency, 1.6 V into 50 ohm, from VREF_DC | 0.7 to 3.5 MHz | 1.41 to 1.98 MHz | slow, fast | extracted core |
| Hysteresis window, 3.0 V, 30 samples | 8 to 18 mV | 9.96 to 14.92 mV | slow_cold, slow | extracted core |
| Hysteresis window of the drawn comparator alone, 3.0 V | 8 to 18 mV | 10.38 to 14.71 mV | slow_cold, slow | extracted |
| Linear-stage offset, 3.0 V, 30 samples | within 15 mV | -1.75 mV | fast | schematic |
| Quiescent current, BUCK_EN low | at most 4 mA | 3.60 mA | tt | extracted core |
| Loop phase margin, 11 points | at least 45 deg | 59.2 deg | slow | schematic |
| Loop gain margin, 11 points | at least 10 dB | 12.5 dB | slow_cold | schematic |
| Bias settling after the supply ramp | at most 20 us | 0.45 us | slow | extracted |
| Drawn bias alone, settling | at most 20 us | 0.45 us | slow | extracted |
| Threshold-to-LX delay, 0.04 mV/ns (project row) | at most 40 ns | 39.1 ns | slow | extracted core |
| Threshold-to-LX delay, 0.015 mV/ns (project row) | at most 70 ns | 41.2 ns | slow | extracted core |
| Start-up branch current (project row) | at most 1 uA | 0.45 uA | fast | extracted |
| Switch on-resistance, pMOS / nMOS (project rows) | at most 1.5 / 1.0 ohm | 1.26 / 0.83 ohm | slow | schematic |
| Dead time (project row) | 2 to 10 ns | 3.63 to 7.43 ns | fast, slow | schematic |
| Switch and driver stress, tracking / switching / power (project rows) | at most 4.0 V | 3.97 / 3.95 / 3.99 V | fast | extracted core / extracted core / schematic |
| Analog VSS bounce, tracking / switching (project rows) | at most 10 mV | 2.60 / 2.52 mV | fast | extracted core |
| Output inductance at idle (project row) | at most 80 nH | 73.4 nH | slow | schematic |
| Sense gain over the nominal 1:500 copy, +-25 mA, 30 samples (project row) | 0.63 to 1.37 | 0.915 to 1.180 | fast | extracted |

The drawn core has zero DRC errors and matches its schematic in LVS (43 devices in hyst_comp, 10 in replica_sense and 22 in bias, with the shorted dummies dropped).

Figures printed beside the rows in the same run:

| Figure | tt | slow | slow_cold | fast |
|---|---|---|---|---|
| Inductor share of the load power (%) | 92.3 | 76.7 | 89.3 | 107.7 |
| Best-fit delay of the output (ns) | 13.4 | 18.2 | 17.2 | 8.7 |
| Inductor ripple at 1.6 V DC (mA) | 49.1 | 52.1 | 39.4 | 44.9 |
| Power-up overshoot of VOUT over 1.6 V, switching bench (mV) | 330 | 262 | 305 | 404 |
| Closed-loop \|Zout\| at 1.5 / 3 MHz (ohm) | 0.44 / 0.99 | 0.63 / 1.38 | 0.51 / 1.14 | 0.29 / 0.68 |
| PVDD - PGND bounce in the power bench (V) | 0.23 | 0.19 | 0.22 | 0.28 |
| Power-stage loss at 50 mA, power bench (mW) | 4.6 | 5.9 | 2.6 | 3.4 |

The class-AB idle current runs from 1.31 mA (slow_cold, 0.8 V out) to 2.70 mA (fast, 2.4 V out), from the loop bench's operating points, and L_eff is largest where it is lowest.
At 1 MHz the load swing (32 mA) is smaller than the ripple band, so the buck switches about once per envelope period and the linear stage carries the AC part of the load.
VOUT rises 0.26 to 0.40 V above its 1.6 V target during power-up before the linear stage takes hold, which a PA on this rail must tolerate.
The fast corner misses the 65% stretch row by 0.6 points, and that loss was not broken down further. The Schottky clamps on LX leak about 0.5 mA at 27 C and over 1 mA at 85 C.
The loop bench finds each operating point by a transient (`optran`), because the power stage's gate chains defeat gmin and source stepping, so sign-off notes a transient fallback for it; every point is checked for regulation, supply current, gate room and loop gain before its margins count.
`make plots` draws the tracking and switching waveforms at tt into `doc/`, and `tclsh doc/plots.tcl build/signoff/leotrack` draws them from a whole sign-off run. None is committed for this revision, because the plots of the first cut no longer show the circuit.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | Analog supply of the linear stage, comparator, sense and bias |
| VSS | ground | 0 V | Analog ground, reference of the sense resistors, comparator and divider |
| PVDD | supply | equal to VDD | Supply of the switches and their drivers, tied to VDD on the board |
| PGND | ground | 0 V | Ground of the switches and their drivers |
| VDD_LV | supply | 1.08 to 1.32 V | Supply of the comparator's last buffer stage and the edge counter |
| VREF_IN | input | 0.4 to 1.2 V | Reference envelope |
| VREF_DC | input | 0.4 to 1.2 V | DC reference for test |
| TEST_EN | input | CMOS, VDD domain | High selects VREF_DC |
| BUCK_EN | input | CMOS, VDD domain | Low holds both switches off and damps LX |
| VOUT | output | 0.8 to 2.4 V | PA rail, twice the reference |
| LX | output | -0.4 V to PVDD + 0.4 V | Switch node, to the external 10 uH inductor |
| SW_LV | output | CMOS, VDD_LV domain | Comparator state for the edge counter |

Each supply and ground pin is simulated behind 1 nH and 50 mohm of bond wire.

## Absolute ratings

The kit's process specification (sections 2.4 and 2.5) rates the HV MOS at VGS of 3.3 V at most, for L of at least 0.6 um (nMOS) and 0.5 um (pMOS), and gives a drain-source breakdown of at least 5.3 V.
The specification's supply reaches 3.6 V, so every device of leotrack must already carry 3.6 V, 0.3 V above that VGS rating.
The switches and their last drivers are drawn at the rated lengths.

| Rating | Value | Held by |
|---|---|---|
| VDD, PVDD against VSS, PGND | 3.6 V | specification's supply range |
| VDD_LV against VSS | 1.32 V | locked corners |
| Any terminal pair (VDS, VGS, VGD) of a switch or driver | 4.0 V | rows `switch_stress_tracking`, `switch_stress_switching`, `switch_stress_power` |
| LX against PVDD and PGND | -0.4 V to PVDD + 0.4 V | Schottky clamps, within the row above |
| Analog VSS against the board ground | 10 mV peak | rows `vss_bounce_tracking`, `vss_bounce_switching` |

The 4.0 V rating is the 3.6 V supply plus one clamp drop for the nanoseconds of dead time, and it stays 1.3 V below the kit's minimum drain-source breakdown.
The stress figure covers the switches and their drivers. The other blocks run between VDD and VSS and their devices are not measured for stress.

## Blocks

Each block is a hand-written SPICE subcircuit in `circuits/`, and `circuits/leotrack.spice` connects them with estimated wire loads (the kit's `cparasitic`) on the nets between blocks.

| Block | Function | Ports |
|---|---|---|
| test_mux | Transmission-gate 2:1 mux on the reference. TEST_EN high selects VREF_DC | VREF_IN, VREF_DC, TEST_EN, VREF, VDD, VSS |
| lin_amp | Folded-cascode first stage with a pMOS input pair, floating class-AB control, common-source output pair, cascoded Miller compensation and an rppd divider for a gain of 2 | VREF, VOUT, GP, GN, IB_AMP, VDD, VSS |
| replica_sense | One finger of each output device (1:500). The pMOS copy feeds RSP, the nMOS copy feeds RSN through a pMOS mirror. Both rppd resistors go to ground | GP, GN, SP, SN, VDD, VSS |
| hyst_comp | pMOS input pair in weak inversion folded into an nMOS cascode sink, window set by a steered current, three-stage buffer whose last stage runs from VDD_LV | SP, SN, IB_COMP, SW, SW_LV, VDD, VDD_LV, VSS |
| power_stage | pMOS and nMOS switches with tapered drivers and break-before-make gating, the incoming switch turned on as soon as LX has swung, Schottky clamps on LX and damped decoupling, all on PVDD and PGND. BUCK_EN low holds both switches off and closes a 2 kohm damping switch from LX to VOUT | SW, BUCK_EN, LX, VOUT, PVDD, PGND |
| bias | Beta multiplier with an rppd resistor and a start-up branch that turns itself off | IB_AMP, IB_COMP, VDD, VSS |

TEST_EN and BUCK_EN are static CMOS inputs in the VDD domain.
The power stage has a VOUT port for the damping switch.
Every MOS lies inside the HV model card's range (L of 0.45 um nMOS or 0.40 um pMOS to 10 um, fingers of 0.3 to 10 um), with long devices drawn as series stacks of separate instances.

## Drawn core

The comparator, its sense resistors and replica mirror, and its bias are drawn by `layout/core.py` from the kit's SG13_dev PCells (`make layout` writes `build/layout/{cell}.gds`).
The comparator's input pair is common-centroid in one row (A B B A B A A B) with dummies at both ends, the sinks and their diode sit side by side in one orientation, and the sense resistors and replica mirror are interdigitated between dummies.
Each cell has an nMOS and resistor row in a ptap1 ring and a pMOS row in an ntap1 ring, with one Metal3 track for each net, and every port is labelled on Metal3.
`signoff/leotrack.toml` gives the three cells their layout, so the hysteresis row and the tracking rows simulate their extracted netlists, and `signoff/leotrack_core.toml` checks DRC and LVS and simulates the drawn cells on their own.

| Cell | Size (um) | Devices matched by LVS | Extracted wiring (fF) |
|---|---|---|---|
| hyst_comp | 200.0 x 58.0 | 43 | 510 |
| replica_sense | 31.9 x 32.0 | 10 | 35 |
| bias | 128.4 x 44.0 | 22 | 181 |

![Drawn core](doc/core_layout.png)

The picture was drawn by `make layout-png`.

## Edge counter

The edge counter in `rtl/edge_counter.sv` is the only logic of leotrack, built on the kit's 1.2 V sg13g2 standard cells and supplied from VDD_LV.
It counts the rising edges of SW_LV over a window of WIN cycles of a bench clock.
SW_LV passes a two-flop synchroniser, and an edge counts where the synchronised line goes from low to high.
At the last cycle of each window COUNT takes the window's count, IN_RANGE is set if LO <= COUNT <= HI, and DONE is high for one clock cycle.
The next window begins on the following cycle, so back-to-back windows lose no cycle and no edge.
The count saturates at 255 and never wraps.

| Port | Direction | Width | Function |
|---|---|---|---|
| CLK | input | 1 | Bench clock, 50 MHz in the flow and the switching bench |
| RST_N | input | 1 | Reset, active low, asserted asynchronously and released on a CLK cycle |
| SW_LV | input | 1 | Comparator state, asynchronous to CLK |
| WIN | input | 16 | Window length in CLK cycles (0 gives 65536) |
| LO | input | 8 | Lower bound, inclusive |
| HI | input | 8 | Upper bound, inclusive |
| COUNT | output | 8 | Rising SW_LV edges in the last complete window, saturating at 255 |
| DONE | output | 1 | High for one CLK cycle when COUNT and IN_RANGE take a new window |
| IN_RANGE | output | 1 | LO <= COUNT <= HI for the last complete window |

WIN, LO and HI are held static while the counter runs, and reset clears every output.
The synchroniser holds the inverted line, so that its reset state reads high and a SW_LV that is already high at reset release is not counted.
An edge is sampled by the first clock edge after it and reaches the count two clock edges later, so an edge that arrives in the last two cycles of a window counts in the next one.

### Clock requirement

CLK must run at least four times the highest switching frequency, which is 14 MHz for the specification's 3.5 MHz.
Each high and each low phase of SW_LV must also last longer than one CLK period, so that the synchroniser samples it at least once.
At 14 MHz that holds for duty cycles of 25 to 75% at 3.5 MHz, while the modulator's duty cycle (VOUT over VDD) runs from 22 to 80%.
The design clock is therefore 50 MHz, which counts exactly for phases down to 20 ns.

### Verification

| Check | How | Row |
|---|---|---|
| Function | `tests/counter/edge_counter_tb.sv` in Icarus, run by `bench/counter_sim.tcl` (`make counter`) | `counter_failures` |
| Known outputs after reset | The same testbench, which counts every x or z output bit from the first reset on | `counter_unknowns` |
| Timing and routing | `flow/run.tcl` (`make flow`) through the stock OpenROAD flow, then STA of the routed counter | `counter_setup_slow`, `counter_hold_slow`, `counter_setup_fast`, `counter_hold_fast`, `counter_derate`, `counter_route` |
| Counting in the whole circuit | Co-simulation in the switching bench | `counter_agreement` |
| Bench sensitivity | Planted fault `tests/faults/counter_both_edges.patch`, which counts both edges | `counter_failures` must fail |

The testbench checks every window against a reference model that places each edge by its time against the recorded clock edges, not by the RTL's registers.
Its tests use edge trains of 0.5, 1, 2, 3, 3.5 and 4 MHz with random phase, period and duty (fixed seeds, each named after its test), six back-to-back windows each.
Further tests hold counts exactly at LO and at HI and one beyond each, saturate the count (about 280 edges against HI of 255 and 254), run windows of one and two cycles and of 65536 cycles, and count 3.5 MHz at a 14 MHz clock.
The reset test checks that reset alone clears the outputs before any clock edge, that a line high at reset release is not counted, and that a reset in mid-window clears the outputs.

The flow runs at 50 MHz with CORNERS = slow fast (the kit's 1.08 V, 125 C and 1.32 V, -40 C Liberty), 0.25 ns of clock uncertainty and a derate of 5% (early 0.95, late 1.05).
SW_LV is a false path into the first synchroniser stage, and the other inputs and the outputs take 20% of the period as external delay.
The STA loads one Liberty corner at a time with the OpenRCX parasitics of the routed layout, and fails if the derate does not move the slack.
The flow builds in `build/flow` and took 3 to 4 minutes on this machine.

In the switching bench, SW_LV drives an sg13g2_buf_1 as before, and the buffer's output is sliced at VDD_LV / 2 into ngspice's d_cosim, which runs the RTL in Icarus with WIN = 250 on a 50 MHz digital clock.
The bench compiles the RTL into its run folder before the transient, so no compiled model is kept in the repository.
Reset is released at 2.51 us and the window closes at 7.51 us, inside the switching window.
The post script rebuilds the window from the rise of DONE and counts the rising LX edges between its first clock edge and the clock edge two periods before its last, which is where the synchroniser places the counted edges.

| Figure | Bench, corner | Value |
|---|---|---|
| Testbench failures | counter_sim | 0 |
| Unknown output bits after reset | counter_sim | 0 |
| Setup slack, slow / fast Liberty, 5% derate | counter_flow | 11.488 / 13.974 ns |
| Hold slack, slow / fast Liberty, 5% derate | counter_flow | 0.951 / 0.246 ns |
| Routing violations | counter_flow | 0 |
| COUNT against rising LX edges in its window | switching, tt | 8 against 8 |

These come from `signoff sim` of each bench, the switching bench at tt only, and not from a whole sign-off run.
The routed counter has 461 standard cells (37 flip-flops) in a 160 x 160 um die, whose 124 x 121 um core sits inside the platform's 17.5 um margin for the power ring.
The planted fault makes the testbench report 85 failures.

## Averaged model

`model/leotrack.va` is an averaged model of the whole modulator in Verilog-A, with no events, compiled by OpenVAF.
Its pins are VDD, VSS, the reference, VOUT and LX, and the 10 uH coil and the PA stay in the testbench as on the transistor benches.

- The linear stage is a pole pair (f0, q) on twice the reference, with its slope held to the measured slew rates and its output held within the measured headroom of each rail, behind the closed-loop output impedance r_out + s L_eff.
- The buck drives LX with an averaged duty.
  The sensed linear-stage current passes a first-order lag of the loop delay, and the duty moves smoothly from 0 to 1 as that current crosses the window, with VOUT / VDD at its centre.
  The coil therefore slews at its full slope outside the window, as the hysteretic loop does.
- The supply current is the quiescent current less the output pair's idle current, plus the pMOS current of the output pair averaged over the ripple triangle (geometric-mean class-AB law, which gives its operating bias and the VDD dI / 8 ripple loss), the coil's input current, the ripple's conduction loss in the switches and the coil, and the switching charge at f = VOUT (VDD - VOUT) / (VDD L dI).
- The ripple is dI = h / k + VDD td / L, with the window h, the sense transresistance k and the delay td as measured.

Every parameter comes from block simulations at the corner of the run, through the same netlists as the sign-off (the drawn core extracted).
The decks are in `bench/model/`, and `bench/lib/characterise.tcl` turns their figures into parameters.

| Parameter | Deck | How it is taken |
|---|---|---|
| window, delay | comparator | Window from a 2 mV/us triangle; threshold-to-LX delay on a 0.04 mV/ns ramp in both directions, weighted by the slope of each overshoot at 1.6 V |
| sense_gain | linear | Sense voltage over i_lin between +25 and -25 mA, on replica_sense driven by lin_amp's output pair |
| i_class_ab | linear | Class-AB bias that explains the supply-current drop from i_lin = 0 to -25 mA; the +25 mA point is printed as a check |
| gain, f0, q | linear | DC gain at 10 kHz, and the pole pair that fits the closed-loop response at 5 MHz once the output impedance into the PA is taken out |
| r_out, l_eff | linear | Output impedance at 10 kHz, and its reactance at 3.2 MHz over omega |
| slew_up, slew_down, headroom_p, headroom_n | large | Steepest output slope for a 0.4 to 1.2 V reference step, and the output at each rail with 50 mA sourced or sunk |
| ron_p, ron_n, e_switch | power | Switch drops at 50 mA, and the stage's loss at 2 MHz less its static part and the conduction, for each cycle |
| i_quiescent | quiescent bench | The whole macro with BUCK_EN low at 1.6 V |

The `model` bench characterises, prints every parameter as `param_*`, and runs the model on the 20-tone envelopes of 5 and 10 MHz and on the tracking bench's 1 MHz sine.
The 20-tone envelope (`bench/lib/envelope.tcl`) has tones at (k - 9.5) B / 19 for k = 0 to 19 with phases from a fixed linear congruential generator whose seed, 12, is the first that gives a peak-to-average power ratio within 0.05 dB of 7.5 dB (7.45 dB).
Its magnitude is scaled to 0.4 + 0.8 |x| / max|x| volts, held at its mean for 2 us and run for three periods, and the error is taken over the last two after the best-fit delay (mean not removed).
The `agreement` bench characterises again, runs the model and the transistors on the tracking bench's conditions, and prints both efficiencies and their gap.
No parameter is adjusted to the envelope or efficiency figures.

## Sign-off

The project is judged by `signoff`, a tool that the project needs but does not contain.
It must be on the PATH together with ngspice 45 (with its Icarus Verilog co-simulation library), KLayout, OpenVAF, Icarus Verilog, Yosys and OpenROAD, with the IHP SG13G2 kit under `$PDK_ROOT` and the OpenROAD flow scripts under `$FLOW_HOME`.
Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item stands in `signoff/pending`, the list of what is not met or not built yet.

The two commands for a first look:

    make sim     # the tracking bench at the typical corner, printing its figures
    make test    # the Tcl unit tests, the drawn core, then sign-off on both configurations

`make BENCH` runs any other bench at the typical corner (tracking, switching, quiescent, hysteresis, offset, loop, startup, comp_delay, power, model, agreement), `make osdi` compiles the model into `build/model`, `make counter` runs the edge counter's testbench, `make flow` places and routes the counter and times it, `make plots` draws the tracking and switching plots into `doc/`, and `make layout-png` redraws the picture of the drawn core.
`make crossed` runs each block's shortest bench at three crossed corners outside CI and writes `doc/crossed_corners.rst` (see below).
`make datasheet RUN="..."` writes `doc/datasheet.md` and its plots from the folders of a whole sign-off run (`MODELS_RUN` and `CORE_RUN`, by default `build/signoff/leotrack` and `build/signoff/leotrack_core`), and RUN names that run in the text.
The CI entry point is `.ci/run`.
It installs Tcl, tcllib and make from Debian and needs gnuplot only for `make plots` and `make datasheet`.

## Crossed corners

Beyond the four locked corners, `make crossed` runs offset, loop, hysteresis, power, startup and the drawn core's sense bench at fast_hot_low (ff, 3.0 V, 85 C), slow_fast_passives (ss with bcs resistors and capacitors, 3.0 V, 85 C) and fast_slow_passives (ff with wcs, 3.6 V, -40 C), through `corners/crossed.toml` and `corners/crossed_core.toml`.
Slow and cold is a locked corner already.
Every figure of the last such run, failures too, is in `doc/crossed_corners.rst`.
Every bench ran at the three crossings, and every row that those benches hold is met except one.
At slow_fast_passives the bias settles in its normal state but ends at 30.9 uA, outside the start-up bench's band of 20 uA +-50%, so settle_us prints 1000.
That case is listed in `signoff/pending` and is not mended yet.
The whole-modulator benches (tracking, switching) were not run at the crossings.

## Repository

| Path | Contents |
|---|---|
| `circuits/` | The blocks and the top level |
| `layout/` | The KLayout script of the drawn core and the one that draws its picture |
| `bench/` | ngspice testbenches, one for each figure prefix, their Tcl post scripts, the bond-wire model, the counter's co-simulation wrapper and the script of its Icarus bench |
| `bench/lib/measure.tcl` | Measurement library: tracking error with best-fit delay, energy-corrected efficiency, edge frequency, ripple, peaks, switch stress and the counter's window |
| `signoff/` | `leotrack.toml` (benches, cells and the project's own rows), `leotrack_core.toml` (the drawn core), the locked limits files, and `pending` |
| `corners/` | Configurations of the crossed corners, outside CI |
| `rtl/` | The edge counter |
| `flow/` | The counter's flow script, constraints and OpenROAD flow settings |
| `model/` | The averaged Verilog-A model |
| `tests/` | Tcl unit tests of the measurement scripts with their inputs in `tests/cases/`, the counter's testbench in `tests/counter/`, and the planted faults in `tests/faults/` |
| `doc/` | Datasheet, design review table, design notes, crossed corners, plots and their generators |
