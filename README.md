# leotrack

leotrack is an envelope-tracking supply modulator for the power amplifier of a cellular handset, built on IHP SG13G2 with the 3.3 V sg13_hv MOS devices.
A class-AB linear stage holds the PA rail at twice a 0.4 to 1.2 V reference envelope, and a buck in parallel carries most of the load current.
The buck is switched by a hysteretic comparator that watches the linear stage's output current through 1:500 replicas of the output pair, copied into ground-referenced rppd sense resistors.
It runs from 3.0 to 3.6 V over -40 to 85 C and tracks a 1 MHz envelope into 50 ohm || 100 pF through an external 10 uH inductor.

```
 VREF_IN ──┐                                            VDD
           ├─[test_mux]── VREF ──[lin_amp x2]──GP,GN──┐  │
 VREF_DC ──┘    ▲ TEST_EN            │ VOUT           │  [power_stage]◄── BUCK_EN
                                     ▼                │   │     ▲ SW
                         VOUT ●──────┴──── 10 uH ─────┼── LX    │
                              │    (off chip, 0.25 ohm)│         │
                     50 ohm || 100 pF (PA)             ▼         │
                                              [replica_sense]    │
                                                  SP, SN         │
                                                    └──►[hyst_comp]── SW_LV (1.2 V)
   [bias] ──► IB_AMP, IB_COMP
```

## Results

The whole modulator is built in first-cut transistors and tracks at every corner.
Every figure below comes from one `signoff run signoff/leotrack.toml` on 2026-12-20, on the schematic (nothing is drawn or extracted yet), at the corners tt (3.3 V, 27 C), slow (ss, 3.0 V, 85 C), slow_cold (ss, 3.0 V, -40 C) and fast (ff, 3.6 V, -40 C).
Hysteresis and offset also run 30 fixed-seed mismatch samples at each corner at 3.0 V.
The model rows, the edge counter and the drawn core are not built yet, and `signoff/pending` lists them.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Tracking error, 1 MHz sine, 0.8 to 2.4 V | at most 30 mV | 9.46 mV (6.82 mV at tt) | slow | schematic |
| Efficiency | at least 60% at tt | 69.0% | tt | schematic |
| Efficiency at every corner (stretch) | at least 65% | 67.7% | fast | schematic |
| Inductor share of the load current | at least 80% | 89.9% | slow | schematic |
| Switching frequency, 1.6 V into 50 ohm | 0.7 to 3.5 MHz | 1.50 to 2.11 MHz | slow, fast | schematic |
| Hysteresis window, 3.0 V, 30 samples | 8 to 18 mV | 10.05 to 15.08 mV | slow_cold, slow | schematic |
| Linear-stage offset, 3.0 V, 30 samples | within 15 mV | -2.06 mV | fast | schematic |
| Quiescent current, BUCK_EN low | at most 4 mA | 2.40 mA | tt | schematic |
| Loop phase margin, 11 points | at least 45 deg | 58.5 deg | fast | schematic |
| Loop gain margin, 11 points | at least 10 dB | 12.6 dB | fast | schematic |
| Bias settling after the supply ramp | at most 20 us | 0.15 us | slow | schematic |
| Threshold-to-LX delay, 0.04 mV/ns (project row) | at most 40 ns | 31.9 ns | slow | schematic |
| Threshold-to-LX delay, 0.015 mV/ns (project row) | at most 70 ns | 35.7 ns | slow | schematic |
| Start-up branch current (project row) | at most 1 uA | 0.44 uA | fast | schematic |
| Switch on-resistance, pMOS / nMOS (project rows) | at most 1.5 / 1.0 ohm | 1.23 / 0.79 ohm | slow | schematic |
| Dead time (project row) | 2 to 10 ns | 3.79 to 6.49 ns | fast, slow | schematic |
| Output inductance at idle (project row) | at most 80 nH | 184 nH, missed | slow | schematic |

Figures printed beside the rows in the same run:

