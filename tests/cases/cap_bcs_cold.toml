# Clean 3 pF sensor on the smallest capacitors, at -40 C
[sensor]
variable_pf = 3.0
initial_pf = 0.0
vx_parasitic_pf = 0.0
cxd_parasitic_pf = 0.0
series_ohm = 100.0

[conditions]
k = 0.7
cap = "bcs"
temp_c = -40.0
