# HAGMIX

HAGMIX is a 77 GHz down-conversion mixer macro for the receive channel of an
FMCW automotive radar in IHP SG13G2 (SiGe BiCMOS). It converts a single-ended
50 ohm RF input to an IF on a 100 ohm differential load, with an LO of 0 dBm
from a single-ended 50 ohm source, and is specified from 3.0 to 3.6 V over -40
to 125 C. The sign-off runs use an RF of 77.5 GHz, an LO of 77.0 GHz and an
IF of 500 MHz. The rest of the 76 to 81 GHz radar band was swept at tt only
(`make sweeps`). The macro contains no logic, so it has no logic bench,
digital flow or logic fault.

The RF stage is a Gilbert micromixer whose mirrored branch feeds the quad
through a diode-connected HBT, after Wang et al., "A Single-Ended Fully
Integrated SiGe 77/79 GHz Receiver for Automotive Radar" (IEEE JSSC, 2008),
section II.C. The diode keeps the mirror transistor a VBE further from
avalanche and balances the two RF currents into the quad. Every HBT is held
to 1.5 V collector-emitter voltage at 3.6 V with a +3 dBm LO while mixing, in
power-down and through the wake-up, the shut-down and the supply's start-up,
as the vce, powerdown and stress benches show at every corner.

Beyond the specification, the macro has a power-down mode for the time
between radar frames, when the LO, shared by every channel, keeps running.
The pin `en` comes from 1.2 V logic: high is mixing, low or open is
power-down. In power-down every block but the ladder that holds the stack is
off and the macro draws 0.85 to 2.64 uA (extracted core, other blocks
schematic, clean-clone CI run of 2026-12-21 on commit e61d7c3; under 10 uA
with the LO at +3 dBm at every corner, see Results); it is back to its mixing
bias within 1 us of `en` rising.

```
                         lo_in (50 ohm, 0 dBm)
                                |
                          +-----------+
                          | lo_balun  |  pair, 50 ohm termination, followers
                          +-----------+
                        lo_p |     | lo_n     (AC-coupled, 100 um routes)
                       +-----+-----+-------------------+
rf_in -[DC block]-[L]--| rf_stage ==a, b==> quad       |==if_p, if_n==> if_buffer ==> out_p, out_n
(50 ohm)               |   core                        |                (100 ohm differential)
                       +-------------------------------+
       bias_ptat ---> ib_rf, ib_lo, ib_if, ib_cm, vbl, vqb, vl, vif
          ^ ib_seq  |
          |         v on, off, on_if, off_if, on_hdr, on_sink, off_sink, soft, on_lo, off_lo
 en ---> enable (enable_input, sequencer) <--- sinks_wait (if_buffer)
 (1.2 V logic)
```

## Status of the power-down mode

The power-down mode is built: circuits, benches, project rows and faults.
Every HBT, tied or not and whatever its current, stays within the
specification's 1.5 V of collector-emitter voltage in power-down with the LO
at +3 dBm, and through the wake-up, the shut-down and the supply's start-up
(10 us and 100 ns ramps) at 3.6 V. The sign-off runs of the clean-clone CI
run of 2026-12-21 on commit e61d7c3 (extracted core, other blocks schematic) met every row of the
specification and every project row at tt, slow_hot, slow_cold and
fast_cold, with mismatch where the specification asks for it, and every
power-down row at fast_hot_high; the verdicts are given under Results.

