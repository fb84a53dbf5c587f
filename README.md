# Lomtide

Lomtide is a 2.4 GHz low-noise amplifier IP for the receive front end of a SKY130 radio chip. Two
inductively degenerated cascode stages drive a source follower into 50 ohm. The input device M1 sits in
an isolated p-well (PW1) over deep n-well, with its body tied through res_high_po to a small forward
bias, so the well floats at RF. A current-mirror bias with switched legs sets two modes from the static
pin LOGAIN: high gain and low noise (HG), and low gain at about half the current (LG), where a switched
resistive attenuator ahead of M1 and a steering device at M1's cascode take the gain out while the
input stays matched. The core (both stages and the bias) is drawn, and every row is judged on its
extracted netlist.

```
 VDD ─────────────────┬───────────────────────┬──────────────────┐
                  Ld1 ∥ RD1                  Ld2                  │
                      │                       RL2                 │
 RFIN ─CIN─[atten]─C1─LG─Rg─G1─[M1/M2]─D1─C2─[M3/M4]─D2─[M5 follower]─RO─C4─ RFOUT
                            │    │                                 │
                  PW1─RB─VBB   S1─LS─VSS                        M6 sink
                            │                                      │
            IREF, LOGAIN ─ lna_bias ─ IB1, VCAS, VBB, IB2 ─── IB3 ──┘
```

Rg is M1's gate resistance, which neither the MOS model nor the extraction holds, carried as poly at
the size that the layout draws. RO is the buffer's output resistor.

## Results

The figures below come from `.ci/run` on a clean clone of commit 440d3ed (`signoff run` on each
configuration in signoff/). The circuit is that of 2a788eb and 37b72e9, whose CI runs gave the same
transistor figures. lna_core is simulated from its Magic extraction (289 MOS devices and 2393 fF of
wiring); the buffer, the coils and the top level (CIN, the attenuator, C1, Rg, the MIM plate and PW1
well estimates, and the wire loads of the routes outside the core) are schematic. signoff prints every
row as "met on the schematic" because part of the circuit is schematic. The two model rows judge the
Verilog-A model (model/lomtide.va), fitted at each corner to that same circuit by the model bench. The
corners are the five locked ones: tt (1.8 V, 27 C), ss_hot and ss_cold (ss, 1.62 V, 85 and -40 C,
passives high), ff_cold (ff, 1.98 V, -40 C, passives low) and ff_hot (ff, 1.62 V, 85 C, passives low).
Mismatch rows run 30 fixed-seed samples at tt. Both configurations ended in SIGNOFF PASS:
signoff/lomtide.toml (30 of 30 rows, 2 of 2 faults) and signoff/lomtide_core.toml (DRC, LVS,
extraction, its row and its fault). The datasheet is doc/datasheet.rst.

| row | limit | tt | worst | where | unit | from |
|---|---|---|---|---|---|---|
| hg_s21 | at least 13 | 23.9 | 17.8 | ff_hot | dB | extracted core |
| hg_nf | at most 4 | 2.70 | 3.80 | ff_hot | dB | extracted core |
| hg_s11 | at most -10 | -13.4 | -12.6 | ss_cold | dB | extracted core |
| hg_k | at least 1 | 1450 | 1150 | ff_cold |  | extracted core |
| hg_delta | at most 1 | 0.877 | 0.913 | ff_cold |  | extracted core |
| hg_idd | at most 16 | 12.7 | 12.7 | tt | mA | extracted core |
| lg_s11 | at most -10 | -13.7 | -11.8 | ss_hot | dB | extracted core |
| lg_k | at least 1 | 4.61e+05 | 1.88e+05 | ff_cold |  | extracted core |
| lg_delta | at most 1 | 0.710 | 0.791 | ff_cold |  | extracted core |
| lg_idd | at most 7 | 6.26 | 6.26 | tt | mA | extracted core |
| lg_iip3 | at least -6 | 3.34 | 0.770 | ff_cold | dBm | model |
| model_s21 | at most 0.5 | 0.0025 | 0.0035 | ss_cold | dB | model |
| func_tt | at least 13 | 23.5 | 23.5 | tt | dB | extracted core |
| func | at least 13 | 23.5 | 17.5 | ff_hot | dB | extracted core |
| hg_startup | at most 5 | 1.17 | 1.61 | ss_cold | us | extracted core |
| lg_startup | at most 5 | 1.45 | 1.72 | ss_cold | us | extracted core |
| hg_s21_mc | at least 13 | - | 23.1 | tt sample 18 | dB | extracted core |
| hg_nf_mc | at most 4 | - | 2.74 | tt sample 16 | dB | extracted core |
| hg_s11_mc | at most -10 | - | -13.1 | tt sample 27 | dB | extracted core |
| lg_s11_mc | at most -10 | - | -13.6 | tt sample 14 | dB | extracted core |
| hg_idd_mc | at most 16 | - | 13.3 | tt sample 28 | mA | extracted core |
| lg_idd_mc | at most 7 | - | 6.70 | tt sample 28 | mA | extracted core |
| hg_nf_typ (stretch) | at most 3.2 | 2.70 | 2.70 | tt | dB | extracted core |
| hg_ripple (stretch) | at most 1 | 0.336 | 0.390 | ss_cold | dB | extracted core |
| hg_s22 | at most -10 | -16.7 | -12.1 | ff_cold | dB | extracted core |
| lg_s22 | at most -10 | -17.5 | -14.6 | ss_hot | dB | extracted core |
| body_bias | at most 0.3 | 0.212 | 0.241 | ss_hot | V | extracted core |
| rfin_dc_hg | at most 10 | 0.074 | 0.429 | ss_hot | nA | extracted core |
| rfin_dc_lg | at most 10 | 0.074 | 0.429 | ss_hot | nA | extracted core |
| lg_gate_cut | at least 10 | 11.3 | 10.8 | ff_hot | dB | extracted core |
| mode_step_to_lg | at most 1 | 0.604 | 0.704 | ss_cold | us | extracted core |
| mode_step_to_hg | at most 1 | 0.555 | 0.667 | ss_hot | us | extracted core |
| core_hg_idd (lna_core alone) | at most 11 | 8.73 | 9.95 | ff_cold | mA | extracted core |

