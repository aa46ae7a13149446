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

### Well switch gated by VFL let the buffer charge an empty reservoir
With the switch's n-well switched by a device whose gate sat at VFL, that device conducted from the well into a 0 V reservoir and pulled the well to 1.0 V, and the buffer put 10.8 nC into the reservoir. Two cross-coupled well devices, with a third on the switch gate to carry the turn-off charge, bring it to 0.3 nC (rail_startup bench, fast).

### Well devices saw 5.66 V gate-source at slow
MID dips 0.45 V under VFL as LX falls at the end of a shot, and the well devices had their gates at VFL. Their gates now sit at GUARD, the higher of MID and VFL, which gives 5.03 V (power_stage bench, slow).

### Latch node 0.3 V under VFL on the pull-down's gate edge (DR17)
The 0.1 ns falling edge on the reset pull-down's gate kicked its drain to -0.53 V through Cgd, and the cascode's n-well at the latch node carried the kick into the latch. SET and RESET drivers of l=1 slow that edge and cut the largest gate-source voltage from 5.517 to 5.331 V (power_stage bench, slow).

### Unbiased start-up sink opened the gap and let a shifter set
With the start-up device wired straight to VSS, it held an unbiased gap of 0.5 to 0.8 V while the reservoir ramped with VDD off, the switch's shifter then set and the reservoir stuck at 1.6 V. The start-up current now flows through an NB-biased cascode, so it carries nothing without bias (scratch rail_startup ramp with VDD off, tt and slow).

### Rail stayed collapsed while the pump charged the reservoir at fast (DR12)
Half-set shifters fed VFL 0.6 to 3.8 nA against the idle sink's net 1.2 nA. A start-up sink of 40 nA from VFL now runs while VFL sits above REF, and RAIL_OK, a tap of the reference stack, cuts the latch NMOS of both shifters and the gate buffer's path to VFL until the gap is good. The gap passes 6 V of reservoir at 3.88 V at fast and 4.93 V at slow (rail_startup bench, both orders of power-up, three corners).

### Idle sink fell short of the drawn shifter's charge into VFL
On the extracted core the divider shifter puts 0.27 to 0.33 pC a period into VFL, and the idle sink of ten series units returned 0.16 pC a period too little at slow, so over a long idle the gap would shrink to the start-up sink's threshold. Five units left 0.08 pC short. Three series units (4.1 to 5.3 nA) leave 0.014 pC at slow and 0.15 to 0.18 pC at tt and fast (rail_budget bench, extracted core).

### Switch at 107 ohm for 1.2 pC
The cascode's channel charge returns at turn-off, so only the outer gate's charge is lost each shot. Outer w=90 and cascode w=250 give 73 ohm and 1.12 pC at slow (power_stage bench).

### Freewheel reached -0.79 V at slow
The freewheel drain junction grew from 400 to 1000 um2, which gives -0.72 V (power_stage bench, slow).

### Rail idle sink above 3 nA at fast
Impact ionisation in the sink cascodes adds 25 to 45% from drain to substrate in the kit's model, so ten series units gave 1.9 to 3.5 nA over the corners and the plan's 2 to 3 nA was never met at every corner (rail bench). The drawn shifter's charge into VFL has since moved the sink to three units, 4.1 to 5.3 nA (see the idle sink note above).

### Latch and gate budgets broke on the extracted core
With the three drawn cells in the models configuration, the charge into VFL per shot rose from 1.21 to 2.15 pC at slow and the divider shifter's energy per flip from 1.69 to 6.19 pJ. The estimated wire loads were a few femtofarads, while the drawn latch nodes carried about 25 fF and the switch gate about 36 fF of wiring and well capacitance, and every 10 fF on a node that swings the 4.5 V gap costs 45 fC into VFL. A second drawing with the shifter in one mirrored row, the gate buffer at the switch's gate end and short tracks brought them to 1.74 pC and 4.21 pJ. With every wiring capacitor on the latch, output and driver nodes removed the energy still reads 2.02 pJ, so layout alone cannot close either row, and a third attempt by the buffer's widths gave 1.58 pC (power_stage and level_shifter benches, slow, extracted core).

