# Escli

Escli is a SKY130 hard macro for the power-management corner of a battery-less, vibration-powered sensor node. It empties the 10 nF reservoir of a MEMS electrostatic harvester into a 100 nF buffer through an off-chip 15 mH inductor, in inductive shots of about 2 mA. The reservoir is sampled once per 10 kHz clock. When it reads above 9 V an episode starts, and every clock edge then fires one shot until the reservoir reads below 6 V. Between episodes the controller idles on a few hundred nanowatts while the charge pump lifts the reservoir again.

We build on the multiple energy-shot transfer (Smart power management silicon integrated interfaces for capacitive vibration energy harvesters, section 3.6). A fixed on-time bounds the inductor current, so a small high-side PMOS switch, a nanoamp controller and the drain junction of a grounded-gate NMOS can move the energy in many small packets. The high-side switch is driven from a floating rail that sits about 4.5 V below the reservoir, so every gate stays within 5.5 V while the drains see 10 V.

## Block diagram

```
 VRES ──┬───────────────┬──────────────────────────────┐
        │          escli_rail ── VFL                   │
        │      (MIM, stack, follower, sinks,           │
        │       start-up sink) ── RAIL_OK ──┐          │
        │               │                   ▼          │
        │   escli_level_shifter ──► escli_power_stage ─┴─► LX ──► 15 mH ──► buffer
        │               ▲                  (switch, cascode, well follower, freewheel)
        │             FIRE ◄─────────────┐
        │                                │
 escli_divider ◄── shifter ◄── SAMPLE ── escli_logic (sequencer) ◄── CLK
   │ TAP_HI, TAP_LO                  ▲    ▲     ▲      ▲
   └──► escli_comparator x2 (VREF) ──┘    │     │      │
          ABOVE_HI, ABOVE_LO, DECIDED     │     │      │
                           escli_window ──┘     │      │
                 escli_ontime, escli_ontime_max ┘      │
 PD ─┬─ or ◄── escli_por (power-on reset)
      └─► PD_INT ──► escli_aon (hold, preset sample, isolation) ──► escli_header (sequencer supply)
          PD_INT ──► escli_bias (NB, PB, PB2)
```

The rail starts by itself. While VFL sits above its reference (a gap under about 3.3 V at fast and 3.9 V at slow), a start-up sink draws about 40 nA from VFL, and RAIL_OK, a tap of the rail's reference stack, holds both level shifters off and cuts the gate buffer's path to VFL, so the switch gate rests at its off level. Once the gap is good the start-up sink draws under 1 pA. The switch's n-well follows the higher of VRES and MID, so an empty reservoir cannot be charged from the buffer through the switch.

The divider string is switched at both ends, at the top by a PMOS from its level shifter and at the bottom by a 10 V NMOS on the VDD-level SAMPLE. Between samples it floats at about half the reservoir, so a sample starts from a state that excites no slowest mode and TAP_HI settles within the window even with the units' full sidewall capacitance, which the cell carries as explicit capacitors because the kit's combined models leave it out. A native NMOS with its gate at VDD guards each comparator input from the floating string, and the reference networks carry copies of the guard. When the hold releases, the always-on block takes one preset sample with STROBE and FIRE blocked, so a string discharged by a long power-down has reached its floating level before the first sample that counts.

VDD may go away at any moment, since the node has no battery. The switch's level shifter holds its set state only while the set pull-down carries a keeper current of about 3.3 uA from the reservoir, so when SET dies with VDD the keeper resets the latch from the reservoir side and the shot ends within about a microsecond. The divider's shifter (escli_sample_shifter) has no keeper, because its current through every 2.3 us sampling window would cost about 660 nW. Its string stops drawing a DC current as the bottom switch opens with VDD, but the top switch stays on and the string then charges to the reservoir, which leaves the native guards over their rating (both stand in `signoff/pending`). A self-biased power-on reset, ORed with PD, sets the hold chain while VDD is under its release level, 1.38 to 1.42 V at three sigma of mismatch over the three process corners from 0 to 70 C, so a macro that powers up with PD low starts in reset and releases as after PD's fall. It sets the chain again once VDD falls under about 1.3 V, above the 1.25 V down to which the timers and comparators keep their on-time, delay and decision rows.

