* lna_bias
.subckt lna_bias IREF LOGAIN IB1 IB2 IB3 VCAS VBB LGEN HGEN VDD VSS

* REFERENCE
* Every mirror device sits on 0.1 V of res_high_po, which divides its Vt
* mismatch by 1 + gm R (about 2.4). Each resistor scales as 1/I, so the
* ratios hold over the sheet spread. The mirrors are built of unit fingers
* (12.8 / 1 um pfets at 5 uA, 24 / 1 um nfets), each alone on its diffusion
* between two tied-off gates, so every finger has the same sa, sb and sd.
xref IREF IREF S_REF VSS sky130_fd_pr__nfet_01v8 w=48 l=1 nf=2 ad=13.92 as=13.92 pd=97.16 ps=97.16  $ 100 uA at 2 uA/um, 48 um2 for 0.5 mV sigma Vt
xrref S_REF VSS VSS sky130_fd_pr__res_high_po w=2.85 l=7.51  $ 0.1 V at 100 uA, divides Vt mismatch by 1 + gm R = 2.4
xsink PGATE IREF S_SINK VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ 1:2, VDS 0.17 V at ss -40 C 1.62 V against Vdsat 0.10 V
xrsink S_SINK VSS VSS sky130_fd_pr__res_high_po w=2.85 l=15.95  $ 0.1 V at 50 uA, 0.8 % short to make up for xsink's lower VDS
xpref PGATE PGATE S_PREF VDD sky130_fd_pr__pfet_01v8 w=128 l=1 nf=10 ad=37.12 as=37.12 pd=261.8 ps=261.8  $ 50 uA at 0.39 uA/um, low Vsg keeps xsink out of triode at 1.62 V
xrpref VDD S_PREF VSS sky130_fd_pr__res_high_po w=2.85 l=16.28  $ 0.1 V at 50 uA

* OUTPUT LEGS
xib1_lg IB1 PGATE S_IB1_LG VDD sky130_fd_pr__pfet_01v8 w=166.4 l=1 nf=13 ad=48.256 as=48.256 pd=340.34 ps=340.34  $ 1.3 x xpref, 65 uA: M1 sits 7 % above its replica in LG, so this gives 3.3 mA
xrib1_lg VDD S_IB1_LG VSS sky130_fd_pr__res_high_po w=2.85 l=12.30  $ 0.1 V at 65 uA
xib1_hg IB1 GATE_IB1 S_IB1_HG VDD sky130_fd_pr__pfet_01v8 w=153.6 l=1 nf=12 ad=44.544 as=44.544 pd=314.16 ps=314.16  $ 1.2 x xpref, adds up to 125 uA in HG
xrib1_hg VDD S_IB1_HG VSS sky130_fd_pr__res_high_po w=2.85 l=13.38  $ 0.1 V at 60 uA
xib2_lg IB2 PGATE S_IB2_LG VDD sky130_fd_pr__pfet_01v8 w=38.4 l=1 nf=3 ad=11.136 as=11.136 pd=78.54 ps=78.54  $ 0.3 x xpref
xrib2_lg VDD S_IB2_LG VSS sky130_fd_pr__res_high_po w=2.85 l=57.19  $ 0.1 V at 15 uA
xib2_hg IB2 GATE_IB2 S_IB2_HG VDD sky130_fd_pr__pfet_01v8 w=89.6 l=1 nf=7 ad=25.984 as=25.984 pd=183.26 ps=183.26  $ 0.7 x xpref, adds up to 50 uA in HG
xrib2_hg VDD S_IB2_HG VSS sky130_fd_pr__res_high_po w=2.85 l=23.79  $ 0.1 V at 35 uA
xib3 IB3 PGATE S_IB3 VDD sky130_fd_pr__pfet_01v8 w=128 l=1 nf=10 ad=37.12 as=37.12 pd=261.8 ps=261.8  $ 1 x xpref
xrib3 VDD S_IB3 VSS sky130_fd_pr__res_high_po w=2.85 l=16.28  $ 0.1 V at 50 uA

* HG LEG SWITCHES
xpass1 PGATE HGEN GATE_IB1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ gate charge only, no DC drop; 5 um moves the leg's 1.2 pF gate within 1 us
xpassp1 PGATE LGEN GATE_IB1 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ with the nfet a transmission gate: at ss, 1.62 V, -40 C the nfet alone is subthreshold near PGATE
xpullup1 GATE_IB1 HGEN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ leakage only, holds the LG-off gate at VDD
xpass2 PGATE HGEN GATE_IB2 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ gate charge only, no DC drop; 5 um moves the leg's 1.2 pF gate within 1 us
xpassp2 PGATE LGEN GATE_IB2 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ with the nfet a transmission gate: at ss, 1.62 V, -40 C the nfet alone is subthreshold near PGATE
xpullup2 GATE_IB2 HGEN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ leakage only, holds the LG-off gate at VDD

