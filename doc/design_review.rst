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
     - The replica has its own cascode and a source resistor scaled from LS's loss (see row P1).
     - hg_idd, lg_idd
   * - 10
     - PW1's capacitance to the deep n-well lets the body follow the source, moving Zin by several ohm,
       and the extraction understates that capacitance.
     - minor
     - Zin sized with the well estimate on PW1; after extraction the well's junction is carried in the
       top level at the drawn area (row 17).
     - hg_s11, lg_s11 on the extracted core
   * - 11
     - LG of 4 nH with a small LS asks gm/ID beyond nfet_01v8.
     - minor
     - Sizing started from gm near 80 mS at 6 mA; LS and LG were then set in simulation.
     - hg_nf, hg_s11
   * - 12
     - An open LOGAIN pin floats, and the transient operating point hides the singular node.
     - minor
     - A weak pull-down reads an open pin as high gain; the measurement code refuses a transient operating point.
     - the start-up with LOGAIN open at every crossing (doc/crossings.rst); the fallback test of the
       measurement code
   * - P1
     - A replica cascode with its gate at VDD cannot be diode-connected: its drain would sit at the replica's
       VGS, below its own source near VDD - VGS.
     - serious
     - VCAS is a wide-swing cascode bias, a diode at M2's density over 0.35 V. M2 and the replica cascode
       share it, so M1 and the replica both sit at VDS near 0.35 V. Stage 2 uses the same scheme.
     - hg_idd, lg_idd, hg_idd_mc, lg_idd_mc
   * - P2
     - A shunt attenuator at RFIN cannot cut M1's swing by 10 dB and keep the match: the branch current
       falls by about 0.3 dB.
     - serious
     - A series resistor ahead of C1, bypassed by a switch in high gain, with a switched shunt resistor.
       The bypass switch's on-resistance and capacitance are in the match and the noise figure.
     - lg_gate_cut (project), lg_s11, hg_nf
   * - P3
     - RFIN is specified as DC blocked, but the attenuator hung from RFIN ahead of C1: a 0.9 V driver
       would push about 7.5 mA into the shunt in low gain.
     - serious
     - A coupling capacitor between RFIN and the attenuator, and C1 between the attenuator and G1.
     - rfin_dc_hg and rfin_dc_lg (project), with RFIN driven at 0.9 V in the start-up bench
   * - P4
     - Nothing bounded PW1's forward bias, and the models cannot show the vertical NPN conducting
       if the bias were taken from a gate near 0.7 V.
     - serious
     - VBB is made by lna_bias (a mirrored current in res_high_po) and reaches PW1 through 10 kohm.
     - body_bias (project), at every corner in both modes over the cold start and the mode steps

Review of the first circuit
---------------------------