## Ports

| Port | Direction | Range | Use |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | controller supply |
| VSS | ground | 0 V | substrate and return |
| VRES | supply | 0 to 10 V | reservoir, 10 nF off the macro |
| LX | inout | -0.8 to 10 V | switch node to the 15 mH, 60 ohm inductor |
| CLK | input | VDD logic | 10 kHz clock |
| VREF | input | 0.9 V | reference, no DC load |
| IBIAS | input | 10 nA into the pin | bias |
| PD | input | VDD logic | power-down, active high |
| ARMED | output | VDD logic | high during an episode |

## Results

The datasheet, `doc/datasheet.md`, gives the electrical characteristics over the corners and three sigma, the real-number model's second of harvesting, the sequencer's flow and the plots, each figure with the run that made it. The table below holds the specification's rows. Every figure comes from one `.ci/run` in a fresh clone on 2026-12-21 (commit 9dea1b7), at the tt, slow and fast corners, with the bench named beside each row. That run ended SIGNOFF OPEN on the macro configuration, with every failing item on the pending list, and SIGNOFF PASS on the core configuration. The power-down current from VDD comes from `signoff sim` of the pd bench at fast on commit 2b0d2d2 and the wake rows from `signoff sim` of the wake bench at the three corners on commit 229ca36 (both 2026-12-22), with the drawn cells extracted as in that run. Benches that hold the power stage, the level shifters or the rail simulate those cells on their extracted netlists with wiring capacitance only, so the peak and efficiency rows see the switch without its wiring resistance, and every other block on its schematic. The divider and its reference networks carry the resistor units' sidewall capacitance as explicit capacitors in every run, so the thresholds include it. The worst corner is shown. `signoff/pending` lists every row not met.

| Row | Limit | Bench | Source | Figure | Margin | Met |
|---|---|---|---|---|---|---|
| Reservoir after one episode, typical | 5.4 to 6.3 V | episode, tt | extracted core | 5.85 V | 0.45 V | yes |
| Reservoir after one episode, every corner | 5.4 to 6.3 V | episode | extracted core | 5.73 (slow) to 5.90 V (fast) | 0.33 V | yes |
| Shots per episode | 4 to 20 | episode | extracted core | 9 (slow) to 12 (fast), 10 at tt | 5 shots | yes |
| Efficiency, controller energy included | at least 55% (stretch 70% at tt) | episode | extracted core | 78.2% (slow), 79.1% at tt | 23.2 points | yes |
| Shots started by one clock edge | at most 1 | episode | extracted core | 1 | 0 | yes |
| Shots started below 5.7 V | 0 | episode | extracted core | 0 | 0 | yes |
| First-shot peak, 9 V into 1.6 V | 1.5 to 2.5 mA | shot | extracted core | 1.81 (fast) to 2.14 mA (slow), 2.01 at tt | 0.31 mA | yes |
| Idle power at 8.5 V, typical | at most 300 nW (stretch 150) | idle, tt | extracted core | 256.6 nW | 43.4 nW | yes (stretch no) |
| Upper threshold | 8.55 to 9.45 V | thresholds | extracted core | 8.85 (slow) to 8.89 V (tt and fast) | 0.30 V | yes |
| Lower threshold | 5.7 to 6.3 V | thresholds | extracted core | 5.98 (tt and slow) to 6.02 V (fast) | 0.28 V | yes |
| Thresholds at three sigma of mismatch | as above | thresholds, 30 samples at each corner | extracted core | upper 8.68 (slow) to 9.14 V (fast), lower 5.84 to 6.16 V (both fast) | 0.13 V | yes |
| Wake delay from PD release | at most 4 cycles | wake | extracted core | 3.01 | 0.99 cycles | yes |
| Largest g5v0d10v5 gate-source voltage | at most 5.5 V | wake | extracted core | 5.18 V (slow), 4.82 at tt, 4.29 at fast | 0.32 V | yes |
| Switch current in power-down | at most 1 uA | pd | extracted core | 0.5 nA (fast) | 0.999 uA | yes |
| Power-down current from VDD, fast, 70 C | at most 20 nA | pd, fast | extracted core | 8.2 nA | 11.8 nA | yes |
| Power-down current from the reservoir, fast, 70 C | at most 20 nA | pd, fast | extracted core | 10.8 nA | 9.2 nA | yes |
| Sequencer bench and reset test | 0 failures, 0 unknown outputs | logic (Icarus) | RTL | 0 and 0 | 0 | yes |
| Model against transistors, energy per episode | at most 10% | model, tt | model and extracted core | 0.94% (187.6 against 185.9 nJ) | 9.06 points | yes |
| Flow routing violations | 0 | flow | routed sequencer | 0 | 0 | yes |
| Flow worst slack, 5% derate | at least 0 ns | flow | routed sequencer | 0.490 ns at slow, 0.145 ns at fast | 0.145 ns | yes |

