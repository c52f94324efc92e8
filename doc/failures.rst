Design failures
===============

Each entry is a failure met while designing the first cut, with its cause and
the fix now in the design. Every figure is from an ngspice run of the
schematic through ``signoff sim``, at the corner named. Where an entry names a
bench (mixer, vce, startup, rf_ac), the run is that project bench. The other
figures come from block testbenches of the cell alone (the IF buffer, the LO
balun and the bias cell), which were not kept in the repository.

RF stage starved in the AC bench
--------------------------------
The first AC run of the RF stage (a block testbench of the RF stage and quad
that later became the rf_ac bench) read 21 dB of branch imbalance at tt. The RF
source was connected to the port with no DC block, so X (at VBE plus the
emitter drop) discharged into the 50 ohm source and Q3 and Q4 lost most of
their current. The port now has a 600 fF MIM DC block ahead of the series
inductor, at the top level and in every bench.

Trapezoidal integration stopped on the quad
-------------------------------------------
The mixer bench's transient stopped with "timestep too small" on a quad HBT after
0.27 ns with trapezoidal integration, at reltol 1e-4 and at 1e-3. Gear
integration runs. At reltol 1e-4 it took 73,654 time points and 127 s at tt,
over the 90 s budget, so reltol is 1e-3. Every step is then set by the 0.5 ps
limit (34,010 points, 70 s), and the grid is uniform for the DFT. The gain
moved 0.08 dB and the imbalance 0.3 dB and 4 degrees between the two
settings, which is the numerical uncertainty of those figures.

Amplitude imbalance spread at 4 VT
----------------------------------
With 34.5 ohm (4 VT) emitter resistors and Nx = 4, ten mismatch samples of
the mixer bench at tt gave a mean plus three sigma of 1.67 dB against the 1 dB limit of the
specification. The area mismatch scales each device's own emitter and base
resistance, and the mean was 0.6 dB off centre. The resistors are now 52 ohm
(6 VT) and Q1's is trimmed to centre the balance over the corners.

Balancing capacitor from X to a
-------------------------------
The plan's capacitor from X to a adds to the Cmu lag of the mirror branch
instead of cancelling it. In AC runs of the rf_ac bench's circuit at tt the phase error grew from 22.4 degrees with
no capacitor to 28.6 degrees with 4 fF and 35.2 degrees with 8 fF. The delay
is now a 54 fF MIM from Q1's emitter to ground, which brings the error under
2 degrees at every corner in the AC run.

IF follower gain short at Nx = 8
--------------------------------
At Nx = 8 and 5 mA the IF follower gain was 0.82 at 10 MHz and 0.83 at
500 MHz, against 0.85. The knee current of Nx = 8 lowers gm by about 18 % at
5 mA, and self-heating raises the output impedance below 30 MHz. The
followers are Nx = 16 (0.86 to 0.87 at tt).

LO tail current not flat
------------------------
The balun's HV NMOS tail used 15 um fingers against a 2 um reference, and
the ratio drifted with the drain voltage (5.5 mA at tt, 4.9 mA at slow_cold).
The reference and every sink are now built from identical 2 um fingers at
L = 1 um, giving 5.83 to 6.11 mA over the corners.

LO common mode from the tail
----------------------------
With the tail sink behind a 100 pH inductor, its drain capacitance let the
emitter node move and the common mode at the quad bases was only 11 dB below
the differential drive. An 800 pH tail inductor raises it to 21 to 23 dB.

Uneven balun outputs
--------------------
Driving one base only made the q1 side about 0.6 dB larger and 7 to 9 degrees
later, from its Miller capacitance and feedthrough. The q2-side load has more
resistance and inductance (60 ohm and 165 pH against 50 ohm and 150 pH).

Slow start of the bias core
---------------------------
The held-at-zero case of the startup bench read 17.5 % at tt. About 3000 um2 of NMOS gate
on ``ngate`` and a weak start-up device made the core settle slowly. Shorter
cascodes and a stronger start-up device settle it in about 0.3 us.

Bias operating point failed at fast_cold
----------------------------------------
The operating point returned NaN at fast_cold because the HBT thermal node
received NaN at the zero-current state at -40 C. Self-heating is off in the
bias cell's HBTs, which dissipate under 0.1 mW each.

vqb sense transistor saturated
------------------------------
The vqb sense HBT saturated (VCE 0.11 V) at 3.6 V and 125 C, because the
back bias of the shunt PMOS, with its well on vcc, added about 0.5 V to its
VSG. The well is tied to the shunt's source.

Start-up fault caught for the wrong reason
------------------------------------------
With the start-up device cut, the first fault runs read 100 % at the cold
corners because the reference copy, released by ``.nodeset``, also fell into
its zero state. The reference copy is now released from conducting values
clamped by ``.ic``.

