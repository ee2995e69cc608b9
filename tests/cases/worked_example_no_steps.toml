# Garbled worked example: it holds no step, and loading it must fail.

[example]
vin_p = "2.4"
vin_n = "1.6"
vtop = "2.5"
vbot = "1.5"
vcm = "2"
vcmin = "2"
decisions = 4
above = "0"
below = "1"
first_cycle_va = "up"