Power-down figures of those runs, over the four locked corners and
fast_hot_high: every HBT in power-down, tied or not, at most 1.26 V of VCE
(fast_cold) with the LO at +3 dBm included, and through the mode changes,
at any current and with its LO crest lift where the balun conducts, 1.35 V
(slow_hot) to 1.48 V (fast_cold, an IF follower on the 100 ns supply ramp);
supply current 0.85 to 2.64 uA with the LO off, most of it the ladder that
holds the stack (enable's share at most 85 nA), no floating gate or base, the
bias 1 us after en rises within 0.80 % and vqb within 1.2 mV (slow_cold), the
supply current 1 us after en falls at most 2.70 uA, en trip points 0.43 to
0.77 V with 0.116 to 0.132 V of hysteresis, at most 3.73 uA into en at
3.6 V, and the LO return loss 14.3 dB or more while mixing and 17.2 dB or
more in power-down.

With the LO at +3 dBm the mean supply current over 77 LO periods reads 2.73
to 5.99 uA at the locked corners and -4.93 uA at fast_hot_high. That record
starts 0.2 us after a 1 us supply ramp, while the ladder's levels still
settle (at fast_hot_high the current without the LO falls from 2.87 uA then
to 2.62 uA at 20 us, in a run apart from the benches), and covers the first
nanoseconds of the tone. The negative reading was not analysed further. It
meets its project row, but no bench gives the steady current with the LO
running (`signoff/pending`).

From ngspice's first guess, every line of the sequencer at 0 V, the
operating point of the mixing state does not converge with the sequencer in
the macro. Every deck that needs it (the mixer, compression, rf_ac,
vqb_loop, vce and if_cm benches, the model's whole-macro decks and the
mixing decks of the power-down benches) starts from nodesets written at
the end of a 3 us transient that reaches the mixing state from a 100 ns
supply ramp (`benches/warm.sp`, "The mixing operating point found from no
guess" in the failure notes), runs with no transient fallback, and tries a
fixed list of solver options in turn if it still fails. The model has no
`en` yet: it describes the mixing mode only.

## Results

The table is the electrical characteristics of the datasheet
(`doc/datasheet.rst`), generated by `doc/characteristics.py` from the run
`signoff run signoff/hagmix.toml` of the clean-clone CI run of 2026-12-21 on
commit e61d7c3, with the power-down rows' fast_hot_high values from
`signoff run signoff/powerdown_hot.toml` of the same CI run.
The core (rf_stage and quad) is simulated from its capacitance extraction
(`make extract`), and lo_balun, if_buffer, bias_ptat and enable from their
schematics with estimated wire loads. The model rows come from the Verilog-A model
fitted at each corner to block runs of those netlists. Min and max are taken
over the corners tt (3.3 V, 27 C), slow_hot (ss, 3.0 V, 125 C), slow_cold
(ss, 3.0 V, -40 C) and fast_cold (ff, 3.6 V, -40 C), and for the power-down
rows also fast_hot_high (ff, 3.6 V, 125 C, bcs passives and HBT); typ is tt. Mismatch
rows give the lowest mean less three sigma and the highest mean plus three
sigma of ten fixed-seed samples a corner. The noise figure is an estimate from
.noise with the quad held switched and balanced, weighted by LO duty. The
sign-off command labels the rows of this configuration "on the schematic",
because five of its six listed cells are schematics. The core netlist in
its run folder (`netlists/core.spice`) is the extraction.

| Parameter | Limit | Min | Typ | Max | Unit | Source | Status |
|---|---|---|---|---|---|---|---|
| Down-conversion at the typical corner: LO 77.0 GHz at 0 dBm, RF 77.5 GHz, IF 500 MHz into 100 ohm differential | at least 6 | 9.179 | 9.179 | 9.179 | dB | extracted core | met |
| Available-power conversion gain: LO 77.0 GHz at 0 dBm, RF 77.5 GHz from 50 ohm, IF 500 MHz into 100 ohm differential | at least 6 | 6.881 | 9.179 | 9.902 | dB | extracted core | met |
| Conversion gain at -15 dBm available RF input, below the small-signal gain | at most 1 | 0.09672 | 0.1641 | 0.2071 | dB | extracted core | met |
| Amplitude imbalance of the two RF currents into the quad at 77.5 GHz | at least -1, at most 1 | 0.04391 | 0.2871 | 0.3331 | dB | extracted core | met |
| Phase of the two RF currents into the quad at 77.5 GHz, less 180 degrees | at least -10, at most 10 | -0.2639 | 0.5519 | 3.065 | deg | extracted core | met |
| Amplitude imbalance with mismatch, mean plus and minus three sigma at each corner | at least -1, at most 1 | -0.5294 |  | 0.9546 | dB | extracted core, mismatch | met |
| Phase imbalance with mismatch, mean plus and minus three sigma at each corner | at least -10, at most 10 | -3.38 |  | 8.104 | deg | extracted core, mismatch | met |
| Available LO power less the 77.0 GHz power delivered into the 50 ohm RF source | at least 30 | 51.97 | 59.43 | 59.43 | dB | extracted core | met |
| Peak collector-emitter voltage of every HBT at 3.6 V supply, +3 dBm LO and -15 dBm RF | at most 1.5 | 1.327 | 1.391 | 1.467 | V | extracted core | met |
| Peak collector-emitter voltage of every HBT in power-down at 3.6 V supply with the LO at +3 dBm, tied bases included | at most 1.5 | 1.21 | 1.237 | 1.256 | V | extracted core | met |
| Peak collector-emitter voltage of every HBT, whatever its current, through the supply's start-up, the wake-up and the shut-down at 3.6 V | at most 1.5 | 1.35 | 1.406 | 1.477 | V | extracted core | met |
| Bias current error against its final value 1 us after the supply reaches 3.0 V on a 10 us ramp | at most 5 | 0.0131 | 0.1202 | 0.8612 | % | extracted core | met |
| Peak-to-peak bias current over the last 5 us of the start-up run, against its final value | at most 1 | 1.344e-09 | 1.344e-09 | 7.142e-09 | % | extracted core | met |
| Supply power while mixing with 0 dBm LO | at most 200 | 126.7 | 126.7 | 126.7 | mW | extracted core | met |
| Model conversion gain against the transistors at the same corner, absolute difference | at most 1 | 0.03638 | 0.03638 | 0.3774 | dB | model, fitted to the extracted core | met |
| Model conversion gain spread from 10 MHz to 500 MHz IF | at most 1 | 0.1382 | 0.1907 | 0.2445 | dB | model, fitted to the extracted core | met |
| Model input 1 dB compression point | at least -15 | -9.51 | -7.397 | -5.018 | dBm | model, fitted to the extracted core | met |
| SSB noise figure, an estimate from .noise with the quad held switched and balanced, weighted by LO duty | at most 18 | 17.79 | 18.46 | 19.82 | dB | estimate from .noise, extracted core | not met (stretch) |
| RF port reflection at 77.5 GHz, RF stage loaded by the quad with the LO off | at most -10 | -19.32 | -19 | -18.5 | dB | extracted core | met |
| Branch currents into the quad at 77.5 GHz, less 180 degrees, LO off, from a -30 dBm tone | at least -10, at most 10 | -1.373 | 1.685 | 4.526 | deg | extracted core | met (stretch) |
| IF transimpedance spread from 10 to 500 MHz, quad held switched and balanced, weighted by LO duty | at most 0.4 | 0.1432 | 0.1965 | 0.2806 | dB | extracted core | met |
| Phase margin of the vqb shunt regulator loop, broken at the shunt gate, whole macro as load | at least 45 | 63.82 | 64.91 | 65.9 | deg | extracted core | met |
| Phase margin of the IF common-mode loop, broken at the IF-node source gates, whole macro as load | at least 45 | 81.42 | 82.64 | 84.14 | deg | extracted core | met |
| Source-drain voltage of the IF-node PMOS sources above their saturation voltage, the lower side | at least 0.1 | 0.1532 | 0.1919 | 0.2049 | V | extracted core | met |
| IF load drop below vcc 1 us after the supply reaches 3.0 V on a 10 us ramp, and 1 us after release from zero, against its final value | at most 5 | 0.003767 | 0.06081 | 0.9272 | % | extracted core | met |
| Supply current in power-down, en at 0 V, LO and RF idle, operating point | at most 10 | 0.8524 | 1.36 | 2.64 | uA | extracted core | met |
| Supply current in power-down with the LO at +3 dBm, mean over 77 LO periods from the power-down operating point | at most 10 | -4.927 | 2.735 | 5.985 | uA | extracted core | met |
| Share of the enable block (input detector and sequencer) in the power-down supply current | at most 2 | 0.0007001 | 0.0007001 | 0.08458 | uA | extracted core | met |
| MOS gates and HBT bases in power-down with no resistor or on-switch path to a rail | at most 0 | 0 | 0 | 0 |  | extracted core | met |
| Largest VCE in power-down of an HBT whose base is not tied to its emitter, operating point and LO at +3 dBm | at most 1.5 | 0.5589 | 0.7406 | 0.8479 | V | extracted core | met |
| Largest base-emitter voltage in power-down of a tied HBT standing above 1.5 V, operating point and LO at +3 dBm | at most 0.3 | 0 | 0 | 0 | V | extracted core | met |
| Largest VCE of an HBT carrying a tenth of its active current or more, supply start-up, wake-up and shut-down at 3.6 V, plus its LO crest lift | at most 1.5 | 1.329 | 1.395 | 1.477 | V | extracted core | met |
| Quad and bleed currents, ib_lo and ib_if 1 us after en rises, against the mixing operating point | at most 5 | 0.001597 | 0.02003 | 0.8006 | % | extracted core | met |
| vqb 1 us after en rises, against the mixing operating point | at most 10 | 0.008785 | 0.05589 | 1.202 | mV | extracted core | met |
| IF load drop 1 us after en rises, against the mixing operating point | at most 5 | 0.0004417 | 0.003263 | 0.117 | % | extracted core | met |
| Supply current 1 us after en falls | at most 10 | 1.032 | 1.479 | 2.699 | uA | extracted core | met |
| en level at which the macro wakes, slow ramp up | at least 0.3, at most 0.9 | 0.5482 | 0.6821 | 0.7699 | V | extracted core | met |
| en level at which the macro powers down, slow ramp down | at least 0.3, at most 0.9 | 0.4296 | 0.5568 | 0.6498 | V | extracted core | met |
| Rising less falling trip point of en | at least 0.05 | 0.1161 | 0.1253 | 0.1316 | V | extracted core | met |
| Current into en at 3.6 V | at most 5 | 1.528 | 2.222 | 3.725 | uA | extracted core | met |
| LO input return loss at 77 GHz while mixing | at least 10 | 14.32 | 15.25 | 16.22 | dB | extracted core | met |
| LO input return loss at 77 GHz in power-down | at least 10 | 17.23 | 17.79 | 17.79 | dB | extracted core | met |

In that run the macro's configuration met all 40 rows (spec 4740 s) and
caught two of its four circuit faults: the start-up left free to fire in
power-down (power-down current 27 to 72 uA) and the holds of a and b tied
to vss (1.62 to 1.85 V of VCE in power-down). The other two, the start-up
device left open and the IF follower sinks a decade narrow, ended as bench
errors, which the fault check does not count, so that configuration ended
SIGNOFF FAIL (faults 969 s); the benches were mended in commit 073d4ee (the
failure notes give both). `signoff run signoff/powerdown_hot.toml` and
`signoff run signoff/core.toml` (DRC with the kit's KLayout deck, LVS with
Magic and netgen, the core's own row and its layout fault, a quad device
drawn with three emitters) ended SIGNOFF PASS. The stretch noise estimate
(17.8 to 19.8 dB) is over its 18 dB and gates nothing. The slow_hot gain is
6.88 dB, short of the plan's 7 dB, which `signoff/pending` lists.

`.ci/run` on a clean clone with an empty HOME took 98 minutes on 8 cores
at commit e61d7c3, where it ended with exit status 2 on the two faults
above. The same run of commit 073d4ee, with both benches mended, passed in
101 minutes (exit status 0): the macro's configuration met all 40 rows (spec
4915 s) and caught all four faults (895 s), and hagmix, fast_hot_high and
core each ended SIGNOFF PASS. That of commit b86ca1d (2026-12-22), which
changes documents alone, passed in 49 minutes with the same verdicts (spec
2350 s, faults 477 s): on the same circuits and benches the time moves by a
factor of two from run to run. The mended benches were also run alone
(`signoff sim`, extracted core): the start-up bench at the four locked
corners reads 0.02 to 0.86 % and, with the start-up device left open, 100 %
at tt; the model bench at slow_hot reads a model input P1dB of -5.02 dBm,
and -20.8 dBm with the follower sinks a decade narrow. The specification
aims CI at 30 minutes, and `signoff/pending` lists the miss.

The paragraphs below, up to the ports, come from the release before the
power-down mode (2026-12-20, commit 834ef5c) unless they name another run.

The amplitude imbalance with mismatch reads, as mean less and plus three
sigma of ten samples: -0.87 to 0.81 dB at slow_hot (sigma 0.28 dB), -0.27 to
0.77 dB at tt, -0.32 to 0.83 dB at slow_cold and -0.09 to 0.62 dB at
fast_cold. That keeps 0.15 dB or more inside the specification's 1 dB at
three corners and 0.13 dB at slow_hot, where the ten-sample sigma did not
fall below 0.28 dB (Attempts on unmet rows, attempts 8 to 11). The nominal amplitude lies
between 0.06 dB (slow_hot) and 0.33 dB (slow_cold), and the nominal phase
between -0.6 and 3.0 degrees. The fifty-sample record of `make mismatch50` is
in "Mixer branch balance over 50 mismatch samples".

The IF common-mode loop holds the IF nodes at 2.82 V (tt), 2.51 V (slow_hot),
2.54 V (slow_cold) and 3.12 V (fast_cold), a load drop of 0.46 to 0.49 V, with
the IF-node sources at least 0.156 V above saturation. The conversion gain at
slow_hot is 6.99 dB, short of the plan's 7 dB, which `signoff/pending` lists. The peak VCE is on the LO balun's Q1 at every corner,
1.467 V at fast_cold, 33 mV inside the specification's 1.5 V (the Q4 units of
the RF stage reach 1.461 V there at LO turn-on). The release run's vce deck
solved with KLU, since taken out of that deck, and a run without it at
fast_cold on the same day read the same 1.467 V and 1.460 V.

