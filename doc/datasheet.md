# Escli energy-shot transfer macro

Escli is a SKY130 hard macro that empties the 10 nF reservoir of a MEMS electrostatic harvester into a 100 nF buffer through an off-chip 15 mH inductor. It samples the reservoir once per 10 kHz clock. When the reservoir reads above 9 V an episode starts, and each clock period then fires one inductive shot of about 2 mA until the reservoir reads below 6 V. Between episodes the controller idles on about 260 nW while the harvester's charge pump lifts the reservoir again.

The macro moves energy by multiple energy-shot transfer (Smart power management silicon integrated interfaces for capacitive vibration energy harvesters, section 3.6). A fixed on-time of about 4.2 us bounds the inductor current, so a small high-side switch, a nanoamp controller and a freewheeling junction move the reservoir's charge in about ten packets. The switch is a g5v0d10v5 PMOS with a cascode, driven from a floating rail that sits about 4.6 V below the reservoir, so no gate sees more than 5.5 V while the drains see 10 V. The freewheel path is the drain junction of a grounded-gate g5v0d10v5 NMOS.

## Features

- Harvester reservoir from 0 to 10 V, buffer from 1.6 to 2.6 V, no trimming.
- Thresholds at 9 V and 6 V from one res_xhigh_po string, switched at both ends for a 2.3 us window per clock and floating at half the reservoir between samples, so it settles with the units' full sidewall capacitance, and two clocked StrongARM latches against a 0.9 V reference.
- One shot per clock edge at most, and none below the lower threshold or in power-down.
- Controller idle power 256.6 nW at 8.5 V, of which 202.6 nW come from the reservoir.
- Episode efficiency of 78.2 to 80.9% over the corners, with the controller's energy included.
- A floating rail with one stable state, which starts by itself as the reservoir charges from 0 V.
- Power-down leakage of 8.2 nA from VDD and 10.8 nA from the reservoir at fast and 70 C.
- A shot that loses VDD ends about a microsecond later, and a power-on reset holds the macro while VDD is under about 1.4 V.
- Power stage, both level shifters and floating rail drawn and extracted. The sequencer is synthesised SystemVerilog in sky130_fd_sc_hd cells, behind a header that is off in power-down.

## Ports

| Port | Direction | Range | Use |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | controller supply |
| VSS | ground | 0 V | substrate and return |
| VRES | supply | 0 to 10 V | reservoir, 10 nF off the macro |
| LX | inout | -0.8 to 10 V | switch node to the inductor |
| CLK | input | VDD logic | 10 kHz clock |
| VREF | input | 0.9 V | reference, no DC load |
| IBIAS | input | 10 nA into the pin, flowing from 1 ms or more before the reset releases or PD falls | bias, into a diode-connected NMOS |
| PD | input | VDD logic | power-down, active high |
| ARMED | output | VDD logic | high during an episode |

## Application circuit

```
 harvester pump ──► VRES ─┬─ 10 nF ── VSS
  (220 nA, 10 V clamp)    │
                        Escli ── LX ─┬─ 15 mH, 60 ohm ──► buffer ─┬─ 100 nF ── VSS
                          │          └─ 10 pF board             └─ load (1.6 to 2.6 V)
 VDD 1.8 V, CLK 10 kHz, VREF 0.9 V, IBIAS 10 nA, PD
```

| Component | Value | Note |
|---|---|---|
| Reservoir | 10 nF | lifted from 6 to 9 V by the pump in about 136 ms |
| Inductor | 15 mH, 60 ohm | off chip |
| Buffer | 100 nF | its load keeps it between 1.6 and 2.6 V |
| LX board capacitance | 10 pF | as in every bench |
| VREF source | 0.9 V through 10 kohm | the latches draw no DC current |

The on-time is fixed by a current-starved ramp on a MIM capacitor. With the reservoir and buffer in series (9.09 nF) the tank has a characteristic impedance of 1.28 kohm, so 4.1 us from 9 V into 1.6 V give 2.0 mA. As the reservoir falls the peak falls with it, to about 1 mA on the last shot of an episode.

## Operation in one clock period

