HAGMIX 77 GHz down-conversion mixer
===================================

HAGMIX is a down-conversion mixer macro for the receive channel of a 77 GHz
FMCW automotive radar in IHP SG13G2 (SiGe BiCMOS). It takes a single-ended
RF input from 50 ohm and an LO of 0 dBm from a single-ended 50 ohm source,
and delivers the IF on a 100 ohm differential load. The RF stage is a
Gilbert micromixer whose mirrored branch feeds the quad through a
diode-connected HBT, after Wang et al., "A Single-Ended Fully Integrated
SiGe 77/79 GHz Receiver for Automotive Radar" (IEEE JSSC, 2008), section
II.C. The diode keeps the mirror transistor a VBE further from avalanche and
balances the two RF currents into the quad. Every HBT stack is partitioned so
that no collector-emitter voltage exceeds 1.5 V at 3.6 V, while mixing, in
power-down and through the mode changes.

A power-down mode, beyond the specification, switches the macro off between
radar frames while the LO keeps running. It is controlled by ``en`` from
1.2 V logic, and its sequencer is analog circuitry on the bias core's
current. The macro contains no logic.

Block diagram
-------------

::

                         lo_in (50 ohm, 0 dBm)
                                |
                          +-----------+
                          | lo_balun  |  pair, 50 ohm termination, followers
                          +-----------+
                        lo_p |     | lo_n     (AC-coupled, 100 um routes)
                       +-----+-----+-------------------+
   rf_in -[DC block]-[L]--| rf_stage ==a, b==> quad    |==if_p, if_n==> if_buffer ==> out_p, out_n
   (50 ohm)            |   core (drawn)                |                (100 ohm differential)
                       +-------------------------------+
          bias_ptat ---> ib_rf, ib_lo, ib_if, ib_cm, vbl, vqb

.. list-table:: Blocks
   :header-rows: 1

   * - Block
     - Function
   * - rf_stage
     - Micromixer: Q1 common-base into pair a, Q3/Q4 mirror with the
       diode-connected Q6 into pair b, every unit with its own emitter
       resistor, and bleeds that keep the quad current flat
   * - quad
     - HBT switching quad with 640 ohm loads from vl and base bias from vqb
   * - lo_balun
     - Differential pair with a 50 ohm terminated single-ended input and
       emitter followers
   * - if_buffer
     - Emitter-follower pair into 100 ohm differential, with the IF-node
       current sources, the common-mode loop that sets them and the header
       that ties the quad's loads (vl) to vcc while mixing
   * - bias_ptat
     - PTAT current reference with start-up, degenerated output mirrors, the
       bleeds' reference, a flat current for the common-mode reference, the
       vqb shunt regulator and the levels that hold the stack in power-down

The core (rf_stage and quad with their resistors, capacitors and bias PMOS)
is drawn, 80.5 um by 94.9 um. The input match inductors are outside the
core.

.. figure:: core_layout.png

   Drawn core (``layout/core.py``, plotted by ``make layout-png``).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - rf_in
     - input
     - RF, 50 ohm single-ended, AC-coupled
   * - lo_in
     - input
     - LO, 50 ohm single-ended, terminated, AC-coupled
   * - out_p, out_n
     - output
     - IF, DC-coupled emitter followers, for a 100 ohm differential load
       (both at 0.7 of vcc in power-down)
   * - en
     - input
     - high (0.9 V or more) for mixing, low (0.3 V or less) or open for
       power-down; 1.2 V logic, any level up to vcc
   * - vcc
     - supply
     - 3.0 to 3.6 V
   * - vss
     - ground
     -

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage
     - 3.0
     - 3.3
     - 3.6
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - LO power, available from 50 ohm
     -
     - 0
     - +3
     - dBm
   * - RF power, available from 50 ohm
     -
     -
     - -15
     - dBm
   * - IF load, differential
     -
     - 100
     -
     - ohm

Electrical characteristics
--------------------------