The landed first circuit and the plan for the drawn core and the model were reviewed again. Rows 14,
19 and 20 concern the model and the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Neither nfet_01v8's model nor the capacitance-only extraction has gate resistance. M1 contacted
       at one end gives about 7 ohm, which moved NF at ss_hot from 3.30 to 3.91 dB.
     - serious
     - Every M1 finger runs into a contacted poly bar at both ends (129 contacts a bar). The top level
       carries Rg as res_generic_po, w = 172.8 and l = 5 um (W / 12 n L squares) plus 0.83 ohm of
       contacts, about 2.2 ohm at tt. M3's estimate (5 ohm) moved hg_nf at ff_hot by under 0.01 dB on
       the schematic, so it is not carried.
     - hg_nf, hg_nf_mc, hg_s11 on the extracted core; the layout tests, which read the built GDS for
       both-end contacts and for Rg's size
   * - 14
     - The model fault as planned (the low-gain leg on the wrong phase) raises the low-gain current, so
       it can only help lg_iip3.
     - serious
     - The planned starving slip (the always-on sink leg at 4 units instead of 36) and two others
       outside the core left the model's lg_iip3 at +1.4, +12.5 and +2.4 dBm at ff_hot (failures
       notes). The planted slip ties lna_core's LOGAIN input to VSS at the top level, so the circuit
       stays in high gain, and lg_iip3 reads -13.9 dBm at ff_hot.
     - the faults check (tests/faults/core_mode_tied_low.patch fails lg_iip3 at every corner)
   * - 15
     - Magic writes every finger as a device, so the extracted transients run several times slower.
     - serious
     - M2S is drawn as 24 fingers of 20 um and the bias legs as 1 to 8 fingers; the extraction holds
       289 MOS devices. The start-up deck runs 12.5 us a mode, and the tran deck's step is held to
       50 ps at most. Each bench's minutes come from timed runs on the extraction.
     - the CI log, recorded in the README
   * - 16
     - The follower's 1/gm of about 20 ohm left S22 at -4.8 dB in band at ff_cold.
     - minor
     - 22 ohm of poly (res_generic_po) between the follower and C4.
     - hg_s22 and lg_s22 (project)
   * - 17
     - Magic extracts PW1 to the deep n-well at 0.12 fF/um2 over its own derived well, and a PW1
       diffusion more than about 1.1 um from other diffusion or a tap becomes a well of its own.
     - minor
     - Every PW1 diffusion lies within 0.9 um of the PW1 tap ring. The top level carries the junction
       at the drawn well (441 um2, 116.9 um) as the kit's pw2dn zero-bias capacitance, 212 fF, because
       the kit's diode model itself pulls PW1 down in low-gain transients (pending row).
     - LVS; hg_s11, lg_s11 and hg_nf on the extracted core; the layout test that checks the carried
       value against the drawn well
   * - 18
     - The MIM model has no bottom-plate load, and the plates of CIN, C1 and C4 are in no run.
     - minor
     - 85.6 fF on the attenuator node, 51.3 fF between C1 and LG and 85.6 fF on the follower's side of
       C4, from Magic's metal-3 figures.
     - hg_s11, lg_s11, hg_s22
   * - 19
     - A cubic fitted where the low-gain gain moves by 0.03 dB can take either sign, and a P1dB level
       lets the off bypass switch's junction clip.
     - minor
     - The model bench states its levels and reltol, fits the cubic over the lowest levels that it
       follows within 0.02 dB, and leaves out any level whose node A peaks above 0.8 of the point
       where the off switch carries 10 uA. That point is printed as lg_clip_v and lg_clip_dbm.
     - lg_iip3; the model bench's lg_clip_v, lg_clip_dbm and lg_cubic_top_dbm at every corner
   * - 20
     - Low-gain HD2 is -14 dBc at -12 dBm and no row judges it.
     - minor
     - None in the circuit. The model bench prints lg_hd2_dbc and lg_hd3_dbc at -12 dBm from the
       transistors' stepped transient, and the datasheet states them with the run.
     - the datasheet's linearity section, from the CI run's model bench
   * - 21
     - The worst NF and gain corner, hot with the passives low, was not a locked corner.
     - serious
     - ff_hot (ff, 1.62 V, 85 C, passives low) is locked as a fifth corner. The crossings turn the
       passives against the transistors at both temperatures.
     - every row at ff_hot; make crossings (doc/crossings.rst)

Review of the signed-off core
-----------------------------

