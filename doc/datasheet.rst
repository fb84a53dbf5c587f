Lomtide datasheet
=================

Lomtide is a 2.4 GHz low-noise amplifier IP for the receive front end of a SKY130 radio chip. Two
inductively degenerated cascode stages drive a source follower into 50 ohm. The input device M1 sits in
an isolated p-well over deep n-well with its body biased through a resistor, so the well floats at RF.
A current-mirror bias with switched legs sets two modes from the static pin LOGAIN. In high gain (HG)
the amplifier gives its lowest noise, and nothing switched or resistive sits in series with its
input. In low gain (LG) three shunt legs switch on at half the current: a capacitor and switch across
M1's gate turn the gate branch inductive, an input leg absorbs the wave that the gate refuses and keeps
the input matched, and a resistor and pfet load the first stage's drain. Together they take about
38 dB of gain out.

.. code-block:: text

    VDD ─────────────────┬───────────────────────┬──────────────────┐
                     Ld1 ∥ RD1                  Ld2                  │
                         │                       RL2                 │
    RFIN ─CIN─A─C1─LG─GL─Rg─G1─[M1/M2]─D1─C2─[M3/M4]─D2─[M5 follower]─RO─C4─ RFOUT
               │        │        │    │     │                          │
           CA─RA─MA   CX─MG      │  S1─LS  RDL─MDL─VDD              M6 sink
                      PW1─RB─VBB    VSS
                               │                                      │
               IREF, LOGAIN ─ lna_bias ─ IB1, VCAS, VBB, IB2 ─── IB3 ──┘

The core (lna_core: both stages, the drain leg and the bias) is drawn and extracted. The input and
gate legs, CIN, C1, C4, the buffer and the four coils are schematic, and the coils are lumped with
Q = 12 at 2.45 GHz.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - RFIN
     - in
     - RF input, 50 ohm, DC blocked in both modes
   * - RFOUT
     - out
     - RF output into a 50 ohm load, DC blocked
   * - VDD
     - supply
     - 1.62 to 1.98 V, ideal at the pin
   * - VSS
     - supply
     - ground and substrate, and the RF ports' reference, ideal at the pin
   * - IREF
     - in
     - 100 uA reference current sourced into the pin
   * - LOGAIN
     - in
     - static mode: 0 or open selects high gain, VDD selects low gain

Modes
-----

.. list-table::
   :header-rows: 1

   * - LOGAIN
     - mode
     - supply current, tt
     - S21 at 2.45 GHz, tt
     - NF at 2.45 GHz, tt
   * - 0 or open
     - high gain
     - 12.5 mA
     - 27.3 dB
     - 2.12 dB
   * - VDD
     - low gain
     - 5.98 mA
     - -11.2 dB
     - 21.3 dB (not a row)

A mode change settles within 1 us (see start-up below). LOGAIN must not toggle while the receiver
expects a steady gain.

Performance
-----------