| Time after CLK rises | Event |
|---|---|
| 0 | SAMPLE rises. Both divider switches close and the window timer starts. |
| 2.15 to 2.47 us (window_time, three corners) | WIN_DONE rises and the sequencer raises STROBE. Both latches decide. |
| 5.6 to 14.3 ns after both latch outputs are final (comparator_order) | DECIDED rises. The sequencer drops SAMPLE, and with it STROBE, and the string floats again. |
| DECIDED falls | Armed and FIRE take the next episode state from ABOVE_HI and ABOVE_LO. If armed, FIRE rises, the switch closes and both on-time ramps start. |
| 4.26 us later at tt | TON_DONE ends FIRE. The inductor freewheels into the buffer for about 12 us. |
| 5.3 to 6.2 us (ontime_max_time) | TMAX_DONE ends a shot whose on-time ramp failed. A shot with both ramps stuck ends at the next SAMPLE. |

After PD falls, the always-on hold keeps every enable low and the sequencer in reset until the clock falls after its second rise. The hold's release opens one preset sample with STROBE and FIRE blocked, so the string reaches its floating level. The first sample that counts comes on the third rise, and the first shot one period later, 3.0 clock cycles after release at every corner. A power-on reset, ORed with PD, holds the chain in the same way while VDD is under its release level, so a macro that powers up with PD low starts in reset.

## Electrical characteristics

Every transistor figure below comes from the sign-off run of one `.ci/run` in a fresh clone on 2026-12-21 (commit 9dea1b7), at the tt (1.8 V, 27 C), slow (ss, 1.62 V, 0 C, high R and C) and fast (ff, 1.98 V, 70 C, low R and C) corners. That run ended SIGNOFF OPEN, with every failing item on the pending list. The power-down current from VDD comes from `signoff sim` of the pd bench at fast on commit 2b0d2d2 and the wake rows from `signoff sim` of the wake bench at the three corners on commit 229ca36 (both 2026-12-22), with the drawn cells extracted as in that run. Benches that hold the power stage, the level shifters or the rail simulate those cells on their extracted netlists (wiring capacitance only), so every whole-macro figure is marked "extracted core". The divider and its reference networks carry the resistor units' sidewall capacitance in every run. Three sigma is the mean and three standard deviations of 30 mismatch samples at each corner.

