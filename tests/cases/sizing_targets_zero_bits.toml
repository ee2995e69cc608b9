# Targets with a converter of zero bits
[converter]
bits = 0
vdd = 1.8
fs_msps = 5
