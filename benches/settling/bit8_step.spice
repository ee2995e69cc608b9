* sar10_cdac bit 8 step from the hold state, timing table at 5 MS/s
.include header.spice
.include cells.spice

.options method=gear trtol=1
.options klu
.csparam vdd={vdd}

Xdut tp tn vinp vinn vrefp vrefn vcm vddd 0 sample sample_top
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 sar10_cdac

* Supplies and references, VDDD at its ripple trough
Vvddd vddd 0 {vdd - ripple_mv / 1000}
Vvrefp vrefp 0 {vdd}
Vvrefn vrefn 0 0
Vvcm vcm 0 {vdd / 2}

* Differential input of 0.3 vdd, for which bit 8 goes UP
Vvinp vinp 0 {vdd / 2 + 0.15 * vdd}
Vvinn vinn 0 {vdd / 2 - 0.15 * vdd}

* Top plates float at 37.5 ns, hold step at 43.75 ns, UP[8] at 56.25 ns
Vsample_top sample_top 0 PWL(0 {vdd - ripple_mv / 1000} 37.5n {vdd - ripple_mv / 1000} 37.55n 0)
Vsample sample 0 PWL(0 {vdd - ripple_mv / 1000} 43.75n {vdd - ripple_mv / 1000} 43.8n 0)
Vup8 up8 0 PWL(0 0 56.25n 0 56.3n {vdd - ripple_mv / 1000})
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

* Time points at the reads
Vread read 0 PWL(0 0 43.65n 0 56.15n 0 62.5n 0 71.15n 0 86.15n 0)
Rread read 0 1

.save v(tp) v(tn)
.tran 0.05n 86.25n

.control
run
let difference = v(tp) - v(tn)
meas tran sampled find difference at=43.65n
meas tran held find difference at=56.15n
meas tran early find difference at=62.5n
meas tran settled find difference at=71.15n
meas tran late find difference at=86.15n
let gain = (held - sampled) / (-0.3 * vdd)
let lsb = 2 * vdd / 1024
let bit8_residual_lsb = abs(early - settled) / (gain * lsb)
let bit8_late_change_lsb = abs(late - settled) / (gain * lsb)
let weight_8 = (settled - held) / (gain * lsb)
print gain bit8_residual_lsb bit8_late_change_lsb weight_8
rusage traniter tranpoints trantime
.endc
.end
