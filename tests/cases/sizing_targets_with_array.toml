# Targets that also hold an array table, which only the sizing may write
[converter]
bits = 10
vdd = 1.8
fs_msps = 5

[array]
msb_bits = 7
ladder_bits = 2
unit_w_um = 4.0
unit_l_um = 4.0
coupling_units = 2
