Lomtide datasheet
=================

Lomtide is a 2.4 GHz low-noise amplifier IP for the receive front end of a SKY130 radio chip. Two
inductively degenerated cascode stages drive a source follower into 50 ohm. The input device M1 sits in
an isolated p-well over deep n-well with its body biased through a resistor, so the well floats at RF.
A current-mirror bias with switched legs sets two modes from the static pin LOGAIN. In high gain (HG)
the amplifier gives its lowest noise. In low gain (LG) a switched resistive attenuator ahead of M1 and a
steering device at M1's cascode take about 35 dB of gain out at half the current, with the input still
matched.

.. code-block:: text

    VDD ─────────────────┬───────────────────────┬──────────────────┐
                     Ld1 ∥ RD1                  Ld2                  │
                         │                       RL2                 │
    RFIN ─CIN─[atten]─C1─LG─Rg─G1─[M1/M2]─D1─C2─[M3/M4]─D2─[M5 follower]─RO─C4─ RFOUT
                               │    │                                 │
                     PW1─RB─VBB   S1─LS─VSS                        M6 sink
                               │                                      │
               IREF, LOGAIN ─ lna_bias ─ IB1, VCAS, VBB, IB2 ─── IB3 ──┘

The core (lna_core: both stages and the bias) is drawn and extracted. The attenuator, CIN, C1, C4, the
buffer and the four coils are schematic, and the coils are lumped with Q = 12 at 2.45 GHz.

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
     - 1.62 to 1.98 V
   * - VSS
     - supply
     - ground and substrate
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
     - 12.7 mA
     - 24.1 dB
     - 2.70 dB
   * - VDD
     - low gain
     - 6.26 mA
     - -10.9 dB
     - 22.2 dB (not a row)

A mode change settles within 1 us (see start-up below). LOGAIN must not toggle while the receiver
expects a steady gain.

Performance
-----------

