# Clean 3 pF sensor with -10 mV in series with the comparator's VX input
[sensor]
variable_pf = 3.0
initial_pf = 0.0
vx_parasitic_pf = 0.0
cxd_parasitic_pf = 0.0
series_ohm = 100.0

[conditions]
k = 0.7
offset_mv = -10.0
