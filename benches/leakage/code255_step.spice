* sar10_cdac residue of code 255 after its last decision, timing table at 5 MS/s
.include header.spice
.include cells.spice

.options method=gear trtol=1
.options klu
.csparam vdd={vdd}
.csparam vddd={vdd - ripple_mv / 1000}

Xdut tp tn vinp vinn vrefp vrefn vcm vddd 0 sample sample_top
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 sar10_cdac

* Supplies and references, VDDD at its ripple trough
Vvddd vddd 0 {vdd - ripple_mv / 1000}
Vvrefp vrefp 0 {vdd}
Vvrefn vrefn 0 0
Vvcm vcm 0 {vdd / 2}

* Centre of code 255, (255.5 - 512) LSB, through 50 ohm
.param vin_code={(255.5 - 512) * 2 * vdd / 1024}
.csparam vin_code={(255.5 - 512) * 2 * vdd / 1024}
Vvinp vinp_source 0 {vdd / 2 + vin_code / 2}
Rvinp vinp_source vinp 50
Vvinn vinn_source 0 {vdd / 2 - vin_code / 2}
Rvinn vinn_source vinn 50

* Top plates float at 37.5 ns, hold step at 43.75 ns, and every decision of code 255 at 56.25 ns: DN[8], DN[7] and
* UP[6] to UP[0]
Vsample_top sample_top 0 PWL(0 {vdd - ripple_mv / 1000} 37.5n {vdd - ripple_mv / 1000} 37.55n 0)
Vsample sample 0 PWL(0 {vdd - ripple_mv / 1000} 43.75n {vdd - ripple_mv / 1000} 43.8n 0)
Vdn8 dn8 0 PWL(0 0 56.25n 0 56.3n {vdd - ripple_mv / 1000})
Vdn7 dn7 0 PWL(0 0 56.25n 0 56.3n {vdd - ripple_mv / 1000})
Vup6 up6 0 PWL(0 0 56.25n 0 56.3n {vdd - ripple_mv / 1000})
Vup5 up5 0 PWL(0 0 56.25n 0 56.3n {vdd - ripple_mv / 1000})
Vup4 up4 0 PWL(0 0 56.25n 0 56.3n {vdd - ripple_mv / 1000})
Vup3 up3 0 PWL(0 0 56.25n 0 56.3n {vdd - ripple_mv / 1000})
Vup2 up2 0 PWL(0 0 56.25n 0 56.3n {vdd - ripple_mv / 1000})
Vup1 up1 0 PWL(0 0 56.25n 0 56.3n {vdd - ripple_mv / 1000})
Vup0 up0 0 PWL(0 0 56.25n 0 56.3n {vdd - ripple_mv / 1000})
Vup8 up8 0 0
Vup7 up7 0 0
Vdn6 dn6 0 0
Vdn5 dn5 0 0
Vdn4 dn4 0 0
Vdn3 dn3 0 0
Vdn2 dn2 0 0
Vdn1 dn1 0 0
Vdn0 dn0 0 0

* Time points at the reads
Vread read 0 PWL(0 0 43.65n 0 56.15n 0 71.15n 0 86.15n 0 101.15n 0)
Rread read 0 1

.save v(tp) v(tn) v(xdut.bp8) v(xdut.bn8) v(xdut.bp6) v(xdut.bn6)
.tran 0.05n 101.25n

.control
run
let difference = v(tp) - v(tn)
meas tran sampled find difference at=43.65n
meas tran held find difference at=56.15n
meas tran settled find difference at=71.15n
meas tran later find difference at=86.15n
meas tran last find difference at=101.15n
meas tran bp6_level find v(xdut.bp6) at=101.15n
meas tran bn8_level find v(xdut.bn8) at=101.15n
let gain = (held - sampled) / (-vin_code)
let lsb = 2 * vdd / 1024
let residue_lsb = last / (gain * lsb)
let settled_change_lsb = (last - settled) / (gain * lsb)
let later_change_lsb = (last - later) / (gain * lsb)
print gain residue_lsb settled_change_lsb later_change_lsb bp6_level bn8_level
rusage traniter tranpoints trantime
.endc
.end
