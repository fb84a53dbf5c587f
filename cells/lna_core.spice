* lna_core

.subckt lna_core G1 S1 D1 P2 D2 PW1 IB3 IREF LOGAIN LGEN HGEN VDD VSS
XS1 G1 S1 D1 PW1 VBB IB1 VCAS LGEN HGEN VDD VSS lna_stage1
XS2 D1 D2 P2 IB2 VCAS VDD VSS lna_stage2
XB IREF LOGAIN IB1 IB2 IB3 VCAS VBB LGEN HGEN VDD VSS lna_bias
.ends lna_core