The sweeps of `make sweeps` (extracted core, 2026-12-20, recorded in
`doc/data` and plotted in the datasheet) read a conversion gain of 9.32 dB
at 76 GHz and 9.10 dB at 81 GHz at tt, with an input reflection of -19.5 to
-18.9 dB over the band (LO off), 9.59 dB at 10 MHz IF against 8.69 dB at
1 GHz, and a gain 1 dB down at -7.37 dBm of RF input at tt and -9.56 dBm at
slow_cold. Up to those points the model's gain stays within 0.054 dB (tt)
and 0.080 dB (slow_cold) of the transistors'. No point of these sweeps
failed. `make crossed` ran the mixer, compression and vce benches at the four
crossed corners (Crossed corners in the design review).

The mixer and compression decks solve with KLU. Run side by side on the
extracted core (`signoff sim signoff/hagmix.toml mixer --corner tt
--samples 0`, 2026-12-20, 8-core machine, two runs at a time), the mixer run
took 66.0 s of CPU (66.9 s wall) against 78.3 s (79.2 s) for the previous
deck, and the compression bench 133.2 s (135.7 s) against 161.0 s (163.4 s).
Alone on a lightly loaded machine the mixer run took 52.7 s against 69.0 s.
Every figure of both benches at tt and slow_hot was unchanged to 1e-5. The
release run (spec and faults) took 29 minutes on 8 cores while the
fifty-sample record ran beside it. `.ci/run` on a clean clone with an empty
HOME (2026-12-20, commit 449b5a5) passed in 17.0 minutes on 8 cores, with
SIGNOFF PASS for both configurations and every figure of the models
configuration equal to the release run's. The clean-clone runs before this
work took 28.7 to 32.4 minutes.