### Every track ran to a spine beyond the widest row
The first drawing had met2 tracks spanning whole rows to met3 trunks right of the freewheel device, which gave 3.7 pC a shot into VFL. Tracks now span only their own stubs, and each trunk sits just right of its net's farthest stub (power_stage bench, slow, extracted core).

### Deep n-well spacing and implant errors after closing the well gaps
A 1.7 um gap between wells failed Magic's deep n-well to n-well rule, because the gap counts from the thick-oxide layer 0.3 um outside each ring, and 2.2 um passes. A 0.6 um device gap left nsdm and psdm 0.35 um apart beside a mirrored device, and 0.7 um passes (signoff DRC of the core configuration).

## Sensing and timing

### Wide mirror legs gave a third of their ratio
A w=6 ramp leg mirrored from the w=1, l=4 PB diode gave about twice the diode current, not six times, because of the narrow-width threshold shift. The legs are now separate w=1, l=4 units (timers bench).

### Ramp comparator took 175 to 230 ns
The first stage's output rested at the tail node and had to swing about 1 V at the crossing. Swapping the pair's inputs leaves it near VDD, and it now trips in 104 to 116 ns (timers bench, three corners).

### Window wider than 2.0 to 2.6 us over the corners
The MIM corner and the comparator delay gave 1.82 to 2.44 us. A gate-oxide capacitor in parallel with the MIM, whose inversion fades at low supply and cold, offsets the MIM corner, which gives 2.19 to 2.44 us (timers bench). The ramps therefore depend on VDD.

### Big mirror legs dragged PB 23 mV at every start
The w=4 l=16 legs give up channel charge to PB as they leave triode, and with the old short compensation device the window came out at 1.32 us against 2.34 us. A compensating device of the same kind, 0.35 unit per leg with its source and drain on START, keeps PB flat within 0.3 mV through both ramps (timers bench, tt).

### PB dipped 22 mV when the window ended, just as FIRE started
The legs took their channel charge back through their own 10 nA over about 2 us, while the compensation gave its charge up at once. A small pull-up on the legs' common drain while START is low returns it in nanoseconds (timers bench, tt).

### A 16-unit PB line did not settle before the first sample
PB has a time constant of 27 to 33 us and needed over 400 us to slew from VDD on 10 nA. A capacitor kick on the fall of HOLD, released after about 4 us so that it stops loading PB, brings the window and on-time within 0.6% of their settled values 190 us after PD falls at every corner (timers bench and settling runs, three corners).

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
Two flops on one clock edge shifted a zero into HOLD, and HOLD released the sequencer's reset 2 ns after the CLK rise that also clocks SAMPLE, so a slow solver step let SAMPLE through on the release. The hold chain now takes alternate edges (rise, fall, rise, fall), HOLD clears on the fall after the second rise and the first sample still comes on the third rise. The bias lines got their own release from the first flop, so they had two periods to settle (shot bench, tt). They now follow PD itself, which gives them longer still.

### FIRE's reset released 0.3 ns after DECIDED rose
FIRE's period clear was SAMPLE, which falls just after DECIDED rises, and at 20 ns steps the simulator clocked FIRE on the rising edge. The clear is now the sample window before WIN_DONE, released about 15 ns before DECIDED rises, and a FIRE left on by stuck timers still ends at the next CLK rise (logic bench in Icarus, sequencer deck at tt, slow and fast).

### Comparator decisions depended on the time step
The thresholds bench read 8.37 V for the upper threshold at 100 ns steps and 9.40 V at 5 ns, both at reltol 1e-3. At reltol 1e-4 it reads 9.071 V at 100 ns and 5 ns alike, the same as a 0.5 ns reference run (thresholds bench, tt).

### First episode took 18 CPU-minutes
`tran 20n 4m` caps the step at 20 ns for the whole run. The whole-macro benches now give the maximum step explicitly and rely on the step guide where the macro acts (episode bench, tt).

