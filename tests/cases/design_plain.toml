# Plain array for tests: M = 5, K = 4, 4 um x 4 um units, Cc of two units, no trims

[converter]
bits = 10
vdd = 1.8
fs_msps = 5

[array]
msb_bits = 5
ladder_bits = 4
unit_w_um = 4.0
unit_l_um = 4.0
coupling_units = 2
