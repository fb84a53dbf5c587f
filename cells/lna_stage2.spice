* lna_stage2

.subckt lna_stage2 D1 D2 P2 IB2 VCAS VDD VSS

* COUPLING
* 1.8 pF against M3's 0.2 pF loses under 1 dB
XC2 D1 G3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* GAIN DEVICE
* 160 um at 2 mA: 12.5 uA/um, gm/ID 13 and fT 20 GHz (nfet table, L 0.15)
* 40 fingers of 4 um, so that the replica's one finger matches them
XM3 S4 G3 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=160 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.18

* REPLICA
* M3 / 40, 50 uA in high gain, on M3's diffusion
XMR3 RD3 IB2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tied-off gate between the replica's drain and M3's next source stripe
XMT3 RD3 VSS VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* M4 / 40 on VC4 and on M4's diffusion, so the replica drain sits where M3's drain does
XMR3C IB2 VC4 RD3 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tied-off gates on S4 either side of the replica cascode, and the dummies at both ends of M4's diffusion
* RD3 sits less than 50 mV below S4, so the gate beside it stays far below threshold
XMT4S RD3 S4 S4 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1
XMT4D IB2 S4 S4 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1
XMD4 S4 S4 S4 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=28 nf=7
* 30 kohm keeps the replica's capacitance and noise off G3
XRG2 IB2 G3 VSS sky130_fd_pr__res_high_po w=0.35 l=31

* CASCODE
* on VCAS rather than VDD: M3's drain then tracks the replica's over supply
* 40 fingers of 4 um as M3, so that the replica cascode's one finger matches them
XM4 D2 VC4 S4 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=160 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.18
XRC4 VCAS VC4 VSS sky130_fd_pr__res_high_po w=0.35 l=5
XC3 VC4 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* SHUNT-PEAKED LOAD
* 100 ohm: sets the interstage gain near +9 dB and keeps D2 above 1.25 V at 1.62 V
* two 5.73 um strips in parallel, 2.24 um long, because the generator draws none under 0.5 um (99.8 ohm drawn at tt)
XRL2 D2 P2 VSS sky130_fd_pr__res_high_po w=11.46 l=2.24
.ends lna_stage2