## Ports

| Port | Kind | Level |
|---|---|---|
| rf_in | input, 50 ohm single-ended, AC-coupled | -15 dBm largest |
| lo_in | input, 50 ohm single-ended, terminated, AC-coupled | 0 dBm nominal, +3 dBm largest |
| out_p, out_n | output, DC-coupled | 100 ohm differential load |
| en | input, CMOS, high = mixing | 1.2 V logic: high at least 0.9 V, low at most 0.3 V, any level up to vcc; open = power-down |
| vcc | supply | 3.0 to 3.6 V |
| vss | ground | |

## Power-down mode

`en` low (or open) powers the macro down. A thick-oxide input with a
resistor pull-down detects it (`enable_input`), with its trip points between
0.43 and 0.77 V and 0.12 V of hysteresis. In power-down the bias core is held
off at both mirror gates, its start-up is cut by a switch in series with its
device, the vqb regulator is cut from vqb, every bias line is held at its off
rail and the diode references' bases are pulled down. No MOS gate or HBT
base is left floating.

With no current in the stack of the quad and the RF stage, no resistor drops
anything, so the stack is held at fixed shares of vcc instead. A header in
if_buffer cuts the quad's loads from vcc, and a 1.5 uA ladder in bias_ptat
holds the loads' top (vl) at half of vcc and vqb, with a and b on it through
their holds, at a third. The IF followers' outputs sit at 0.7 of vcc, above
their bases. The quad and Q1 then stand at a sixth and a third of vcc, and
capacitors split in the same shares hold them on a fast supply edge.