The signed-off core was read again as netlists, layout and waveforms, with runs of our own beside the
sign-off's. These rows concern what the sign-off can't see (stress terms, metal resistance) and where
the margins were thin. Rows 23, 32, 33 and 35 to 38 belong to the drawn macro, its package and the
later modes, which are not built yet, so they are not listed here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - The kit's nfet and pfet models carry BSIM4's stress terms through sa, sb and sd, which Magic's
       extraction does not write. MR sat on a two-finger diffusion of its own and MR3 on one finger,
       with floating poly for dummies, so with the drawn distances M1 carried 8.9 mA for 6.0 and M3
       3.4 mA for 2.0 at tt. The bias legs' five finger widths moved VBB's source leg by 27 percent.
     - serious
     - Each replica, and each cascode replica, shares its array's diffusion between tied-off gates
       where its fingers see the array's mean stress, and tied-off dummies close every array. The bias
       mirror is one 12.8 / 1 um unit finger on identical islands, interdigitated about the array's
       centre. layout/measure.py reads sa, sb and sd from the GDS and writes the stressed netlist.
     - stress_m1, stress_m3 and stress_bias (project) at every corner; the layout test of each
       replica's stress against its array's; the 'tool:' row in signoff/pending
   * - 24
     - M3's and MR3's source current reached VSS only through stage 2's 0.6 um metal-1 guard ring,
       about 10 ohm and 80 pH, near the kit's current density at 90 C.
     - serious
     - A metal-3 plate and column from the source straps to the VSS track, 0.59 ohm by the sheet and
       cut figures; the guard ring joins the track by a port of its own and carries no source current.
     - the layout test that M3's source return is at most 1 ohm (layout/measure.py prints it)
   * - 25
     - Mismatch ran only at tt; at ff_hot 30 samples reached 3.84 dB of NF, 0.16 dB under the limit.
     - serious
     - NF over 30 samples at ff_hot is a row of its own. The input was re-tuned and the first stage's
       drain resistor raised to buy back margin (doc/failures.rst gives each attempt).
     - hg_nf_mc_ff_hot (project), hg_nf
   * - 26
     - The HG input was tuned low: S11 was deepest at 2.27 to 2.37 GHz over the corners, so the band
       sat on the upper skirt (worst -12.6 dB at ss_cold).
     - serious
     - LG lowered with the smaller G1 wiring, so that the notch sits in the band at tt.
     - hg_s11 and lg_s11; the sparam bench prints hg_s11_notch_ghz
   * - 27
     - The combined library's pw2dn subcircuit holds rs = 900e-12 before ngspice divides it by the
       area, a near short that gave microamp currents and stalled ramps.
     - minor
     - DPW1 in the D form on the kit's own card, loaded through the configurations' include list,
       with area and pj at the drawn well.
     - body_bias, startup and the S11 rows with it; the layout test that compares area and pj with the
       drawn well
   * - 28
     - G1's metal-2 buses ran under the S1 and S2 plates and across PW1's ring: 125 fF of extracted
       wiring, and about 0.4 ohm that Rg left out.
     - minor
     - The buses stay between the diffusion and PW1's ring and feed a trunk clear of the plates. The
       buses and the trunk are tagged in the GDS and their resistance joins Rg.
     - hg_nf and hg_s11 on the extraction; the layout test that Rg agrees with the drawn bars, buses
       and trunk
   * - 29
     - The only layout fault was caught by one DRC rule; a replica on a diffusion of its own passed DRC
       and LVS.
     - minor
     - A second layout fault puts MR back on a diffusion of its own at the array's end.
     - the faults check (stress_m1)
   * - 30
     - ngspice's sp noise reads 2.62 and 3.71 dB at tt and ff_hot against .noise's 2.70 and 3.80 dB,
       because it leaves out flicker noise.
     - minor
     - None in the circuit; .noise stays, being the conservative figure. The noise budget runs at ff_hot
       too and prints the flicker share.
     - make noise-budget; the datasheet's noise budget
   * - 31
     - The model's a3 was fitted up to compression, it held no phase change with level and no
       even-order term, its series-RLC input read in-band S11 up to 2.2 dB better than the
       transistors, and the two-tone bench ran only at tt.
     - minor
     - In part. a3 is fitted to gain and phase over the levels that a cubic follows, so AM-PM enters
       the intercept (doc/model.rst). Not done: the second-order term, an input match within 1 dB
       (the model's S11 still misses by 1.9 dB at 2.4 GHz at tt), and the two-tone run at every
       corner, which make iip3 runs at tt only.
     - lg_iip3 and model_s21; the model bench's printed S11 and compression errors
   * - 34
     - A replica at the array's end behind one dummy still reads 11 percent high, and a bench that names
       lna_core gets the extraction, with no stress terms, so it reads 0 percent on any layout.
     - serious
     - Replicas sit well inside their arrays (16 gates in for MR), and the stressed netlist carries
       the cell names lna_core_lod and lna_core_plain, which no configuration lists.
     - stress_m1, stress_m3, stress_bias (project); the faults check

   * - 39
     - The worst corner lay outside the lock: ss, 1.62 V, 85 C with the passives low gave HG NF 3.82 dB
       (3.73 to 3.89 dB over 30 samples) and HG S11 -12.8 dB, against 3.65 dB at the locked corners.
     - serious
     - ss_hot_plow replaces ff_hot in the lock, ff_hot joins the crossings, and the NF row over 30
       samples moves to ss_hot_plow.
     - hg_nf, hg_nf_mc_ss_hot_plow (project)
   * - 40
     - The low-gain bypass switch acted as about 9 ohm in series with the source in HG (3.82 dB against
       3.09 dB with an ideal short at ss_hot_plow), and M2S's 480 um loaded M1's drain.
     - serious
     - The low-gain network of shunt legs (doc/lg_network.rst): an input leg at A, a gate leg at GL and
       a drain leg at D1, all off in HG. Nothing switched or resistive sits in series with the HG
       signal, and M2S is gone.
     - hg_nf, hg_nf_mc_ss_hot_plow (project), hg_s11 and every low-gain row
   * - 41
     - HG oscillates with the IP's ground and supply through package inductance.
     - serious
     - Not part of this step. The drawn macro with its own input ground and a package bench come with
       the whole IP's layout. Until then the datasheet's Performance states the ideal supply and
       ground that every figure assumes, and that high gain fails without them.
     - open: the package bench is not built yet
   * - 42
     - CI held only on an idle machine: the model bench passed its 12-minute time-out at ff_cold, and
       the mode fault reran it at every corner.
     - serious
     - A faster model bench, the mode fault judged on lg_idd from the start-up bench at tt, start-up
       and tran benches that no longer cap quiet stretches at the tone's step, and every bench's
       minutes at about three times its time alone on two cores.
     - the README's CI table and a green CI
   * - 43
     - The transistors' LG IM3 at ss_cold never settled on slope 3, so the two-tone fit refused the
       range, and the model read at least 0.55 dB above the transistors.
     - serious
     - The two-tone runs one mode a run at levels where IM3 follows slope 3, and the model's LG
       nonlinearity is fitted so that its IIP3 stays at or below the transistors' (doc/model.rst).
     - lg_iip3; make iip3 at tt, ss_cold and ff_cold, recorded in doc/model.rst
   * - 44
     - A third of a dB of NF at ss_hot_plow lived in the drawing, and no run said where.
     - minor
     - make noise-budget prints each group's share of F - 1 on the core's schematic beside its
       extraction at tt and ss_hot_plow. The largest layout share is the cascode M2, from S2's
       capacitance.
     - make noise-budget; hg_nf
   * - 45
     - HG input 1 dB compression of -32.4 dBm at tt and -35.9 dBm at ss_cold, bounded by no row.
     - minor
     - None in the circuit. The datasheet's linearity table states HG IIP3 and compression.
     - the datasheet's linearity table
   * - 46
     - A shunt leg at the input alone can cut M1's gate swing by 3.3 dB at most with S11 under -10 dB.
     - serious
     - The gate leg (3.6 pF and a 120 um switch at GL) turns the gate branch inductive in LG, and the
       input leg restores the match. Worked by hand in doc/lg_network.rst: 17.5 dB of gate cut.
     - lg_gate_cut (project), lg_s11, lg_iip3
   * - 47
     - Copying the lock left a row at a corner that no longer existed, so signoff stopped with
       SIGNOFF ERROR.
     - minor
     - The lock copy, the row's move, the make targets and the crossings went in one commit.
     - a green CI
   * - 49
     - The CI budget did not add up: about 152 CPU-minutes, at least 76 minutes on two cores, before
       the steps still to come.
     - serious
     - The README's CI table gives each bench's CPU-minutes times its runs and the totals for two and
       eight cores; the cuts came from it.
     - the README's CI table; user plus system time of .ci/run

Review of the low-gain network
------------------------------

The network of shunt legs was read by a reviewer who had only the specification, the plan of this
step, doc/lg_network.rst and the schematics. The reviewer worked by hand and with small decks of
single devices, and ran none of the project's benches.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The drain leg's comment claimed 4 dB of the LG step; by hand it takes about 12 dB, and its
       pfet's on resistance spreads by 2 to 1 over corners.
     - remark
     - The comment now gives 8.7 dB at tt, measured with XMDL held off (LG S21 -1.3 dB against
       -10.0 dB on the schematic), and names the pfet's spread.
     - lg_iip3; the sparam bench's low-gain S21 figures
   * - R2
     - The LG-to-HG step has a slow tail from XRNG and CX, slowest hot with the passives high, and was
       shown only at ss_cold.
     - risk
     - Confirmed at ss_hot on the extracted core (0.92 us). RG1 went from 20 to 10 kohm, which put the
       steps at 0.52 to 0.57 us at ss_hot and ss_cold.
     - mode_step_to_lg, mode_step_to_hg (project) at the five locked corners; make crossings
   * - R3
     - Off switches and XMDL's drain junction conduct on large HG swings (about 0 dBm at NG and
       -20 dBm at RFIN for XMDL), which rectifies and injects into the substrate.
     - risk
     - None in the circuit: every case lies above HG's own compression. The model bench's guard
       reads NB and NG in every tone run.
     - not covered by a row; the large-signal HG blocker case is not run
   * - R4
     - The hand calculation's HG column left out the legs' off-state loads.
     - remark
     - doc/lg_network.rst states it and gives the hand figure with the loads (S11 about -22 dB).
     - hg_s11 on the extraction
   * - R5
     - HG S11 at ff_cold held by 1.1 dB on the schematic, and the only extracted figures were for an
       older drawing.
     - risk
     - The drawn core of this network was extracted; HG S11 reads -15.8 dB at ff_cold in CI.
     - hg_s11, hg_s11_mc at the five locked corners; make crossings
   * - R6
     - The plate estimate at NG held three plates' 51.3 fF after CX went to two.
     - fault
     - CPLCX is 34.2 fF.
     - hg_s11, hg_nf
   * - R7
     - "A mode change moves no charge onto G1" holds only for NG; CX's charge follows G1's own bias step,
       and the switch's edge kicks G1 by about 10 mV.
     - remark
     - The comment and the note say what is held.
     - mode_step_to_lg, mode_step_to_hg (project)
   * - R8
     - Several values in comments differed from what the netlist simulates (XRDC 11 kohm, XMA 8 ohm,
       XMDL 70 ohm, LG Zin 42 + j9 ohm).
     - remark
     - The comments give the simulated values.
     - none needed
   * - R9
     - The note showed no K and delta, LG IIP3, LG current or NF over mismatch for the new network.
     - risk
     - Every locked row runs on the extracted core in CI.
     - the signoff run of signoff/lomtide.toml
   * - R10
     - The switch drains follow RFIN through their capacitors, so a positive ESD edge lands on their
       drain-to-gate oxide, as it already does on M1's gate.
     - remark
     - None here: the pad's protection belongs to the package and pin work.
     - not covered; no ESD bench exists
