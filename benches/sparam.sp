* Lomtide S-parameters, 0.1 to 10 GHz, high gain then low gain
.include cells/lomtide.spice
.param lgmode=0

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 100u
VLG logain 0 {lgmode*vdd}

* PORTS AND PADS
VP1 rfin 0 dc 0 ac 1 portnum 1 z0 50
CPADI rfin 0 100f
XDUT rfin rfout vdd 0 iref logain lomtide
CPADO rfout 0 100f
VP2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
let Rbase = 50
sp lin 991 0.1e9 10e9
wrs2p hg.s2p
alterparam lgmode=1
reset
sp lin 991 0.1e9 10e9
wrs2p lg.s2p
.endc
.end
