# Parasitics on VY, VYR and the drive, and a slow sensor
[sensor]
variable_pf = 2.5
initial_pf = 0.0
vx_parasitic_pf = 5.0
cxd_parasitic_pf = 10.0
series_ohm = 1000.0

[conditions]
k = 0.7

[array]
vy_parasitic_ff = 25.0
vyr_parasitic_ff = 25.0
