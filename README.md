# Lomtide

Lomtide is a 2.4 GHz low-noise amplifier IP for the receive front end of a SKY130 radio chip. Two
inductively degenerated cascode stages drive a source follower into 50 ohm. The input device M1 sits in
an isolated p-well (PW1) over deep n-well, with its body tied through res_high_po to a small forward
bias, so the well floats at RF. A current-mirror bias with switched legs sets two modes from the static
pin LOGAIN: high gain and low noise (HG), and low gain at about half the current (LG). In LG three
shunt legs switch on: one across M1's gate makes the gate branch inductive, one at the input absorbs
the wave that the gate refuses and keeps the input matched, and one loads the first stage's drain. In
HG all three are off, and nothing switched or resistive sits in series with the signal. The core (both stages and the bias) is drawn, and every row is judged on its
extracted netlist.

```
 VDD ─────────────────┬───────────────────────┬──────────────────┐
                  Ld1 ∥ RD1                  Ld2                  │
                      │                       RL2                 │
 RFIN ─CIN─A─C1─LG─GL─Rg─G1─[M1/M2]─D1─C2─[M3/M4]─D2─[M5 follower]─RO─C4─ RFOUT
            │        │        │    │     │                          │
        CA─RA─MA   CX─MG      │  S1─LS  RDL─MDL─VDD              M6 sink
                   PW1─RB─VBB    VSS
                            │                                      │
            IREF, LOGAIN ─ lna_bias ─ IB1, VCAS, VBB, IB2 ─── IB3 ──┘
```

Rg is M1's gate resistance, which neither the MOS model nor the extraction holds, carried as poly at
the size that the layout draws. RO is the buffer's output resistor. CA, RA and MA form the input leg,
CX and MG the gate leg and RDL and MDL the drain leg of the low-gain network (doc/lg_network.rst).

## Results

The figures below come from `.ci/run` on a clean clone of commit bb4a4d1 (`signoff run` on each
configuration in signoff/). lna_core is simulated from its Magic extraction; the buffer, the coils and
the top level (CIN, the input and gate legs of the low-gain network, C1, Rg, PW1's diode, the MIM plate
estimates and the wire loads of the routes outside the core) are schematic. signoff prints every row as
"met on the schematic" because part of the circuit is schematic. The two model rows judge the
Verilog-A model (model/lomtide.va), fitted at each corner to that same circuit by the model bench. The
stress rows judge lna_core's schematic with the sa, sb and sd drawn in the GDS against the same netlist
without them, because the extraction carries none. The corners are the five locked ones: tt (1.8 V,
27 C), ss_hot and ss_cold (ss, 1.62 V, 85 and -40 C, passives high), ff_cold (ff, 1.98 V, -40 C,
passives low) and ss_hot_plow (ss, 1.62 V, 85 C, passives low). Every figure assumes VDD and VSS
ideal at the IP's pins, with the RF ports' ground on VSS. With package inductance in VSS, or in VDD
without decoupling at the pin, high gain loses its match and can oscillate (Lomtide datasheet,
Performance). Mismatch rows run 30 fixed-seed samples at tt, and hg_nf_mc_ss_hot_plow at ss_hot_plow.
Both configurations ended in SIGNOFF PASS: signoff/lomtide.toml (34 of 34 rows, 3 of 3 faults) and
signoff/lomtide_core.toml (DRC, LVS, extraction, its row and its fault). The datasheet is
doc/datasheet.rst.

