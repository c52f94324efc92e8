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
       tail is flat over temperature. vqb follows vcc at 0.38 of its change
       with a flattened temperature slope, since Q4 reached 1.565 V at
       fast_cold with a slope of 0.5 and 1.4998 V with 0.45 (BM3).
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
     - Each pair carries a near-flat 1.5 mA (1.33 mA at slow_cold), at least
       twice its branch peak at -15 dBm. The bleeds take the rest of Q1's
       current (PR3-1), and HV PMOS sources at the IF nodes carry the quad
       current that the loads do not.
     - ``compression`` at every corner, slow_cold and fast_cold included.
   * - DR4
     - A correction for the mirror's fT/2 pole would leave b leading by about
       20 degrees. The real asymmetry is Q4's Cmu feeding v_X forward.
     - high
     - No compensation of the mirror pole. The Cmu lag is matched by a delay
       in Q1's branch (see second-review case 1).
     - ``mixer`` (``imbalance_deg``) and ``rf_ac`` (``rf_branch_deg``). The
       first cut's rf_ac printed the phase with and without the capacitor;
       the drawn core's extraction renames the capacitor, so that second
       figure is no longer printed.
   * - DR5
     - The 10 % area mismatch scales each HBT's own emitter and base resistance,
       which external degeneration does not divide. At Nx = 2 and 4 VT three
       sigma reaches 1.15 dB.
     - high
     - Nx = 4 at 6 VT (52 ohm), so Nx times the branch impedance is about
       250 ohm. A first cut at 4 VT read 1.67 dB (mean plus three sigma of ten
       samples at tt) and was raised. The amplitude row is still missed at
       -1.45 dB (slow_hot), because the mean moves by 1.2 dB over the corners.
       The device is now four Nx = 1 units with their own resistors (FC1).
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
     - ``mixer`` and ``rf_ac`` on the extracted core (probes
       ``@q.xdut.xcore.xquad_xqa1.qnpn13g2[ie]`` and the like), and the
       measurement test of a missing probe (``tests/test_measure.py``).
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
       a tone on a ramp. The model bench's efficiency transient settles 5 ns,
       one thermal time constant, with the ramp fitted out; in a run at tt
       on the extracted core (2026-12-20) the efficiency read after 5 ns was
       0.2 % (0.02 dB) below its value after 15 ns. Its comparison transient
       of the whole mixer keeps 15 ns. Runs of the mixer to 41 ns on the
       extracted core (design before plan revision 3, 2026-12-20) showed the
       Q4 units still warming after 15 ns with about 11 ns of time constant:
       the gain rose from 9.221 to 9.258 dB at tt and from 7.476 to 7.492 dB
       at slow_hot, and the compression drop stayed within 0.006 dB of its
       15 ns value.
   * - 2R1
     - A capacitor from X to a injects +jwC v_X into a, the opposite sign of
       the Cmu term of b, so it doubles the phase error. An AC run at tt with
       equal 52 ohm resistors read 22.4 degrees without it, 28.6 degrees with
       4 fF and 35.2 degrees with 8 fF.
     - high
     - The X-to-a capacitor is dropped. A 54 fF MIM from Q1's emitter to ground
       delays Q1's branch instead, and Q1's resistor is trimmed to 44.4 ohm to
       restore the amplitude balance.
     - ``rf_ac`` and ``mixer``. The delay was later split between Q1 and Q4
       (FC1).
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

Each quad pair carries a near-flat 1.5 mA (1.33 mA at slow_cold to 1.68 mA
at fast_cold), at least twice the branch peak at -15 dBm at -40 C. The bleeds
take Q1's current less that, from a gate line of their own (``vbl``) whose
reference in bias_ptat is a PTAT sink less a VBE current. The plan's port
table has no such line, so rf_stage, core and bias_ptat gained the port
``vbl``.

The IF common-mode loop's reference is a drop across one rppd resistor
carrying a flat current (``ib_cm``, a copy of ib_lo) and a quarter of the
PTAT ib_if, less a follower VBE at a twelfth of the followers' density. The
flat current is a new port of bias_ptat and if_buffer.

