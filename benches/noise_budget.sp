* Lomtide high-gain noise budget at 2.45 GHz: each device's share of the output noise
.include cells/lomtide.spice

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 100u
VLG logain 0 0

* SOURCE AND LOAD
* both noiseless as in the noise deck, and the budget adds the source's 4 k T0 Rs through the AC gain
VS src 0 dc 0 ac 1
RS src rfin 50 noisy=0
CPADI rfin 0 100f
XDUT rfin rfout vdd 0 iref logain lomtide
CPADO rfout 0 100f
RL rfout 0 50 noisy=0

* KLU breaks .noise
.options sparse

.control
* GAIN FROM THE SOURCE
ac lin 1 2.45e9 2.45e9
let gain_re = real(v(rfout))
let gain_im = imag(v(rfout))
wrdata noise_budget_gain.txt gain_re gain_im

* CONTRIBUTIONS
* The last argument (pts_per_summary) asks for each generator's output density, and the plot then
* holds each device's total as onoise.m.PATH or onoise_r.PATH beside its generators.
noise v(rfout) VS lin 1 2.45e9 2.45e9 1
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata noise_budget_onoise.txt all
.endc
.end
