# Clean 0.5 pF sensor
[sensor]
variable_pf = 0.5
initial_pf = 0.0
vx_parasitic_pf = 0.0
cxd_parasitic_pf = 0.0
series_ohm = 100.0

[conditions]
k = 0.7
