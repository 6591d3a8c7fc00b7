* Own case: an rppd whose length is written in bare metres
.SUBCKT bare_size A B VSS
xr
+ A B VSS
+ rppd
+ w='0.5u' l=2.3e-05 m='1'
.ENDS