### HOLD cleared at the first clock fall
The hold bench cleared HOLD at 70 us at fast, the first CLK fall, instead of at 170 us, and with FIRE forced high the switch fired at 10 mA. The flops that moved were not clocked by that edge: within one 0.3 ns step, with their clock, data and set static, the latches of the first three hold flops jumped to their other state, some nodes overshooting VDD by 0.4 V, as the first stage of the clock buffer switched. Reset flops did the same at tt, with and without KLU, with gear and trapezoidal integration. The cause is the solver's charge tolerance: at the default chgtol of 1e-14 C the truncation error of a femtofarad latch node allows a jump of volts in one step. At chgtol=1e-15 or 1e-16 the chain shifts on the intended edges at every corner, for clock edges from a kit buffer up to 20 ns source edges, at about 2% more CPU time. With KLU, 1e-16 stopped 4 of 30 mismatch samples of the thresholds bench with an overflow in a model expression, which 1e-15 does not, so the configuration sets chgtol=1e-15 for every run (hold bench at three corners, a 20 ns edge copy at fast, thresholds samples 6, 9, 24 and 25 at tt).

### Divider string stuck at kilovolts from a false operating point
With the drawn cells in, the thresholds bench at slow read the lower threshold at 6.32 V. Its operating point at 6.3 V had put the divider string at -630 V per unit, a false solution of the res_xhigh_po model, and the string never moved when its switch closed. In 11 of 90 mismatch samples the same search took a string node to about 1e155 V under KLU and overflowed the model's expression. Every bench that holds the divider now starts the string discharged by .ic, as it is with its switch off, and the thresholds bench keeps the Sparse solver. The lower threshold at slow reads 6.02 V again (thresholds bench, slow, extracted core).

### First shot ended 0.7 us early at fast
With the larger bias units the on-time at fast ends at 3.87 us, and the FIRE flop dropped at 3.16 us with every input that clears it low, within one 160 ns step in the stretch of the on-time that the step guide left open. The guide now covers the whole shot, from the window's crossing to TON_DONE at every corner, and the first shot peaks at 1.81 mA with FIRE high for 3.79 us (shot bench, fast).