The bias reference's HBTs run without self-heating (``selft=0``). Each
dissipates under 0.1 mW, and the thermal node of the kit's model returned NaN
at the zero-current operating point at -40 C.

The balancing delay is a MIM from each Q1 unit's emitter to ground (6 fF)
instead of the plan's capacitor from X to a (2R1), with 2.4 fF on each Q4
unit's emitter for the part of the lag that does not follow fT, and Q1's unit
resistors are trimmed to 199 ohm against 208 ohm on Q3 and Q4 (FC1, BM2).

vqb follows vcc at 0.38 of its change instead of half, and its temperature
slope is flatter than two VBE, so that Q4 stays under 1.47 V at fast_cold and
Q1 keeps about 0.6 V of VCE at slow_hot (PR3-1). The quad's least VCE at the
LO crest is then 0.58 V at slow_hot, short of the plan's 0.6 V, because the
balance there needs Q1's headroom more than the quad's (attempt 8).

The plan asks at least 7 dB of gain at slow_hot on the extraction. The
release run reads 6.99 dB, and ``signoff/pending`` lists it.

The power-down lines differ from the plan's port table. ``enable`` holds the
input detector (``enable_input``) and the sequencer, and gives ``on``,
``off``, ``on_if``, ``off_if``, ``on_hdr``, ``on_sink``, ``off_sink``,
``soft``, ``on_lo`` and ``off_lo``; the sequencer's two ramps run on a 20 uA
line ``ib_seq`` from the bias core, and the LO waits besides on
``sinks_wait`` from if_buffer. The drawn core gains ``off``, ``off_ab``,
``hold`` and ``vl``. The plan's order brings the bleeds up after the RF
stage's current; here they come up together, the bleeds lagging, because
the full Q1 current with no bleed doubled the quad current that the IF-node
sources had to follow. The plan does not place the LO balun; it comes up
last and goes first, because the LO's crest lift on Q1 and Q4 while their
current is small left no room (failure notes). Nor does the plan hold the
stack while it carries no current; the header and the ladder of PR4-1 do.

The bias cell's output mirrors run from a degenerated copy of the core current
with 0.2 V of emitter drop. The IF-node DC level is the difference of the
ib_rf and ib_if copies across the load, and undegenerated HBT mirrors moved
it by 0.2 V sigma.

Review of the first cut
-----------------------

