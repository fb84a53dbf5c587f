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

RESULTS_TABLE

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

CI_TIMES