| Parameter | Conditions | Min | Typ (tt) | Max | Unit | Run | Source |
|---|---|---|---|---|---|---|---|
| Upper threshold | corners | 8.85 | 8.89 | 8.89 | V | thresholds | extracted core |
| Upper threshold | three sigma, every corner | 8.68 | 8.94 (mean) | 9.14 | V | thresholds, 90 samples | extracted core |
| Lower threshold | corners | 5.98 | 5.98 | 6.02 | V | thresholds | extracted core |
| Lower threshold | three sigma, every corner | 5.84 | 6.00 (mean) | 6.16 | V | thresholds, 90 samples | extracted core |
| TAP_HI settled at the strobe | corners | 100.10 | 100.11 | 100.42 | % | thresholds | extracted core |
| TAP_LO error at the strobes of an episode | worst strobe, signed | -3.16 (fast) | -0.37 | 2.40 (slow) | % | episode | extracted core |
| Sample window | corners | 2.15 | 2.34 | 2.47 | us | timers | schematic |
| Sample window | three sigma, tt | 2.17 | | 2.50 | us | timers, 30 samples | schematic |
| On-time | three sigma, tt | 4.02 | 4.26 | 4.51 | us | timers, 30 samples | schematic |
| Maximum on-time | corners | 5.27 | 5.75 | 6.15 | us | timers | schematic |
| First-shot peak current | 9 V into 1.6 V | 1.81 (fast) | 2.01 | 2.14 (slow) | mA | shot | extracted core |
| Switch and cascode resistance | at peak current | 71.4 (slow) | 78.0 | 90.9 (fast) | ohm | power_stage | extracted core, capacitance only |
| Switch and cascode resistance | at 2 mA, cell alone | 87.7 (slow) | 90.4 | 95.9 (fast) | ohm | core_power_stage | extracted with RC |
| Freewheel drop | 2 mA | 0.56 (fast) | 0.64 | 0.69 (slow) | V | power_stage | extracted core |
| Shots per episode | 9 V to 6 V, buffer from 1.6 V | 9 (slow) | 10 | 12 (fast) | | episode | extracted core |
| Reservoir after an episode | | 5.73 (slow) | 5.85 | 5.90 (fast) | V | episode | extracted core |
| Efficiency | controller energy included | 78.2 (slow) | 79.1 | 80.8 (fast) | % | episode | extracted core |
| Conduction with TON_DONE stuck | slow | | | 6.09 | us | shot_stuck, slow | extracted core |
| Peak current with TON_DONE stuck | slow | | | 2.80 | mA | shot_stuck, slow | extracted core |
| Idle power | 8.5 V reservoir | | 256.6 | | nW | idle, tt | extracted core |
| Idle power from the reservoir | 8.5 V reservoir | | 202.6 | | nW | idle, tt | extracted core |
| Wake delay | PD release to first shot, reservoir at 10 V | 3.01 | 3.01 | 3.01 | cycles | wake | extracted core |
| Largest g5v0d10v5 gate-source voltage | wake and first shots at 10 V | | 4.82 | 5.18 (slow) | V | wake | extracted core |
| Largest g5v0d10v5 drain-source voltage | as above | | 10.02 | 10.02 (slow) | V | wake | extracted core |
| Power-down current from VDD | fast, 70 C | | | 8.2 | nA | pd, fast | extracted core |
| Power-down current from the reservoir | fast, 70 C, 10 V | | | 10.8 | nA | pd, fast | extracted core |
| Rail gap, idle | 6 and 10 V | 4.01 (fast) | 4.61 | 5.09 (slow) | V | rail | extracted core |
| Rail gap at 6 V during start-up | pump from 0 V, slow | | | 4.97 | V | rail_startup, slow | extracted core |
| Conduction after VDD falls in a shot | VDD and IBIAS falling in 1 us from 1.7 us into a shot at 9 V | 0.66 (slow) | 0.87 | 1.04 (fast) | us | brownout | extracted core |
| Peak current after VDD falls in a shot | as above; a later fall ends the shot later, at a higher peak | 1.10 (slow) | 1.20 | 1.37 (fast) | mA | brownout | extracted core |
| Divider current above 20 nA after VDD falls with SAMPLE high | as above | 8.7 (fast) | 10.3 | 12.5 (slow) | us | brownout | extracted core |
| Power-on reset release | VDD swept up at DC, three sigma, every corner at 0 and 70 C; a rising VDD releases later | 1.38 | 1.40 | 1.42 | V | por, 180 samples | schematic |
| Power-on reset re-assert | VDD falling at 3 mV/ms, three sigma, as above | 1.28 | 1.32 | | V | por, 180 samples | schematic |
| Power-on reset release after VDD settles | VDD rising from 0 V to 1.62 V in 1 ms, as above | | | 46 (slow, 0 C) | us | por, 180 samples | schematic |
| Power-on reset draw | 1.98 V | 0.05 (slow) | 0.34 | 5.02 (fast) | nA | por | schematic |
| First shot after power-up | reservoir at 10 V, from the reset's release | 2.78 (tt) | 2.78 | 2.90 (fast) | cycles | power_up | extracted core |
| First-shot peak after power-up from 0 V | 9 V, IBIAS from 1 ms before the reset's release | 1.81 (fast) | 1.98 | 2.15 (slow) | mA | power_up | extracted core |
| First-shot peak after power-up from 0 V, outside the IBIAS condition | 9 V, IBIAS rising with VDD | 3.38 (tt) | 3.38 | 4.40 (slow) | mA | power_up | extracted core |

## Supply loss and power-up

VDD may go away at any time, since the node has no battery. The switch's level shifter keeps its set state only while its SET pull-down carries a keeper current of about 3.3 uA from the reservoir, which costs about 120 pJ a shot and nothing at idle. When SET dies with VDD, the keeper lifts its node to the reservoir, cuts the latch's pull-up and pulls the latch back, so the shot ends about a microsecond later whatever the on-time ramps do. The divider's shifter has no keeper, because 3.3 uA through every 2.3 us window would cost about 660 nW. Its string stops drawing a DC current as the bottom switch, gated by the VDD-level SAMPLE, opens with VDD. The top switch stays on, though, so the string charges to the reservoir for up to 12.5 us and its native tap guards are left with up to 8.1 V across them, past their 5.5 V rating. Both figures stand in `signoff/pending`.