| row | limit | tt | worst | where | unit | from |
|---|---|---|---|---|---|---|
| hg_s21 | at least 13 | 27.1 | 23.7 | ss_hot_plow | dB | extracted core |
| hg_nf | at most 4 | 2.12 | 2.96 | ss_hot_plow | dB | extracted core |
| hg_s11 | at most -10 | -17.9 | -15.8 | ff_cold | dB | extracted core |
| hg_k | at least 1 | 1507 | 1320 | ff_cold |  | extracted core |
| hg_delta | at most 1 | 0.876 | 0.911 | ff_cold |  | extracted core |
| hg_idd | at most 16 | 12.5 | 12.5 | tt | mA | extracted core |
| lg_s11 | at most -10 | -25.5 | -20.8 | ss_hot | dB | extracted core |
| lg_k | at least 1 | 4.96e+05 | 1.63e+05 | ff_cold |  | extracted core |
| lg_delta | at most 1 | 0.848 | 0.895 | ff_cold |  | extracted core |
| lg_idd | at most 7 | 5.98 | 5.98 | tt | mA | extracted core |
| lg_iip3 | at least -6 | 1.18 | -1.79 | ss_cold | dBm | model |
| model_s21 | at most 0.5 | 0.0111 | 0.0209 | ss_cold | dB | model |
| func_tt | at least 13 | 26.3 | 26.3 | tt | dB | extracted core |
| func | at least 13 | 26.3 | 23.1 | ss_hot_plow | dB | extracted core |
| hg_startup | at most 5 | 1.46 | 1.91 | ss_cold | us | extracted core |
| lg_startup | at most 5 | 1.54 | 1.94 | ss_cold | us | extracted core |
| hg_s21_mc | at least 13 | - | 26.2 | tt sample 9 | dB | extracted core |
| hg_nf_mc | at most 4 | - | 2.15 | tt sample 19 | dB | extracted core |
| hg_s11_mc | at most -10 | - | -17.7 | tt sample 14 | dB | extracted core |
| lg_s11_mc | at most -10 | - | -25.4 | tt sample 22 | dB | extracted core |
| hg_idd_mc | at most 16 | - | 13.4 | tt sample 21 | mA | extracted core |
| lg_idd_mc | at most 7 | - | 6.48 | tt sample 16 | mA | extracted core |
| hg_nf_typ (stretch) | at most 3.2 | 2.12 | 2.12 | tt | dB | extracted core |
| hg_ripple (stretch) | at most 1 | 0.344 | 0.47 | ss_cold | dB | extracted core |
| hg_s22 | at most -10 | -16.7 | -12.2 | ff_cold | dB | extracted core |
| lg_s22 | at most -10 | -17.4 | -14.5 | ss_hot | dB | extracted core |
| body_bias | at most 0.3 | 0.21 | 0.236 | ss_hot | V | extracted core |
| rfin_dc_hg | at most 10 | 0.41 | 0.796 | ss_hot | nA | extracted core |
| rfin_dc_lg | at most 10 | 0.424 | 0.796 | ss_hot | nA | extracted core |
| lg_gate_cut | at least 10 | 16.6 | 15.8 | ss_hot_plow | dB | extracted core |
| mode_step_to_lg | at most 1 | 0.416 | 0.524 | ss_hot | us | extracted core |
| mode_step_to_hg | at most 1 | 0.443 | 0.57 | ss_hot | us | extracted core |
| hg_nf_mc_ss_hot_plow | at most 4 | - | 3.00 | ss_hot_plow sample 19 | dB | extracted core |
| stress_m1 | at most 5 | 0.172 | 0.48 | ff_cold | % | core schematic with drawn stress |
| stress_m3 | at most 5 | 0.143 | 0.256 | ff_cold | % | core schematic with drawn stress |
| stress_bias | at most 5 | 0.0667 | 0.517 | ss_hot | % | core schematic with drawn stress |
| core_hg_idd (lna_core alone) | at most 11 | 8.59 | 9.31 | ff_cold | mA | extracted core |

Rows from hg_s22 down are the project's own, for rules of the plan. core_hg_idd runs in
signoff/lomtide_core.toml at tt, ss_hot and ff_cold only. The drawn core is 29879 um2 (200 x 149.4 um).
The aims of the design are met in this run: high-gain NF of at most 3.3 dB at ss_hot_plow over 30
samples (3.00 dB worst), high-gain S11 of -13 dB or better at every corner (-15.8 dB at ff_cold) and
low-gain S11 of -13 dB or better (-20.8 dB at ss_hot).

