* Own case: a tap too far away leaves one finger's bulk on a net of its own
.subckt split D S G VDD VSS
X0 body VSS VSS rppd l=23.09u w=0.5u b=0
X1 D gate S body sg13_hv_nmos w=5u l=0.45u
X2 S gate D island sg13_hv_nmos w=5u l=0.45u
X3 gate G VSS rppd l=23.09u w=0.5u b=0
.ends
