* lna_core, six extracted devices
.subckt lna_core G1 S1 D1 P2 D2 PW1 IB3 IREF LOGAIN LGEN HGEN VDD VSS
X0 S1 G1 xs1_s2 PW1 sky130_fd_pr__nfet_01v8 ad=0.775 pd=5.31 as=0.775 ps=5.31 w=5 l=0.15
X1 xs1_s2 G1 S1 PW1 sky130_fd_pr__nfet_01v8 ad=0.775 pd=5.31 as=0.775 ps=5.31 w=5 l=0.15
X2 D1 xs1_vc2 xs1_s2 VSS sky130_fd_pr__nfet_01v8 ad=0.775 pd=5.31 as=0.775
+ ps=5.31 w=5 l=0.15
X3 D1 VDD VSS sky130_fd_pr__res_high_po_5p73 l=2.9
X4 xs2_s4 xs2_g3 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.775 pd=5.31 as=0.775 ps=5.31 w=5 l=0.15
X5 IREF IREF xb_s_ref VSS sky130_fd_pr__nfet_01v8 ad=3.72 pd=24.31 as=7.2 ps=48.6 w=24 l=1
.ends lna_core
