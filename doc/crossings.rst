Crossings
=========

The locked corners turn the passives with the transistors at the slow corner (high) and against them
at the fast corner (low). The crossings turn them the other way, at both ends of the temperature range,
so that the resistors that set gain and bias (RD1, RL2, the mirror's source resistors, VBB's resistor)
meet the transistors they do not track. ``make crossings`` runs sparam, noise, startup, bias_op and a
cold start with LOGAIN left open (benches/startup_open.sp, where only the bias block's pull-down holds
the pin) once at each crossing, from ``crossings/lomtide_crossings.toml``. That configuration is kept out
of signoff/ because CI runs every configuration there.

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - supply
     - temperature
     - passives
   * - ss_cold_plow
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ss_hot_plow
     - ss
     - 1.62 V
     - 85 C
     - low
   * - ff_cold_phigh
     - ff
     - 1.98 V
     - -40 C
     - high
   * - ff_hot_phigh
     - ff
     - 1.62 V
     - 85 C
     - high

Results
-------

Run on commit fdd0ce1 with lna_core extracted and the buffer, coils and top level schematic, one run a
bench and crossing, no mismatch. Every block worked at every crossing, and no row was missed, so no
case was added as a row. The specification's supply-current rows hold at typical only, so the currents
below carry no limit.

.. list-table::
   :header-rows: 1
   :widths: 30 12 10 10 10 10 8

   * - figure
     - limit
     - ss_cold_plow
     - ss_hot_plow
     - ff_cold_phigh
     - ff_hot_phigh
     - status
   * - HG S21, lowest in band (dB)
     - at least 13
     - 24.1
     - 20.2
     - 29.6
     - 21.0
     - met
   * - HG NF at 2.45 GHz (dB)
     - at most 4
     - 2.01
     - 3.84
     - 1.57
     - 3.56
     - met
   * - HG S11, highest in band (dB)
     - at most -10
     - -13.9
     - -13.7
     - -14.1
     - -12.7
     - met
   * - LG S11, highest in band (dB)
     - at most -10
     - -14.2
     - -13.5
     - -13.7
     - -12.1
     - met
   * - HG S22, highest in band (dB)
     - at most -10
     - -13.6
     - -16.1
     - -15.7
     - -19.2
     - met
   * - LG S22, highest in band (dB)
     - at most -10
     - -17.4
     - -16.1
     - -19.6
     - -14.9
     - met
   * - HG K, lowest
     - at least 1
     - 1770
     - 2100
     - 949
     - 1450
     - met
   * - HG delta, highest
     - at most 1
     - 0.906
     - 0.896
     - 0.862
     - 0.839
     - met
   * - LG K, lowest
     - at least 1
     - 3.69e5
     - 6.46e5
     - 1.89e5
     - 4.04e5
     - met
   * - LG delta, highest
     - at most 1
     - 0.779
     - 0.757
     - 0.668
     - 0.633
     - met
   * - HG supply current (mA)
     -
     - 12.4
     - 12.2
     - 14.1
     - 12.7
     -
   * - LG supply current (mA)
     -
     - 6.01
     - 5.98
     - 6.92
     - 6.54
     -
   * - HG start-up settle (us)
     - at most 5
     - 1.25
     - 1.13
     - 1.23
     - 1.56
     - met
   * - LG start-up settle (us)
     - at most 5
     - 1.46
     - 1.30
     - 1.69
     - 1.67
     - met
   * - step to LG, settle (us)
     - at most 1
     - 0.517
     - 0.459
     - 0.823
     - 0.809
     - met
   * - step to HG, settle (us)
     - at most 1
     - 0.407
     - 0.412
     - 0.712
     - 0.708
     - met
   * - PW1 forward bias over S1, highest (V)
     - at most 0.3
     - 0.173
     - 0.187
     - 0.234
     - 0.246
     - met
   * - DC into RFIN, HG (nA)
     - at most 10
     - 0.0028
     - 0.0051
     - 0.45
     - 0.75
     - met
   * - bias block: IB1 in HG / LG (uA)
     -
     - 123 / 64.4
     - 125 / 65.4
     - 126 / 66.0
     - 125 / 65.4
     -
   * - bias block: VCAS (V)
     -
     - 1.24
     - 1.22
     - 1.27
     - 1.25
     -
   * - bias block: VBB (V)
     -
     - 0.161
     - 0.174
     - 0.227
     - 0.239
     -
   * - LOGAIN open: supply current (mA)
     -
     - 12.4
     - 12.2
     - 14.1
     - 12.7
     -
   * - LOGAIN open: settle (us)
     - at most 5
     - 1.22
     - 1.11
     - 1.23
     - 1.61
     - met

With LOGAIN open, the pin settles at a few pV and the circuit draws the high-gain current at every
crossing, so the pull-down sets high gain. No run fell back to a transient operating point (the
measurement code refuses such a log). ss_hot_plow is the tightest crossing for NF (3.84 dB), close to
the locked ff_hot (3.80 dB). ff_cold_phigh draws 6.92 mA in low gain at 1.98 V, against the 7 mA that
the specification sets at typical only.

Not run at the crossings: tran (the whole-circuit transient) and mismatch.