The first cut as built was run apart from the project's benches and read by
hand. The findings below carry the IDs of that review. Figures in the fix
column come from ``signoff sim`` runs of the project benches, on the extracted
core (``make extract``) unless they say schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - FC1
     - Amplitude imbalance with mismatch reached -1.45 dB (slow_hot) and
       1.36 dB (fast_cold). Each Nx = 4 device drew one 10 % area factor, and
       the mean drifted from -0.46 to +0.73 dB over the corners.
     - high
     - Q1, Q3 and Q4 are four Nx = 1 units each, every unit with its own
       emitter resistor, and Q6 is four units. The branch delay is split
       between 6 fF on each Q1 emitter, which follows fT, and 2.4 fF on each
       Q4 emitter, which leads the mirror branch by the part of the lag that
       stays put. Q1's unit resistors are trimmed on the extraction (199 ohm
       against 208 ohm). See Attempts on unmet rows for the figures.
     - ``imbalance_amplitude_mismatch`` and ``imbalance_phase_mismatch`` on
       the extracted core, and ``make mismatch50``.
   * - FC2
     - With the quad held switched, the IF transimpedance fell 0.59 dB (tt)
       and 0.84 dB (slow_hot) from 10 to 500 MHz, a pole near 1.1 GHz.
     - medium
     - The 30 fF filter capacitors are gone and the IF-node PMOS sources are
       8 um by 0.4 um two-finger units (33 fF of drain capacitance a side
       against 111 fF). The pole sits at 2.3 GHz or more and RL is unchanged.
     - Project row ``if_flatness`` (``if_ac`` bench), at most 0.4 dB at every
       corner.
   * - FC3
     - Q4 peaked at 1.480 V during LO turn-on at fast_cold, and the vce bench
       read only the steady window.
     - medium
     - The vce bench records every node from t = 0 at a 0.2 ps step and fits
       each peak between samples.
     - ``vce_peak``.
   * - FC4
     - The start-up bench loaded bias_ptat with PMOS diodes half the size of
       the blocks' reference devices.
     - medium
     - The bench starts the whole macro (every block as load, LO and RF idle)
       in three runs: the conducting copy, the held-at-zero case and the
       supply ramp. Currents are read at bias_ptat's output devices.
     - ``bias_startup``, ``bias_loop_stability`` and the start-up fault.
   * - FC5
     - Nothing showed the stability of the vqb shunt regulator.
     - medium
     - A 12 ohm rsil link separates the shunt gate from the compensation node,
       and the bench measures the loop across it by double injection with the
       whole macro as load. The margin is 77 degrees or more with no change of
       compensation.
     - Project row ``vqb_loop_phase_margin`` (``vqb_loop`` bench), at least
       45 degrees at every corner.
   * - FC6
     - The replica source in rf_stage had m = 7.5.
     - low
     - Every PMOS of the core is one multi-finger device of 5 um fingers
       (4, 30, 48 and 48 fingers).
     - LVS of the drawn core.
   * - FC7
     - The README claimed conversion from 76 to 81 GHz, which no run covered.
     - low
     - The README states what was run (RF at 77.5 GHz, LO at 77.0 GHz in the
       sign-off runs). The band from 76 to 81 GHz was swept at tt by
       ``make sweeps``, recorded in ``doc/data`` and plotted in the
       datasheet.
     - The README's results table, which names its run, and the RF band
       sweep.

