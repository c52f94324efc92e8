Attempts on unmet rows
======================

The amplitude row with mismatch (the specification's RF current imbalance of
at most 1 dB, shown with mismatch at every corner) is not met yet. The phase
row with mismatch was missed by the first attempts and is met by the third. Each attempt below was run with ``signoff sim signoff/hagmix.toml mixer``
at the corners named, ten fixed-seed mismatch samples each, on the schematic.
The figure is the mean plus or minus three sigma that the row judges.

Attempt 1: 4 VT degeneration
----------------------------
Q1, Q3 and Q4 at Nx = 4 with 34.5 ohm (4 VT) emitter resistors, Q1 trimmed to
30.5 ohm, 50 fF from Q1's emitter to ground. At tt the amplitude reached
1.67 dB (samples from -0.13 to 1.67 dB) and the phase 9.5 degrees.

Analysis: the 10 % area mismatch of each HBT scales its own emitter and base
resistance, which the external resistor does not divide, and Nx times the
branch impedance was about 170 ohm against the 200 ohm that the budget asks.

Attempt 2: 6 VT degeneration
----------------------------
The resistors were raised to 52 ohm (6 VT), Q1's trimmed to 45.5 ohm, the
balancing capacitor to 54 fF, and the vqb supply slope lowered to 0.45. At
slow_hot the amplitude reached -5.0 dB and the phase 13.1 degrees, and the
gain of single samples fell to 2.8 dB.

Analysis: an operating point of each sample showed the IF nodes spread from
1.94 to 2.65 V at slow_hot. The IF load current is the quad current (from
ib_rf) less the IF-node source (from ib_if), and the bias cell's HBT output
mirrors had no degeneration, so each reference current moved with a 14 %
sigma. Samples with low IF nodes saturated the quad.

Attempt 3: degenerated bias mirrors and a flatter vqb
------------------------------------------------------
The bias cell's output mirrors were given 0.2 V of emitter degeneration from
a degenerated copy of the core current, and the RF-stage PMOS units were
enlarged to 20 um by 1 um. In an intermediate run at slow_hot and tt the
IF-node spread fell to 0.1 V sigma and the gain sigma to 0.33 to 0.43 dB,
with the amplitude at -1.89 dB (slow_hot) and 1.06 dB (tt).

The vqb temperature slope was also flattened (a PTAT current drawn from the
tap of its VBE multiplier), which gives Q1 about 0.1 V more VCE at 125 C and
Q4 about 0.08 V less at -40 C, and Q1's resistor was trimmed to 44.4 ohm.
The sign-off run ``signoff run signoff/hagmix.toml`` of this design gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Amplitude, mean minus and plus three sigma (dB)
     - Phase, mean minus and plus three sigma (degrees)
   * - tt
     - -0.36 to 1.20
     - -6.5 to 8.0
   * - slow_hot
     - -1.45 to 0.53
     - -9.9 to 9.1
   * - slow_cold
     - -0.75 to 1.00
     - -9.5 to 8.9
   * - fast_cold
     - 0.10 to 1.36
     - -5.4 to 7.4

The phase row is met at every corner. The amplitude row is missed at tt,
slow_hot and fast_cold.

Analysis: the amplitude sigma is 0.21 to 0.33 dB, so three sigma alone is
0.6 to 1.0 dB, and the mean moves from -0.46 dB at slow_hot to +0.73 dB at
fast_cold. No single trim of Q1's resistor puts every corner inside 1 dB. An AC run of the RF
stage at slow_hot gained 0.44 dB of amplitude balance and 3.8 degrees between
3.0 V and 3.6 V supply, so Q1's low collector-emitter voltage at 125 C and
3.0 V takes part of it. The balancing capacitor takes about 0.3 dB more from
Q1's branch at slow_hot than at tt, because Q1's emitter impedance rises
with the lower fT.

Attempt 4: unit HBTs
--------------------
Q1, Q3, Q4 and Q6 were each built from four Nx = 1 units, every unit of Q1,
Q3 and Q4 with its own emitter resistor (four times the branch value) and
every Q1 unit with a quarter of the delay capacitor. On the schematic the
rf_ac bench (LO off, 30 samples) read an amplitude sigma of 0.22 dB at
slow_hot and 0.14 dB at fast_cold, against 0.32 and 0.22 dB for the first
cut. The mixer at slow_hot (ten samples) read -0.85 to 0.63 dB, which meets the
amplitude row there, but the phase mean moved to 5.3 degrees and the phase
row was missed at 10.8 degrees.