The idle power splits into 62.2 nW of static draw from the reservoir, 24.3 nW from VDD, and 14.0 pJ from the reservoir and 2.96 pJ from VDD per sample (idle bench, tt). Every one of the 90 mismatch samples of the thresholds bench gave both thresholds; the three-sigma figures are the mean and three standard deviations of 30 samples at each corner. A mismatch sample searches 8.5625 to 9.2625 V and 5.7 to 6.3 V in four trials each, on the nominal run's grid and at its resolution (43.75 mV upper, 37.5 mV lower), and stops with an error if a threshold falls outside; the nominal runs keep the wider five-trial searches. TAP_HI and TAP_LO are 100.10 to 100.55% of their final value at the strobe (thresholds bench, three corners).

The rows of the project's own, one or more for each design-review finding, are in `doc/design_review.rst`. Five of them are not met and stand in `signoff/pending`: the charge into VFL per shot (1.88 pC at slow against 1.3), the divider shifter's energy per flip (4.22 pJ at slow against 2), the rail's droop over twenty shots at slow (337 mV against 300), and two rows of the brown-out bench: after VDD falls with SAMPLE high the string charges to the reservoir through its top switch for 8.7 to 12.5 us (against 10), and the divider's native tap guards then see 7.7 to 8.1 V (against 5.5). The other brown-out rows are met at every corner: a shot from 9 V whose VDD starts to fall 1.7 us after it began conducts 0.66 to 1.04 us longer, at a peak of 1.10 to 1.37 mA, with VFL at 3.87 V or more, and a later fall ends the shot later, at a higher peak. So is the power-up with PD low. VDD starts at 0.9 V with the flops set to fire and rises at the slope of a 100 us ramp from 0 V. No charge crosses LX with the reservoir at 5.5 V (0.3 pC at most), and at 10 V the first shot comes 2.78 (tt) to 2.90 cycles (fast) after the reset's release. The 10 nA at IBIAS must have flowed for 1 ms before the reset releases, or before PD falls, because its gate line needs hundreds of microseconds to charge from rest. Powered up from 0 V with the bias lines from rest and the reservoir at 9 V, the macro then fires a first shot of 1.81 to 2.15 mA, and of 3.38 to 4.40 mA, above the first-shot row, when IBIAS rises together with VDD (power_up bench). The por bench holds the reset alone at every corner at 0 and 70 C with 30 mismatch samples each: it releases at 1.38 to 1.42 V at three sigma with VDD swept up at DC, re-asserts at 1.28 V or more at three sigma with VDD falling at 3 mV/ms, and with VDD rising from 0 V to 1.62 V in 1 ms it releases 46 us after VDD settles at the latest (slow, 0 C).

Four planted faults, each a patch that `signoff run` applies to a copy, must fail a named row. The CI run above caught all four.