The rows' figures below come from ``.ci/run`` on a clean clone of commit bb4a4d1 (``signoff run
signoff/lomtide.toml``, with the low-gain network of shunt legs). "Extracted core" means lna_core from
its Magic extraction with the buffer, the coils and the top level as schematic. "Model" means the
Verilog-A model fitted at that corner from the same circuit (doc/model.rst). Mismatch rows take 30
fixed-seed samples at tt, and hg_nf_mc_ss_hot_plow at ss_hot_plow. The corners are tt (1.8 V, 27 C),
ss_hot and ss_cold (ss, 1.62 V, 85 and -40 C, passives high), ff_cold (ff, 1.98 V, -40 C, passives
low) and ss_hot_plow (ss, 1.62 V, 85 C, passives low). Every figure holds with VDD and VSS ideal at
the IP's pins and the RF ports' ground on VSS. High gain fails with inductance in VSS shared with the
RF ports' ground, even far less than a bond wire's, and with a bond wire in VDD that has little
decoupling at the pin. Its input match is then lost, and it can oscillate.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - worst
     - at
     - from
   * - hg_s21, HG S21 lowest in band
     - at least 13 dB
     - 27.1
     - 23.7
     - ss_hot_plow
     - extracted core
   * - hg_nf, HG NF at 2.45 GHz
     - at most 4 dB
     - 2.12
     - 2.96
     - ss_hot_plow
     - extracted core
   * - hg_s11, HG S11 highest in band
     - at most -10 dB
     - -17.9
     - -15.8
     - ff_cold
     - extracted core
   * - hg_k, HG Rollett K, 0.1 to 10 GHz
     - at least 1
     - 1507
     - 1320
     - ff_cold
     - extracted core
   * - hg_delta, HG abs(delta)
     - at most 1
     - 0.876
     - 0.911
     - ff_cold
     - extracted core
   * - hg_idd, HG supply current
     - at most 16 mA at tt
     - 12.5
     - 12.5
     - tt
     - extracted core
   * - lg_s11, LG S11 highest in band
     - at most -10 dB
     - -25.5
     - -20.8
     - ss_hot
     - extracted core
   * - lg_k, LG Rollett K
     - at least 1
     - 4.96e+05
     - 1.63e+05
     - ff_cold
     - extracted core
   * - lg_delta, LG abs(delta)
     - at most 1
     - 0.848
     - 0.895
     - ff_cold
     - extracted core
   * - lg_idd, LG supply current
     - at most 7 mA at tt
     - 5.98
     - 5.98
     - tt
     - extracted core
   * - lg_iip3, LG IIP3 at 2.45 GHz
     - at least -6 dBm
     - 1.18
     - -1.79
     - ss_cold
     - model
   * - model_s21, model against transistors, S21 at 2.45 GHz
     - at most 0.5 dB
     - 0.0111
     - 0.0209
     - ss_cold
     - model
   * - func_tt, HG transient gain, -40 dBm tone
     - at least 13 dB at tt
     - 26.3
     - 26.3
     - tt
     - extracted core
   * - func, the same at every corner
     - at least 13 dB
     - 26.3
     - 23.1
     - ss_hot_plow
     - extracted core
   * - hg_startup, HG settling after a cold ramp
     - at most 5 us
     - 1.46
     - 1.91
     - ss_cold
     - extracted core
   * - lg_startup, LG settling after a cold ramp
     - at most 5 us
     - 1.54
     - 1.94
     - ss_cold
     - extracted core
   * - hg_s21_mc, 30 samples
     - at least 13 dB
     - -
     - 26.2
     - tt sample 9
     - extracted core
   * - hg_nf_mc, 30 samples
     - at most 4 dB
     - -
     - 2.15
     - tt sample 19
     - extracted core
   * - hg_s11_mc, 30 samples
     - at most -10 dB
     - -
     - -17.7
     - tt sample 14
     - extracted core
   * - lg_s11_mc, 30 samples
     - at most -10 dB
     - -
     - -25.4
     - tt sample 22
     - extracted core
   * - hg_idd_mc, 30 samples
     - at most 16 mA
     - -
     - 13.4
     - tt sample 21
     - extracted core
   * - lg_idd_mc, 30 samples
     - at most 7 mA
     - -
     - 6.48
     - tt sample 16
     - extracted core
   * - hg_nf_typ, stretch
     - at most 3.2 dB at tt
     - 2.12
     - 2.12
     - tt
     - extracted core
   * - hg_ripple, stretch, HG S21 across the band
     - at most 1 dB
     - 0.344
     - 0.47
     - ss_cold
     - extracted core
   * - hg_s22 (project)
     - at most -10 dB
     - -16.7
     - -12.2
     - ff_cold
     - extracted core
   * - lg_s22 (project)
     - at most -10 dB
     - -17.4
     - -14.5
     - ss_hot
     - extracted core
   * - body_bias, PW1 over M1's source (project)
     - at most 0.3 V
     - 0.21
     - 0.236
     - ss_hot
     - extracted core
   * - rfin_dc_hg, DC into RFIN (project)
     - at most 10 nA
     - 0.41
     - 0.796
     - ss_hot
     - extracted core
   * - rfin_dc_lg (project)
     - at most 10 nA
     - 0.424
     - 0.796
     - ss_hot
     - extracted core
   * - lg_gate_cut, M1's gate swing HG over LG (project)
     - at least 10 dB
     - 16.6
     - 15.8
     - ss_hot_plow
     - extracted core
   * - mode_step_to_lg (project)
     - at most 1 us
     - 0.416
     - 0.524
     - ss_hot
     - extracted core
   * - mode_step_to_hg (project)
     - at most 1 us
     - 0.443
     - 0.57
     - ss_hot
     - extracted core
   * - hg_nf_mc_ss_hot_plow, HG NF over 30 samples at ss_hot_plow (project)
     - at most 4 dB
     - -
     - 3.00
     - ss_hot_plow sample 19
     - extracted core
   * - stress_m1, M1's current with the drawn stress (project)
     - at most 5 %
     - 0.172
     - 0.48
     - ff_cold
     - core schematic, drawn sa, sb and sd
   * - stress_m3, M3's current with the drawn stress (project)
     - at most 5 %
     - 0.143
     - 0.256
     - ff_cold
     - core schematic, drawn sa, sb and sd
   * - stress_bias, bias outputs with the drawn stress (project)
     - at most 5 %
     - 0.0667
     - 0.517
     - ss_hot
     - core schematic, drawn sa, sb and sd
   * - core_hg_idd, lna_core alone (project)
     - at most 11 mA
     - 8.59
     - 9.31
     - ff_cold
     - extracted core