### Wake bench at slow stalled on the first FIRE edge
In CI the wake bench at slow passed its 30-minute limit, and under `signoff sim` here it ran 42 CPU-minutes without ending, while a copy of the same deck run by hand finished in 4.4 minutes. The difference was the start-up file that signoff writes, whose `ngbehavior=hsa` moves the solver just enough that the run reaches the first FIRE edge at 322.476 us in another state. The stalled run stops there. In a run that passes, the internal nodes of two sequencer flops, which have femtofarads and no wiring, change direction 30 to 40 times in the 50 ns around that edge, the mark of trapezoidal ringing. With `xmu=0.45`, which damps the rule a little, the same deck under the same start-up file runs in 5.2 minutes with the same figures (peak 2.4385 mA, release on edge 4), and the episode takes 21 to 25 CPU-minutes a corner instead of about 33. Gear integration also passed the edge but took 26 minutes at slow and more at tt and fast (wake at slow by hand with signoff's start-up file; episode at each corner through `signoff sim`).

### Wake bench at slow stalled again at xmu 0.45
After the power-on reset was replaced, the CI run's wake bench at slow passed its hour, and `signoff sim` of the same deck at slow ran 9.5 CPU-minutes without ending. A copy run by hand with signoff's start-up file reached the first FIRE edge at 322.498 us and then advanced in steps of 17 to 67 fs, with the internal body nodes of the kit cells in the ARMED buffer and of the lower comparator's latch changing direction at almost every point, tens of microvolts apart: the trapezoidal ringing of the earlier stall. At xmu 0.45 the rule damps such a mode by about a fifth a step. The wake deck now sets xmu 0.4, which damps it by about a third, and runs at slow in 2.3 CPU-minutes (x0.4 and x0.35 copies by hand, then `signoff sim` of the wake bench at the three corners). At tt the largest drain-source voltage reads 10.02 V instead of 10.07: the 10.07 V was the sampling shifter's node overshooting the reservoir by 70 mV after one 17 ns step at 272.24 us (CI run of b69caeb), and with the stronger damping that node stays within 20 mV of it.

## Whole macro

### Rail collapsed to a 1.2 V gap in the episode
From an 8.95 V start the operating point put VFL 1.24 V below the reservoir, and the rail stayed there through the run. The first landing started the rail by .ic. With the start-up sink and the safe default the rail has one state, and the episode, idle, wake and pd benches start from the operating point with no .ic on VFL (gap printed at the start of each).

### Two microamps of inductor current in power-down
The pd and hold benches read 2.0 uA of inductor current at tt and slow while the reservoir supplied 4.7 nA. The .ic on the 100 nF buffer held it by a 1e10 S conductance through the operating point and left microamps in the inductor, which rang with the 10 pF at LX. The buffer is now held by a 1.6 V source in both benches and the current through LX reads 0.01 to 0.6 nA, the buffer's leakage into the freewheel device (pd and hold benches, three corners).

## Model and flow

### The model bench dropped a finished transistor episode
The first model bench run at tt ended with an error after its 23-minute transistor episode. The episode deck stops at the end of the episode with `stop when`, which ngspice reports as an interrupted simulation, and the bench took that line for a failed run. Only ngspice's error lines void a block run now (model bench, tt).

### One DECIDED high time could not serve both corners
DECIDED falls 0.22 ns after STROBE at fast and 0.51 ns at slow, so its high time is close to the sequencer's own clear path from DECIDED to STROBE. A high time short enough for fast (under about 0.85 ns) fails the half-cycle path from armed to FIRE at slow (1.0 ns gave -0.10 ns there). The constraints now give each corner its own high time, 0.7 and 2.0 ns, and the timing run checks that the shortest clear path plus the comparator's reset covers it (flow bench).

### The stock power grid refused a 30 um core
A 50 x 50 um die with a 30 um core stopped the flow's power grid with PDN-0185, because its first met4 and met5 straps need about 29 um of core on each side. The die is 60 x 60 um with a 40 um core (flow bench).

## Divider with its full capacitance

### Thresholds left their band with the units' sidewall capacitance (DR34)
On the kit's own ngspice library a unit carries 9.68 fF at each end against 2.15 fF in the combined models that signoff loads, and with the string discharged before each sample TAP_HI read 0.794 V at 9 V, 5 ns before the strobe. Every upper trial up to 9.66 V and every lower trial up to 6.56 V read below (thresholds deck on the kit's library, tt, run outside signoff). The cell now carries the edge term as explicit capacitors and the string is switched at both ends, so it floats near half the reservoir between samples and TAP_HI is 100.1% settled at the strobe (thresholds bench, tt).

### Floating taps put half the reservoir on the comparator inputs
With both ends switched every string node floats near 0.49 of the reservoir (4.4 V at 9 V), which the comparators' 1.8 V input gates cannot take, and the whole reservoir after VDD falls with SAMPLE high. A native NMOS with its gate at VDD between each tap and its comparator clamps the input about 0.3 V under VDD (divider bench, tt).

### A guard gated by SAMPLE let the precharge kick the input to 2.4 V
Once SAMPLE fell the comparator input floated, and STROBE's fall lifted TAP_LO to 2.42 V until the next sample. The guard's gate moved to VDD (divider bench, tt).

### A guard on the tap alone moved the upper threshold to 8.76 V
The comparator's kickback no longer met the same load on both inputs. Copying the guard and its capacitor into the reference networks gave 8.89 V (thresholds bench, tt).

### Starting a trial with the divider on collapsed the rail
With SAMPLE high at the operating point, the 6.0 and 6.075 V trials found the rail at a 1.8 V gap, the shifter in its safe default and the taps at 0 V. Trials now start from the floating string by `.ic` with the divider off at the operating point (thresholds bench, tt).