## Pins

| pin | direction | description |
|---|---|---|
| RFIN | in | RF input, 50 ohm, DC blocked in both modes |
| RFOUT | out | RF output into a 50 ohm load, DC blocked |
| VDD | supply | 1.62 to 1.98 V, ideal at the pin |
| VSS | supply | ground and substrate, and the RF ports' reference, ideal at the pin |
| IREF | in | 100 uA reference current sourced into the pin |
| LOGAIN | in | static mode: 0 or open selects high gain, 1 selects low gain |

## Blocks

| cell | file | contents |
|---|---|---|
| lomtide | cells/lomtide.spice | top level: CIN, the low-gain input and gate legs, C1, the four coils, Rg, lna_core, lna_buffer, MIM plate estimates, PW1's diode to the deep n-well, wire loads of the routes outside the core |
| lna_core | cells/lna_core.spice | the drawn core: input stage, interstage and bias |
| lna_stage1 | cells/lna_stage1.spice | M1 in PW1 with its body resistor, cascode M2, replica with its own cascode, RG1, RD1, the low-gain drain leg |
| lna_stage2 | cells/lna_stage2.spice | C2, M3 with its cascoded replica and RG2, cascode M4, shunt-peak resistor RL2 |
| lna_bias | cells/lna_bias.spice | reference mirror, switched legs, VCAS, the body bias VBB, mode inverters and pull-down |
| lna_buffer | cells/lna_buffer.spice | follower M5, sink M6 with its switched leg, output resistor RO, output coupling C4 |
| coil | cells/coil.spice | lumped coil with Q = 12 at 2.45 GHz and aluminium's temperature coefficient |

The layout of lna_core is drawn by layout/lna_core.py, which joins layout/stage1.py, layout/stage2.py
and layout/bias.py; layout/draw.py holds the shapes and the MOS drawing. doc/lna_core.rst describes it,
and doc/lna_core.png shows it (`make picture`).

![lna_core](doc/lna_core.png)

