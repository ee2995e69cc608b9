# Targets without a converter table
[adc]
bits = 10
vdd = 1.8
fs_msps = 5
