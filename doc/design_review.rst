Design review
=============

Before design, the plan was read against the specification in three
independent passes (ordinary operation, limits and mode changes, budgets) by
hand calculation, and a second reading of the plan added two cases (2R1 and
2R2). Figures quoted below come from ngspice runs of the schematic through
``signoff sim``: the sign-off run for the amplitude row, the mixer bench for
the 4 VT attempt, the vce bench for the fast_cold VCE, and AC runs of the
rf_ac bench's circuit for the X-to-a capacitor. Every finding below has a test or a run in
this project. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - The LO lifts the quad's common emitters a and b by the LO peak less
       VT ln 2, and the node capacitance holds them near the crest. With an
       even split of the stack, Q1 and Q4 reach 1.53 V at 3.6 V and 125 C, and
       1.68 V with a PTAT balun tail.
     - high
     - Q1 and Q4 run at a low DC VCE, the quad takes the rest, and the balun
       tail is flat over temperature. vqb follows vcc at 0.45 of its change
       with a flattened temperature slope, since Q4 reached 1.565 V at
       fast_cold with a slope of 0.5.
     - ``vce`` bench at 3.6 V, +3 dBm LO and -15 dBm RF at every corner, with
       every HBT's peak printed beside ``vce_max``.
   * - DR2
     - Degenerating only Q3 and Q4 gives 14 dB of amplitude imbalance, and
       degenerating only Q1 cannot bring the input to 50 ohm.
     - high
     - Q1, Q3 and Q4 carry resistors of one kind and width (Q1's is trimmed
       shorter for balance, see second-review case 1), and a series port
       resistor with an outside series inductor completes the match.
     - ``mixer`` (``imbalance_db``) and ``rf_ac`` (``rf_s11_db``).
   * - DR3
     - The bleeds are current sources, so each quad pair also carries its
       branch's full RF current. With 0.62 mA at -40 C the pair nearly cuts
       off on every trough at -15 dBm.
     - high
     - Each pair carries 1.8 mA at 27 C (1.4 mA at -40 C), at least twice its
       branch peak at -15 dBm. The bleeds are 1.2 mA, and HV PMOS sources at
       the IF nodes carry the quad current that the loads do not.
     - ``compression`` at every corner, slow_cold and fast_cold included.
   * - DR4
     - A correction for the mirror's fT/2 pole would leave b leading by about
       20 degrees. The real asymmetry is Q4's Cmu feeding v_X forward.
     - high
     - No compensation of the mirror pole. The Cmu lag is matched by a delay
       in Q1's branch (see second-review case 1).
     - ``mixer`` (``imbalance_deg``) and ``rf_ac``, which prints the branch
       phase with and without the balancing capacitor.
   * - DR5
     - The 10 % area mismatch scales each HBT's own emitter and base resistance,
       which external degeneration does not divide. At Nx = 2 and 4 VT three
       sigma reaches 1.15 dB.
     - high
     - Nx = 4 at 6 VT (52 ohm), so Nx times the branch impedance is about
       250 ohm. A first cut at 4 VT read 1.67 dB (mean plus three sigma of ten
       samples at tt) and was raised. The amplitude row is still missed at
       -1.45 dB (slow_hot), because the mean moves by 1.2 dB over the corners.
     - ``imbalance_amplitude_mismatch`` and ``imbalance_phase_mismatch``, ten
       samples at every corner.
   * - DR6
     - Once the core is extracted, the nets a and b join Q1, the bleed and the
       quad with no element between them, and renumbered devices void every
       figure that reads them.
     - high
     - Every quad and RF-stage HBT is one device, read through its own emitter
       current probe. Each figure of the mixer bench is computed apart, so a
       missing probe voids only the figures that use it.
     - ``mixer`` on the schematic, and the measurement test of a missing probe
       (``tests/test_measure.py``). The extracted core is not drawn yet.
   * - DR7
     - A peaked load swings about its DC level, so the off LO-pair device sees
       vcc plus 0.1 V at its collector, 1.61 V with the emitters at 2.1 V.
     - medium
     - The pair's bases sit 0.2 V below vcc on an rsil drop that tracks VBE,
       the tail is flat, and the followers have 30 ohm collector resistors.
     - ``vce`` bench, which covers every HBT of the balun.
   * - DR8
     - With the start-up device cut, the core can still start from the supply
       ramp, or stay dead and read an error near 0 % against its own final
       value.
     - medium
     - A second case with the supply up and the core held at zero by ``.ic``.
       The final value is the current of the conducting operating point of the
       same corner, and a current far from its design value reads 100 %.
     - ``bias_startup`` and its fault ``tests/faults/startup_open.patch``.
   * - DR9
     - The HBT thermal time constant is about 5 ns, so after 2 ns of settling
       the LO-induced drift leaves a ramp that moves ``gain_db`` by up to
       0.35 dB.
     - medium
     - 15 ns of settling before the 2 ns window, a -30 dBm small-signal level,
       and a tone fit that removes an offset and a ramp.
     - The ``mixer`` and ``compression`` windows, and the measurement test of
       a tone on a ramp.
   * - 2R1
     - A capacitor from X to a injects +jwC v_X into a, the opposite sign of
       the Cmu term of b, so it doubles the phase error. An AC run at tt with
       equal 52 ohm resistors read 22.4 degrees without it, 28.6 degrees with
       4 fF and 35.2 degrees with 8 fF.
     - high
     - The X-to-a capacitor is dropped. A 54 fF MIM from Q1's emitter to ground
       delays Q1's branch instead, and Q1's resistor is trimmed to 44.4 ohm to
       restore the amplitude balance.
     - ``rf_ac`` (with and without the capacitor) and ``mixer``.
   * - 2R2
     - A reference that never starts reads about 0 % error and ripple against
       its own final value, so both start-up rows would pass and the planned
       fault would not be caught.
     - high
     - As DR8. The bench takes the final value from a copy of the cell that is
       released from its conducting state at the same corner and supply.
     - ``bias_startup`` with its fault at every corner.

Departures from the plan
------------------------

The RF stage is degenerated to 6 VT instead of 4 VT (DR5). The input node X
then sits near 30 ohm and the port resistor is 22.6 ohm.

The HV PMOS sources at the IF nodes are placed in ``if_buffer``, which has a
bias input, since ``quad`` has none. The IF followers are Nx = 16, because at
Nx = 8 the knee current and self-heating held the follower gain to 0.82.

Each quad pair carries 1.8 mA at 27 C rather than 1.5 mA, and the bleeds
1.2 mA, to keep twice the branch peak at -40 C with the slow corner's spread.

The bias reference's HBTs run without self-heating (``selft=0``). Each
dissipates under 0.1 mW, and the thermal node of the kit's model returned NaN
at the zero-current operating point at -40 C.

The balancing capacitor is a 54 fF MIM from Q1's emitter to ground instead of
the plan's capacitor from X to a (2R1), and Q1's resistor is trimmed to
44.4 ohm against 52 ohm on Q3 and Q4 to restore the amplitude balance.

vqb follows vcc at 0.45 of its change instead of half, and its temperature
slope is flatter than two VBE, so that Q4 stays under 1.5 V at fast_cold and
Q1 keeps about 0.5 V of DC VCE at slow_hot.

The bias cell's output mirrors run from a degenerated copy of the core current
with 0.2 V of emitter drop. The IF-node DC level is the difference of the
ib_rf and ib_if copies across the load, and undegenerated HBT mirrors moved
it by 0.2 V sigma.