Rows from hg_s22 down are the project's own, for rules of the plan. core_hg_idd runs in
signoff/lomtide_core.toml at tt, ss_hot and ff_cold only. The drawn core is 30083 um2 (200 x 150.4 um).

The same circuit with lna_core as its schematic (one `signoff sim --schematic` run a bench and corner at
commit fdd0ce1, no mismatch) shows what the layout costs:

| row | schematic, tt | extracted, tt | schematic, worst | extracted, worst |
|---|---|---|---|---|
| hg_s21 (dB) | 24.9 | 23.9 | 18.8 (ff_hot) | 17.8 (ff_hot) |
| hg_nf (dB) | 2.54 | 2.70 | 3.56 (ff_hot) | 3.80 (ff_hot) |
| hg_s11 (dB) | -15.2 | -13.4 | -13.3 (ss_hot) | -12.6 (ss_cold) |
| lg_s11 (dB) | -13.4 | -13.7 | -11.6 (ss_hot) | -11.8 (ss_hot) |
| hg_s22 (dB) | -16.6 | -16.7 | -12.1 (ff_cold) | -12.1 (ff_cold) |
| func (dB) | 24.7 | 23.5 | 18.6 (ff_hot) | 17.5 (ff_hot) |
| lg_gate_cut (dB) | 11.6 | 11.3 | 11.2 (ff_hot) | 10.8 (ff_hot) |
| hg_idd (mA) | 12.7 | 12.7 | - | - |
| lg_idd (mA) | 6.28 | 6.26 | - | - |
| hg_startup (us) | 1.12 | 1.17 | 1.70 (ss_cold) | 1.61 (ss_cold) |
| body_bias (V) | 0.208 | 0.212 | 0.238 (ss_hot) | 0.241 (ss_hot) |
| hg_ripple, stretch (dB) | 0.088 | 0.336 | 0.099 (ss_cold) | 0.390 (ss_cold) |

Other figures of the same run, with no limit of their own:

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| HG S21 at 2.45 GHz (dB) | 24.1 | 23.7 | 27.6 | 26.0 | 18.0 |
| HG transient gain, -40 dBm tone (dB) | 23.5 | 23.0 | 26.8 | 25.5 | 17.5 |
| LG S21 at 2.45 GHz (dB) | -10.9 | -13.6 | -6.58 | -3.47 | -14.6 |
| LG transient gain, -40 dBm (dB) | -10.9 | -13.6 | -6.64 | -3.50 | -14.6 |
| LG gain at -40 dBm less LG gain at -12 dBm (dB) | -0.12 | -0.16 | -0.17 | 0.38 | 0.01 |
| HG NF, highest over 2.4 to 2.5 GHz (dB) | 2.75 | 3.72 | 1.95 | 1.69 | 3.85 |
| HG supply current (mA) | 12.7 | 12.2 | 12.4 | 13.9 | 12.6 |
| LG supply current (mA) | 6.26 | 5.98 | 6.02 | 6.88 | 6.54 |
| PW1 in HG (V) | 0.203 | 0.232 | 0.216 | 0.172 | 0.181 |