The sequencer wakes the blocks in order, on ramps charged by the bias core's
current, so nothing moves before the bias runs, at wake-up or at the supply's
start-up. The RF stage's current comes first, over some 70 ns, while the quad
is still off and a and b are held at their level. Once that current is most
of the way up, vqb takes the quad bases, and a and b with them, to the
regulated level, and the IF common-mode loop is preset. A second ramp then
lets go the header, the IF follower sinks, and the LO balun once the sinks
carry 80 % of their current. Shut-down runs backwards: the LO goes with `en`
itself, the second ramp falls at twice its rate and takes the sinks and the
header off, then vqb returns to its level, and last the RF stage's current
and the bias go. The LO input stays matched in both modes. The Verilog-A
model has no `en` yet.

## Blocks

| Cell | File | Ports |
|---|---|---|
| rf_stage | `spice/rf_stage.spice` | rf a b ib vbl hold off off_ab vcc vss |
| quad | `spice/quad.spice` | a b lo_p lo_n if_p if_n vqb vl vss |
| core (drawn) | `spice/core.spice`, `layout/core.py` | rf a b lo_p lo_n if_p if_n ib vbl vqb vl hold off off_ab vcc vss |
| lo_balun | `spice/lo_balun.spice` | lo_in lo_p lo_n ib off vcc vss |
| if_buffer | `spice/if_buffer.spice` | in_p in_n out_p out_n ib ib_cm vl vif on off on_sink off_sink on_hdr sinks_wait vcc vss |
| bias_ptat | `spice/bias_ptat.spice` | ib_rf ib_lo ib_if ib_cm vbl vqb vl vif ib_seq on off on_if off_if on_lo soft vcc vss |
| enable_input | `spice/enable_input.spice` | en on off vcc vss |
| sequencer | `spice/sequencer.spice` | ib_seq on_en off_en sinks_wait on off on_if off_if on_hdr on_sink off_sink soft on_lo off_lo vcc vss |
| enable | `spice/enable.spice` (enable_input and sequencer) | en ib_seq sinks_wait on off on_if off_if on_hdr on_sink off_sink soft on_lo off_lo vcc vss |
| hagmix | `spice/hagmix.spice` (blocks), `spice/hagmix_top.spice` (port network, routes, top) | rf_in lo_in out_p out_n en vcc vss |
| hagmix model | `model/hagmix.va` (Verilog-A, OpenVAF) | rf_in lo_in out_p out_n vcc vss |
| inductor_q15 | `spice/inductor_q15.spice` | p n (parameter l) |