| Fault | Slip | Row that catches it |
|---|---|---|
| `ontime_cap_scaled` | on-time capacitor drawn 1.3 times too large | `first_shot_peak`, 2.59 mA at tt and 2.41 mA at fast; the faulted shot bench at slow printed no figure, because its FIRE measure found no edge |
| `divider_unit_short` | the string unit between the taps drawn 106 um long instead of 136 | `threshold_lower`, 6.39 to 6.43 V |
| `fire_from_stale_armed` | FIRE takes the registered armed instead of the next state | `logic_bench`, 5 failures |
| `layout_switch_long_finger` (core configuration) | the outer switch's finger length typed 90 um for 9 um at the same total width | `core_switch_resistance` on the RC netlist, 106.8 to 115.1 ohm; LVS matched on a copy with the patch applied, outside the fault run |

The rail starts by itself. The rail_startup bench charges the reservoir from 0 V with the 220 nA pump, VDD and IBIAS present, and again with the reservoir at 10 V before VDD and IBIAS come up. At slow the gap passes 6 V of reservoir at 4.97 V and ends at 5.10 V, 0.04 nC crosses LX, and the reservoir ends at 10.04 V.

### Drawn core

`tools/layout_core.py` draws the power stage, the two level shifters and the rail with gdstk from the kit's layers, and `make layout` writes `build/gds/` and the plots below. `signoff run signoff/escli_core.toml` checks them alone: no DRC error in Magic or the kit's KLayout deck, an LVS match for each cell, and one row on each cell's extracted netlist at every corner. The power stage is extracted with wiring resistance there, since its row is a resistance. In the CI run it ended SIGNOFF PASS, with its planted fault caught. Each switch and cascode strip has three contact columns, metal straps run over the fingers, and the switch's and cascode's wells sit side by side with a short, wide MID. The hold capacitor and XCref have VRES on their bottom plates, and the freewheel's collector ring is tied to VSS by 959 vias along 307.8 of its 313.2 um.

| Cell | Size | Row on the cell alone | Figure (extracted) |
|---|---|---|---|
| escli_power_stage | 138.3 x 98.8 um | switch and cascode at 2 mA, at most 100 ohm, RC netlist | 87.7 to 95.9 ohm |
| escli_level_shifter | 127.3 x 76.5 um | delay, at most 100 ns | 9.5 to 14.8 ns |
| escli_sample_shifter | 77.1 x 70.5 um | delay, at most 100 ns | 7.3 to 11.3 ns |
| escli_rail | 193.2 x 262.0 um | idle gap, 3.8 to 5.3 V | 4.01 to 5.09 V |

![Power stage](doc/layout_escli_power_stage.png) ![Level shifter](doc/layout_escli_level_shifter.png) ![Sampling shifter](doc/layout_escli_sample_shifter.png) ![Rail](doc/layout_escli_rail.png)

![Typical episode](doc/episode_tt.png)

The episode plot is the episode bench at tt of `make episode` in a fresh clone of commit 9dea1b7, with the drawn cells extracted, drawn by `escli.plot`.

### Run time

The `.ci/run` of commit 7ab7885 in a fresh clone on 2026-12-22 took 21 minutes of wall time (1285 s) for `make check` and 130.2 CPU-min (128.6 user, 1.6 system) on eight cores, which `.ci/run` prints. Its `signoff run signoff/escli.toml` took 1170 s for its rows and 44 s for its faults, and the core configuration under a minute; it ended SIGNOFF OPEN with every failing item on the pending list, and SIGNOFF PASS on the core configuration. Summed over their runs the benches took about 126 minutes of wall time, each run on one thread, read from the times of its run folder's files:

| Bench | Runs | Wall time, minutes |
|---|---|---|
| power_up | 3 | 26.9 |
| episode | 3 | 26.8 |
| thresholds | 93 | 24.6 |
| model (with its transistor episode) | 1 | 8.2 |
| wake | 3 | 8.2 |
| por | 69 | 5.3 |
| rail | 3 | 5.1 |
| timers | 39 | 4.7 |
| brownout | 3 | 3.7 |
| every other bench | | 12.0 |

A run of the thresholds bench took 16 s on average, under its budget of 20. The episode has its own time-step guide, which took about 30% of its points out at every corner with every figure within its resolution, and still takes 8.5 to 9.4 minutes a corner against 8. The power_up bench runs three cases and takes about 9 minutes a corner, the wake bench 2.6 to 2.8, the rail bench 1.7 to 1.8 and the idle bench 1.8, against 1.5 each. The budgets of 120 CPU-min for the whole run and of these benches are not met yet, and `bench_cpu_budgets` in `signoff/pending` keeps the figures.

