* Own case: an extraction with parasitics "rc", whose bulk and VSS come in pieces joined by wire resistors
.subckt pieces D S G VDD VSS
X0 body__w_n480_n310t0 VSS__label5xt1 VSS__label5xt0 rppd l=23.36u w=0.5u b=0 postsim=1
X1 D__label2xt0 gate S__label1xt0 body sg13_hv_nmos w=5u l=0.45u
X2 S__label1xt1 gate D__label2xt1 body__w_n480_n310t1 sg13_hv_nmos w=5u l=0.45u
X3 gate G VSS rppd l=23.09u w=0.5u b=0
Rw1 body body__w_n480_n310t0 189.931
Rw2 body body__w_n480_n310t1 189.931
Rw3 VSS VSS__label5xt1 0.5
C1 body__w_n480_n310t1 VSS 1e-15
.ends
