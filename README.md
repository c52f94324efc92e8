# HAGMIX

HAGMIX is a 77 GHz down-conversion mixer macro for the receive channel of an
FMCW automotive radar in IHP SG13G2 (SiGe BiCMOS). It converts a single-ended
50 ohm RF input to an IF on a 100 ohm differential load, with an LO of 0 dBm
from a single-ended 50 ohm source, and is specified from 3.0 to 3.6 V over -40
to 125 C. The runs behind the figures below use an RF of 77.5 GHz, an LO of
77.0 GHz and an IF of 500 MHz; the rest of the 76 to 81 GHz radar band has not
been simulated yet. The macro contains no logic, so it has no logic bench,
digital flow or logic fault.

The RF stage is a Gilbert micromixer whose mirrored branch feeds the quad
through a diode-connected HBT, after Wang et al., "A Single-Ended Fully
Integrated SiGe 77/79 GHz Receiver for Automotive Radar" (IEEE JSSC, 2008),
section II.C. The diode keeps the mirror transistor a VBE further from
avalanche and balances the two RF currents into the quad. Every HBT is held
to 1.5 V collector-emitter voltage at 3.6 V with a +3 dBm LO, as the vce bench
shows at every corner.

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
       bias_ptat ---> ib_rf, ib_lo, ib_if, vqb