Review of plan revision 2
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - PR1
     - A sigma of 0.18 dB left no room for the sampling error of ten samples.
     - high
     - Unit devices and a centred mean. The design does not reach the plan's
       0.14 dB sigma at slow_hot (see Attempts on unmet rows): 50 samples
       read a sigma of 0.28 dB there and 0.11 dB at fast_cold.
     - ``make mismatch50`` (recorded in "Mixer branch balance over 50
       mismatch samples") and the mismatch rows.
   * - PR2
     - Spread collectors of Q1 load node a more than b.
     - high
     - The core is drawn compactly with the quad over the Q1 collectors and
       Q6 beside pair b. The extraction gives a 8.0 fF, b 8.3 fF and c4
       9.0 fF, and the delay and resistors were re-trimmed on it.
     - ``imbalance_phase`` and ``imbalance_phase_mismatch`` on the extracted
       core.
   * - PR3
     - A 2.5 GHz IF pole would cost the gain or the PMOS headroom.
     - medium
     - The pole is 2.3 GHz or more with RL at 640 ohm, and the sources stay in
       saturation at every corner.
     - ``if_flatness``.
   * - PR4
     - Model gain agreement could be true by construction.
     - high
     - The model bench fits every parameter from block runs on the extracted
       core at the corner judged: k and the branch ratio from an AC run of the
       core with the quad held switched each way, the switching efficiency
       from a transient of the core driven by the LO balun with the IF nodes
       held, the IF transimpedance from an AC run of the IF path, the
       compression of k from a large-signal run of the core and the output
       limit from a large-signal run of if_buffer. The one whole-mixer
       transient at 77.5 GHz is run last and only compared.
     - ``model_gain_agreement`` at every corner.
   * - PR5
     - The planned model fault could not move its row.
     - medium
     - The model limits its output at the followers' limit, fitted from the
       large-signal run of if_buffer. With the sinks drawn 40 um wide the fit
       gave 0.070 V against 0.706 V, and the model's input P1dB fell from
       -9.2 to -26.5 dBm at tt (the model's runs repeated on a copy of the
       model bench's tt run folder of 2026-12-20, extracted core, with the
       sinks narrowed in its netlist). The release run caught the fault. The
       plan and ``signoff/pending`` name the same fault.
     - The fault ``tests/faults/if_sink_narrow.patch``, aimed at
       ``model_input_p1db``.

Review of the built macro
-------------------------

The macro with its core drawn and extracted, its model and its datasheet was
run apart from the project's benches and read record by record. Figures in the fix
column come from ``signoff sim`` runs of the project benches on the extracted
core, other blocks schematic, unless they say otherwise. "Release run" is
``signoff run signoff/hagmix.toml --release`` of 2026-12-20 on this design.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - BM1
     - The IF nodes' DC level was the load times the difference of two
       current copies. At slow_hot ten samples spread it over 2.30 to 2.47 V,
       the gain fell to 6.42 dB where it was high and the balance went
       negative where it was low.
     - high
     - if_buffer holds the IF level with a common-mode loop: the follower
       outputs are averaged by two 5 kohm resistors, an NMOS pair compares
       that with a replica of the wanted drop and sets the gates of the
       IF-node sources. In the release run the IF nodes sit 0.46 to 0.49 V
       below vcc, the loop gain is 37 to 42 dB and its margin 82.6 to
       85.3 degrees. At slow_hot the IF common mode's sigma over fifty
       samples is 22 mV (against 57 mV), because the reference drop follows
       the bias core's mismatch, and the gain's 0.26 dB (against 0.50 dB).
     - Project rows ``if_cm_loop_phase_margin``,
       ``if_source_saturation_margin`` and ``if_cm_startup``; ``if_cm_v``
       beside the mixer figures; the fifty-sample record; ``make crossed``.
   * - BM2
     - With the IF level's share taken out, the RF-stage units still left
       about 0.18 dB of amplitude sigma at slow_hot.
     - high
     - The mean is centred on the extraction (Q1's unit resistors 199 ohm,
       2.4 fF on each Q4 emitter) and Q1 gets more VCE at slow_hot from a
       flatter vqb. The fifty-sample mean at slow_hot is -0.01 dB and the
       sigma 0.26 dB, over the plan's 0.2 dB (see Attempts on unmet rows,
       attempts 8 to 11, and ``signoff/pending``).
     - ``imbalance_amplitude_mismatch`` and ``make mismatch50``.
   * - BM3
     - Peak VCE reached 1.4998 V (Q4 units at LO turn-on, fast_cold).
     - medium
     - vqb follows vcc at 0.38 of its change instead of 0.45, the balun's
       pair bases sit 10 mV higher and the IF followers' shared collector
       resistor is 24 ohm. In the release run the balun's Q1 peaks highest
       at every corner, 1.467 V at fast_cold, with the Q4 units at 1.461 V
       there.
     - ``vce_peak``, every device's peak printed.
   * - BM4
     - The model's soft tanh knees put its 1 dB point at -12.1 dBm at
       slow_cold and -9.2 dBm at tt, against about -9.0 and -7.1 dBm for the
       transistors, so the model row held only because the model was
       pessimistic.
     - medium
     - The compression follows if_buffer, the block that limits: the
       followers' sink current and the IF-node sources' headroom, each a knee
       x/(1+|x/L|^n)^(1/n) fitted to a large-signal block run, with the RF
       stage's current limit above them. Block runs showed that the RF stage
       with the LO on loses 0.03 dB or less at the 1 dB point. In the sweeps
       of 2026-12-20 the model stays within 0.054 dB (tt) and 0.080 dB
       (slow_cold) of the transistors up to their 1 dB points (-7.37 and
       -9.56 dBm).
     - ``make compression-sweeps`` (part of ``make sweeps``): compression
       sweep and model bench at tt and slow_cold, compared by ``python3 -m
       hagmix.sweeps compare``; the fault ``if_sink_narrow.patch``.
   * - BM5
     - The ``extracted_label`` row blamed signoff for labelling the models
       configuration's rows "on the schematic", which is true of a run in
       which three of the four listed cells are schematics.
     - low
     - The row is gone. The README gives each figure's source.
     - The README's results table.