### An input above its clamp took the precharge kick at slow
TAP_LO at 9 V sits at 1.36 V, above a clamp near 1.3 V at 1.62 V of VDD, so the guard was off when STROBE fell and the input reached 2.13 V. A 20 fF MIM capacitor on each input holds it to 1.63 V, and a 57 fF one read 0.6% high because it moves its charge through the string every sample (divider bench, slow and tt). The divider bench's TAP_LO figure, which read 105.9% there because it measured the clamp, is now read on the string side of the guard.

### A coarser step near STROBE moved the upper threshold one bracket
A 100 ns step cap gave 8.934 V against 8.891 V with 20 ns, and a 5 ns guide around STROBE broke `bisection_repeat` (6.5 uV). The bench keeps a 20 ns cap (thresholds bench, tt).

## Supply loss and power-up

### A keeper on DS never reset the switch shifter
Through DS the keeper's current reached VFL by way of the cascode and the latch NMOS, so the keeper node stayed 1.2 V above VFL and the latch held, with a 5.31 mA peak and VFL at 0.42 V. The keeper node K now has its own pull-down, gated by SET (brownout bench, tt).

### The keeper's gate 10 V above its drain leaked in the divider copy
With KEEP at VRES and the keeper's drain at ground, it leaked 8.9 nA while SET was high. Ending the keeper at K limits that voltage to about 4 V and the leak to 0.16 nA (level_shifter bench, tt).

### The reset pull-down alone could not beat the latch PMOS
XMR through two diodes took LA only to about 7 V and pushed its current into VFL, which rose 0.9 V, and the switch stayed on (4.04 mA peak). XPK now cuts the latch PMOS's supply when K rises (brownout bench, tt).

### The divider keeps conducting, or its guards see the reservoir, after VDD falls with SAMPLE high
With the top switch alone the string drew 450 nA at the end of the run, twice the pump (brownout bench, three corners). The bottom switch on the VDD-level SAMPLE cuts the DC path as VDD falls, but the top switch stays on, so the string charges to the reservoir through it: its current stays above 20 nA for 10.3 us and the native guards see 7.95 V drain-source 12.5 us after the loss (brownout bench, tt). Enabling the keeper in the divider's copy opened the top switch 0.82 us after the loss (a copy of the brownout deck at tt with KEEP at VFL), but its 3.3 uA through every 2.35 us window would add about 660 nW of idle power. Both rows stand on the pending list.

### A disabled keeper floated 1.2 V under VFL at fast
With one shifter cell for both copies, the divider's copy had its keeper off (KEEP at VRES), so its keeper node K floated whenever SET was low. At fast and 70 C leakage held K 1.16 V under VFL from the operating point, and each sample kicked it lower, so the latch's supply switch XPK saw 5.54 V gate-source and `gate_rating` failed at fast (wake bench, fast, extracted core, CI run). The divider now has its own shifter cell without the keeper, drawn as in the previous landing (escli_sample_shifter).

### A divider-ratio reset released at 0.25 V
A thick NMOS at half of VDD passes nanoamps while a mirrored PMOS-diode stack carries picoamps, so the first power-on reset never held above 0.25 V. A thick diode stack biases the sense pair now (scratch DC sweep, tt).

### The reset dropped at slow with a thin output inverter
SENSE rests near 0.4 VDD at slow, so RESET was low from 0.6 to 1.2 V. A thick-oxide l=1 inverter fixed it, and l=2 moved the slow release to 1.68 V, above 1.62 V (scratch DC sweep, slow).

### The reset stayed held at ff and 0 C
The reset compared a thin PMOS, one diode under VDD with its gate at half of VDD, against a thick NMOS at a quarter of VDD. Both currents then grew with VDD at nearly the same rate, so the release level was a small difference of slopes that small devices spread by 66 mV per sigma and cold moved up: 1.40 to 1.80 V at three sigma at ff and 0 C, and 21 of 30 samples not released 1 ms after VDD reached 1.62 V (por bench, ff and 0 C, 30 samples). The pull-up now halves VDD across a PMOS diode against the mirrored current of a body-limited thick diode stack, which is nearly flat in VDD and rises with temperature as fast as the PMOS's Vsg falls, so the release sits at 1.38 to 1.42 V at three sigma at every crossing (por bench, three corners at 0 and 70 C, 30 samples each).

