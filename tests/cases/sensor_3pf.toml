# Clean 3 pF sensor, the case of the binding rows
[sensor]
variable_pf = 3.0
initial_pf = 0.0
vx_parasitic_pf = 0.0
cxd_parasitic_pf = 0.0
series_ohm = 100.0

[conditions]
k = 0.7