The blocks are hand-written SPICE on the kit's devices (npn13G2, rppd, rsil,
rhigh, cap_cmim, sg13_hv_nmos and sg13_hv_pmos). The kit has no inductor
model, so `inductor_q15` is a lumped inductor with Q of 15 at 77 GHz, placed
outside the drawn core. The HBTs were sized from the table
`char/npn13g2_table.csv`, generated by `char/npn13g2_table.py`.

The core (rf_stage and quad with their resistors, capacitors and bias PMOS) is
drawn by `layout/core.py`, a gdstk script that places the kit's device cells
(fixed cells of `sg13g2_pr.gds` and KLayout PCells made one at a time by
`layout/pcell.py`) and wires them by hand-written coordinates. The units of
Q1, Q3 and Q4 sit in two facing rows in common-centroid order with dummies at
the ends, the quad sits over the Q1 collectors with its pairs cross-coupled,
and the LO enters opposite the RF input. The core is 80.5 um by 94.9 um.
The benches simulate its capacitance extraction (Magic, through `signoff
extract`) with the MOS fingers merged into multi-finger devices by
`layout/merge_fingers.py`. The blocks that stay schematic carry estimated wire
loads of 2 fF on every inner net, and the routes between blocks 0.15 fF per
um.

![Drawn core](doc/core_layout.png)