Review of plan revision 3
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - PR3-1
     - With a PTAT quad current the IF-node sources had to carry 1.7 mA at
       125 C with only the load drop across them, and no drop met both the
       quad's headroom and the sources' saturation.
     - high
     - The bleeds take Q1's current less a flat 1.5 mA, from their own gate
       line ``vbl`` whose reference in bias_ptat is a PTAT sink less a VBE
       current. The quad pairs carry 1.33 to 1.68 mA over the corners and the
       sources 0.7 to 0.9 mA. In the release run the sources stay 0.156 V
       (slow_hot) to 0.206 V above saturation. Below about 0.15 V the IF
       impedance falls (``if_ac`` runs at slow_hot on trial settings of
       if_buffer, 2026-12-20, extracted core: 909 ohm at 0.11 V against
       975 ohm at 0.17 V), so the drop is held near 0.49 V rather than
       lowered for the quad. In a transient of the whole macro in schematic
       (3 ns with the LO at 0 dBm and -30 dBm RF, a deck run apart from the
       project's benches and not kept), the quad's least VCE at the LO crest
       was 0.58 V at slow_hot and 0.60 V at slow_cold, and Q1's 0.61 and
       0.63 V, because a flatter vqb gives Q1 the headroom that the balance
       needs more. The plan's 0.6 V at slow_hot is not reached and
       ``signoff/pending`` lists it.
     - ``if_source_saturation_margin``, ``conversion_gain``, ``vce_peak``.
   * - PR3-2
     - Eight units a device would cost more gain than slow_hot has.
     - high
     - Q1, Q3 and Q4 stay four units a device. No larger array was drawn.
     - ``conversion_gain`` at slow_hot on the extracted core.
   * - PR3-3
     - Eight units could not reach a sigma of 0.14 dB.
     - high
     - The row is closed on a centred mean with the sigma it has.
     - The mismatch rows and ``make mismatch50``.
   * - PR3-4
     - The start-up rows could not see the loop.
     - high
     - The start-up bench reads the IF load drop below vcc 1 us after the
       supply reaches 3.0 V and 1 us after the held case's release, against
       the conducting copy's, and reads 100 % when that copy's drop is more
       than 0.15 V off 0.5 V. The release run reads at most 0.90 %
       (fast_cold). The IF common mode as a voltage reads 7.6 % there,
       because the ramp to 3.6 V is still at 3.36 V, and is listed in
       ``signoff/pending``.
     - Project row ``if_cm_startup`` at every corner.
   * - PR3-5
     - A follower-sink fault patched into an if_buffer layout script would be
       caught by LVS first.
     - medium
     - if_buffer is not drawn yet, so the fault stays on the schematic. The
       if_buffer layout script will take its sizes from the schematic.
     - The fault ``if_sink_narrow.patch`` aimed at ``model_input_p1db``.

Review of the released macro and of plan revision 4
---------------------------------------------------

The released macro was run apart from the project's benches (every HBT's VCE
while it conducts through the supply's start-up, and a 100 ns supply step),
and plan revision 4, which adds the power-down mode, was read against the
built netlists. The figures in the fix column come from the release run
``signoff run signoff/hagmix.toml --release`` of 2026-12-20 on commit 8807b2b
(extracted core, other blocks schematic), unless they name another run;
those of PR4-1 to PR4-4 come from the clean-clone CI run of 2026-12-21 on
commit e61d7c3, after the stack was held at zero current. The power-down
rows are the
project's own (``signoff/parts/powerdown.toml``), run at the four locked
corners by ``signoff/hagmix.toml`` and at fast_hot_high (ff, 3.6 V, 125 C,
bcs passives and HBT) by ``signoff/powerdown_hot.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RM1
     - Through the 10 us supply ramp at fast_cold, bias_ptat's sense HBT
       xqsense conducted at 2.14 V of VCE before the vqb loop closed.
     - high
     - A small NMOS cascode (2 um by 1 um) whose gate is the core's NMOS
       gate line (``ngate``) holds xqsense's collector near one VBE; in
       regulation it sits in triode. A 10 um by 4 um cascode took the vqb
       loop's margin to 38 deg at fast_cold; with the small one a
       ``signoff sim`` run of the vqb_loop bench read 62.9 deg there. The
       start-up device is gentler (1 um by 2 um), because 2 um by 1 um
       overshot ngate by 0.3 V at wake-up and put the sinks under its
       cascodes at 1.57 V (fast_cold). The supply record's worst VCE while
       conducting is 1.47 V (fast_cold), xqsense included.
     - Project row ``mode_change_stress`` (``stress`` bench, supply record).
   * - RM2
     - A 100 ns supply step put the IF followers at 2.33 V and the quad at
       1.80 V of VCE while they conducted, because the quad current arrived
       before the IF-node sources took their share.
     - high
     - The wake-up order of PR4-2. The first order, with the RF stage's
       line let go by a switch, still gave the followers 2.44 V at tt.
     - ``mode_change_stress``, wake-up and shut-down in its ``wake`` record.
   * - RM3
     - At zero current the quad stood at 3.6 V of VCE in power-down, and Q1
       at 2.4 V while the stack waited for its current; the benches skipped
       tied and idle HBTs.
     - high
     - PR4-1 and PR4-2.
     - ``vce_peak_powerdown``, ``vce_peak_mode_change``.
   * - PR4-1
     - In power-down a and b charge toward vcc through the off bleeds, and
       Q1 and Q4 stand near 3 V on zero-current diode references. Before the
       pull-downs were drawn the power-down operating point put a and b at
       0.50 V (tt) and 0.68 V (fast_cold), and the quad at 2.81 to 3.00 V of
       VCE with its emitters on no tie.
     - high
     - With no current in the stack no resistor drops anything, so it is
       held at fixed shares of vcc. A header in if_buffer cuts the quad's
       loads from vcc; a 1.5 uA ladder in bias_ptat holds the loads' top
       (vl) at half of vcc and vqb, with a and b on it through 2 um holds,
       at a third; the IF outputs sit at 0.7 of vcc; MIM capacitors split in
       the same shares hold the levels on a fast supply edge. Each diode
       reference's line is clamped to its off rail, and no gate or base
       floats. Every HBT, tied or not, at most 1.26 V with the LO at
       +3 dBm (fast_cold) in the clean-clone CI run of 2026-12-21 on commit
       e61d7c3.
     - Rows ``vce_peak_powerdown``, ``pd_floating_nodes``,
       ``pd_untied_vce``, ``pd_tied_vbe`` (``powerdown`` bench: operating
       point and the LO run); the fault ``ab_holds_at_vss.patch``.
   * - PR4-2
     - At wake-up the quad current arrives before the IF-node sources take
       their share, and Q1 may conduct with a still high.
     - high
     - Two ramps of the sequencer, charged by the bias core's current, set
       the order: the RF stage's current first, let go over some 70 ns with
       the quad off and a and b at their hold level; then vqb to its
       regulated level, which takes a and b with it, and the IF common-mode
       loop, preset until the follower sinks are up; then, on the second
       ramp, the header, the sinks and, once the sinks carry 80 % of their
       current, the LO balun. Shut-down runs backwards, the LO going with en
       itself and the second ramp falling at twice its rate. The same order
       holds at the supply's start-up, because the ramps move only once the
       core runs. Worst VCE of every HBT at any current, with each device's
       LO crest lift where the balun conducts: 1.41 V (tt), 1.35 V
       (slow_hot), 1.48 V (slow_cold and fast_cold), 1.42 V (fast_hot_high),
       in the same run.
     - ``vce_peak_mode_change``, ``mode_change_stress``;
       ``wake_bias_currents``, ``wake_vqb``, ``wake_if_drop``.
   * - PR4-3
     - A start-up stopped by holding its sense node high draws 6.5 to 8 uA;
       diode mirrors multiply their off reference's leakage; leakage is
       worst at ff, 125 C and 3.6 V.
     - medium
     - The start-up is stopped by a switch in series with its device, every
       mirror gate line is clamped, and the rows run at fast_hot_high too.
       Power-down current 0.85 to 1.70 uA at the locked corners and 2.64 uA
       at fast_hot_high in the same run, most of it the ladder of PR4-1
       (enable's share at most 85 nA).
     - ``pd_supply_current``, ``pd_supply_current_lo``, ``pd_enable_current``
       with each block's share printed; the fault
       ``startup_free_in_powerdown.patch``.
   * - PR4-4
     - 5 % of vbl or vqb passes bias states far from the final ones.
     - medium
     - The wake-up row reads the quad and bleed currents, ib_lo and ib_if
       within 5 %, vqb within 10 mV and the IF load drop within 5 %, 1 us
       after en rises, against the mixing operating point. Worst in the
       same run: 0.80 %, 1.2 mV and 0.12 % (slow_cold).
     - ``wake_bias_currents``, ``wake_vqb``, ``wake_if_drop``,
       ``shut_supply_current``.
   * - PR4-5
     - "Some hysteresis" passes any, and the thick-oxide trip point is
       lowest at ff and 125 C.
     - medium
     - A ratioed thick-oxide input with a source resistor that a feedback
       device shorts once the macro is on: rising trip 0.597 (slow_hot) to
       0.770 V (slow_cold), falling 0.481 to 0.650 V, hysteresis 116 to
       132 mV, 2.55 uA into en at 3.6 V at most; at fast_hot_high 0.548 and
       0.430 V and 3.7 uA in a ``signoff sim`` run.
     - ``en_trip_rising``, ``en_trip_falling``, ``en_hysteresis``,
       ``en_input_current`` (``enable`` bench, slow ramp of en).

The power-down state's operating point did not converge on its own at every
corner: leakage defines many of its nodes, and from ngspice's first guess the
HBTs' thermal nodes ran to nan. The ``powerdown`` and ``lo_port`` benches are
therefore command benches (``python3 -m hagmix.modes``) that run each deck
with a fixed list of solver options until one converges, and print the
options used; the power-down operating point is the last point of a sweep of
the supply from 0.1 V, each point starting from the last. A run with gmin
raised to 1e-11 S leaks 10 pA a volt. The wake-up and stress benches take
their power-down state from a 1 us supply ramp with en low, which reaches
every held node; only nodes that hold no gate or base can differ from the
operating point there. A device's LO crest lift (from a run of the LO at
+3 dBm at the mixing operating point) is added only where the balun's pair
conducts, because with the balun off the quad bases see the LO's leakage
alone.

The mixing operating point of the whole macro with the sequencer does not
converge from ngspice's first guess, every line of the sequencer at 0 V
(failure notes). Every deck that needs it starts from nodesets taken at the
end of a 3 us transient that reaches the mixing state from a 100 ns supply
ramp (``benches/warm.sp``), runs with no transient fallback, and tries a
fixed list of solver options in turn if it still fails
(``python3 -m hagmix.mixing``); the options used are printed.

Crossed corners
---------------

Each block's bench was run once, outside CI, at four corners that cross the
locked ones: fast_hot_low (ff transistors, HBTs and passives bcs, 125 C,
3.0 V), slow_cold_high (ss and wcs, -40 C, 3.6 V), fast_wcs_hot (ff
transistors and bcs HBTs with wcs resistors and capacitors, 125 C, 3.0 V) and
slow_bcs_cold (ss transistors and wcs HBTs with bcs resistors and capacitors,
-40 C, 3.6 V). The runs were ``signoff sim`` of the project benches on a copy
of ``signoff/hagmix.toml`` with these four corners added, on the extracted
core of the sign-off run (vce at 3.6 V as its row asks). The locked corners
are unchanged.

.. list-table::
   :header-rows: 1

   * - Bench (block)
     - fast_hot_low
     - slow_cold_high
     - fast_wcs_hot
     - slow_bcs_cold
   * - mixer: gain, amplitude, phase (whole chain)
     - 8.69 dB, 0.60 dB, -1.1 deg
     - 8.51 dB, 0.12 dB, -2.9 deg
     - 9.93 dB, -0.09 dB, -8.5 deg
     - 7.64 dB, 0.58 dB, 4.6 deg
   * - compression: gain drop at -15 dBm (core, if_buffer)
     - 0.71 dB
     - 0.18 dB
     - 1.02 dB, missed
     - 0.12 dB
   * - vce: peak at 3.6 V, +3 dBm LO (every block)
     - 1.397 V
     - 1.402 V
     - 1.384 V
     - 1.446 V
   * - rf_ac: S11, amplitude, phase with the LO off (rf_stage)
     - -18.4 dB, -0.23 dB, -1.7 deg
     - -19.1 dB, -0.45 dB, -0.8 deg
     - -19.5 dB, -0.60 dB, -8.2 deg
     - -18.5 dB, -0.06 dB, 5.7 deg
   * - if_ac: flatness (quad loads, if_buffer)
     - 0.22 dB
     - 0.20 dB
     - 0.24 dB
     - 0.14 dB
   * - vqb_loop: phase margin (bias_ptat)
     - 77.1 deg
     - 78.0 deg
     - 78.2 deg
     - 76.7 deg
   * - startup: bias error, ripple (bias_ptat, whole macro)
     - 0.0003 %, 7e-9 %
     - 1.07 %, 1e-9 %
     - 0.0002 %, 1e-8 %
     - 1.22 %, 1e-9 %

What failed:

- The start-up bench found no operating point for its held-at-zero case at
  slow_bcs_cold and read 100 %. It was mended in the bench (``rshunt`` of
  1e12 ohm), after which it read 1.22 %. The start-up fault still reads 100 %
  at fast_cold and slow_hot with it.
- The gain drop at -15 dBm reads 1.02 dB at fast_wcs_hot, over the 1 dB of
  the specification's compression row. Fast HBTs at 125 C give the most gain
  (9.9 dB), and wcs load resistors at 3.0 V leave the quad the least headroom
  at the LO crest, the same shortage that widens the amplitude spread at
  slow_hot. It is not mended and is listed in ``signoff/pending``.
- The phase with fast HBTs and wcs capacitors (fast_wcs_hot) reads -8.5
  degrees, inside 10 degrees but with less margin than at any locked corner,
  because the delay capacitors sit at their largest while fT is highest.

Three vce runs and three compression runs first stopped at the 30-minute
limit of a run while the machine was overloaded. They were run again alone,
and the table gives those runs.

The table above is of the design before plan revision 3. On this design the
mixer, compression and vce benches were run again at the same four corners
by ``make crossed`` (``benches/crossed.toml``, nominal runs, 2026-12-20,
extracted core, other blocks schematic):

.. list-table::
   :header-rows: 1

   * - Bench
     - fast_hot_low
     - slow_cold_high
     - fast_wcs_hot
     - slow_bcs_cold
   * - mixer: gain, amplitude, phase
     - 8.61 dB, 0.32 dB, 0.9 deg
     - 8.86 dB, 0.23 dB, -0.2 deg
     - 9.63 dB, -0.04 dB, -4.8 deg
     - 8.08 dB, 0.60 dB, 6.5 deg
   * - mixer: IF common mode
     - 2.50 V
     - 3.12 V
     - 2.50 V
     - 3.13 V
   * - compression: gain drop at -15 dBm
     - 0.22 dB
     - 0.18 dB
     - 0.27 dB
     - 0.13 dB
   * - vce: peak at 3.6 V, +3 dBm LO, and its device
     - 1.414 V, Q4 units
     - 1.391 V, balun Q1
     - 1.404 V, Q4 units
     - 1.436 V, balun Q1

The gain drop at fast_wcs_hot is 0.27 dB, so the crossed compression is no
longer open. The phase keeps at least 3.5 degrees inside 10 degrees at every
crossing, the least at slow_bcs_cold (6.5 degrees, slow HBTs with the
delay capacitors at their smallest). The vce run at fast_hot_low first
stopped with KLU in its deck (see the failure notes) and was run again
without it. The other three vce runs of the table had KLU in the deck.
