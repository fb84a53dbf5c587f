# Lomtide

Lomtide is a 2.4 GHz low-noise amplifier IP for the receive front end of a SKY130 radio chip. Two
inductively degenerated cascode stages drive a source follower into 50 ohm. The input device M1 sits in
an isolated p-well (PW1) over deep n-well, with its body tied through res_high_po to a small forward
bias, so the well floats at RF. A current-mirror bias with switched legs sets two modes from the static
pin LOGAIN: high gain and low noise (HG), and low gain at about half the current (LG), where a switched
resistive attenuator ahead of M1 and a steering device at M1's cascode take the gain out while the
input stays matched.

```
 VDD ─────────────────┬───────────────────────┬──────────────────┐
                  Ld1 ∥ RD1                  Ld2                  │
                      │                       RL2                 │
 RFIN ─CIN─[atten]─C1─LG─G1─[M1/M2]─D1─C2─[M3/M4]─D2─[M5 follower]─C4─ RFOUT
                            │    │                                 │
                  PW1─RB─VBB   S1─LS─VSS                        M6 sink
                            │                                      │
            IREF, LOGAIN ─ lna_bias ─ IB1, VCAS, IB2 ─────── IB3 ───┘
```

## Results

Every figure below is from the schematic (transistors with junction areas and estimated wire loads;
no layout is extracted yet). They come from one `signoff run signoff/lomtide.toml` in `.ci/run` on a
clean clone of commit 2f6636b, at the four locked corners (tt: 1.8 V, 27 C; ss_hot: ss, 1.62 V, 85 C,
passives high; ss_cold: ss, 1.62 V, -40 C, passives high; ff_cold: ff, 1.98 V, -40 C, passives low) and
30 fixed-seed mismatch samples at tt. Rows below the stretch rows are the project's own, for rules of
the plan. The verdict was SIGNOFF OPEN: the two model rows are not measured because the Verilog-A model
is not built yet, and they stand in signoff/pending.

| row | limit | tt | worst | where | unit |
|---|---|---|---|---|---|
| hg_s21 | at least 13 | 24.1 | 24.1 | tt | dB |
| hg_nf | at most 4 | 2.47 | 3.30 | ss_hot | dB |
| hg_s11 | at most -10 | -14.2 | -12.9 | ss_hot | dB |
| hg_k | at least 1 | 677 | 548 | ff_cold |  |
| hg_delta | at most 1 | 0.933 | 0.951 | ff_cold |  |
| hg_idd | at most 16 | 12.6 | 12.6 | tt | mA |
| lg_s11 | at most -10 | -15.1 | -13.0 | ss_hot | dB |
| lg_k | at least 1 | 2.15e+05 | 1.49e+05 | ff_cold |  |
| lg_delta | at most 1 | 0.751 | 0.823 | ff_cold |  |
| lg_idd | at most 7 | 6.21 | 6.21 | tt | mA |
| lg_iip3 | at least -6 | - | - | not built yet | dBm |
| model_s21 | at most 0.5 | - | - | not built yet | dB |
| func_tt | at least 13 | 24.1 | 24.1 | tt | dB |
| func | at least 13 | 24.1 | 24.1 | tt | dB |
| hg_startup | at most 5 | 1.12 | 1.69 | ss_cold | us |
| lg_startup | at most 5 | 1.39 | 1.65 | ss_cold | us |
| hg_s21_mc | at least 13 | - | 23.0 | tt sample 20 | dB |
| hg_nf_mc | at most 4 | - | 2.56 | tt sample 20 | dB |
| hg_s11_mc | at most -10 | - | -13.6 | tt sample 8 | dB |
| lg_s11_mc | at most -10 | - | -15.0 | tt sample 14 | dB |
| hg_idd_mc | at most 16 | - | 13.3 | tt sample 8 | mA |
| lg_idd_mc | at most 7 | - | 6.64 | tt sample 8 | mA |
| hg_nf_typ (stretch) | at most 3.2 | 2.47 | 2.47 | tt | dB |
| hg_ripple (stretch) | at most 1 | 0.161 | 0.179 | ss_cold | dB |
| body_bias | at most 0.3 | 0.207 | 0.236 | ss_hot | V |
| rfin_dc_hg | at most 10 | 0.00123 | 0.00279 | ff_cold | nA |
| rfin_dc_lg | at most 10 | 0.00123 | 0.00123 | tt | nA |
| lg_gate_cut | at least 10 | 11.1 | 11.1 | tt | dB |
| mode_step_to_lg | at most 1 | 0.57 | 0.666 | ss_cold | us |
| mode_step_to_hg | at most 1 | 0.553 | 0.662 | ss_hot | us |

