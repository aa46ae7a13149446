# Design failures

Each note names the symptom, its cause and fix, and the run that showed it. Runs are schematic simulations unless a note says otherwise.

## Floating rail and level shifters

### A bare diode stack could not hold the rail gap
A sweep of PMOS stacks over tt, slow and fast found none that stays between 3.8 V (fast, idle sink) and 5.3 V (slow, boosted sink), because the 16-fold current step adds about 0.75 V to a 1.5 V corner spread. The stack now carries a fixed current of its own and VFL follows it through an nfet_g5v0d10v5, which leaves about 0.1 V of margin at each end (rail bench, three corners).

### Level shifter output stuck 1.3 to 1.9 V above VFL
With equal latch devices the output stopped where the PMOS cascode runs out of gate drive, and 80 to 180 uA flowed. The power stage buffer then conducted into VFL and lifted it to 2.3 V below the reservoir. The NMOS latch was made weaker so that its trip point sits above the cascode's stopping point, and the cascode wells were tied to their own sources (level_shifter bench).

### Divider level shifter took 12 pJ per flip
The latch PMOS fought the pull-down while it also swung the loaded output node. An output inverter now carries the load and the latch devices are near minimum size, which gives 1.6 to 1.8 pJ (level_shifter bench, three corners).

### Pull-down leakage at fast, 70 C
An nfet_g5v0d10v5 at l=0.5 with 10 V on its drain leaks 5.1 nA there, and one pull-down always holds the reservoir. At l=0.7 it leaks about 0.6 nA (level_shifter bench, fast).

### Switch at 107 ohm for 1.2 pC
The cascode's channel charge returns at turn-off, so only the outer gate's charge is lost each shot. Outer w=90 and cascode w=250 give 73 ohm and 1.12 pC at slow (power_stage bench).

### Freewheel reached -0.79 V at slow
The freewheel drain junction grew from 400 to 1000 um2, which gives -0.72 V (power_stage bench, slow).

### Rail idle sink above 3 nA at fast
Impact ionisation in the sink cascodes adds 25 to 45% from drain to substrate in the kit's model. Ten series units per leg bring tt to 2.9 nA at 10 V, but fast at 10 V stays at 3.4 nA while slow at 6 V is 2.1 nA, so the plan's 2 to 3 nA line is not met at every corner (rail bench). It is listed as open.

## Sensing and timing

### Wide mirror legs gave a third of their ratio
A w=6 ramp leg mirrored from the w=1, l=4 PB diode gave about twice the diode current, not six times, because of the narrow-width threshold shift. The legs are now separate w=1, l=4 units (timers bench).

### Ramp comparator took 175 to 230 ns
The first stage's output rested at the tail node and had to swing about 1 V at the crossing. Swapping the pair's inputs leaves it near VDD, and it now trips in 104 to 116 ns (timers bench, three corners).

### Window wider than 2.0 to 2.6 us over the corners
The MIM corner and the comparator delay gave 1.82 to 2.44 us. A gate-oxide capacitor in parallel with the MIM, whose inversion fades at low supply and cold, offsets the MIM corner, which gives 2.19 to 2.44 us (timers bench). The ramps therefore depend on VDD.

### Switched legs kicked the nanoamp bias lines
Turning on a leg at its drain pulled PB down 10 to 20 mV and PB2 about 25 mV, so ramps ran up to 40% fast at first. Overlap devices driven by START return that charge, and the maximum on-time switches its legs at the source (timers bench).

### PB2 not settled in its first period after HOLD
Twelve l=4 units on the 1 nA line had not settled after 100 us at slow. The PB2 diode and its legs are now l=2 with eight units on the line, and it settles in 60 us (timers bench, slow).

### Short PMOS leaked tens of nanoamps at fast, 70 C
pfet_01v8 at l=0.15 leaks about 29 nA/um there, against 2.6 pA/um at l=0.35, and the comparator drew 42 nA in reset. Every logic PMOS in the sensing cells is now l=0.35, and the group draws 0.48 nA in power-down (a leakage deck in the sensing work folder, fast).

### Maximum on-time comparator could not start on nanoamps
Its 2 nA diode took microseconds to charge the mirror gates, so DONE came 2.3 us after the crossing at fast. A 2x2 um MIM from START lifts the diode to its operating point at once (timers bench, fast).

## Logic and its simulation

### Kit flip-flops changed state in one long time step
In the first whole episode (tt, reltol 1e-3) HOLD cleared one period early and SAMPLE rose on a falling clock edge, so the macro fired before it had sampled. A lone flop at 2 ps steps behaves, and both methods of integration go wrong at long steps in one case or another. The cause is the solver: ngspice counts truncation error in charge, so a logic node with femtofarads can jump in one 15 ns step to the other stable state of its latch. We now run every deck at reltol 1e-4, and the whole-macro benches include a source (benches/step_guide.spice, from tools/step_guide.py) whose corners every 10 ns bound the step where the macro acts. With both, HOLD, SAMPLE and FIRE follow their clocks at tt, slow and fast (aon and sequencer decks in the integration work folder).

### Hold chain and sequencer released on the edge they sample
Two flops on one clock edge shifted a zero into HOLD, and HOLD released the sequencer's reset 2 ns after the CLK rise that also clocks SAMPLE, so a slow solver step let SAMPLE through on the release. The hold chain now takes alternate edges (rise, fall, rise, fall), HOLD clears on the fall after the second rise and the first sample still comes on the third rise. The bias lines get their own BIAS_HOLD from the first flop, so they have two periods to settle (shot bench, tt).

### FIRE's reset released 0.3 ns after DECIDED rose
FIRE's period clear was SAMPLE, which falls just after DECIDED rises, and at 20 ns steps the simulator clocked FIRE on the rising edge. The clear is now the sample window before WIN_DONE, released about 15 ns before DECIDED rises, and a FIRE left on by stuck timers still ends at the next CLK rise (logic bench in Icarus, sequencer deck at tt, slow and fast).

### Comparator decisions depended on the time step
The thresholds bench read 8.37 V for the upper threshold at 100 ns steps and 9.40 V at 5 ns, both at reltol 1e-3. At reltol 1e-4 it reads 9.071 V at 100 ns and 5 ns alike, the same as a 0.5 ns reference run (thresholds bench, tt).

### First episode took 18 CPU-minutes
`tran 20n 4m` caps the step at 20 ns for the whole run. The whole-macro benches now give the maximum step explicitly and rely on the step guide where the macro acts (episode bench, tt).

## Whole macro

### Rail collapsed to a 1.2 V gap in the episode
From an 8.95 V start the operating point put VFL 7.67 V high, 1.24 V below the reservoir, and the rail stayed there through the run, so the one shot reached 0.21 mA. From 9.0 V it finds the intended 4.5 V gap. The rail has a second stable state. The benches now start the rail at its steady state by .ic, as the plan has them do, and the second state stays open as a start-up fault (episode bench, tt, and an operating-point deck in the integration work folder).

### Two microamps of inductor current in power-down
The pd and hold benches read 2.0 uA of inductor current at tt and slow while the reservoir supplies 4.7 nA, so the current is not the switch's. Its path from LX is not found yet, and both rows stay open (pd and hold benches).