## Set-up

Two commands cover the usual work, from the project's root:

```
make episode    # one episode at the typical corner and its plot, about half an hour on one core
make check      # what CI runs: build, tests and signoff run on both configurations, about 21 minutes on eight cores
```

`make episode` writes `doc/episode_tt.png` (reservoir, buffer and inductor current). In a fresh clone of commit 9dea1b7 with an empty HOME it took 33 minutes while a whole CI run shared the machine. `make check` builds the logic, the gm/ID tables, the time-step guides and the layout from source, runs the tests, and runs `signoff run` on every configuration in `signoff/`. Both install the Python packages they import (pytest, matplotlib and gdstk) with pip when they are missing. CI runs `.ci/run`, which checks the tools below, calls `make check` and prints its wall time and CPU time.

The project needs `signoff`, the workplace's sign-off command, together with ngspice, Yosys (with read_slang), Icarus Verilog, Magic, Netgen, KLayout, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and the sky130A PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list in `signoff/pending`.

Other targets:

- `make model` runs the model bench at tt (block runs, the model's episode and second, one transistor episode) and draws `doc/model_second.png`.
- `make datasheet-plots RUN=FOLDER` draws the datasheet's plots from the folder of a whole `signoff run` (default `build/signoff/escli`).
- `bash flow/run.sh` takes the sequencer through the stock OpenROAD flow into `build/flow/` and prints its violations and slack.
- `make layout` draws the core cells into `build/gds/` and their plots into `doc/`.
- `make crossings` runs each block's shortest bench at the crossings of the specification's ranges, outside CI, and writes `doc/crossings.md`.

While designing, run one bench at one corner: `signoff sim signoff/escli.toml BENCH --corner tt --samples 0`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and `escli_top` |
| `rtl/` | the sequencer and the always-on hold in SystemVerilog |
| `model/` | the real-number model and its run harness |
| `flow/` | the OpenROAD flow script, its configuration and constraints |
| `benches/` | ngspice decks, the Icarus logic bench, and the bench harnesses |
| `escli/` | measurements that need more than a meas line, the model bench, the flow's report reader, the datasheet plots and the netlist converter |
| `tools/` | synthesis, gm/ID sweeps, the time-step guide generator, the core layout and the crossings runner |
| `crossings/` | the configuration with the crossing corners, run outside CI |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design failures and plots |
| `tests/` | known-answer tests; `tests/cases/` holds their inputs and the planted faults |

## Simulation notes

Every transient runs at reltol 1e-4 and chgtol 1e-15 with the sparse solver KLU and the trapezoidal rule damped by xmu=0.45 (the power stage and rail block benches integrate by gear). The whole-macro benches include `benches/step_guide.spice`, which bounds the time step to 10 ns in the windows where the macro acts, the whole shot among them. The episode bench has its own guide, `benches/episode_guide.spice`, with 10 ns corners over the decision, 20 ns at the on-time's end and 100 ns through the on-time and at the clock edges. Both are written by `tools/step_guide.py`. At the default charge tolerance the kit's flip-flops jumped to their other state within one step, undamped steps rang on their internal nodes until the wake bench stalled at slow, and without a guide a long step inside the on-time dropped FIRE early; `doc/failures.md` has the details. Two benches set their own tolerance: the brown-out bench runs at chgtol 1e-16, where the SAMPLE flop holds, and the thresholds bench, which holds no flip-flop, at 1e-14 with the Sparse solver, because KLU overflowed a divider node in some mismatch samples. The wake bench damps the rule more, at xmu=0.4, because at 0.45 its run at slow crept in femtosecond steps from the first FIRE edge. Only the power_up bench sets VFL by `.ic`, for its collapsed and its good rail, and it stops if its reservoir does not start at its level; every other whole-macro bench prints the rail gap that its operating point found. The comparator output latches start reading below, their power-up state.

## Open items

Every row not met and every finding left open is listed, with its figure, in `signoff/pending`.
