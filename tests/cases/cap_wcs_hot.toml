# Clean 3 pF sensor on the largest capacitors, at 85 C
[sensor]
variable_pf = 3.0
initial_pf = 0.0
vx_parasitic_pf = 0.0
cxd_parasitic_pf = 0.0
series_ohm = 100.0

[conditions]
k = 0.7
cap = "wcs"
temp_c = 85.0