* CASCODE GATE
xvcas_src VCAS PGATE S_VCAS VDD sky130_fd_pr__pfet_01v8 w=51.2 l=1 nf=4 ad=14.848 as=14.848 pd=104.72 ps=104.72  $ 0.4 x xpref
xrvcas_src VDD S_VCAS VSS sky130_fd_pr__res_high_po w=2.85 l=42.57  $ 0.1 V at 20 uA
xvcas_diode VCAS VCAS VCAS_FOOT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ Vgs of the cascode at 20 uA/um
xrcas VCAS_FOOT VSS VSS sky130_fd_pr__res_high_po w=0.69 l=35.99  $ 0.35 V at 20 uA

* BODY BIAS
xvbb_src VBB PGATE S_VBB VDD sky130_fd_pr__pfet_01v8 w=25.6 l=1 nf=2 ad=7.424 as=7.424 pd=52.36 ps=52.36  $ 0.2 x xpref
xrvbb_src VDD S_VBB VSS sky130_fd_pr__res_high_po w=2.85 l=86.41  $ 0.1 V at 10 uA
xrbb VBB VSS VSS sky130_fd_pr__res_high_po w=0.69 l=41.29  $ 0.2 V at 10 uA, 0.17 to 0.23 V over the sheet spread
xcbb VBB VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ 1 pF, holds VBB against coupling from the well

* MODE DECODE
* One device of L = 20 um fails the BSIM parameter check at ss (Pclm < 0),
* so the pull-down is two L = 10 um devices in series.
xpulldown1 LOGAIN VDD PULLDOWN_MID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 1.5 to 5.6 uA with the pin at VDD
xpulldown2 PULLDOWN_MID VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ second half of the L = 20 um pull-down
xinv1_n HGEN LOGAIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, gate loads only
xinv1_p HGEN LOGAIN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum, gate loads only
xinv2_n LGEN HGEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, gate loads only
xinv2_p LGEN HGEN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum, gate loads only

* DUMMIES
* Gates tied off beside every mirror finger and at the ends of each row;
* they are off and load only the nets of their diffusion.
xref_dummy_source S_REF VSS VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=1 nf=2
xref_dummy_drain IREF VSS VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=1 nf=2
xsink_dummy_source S_SINK VSS VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=1
xsink_dummy_drain PGATE VSS VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=1
xdummy_n VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=144 l=1 nf=6  $ two end islands of three gates
xpref_dummy_source S_PREF VDD VDD VDD sky130_fd_pr__pfet_01v8 w=128 l=1 nf=10
xpref_dummy_drain PGATE VDD VDD VDD sky130_fd_pr__pfet_01v8 w=128 l=1 nf=10
xib3_dummy_source S_IB3 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=128 l=1 nf=10
xib3_dummy_drain IB3 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=128 l=1 nf=10
xib1_lg_dummy_source S_IB1_LG VDD VDD VDD sky130_fd_pr__pfet_01v8 w=166.4 l=1 nf=13
xib1_lg_dummy_drain IB1 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=166.4 l=1 nf=13
xib1_hg_dummy_source S_IB1_HG VDD VDD VDD sky130_fd_pr__pfet_01v8 w=153.6 l=1 nf=12
xib1_hg_dummy_drain IB1 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=153.6 l=1 nf=12
xib2_lg_dummy_source S_IB2_LG VDD VDD VDD sky130_fd_pr__pfet_01v8 w=38.4 l=1 nf=3
xib2_lg_dummy_drain IB2 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=38.4 l=1 nf=3
xib2_hg_dummy_source S_IB2_HG VDD VDD VDD sky130_fd_pr__pfet_01v8 w=89.6 l=1 nf=7
xib2_hg_dummy_drain IB2 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=89.6 l=1 nf=7
xvcas_src_dummy_source S_VCAS VDD VDD VDD sky130_fd_pr__pfet_01v8 w=51.2 l=1 nf=4
xvcas_src_dummy_drain VCAS VDD VDD VDD sky130_fd_pr__pfet_01v8 w=51.2 l=1 nf=4
xvbb_src_dummy_source S_VBB VDD VDD VDD sky130_fd_pr__pfet_01v8 w=25.6 l=1 nf=2
xvbb_src_dummy_drain VBB VDD VDD VDD sky130_fd_pr__pfet_01v8 w=25.6 l=1 nf=2
xdummy_p VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=192 l=1 nf=15  $ four end islands and one filler, three gates each

.ends lna_bias