### A 5 mV DC sweep hid the slow corner's release at 1.68 V
With its hysteresis the old reset had two DC states from 1.35 to 1.68 V at ss and 0 C, and a 5 mV sweep jumped to the released one at 1.345 V while 1 and 2 mV sweeps stayed held to 1.68 V (scratch DC sweeps of the old cell, ss and 0 C). The new cell gives the same release at 1, 2 and 20 mV steps.

### A four-diode reference ran on gmin at ss and 0 C
With four thick diodes of w=16 the reference carried 1 to 5 pA at ss and 0 C, of which ngspice's 1 pA/V gmin at each junction took half along the stack, and the DC sweep found two solutions at 1.3 V (scratch DC sweeps with and without the or2 load). Five diodes of w=64 carry about 2 pA each at the bottom and move the release 16 mV between gmin of 1e-12 and 1e-18, at 5 nA of draw at ff, 70 C and 1.98 V. A strong reference switched off after the release did not help: its keeper either drew tens of nanoamps at 1.98 V or let the reset re-assert only near 0 V.

### The re-assert level read as the release in a DC sweep down
In ngspice's HSPICE mode, which signoff's start-up file sets, each point of a DC sweep is solved afresh, so a sweep down found the held state wherever it exists and read the re-assert 1 mV under the release (por bench, tt). Plain ngspice followed the released branch to 1.34 V. The bench now reads the re-assert on a 3 mV/ms fall, slow enough for the picoamp nodes at 0 C (1.32 V against 1.34 V at DC, ss and 0 C).

### A first shot after the bias returned with VDD peaked at 4.4 mA
NB, the 10 nA gate line of every mirror, reached 0.21 V 0.1 ms after the 10 nA started from rest, 0.45 V after 0.4 ms and 0.46 V after 0.7 ms (scratch copies of the power_up bench, tt). With IBIAS rising together with VDD from 0 V, the first sample came long before that, FIRE stayed high 7.7 to 10.8 us and the first shot peaked at 3.38 (tt) to 4.40 mA (slow) (power_up bench from 0 V, three corners). No circuit changed. The datasheet now asks for the 10 nA from 1 ms before the reset releases or PD falls, which gives 1.81 to 2.15 mA. With 0.5 ms the peak at fast was 1.60 mA, because the rail, lifted by its follower while the bias was away, had not recovered yet (power_up bench, fast).

### The brown-out bench's SAMPLE flop fell by itself
At chgtol 1e-15 the sequencer's SAMPLE flop dropped as WIN_DONE rose, with no clock, reset or DECIDED, so no decision and no shot came. Its RESET_B stayed at 1.79 V. The same deck at chgtol 1e-16 or reltol 5e-5 fires normally, and the bench now sets chgtol 1e-16 (brownout bench, tt, with signoff's start-up file).

### The power-up bench started from ngspice's transient fallback
At 10 V and fast the operating point with VDD at 0.7 V failed, and ngspice's 10 us transient fallback started the reservoir at 7.8 V with the rail collapsed, so RAIL_OK never rose 1.2 V above VFL and no first shot was counted (power_up bench, fast). Floating the string at its sampled level fixed fast and broke tt, and setting both shifters' latches fixed the 10 V case at fast and broke the 5.5 V case at tt, because the kit cells at 0.7 V leave the operating point to chance. VDD now starts at 0.9 V with the shifters' latches set off, the operating point converges in both cases at every corner, and the deck stops if the reservoir does not start at its level. At slow the reset's output then fell to half of VDD 60 us after VDD settled, and the first shot came after the run's 400 us end, so the 10 V case now runs until the first FIRE (power_up bench, three corners: 2.61 cycles at tt, 3.00 at slow, 2.79 at fast).

