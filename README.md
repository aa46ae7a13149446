# Escli

Escli is a SKY130 hard macro for the power-management corner of a battery-less, vibration-powered sensor node. It empties the 10 nF reservoir of a MEMS electrostatic harvester into a 100 nF buffer through an off-chip 15 mH inductor, in inductive shots of about 2 mA. The reservoir is sampled once per 10 kHz clock. When it reads above 9 V an episode starts, and every clock edge then fires one shot until the reservoir reads below 6 V. Between episodes the controller idles on a few hundred nanowatts while the charge pump lifts the reservoir again.

We build on the multiple energy-shot transfer (Smart power management silicon integrated interfaces for capacitive vibration energy harvesters, section 3.6). A fixed on-time bounds the inductor current, so a small high-side PMOS switch, a nanoamp controller and the drain junction of a grounded-gate NMOS can move the energy in many small packets. The high-side switch is driven from a floating rail that sits about 4.5 V below the reservoir, so every gate stays within 5.5 V while the drains see 10 V.

## Block diagram

```
 VRES ──┬───────────────┬──────────────────────────────┐
        │          escli_rail ── VFL                   │
        │               │                              │
        │   escli_level_shifter ──► escli_power_stage ─┴─► LX ──► 15 mH ──► buffer
        │               ▲                  (switch, cascode, freewheel)
        │             FIRE ◄─────────────┐
        │                                │
 escli_divider ◄── shifter ◄── SAMPLE ── escli_logic (sequencer) ◄── CLK
   │ TAP_HI, TAP_LO                  ▲    ▲     ▲      ▲
   └──► escli_comparator x2 (VREF) ──┘    │     │      │
          ABOVE_HI, ABOVE_LO, DECIDED     │     │      │
                           escli_window ──┘     │      │
                 escli_ontime, escli_ontime_max ┘      │
 PD ──► escli_aon (hold, isolation) ──► escli_header (sequencer supply)
```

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

All figures come from one `signoff run signoff/escli.toml` on the schematic (no layout is drawn yet), at the tt, slow and fast corners of the specification, with the bench named beside each row. The worst corner is shown; `signoff/pending` lists every row not met.

| Row | Limit | Bench | Figure | Met |
|---|---|---|---|---|
| Reservoir after one episode, typical | 5.4 to 6.3 V | episode, tt | 5.85 V | yes |
| Reservoir after one episode, every corner | 5.4 to 6.3 V | episode | 5.85 to 5.94 V | yes |
| Shots per episode | 4 to 20 | episode | 9 (slow) to 15 (fast), 11 at tt | yes |
| Efficiency, controller energy included | at least 55% (stretch 70% at tt) | episode | 78.7% (slow), 79.8% at tt | yes |
| Shots started by one clock edge | at most 1 | episode | 1 | yes |
| Shots started below 5.7 V | 0 | episode | 0 | yes |
| First-shot peak, 9 V into 1.6 V | 1.5 to 2.5 mA | shot | 1.62 (fast) to 2.06 mA (slow), 1.91 at tt | yes |
| Idle power at 8.5 V, typical | at most 300 nW (stretch 150) | idle, tt | 192.5 nW | yes (stretch no) |
| Upper threshold | 8.55 to 9.45 V | thresholds | 9.02 to 9.24 V | yes |
| Lower threshold | 5.7 to 6.3 V | thresholds | 5.98 to 6.54 V (fast) | no |
| Thresholds at three sigma of mismatch | as above | thresholds, 30 samples at each corner | 15 of 90 samples gave no value | no |
| Wake delay from PD release | at most 4 cycles | wake | 2.01 to 3.01 | yes |
| Largest g5v0d10v5 gate-source voltage | at most 5.5 V | wake | 5.05 V | yes |
| Switch current in power-down | at most 1 uA | pd | 1.96 uA (tt) | no |
| Power-down current from VDD, fast, 70 C | at most 20 nA | pd, fast | 3.79 nA | yes |
| Power-down current from the reservoir, fast, 70 C | at most 20 nA | pd, fast | 5.70 nA | yes |
| Sequencer bench and reset test | 0 failures, 0 unknown outputs | logic (Icarus) | 0 and 0 | yes |
| Model against transistors | at most 10% | model | not built | no |
| Flow violations and slack | 0, and at least 0 ns | flow | not built | no |

The design-review rows of the project's own are in `doc/design_review.rst`; all but `stage_vgs` (5.51 V at slow against 5.5 V) and `hold_switch_off` are met. The planted fault that scales the on-time capacitor by 1.3 is caught by the first-shot peak row at slow (2.501 mA), with little margin.

![Typical episode](doc/episode_tt.png)

The plot is the episode bench at tt on the schematic, drawn by `make episode`.

## Tools and set-up

The project needs `signoff`, the workplace's sign-off command, together with ngspice, Yosys (with read_slang), Icarus Verilog and the sky130A PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failing item is on the pending list in `signoff/pending`. Python 3.11 with pytest runs the tests, and matplotlib draws the plot.

Two commands cover the usual work:

- `make episode` runs one episode at the typical corner and writes `doc/episode_tt.png` (reservoir, buffer and inductor current).
- `make check` builds the logic and the gm/ID tables from source, runs the tests, and runs `signoff run` on every configuration in `signoff/`. CI runs `.ci/run`, which installs what it needs and calls `make check`.

While designing, run one bench at one corner: `signoff sim signoff/escli.toml BENCH --corner tt`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and `escli_top` |
| `rtl/` | the sequencer and the always-on hold in SystemVerilog |
| `benches/` | ngspice decks, the Icarus logic bench, and the bench harnesses |
| `escli/` | measurements that need more than a meas line, and the netlist converter |
| `tools/` | synthesis, gm/ID sweeps and the time-step guide generator |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design failures and plots |
| `tests/` | known-answer tests; `tests/cases/` holds their inputs and the planted faults |

## Simulation notes

Every deck runs at reltol 1e-4, and the whole-macro benches include `benches/step_guide.spice`, which bounds the time step to 10 ns in the windows where the macro acts. Without both, the kit's flip-flops can fall into the wrong state within one long step, and the latches' decisions move with the step; `doc/failures.md` has the details.

## Not built yet

The real-number model, the OpenROAD flow on the sequencer, the layout and its extracted runs, the datasheet, and the planted faults in the logic, the layout and the model-facing circuit are not built. They, and every row not met yet, are listed in `signoff/pending`.