The rows' figures below come from ``.ci/run`` on a clean clone of commit 3387547 (``signoff run
signoff/lomtide.toml``, with lna_core redrawn for matched stress). The tables after the rows' table
(supply current by block, linearity, start-up and the plots) were not run again for this circuit and
still come from the earlier commits that each names, whose first stage had a 235 ohm RD1 and a 7.2 nH
LG, so their gains read about 2 dB lower than this circuit's. "Extracted core" means lna_core from its Magic
extraction with the buffer, the coils and the top level as schematic. "Model" means the Verilog-A model
fitted at that corner from the same circuit (doc/model.rst). Mismatch rows take 30 fixed-seed samples at
tt, and hg_nf_mc_ff_hot at ff_hot. The corners are tt (1.8 V, 27 C), ss_hot and ss_cold (ss, 1.62 V, 85 and -40 C, passives high),
ff_cold (ff, 1.98 V, -40 C, passives low) and ff_hot (ff, 1.62 V, 85 C, passives low).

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
     - 26.2
     - 21.3
     - ff_hot
     - extracted core
   * - hg_nf, HG NF at 2.45 GHz
     - at most 4 dB
     - 2.66
     - 3.65
     - ss_hot
     - extracted core
   * - hg_s11, HG S11 highest in band
     - at most -10 dB
     - -16.4
     - -14.1
     - ss_hot
     - extracted core
   * - hg_k, HG Rollett K, 0.1 to 10 GHz
     - at least 1
     - 1380
     - 1200
     - ff_cold
     - extracted core
   * - hg_delta, HG abs(delta)
     - at most 1
     - 0.877
     - 0.912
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
     - -13.4
     - -11.6
     - ss_hot
     - extracted core
   * - lg_k, LG Rollett K
     - at least 1
     - 4.99e+05
     - 2.18e+05
     - ff_cold
     - extracted core
   * - lg_delta, LG abs(delta)
     - at most 1
     - 0.71
     - 0.791
     - ff_cold
     - extracted core
   * - lg_idd, LG supply current
     - at most 7 mA at tt
     - 6.21
     - 6.21
     - tt
     - extracted core
   * - lg_iip3, LG IIP3 at 2.45 GHz
     - at least -6 dBm
     - -0.738
     - -3.60
     - ss_cold
     - model
   * - model_s21, model against transistors, S21 at 2.45 GHz
     - at most 0.5 dB
     - 0.0002
     - 0.00367
     - ff_cold
     - model
   * - func_tt, HG transient gain, -40 dBm tone
     - at least 13 dB at tt
     - 25.8
     - 25.8
     - tt
     - extracted core
   * - func, the same at every corner
     - at least 13 dB
     - 25.8
     - 21.1
     - ff_hot
     - extracted core
   * - hg_startup, HG settling after a cold ramp
     - at most 5 us
     - 1.18
     - 1.54
     - ss_hot
     - extracted core
   * - lg_startup, LG settling after a cold ramp
     - at most 5 us
     - 1.46
     - 1.73
     - ss_cold
     - extracted core
   * - hg_s21_mc, 30 samples
     - at least 13 dB
     - -
     - 25.0
     - tt sample 17
     - extracted core
   * - hg_nf_mc, 30 samples
     - at most 4 dB
     - -
     - 2.70
     - tt sample 10
     - extracted core
   * - hg_s11_mc, 30 samples
     - at most -10 dB
     - -
     - -16.0
     - tt sample 16
     - extracted core
   * - lg_s11_mc, 30 samples
     - at most -10 dB
     - -
     - -13.3
     - tt sample 14
     - extracted core
   * - hg_idd_mc, 30 samples
     - at most 16 mA
     - -
     - 13.3
     - tt sample 16
     - extracted core
   * - lg_idd_mc, 30 samples
     - at most 7 mA
     - -
     - 6.73
     - tt sample 16
     - extracted core
   * - hg_nf_typ, stretch
     - at most 3.2 dB at tt
     - 2.66
     - 2.66
     - tt
     - extracted core
   * - hg_ripple, stretch, HG S21 across the band
     - at most 1 dB
     - 0.253
     - 0.337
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
     - 0.211
     - 0.239
     - ss_hot
     - extracted core
   * - rfin_dc_hg, DC into RFIN (project)
     - at most 10 nA
     - 0.074
     - 0.427
     - ss_hot
     - extracted core
   * - rfin_dc_lg (project)
     - at most 10 nA
     - 0.074
     - 0.427
     - ss_hot
     - extracted core
   * - lg_gate_cut, M1's gate swing HG over LG (project)
     - at least 10 dB
     - 11.2
     - 10.7
     - ff_hot
     - extracted core
   * - mode_step_to_lg (project)
     - at most 1 us
     - 0.605
     - 0.703
     - ss_cold
     - extracted core
   * - mode_step_to_hg (project)
     - at most 1 us
     - 0.555
     - 0.666
     - ss_hot
     - extracted core
   * - hg_nf_mc_ff_hot, HG NF over 30 samples at ff_hot (project)
     - at most 4 dB
     - -
     - 3.68
     - ff_hot sample 19
     - extracted core
   * - stress_m1, M1's current with the drawn stress (project)
     - at most 5 %
     - 0.227
     - 0.529
     - ff_hot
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

From ``signoff sim signoff/lomtide.toml block_current --corner tt`` on the sources of commit 8dd1c2a
(the circuit of the CI run), averaged over 5.5 to 6.5 us of a cold start. Stage 1 is M1's current in
LS, because RD1 and the low-gain steering device carry part of it past Ld1.

.. list-table::
   :header-rows: 1

   * - block
     - HG (mA)
     - LG (mA)
   * - stage 1 (M1)
     - 6.25
     - 3.53
   * - stage 2 (through Ld2)
     - 2.08
     - 0.63
   * - buffer (follower M5)
     - 3.93
     - 1.80
   * - bias, replicas and IREF
     - 0.41
     - 0.31
   * - total
     - 12.66
     - 6.26

Area
----

lna_core is 200 x 149.4 um (29879 um2), from ``make layout``. The coils, CIN, C1, C4 and the
attenuator and buffer devices lie outside the drawn core and are not drawn.

.. image:: lna_core.png
   :width: 500

Noise
-----

