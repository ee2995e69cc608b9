# An [array] table with a misspelt key, which must be refused

[converter]
bits = 10
vdd = 1.8
fs_msps = 5

[array]
msb_bits = 5
ladder_bits = 4
unit_w_um = 4.0
unit_l_um = 4.0
coupling_units = 3
coupling_width_um = 3.2