Q4 over 1.5 V at fast_cold
--------------------------
The first vce run read 1.565 V on Q4 at fast_cold, 3.6 V and +3 dBm LO, with
Q1 at 1.446 V. Q4 sits higher than Q1 by Q1's resistor drop, and fast_cold
has the largest LO lift of a and b. A resistor above Q4 to match Q1's drop
was tried and dropped: it let Q4's collector swing, and its Cmu and
substrate capacitance took 20 degrees off the mirror branch (6 degrees with a
600 fF bypass, still worse than without it). The vqb divider was given a
supply slope of 0.45 instead of 0.5, and a PTAT current from the tap of the
vqb VBE multiplier flattened its temperature slope. Q4 now peaks at 1.45 V.

IF nodes moved by bias mismatch
-------------------------------
With mismatch at slow_hot, single samples of the mixer bench gave 2.8 dB of gain and -4.1 dB of
amplitude imbalance, and an operating point of the same samples (a block testbench of the whole
macro) put their IF nodes between 1.94 and 2.65 V. The IF
load current is the quad current (from ib_rf) less the IF-node source (from
ib_if), and the bias cell's HBT output mirrors had no degeneration, so each
reference moved with a 14 % sigma and low samples saturated the quad. The
output mirrors now run from a degenerated copy of the core current with
0.2 V of emitter drop, which brought the IF spread to 0.1 V sigma.

Inductor model missing from the balun schematic
-----------------------------------------------
The first mixer run stopped before simulating, because signoff read the
lo_balun schematic on its own and found no ``.subckt inductor_q15``, although
the model was given in ``spice.include``. The inductor file is now also listed
among the schematic files of every cell, so the model is found in both places.

Closing the corners and drawing the core
========================================

The entries below were met while closing the rows on mismatch and drawing the
core. Where an entry names a bench, the run is that project bench through
``signoff sim`` at the corner named. Entries on the drawn core name the
extraction they used.

Branch currents read as DC values in AC
---------------------------------------
The rf_ac bench read the branch balance from the quad emitter currents in an
AC analysis, and gave exactly 180 degrees. ngspice returns the operating-point
value of an HBT's terminal current in AC, with or without ``savecurrents``.
The bench now takes the balance from a 1.2 ns transient with a -30 dBm tone
and the LO off, read at the quad emitters, whose names survive extraction.

Unit split moved the phase
--------------------------
Building Q1, Q3, Q4 and Q6 from four Nx = 1 units each moved the mixer's
phase imbalance from 0.8 to 5.3 degrees at slow_hot (mixer bench, schematic).
Four unit collectors carry about a third more substrate capacitance than one
Nx = 4 device, at c4 and at b, so the mirror branch lagged more. The branch
delay was re-trimmed.

Branch delay on Q1 alone drifted the amplitude
----------------------------------------------
With the whole branch delay as a capacitor on Q1's emitter units, the rf_ac
bench read the amplitude balance from -0.35 dB (slow_hot) to +0.56 dB
(fast_cold). Without the capacitor the spread was 0.25 dB, and the capacitor
took 0.19 dB of Q1's current at fast_cold and 0.86 dB at slow_hot, because
Q1's emitter impedance rises as fT falls. The lag of the mirror branch has a
part that follows fT and a part that does not. The capacitor on Q1 now covers
the first, and 3 fF on each Q4 emitter leads the mirror branch by the second,
which brought the spread to 0.57 dB on the schematic (8 fF a Q1 unit there,
6 fF after the re-trim on the extraction).

LVS refused the wire-load estimates
-----------------------------------
The first LVS of the drawn core failed because the schematic still held the
``cw_*`` wire-load capacitors, which are ideal elements and cannot be drawn.
They were removed from rf_stage and quad once the layout existed.

Identical units lost their names
--------------------------------
The sign-off command names an inner net only where the match is unique, so
the interchangeable Q1, Q3 and Q4 units came out of the first extraction with
unnamed emitter nets and no instance names. Each unit's emitter strap now
carries a label with its schematic node (``xrf/e1a`` and so on), which brings
the names back. The four Q6 diodes share all their nets and stay unnamed,
which no bench needs.

Off-grid trims and an open plate
--------------------------------
Trim tests of the layout script put shapes off the 5 nm grid, and a smaller
MIM's top plate fell below its Top Metal1 strap, leaving the plate open. Sizes
are snapped to 5 nm (MIM sides to 10 nm, because the PCell centres its cuts),
and the strap covers the whole top plate. Two abutting substrate ties left a
0.11 um Metal1 gap (M1.b) and are now joined on Metal2.

Extracted PMOS fingers slowed the mixer threefold
-------------------------------------------------
Magic writes every gate stripe as its own transistor, so the core's bias PMOS
came out as 130 PSP instances and one mixer transient at tt took 328 s against
118 s with the fingers merged (same figures to 0.05 dB). ``make extract`` now
merges parallel fingers into one multi-finger device
(``layout/merge_fingers.py``) and drops the shorted dummies, and both
configurations simulate that netlist.