F - 1 in high gain at 2.45 GHz by contributor, from ngspice's per-device noise contributions in
``make noise-budget`` (benches/noise_budget.sp) on the extracted core of the final sources (the CI run's
commit). The source and load are noiseless, and each share is the contributor's output noise over the
source's own, 4 k T0 Rs times the power gain (T0 = 290 K).

.. list-table::
   :header-rows: 1

   * - contributor
     - tt, F - 1
     - tt, share
     - ss_hot, F - 1
     - ss_hot, share
     - ff_hot, F - 1
     - ff_hot, share
   * - gate coil LG
     - 0.214
     - 25.4 %
     - 0.320
     - 24.3 %
     - 0.310
     - 23.9 %
   * - M1
     - 0.227
     - 26.9 %
     - 0.343
     - 26.1 %
     - 0.374
     - 28.8 %
   * - cascode M2
     - 0.142
     - 16.8 %
     - 0.259
     - 19.7 %
     - 0.193
     - 14.9 %
   * - attenuator switches (bypass on, shunt off)
     - 0.085
     - 10.1 %
     - 0.148
     - 11.3 %
     - 0.139
     - 10.7 %
   * - Rg
     - 0.074
     - 8.8 %
     - 0.103
     - 7.8 %
     - 0.087
     - 6.7 %
   * - rest of stage 1 (RD1, Ld1, RG1, replica, PW1's diode)
     - 0.045
     - 5.4 %
     - 0.063
     - 4.8 %
     - 0.075
     - 5.8 %
   * - stage 2
     - 0.022
     - 2.7 %
     - 0.032
     - 2.4 %
     - 0.061
     - 4.7 %
   * - attenuator resistors
     - 0.013
     - 1.6 %
     - 0.017
     - 1.3 %
     - 0.020
     - 1.5 %
   * - LS
     - 0.016
     - 1.9 %
     - 0.024
     - 1.8 %
     - 0.026
     - 2.0 %
   * - buffer
     - 0.004
     - 0.5 %
     - 0.006
     - 0.4 %
     - 0.014
     - 1.1 %
   * - bias
     - 0.0003
     - 0.0 %
     - 0.0003
     - 0.0 %
     - 0.0004
     - 0.0 %
   * - sum (NF)
     - 0.844 (2.66 dB)
     - 100 %
     - 1.315 (3.65 dB)
     - 100 %
     - 1.298 (3.61 dB)
     - 100 %
   * - flicker noise, part of the sum
     -
     - 4.8 %
     -
     - 2.9 %
     -
     - 3.9 %

The gate coil's loss, M1 and the cascode M2 take two thirds of F - 1 at every corner; the later stages
(stage 2, the buffer and the bias) add under 6 %. The largest term that the low-gain function costs is
the attenuator's switches: the bypass switch's 3.8 ohm channel in series with the input, and the
junctions of both switches, which carry the body resistor network's noise onto nodes A and B.
Flicker noise is the stated share of the added noise; ngspice's sp analysis leaves it out and so reads
about 0.1 dB lower than .noise, which the rows use.

.. image:: plots/nf_hg.png
   :width: 500

Linearity
---------

The specification judges the low-gain IIP3 on the model, fitted at each corner (doc/model.rst). The
transistors' own two-tone test ran once at tt (``make iip3``, benches/two_tone.sp, on the sources of
commit 8dd1c2a): tones at 2.445 and 2.455 GHz, eight levels a mode, the intercept fitted by lomtide.iip3
over the levels where the 1:1 and 3:1 slopes hold.

.. list-table::
   :header-rows: 1

   * - corner
     - HG IIP3, model (dBm)
     - LG IIP3, model (dBm)
     - HG P1dB, transistors (dBm)
     - LG P1dB, transistors (dBm)
     - LG HD2 / HD3 at -12 dBm, transistors (dBc)
     - bypass switch clipping, node A (V) / input (dBm)
   * - tt
     - -19.4
     - +3.3
     - -29.8
     - -0.6
     - -14.1 / -35.4
     - 0.489 / +3.2
   * - ss_hot
     - -20.4
     - +2.9
     - -30.9
     - over 0 (gain +0.5 dB at 0 dBm)
     - -16.4 / -37.3
     - 0.444 / +1.8
   * - ss_cold
     - -23.7
     - +1.1
     - -34.3
     - -5.2
     - -12.4 / -33.3
     - 0.533 / +3.7
   * - ff_cold
     - -21.0
     - +0.8
     - -31.6
     - -9.5
     - -11.3 / -34.1
     - 0.513 / +4.4
   * - ff_hot
     - -14.3
     - +6.5
     - -24.9
     - over 0 (0.47 dB down at 0 dBm)
     - -15.9 / -38.2
     - 0.441 / +2.6