| HG IIP3, model (dBm) | -19.4 | -20.4 | -23.7 | -21.0 | -14.3 |
| LG IIP3, model (dBm) | 3.34 | 2.87 | 1.07 | 0.77 | 6.49 |
| LG HD2 at -12 dBm, transistors (dBc) | -14.1 | -16.4 | -12.4 | -11.3 | -15.9 |
| bypass switch clipping at node A (V) | 0.489 | 0.444 | 0.533 | 0.513 | 0.441 |

The LG compression figures are transistor transients, not the specification's IIP3, which is judged
on the model. A negative drop is a small gain expansion. The transistors' two-tone test at tt
(`make iip3` on the sources of 8dd1c2a) gave an IIP3 of -19.5 dBm in HG and +3.2 dBm in LG, beside
the model's -19.4 and +3.3 dBm. The crossings (the passives turned against
the transistors, and a cold start with LOGAIN open) are in doc/crossings.rst.

## Pins

| pin | direction | description |
|---|---|---|
| RFIN | in | RF input, 50 ohm, DC blocked in both modes |
| RFOUT | out | RF output into a 50 ohm load, DC blocked |
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground and substrate |
| IREF | in | 100 uA reference current sourced into the pin |
| LOGAIN | in | static mode: 0 or open selects high gain, 1 selects low gain |

## Blocks

| cell | file | contents |
|---|---|---|
| lomtide | cells/lomtide.spice | top level: CIN, the low-gain attenuator, C1, the four coils, Rg, lna_core, lna_buffer, MIM plate estimates, PW1's diode to the deep n-well, wire loads of the routes outside the core |
| lna_core | cells/lna_core.spice | the drawn core: input stage, interstage and bias |
| lna_stage1 | cells/lna_stage1.spice | M1 in PW1 with its body resistor, cascode M2, replica with its own cascode, RG1, RD1, low-gain steering |
| lna_stage2 | cells/lna_stage2.spice | C2, M3 with its cascoded replica and RG2, cascode M4, shunt-peak resistor RL2 |
| lna_bias | cells/lna_bias.spice | reference mirror, switched legs, VCAS, the body bias VBB, mode inverters and pull-down |
| lna_buffer | cells/lna_buffer.spice | follower M5, sink M6 with its switched leg, output resistor RO, output coupling C4 |
| coil | cells/coil.spice | lumped coil with Q = 12 at 2.45 GHz and aluminium's temperature coefficient |

The layout of lna_core is drawn by layout/lna_core.py, which joins layout/stage1.py, layout/stage2.py
and layout/bias.py; layout/draw.py holds the shapes and the MOS drawing. doc/lna_core.rst describes it,
and doc/lna_core.png shows it (`make picture`).

![lna_core](doc/lna_core.png)