## Use

A fresh machine needs the sign-off command `signoff`, ngspice, OpenVAF, Magic, netgen,
KLayout, `$PYTHON_EXE` with the `klayout` module and the IHP SG13G2 kit under
`$PDK_ROOT`. Each make target makes a Python environment in `build/venv`
with the packages of `requirements.txt` (gdstk among them) when it is missing.

```
make mixer          # draw and extract the core, then the mixer bench at CORNER (default tt)
make test           # the measurement tests, then the core's sign-off run, then the macro's and fast_hot_high's side by side
make layout         # build/gds/core.gds
make extract        # build/extracted/core.merged.spice
make layout-png     # doc/core_layout.png
make mismatch50     # 50 mismatch samples at slow_hot and fast_cold, into doc/mismatch50.rst
make model          # build/model/hagmix.osdi from model/hagmix.va (OpenVAF)
make sweeps         # RF band and IF sweeps at tt, then make compression-sweeps and make plots
make compression-sweeps  # compression sweep and model bench at tt and slow_cold, recorded and compared
make crossed        # mixer, compression and vce at the four crossed corners (benches/crossed.toml)
make plots          # the datasheet's curves from doc/data
make wakeup         # the wake-up record at tt into doc/data/wakeup.csv and doc/wakeup.png
```

`make mixer` prints the bench's figures and a line for each row that the
nominal run misses, and fails only when the simulation did not run. `make
test` is the test command that CI runs (`.ci/run`): it runs `signoff run` on
`signoff/hagmix.toml` (every row of the specification and the power-down
rows, with the core extracted and the other blocks as schematics), on
`signoff/powerdown_hot.toml` (the power-down rows at fast_hot_high: ff, 3.6 V,
125 C, bcs passives and HBT, where leakage and the trip points are worst) and
on `signoff/core.toml` (the drawn core alone: DRC, LVS, extraction and one
row). The power-down rows and their benches are in
`signoff/parts/powerdown.toml`, which both configurations include. The benches are plain
ngspice decks in `benches/`. Their post step (`python3 -m hagmix.post BENCH`)
reads the waveforms that a run wrote and prints its figures, each computed on
its own by the `hagmix` package. The power-down benches (`python3 -m
hagmix.modes BENCH`, decks in `benches/powerdown/`) run each deck with a fixed
list of solver options until one converges and print the options used,
because the power-down operating point, which leakage defines, did not
converge on ngspice's first guess at every corner. The mixer, compression,
rf_ac, vqb_loop, vce and if_cm benches run their decks in `benches/` the
same way (`python3 -m hagmix.mixing BENCH`), with signoff's header and
netlist in place of the project's include and the warm start's nodesets, for
the mixing operating point with the sequencer. The start-up bench runs its
three decks (a copy started by a bench kick, the core released from zero
current with the supply up, and the supply ramp) from zero or from a trivial
operating point, with no nodesets. Every deck a command bench prepares runs
ngspice on one thread.

The model bench (`python3 -m hagmix.model`, decks in `benches/model/`)
compiles `model/hagmix.va` with OpenVAF, fits the model to block runs of the
transistors at the corner judged (the core's AC branch currents, its
switching efficiency driven by the LO balun, the IF path's transimpedance,
and the large-signal limits of the core, of the IF-node sources and of the
followers' sink current, each a knee fitted to its block's run), runs the
model in ngspice, and compares it with one conversion gain of the whole mixer
in transistors, run beside the block runs and never used in the fit. It prints the fitted parameters, `gain_error_db`,
`if_flatness_db` and `input_p1db_dbm`, and leaves the fitted model card in its
run folder (`model_params.spice`).

The sign-off command is a tool that the project needs on the PATH. Its last
line is the verdict, and only SIGNOFF PASS is signed off. Rows not met yet,
and parts of the specification not built yet, are listed in `signoff/pending`,
which CI prints.

The doc folder holds the datasheet (`doc/datasheet.rst`), the design review
with its test for each finding, the failures met while designing with their
causes and fixes, the attempts on rows not met yet and the 50-sample mismatch
record.