```

## Results

The figures below come from the sign-off run `signoff run signoff/hagmix.toml`
of 2026-12-20 on this design, made by CI on a clean clone. The core (rf_stage and quad) is simulated from
its capacitance extraction (`make extract`), and lo_balun, if_buffer and
bias_ptat from their schematics with estimated wire loads. The sign-off
command labels every row of this configuration "on the schematic", while the
core netlist in its run folder (`netlists/core.spice`) is the extraction. Corners are tt
(3.3 V, 27 C), slow_hot (ss, 3.0 V, 125 C), slow_cold (ss, 3.0 V, -40 C) and
fast_cold (ff, 3.6 V, -40 C). Mismatch rows use ten fixed-seed samples at each
corner. The noise figure is an estimate from .noise with the quad held
switched and balanced, weighted by LO duty.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Conversion gain at tt | at least 6 dB | 9.22 dB | tt | extracted core | met |
| Conversion gain | at least 6 dB | 7.48 dB | slow_hot | extracted core | met |
| Gain drop at -15 dBm RF | at most 1 dB | 0.21 dB | slow_cold | extracted core | met |
| Amplitude imbalance | within 1 dB | -0.31 dB | slow_hot | extracted core | met |
| Phase imbalance | within 10 degrees | -2.42 degrees | fast_cold | extracted core | met |
| Amplitude imbalance with mismatch (3 sigma) | within 1 dB | -1.16 dB | slow_hot | extracted core | missed (tt -0.30 to 0.59, slow_cold -0.43 to 0.82, fast_cold -0.13 to 0.60) |
| Phase imbalance with mismatch (3 sigma) | within 10 degrees | 7.23 degrees | slow_hot | extracted core | met |
| LO-to-RF isolation | at least 30 dB | 51.1 dB | slow_hot | extracted core | met |
| Peak VCE of every HBT, 3.6 V, +3 dBm LO | at most 1.5 V | 1.4998 V | fast_cold (Q4 units, LO turn-on) | extracted core | met, 0.2 mV to spare |
| Bias error 1 us after start-up | at most 5 % | 1.08 % | fast_cold | whole macro, extracted core | met |
| Bias ripple, last 5 us | at most 1 % | under 1e-8 % | slow_hot | whole macro, extracted core | met |
| Power | at most 200 mW | 125.7 mW | tt | extracted core | met |
| RF port reflection at 77.5 GHz (project row) | at most -10 dB | -18.5 dB | slow_hot | extracted core | met |
| IF flatness, 10 to 500 MHz (project row) | at most 0.4 dB | 0.24 dB | slow_hot | extracted core | met |
| vqb loop phase margin (project row) | at least 45 degrees | 77.3 degrees | fast_cold | whole macro, extracted core | met |
| Branch phase with the LO off (project row, stretch) | within 10 degrees | -3.63 degrees | fast_cold | extracted core | met |
| SSB noise figure estimate (stretch) | at most 18 dB | 19.7 dB | slow_hot | extracted core | missed (17.6 at fast_cold, 18.5 at tt) |
| Model rows (gain agreement, IF flatness, input P1dB) | | | | | no model yet |

The run `signoff run signoff/core.toml` of the same day passed DRC (the
kit's KLayout deck), LVS (Magic and netgen) and the core's own row, the
branch amplitude ratio with the LO off, on Magic's extraction at every corner.
Its layout fault (a quad device drawn with three emitters) was caught by LVS,
and the start-up fault of the models configuration by the held-at-zero case.

One mixer bench run (a 17 ns transient at a 0.5 ps step limit, with its
post step) took 92 s at tt and 133 s at fast_cold with the extracted core,
timed with `/usr/bin/time` on `signoff sim`, two runs at a time on an
otherwise idle machine. The vce bench, which records from t = 0 at a 0.2 ps
step, took 4 to 6 minutes a corner in runs two at a time on an earlier extraction
of the core. The whole CI run (`.ci/run` on a clean
clone with an empty HOME: environment, layout, extraction, tests and both
sign-off runs) took 19 to 25.5 minutes on 8 cores in two runs of the same
design, both of which gave the figures above.

## Ports

| Port | Kind | Level |
|---|---|---|
| rf_in | input, 50 ohm single-ended, AC-coupled | -15 dBm largest |
| lo_in | input, 50 ohm single-ended, terminated, AC-coupled | 0 dBm nominal, +3 dBm largest |
| out_p, out_n | output, DC-coupled | 100 ohm differential load |
| vcc | supply | 3.0 to 3.6 V |
| vss | ground | |

## Blocks

| Cell | File | Ports |
|---|---|---|
| rf_stage | `spice/rf_stage.spice` | rf a b ib vcc vss |
| quad | `spice/quad.spice` | a b lo_p lo_n if_p if_n vqb vcc vss |
| core (drawn) | `spice/core.spice`, `layout/core.py` | rf a b lo_p lo_n if_p if_n ib vqb vcc vss |
| lo_balun | `spice/lo_balun.spice` | lo_in lo_p lo_n ib vcc vss |
| if_buffer | `spice/if_buffer.spice` | in_p in_n out_p out_n ib vcc vss |
| bias_ptat | `spice/bias_ptat.spice` | ib_rf ib_lo ib_if vqb vcc vss |
| hagmix | `spice/hagmix.spice` | rf_in lo_in out_p out_n vcc vss |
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
make test           # the measurement tests, then both sign-off runs
make layout         # build/gds/core.gds
make extract        # build/extracted/core.merged.spice
make layout-png     # doc/core_layout.png
make mismatch50     # 50 mismatch samples at slow_hot and fast_cold, into doc/mismatch50.rst
make model          # build/model/hagmix.osdi from model/hagmix.va (OpenVAF)
make sweeps         # RF band, compression and IF sweeps at tt, recorded in doc/data, then make plots
make plots          # the datasheet's curves from doc/data
```

`make mixer` prints the bench's figures and a line for each row that the
nominal run misses, and fails only when the simulation did not run. `make
test` is the test command that CI runs (`.ci/run`): it runs `signoff run` on
`signoff/hagmix.toml` (every row of the specification, with the core
extracted and the other blocks as schematics) and on `signoff/core.toml` (the
drawn core alone: DRC, LVS, extraction and one row). The benches are plain
ngspice decks in `benches/`. Their post step (`python3 -m hagmix.post BENCH`)
reads the waveforms that a run wrote and prints its figures, each computed on
its own by the `hagmix` package.

The model bench (`python3 -m hagmix.model`, decks in `benches/model/`)
compiles `model/hagmix.va` with OpenVAF, fits the model to block runs of the
transistors at the corner judged (the core's AC branch currents, its
switching efficiency driven by the LO balun, the IF path's transimpedance,
the core's large-signal current and the followers' output limit), runs the
model in ngspice, and only then runs one conversion gain of the whole mixer in
transistors to compare. It prints the fitted parameters, `gain_error_db`,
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