Every row is met. The two model rows judge the Verilog-A model, fitted at each corner to the same
circuit. core_hg_idd runs in signoff/lomtide_core.toml at tt, ss_hot and ff_cold only.

Supply current by block
-----------------------

From ``signoff sim signoff/lomtide.toml block_current --corner tt`` on the sources of commit b43e359,
averaged over 5.5 to 6.5 us of a cold start. Stage 1 is M1's current in LS, because RD1 and, in low
gain, the drain leg carry part of it past Ld1.

.. list-table::
   :header-rows: 1

   * - block
     - HG (mA)
     - LG (mA)
   * - stage 1 (M1)
     - 6.23
     - 3.26
   * - stage 2 (through Ld2)
     - 1.97
     - 0.62
   * - buffer (follower M5)
     - 3.93
     - 1.80
   * - bias, replicas and IREF
     - 0.40
     - 0.31
   * - total
     - 12.53
     - 5.98

Area
----

lna_core is 200 x 149.4 um (29879 um2), from ``make layout``. The coils, CIN, C1, C4 and the
input and gate legs and the buffer devices lie outside the drawn core and are not drawn.

.. image:: lna_core.png
   :width: 500

Noise
-----

F - 1 in high gain at 2.45 GHz by group, from ngspice's per-device noise contributions in ``make
noise-budget`` (benches/noise_budget.sp) on the sources of commit b43e359, on lna_core's schematic and
on its extraction. The source and load are noiseless, and each share is the group's output noise over
the source's own, 4 k T0 Rs times the power gain (T0 = 290 K).