A self-biased power-on reset is ORed with PD into the hold chain, the header and the bias. Its pull-up halves VDD across a PMOS diode and competes with the mirrored current of a stack of five thick-oxide diodes, which body effect keeps nearly flat in VDD and which rises with temperature about as fast as the PMOS's Vsg falls. The reset therefore releases at 1.39 to 1.41 V over the corners from 0 to 70 C, and at 1.38 to 1.42 V at three sigma of mismatch, and then releases the chain as PD's fall does. Once released, it drops part of its pull-down, so it re-asserts 80 to 95 mV lower, at 1.28 V or more. The timers and comparators keep their on-time, maximum on-time, ramp delay and decision-order rows down to 1.25 V at every corner at 0 and 70 C (timers and comparator benches), but the sample window shortens there to 1.89 us at fast and 1.97 us at tt, under the 2.0 us that its row holds at the corners. The reset draws 5.0 nA at fast and 1.98 V. The power_up bench starts VDD at 0.9 V with PD low and the flops set to fire, and raises VDD and IBIAS at the slope of a 100 us ramp from 0 V. With the reservoir at 5.5 V and the rail collapsed no charge crosses LX (0.3 pC at most), and with the reservoir at 10 V and the rail good the first shot comes 2.78 (tt) to 2.90 cycles (fast) after the reset's release, after a decision. In a 100 us rise from 0 V the reset's output stays at least 0.2 V above half of VDD until it releases, at slow 70 us after VDD settles (por bench). NB, the gate line of every mirror, takes hundreds of microseconds to charge from rest on the 10 nA, and the on-time ramps, the maximum on-time's PB2 line and the kick that starts PB all hang on it. The 10 nA must therefore have flowed for 1 ms before the reset releases with PD low, or before PD falls; a wake from power-down meets this whenever IBIAS flows through the power-down. The power_up bench also powers up from 0 V with PD low, the reservoir at 9 V, the rail and the string as a brown-out leaves them and the bias lines from rest. With IBIAS flowing from 1 ms before the release, the first shot peaks at 1.81 (fast) to 2.15 mA (slow), as a wake's does. With IBIAS rising together with VDD in 10 us, outside that condition, FIRE stays high 7.7 to 10.8 us and the first shot peaks at 3.38 (tt) to 4.40 mA (slow), above the first-shot row. The PD path was not run. A rail that has collapsed while VDD was away needs about 2 ms to hand over to its follower after VDD returns, which the power_up bench does not run.

## Harvesting over one second

The real-number model, `model/escli_model.sv`, is the macro in its application circuit as a SystemVerilog model that Icarus Verilog runs. It keeps the reservoir and the buffer as two voltages. Between events they move on straight lines with the pump, the controller's draw and the load. Each shot moves charge in one step when FIRE falls, the on-phase from the series tank's closed-form current and the freewheel from the inductor's decay through the junction drop into the buffer. Its comparators, window and on-time timers answer the real `rtl/escli_sequencer.sv` and `rtl/escli_aon.sv`, so the model runs the same logic as the transistors. One second takes well under a second of CPU time.

The model takes no number from an earlier run. The model bench (`python3 -m escli.model`) runs the project's own thresholds, timers, power stage and idle decks at the corner through signoff's header and netlist, with the drawn cells extracted, and passes their figures to the model:

| Model parameter | Block run | tt |
|---|---|---|
| Upper and lower threshold | thresholds | 8.891 and 5.981 V |
| Window, on-time, maximum on-time | timers | 2.339, 4.261 and 5.749 us |
| Switch and cascode resistance | power_stage | 78.0 ohm |
| Freewheel drop at 2 mA | power_stage | 0.636 V |
| Gate charge into VFL per shot | power_stage | 1.72 pC |
| Static draw from the reservoir and VDD | idle | 7.32 nA and 24.3 nW |
| Energy per sample from the reservoir and VDD | idle, at 8.5 V | 14.0 and 2.96 pJ |

The same bench then runs one transistor episode at tt (the episode deck) and the model's copy of it, which starts the reservoir at 8.95 V with 2.2 uA of pump until ARMED rises and the buffer at 1.6 V with no load. The model delivers 187.6 nJ to the buffer in 11 shots, the transistors 185.9 nJ in 10 shots, an error of 0.94% against the specification's 10%.

Over one second the model starts just after an episode (reservoir at the lower threshold, buffer at 1.6 V) with the 220 nA pump, and the buffer's load draws 1 uA down to 1.6 V and is shunted above 2.6 V.

| Figure over one second, tt | Model |
|---|---|
| Episodes | 6 |
| Shots | 61 |
| Energy from the pump | 1.607 uJ |
| Energy delivered to the buffer | 1.100 uJ |
| Energy per episode into the buffer | 183.2 nJ |
| Controller energy, reservoir and VDD | 213.3 nJ |
| Controller energy from VDD | 54.0 nJ |

A charge from 6 to 9 V takes about 160 ms instead of the pump's 136 ms, because the controller draws about 24 nA from the reservoir at 8.5 V, most of it the divider's sample. The buffer receives 68% of the pump's energy over the second, and the controller takes 13%. These figures are from the CI run above.

![One second from the model](model_second.png)

The model's second at tt from the model bench of that run: the reservoir climbs at 220 nA less the controller's draw, each episode steps it down to the lower threshold, and the buffer jumps and then drains into its load.

