* Lomtide lna_core alone: high-gain supply current after a cold start
.include cells/coil.spice
.include cells/lna_stage1.spice
.include cells/lna_stage2.spice
.include cells/lna_bias.spice
.include cells/lna_core.spice

* SUPPLY AND REFERENCE
VDD vdd 0 pwl(0 0 1u {vdd})
IREF vdd iref pwl(0 0 1u 100u)
VLG logain 0 0

* COILS AND LOADS
* the coils as in the top level, C1's 5.4 pF behind LG, M5's gate on D2 and the buffer's mirror
* diode on IB3
XLG gl g1 coil lind=6n
CIN gl 0 5.4p
XLS s1 0 coil lind=0.65n
XLD1 vdd d1 coil lind=8n
XLD2 vdd p2 coil lind=2n
CD2 d2 0 0.2p
XM6D ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XCORE g1 s1 d1 p2 d2 pw1 ib3 iref logain lgen hgen vdd 0 lna_core

.control
tran 2n 4u
meas tran idd_avg avg i(VDD) from=3u to=4u
let hg_idd_ma = -idd_avg*1e3
echo "hg_idd_ma = $&hg_idd_ma"
.endc
.end
