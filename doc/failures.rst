Design failures
===============

Each entry is a failure met in simulation, with its cause and the fix that went into the circuit.
Figures are from ``signoff sim`` at tt on the schematic, with a stand-in bias of ideal current
sources where noted, since the first stages were sized before the bias block existed.

Input match far from 50 ohm
---------------------------

With LG = 4 nH and LS = 0.5 nH, the high-gain input read 28 - j38 ohm at 2.45 GHz and S11 was -5.6 dB
(stand-in bias). M1's gate presents 0.77 pF rather than the 1 pF the plan assumed, its effective wT is
lower than gm/Cgs because the floating body follows the source, and the pad and the bypass switch add
shunt capacitance at RFIN. We raised LS to 0.8 nH for Re(Zin) and LG to 7.5 nH for the resonance.
S11 became -14.3 dB.

Too much gain, and the cost of cutting it at D1
-----------------------------------------------

The first cut gave 27.9 dB of S21, which would leave low gain near 0 dB and overdrive the buffer at the
-12 dBm aim. Cutting RD1 to 70 ohm brought S21 to 21.7 dB but raised NF from 2.4 to 2.9 dB, because the
interstage's noise is then divided by less first-stage gain. We left RD1 at 150 ohm and took the gain
out after D1 instead: RL2 down to 100 ohm, and a steering device twice M2's width for low gain.

Interstage current 24 percent high in low gain
----------------------------------------------

M3's replica was a plain diode at VDS = VGS near 0.7 V, while M3 sat at 0.97 V under a cascode with its
gate at VDD. Drain-induced barrier lowering at L = 0.15 um put 0.74 mA in M3 for a 0.6 mA target. The
replica now has its own cascode, and M4 and the replica cascode take their gates from VCAS, so both
drains sit at the same voltage.

Replica cascode with its gate at VDD
------------------------------------

The plan had the replica's cascode gate at VDD. Its drain would then be the replica's gate, about 0.7 V,
below its own source at VDD - VGS, so the stack cannot be diode-connected. VCAS, a diode at the
cascode's current density over a 0.35 V drop, replaced it.

Low-gain gate swing cut short of 10 dB
--------------------------------------

With 135 ohm in series the transient showed M1's gate swing only 9.5 dB lower in low gain than in high
gain at equal input power. The series resistor went to 180 ohm, giving 11.1 dB with low-gain S11 at
-15.1 dB.

Slow return to high gain at ss, 1.62 V, -40 C
----------------------------------------------

With the real bias block, the start-up bench at ss_cold showed the high-gain cold start settling in
5.0 us (the limit is 5 us) and a low-to-high mode step in 4.5 us. The buffer's switched sink leg took
its gate through a single nfet pass device from IB3, which sits near 0.94 V, so the pass device was
subthreshold at 1.62 V and cold. The leg now switches through a transmission gate with a smaller hold
capacitor, and the bias block's leg gates got the same pfet half. The remaining tail came from the
input network: RG1 into G1 with C1 behind it, and the switch channels' DC reference through C1 and CIN.
RG1 went from 30 to 20 kohm and that reference from 20 to 10 kohm, costing 0.02 dB of NF. The mode
steps then settled in 0.60 to 0.66 us.

Low-gain current close to its limit over mismatch
-------------------------------------------------

The first 30-sample run gave a low-gain supply current of up to 6.87 mA against 7 mA. In low gain
the steering device takes two thirds of M1's current, so M2 runs at a lower density than the replica
cascode, M1's drain sits about 0.1 V higher than the replica's, and M1 carries 7 percent more than
its ratio. IB1's low-gain share was cut from 71 to 66 uA so that M1 sits at 3.4 mA, which brought
the worst sample to 6.56 mA. Scaling the replica's source resistor to LS at 0.8 nH later moved it to 6.64 mA.
