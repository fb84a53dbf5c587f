* Lomtide cold start with LOGAIN left open, held only by the bias block's pull-down
.include cells/lomtide.spice

* SUPPLY AND REFERENCE
VDD vdd 0 pwl(0 0 1u {vdd})
IREF vdd iref pwl(0 0 1u 100u)

* RF PORTS
VRF rfdc 0 0.9
RSRC rfdc rfin 50
CPADI rfin 0 100f
XDUT rfin rfout vdd 0 iref logain lomtide
CPADO rfout 0 100f
RLOAD rfout 0 50

.control
tran 2n 6.5u
let idd = -i(VDD)
wrdata startup_open.txt idd v(logain)
.endc
.end
