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
  the input, both white. The input-referred density from a source Rs is Rs^2 (inoise + vnoise / |Zin|^2).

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
  with the pad taken off, rout and cout to S22, then gain, f0 and q to |S21| in dB. The low-gain input
  is resistive and capacitive, so its lin runs to the 1 pH floor.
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
worse mode's |S21| difference from the transistors at 2.45 GHz), .noise, the same stepped tone
(compression_<mode>.txt, beside the transistors' gain), and a two-tone test at 2.445 and 2.455 GHz.
The two-tone runs eight levels 2.5 dB apart, the highest at 0.15 xlim or a tenth of the cubic's
intercept at the port, whichever is lower, each over 200 ns after 50 ns of settling, with
reltol = 1e-6. Its table (two_tone_<mode>.txt) goes through the intercept fit of lomtide.iip3, which
prints lg_iip3_dbm and hg_iip3_dbm.

The bench exits non-zero when a run or a fit fails, and keeps nothing between runs.