The table gives every row of the specification and every project row over
the four sign-off corners: tt (3.3 V, 27 C), slow_hot (ss, 3.0 V, 125 C),
slow_cold (ss, 3.0 V, -40 C) and fast_cold (ff, 3.6 V, -40 C). Unless a row
says otherwise, the LO is 77.0 GHz at 0 dBm, the RF 77.5 GHz at -30 dBm and
the IF 500 MHz. Typ is the tt value. Rows with mismatch give the lowest mean
less three sigma and the highest mean plus three sigma of ten fixed-seed
samples at each corner. The core is simulated from its capacitance
extraction, and lo_balun, if_buffer, bias_ptat and enable from their
schematics with estimated wire loads. Power-down rows also include
fast_hot_high (ff, 3.6 V, 125 C, bcs passives and HBT). The noise figure is an estimate from .noise with the
quad held switched and balanced, weighted by LO duty, because ngspice has no
periodic noise analysis.

.. include:: characteristics.inc

Typical curves
--------------

The curves are drawn by ``doc/plots.py`` (``make plots``) from the figures
recorded in ``doc/data``. The transistor points come from the sweeps of
``make sweeps`` on the extracted core, at tt and, for compression, also at
slow_cold, and the model curves from the model bench at the same corners
(``signoff sim signoff/hagmix.toml model``). Each table in ``doc/data`` names
the run that made it.

In the sweeps of ``make sweeps`` of 2026-12-20 (transistors, extracted
core) at tt, the mixer reads 9.32 dB of conversion gain at 76 GHz and
9.10 dB at 81 GHz with the IF at 500 MHz, and an input reflection of -19.5 to
-18.9 dB over the band with the LO off. The gain falls 0.16 dB at -15 dBm,
and 1 dB at -7.37 dBm of RF input at tt and -9.56 dBm at slow_cold
(interpolated between sweep points). Up to those points the model's gain
stays within 0.054 dB (tt) and 0.080 dB (slow_cold) of the transistors', as
``python3 -m hagmix.sweeps compare`` reads from the recorded tables.

Against IF, with the LO at 77 GHz and -30 dBm of RF, the transistors read
9.59 dB at 10 MHz, 9.26 dB at 500 MHz and 8.69 dB at 1 GHz, a spread of
0.33 dB from 10 to 500 MHz. The model's one-pole IF response (pole at
2.4 GHz) spreads 0.19 dB over the same range at tt. The transistors' gain
rises further toward low IF than that pole gives, which the one-pole fit does
not follow.

.. figure:: gain_if.png

   Conversion gain against IF, LO at 77 GHz, model and transistors.

.. figure:: compression.png

   Conversion gain against available RF power at tt and slow_cold, model
   and transistors.

.. figure:: rf_band.png

   Conversion gain and input reflection from 76 to 81 GHz, IF 500 MHz,
   transistors. The reflection is taken with the LO off.

.. figure:: imbalance.png

   Amplitude imbalance of the RF branch currents into the quad at each
   corner, nominal and over mismatch.

Power-down
----------