.. list-table::
   :header-rows: 1

   * - group
     - tt, schematic
     - tt, extraction
     - ss_hot_plow, schematic
     - ss_hot_plow, extraction
   * - gate coil LG
     - 0.185
     - 0.185
     - 0.275
     - 0.274
   * - M1
     - 0.213
     - 0.228
     - 0.326
     - 0.351
   * - cascode M2
     - 0.047
     - 0.074
     - 0.080
     - 0.133
   * - Rg
     - 0.052
     - 0.051
     - 0.061
     - 0.061
   * - rest of stage 1 (RD1, Ld1, RG1, the drain leg, replica, PW1's diode)
     - 0.039
     - 0.044
     - 0.061
     - 0.071
   * - stage 2
     - 0.016
     - 0.018
     - 0.033
     - 0.040
   * - input and gate legs of the low-gain network, off
     - 0.015
     - 0.014
     - 0.021
     - 0.021
   * - LS
     - 0.013
     - 0.011
     - 0.019
     - 0.017
   * - buffer
     - 0.002
     - 0.003
     - 0.006
     - 0.009
   * - bias
     - 0.002
     - 0.001
     - 0.002
     - 0.001
   * - F - 1 (NF)
     - 0.585 (2.00 dB)
     - 0.631 (2.12 dB)
     - 0.884 (2.75 dB)
     - 0.978 (2.96 dB)
   * - flicker noise, share of F - 1
     - 3.7 %
     - 4.5 %
     - 2.3 %
     - 2.8 %

The gate coil's loss, M1 and the cascode M2 take three quarters of F - 1 at both corners, and the
later stages (stage 2, the buffer and the bias) add about 4 %. The off legs of the low-gain network
cost about 2 % of F - 1. The drawing adds 0.12 dB at tt and 0.21 dB at ss_hot_plow, and most of it is
the cascode M2's share, which grows with the capacitance at M1's drain (S2). Before the low-gain
network of shunt legs, with the series attenuator and the steering device M2S at S2, the drawing added
0.33 dB at ss_hot_plow (3.49 dB on the schematic, 3.82 dB extracted), M2's share alone 0.148 of F - 1.
Flicker noise is the stated share of the added noise; ngspice's sp analysis leaves it out and so reads
about 0.1 dB lower than .noise, which the rows use.

.. image:: plots/nf_hg.png
   :width: 500

Linearity
---------

The specification judges the low-gain IIP3 on the model, fitted at each corner (doc/model.rst). From the
model bench of the CI run of commit bb4a4d1:

.. list-table::
   :header-rows: 1

   * - corner
     - HG IIP3, model (dBm)
     - LG IIP3, model (dBm)
     - HG input P1dB, transistors (dBm)
     - LG input P1dB, transistors (dBm)
     - LG HD2 / HD3 at -12 dBm, transistors (dBc)
   * - tt
     - -22.7
     - +1.18
     - -33.1
     - over 0 (0.64 dB down at 0 dBm)
     - -14.0 / -36.1
   * - ss_hot
     - -23.5
     - +0.02
     - -34.2
     - over 0 (gain +0.4 dB at 0 dBm)
     - -15.7 / -37.0
   * - ss_cold
     - -26.6
     - -1.79
     - -37.3
     - -3.3
     - -12.5 / -33.7
   * - ff_cold
     - -23.3
     - +2.31
     - -34.3
     - -3.8
     - -11.2 / -34.3
   * - ss_hot_plow
     - -21.7
     - -0.30
     - -32.0
     - over 0 (gain +0.3 dB at 0 dBm)
     - -13.5 / -35.6

The model figures come from its two-tone test at each corner. The P1dB figures are interpolated from
the transistors' stepped tone of the same bench (compression_<mode>.txt in its run folders), whose
high-gain levels stop at -30 dBm and low-gain levels at 0 dBm. HD2 and HD3 come from the same transient,
over the -12 dBm window. The off switches' nodes NB and NG never went below -0.08 V in either mode,
against the guard's -0.45 V.

High gain has about 1 dB more gain than with the series attenuator (27.3 against 26.2 dB at tt), so
its input compression is about 1 dB lower (-33.1 dBm at tt and -37.3 dBm at ss_cold, against -32.4 and
-35.9 dBm). No row bounds it.

The transistors' two-tone test (``make iip3 CORNER=<corner> MODE=<mode>``, benches/two_tone.sp, one
mode a run, tones at 2.445 and 2.455 GHz), on the sources of commit bb4a4d1 before M1's drain stripes
were trimmed, beside the model fitted to the same sources:

.. list-table::
   :header-rows: 1

   * - mode
     - corner
     - levels fitted (dBm per tone)
     - IM3 slope
     - IIP3, transistors (dBm)
     - IIP3, model (dBm)
   * - HG
     - tt
     - -54 to -46
     - 3.044
     - -22.57
     - -22.59
   * - HG
     - ss_cold
     - -54 to -48
     - 3.052
     - -26.39
     - -26.47
   * - HG
     - ff_cold
     - -54 to -50
     - 3.058
     - -22.47
     - -23.17
   * - LG
     - tt
     - -32 to -26
     - 2.980
     - +1.46
     - +1.22
   * - LG
     - ss_cold
     - -40 to -28
     - 2.987
     - -1.49
     - -1.74
   * - LG
     - ff_cold
     - -34 to -30
     - 3.030
     - +2.97
     - +2.36

The model's low-gain intercept lies 0.2 to 0.6 dB under the transistors' at the three corners, as its
fit intends (doc/model.rst gives the sideband rule). The low-gain second harmonic is large, and no row
of the specification judges it. We have not traced which stage makes it.

.. image:: plots/compression_lg.png
   :width: 500

Start-up and mode change
------------------------

From the startup bench of the CI run of commit bb4a4d1: a cold supply ramp of 1 us with IREF rising
with it, then LOGAIN stepped through 1 kohm with a 1 ns edge at 6.5 us and back at 9.5 us. Each time
runs from the event to the last sample at which the supply current lies outside 2 % of its final value.

.. list-table::
   :header-rows: 1

   * - event
     - tt (us)
     - worst (us)
     - at
   * - cold start in HG
     - 1.46
     - 1.91
     - ss_cold
   * - cold start in LG
     - 1.54
     - 1.94
     - ss_cold
   * - LOGAIN rises (HG to LG)
     - 0.42
     - 0.52
     - ss_hot
   * - LOGAIN falls (LG to HG)
     - 0.44
     - 0.57
     - ss_hot

.. image:: plots/startup.png
   :width: 500

S-parameters
------------

.. image:: plots/sparam_hg.png
   :width: 500

.. image:: plots/sparam_lg.png
   :width: 500

The plots come from the run folders of the same CI run, drawn by doc/plots.py, and each caption names
its folder (build/ci-bb4a4d1, a copy of the clone's build/signoff without its waveform files).

Touchstone files of the whole IP in both modes at every corner are built by ``make views`` into
build/views. They hold the 100 fF pad capacitance at each port that every bench carries.

Behavioural model
-----------------

model/lomtide.va is a two-port of the whole IP with one parameter set per mode, chosen by the instance
parameter ``logain``. The CI run fits it at every corner and leaves each corner's card in its run
folder. doc/model.rst gives its equations, the fit and its figures against the transistors: S21 within
0.03 dB at every corner, and its low-gain IIP3 0.2 to 0.6 dB under the transistors' two-tone test at
tt, ss_cold and ff_cold.

Not run
-------

- The transistors' two-tone test at ss_hot and ss_hot_plow, and the noise budget at corners other than
  tt and ss_hot_plow.
- Mismatch samples of the model bench, the transient bench and the linearity figures.
- A large-signal HG blocker test: the off switches' junctions and the drain leg's pfet junction conduct
  above HG's own compression (about 0 dBm at NG, and near -20 dBm at RFIN for the pfet by hand), and no
  bench drives HG that hard.
- Antenna and density rules on the drawn core (signoff does not run them on this cell), and any layout
  of the input and gate legs, the buffer, the capacitors and the coils.
- The stress terms (sa, sb, sd) on the extracted core: Magic writes none, so the stress bench judges the
  core's schematic with the drawn values instead (signoff/pending, a 'tool:' row).
- A cap below 2 ns on the tran bench's step: the error control sets about 50 ps in the tones, and a
  50 ps cap on every step read the figures within 0.25 dB at tt.