### The rail's charge budget fell 0.02 pC short at slow
The shifter's brown-out devices add latch-node capacitance, so the divider's copy put 0.369 pC a period into VFL at slow against 0.410 pC from three series sink units. Two series units return 0.495 pC and leave 0.058 pC of margin (rail_budget bench, slow).

## Drawn core, second drawing

### Contact columns barely lowered the switch's RC resistance
Magic's RC netlist keeps about 3 ohm in each side of the switch's strips whether they carry 3 or 5 contact columns, so the path read 102.1 ohm at fast with the columns alone. The cascode grew to w=300 and the tracks were doubled in metal3, which gives 95.9 ohm (core_power_stage bench, fast, RC netlist).

### The switch's VFL charge read the LX ring
After the freewheel LX rings about the buffer from -0.6 to 4.2 V, and the cascode's gate overlap moves 0.145 pC per volt through VFL, so the figure at the bench's 24 us end depended on the ring's phase (2.14 pC, against 1.50 pC during the freewheel). The charge is now read where LX first returns to the buffer's level, as it was before the shot, which gives 1.88 pC at slow (power_stage bench, slow, extracted).

### A guard well between the switch and cascode doubled the SG and D1 wiring
It lengthened SG and D1 by a whole well (33.5 and 24.6 fF), and the rail droop read 395 mV. Placing the guard well past the cascode brought them to 22.5 and 13.1 fF and the droop to 328.6 mV (rail bench, slow, extracted).

### A finger typed ten times too long also fails LU.3
The 90 um finger puts p-diff more than 15 um from the n-well's only tap strip, so Magic's DRC reports it as well as the switch row. LVS still matches (the fault applied to a copy).

## Logic, second round

### The flow put the latch outputs a period late
With armed and FIRE both on DECIDED's fall, ABOVE_HI and ABOVE_LO, constrained against DECIDED's rise, were captured by the first fall after it and read -99998 ns of slack. Their input delays now count from the fall before (flow bench, both corners).

## Benches and their run cost

### A slow mismatch sample strobed past the thresholds bench's stop
Slow sample 6 has a 2.655 us window, and its STROBE at 2.759 us came after the first trial's 2.85 us stop less the 100 ns read, so the run stopped with an error and the slow mismatch rows were not measured (thresholds bench, slow sample 6, in a whole signoff run of fc5044f). A sample's first trial now runs 1 us longer, and its STROBE is judged against that trial's own end.

### The latches read a clear trial wrong at a loose charge tolerance
ngspice's step control allows a charge error of reltol times the larger of the charge and chgtol. At chgtol 1e-13 the first steps of the strobe carried too little of the latch's imbalance, and the upper latch read 9 V at tt as below; at 3e-14 the lower latch read 6 V as below. The thresholds bench runs at 1e-14, where fine bisections at tt end in the same 1.4 mV brackets as at 1e-15 (scratch copies of the thresholds bench at tt).

### TAP_HI read 5% low with long steps
With chgtol 1e-13 and a 100 ns maximum step the string's settling was integrated wrongly, and TAP_HI at the strobe read 0.855 V instead of 0.906 V. The bench keeps the 20 ns maximum step and the default trtol (scratch copies of the thresholds bench, 9 V at tt).

### TAP_LO read inside the kickback with a coarse guide at the decision
With 100 ns guide corners over the decision, ngspice crossed STROBE's rise in one 1.8 ns step in three of eleven periods, so the tap read at STROBE's midpoint fell inside the comparator's 0.2 V kickback and tap_lo_episode_error_pct read -11.1% against -0.36%. The episode's own guide keeps 10 ns corners from 21.9 to 23.0 us, and the figure reads -0.37% again (episode bench, tt, extracted core).

### A shot was lost at xmu 0.2
With xmu=0.2 in place of 0.45 and 100 ns guide corners, the episode at fast had no STROBE and no shot in its second sampling period. The whole-macro decks keep xmu=0.45 (scratch copy of the episode bench at fast, run to 430 us).