With ``en`` low the macro draws its leakage and the current of the ladder
that holds the stack (2.4 Mohm from vcc to vss, 1.5 uA at 3.6 V by the
schematic's resistor values), most of the power-down current in the table
below: the bias core is held off, its start-up is cut by a series switch and
every bias line sits at its off rail. With no current in the stack, no
resistor drops anything, so the stack is held at fixed shares of vcc: a
header in the IF buffer cuts the quad's loads from vcc, and the ladder, in
bias_ptat, holds the loads' top (vl) at half of vcc and vqb, with the RF
stage's nodes a and b, at a third. The IF outputs sit at 0.7 of vcc. The LO input keeps its match. When ``en`` rises,
the sequencer, ramps charged by the bias core's current, brings the blocks
up in order: the RF stage's current first, over some 70 ns with the quad
still off, then vqb to its regulated level and the IF common-mode loop,
then the header, the IF follower sinks and, once those carry 80 % of their
current, the LO balun. Shut-down runs backwards, the LO going with ``en``
itself. No HBT stands above 1.5 V of collector-emitter voltage in
power-down with the LO at +3 dBm, or through the wake-up, the shut-down and
the supply's start-up (10 us and 100 ns ramps) at 3.6 V.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Max
     - Unit
     - Conditions
   * - Supply current in power-down
     - 0.85
     - 2.64
     - uA
     - en at 0 V, LO and RF idle
   * - Supply current in power-down, LO at +3 dBm
     - -4.93
     - 5.99
     - uA
     - mean over the first 77 LO periods of the tone, not the steady current
   * - Peak VCE of every HBT in power-down, LO at +3 dBm
     -
     - 1.26
     - V
     - 3.6 V
   * - Peak VCE of every HBT through start-up, wake-up and shut-down
     -
     - 1.48
     - V
     - 3.6 V, LO crest lift added where the LO balun conducts
   * - Wake-up: bias currents 1 us after en rises, from their final values
     -
     - 0.80
     - %
     - quad and bleed currents, ib_lo, ib_if
   * - Shut-down: supply current 1 us after en falls
     -
     - 2.70
     - uA
     -
   * - en rising trip point
     - 0.548
     - 0.770
     - V
     - slow ramp of en
   * - en falling trip point
     - 0.430
     - 0.650
     - V
     - slow ramp of en
   * - en hysteresis
     - 0.116
     - 0.132
     - V
     -
   * - Current into en at 3.6 V
     -
     - 3.73
     - uA
     -

Figures are over tt, slow_hot, slow_cold and fast_cold from
``signoff run signoff/hagmix.toml`` and at fast_hot_high (ff, 3.6 V, 125 C,
bcs passives and HBT) from ``signoff run signoff/powerdown_hot.toml``, both
in the clean-clone CI run of 2026-12-21 on commit e61d7c3, in which every
row of both was met; extracted core, other blocks schematic. fast_hot_high sets
the largest power-down current (2.64 uA), the lowest trip points and the
largest current into en. With the LO at +3 dBm the record starts 0.2 us
after a 1 us supply ramp, while the ladder still settles, and reads
-4.93 uA at fast_hot_high, a reading that was not analysed further. The
limits are the project's power-down rows (``signoff/parts/powerdown.toml``)
and, for the peak VCE, the specification's.

.. figure:: wakeup.png

   Wake-up at tt: the quad and bleed currents, the balun's and the IF
   buffer's reference currents against their final values, vqb and the IF
   load drop (``make wakeup`` of 2026-12-21 on commit 1cf822f, extracted
   core, other blocks schematic). The bleeds and the RF stage's current come
   first, then vqb and the IF buffer's current; the quad carries its full
   current once the header is on, and the balun's current comes last. In
   power-down the IF nodes sit on vl, at half of vcc, below the load drop
   of the mixing state.

Behavioural model
-----------------

``model/hagmix.va`` is a Verilog-A model of the mixer in continuous time,
compiled by OpenVAF. Its small-signal conversion gain is

.. math::

   G(f_{IF}) = \frac{2}{\pi}\, k\, \eta\, R_L A\, H_{IF}(f_{IF})

where k is the differential RF current into the quad over the current into
the matched input, eta the switching efficiency, R_L A the IF transimpedance
from the quad to the load and H_IF its one-pole response. The branch ratio
splits the RF current between the two branches in amplitude and phase, for
imbalance, and leaves the difference current at k.

Large signals are limited where the circuit limits them, each by a knee
x/(1+|x/L|^n)^(1/n) that is linear below L and flat at L. The IF followers
can pull the load no harder than their sinks' current (i_sink, n_sink), the
IF-node sources hold back a rising IF node as they run out of headroom to
vcc (v_top, n_top), and the RF stage's differential current stops near
i_sat (n_rf), above the other two.

The model bench fits the parameters at each corner from block runs of the
transistors with the extracted core, and never from the conversion gain it
is compared with: k and the branch ratio from an AC run of the core with the
quad held switched each way, eta from a transient of the core driven by the
LO balun with the IF nodes held, R_L A and the pole from an AC run of the IF
path, i_sat from a large-signal run of the core, v_top from a large-signal
current injected at the IF nodes, and i_sink from a large-signal run of
if_buffer. The parameters fitted in the clean-clone CI run of 2026-12-21 on
commit e61d7c3 are:

.. include:: model_parameters.inc

The model has no ``en`` yet; it models the mixing mode alone.

Notes
-----

The RF band sweep and the transistor compression and IF curves are too long
for CI. They are made by ``make sweeps`` and recorded in ``doc/data``, failed
points included. The amplitude row with mismatch, its attempts and its
50-sample record are in "Attempts on unmet rows" and "Mixer branch balance
over 50 mismatch samples".