Other figures of the same run, with no limit of their own:

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| HG S21 at 2.45 GHz (dB) | 24.2 | 24.4 | 28.0 | 25.4 |
| HG transient gain, -40 dBm tone (dB) | 24.1 | 24.2 | 27.8 | 25.3 |
| LG S21 at 2.45 GHz (dB) | -8.4 | -9.6 | -4.0 | -4.4 |
| LG transient gain, -40 dBm (dB) | -8.4 | -9.5 | -4.0 | -4.4 |
| LG gain drop from -40 to -12 dBm (dB) | 0.03 | 0.01 | 0.19 | 0.33 |
| HG supply current (mA) | 12.6 | 12.3 | 12.6 | 13.7 |
| LG supply current (mA) | 6.21 | 6.01 | 6.09 | 6.78 |

The LG compression figures are transistor transients, not the specification's IIP3, which is judged
on the model.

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
| lomtide | cells/lomtide.spice | top level: input DC block, low-gain attenuator, C1, the four coils, core, buffer, estimated wire loads |
| lna_core | cells/lna_core.spice | the core to be drawn: input stage, interstage and bias |
| lna_stage1 | cells/lna_stage1.spice | M1 in PW1 with its body resistor, cascode M2, replica with its own cascode, RG1, RD1, low-gain steering |
| lna_stage2 | cells/lna_stage2.spice | C2, M3 with its cascoded replica and RG2, cascode M4, shunt-peak resistor RL2 |
| lna_bias | cells/lna_bias.spice | reference mirror, switched legs, VCAS, the body bias VBB, mode inverters and pull-down |
| lna_buffer | cells/lna_buffer.spice | follower M5, sink M6 with its switched leg, output coupling C4 |
| coil | cells/coil.spice | lumped coil with Q = 12 at 2.45 GHz and aluminium's temperature coefficient |

Design notes are in doc/: the review table (design_review.rst) and the failures met on the way
(failures.rst).

## Use

Two commands, from the repository root:

| command | what it does |
|---|---|
| `make signoff` | builds the gm/ID tables, runs `signoff run` on every configuration in signoff/, prints the results table |
| `make test` | runs the measurement code's tests (pytest), then the same sign-off |

`make test` is the test command that CI runs (`.ci/run`). While designing, `make sim BENCH=noise CORNER=ss_hot`
runs one bench at one corner.

The project needs `signoff`, the sign-off command installed on the machines (it is not part of this
repository), together with ngspice 45 and the sky130A kit under `$PDK_ROOT`. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending, which CI prints. The Python measurement code needs numpy, scipy and scikit-rf, which
.ci/run installs.

## Verification

The locked rows and corners are in signoff/lomtide.limits.toml. signoff/lomtide.toml adds the benches,
the planted fault and rows of our own for the plan's rules (PW1's forward bias, DC into RFIN, the
low-gain gate-swing cut, the mode-step settle time).

| bench | deck | figures |
|---|---|---|
| sparam | benches/sparam.sp | S21, S11, S22, K and delta in both modes, 0.1 to 10 GHz |
| noise | benches/noise.sp | NF at 2.45 GHz from .noise, source and load noiseless |
| startup | benches/startup.sp | supply current, settle time, body voltage and forward bias, mode-step settle, DC into RFIN |
| tran | benches/tran.sp | transient gain of a -40 dBm tone in HG, LG gain at -40 and -12 dBm, LG gate-swing cut |
| bias_op | benches/bias_op.sp | the bias block alone: output currents, VCAS, VBB, mode levels, open-pin level; no row reads it, so `signoff run` skips it and `make sim BENCH=bias_op` runs it |

## CI time

The CI run of commit 2f6636b took 1 min 49 s of wall time on 8 cores (10 min 21 s of CPU). The times
below are the wall time of each ngspice run with its measurement, read from the run folders' file
times while eight runs shared the cores; a lone tran run takes about 21 s.

| bench | runs | s per run | s in all |
|---|---|---|---|
| sparam | 4 corners + 30 samples | 0.8 | 29 |
| noise | 4 corners + 30 samples | 0.6 | 22 |
| startup | 4 corners + 30 samples | 10 | 335 |
| tran | 4 corners | 51 | 202 |
| faults (startup at tt for hg_idd) | 1 | 10 | 10 |

pytest takes 3 s and the gm/ID tables about 10 s.
