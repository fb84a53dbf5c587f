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