Probe names on the extracted core
---------------------------------
The extracted core is flat, so the quad devices become ``xquad_xqa1`` and so
on inside the core, and the schematic's probe ``@q.xdut.xcore.xquad.xqa1...``
voided every balance figure. The mixer and rf_ac benches probe the extracted
names. They no longer run with ``--schematic``.

IF path droop
-------------
The if_ac bench read 0.5 to 0.95 dB of droop from 10 to 500 MHz on the first
cut. Each IF node carried the 30 fF filter capacitor and 111 fF of drain
capacitance from the IF-node sources (11 units of 20 um by 1 um). Removing
the filter capacitors alone left 0.40 to 0.73 dB, so the sources were rebuilt
from 8 um by 0.4 um two-finger units with a shared drain (33 fF a side) at the
same saturation voltage. The spread is now at most 0.27 dB on the schematic.

vqb loop could not be broken from a deck
----------------------------------------
ngspice lets a bench reach an inner node but cannot split one, and the shunt
PMOS gate shared its node with the compensation capacitor. A 12 ohm rsil link
now separates the compensation node from the shunt gate, and the vqb_loop
bench measures the loop across it by double injection.

Three macros in one start-up circuit
------------------------------------
With the ramp, held and conducting cases as three macros in one deck, the
operating point failed outright or a macro released from zero settled 2.3 %
off its copy, depending on unrelated lines such as the save list. The HBT
self-heating limiter returned NaN in the first Newton step while many HBTs sat
at zero current. Each case now runs alone on one macro, chosen by
``alterparam`` and ``reset``, with only the core gate lines held by ``.ic``,
and the deck runs at reltol 1e-4 because the held case stopped with "timestep
too small" at slow_hot.

VCE step too coarse
-------------------
A 0.5 ps step read Q4's turn-on peak at fast_cold 10 mV low (1.471 V against
1.481 V at 0.05 ps). The vce bench integrates at 0.2 ps, interpolates onto a
0.5 ps grid and fits a parabola through each peak. ``save allv`` kept the
devices' inner nodes (198 MB), so the bench saves node voltages only.

First drawn core too slow for 77 GHz
------------------------------------
The first layout ran tracks for a, b, c4 and x along two 80 um rows with
grounded shields between them. Its extraction carried 58 fF on x and 39 to
42 fF on a, b and c4, and the mixer read 4.1 dB of gain at tt, +3.3 dB and 18
degrees of imbalance and -13 dB input match. The same extraction took the IF
followers to 1.552 V at fast_cold during LO turn-on, because charging a and b
through the quad pulled both IF nodes down. The core was redrawn with the
units in two short facing rows, the quad over the Q1 collectors, Q6 beside
pair b and no shields beside RF wires (x 16.2 fF, a 8.0 fF, b 8.3 fF, c4
9.0 fF), which brought the gain back to 9.2 dB at tt.

Layout details of the redrawn core
----------------------------------
Interleaving the two rows' resistors at 6.3 um pitch broke the salicide-block
spacing of rppd (0.42 um), so the unit pitch is 6.64 um. The layout script's
via helper drops a cut that lands within one cut pitch of an earlier one, and
two vb stacks 0.42 um apart lost their cuts and left a Q1 base open in LVS,
so stacks of different nets are kept apart. An ib via stack landed on a PMOS
drain strip after the bank moved under the array, and the vss straps reached
the ties only through the substrate, which LVS reports. Both were rerouted.

Stale extraction blocked the next one
-------------------------------------
With the merged netlist named in the core's own configuration,
``signoff extract`` checked the old merged file against a changed layout,
failed, and deleted the new extraction. Only the models configuration names
the merged netlist now, and ``signoff/core.toml`` signs off on Magic's own.

Noise split lost the RF stage on the extraction
-----------------------------------------------
The noise estimate finds the RF stage's contributions by device path, and
the extracted core keeps few device names (its resistors come out as X23 and
the like), so the first sign-off run on the extraction read an RF-band noise
factor of 0.13 dB and counted the RF stage as IF-band noise. The post step now
reads the simulated netlist and takes as RF stage every device of the core
that touches none of the quad's own nodes (the IF nodes, the LO lines and
vqb). The post step run again on that sign-off run's noise folders gave 17.6
to 19.7 dB.

Switching efficiency above one
------------------------------
The first fit took the switching efficiency as the IF current over (2/pi)
times the 77.5 GHz current of the quad's pairs with the LO on, and read 1.18
in a trial run of the model bench at tt on the extracted core (2026-12-20). The LO moves the quad's emitters at twice its frequency, so the branch
currents also carry a product at 2 f_LO - f_RF (76.5 GHz, 0.038 mA against
0.117 mA at 77.5 GHz for a -30 dBm input), which the quad converts to the same
IF. The efficiency is now referred to the RF current of the quad held
switched in the AC run (k), so it takes in everything the LO does to the RF
current, and reads 1.00 at tt in the release run of 2026-12-20.

