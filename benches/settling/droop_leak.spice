* sar10_cdac leakage of the held top plates at full scale, hold state
.include header.spice
.include cells.spice

.options klu
.csparam vdd={vdd}

* The positive full-scale sample as the settling bench held it at ss
.param tp_held=0.0785
.param tn_held=1.5415

Xdut tp tn vinp vinn vrefp vrefn vcm vddd 0 sample sample_top
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 sar10_cdac

* Top plates held by sources, whose currents are the leakage into each plate
Vtp tp 0 DC {tp_held} AC 1
Vtn tn 0 DC {tn_held} AC 0

* Supplies and references, VDDD at its ripple trough, and the input at full scale
Vvddd vddd 0 {vdd - ripple_mv / 1000}
Vvrefp vrefp 0 {vdd}
Vvrefn vrefn 0 0
Vvcm vcm 0 {vdd / 2}
Vvinp vinp 0 {vdd - vdd / 1024}
Vvinn vinn 0 {vdd / 1024}

* Hold state: SAMPLE, SAMPLE_TOP, UP and DN low
Vsample_top sample_top 0 0
Vsample sample 0 0
Vup8 up8 0 0
Vup7 up7 0 0
Vup6 up6 0 0
Vup5 up5 0 0
Vup4 up4 0 0
Vup3 up3 0 0
Vup2 up2 0 0
Vup1 up1 0 0
Vup0 up0 0 0
Vdn8 dn8 0 0
Vdn7 dn7 0 0
Vdn6 dn6 0 0
Vdn5 dn5 0 0
Vdn4 dn4 0 0
Vdn3 dn3 0 0
Vdn2 dn2 0 0
Vdn1 dn1 0 0
Vdn0 dn0 0 0

.control
op
let into_tp = i(vtp)
let into_tn = i(vtn)
ac lin 1 1meg 1meg
let c_tp = abs(imag(i(vtp))) / (2 * pi * 1e6)
alter vtp ac = 0
alter vtn ac = 1
ac lin 1 1meg 1meg
let c_tn = abs(imag(i(vtn))) / (2 * pi * 1e6)

* Drift of TP - TN over two decision cycles at 5 MS/s, in LSB at the input for the bench's gain at ss
let drift = (op1.into_tp / ac1.c_tp - op1.into_tn / ac2.c_tn) * 25e-9
let droop_lsb = drift / (0.90524 * 2 * vdd / 1024)
print op1.into_tp op1.into_tn ac1.c_tp ac2.c_tn drift droop_lsb
.endc
.end
