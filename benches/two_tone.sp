* Lomtide two-tone intermodulation at 2.445 and 2.455 GHz in high and low gain, stepped levels
.include cells/lomtide.spice

* SUPPLY AND REFERENCE
* held from the operating point: no cold start
VDD vdd 0 {vdd}
IREF vdd iref 100u

* MODE PIN
* high gain first, then the control section drives it to the supply for the low-gain run
VLG lgdrv 0 dc 0
RLG lgdrv logain 1k

* TONES
* Eight levels a mode, 300 ns each: 100 ns to settle, then the 200 ns window that lomtide.post reads.
* Windows that start 100 and 300 ns after a step read IM3 within 0.25 dB of each other in both modes.
* Each PWL value is the EMF of one tone, twice its incident peak. High gain steps 4 dB from -54 dBm,
* low gain 3 dB from -27 dBm. At -6 dBm node A peaks near 0.35 V, under the bypass switch's junction.
VAMPHG amphg 0 pwl(0 0 1n 1.262m 300n 1.262m 301n 2m 600n 2m 601n 3.17m 900n 3.17m 901n 5.024m
+ 1200n 5.024m 1201n 7.962m 1500n 7.962m 1501n 12.62m 1800n 12.62m 1801n 20m 2100n 20m 2101n 31.7m
+ 2400n 31.7m)
VAMPLG amplg 0 pwl(0 0 1n 28.25m 300n 28.25m 301n 39.91m 600n 39.91m 601n 56.37m 900n 56.37m
+ 901n 79.62m 1200n 79.62m 1201n 112.5m 1500n 112.5m 1501n 158.9m 1800n 158.9m 1801n 224.4m
+ 2100n 224.4m 2101n 317m 2400n 317m)
VHG hgon 0 dc 1
BSRC src 0 v = (v(amphg)*v(hgon) + v(amplg)*(1 - v(hgon)))*(sin(2*pi*2.445e9*time) + sin(2*pi*2.455e9*time))
BINC src_inc 0 v = v(src)/2
RS src rfin 50
CPADI rfin 0 100f
XDUT rfin rfout vdd 0 iref logain lomtide
CPADO rfout 0 100f
RL rfout 0 50

.control
save v(vdd) v(src_inc) v(rfout) v(xdut.a)

* HIGH GAIN
* 25 ps at most a step. In low gain at -15 dBm, IM3 read 6 dB high at 50 ps and moved 0.3 dB from
* 25 to 12.5 ps. A step left to the error control (reltol 1e-4, about 20 ps) read 5 dB high at -20 dBm.
tran 10p 2.4u 0 25p
wrdata two_tone_hg_wave.txt v(src_inc) v(rfout) v(xdut.a)

* LOW GAIN
* The pin is driven to the supply of the corner, and a new operating point is found in low gain.
let supply = v(vdd)[0]
set supply_level = "$&supply"
alter VLG dc = $supply_level
alter VHG dc = 0
tran 10p 2.4u 0 25p
wrdata two_tone_lg_wave.txt v(src_inc) v(rfout) v(xdut.a)
.endc
.end