## Plots

![One episode at tt](episode_tt.png)

An episode at tt, from the episode bench of that run (extracted core): the reservoir steps down once per clock period while the buffer rises from 1.6 V.

![The first shot at tt](first_shot.png)

The first shot at tt, from the shot bench of that run (extracted core): the switch gate swings from the reservoir to VFL, LX follows the reservoir while the switch conducts and falls to the freewheel drop after it opens, and the inductor current rises to 2 mA and decays linearly into the buffer.

![Thresholds over mismatch](thresholds_mismatch.png)

Both thresholds of every mismatch sample at the three corners, with the mean and three sigma of each corner.

![Efficiency at each corner](efficiency_corners.png)

Episode efficiency and shots per episode at each corner, against the specification's 55% and the stretch goal of 70%.

![Drawn core](layout_core.png)

The power stage, the two level shifters and the floating rail, drawn by `tools/layout_core.py`.

## Sequencer logic

The sequencer and the always-on hold are synthesisable SystemVerilog. The sequencer clocks each flop on the event it waits for, because the macro has no fast clock: CLK toggles SAMPLE, WIN_DONE raises STROBE, DECIDED's rise clears SAMPLE and STROBE, and DECIDED's fall takes the next episode state, (armed or ABOVE_HI) and ABOVE_LO, into armed and FIRE together. DECIDED is high for only 0.7 to 2 ns, so FIRE never reads a flop that changes within that pulse. TON_DONE, TMAX_DONE and the next SAMPLE clear FIRE.

The logic bench (`benches/logic/tb_escli.sv`, Icarus) runs the sequencer inside the model, whose comparators and timers answer it with the design targets (9 and 6 V, 2.2, 4.1 and 6.2 us). It checks an episode from arming to sleep, shots with TON_DONE stuck and with both ramps stuck, WIN_DONE stuck low and high, power-down in the middle of a shot and two releases from power-down, and it counts every unknown output after reset. It ends with 0 failures and 0 unknown outputs.

`flow/run.sh` takes the sequencer through the kit's stock OpenROAD flow on sky130_fd_sc_hd with CORNERS = slow fast (Liberty ss_n40C_1v60 and ff_n40C_1v95; at 1.60 V the cells are slower cold than hot) and a 5% derate, then times the routed design at each corner alone. The constraints time CLK, WIN_DONE and DECIDED as 100 us clocks in their order within a period: WIN_DONE rises 2.0 us after CLK (the shortest window), and DECIDED 5 ns after that. The constraints set DECIDED's high time to 0.7 ns at fast and 2.0 ns at slow, and the timing run checks that the shortest path from DECIDED to STROBE plus the comparator's reset (0.22 and 0.51 ns, cmp_reset_ns of the comparator bench) covers it. ABOVE_HI and ABOVE_LO settle at least 1 ns before DECIDED rises, and armed and FIRE take them on the fall, so their setup time is that nanosecond plus the high time.

The figures below come from the flow bench of the same CI run.

| Flow figure | Value |
|---|---|
| Cells | 4 flops and 7 gates, with clock, port and repair buffers and taps, 428 um2 |
| Die | 60 x 60 um |
| Routing violations | 0 |
| Worst slack at slow, 5% derate | 0.490 ns (clear chain against DECIDED's high time) |
| Worst slack at fast, 5% derate | 0.145 ns (clear chain against DECIDED's high time); the latch outputs into armed and FIRE keep 1.64 ns |

The macro's own sequencer netlist comes from the project's Yosys script (`make logic`), so its cells differ from the flow's (nor3_1 for nor3_2, clkinv_1 for inv_1, and no buffers). The always-on hold is left out of the flow, because it sits on VDD while the sequencer sits on the header's VDDL, and the stock power grid would join them.

## Limitations

Five rows of the project's own are not met on the extracted core and stand in `signoff/pending`: the charge into VFL per shot (1.88 pC at slow against 1.3), the divider shifter's energy per flip (4.22 pJ at slow against 2), the rail's droop over twenty shots at slow (337 mV against 300), and the divider's conduction (up to 12.5 us against 10) and tap guard stress (up to 8.1 V against 5.5) after VDD falls with SAMPLE high. The specification's rows that rest on them (idle power, efficiency and the episode's end) are met. The rail's start-up sink is shared with the boost units, so a rail that collapses during an episode recovers through the 40 nA boost alone. An active zero-threshold freewheel and a cold start-up circuit are not part of this macro.
