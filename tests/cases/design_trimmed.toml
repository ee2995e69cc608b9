# Trimmed Cc in three slots and a trimmed termination, for the array tests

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
coupling_w_um = 3.215
coupling_l_um = 3.2
term_w_um = 2.4
term_l_um = 2.405