IF transimpedance counted twice
-------------------------------
The IF path run drives its test current into if_p and out of if_n, a
difference of twice that current between the two IF sides, while k is a
difference of the two sides' currents. Taken as it stood, the transimpedance
of the trial run at tt (extracted core) gave a hand estimate of 14.4 dB for
the gain against 9.2 dB from the mixer bench of the previous sign-off run on
the extracted core, before the model was run. The model bench halves it.

Model source read low
---------------------
With a 0.5 ps step limit the model's transient took few enough points that
the linearized 77.5 GHz source read 0.6 % below its amplitude, which put the
model's gain 0.1 dB high (model fitted at tt to the trial run's block runs on
the extracted core). The model runs at a 0.2 ps step limit, at which the
source reads within 0.05 %.


Closing the balance with margin
===============================

The entries below were met while building the IF common-mode loop and the
flat quad current, re-trimming the balance, cutting the mixer bench's cost
and fitting the model's compression. Figures are from ``signoff sim`` runs of
the project benches on the extracted core at the corner named, unless an
entry says schematic.

IF impedance lost at a low source margin
----------------------------------------
A first setting of the common-mode loop held the load drop at 0.456 V at
slow_hot, which left the IF-node sources 0.112 V above saturation, inside the
0.1 V that the plan asks. The ``if_ac`` bench (2026-12-20, trial copies of
if_buffer) read 909 ohm at 10 MHz against
975 ohm with 0.17 V of margin, and the mixer's gain at slow_hot fell from
7.02 to 6.76 dB. The sources are 0.4 um long, so their output resistance
falls well before they leave saturation. The drop was raised to about 0.47 V
at slow_hot and the sources widened from 11 to 14 units, which keeps 0.14 V
of margin there.

Nominal mixer run started ten mismatch samples
----------------------------------------------
``signoff sim signoff/hagmix.toml mixer --corner tt`` also runs the ten
mismatch samples of the mismatch rows, eleven simulations at once. Four such
runs started together loaded the 8-core machine to 37. Nominal runs now take
``--samples 0``, as ``make mixer`` and ``make crossed`` do.

Warm start from a coarse LO-on transient
----------------------------------------
A 14 ns LO-on transient at a 2 ps step limit still took 15,096 points,
because the truncation error held the step near 0.93 ps, and each point took
3.7 ms against 2.1 ms at 0.5 ps, so the coarse settling cost as much as the
fine one (56.5 s for 14 ns, tt). At 4 ps and reltol 1e-2 the LO collapsed
and the HBT temperatures stayed near their LO-off values. With only the HBT
thermal nodes carried by ``.ic`` the gain read 9.151 dB against 9.221 dB,
because the LO turn-on kicks ib_rf by 4 mV and it recovers in about 6 ns
with vb. Carrying every node but the inductors' inner ones still left the
gain 0.022 dB low and saved no time. The mixer still settles 15 ns from the
LO-off operating point, and KLU (``.option klu``) takes 16 to 24 % off its
CPU time with every figure unchanged to 1e-5.

Initial condition across an inductor
------------------------------------
An ``.ic`` on both ends of an inductor holds the two nodes at different
voltages through the inductor's DC short, and in a test circuit the nodes
then ran to 4.8e10 V. A node list written by ``wrnodev`` for ``.ic`` must
leave out one end of every inductor.

Compression runs merged by an RF step
-------------------------------------
Stepping the RF from -30 to -15 dBm at 17 ns in one transient read a
large-signal gain of 9.138 to 9.150 dB at tt, 1 to 6 ns after the step,
against 9.080 dB from a fresh 15 ns run, so the drop read 0.07 to 0.08 dB
against 0.141 dB. The large-signal state depends on the turn-on history, and
the compression bench keeps its two fresh transients.