Analysis: runs of the rf_ac bench at slow_hot with 50 samples, each with the
kit's mismatch switched off (``mm_ok=0``) for one group of devices, put the
remaining sigma at about 0.15 to 0.19 dB from the Q1, Q3 and Q4 units, 0.10 to
0.13 dB from the quad, about 0.1 dB from the replica pair that biases Q1's
bases, and 0.05 dB from every MOS device and resistor together. Q3 and the
replica act only through the DC split of current between Q1 and Q4, so a
quarter of the spread comes from bias rather than from the RF devices.
Halving the bleeds (more quad current) did not change the sigma (0.218 dB).
A resistor in each Q1 base, meant to give branch a the inductive emitter
impedance that the mirror branch has, took up to 1.9 dB of branch a at
slow_hot and moved the phase by less than 6 degrees, and was dropped.

Attempt 5: branch delay split between Q1 and Q4
-----------------------------------------------
The amplitude drift came mostly from the delay capacitor on Q1's emitters,
which took 0.19 dB of branch a at fast_cold and 0.86 dB at slow_hot (rf_ac,
schematic). The delay is now split: 8 fF on each Q1 emitter for the part of
the mirror branch lag that follows fT, and 3 fF on each Q4 emitter, which
leads the mirror branch by the part that does not. On the schematic the
mixer's nominal amplitude then spanned -0.29 dB (slow_hot) to 0.27 dB
(fast_cold), and ten samples gave mean plus or minus three sigma of -0.76 to
0.23 dB at slow_hot (sigma 0.16 dB) and -0.06 to 0.37 dB at fast_cold (sigma
0.07 dB), with the phase inside 10 degrees at both.

Attempt 6: re-trim on the extracted core
----------------------------------------
The first drawn core put about 40 fF of wiring on a, b and c4 and 58 fF on x,
and the mixer read 4.1 dB of gain and +3.3 dB of imbalance at tt. The core was
redrawn compactly (a 8.0 fF, b 8.3 fF, c4 9.0 fF, x 16.2 fF), and on that
extraction the delay was re-trimmed to 6 fF on each Q1 emitter and 3 fF on
each Q4 emitter, with Q1's unit resistors at 193 ohm. The nominal mixer then
read -0.31 dB (slow_hot), 0.17 dB (tt), 0.24 dB (slow_cold) and 0.27 dB
(fast_cold), and the phase -2.4 to 0.9 degrees. With ten samples at slow_hot
the amplitude read -1.16 to 0.41 dB (mean -0.37 dB, sigma 0.26 dB), so the row
is still missed there. The extracted node capacitance raises the share of the
quad and of the DC split in the spread, and the sigma grew from 0.16 to
0.26 dB against the schematic.

Attempt 7: more IF-node source current
--------------------------------------
At slow_hot the quad runs closest to saturation at the LO crest, because the
IF load drop there is 0.75 V against 0.45 V at slow_cold. Raising the IF-node
sources from 11 to 13 units (to lift the IF nodes) cut the mixer gain at
slow_hot from 7.48 to 6.18 dB on the extracted core, because the sources
left saturation at slow_cold and their output resistance loaded the IF nodes
(the if_ac bench read 875 ohm against 940 ohm at 10 MHz). It was dropped.

Attempts 8 to 11 follow plan revision 3: a flat quad current, an IF
common-mode loop and a mean centred on the extraction. Each was run with
``signoff sim signoff/hagmix.toml mixer`` on the extracted core, other blocks
schematic, ten fixed-seed samples at the corners named.

Attempt 8: flat quad current and the IF common-mode loop
---------------------------------------------------------
The bleeds take Q1's current less a flat 1.5 mA from their own gate line, and
a loop in if_buffer holds the load drop (0.50 V at slow_hot, 0.35 V at
slow_cold in this first setting). At slow_hot the ten samples read -1.02 to
0.68 dB (mean -0.17 dB, sigma 0.28 dB), with the nominal at -0.06 dB. The
gain sigma fell from 0.50 to 0.19 dB and the IF level no longer moves with
mismatch, but the amplitude sigma did not fall.

