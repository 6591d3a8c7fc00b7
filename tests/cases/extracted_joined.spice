* Own case: bulk and Rb on one net, as Magic writes an extracted cell
.subckt joined D S G VDD VSS
X0 body VSS VSS rppd l=23.09u w=0.5u b=0
X1 D gate S body sg13_hv_nmos w=5u l=0.45u
X2 S gate D body sg13_hv_nmos w=5u l=0.45u
X3 gate G VSS rppd l=23.09u w=0.5u b=0
Cw0 D S 5.78e-15
.ends