Too much PTAT current drawn from the vqb tap
--------------------------------------------
Trials that drew 27 to 30 uA of PTAT current from the tap of the vqb
regulator's VBE multiplier, to lift vqb at 125 C only, lifted it by 80 to
240 mV at every corner (operating points of the whole macro in schematic,
from a deck run apart from the project's benches and not kept, 2026-12-20).
The setting kept draws 18 uA.

Model compressed earlier than the transistors
---------------------------------------------
In the release run before this work the model's input 1 dB point read
-12.1 dBm at slow_cold and -9.2 dBm at tt, while the whole mixer in
transistors is 1 dB down near -9.0 and -7.1 dBm (compression sweeps of
2026-12-20 on that design). The model's tanh limits were fitted over the
whole range of each block run, so they bent early and slowly, while the
transistors' gain holds and then falls steeply. Block runs showed that
if_buffer limits. Its followers cannot pull the load harder than their
sinks' current (3.9 mA fitted at slow_cold, 3.7 mA DC), which takes about
0.5 to 0.6 dB at the transistors' 1 dB point, and its IF-node sources leave
saturation as an IF node rises toward vcc, which takes about 0.3 dB. With
ideal sources in their place the IF nodes do not compress. The RF stage with
the LO switching loses 0.03 dB or less there, and holding both IF nodes
0.3 V low changes the quad's efficiency by under 0.03 dB. The model now has
one knee x/(1+|x/L|^n)^(1/n) for each of these mechanisms, each fitted to a
large-signal run of its block.

IF common mode at start-up read against a rising supply
-------------------------------------------------------
The first form of the ``if_cm_startup`` row compared the IF common mode as a
voltage with its final value, and read 7.56 % at fast_cold in the release
run of 2026-12-20. At 3.6 V the 10 us ramp passes 3.0 V at 8.33 us, so 1 us
later the supply is at 3.36 V, and the IF nodes sit a load drop below vcc.
The loop had settled (a drop of 0.477 V against 0.481 V). The row now reads
the load drop against the conducting copy's (0.90 % there), and the bench
prints the voltage's error as ``if_cm_voltage_error_pct``, which is listed in
``signoff/pending``.

Model bench without its packages
--------------------------------
A release run started from a shell without ``build/venv/bin`` on the PATH
ran the model bench with the system's python3, which has no scipy, and every
model row read no value. ``make test`` puts the project's environment first,
and the release run was repeated that way.

Follower-sink fault stopped the model bench
-------------------------------------------
With the follower sinks drawn 40 um wide, the IF nodes' swing in the IF path
run grew by 0.18 dB before it fell 0.5 dB at the last point, so the IF-node
sources' knee had one compressed point, the fit stopped, and the model bench
gave no value at tt and fast_cold. signoff counts that as no catch. A block
run that compresses at fewer than two points now gives its mechanism no knee
(its limit a thousand times above the run's largest amplitude), and the
fault reads an input 1 dB point of -23.5 dBm at tt on a patched copy.

KLU lost the vce bench's operating point at a crossed corner
------------------------------------------------------------
With ``.option klu`` in the vce deck, ``make crossed`` stopped at
fast_hot_low (ff, bcs, 125 C, 3.6 V) with "Transient op failed, timestep too
small", where the same deck without KLU had run. The four locked corners ran
with it. KLU was taken out of the vce deck, which runs once a corner, and
stays in the mixer, compression and chain decks, whose figures it left
unchanged.

Power-down: the RF stage's current let go by a switch
-----------------------------------------------------
In the first wake-up order the clamp of the RF stage's bias line was a plain
switch. The quad current arrived within a few ns while the IF common-mode
loop stood at its rail with the IF-node sources off, the IF nodes fell 1.8 V
and the IF followers conducted at 2.44 V of VCE (stress bench, tt, 3.6 V).
The clamps of the RF and bleed lines now let go on a node that follows the
sequencer's stage with a time constant near 200 ns, so the quad current comes
up over about 100 ns and the loop tracks it.

Power-down: the quad and Q4 at a tenth of their current
-------------------------------------------------------
While the RF stage's current is small the IF load drop and the emitter
resistors' drops are small too, so the quad and Q1 or Q4 share some 0.6 V
more than when mixing. With the LO running, its crest lift of 0.41 to 0.55 V
on Q1 and Q4 took them to 1.55 to 1.57 V, and the quad reached 1.53 V at
slow_cold. The LO balun now comes up last and goes first, and vqb stands about
0.14 V higher until the LO stage, which gives the quad its VCE back while Q1
and Q4 carry no LO lift.

Power-down: the LO and the vqb lift overlapping at shut-down
------------------------------------------------------------
With the vqb lift switched by the LO stage's line, vqb rose at shut-down
while the balun's current was still decaying, and Q4 read 1.55 V (0.99 V
plus 0.55 V of lift) at fast_cold. The LO now goes with en itself, and the
lift comes back only when the slow node has fallen, some 100 ns later. A PTAT
lift then put Q4 at 1.52 V at fast_hot_high, where it is largest; the lift
is now a copy of the VBE current, smallest hot.

Power-down: the start-up's kick at wake-up
------------------------------------------
At wake-up the start-up device (2 um by 1 um) drove ngate 0.3 V past its
final value for some 20 ns, and the VBE-current sinks under their cascodes
conducted at 1.57 V (fast_cold). A 1 um by 2 um device starts the core
without the overshoot; the held-at-zero start-up still settles well inside
1 us (0.9 % at slow_cold in the release run).

Power-down: an open collector and a collector at vcc
----------------------------------------------------
The vqb lift's HBT was first switched in its collector, which left the
collector open while the device conducted, and the transient stopped with
"timestep too small". Steering its current to vcc instead put 3.4 V across
it. The switch is now in its emitter leg.

Power-down: operating points that did not converge
--------------------------------------------------
The power-down operating point failed at some corners (tt, fast_cold,
fast_hot_high by turns) and passed at others, and small changes of the
sequencer moved which ones. From ngspice's first guess the HBTs' thermal
nodes ran to nan. A pair of inverters that buffered the sequencer's LO-stage
node was enough to stop the mixing operating point at tt, and is gone (the
node drives the lift switch itself). The power-down, LO port, wake-up and stress
benches run each deck with a fixed list of solver options until one
converges, the power-down operating point is the end of a sweep of the
supply, and the wake-up, stress, power-down LO and power-down port records
take the power-down state from a supply ramp.

The mixing operating point failed next. In the release run of 2026-12-20
on commit 8807b2b it failed in 17 of the 40 mismatch samples and at
slow_cold and one more corner in the mixer, compression, rf_ac, vqb_loop and
model benches, all plain decks with no retries. The 19 failing mixer decks
of that run were run again as operating points alone (2026-12-21, outside
the project's benches, on that run's netlists: extracted core, other blocks
schematic). With their own options all 19 failed, and without
klu 5 did. With the enable replaced by fixed levels (ideal lines through
100 ohm) none of those five failed without klu. Each of the following left
between 4 and 13 of the 19 failing, a different set each time: a shunt of
100 Mohm to 10 Gohm from every node, nodesets of the sequencer's lines,
1 Gohm from each sequencer node to ground, a resistor across the vqb sense
cascode, and en from a source that source stepping does not scale. Skipping
the first newton run failed all 19, and a transient operating point with a
supply ramp failed at tt, slow_cold and fast_cold. Without klu, holding any
one of five sequencer nodes through 100 ohm made slow_cold converge. Cause,
as far as these runs show: from ngspice's first guess every line of the sequencer is at 0 V, which is
the power-down state of every clamp, and the newton steps that take the
whole macro out of it in one go run the HBT thermal nodes to nan; gmin and
source stepping then fail as well. Which deck fails depends on the solver's
path more than on the circuit.

Fix: the mixer, compression, rf_ac and vqb_loop benches and the model's
whole-mixer deck are commands (``hagmix.mixing``) that run the bench's own
deck with a fixed list of solver options until one converges, with no
transient fallback, and print the options used. The first set is sparse with
a 10 Gohm shunt, which converged in 38 of the 44 failing and passing mixer
decks of the 2026-12-20 run as operating points alone, where klu had
converged in 25. A sequencer that needs no retries (one whose lines start
from their mixing level) is left to a later revision.

The model's block decks lost their operating point under a fault
-----------------------------------------------------------------
In the release run of 2026-12-21 on commit 5e542de the mixing benches
converged everywhere, but the IF sink fault's copy stopped at slow_hot: the
model bench's core_ac deck, a block run with the whole macro around the
core, found no operating point, so the fault's row gave no value and the
fault counted as not caught (SIGNOFF FAIL). The model's block decks that
hold the whole macro (core_ac, core_eta, if_path, core_large, if_path_large
and the comparison) now run through the mixing benches' option sets too.
The release run of commit e948681 caught the fault at every corner.

The core configuration's rf_ac bench lost the same operating point
------------------------------------------------------------------
The clean-clone CI run of commit b917d63 (2026-12-21) ended SIGNOFF FAIL
for ``signoff/core.toml``: its rf_ac bench, a plain deck of the whole macro
with the core extracted, found no operating point at slow_cold. It is now
the same command as the macro's rf_ac bench; the blocks that signoff's
netlist lacks in that configuration come from their schematics. Run at the
four corners (``signoff sim signoff/core.toml rf_ac``, 2026-12-21, extracted
core, other blocks schematic) it converged at each, with the branch balance
-0.44 to -0.13 dB.

Command benches ran ngspice on two threads
------------------------------------------
With the mixing benches as commands, the hagmix configuration's spec check
took 1919 s in the release run of 2026-12-21 on commit 5e542de, and a tt
mixer run 221 s, where the same deck (extracted core, other blocks
schematic) took 98 s alone. ngspice starts two
OpenMP threads a run unless told otherwise, and eight runs at a time then
asked for sixteen threads on eight cores; OMP_NUM_THREADS does not change
it. Every deck that a command bench prepares now starts its control block
with ``set num_threads=1``.

A failed operating point left an old vector in place
----------------------------------------------------
When the power-down operating point of the first LO port deck failed, the
next ``let`` read the mixing run's vector and printed its return loss as the
power-down one. signoff voids such a run, but the LO port bench now reads
each mode's figure from its own deck's log.

A control-block variable before a dot
-------------------------------------
``wrdata edge_$edge.dat`` made ngspice look up a variable named
``edge.dat``. The wake-up bench's records are named without an extension.

A slow gate line in the LO balun stopped the mixing operating point
-------------------------------------------------------------------
The LO balun's sinks were first fed through a 55 kohm rhigh resistor from
their diode, so that the balun came up over some 50 ns. With it the mixing
operating point failed at fast_cold (ngspice reported a singular matrix at
the balun's bias sink, then nan in the HBT thermal nodes), in the mixer
bench and in 12 of the 40 mismatch samples of the release run. Without the
resistor it converged, and the resistor is gone. The balun then came up
within a few ns while vqb was still lifted, and Q4 read 1.55 V at fast_cold
(1.01 V plus 0.55 V of LO lift). A delay cell charged by the ramp current
between the lift and the LO stopped the mixing operating point at every
corner, even with a weak sink on its node. The lift now drops when the RF
stage's current is about half up, on a long detector on the sequencer's slow
node, and the LO comes some 50 ns later on a second detector. At shut-down
the balun's followers then kicked the quad bases through the coupling
capacitors as their sinks switched off in a few ns, and Q4 read 1.55 V again;
a 2 pF MIM on the balun's reference with a weak clamp stopped the mixing
operating point again. The sinks' gates now hang on the reference through
20 kohm of rppd, so the balun's currents come and go over some 20 ns, and the
operating point converges at every corner.


Every HBT at 1.5 V in power-down and through the mode changes
=============================================================

The entries below were met while holding every HBT, whatever its current and
however its base is held, to the specification's 1.5 V in power-down, at
wake-up, at shut-down and at the supply's start-up. Unless an entry says
otherwise, its figures come from ``signoff sim`` runs of the stress and
power-down benches at 3.6 V (2026-12-21), first on the schematic core and
then on the extracted one, as the entry says.

The quad at vcc in power-down
-----------------------------
In power-down the stack carries no current, so no resistor drops anything:
the 640 ohm loads held the quad's collectors at vcc while a, b and vqb were
pulled to vss, and the quad stood at 3.60 V of VCE at tt (extracted core).
The power-down bench read it as a tied HBT and judged only its VBE. At zero
current the quad and Q1 can share at most 3.0 V with x at 0 V, so the
loads' top must come down: a header in if_buffer cuts it from vcc, and a
1.5 uA ladder in bias_ptat holds it (vl) at half of vcc and vqb, with a and
b on it through their holds, at a third. The IF followers' outputs sit at
0.7 of vcc, above their bases on vl. Power-down then reads at most 1.30 V
(fast_cold, at the end of the supply ramp) on the schematic core.

Q1 unpartitioned at wake-up
---------------------------
The first sequencer lifted vqb, and a and b with it, before the RF stage's
current flowed, so Q1 stood at 2.37 V with its emitter at 0 V. The RF
stage's current now comes first, with the quad off and a and b held at the
hold level, and vqb reaches the quad only at the if stage, when soft has let
that current most of the way up; a series switch keeps the regulator's
output off vqb until then. The lift of vqb is gone.

The mixing operating point found from no guess
----------------------------------------------
With the header and the follower sinks both on the sequencer's late line, the
mixing operating point of the whole macro failed with every solver option
set at tt, from ngspice's first guess and through gmin and source stepping
(schematic and extracted core). Either line alone converged. Every deck that
needs that point now starts from nodesets taken at the end of a 3 us
transient from a 100 ns supply ramp with en high (``benches/warm.sp``), which
converged at tt, the four locked corners and fast_hot_high. The vce and
if_cm benches, plain decks before, are commands with the mixing benches for
this reason.

A loop closed over idle followers
---------------------------------
With the IF common-mode loop on and the sinks still off, the loop read the
followers' outputs, left where the power-down hold had put them, as a high IF
common mode and turned the IF-node sources off. When the sinks came up the
outputs followed the low IF nodes down and the followers stood at 1.7 to
1.77 V (schematic, tt and slow_cold). The sense node now sits on the
reference and the amplifier's output on its mirror's diode until the sinks
are partly up, which holds the sources near their own current.

The header ahead of vqb
-----------------------
Turned on with the if stage through 50 kohm, the header took vl to vcc within
5 ns while vqb still rose, and the quad reached 2.75 V (schematic, tt). The
header, the sinks and the LO now follow a second ramp from the if stage on,
each at its own level, and at shut-down the same ramp takes them off in
reverse, falling from en at twice the rate.

The header's fall pulled the followers down
-------------------------------------------
At shut-down the IF nodes fall as the header turns off, and the followers'
base-emitter capacitance pulled their outputs down with them: 1.49 V at
slow_cold with a 30 ns turn-off (schematic). Turned off over some 100 ns it
read 1.43 V; over 300 ns, as first tried, it was still on at fast_hot_high
when vqb fell, and the quad read 2.94 V.

The LO crest on followers still building their collector drop
-------------------------------------------------------------
The stress bench adds each device's LO crest lift wherever the LO balun
conducts, and the followers' lift is 0.32 V at fast_cold on the extracted
core against 0.26 V on the schematic. With the LO on some 70 ns after the
sinks, the followers' collector drop was half built and they read 1.53 V.
Faster sinks (5 kohm into their gate) dipped the loop's gate line and read
1.60 V. A slower second ramp pushed the wake-up past 1 us at slow_cold. The
LO now waits, besides its ramp level, for a replica on the sinks' gate that
reads 80 % of their current.

The soft node and the hold at shut-down
---------------------------------------
With the RF stage's current no longer tied to the IF loop, soft's time
constant went from about 200 to 70 ns, which brings the wake-up at slow_cold
inside 1 us (0.8 % of current error). At shut-down the bias then went some
100 ns after the if stage, while the 16 kohm hold divider still pulled vqb
down, and vqb and a were left at 1.55 V, which Q1 stood across
(fast_cold, extracted core). The divider is now 6 and 3 kohm and draws its
0.4 mA only between the if stage and the bias.

The header's resistance in the gain
-----------------------------------
A 400 um header took 20 mV off the loads' drop, which the loop gave to the
IF-node sources, and the slow_hot gain fell from 6.92 to 6.83 dB (mixer
bench, extracted core). With 1000 um it read 6.88 dB.

A timestep at the quad on the slow supply ramp
----------------------------------------------
The 10 us supply ramp stopped at slow_cold with "timestep too small" at a
quad device, at 6.06 us while the sequencer ran at 2.2 V, with every solver
option set. At 5 ns steps at most instead of 10 ns it ran.

The header's off switch sized for a smaller header
--------------------------------------------------
With the header widened from 400 to 1000 um for the slow_hot gain, its
1.25 um off switch, sized for the smaller gate, left it on at fast_hot_high
when the quad's current stopped at shut-down, and the quad stood at 2.73 V
(stress bench, wake record, extracted core). 3.2 um turned it off in time but
let the IF followers reach 1.50 V at slow_cold; 1.8, 2.2 and 2.6 um read
1.475, 1.476 and 1.485 V there and 1.42 V at fast_hot_high. The switch is
2.2 um, and the on resistor 5 um.

The start-up bench's held case under the warm start
---------------------------------------------------
The start-up bench's three cases ran as one deck, and its conducting copy
took the warm start's nodesets scaled by a deck parameter, so the held case
had every node's nodeset at 0 V with the supply up and found no operating
point (tt, extracted core). As a deck of its own, the held case's operating
point, with the core's gate lines fixed by .ic, still failed at slow_cold
and fast_cold, at fast_cold with each of 13 option sets, and the copy's
failed at slow_hot, with its gate lines fixed at their tt values or not.
The held case now starts from a transient from zero in which bench switches
hold the gate lines until 2 us (3.2 us in all instead of 20), and it and the
ramped case, which takes both other decks' figures, go through option sets
that set no shunt below the decks' own 1 Tohm. The copy then converged from
the nodesets with a 10 Gohm shunt, but with the start-up device left open
(the planted fault) the warm start never left the zero-current state, and
the copy found no operating point at three corners, so the fault ended as an
error instead of a miss (clean-clone CI run of commit e61d7c3). The copy now
runs from zero too, with a 100 ns supply ramp and a 5 uA bench current into
the core's NMOS gate line from 0.2 to 1 us, which starts the core whatever
its own start-up circuit does.

The followers' large-signal deck under the narrow-sink fault
------------------------------------------------------------
In the same CI run the model bench's large-signal deck of if_buffer, which
ran with ngspice's defaults, lost its operating point at slow_hot with the
follower sinks a decade narrow, and that fault too ended as an error. The
deck now goes through the mixing benches' option sets, as the other model
decks do, and the first of them (a 10 Gohm shunt) ran it.

The warm start at its largest step
----------------------------------
At fast_hot_high the warm start's transient stopped with "timestep too
small" at the replica follower at 0.49 us, as the LO balun came on, with
each of its option sets; 20 kohm in the link, none, or 0.5 pF on ref changed
nothing. At steps of 2 or 1 ns at most instead of 5 it ran (19 and 26 s
against 14 s); it takes 1 ns. A fourth option set, reltol of 1e-5, had
run some mismatch samples past signoff's 30 minutes and is gone. Before
that, a mismatch sample at tt had stopped at the same device, and 20 kohm
between the IF loop's preset link and ref let it run; but the link then held
the followers' outputs too weakly as the header fell at shut-down, and the
stress bench read 1.48 V at tt and 1.56 V at slow_cold (extracted core, LO
crest included). The resistor is gone.

The core's row on Magic's own extraction
----------------------------------------
With the drawn core redrawn, the core configuration's rf_ac bench, which
simulated Magic's extraction with one device a finger, found no operating
point at tt from any option set and then ran into signoff's 30-minute limit.
The merged netlist converged at tt and slow_cold (50 s). That configuration
now names the merged netlist, and ``make extract`` extracts through a
configuration of its own that names none (``layout/extract.toml``), so that
the stale-extraction failure above cannot return.

A submission whose CI ran past two hours
----------------------------------------
The first submission of this repair did not finish its CI within 7200 s.
Its own local runs had shown the causes, each holding a core until
signoff's 30-minute time-out: the core's rf_ac bench on the unmerged
extraction, warm starts at reltol 1e-5 in mixer samples, and the
fast_hot_high stress, wake-up and LO-port benches beside the two other
configurations, three runs to a core. Each is mended above, and ``make
test`` now runs the core's configuration first, then the macro's on every
core beside the fast_hot_high one on one more. The clean-clone CI run of
commit e61d7c3 then took 98 minutes on 8 cores, 79 of them the macro's
spec check, whose 44 mixer runs take some 400 s each.
