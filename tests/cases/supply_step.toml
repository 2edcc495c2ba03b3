# Ranging at 3.3 V and conversion at 3.0 V, with +10 mV of comparator offset
[sensor]
variable_pf = 3.0
initial_pf = 0.0
vx_parasitic_pf = 0.0
cxd_parasitic_pf = 0.0
series_ohm = 100.0

[conditions]
k = 0.7
vdd = 3.0
ranging_vdd = 3.3
offset_mv = 10.0