The model figures come from its two-tone test at each corner in the CI run's model bench. The P1dB
figures are interpolated from the transistors' stepped tone of the same bench (compression_<mode>.txt
in its run folders), whose low-gain levels stop at 0 dBm. HD2 and HD3 come from the same transient,
over the -12 dBm window. The clipping level is where the off bypass switch carries 10 uA.

The transistors' two-tone test at tt (``make iip3``) gave:

.. list-table::
   :header-rows: 1

   * - mode
     - IIP3, transistors (dBm)
     - IIP3, model (dBm)
     - levels fitted (dBm per tone)
     - IM3 slope
   * - HG
     - -19.5
     - -19.4
     - -54 to -38
     - 3.08
   * - LG
     - +3.2
     - +3.3
     - -24 to -15
     - 2.99

In low gain at tt the transistors' gain rises by 0.2 dB up to -7 dBm and their phase moves by 2.5
degrees by -10 dBm (the model bench's stepped tone), so most of the third-order term shows as AM-PM. The model's real cubic takes the
magnitude of the complex a3 fitted to gain and phase. That puts its intercept within 0.12 dB of the
transistors' two-tone figure at tt in both modes. The price is the model's single-tone gain, which
departs from the transistors' by up to 0.5 dB between -14 and -4 dBm at tt, and by 2.6 dB at 0 dBm at
ff_hot, where its a3 is negative (the plot below and compression_lg.txt).

The low-gain second harmonic is large, and no row of the specification judges it. We have not traced
which stage makes it.

.. image:: plots/compression_lg.png
   :width: 500

Start-up and mode change
------------------------

From the startup bench of the CI run: a cold supply ramp of 1 us with IREF rising with it, then
LOGAIN stepped through 1 kohm with a 1 ns edge at 6.5 us and back at 9.5 us. Each time runs from the
event to the last sample at which the supply current lies outside 2 % of its final value.

.. list-table::
   :header-rows: 1

   * - event
     - tt (us)
     - worst (us)
     - at
   * - cold start in HG
     - 1.17
     - 1.61
     - ss_cold
   * - cold start in LG
     - 1.45
     - 1.72
     - ss_cold
   * - LOGAIN rises (HG to LG)
     - 0.60
     - 0.70
     - ss_cold
   * - LOGAIN falls (LG to HG)
     - 0.56
     - 0.67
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
its folder (build/ci-440d3ed, a copy of the clone's build/signoff without its waveform files).

Touchstone files of the whole IP in both modes at every corner are built by ``make views`` into
build/views. They hold the 100 fF pad capacitance at each port that every bench carries.

Behavioural model
-----------------

model/lomtide.va is a two-port of the whole IP with one parameter set per mode, chosen by the instance
parameter ``logain``. The CI run fits it at every corner and leaves each corner's card in its run
folder. doc/model.rst gives its equations, the fit and its figures at every corner against the
transistors: S21 within 0.004 dB, NF within 0.002 dB, and the IIP3 at tt within 0.12 dB of the
transistors' two-tone test in both modes.

Not run
-------

- The transistors' two-tone test at corners other than tt, and the noise budget at corners other than
  tt, ss_hot and ff_hot.
- Mismatch samples of the model bench, the transient bench and the linearity figures.
- Antenna and density rules on the drawn core (signoff does not run them on this cell), and any layout
  of the attenuator, the buffer, the capacitors and the coils.
- The stress terms (sa, sb, sd) on the extracted core: Magic writes none, so the stress bench judges the
  core's schematic with the drawn values instead (signoff/pending, a 'tool:' row).
- A transient step below 50 ps in the tran bench: at 12.5 ps the two-tone work read the HG fundamental
  about 0.5 dB higher, so the tran bench's HG gain may read that much low.
