* coil

.subckt coil A B lind=1n q=12 f0=2.45e9
L1 A M {lind}
* loss set at 27 C, temperature coefficient of thin-film aluminium
R1 M B {2*3.14159265*f0*lind/q} tc1=3.9e-3
.ends coil
