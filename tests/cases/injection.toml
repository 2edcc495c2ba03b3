# Charge injected by the sampling switches as they open, on a sensor with initial capacitance
[sensor]
variable_pf = 2.0
initial_pf = 0.5
vx_parasitic_pf = 0.0
cxd_parasitic_pf = 0.0
series_ohm = 100.0

[conditions]
k = 0.7
injection_vx_fc = 20.0
injection_vy_fc = -5.0
injection_vyr_fc = 3.0