Design notes are in doc/: the datasheet (datasheet.rst, with its plots in doc/plots, made by
doc/plots.py from the CI run's folders), the Verilog-A model and its fit (model.rst), the review table
(design_review.rst), the failures met on the way (failures.rst), the layout (lna_core.rst) and the
crossings (crossings.rst).

## Use

From the repository root:

| command | what it does |
|---|---|
| `make layout` | draws lna_core into build/gds/lna_core.gds and prints the gate resistance and PW1 diode that the top level carries, each device's sa, sb and sd, and the resistance of the tagged current paths |
| `make signoff` | builds the gm/ID tables and the layout, runs `signoff run` on every configuration in signoff/, prints the results tables |
| `make test` | builds the layout, runs the measurement and layout tests (pytest), then the same sign-off |
| `make sim BENCH=noise CORNER=ff_hot` | one bench at one corner on the extracted core, while designing |
| `make picture` | renders doc/lna_core.png from the built GDS with KLayout's Python module (`$PYTHON_EXE`) |
| `make crossings` | sparam, noise, startup, bias_op and a start-up with LOGAIN open at the four crossings, outside CI; logs in build/crossings |
| `make model` | compiles model/lomtide.va with OpenVAF into build/model/lomtide.osdi |
| `make iip3` | the transistors' two-tone IIP3 in both modes at tt, outside CI (build/iip3) |
| `make noise-budget` | the HG noise factor split by contributor at tt, ss_hot and ff_hot, with the flicker share, outside CI |
| `make views` | Touchstone files of the whole IP (extracted core) in both modes at every corner, in build/views |
| `make plots` | the datasheet's plots in doc/plots from the run folders of the last `make signoff` (needs matplotlib) |

`make test` is the test command that CI runs (`.ci/run`). The project needs `signoff`, the sign-off
command installed on the machines (it is not part of this repository), with ngspice 45, OpenVAF, Magic,
netgen and KLayout's Python module, and the sky130A kit under `$PDK_ROOT`. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending, which CI prints. The Python code needs numpy, scipy, scikit-rf and gdstk, which .ci/run
installs, and matplotlib 3.11.2 for `make plots`, which CI does not run.

## Verification

The locked rows and corners are in signoff/lomtide.limits.toml. signoff/lomtide.toml adds the benches,
the layout key of lna_core, the model bench, the stress bench, the planted faults and rows of our own
for the plan's rules. Magic's extraction writes no sa, sb or sd, so no extracted run sees the stress
terms of the kit's MOS models. The stress bench stands in: it simulates lna_core's schematic under the
cell names lna_core_lod and lna_core_plain, which no configuration lists, with the distances that
layout/measure.py reads from the GDS and without them. signoff/pending holds this as its one row, whose
reason starts with 'tool:'.
signoff/lomtide_core.toml (kind analog) checks the drawn core alone: DRC in the kit's KLayout deck and
Magic, LVS in netgen, the extraction, the core's own HG supply current at tt, ss_hot and ff_cold, and
the planted layout fault.

| bench | deck | figures |
|---|---|---|
| sparam | benches/sparam.sp | S21, S11, S22, K and delta in both modes, 0.1 to 10 GHz |
| noise | benches/noise.sp | NF at 2.45 GHz from .noise, source and load noiseless |
| startup | benches/startup.sp | supply current and settle time after a cold ramp, mode-step settle times, body voltage and forward bias, DC into RFIN; 12.5 us a mode |
| tran | benches/tran.sp | transient gain of a -40 dBm tone in HG, LG gain at -40 and -12 dBm, LG gate-swing cut; steps of 50 ps at most |
| core_idd | benches/core_idd.sp | lna_core alone with bench-side coils and loads: HG supply current |
| bias_op | benches/bias_op.sp | the bias block alone: output currents, VCAS, VBB, mode levels, open-pin level; no row reads it, so `signoff run` skips it |
| startup_open | benches/startup_open.sp | cold start with LOGAIN open; run by `make crossings` only |
| model | model/fit.py (command) | the transistors' S-parameters, noise and stepped compression in both modes, the fit, then the compiled model: lg_iip3_dbm, hg_iip3_dbm, s21_error_db, NF of model and transistors, the bypass switch's clipping level, LG HD2 and HD3 at -12 dBm (doc/model.rst) |
| two_tone | benches/two_tone.sp | the transistors' two-tone IIP3 in both modes; `make iip3` only |
| noise_budget | benches/noise_budget.sp | HG noise factor by contributor at 2.45 GHz and the flicker share; `make noise-budget` only |
| stress | lomtide/stress.py (command) | lna_core's schematic with the drawn sa, sb and sd and without them, one operating point a mode: M1's, M3's and each bias output's current and its change |
| block_current | benches/block_current.sp | supply current of each block in both modes; no row reads it |

| fault | patch | caught by |
|---|---|---|
| buffer sink ratio | tests/faults/buffer_sink_ratio.patch | hg_idd |
| n-well ring around PW1 narrowed to 1.2 um | tests/faults/pw1_ring_narrow.patch | drc (nwell.6) |
| lna_core's LOGAIN input tied to VSS at the top level | tests/faults/core_mode_tied_low.patch | lg_iip3 (model fitted with the slip) |
| MR back on a two-finger diffusion of its own at M1's array end (layout and schematic, DRC and LVS clean) | tests/faults/replica_own_diffusion.patch | stress_m1 |

## CI time

The CI run of commit 440d3ed took 16 min 44 s of wall time on 8 cores (86 min of CPU). The spec check
of signoff/lomtide.toml took 473 s and its faults check 475 s, one after the other. The times below are
the wall time of each run with its measurement, read from the run folders' file times while up to eight
runs shared the cores.

| bench | runs | s per run | s in all |
|---|---|---|---|
| sparam | 5 corners + 30 samples | 3.1 | 109 |
| noise | 5 corners + 30 samples | 1.5 | 54 |
| startup | 5 corners + 30 samples | 32 | 1117 |
| tran | 5 corners | 191 | 957 |
| model | 5 corners | 271 (318 at ss_cold) | 1356 |
| core_idd | 3 corners | 5 | 14 |
| buffer fault (startup at tt for hg_idd) | 1 | 30 | 30 |
| model fault (model bench at every corner for lg_iip3) | 5 | 289 (352 at ff_cold) | 1444 |
| layout fault (DRC of the patched core) | 1 | 11 | 11 |

The model bench's minutes (12) come from a timed `signoff sim` at ss_hot on the extracted core, 4.1 min
beside three other runs; the slowest model run of an earlier CI run (0fc88e0, 20 min 44 s in all) took
445 s. DRC, LVS and the extraction of lna_core take 8, 4 and 4 s. pytest takes 20 s, the layout 3 s and
the gm/ID tables about 10 s.
