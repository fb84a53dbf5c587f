Behavioural model
=================

model/lomtide.va is a two-port model of the whole IP for system simulation, compiled with OpenVAF into
build/model/lomtide.osdi (``make model``). One module, ``lomtide_lna``, holds a parameter set for each
mode, and the instance parameter ``logain`` selects one (0 for high gain, 1 for low gain). model/fit.py
fits both sets at a corner from the transistors and checks the compiled model against them. It is the
``model`` bench of signoff/lomtide.toml, so every CI run fits it at the five locked corners and leaves
the cards in build/signoff/lomtide/spec/model/<corner>/lomtide_lna.lib.

Equations
---------

With x = V(in, ref):

- Zin = rin + s lin + 1 / (s cin), from in to ref.
- The input is soft-limited, xl = x / (1 + (x / xlim)^8)^(1/8). The eighth-order knee adds nothing of
  third order, so a3 alone sets the intercept.
- y = xl + a3 xl^3, with a1 = 1 because the band-pass carries the gain.
- The open-circuit output is H(s) y, with H(s) = gain (w0/q) s / (s^2 + (w0/q) s + w0^2) and
  w0 = 2 pi f0. Its two states are scaled by w0, so their currents stay in volts' range.
- Zout = rout in parallel with cout, from out to ref.
- The input noise is a voltage vnoise (V^2/Hz) in series with Zin and a current inoise (A^2/Hz) across
  the input, both white. The input-referred density from a source Rs is
  Rs^2 (inoise + vnoise / abs(Zin)^2).

The model is unilateral, its S21 phase is not fitted, and it has no even-order term, no DC behaviour
and no mode-change transient. Every bench carries 100 fF of pad at each port. The fit takes the pads
off, so the model is the IP alone, and the model benches put the same pads back.

Use it as follows, with a card from a CI run::

    .include lomtide_lna.lib
    NLNA rfin rfout 0 lomtide_lna logain=1
    .control
    pre_osdi build/model/lomtide.osdi

Fit
---

model/fit.py runs through signoff's $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so lna_core is its Magic
extraction and the buffer, the coils and the top level are schematic. At each corner, in each mode:

- S-parameters from 2.2 to 2.7 GHz (51 points). rin, lin and cin are fitted by least squares to S11
  with the pad taken off, rout and cout to S22, then gain, f0 and q to abs(S21) in dB. The low-gain
  input is resistive and capacitive, so its lin runs to the 1 pH floor.
- .noise from 2.4 to 2.5 GHz (11 points), source and load noiseless. vnoise and inoise come from a
  non-negative least-squares fit of the input-referred density.
- One transient of a 2.45 GHz tone stepped in level, from the operating point, with reltol = 1e-4 and
  steps of 20 ps at most. Each level settles for 20 ns and is measured over the next 49 cycles. High
  gain steps through -50, -45, -40, -36, -33, -30, -27 and -24 dBm, and low gain through -30, -24,
  -18, -14, -12 and -10 dBm, then in a second transient -7, -4, -2 and 0 dBm, which runs only while
  the gain at -10 dBm lies within 1 dB of the lowest level's. a3 is fitted as a complex number to the
  gain and phase of the output over the port against the port's peak, over the lowest levels that the
  cubic follows within 0.02 dB rms (a radian counted as 8.69 dB, three levels at least). The model
  takes its magnitude, with the sign of its real part, because IM3 follows the magnitude. xlim is then
  fitted to the gain over every level with a3 held.
- In low gain, a DC sweep pulls node A below ground and finds where the off bypass switch (its channel
  and both junctions) carries 10 uA. That is the clipping level, printed in volts at node A and as the
  incident power whose node-A peak reaches it. Levels whose node A peaks above 0.8 of it are left out
  of the fit, and the fit stops if fewer than three remain.

Each mode has 15 fitted parameters (the model's 12, the compression's complex scale and a3's imaginary
part) against about 280 points.

The compiled model is then simulated in ngspice at the same corner: S-parameters (s21_error_db is the
worse mode's abs(S21) difference from the transistors at 2.45 GHz), .noise, the same stepped tone
(compression_<mode>.txt, beside the transistors' gain), and a two-tone test at 2.445 and 2.455 GHz.
The two-tone runs eight levels 2.5 dB apart, the highest at 0.15 xlim or a tenth of the cubic's
intercept at the port, whichever is lower, each over 200 ns after 50 ns of settling, with
reltol = 1e-6. Its table (two_tone_<mode>.txt) goes through the intercept fit of lomtide.iip3, which
prints lg_iip3_dbm and hg_iip3_dbm.

The bench exits non-zero when a run or a fit fails, and keeps nothing between runs.

Figures
-------

From the model bench of ``.ci/run`` on a clean clone of commit 440d3ed, with lna_core extracted.
S21 and NF are at 2.45 GHz. The transistors' IIP3 comes from ``make iip3`` at tt only.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - HG S21, transistors / model (dB)
     - 24.09 / 24.09
     - 23.67 / 23.66
     - 27.61 / 27.60
     - 26.04 / 26.04
     - 17.99 / 17.99
   * - LG S21, transistors / model (dB)
     - -10.91 / -10.91
     - -13.64 / -13.64
     - -6.58 / -6.58
     - -3.47 / -3.47
     - -14.60 / -14.60
   * - s21_error_db, worse mode (dB)
     - 0.0025
     - 0.0022
     - 0.0035
     - 0.0018
     - 0.0022
   * - HG NF, transistors / model (dB)
     - 2.704 / 2.705
     - 3.658 / 3.659
     - 1.912 / 1.912
     - 1.663 / 1.664
     - 3.796 / 3.797
   * - LG NF, transistors / model (dB)
     - 22.18 / 22.18
     - 25.00 / 25.00
     - 19.53 / 19.53
     - 17.16 / 17.16
     - 24.21 / 24.21
   * - HG IIP3, model (dBm)
     - -19.4
     - -20.4
     - -23.7
     - -21.0
     - -14.3
   * - LG IIP3, model (dBm)
     - +3.3
     - +2.9
     - +1.1
     - +0.8
     - +6.5
   * - IIP3 at tt, transistors' two-tone, HG / LG (dBm)
     - -19.5 / +3.2
     - not run
     - not run
     - not run
     - not run
   * - a3, HG / LG (1/V^2)
     - -840 / +5.19
     - -1038 / +5.08
     - -2194 / +8.15
     - -1402 / -11.0
     - -275 / -2.62
   * - highest level in the cubic fit, HG / LG (dBm)
     - -27 / -7
     - -30 / -7
     - -30 / -10
     - -24 / -10
     - -24 / -4
   * - bypass switch clipping at node A (V)
     - 0.489
     - 0.444
     - 0.533
     - 0.513
     - 0.441
   * - clipping referred to the input (dBm)
     - +3.2
     - +1.8
     - +3.7
     - +4.4
     - +2.6

The S21 difference stays under 0.004 dB, far inside the specification's 0.5 dB, because the band-pass
is fitted to abs(S21) over 2.2 to 2.7 GHz with 2.45 GHz near its middle. Over the fit band the model's
abs(S21) stays within 0.03 dB of the transistors' in high gain at tt. Its S11 follows a series RLC, which
misses the transistors' by up to 1.9 dB at 2.4 GHz in high gain at tt (-15.1 against -17.0 dB).
