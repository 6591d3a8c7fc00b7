* Own case: the bulk reaches an rppd, but its other end is VDD
.subckt wrong_end D S G VDD VSS
X0 body VDD VSS rppd l=23.09u w=0.5u b=0
X1 D gate S body sg13_hv_nmos w=5u l=0.45u
X3 gate G VSS rppd l=23.09u w=0.5u b=0
.ends