Design notes are in doc/: the datasheet (datasheet.rst, with its plots in doc/plots, made by
doc/plots.py from the CI run's folders), the low-gain network and its hand calculation
(lg_network.rst), the Verilog-A model and its fit (model.rst), the review table (design_review.rst),
the failures met on the way (failures.rst), the layout (lna_core.rst) and the crossings
(crossings.rst).

## Use

From the repository root:

| command | what it does |
|---|---|
| `make layout` | draws lna_core into build/gds/lna_core.gds and prints the gate resistance and PW1 diode that the top level carries, each device's sa, sb and sd, and the resistance of the tagged current paths |
| `make signoff` | builds the gm/ID tables and the layout, runs `signoff run` on every configuration in signoff/, prints the results tables |
| `make test` | builds the layout, runs the measurement and layout tests (pytest), then the same sign-off |
| `make sim BENCH=noise CORNER=ss_hot_plow` | one bench at one corner on the extracted core, while designing |
| `make picture` | renders doc/lna_core.png from the built GDS with KLayout's Python module (`$PYTHON_EXE`) |
| `make crossings` | sparam, noise, startup, bias_op and a start-up with LOGAIN open at the four crossings, outside CI; logs in build/crossings |
| `make model` | compiles model/lomtide.va with OpenVAF into build/model/lomtide.osdi |
| `make iip3 CORNER=ss_cold MODE=lg` | the transistors' two-tone IIP3 at one corner, one mode a run (both modes unless MODE is given), outside CI (build/iip3-CORNER-MODE) |
| `make noise-budget` | the HG noise factor split by group at tt and ss_hot_plow, on lna_core's schematic beside its extraction, with the flicker share, outside CI |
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
| model | model/fit.py (command) | the transistors' S-parameters, noise and stepped compression in both modes, the fit, then the compiled model: lg_iip3_dbm, hg_iip3_dbm, s21_error_db, NF of model and transistors, the off switches' lowest node voltage, LG HD2 and HD3 at -12 dBm (doc/model.rst) |
| two_tone | benches/two_tone.sp | the transistors' two-tone IIP3, one mode a run (`--at lgmode=1` for LG); `make iip3` only |
| lg_network | benches/lg_network.sp | S11 and S21 in both modes and M1's gate-swing cut, small signal; run with `--schematic` while designing the low-gain network (doc/lg_network.rst); no row reads it |
| noise_budget | benches/noise_budget.sp | HG noise factor by group at 2.45 GHz and the flicker share; `make noise-budget` only |
| stress | lomtide/stress.py (command) | lna_core's schematic with the drawn sa, sb and sd and without them, one operating point a mode: M1's, M3's and each bias output's current and its change |
| block_current | benches/block_current.sp | supply current of each block in both modes; no row reads it |

| fault | patch | caught by |
|---|---|---|
| buffer sink ratio | tests/faults/buffer_sink_ratio.patch | hg_idd |
| n-well ring around PW1 narrowed to 1.2 um | tests/faults/pw1_ring_narrow.patch | drc (nwell.6) |
| lna_core's LOGAIN input tied to VSS at the top level | tests/faults/core_mode_tied_low.patch | lg_idd (the start-up bench at tt) |
| MR back on a two-finger diffusion of its own at M1's array end (layout and schematic, DRC and LVS clean) | tests/faults/replica_own_diffusion.patch | stress_m1 |

## CI time

The CI run of commit bb4a4d1 took 7 min 21 s of wall time on 8 cores and 45.5 min of CPU (2614 s user
and 118 s system time of .ci/run, from `/usr/bin/time`), against 41 min 16 s and 152 min for commit
3387547. The spec check of signoff/lomtide.toml took 314 s and its faults check 21 s.

Each bench's time below is one run at tt pinned to two cores (`taskset -c 6,7 signoff sim
signoff/lomtide.toml BENCH --corner tt --samples 0`, and cores 0 and 1 for the model bench), with other
work on the remaining cores. It is wall time with the run's own extraction of lna_core (6.5 s), which
`signoff run` does once for all benches. The CPU column takes the extraction
off and multiplies by the runs of one CI run, faults included. Each bench's `minutes` is about three
times its two-core time, rounded up to a whole minute.

| bench | two-core time, this circuit | two-core time, commit e84d068 | runs in CI | CPU-minutes in CI | minutes |
|---|---|---|---|---|---|
| sparam | 12.7 s | 10.3 s | 35 (5 corners, 30 samples) | 3.6 | 1 |
| noise | 10.6 s | 8.9 s | 65 (5 corners, 30 samples at tt and at ss_hot_plow) | 4.4 | 1 |
| startup | 25.0 s | 60.0 s | 37 (5 corners, 30 samples, 2 faults) | 11.4 | 2 |
| tran | 127 s | 374 s | 5 | 10.0 | 7 |
| model | 96 s (140 s of CPU in two processes) | 573 s | 5 | 11.1 | 5 |
| stress | 2.3 s | 2.5 s | 10 (5 corners, 5 for the layout fault) | 0.4 | 1 |
| core_idd (signoff/lomtide_core.toml) | 22 s | not timed | 3 | 0.8 | 2 |
| benches in all | | | | 41.7 | |
| builds, DRC, LVS, extraction, pytest, packages | | | | 3.8 | |
| whole CI run (measured) | | | | 45.5 | |

The whole run needs about 23 minutes on a two-core machine (45.5 CPU-minutes over two cores, since
every bench runs one thread but the model bench's two stepped tones). The startup bench now lets
ngspice take steps of up to 10 ns, where the 2 ns print step had capped them, and the tran bench
leaves its step to the error control with a 2 ns cap in the stretches without a tone; both comments
give the figures that moved. The mode fault is judged on lg_idd from the start-up bench at tt instead
of refitting the model at every corner.