| Figure | tt | slow | slow_cold | fast |
|---|---|---|---|---|
| Inductor share of the load power (%) | 93.9 | 77.9 | 92.6 | 100.5 |
| Best-fit delay of the output (ns) | 16.5 | 22.9 | 20.6 | 10.9 |
| Inductor ripple at 1.6 V DC (mA) | 46.4 | 49.5 | 37.0 | 42.2 |
| Closed-loop \|Zout\| at 1.5 / 3 MHz (ohm) | 1.11 / 2.42 | 1.63 / 3.46 | 1.38 / 2.98 | 0.71 / 1.60 |

At 1 MHz the load swing (32 mA) is smaller than the ripple band, so the buck switches once per envelope period and the linear stage carries the AC part of the load.
The plots below are from `make sim` and `make switching` at tt (schematic) and were drawn by `make plots`.

![Tracking at tt](doc/tracking_tt.png)

![Switching at tt](doc/switching_tt.png)

## Blocks

Each block is a hand-written SPICE subcircuit in `circuits/`, and `circuits/leotrack.spice` connects them with estimated wire loads (the kit's `cparasitic`).

| Block | Function | Ports |
|---|---|---|
| test_mux | Transmission-gate 2:1 mux on the reference. TEST_EN high selects VREF_DC | VREF_IN, VREF_DC, TEST_EN, VREF, VDD, VSS |
| lin_amp | Folded-cascode first stage with a pMOS input pair, floating class-AB control, common-source output pair, cascoded Miller compensation and an rppd divider for a gain of 2 | VREF, VOUT, GP, GN, IB_AMP, VDD, VSS |
| replica_sense | One finger of each output device (1:500). The pMOS copy feeds RSP, the nMOS copy feeds RSN through a pMOS mirror. Both rppd resistors go to ground | GP, GN, SP, SN, VDD, VSS |
| hyst_comp | pMOS input pair in weak inversion folded into an nMOS cascode sink, window set by a steered current, three-stage buffer whose last stage runs from VDD_LV | SP, SN, IB_COMP, SW, SW_LV, VDD, VDD_LV, VSS |
| power_stage | pMOS and nMOS switches with tapered drivers and break-before-make gating. BUCK_EN low holds both switches off and closes a 2 kohm damping switch from LX to VOUT | SW, BUCK_EN, LX, VOUT, VDD, VSS |
| bias | Beta multiplier with an rppd resistor and a start-up branch that turns itself off | IB_AMP, IB_COMP, VDD, VSS |

Top-level pins are VDD, VSS, VDD_LV, VREF_IN, VREF_DC, TEST_EN, BUCK_EN, VOUT, LX and SW_LV.
TEST_EN and BUCK_EN are static CMOS inputs in the VDD domain.
SW_LV is the comparator state at 1.2 V for the edge counter.
The power stage has a VOUT port beyond the plan's list, for the damping switch.

## Sign-off

The project is judged by `signoff`, a tool that the project needs but does not contain.
It must be on the PATH together with ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`.
Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item stands in `signoff/pending`, the list of what is not met or not built yet.

The two commands for a first look:

    make sim     # the tracking bench at the typical corner, printing its figures
    make test    # the Tcl unit tests, then the whole sign-off run

`make BENCH` runs any other bench at the typical corner (tracking, switching, quiescent, hysteresis, offset, loop, startup, comp_delay, power), and `make plots` redraws the plots in `doc/` from the tracking and switching runs.
The CI entry point is `.ci/run`.
It installs Tcl, tcllib and make from Debian and needs gnuplot only for `make plots`.

## Repository

| Path | Contents |
|---|---|
| `circuits/` | The blocks and the top level |
| `bench/` | ngspice testbenches, one for each figure prefix, and their Tcl post scripts |
| `bench/lib/measure.tcl` | Measurement library: tracking error with best-fit delay, energy-corrected efficiency, edge frequency, ripple |
| `signoff/` | `leotrack.toml` (benches, cells and the project's own rows), the locked `leotrack.limits.toml`, and `pending` |
| `tests/` | Tcl unit tests of the measurement scripts, with their inputs in `tests/cases/` |
| `doc/` | Design review table, design notes, plots and their generator |
