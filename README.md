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

RESULTS_TABLE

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
