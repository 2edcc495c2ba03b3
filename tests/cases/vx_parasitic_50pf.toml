# 3 pF sensor with 50 pF from VX to ground
[sensor]
variable_pf = 3.0
initial_pf = 0.0
vx_parasitic_pf = 50.0
cxd_parasitic_pf = 0.0
series_ohm = 100.0

[conditions]
k = 0.7