Analysis: nominal runs of the mixer bench at slow_hot on trial copies of the
netlists (``signoff sim`` with a configuration naming the copies, extracted
core, 2026-12-20; copies not kept) gave these moves. The bleed of branch a
3 % wider moved the nominal balance by -0.07 dB, and Q1's resistors 2 %
shorter by +0.125 dB. Lifting the quad's common emitters by 40 mV through vqb
(more VCE for Q1, less for the quad) moved the balance by +0.05 dB and
lowering them by 40 mV by -0.07 dB, so at slow_hot Q1's headroom sets the
balance more than the quad's. In a 3 ns transient of the whole macro in
schematic (a deck run apart from the project's benches, not kept) Q1's least
VCE was 0.56 V there.

Attempt 9: Q1's headroom at slow_hot
-------------------------------------
The PTAT current drawn from the vqb tap was raised from 11 to 18 uA, which
lifts a and b by 53 mV at slow_hot and 10 mV less at slow_cold, and the loop
was set to a 0.48 V drop at slow_hot and 0.43 V at slow_cold with 14 source
units. At slow_hot the samples read -0.90 to 0.67 dB (mean -0.12 dB, sigma
0.26 dB), which meets the row. The nominal balance then read -0.01 dB
(slow_hot), 0.27 dB (tt), 0.23 dB (slow_cold) and 0.28 dB (fast_cold).

Attempt 10: re-trim on the extraction
-------------------------------------
Nominal runs on trial copies, as in attempt 8, with the Q1 emitter
capacitors 1 fF smaller moved the nominal balance
by +0.11 dB and +2.5 degrees at slow_hot and +0.04 dB and +1.3 degrees at
fast_cold, and with the Q4 emitter capacitors 1 fF larger by -0.42 dB and
-3.6 degrees at slow_hot and -0.28 dB and -3.0 degrees at fast_cold. Both
move the phase as far as they narrow the spread of amplitude over the
corners, and the phase at slow_hot sat near +0.4 degrees, so only part of
that could be used. The Q4 capacitors went to 2.4 fF and Q1's unit resistors
to 199 ohm. The samples then read -0.87 to 0.80 dB at slow_hot (sigma
0.28 dB), -0.27 to 0.76 dB at tt, -0.35 to 0.87 dB at slow_cold and -0.10 to
0.61 dB at fast_cold, with the nominal phase 3.0 degrees at slow_hot.

Attempt 11: the cold corners' mean
----------------------------------
The loop's drop was made flatter over temperature (0.46 V at slow_cold),
which takes VCE from the quad at -40 C and lowers the balance there, and vqb
follows vcc at 0.38 of its change, which lowers a and b by 35 mV at
fast_cold for the VCE margin. The samples read -0.87 to 0.80 dB at slow_hot,
-0.26 to 0.77 dB at tt, -0.35 to 0.85 dB at slow_cold and -0.08 to 0.61 dB at
fast_cold. The drop at slow_hot was then set 12 mV lower, which lifts the
quad's VCE there, and the release run gives the figures of that design.

Where the row stands
--------------------

The row is met at every corner on the extracted core. The release run of
2026-12-20 (``signoff run signoff/hagmix.toml --release``) reads, as mean less
and plus three sigma of ten samples, -0.87 to 0.81 dB at slow_hot, -0.27 to
0.77 dB at tt, -0.32 to 0.83 dB at slow_cold and -0.09 to 0.62 dB at
fast_cold. The fifty-sample record (``make mismatch50``, in "Mixer branch
balance over 50 mismatch samples") reads at slow_hot a mean of -0.01 dB and
a sigma of 0.26 dB (-0.77 to 0.76 dB), and at fast_cold 0.26 dB and
0.12 dB. The plan's budget is met for the mean (within 0.15 dB at both
corners of the record) and missed for the sigma at slow_hot (0.2 dB asked),
and ``signoff/pending`` lists it. The slow_hot sigma did not move over
attempts 8 to 11 (0.26 to 0.28 dB in ten samples). Bias and IF-level
changes move the mean, not the spread, which comes from the units, the
quad and the replica (attempt 4), so a lower sigma needs more unit devices
in the quad or the replica, or a larger unit array with the gain that it
costs (PR3-2).
