* Lomtide noise figure at 2.4 to 2.5 GHz in high gain
.include cells/lomtide.spice

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 100u
VLG logain 0 0

* SOURCE AND LOAD
* both noiseless: the measurement adds 4 k T0 Rs at 290 K, and the load's noise is not the amplifier's
VS src 0 dc 0 ac 1
RS src rfin 50 noisy=0
CPADI rfin 0 100f
XDUT rfin rfout vdd 0 iref logain lomtide
CPADO rfout 0 100f
RL rfout 0 50 noisy=0

* KLU breaks .noise
.options sparse

.control
noise v(rfout) VS lin 11 2.4e9 2.5e9
setplot noise1
wrdata hg_noise.txt inoise_spectrum
.endc
.end
