* Own case: a netlist cut off in the middle of a line
.SUBCKT garbled A B VSS
xr A B VSS rppd w='0.5u' l='23u'
this line is no SPICE
.ENDS
