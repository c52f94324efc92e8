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
