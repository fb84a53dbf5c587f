* the junction multipliers that the kit's pw2dn model card reads; the card itself comes from the kit
.param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult=1
.param sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult=1
