Design review
=============

The plan was reviewed against the specification before design work, and again when the replica bias
and the low-gain input were changed. Each row is a fault that was shown with a concrete case. The last
column names the row of the sign-off or the run that covers it. Rows of the specification carry their
own names; rows that we added for the plan's own rules are marked (project).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Low gain at tt, -12 dBm at RFIN: the matched series-resonant input fixes M1's gate swing,
       so M1 cuts off near -19 dBm whatever its bias.
     - serious
     - A switched attenuator ahead of M1 cuts the gate swing by at least 10 dB in low gain.
     - lg_iip3, lg_s11, hg_nf, lg_gate_cut (project)
   * - 2
     - Low gain with S21 of +3 dB: 112 mV at the output needs 2.2 mA from a 1.8 mA sink, and M3 clips.
     - serious
     - Low-gain S21 near -6 dB, IB2 at least 0.6 mA, every stage's signal current under 60 percent of its bias.
     - lg_iip3, lg_idd, lg_idd_mc
   * - 3
     - Ld1 alone at Q = 12 gives +30 dB to D1, so the tran tone overdrives the buffer.
     - serious
     - RD1 across Ld1 lowers the loaded Q and the first-stage gain; the tran tone is -40 dBm.
     - hg_s21, func, func_tt, hg_ripple
   * - 4
     - Once lna_core is drawn, a slip in its schematic moves no extracted figure.
     - serious
     - Circuit slips are planted in lna_buffer, which stays schematic.
     - the faults check
   * - 5
     - Settle time counted from the end of the ramp finds no exit when the current settles early,
       and a slow approach from below reads as settled.
     - serious
     - IREF rises with VDD; settle runs from t = 0 to the last sample outside 2 percent of the final average.
     - hg_startup, lg_startup, mode_step_to_lg and mode_step_to_hg (project)
   * - 6
     - NF at 85 C with the source's instance temperature: ngspice adds its offset and the source makes 317 K.
     - serious
     - Noiseless source and load resistors, F = 1 + S_in / (4 k T0 Rs).
     - the 6 dB pad test through the noise deck
   * - 7
     - CI time: the model bench and the fault reruns were under-counted.
     - serious
     - One stepped-amplitude transient per mode for the model; times taken from the CI log.
     - the CI log, recorded in the README
   * - 8
     - A switch in a mirror leg's source shifts the current by gm/ID times its drop.
     - minor
     - Leg switches in the drain or gate line only.
     - hg_idd, lg_idd, hg_idd_mc, lg_idd_mc
   * - 9
     - The replica near VDS = 0.45 V against M1 at 0.75 to 1.2 V moves stage 1's current by 5 to 15 percent.
     - minor
     - The replica has its own cascode and a source resistor scaled from LS's loss (see row 13).
     - hg_idd, lg_idd
   * - 10
     - PW1's capacitance to the deep n-well lets the body follow the source, moving Zin by several ohm,
       and the extraction understates that capacitance.
     - minor
     - Zin sized with the well estimate on PW1; the pw2dn bound is run once after extraction.
     - hg_s11, lg_s11; the pw2dn run is not built yet and is listed as pending
   * - 11
     - LG of 4 nH with a small LS asks gm/ID beyond nfet_01v8.
     - minor
     - Sizing started from gm near 80 mS at 6 mA; LS and LG were then set in simulation.
     - hg_nf, hg_s11
   * - 12
     - An open LOGAIN pin floats, and the transient operating point hides the singular node.
     - minor
     - A weak pull-down reads an open pin as high gain; the measurement code refuses a transient operating point.
     - the crossing run with LOGAIN open (listed as pending); the fallback test of the measurement code
   * - 13
     - A replica cascode with its gate at VDD cannot be diode-connected: its drain would sit at the replica's
       VGS, below its own source near VDD - VGS.
     - serious
     - VCAS is a wide-swing cascode bias, a diode at M2's density over 0.35 V. M2 and the replica cascode
       share it, so M1 and the replica both sit at VDS near 0.35 V. Stage 2 uses the same scheme.
     - hg_idd, lg_idd, hg_idd_mc, lg_idd_mc
   * - 14
     - A shunt attenuator at RFIN cannot cut M1's swing by 10 dB and keep the match: the branch current
       falls by about 0.3 dB.
     - serious
     - A series resistor ahead of C1, bypassed by a switch in high gain, with a switched shunt resistor.
       The bypass switch's on-resistance and capacitance are in the match and the noise figure.
     - lg_gate_cut (project), lg_s11, hg_nf
   * - 15
     - RFIN is specified as DC blocked, but the attenuator hung from RFIN ahead of C1: a 0.9 V driver
       would push about 7.5 mA into the shunt in low gain.
     - serious
     - A coupling capacitor between RFIN and the attenuator, and C1 between the attenuator and G1.
     - rfin_dc_hg and rfin_dc_lg (project), with RFIN driven at 0.9 V in the start-up bench
   * - 16
     - Nothing bounded PW1's forward bias, and the models cannot show the vertical NPN conducting
       if the bias were taken from a gate near 0.7 V.
     - serious
     - VBB is made by lna_bias (a mirrored current in res_high_po) and reaches PW1 through 10 kohm.
     - body_bias (project), at every corner in both modes over the cold start and the mode steps
