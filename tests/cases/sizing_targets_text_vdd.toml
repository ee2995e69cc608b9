# Targets with a supply given as text
[converter]
bits = 10
vdd = "1.8 V"
fs_msps = 5
