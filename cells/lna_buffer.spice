* lna_buffer

.subckt lna_buffer IN OUT IB3 LGEN HGEN VDD VSS

* FOLLOWER
* 200 um at 4 mA: 20 uA/um, gm/ID 11 and fT 27 GHz, gm near 48 mS gives about -4 dB into 50 ohm
XM5 VDD IN S5 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2

* SINK MIRROR
* unit 2.5/0.5 um at 50 uA from IB3: 20 uA/um, Vdsat 0.21 V (nfet table, L 0.5), long for output resistance
XM6D IB3 IB3 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XCB6 IB3 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 36 units, 1.8 mA in both modes
XM6A S5 IB3 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=90 nf=36 ad=13.05 as=13.77 pd=100.4 ps=106
* 44 units, 2.2 mA more in high gain only
XM6B S5 VB6B VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=110 nf=44 ad=15.95 as=16.67 pd=122.8 ps=128.3

* LEG SWITCH
* in the gate line, so the leg's source stays on VSS
* a transmission gate, because IB3 sits mid-rail and at ss, 1.62 V, -40 C neither half alone settles the
* leg within 1 us; 5 and 10 um for a 0.7 pF gate node
XMBON VB6B HGEN IB3 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMBONP VB6B LGEN IB3 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMBOFF VB6B LGEN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.25 pF holds the leg's gate against M6B's drain swing
XCB6B VB6B VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* OUTPUT MATCH
* 22 ohm of poly in series with the follower's 1/gm (15 to 35 ohm over corners and modes) keeps the output near 50 ohm at the least gain
XRO S5 S6 sky130_fd_pr__res_generic_po w=2.2 l=1

* OUTPUT COUPLING
* 9 pF, 7 ohm at 2.45 GHz, with the bottom plates on the follower's side (S6)
XC4A OUT S6 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC4B OUT S6 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC4C OUT S6 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC4D OUT S6 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC4E OUT S6 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* metal-3 plates, 17.1 fF each from Magic's metal-3 figures, because the MIM model has none
CPLC4 S6 VSS 85.6f
.ends lna_buffer
