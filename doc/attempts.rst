Attempts on unmet rows
======================

The imbalance rows with mismatch (the specification's RF current imbalance,
at most 1 dB and 10 degrees, shown with mismatch at every corner) are not met
yet. Each attempt below was run with ``signoff sim signoff/hagmix.toml mixer``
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

Attempt 3: degenerated bias mirrors
-----------------------------------
The bias cell's output mirrors were given 0.2 V of emitter degeneration from
a degenerated copy of the core current, and the RF-stage PMOS units were
enlarged to 20 um by 1 um. The IF-node spread fell to 0.1 V sigma at
slow_hot and the gain sigma to 0.26 to 0.43 dB.

| Corner | Amplitude, mean and sigma | Row figure | Phase sigma | Row figure |
|---|---|---|---|---|

ATTEMPT3_TABLE

Analysis: the sigma of 0.21 to 0.35 dB alone is near the limit, and the mean
moves from -0.8 dB at slow_hot to +0.6 dB at fast_cold. An AC run of the RF
stage at slow_hot gained 0.44 dB of amplitude balance and 3.8 degrees between
3.0 V and 3.6 V supply, so Q1's low collector-emitter voltage at 125 C and
3.0 V takes part of it. The balancing capacitor takes about 0.3 dB more from
Q1's branch at slow_hot than at tt, because Q1's emitter impedance rises
with the lower fT.
