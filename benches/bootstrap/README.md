# Bootstrapped input switch

boot_switch.spice holds one half's bootstrapped NMOS input switch at schematic level, drawn from kit devices only. A single main switch (Xmain, nfet_01v8_lvt, width `wmain`) stands for the sum of the half's input switches, whose sources all sit on VINP. While SAMPLE is high, the gate of the main switch sits on the top plate of a 1.17 pF boost capacitor whose bottom plate follows VINP, so the gate-source voltage is the capacitor's charge (VDDA, shared with the gate's parasitics). The body of the main switch sits on that bottom plate, so it sees no body effect while tracking and is at VSS while holding.

## Operation

While SAMPLE is low, Xcharge holds the top plate `t` at VDDA, Xclamp holds the bottom plate `b` at VSS, and the gate `g` rests on `b` through Xdischarge, whose gate `y` is pulled to VDDD by Xrelease.

When SAMPLE rises, `y` is pulled onto `b` (still clamped at VSS) and the weak top-plate switch Xtop lets `g` take its charge from the capacitor over a few hundred ps. A delayed copy of SAMPLE (`late`, about 1 ns later) then releases the clamp, connects `b` to VINP through the transmission gate Xinputn/Xinputp and closes the strong top-plate switch Xtopstrong. The gate then follows VINP plus the boost voltage.

When SAMPLE falls, `b` is let go of VINP at once and pulled down slowly by Xbottom, and `y` goes back to VDDD. The gate follows `b` down through the top-plate switches until Xdischarge, whose gate is now above `b`, shorts `g` to `b`. Xclamp takes `b` to VSS several ns later. The gate is never discharged straight to VSS, because the device doing so would see the whole boosted voltage across drain and source.

Note that the turn-off is slower than a classic design, 1.2 ns at ff and up to 3.0 ns at ss for an input at vdd, because `b` must fall slowly enough for the gate to follow it. You must check this against the break-before-make gap between SAMPLE and the VCM switches of the bottom plates.

## Devices

All devices have L = 0.15 um unless stated. Widths are in um.

| Device | Kind | W/L | Drain | Gate | Source | Body | Well |
|---|---|---|---|---|---|---|---|
| Xinvn, Xinvp | nfet_01v8, pfet_01v8 | 1, 2 | sampleinv | sample | vss, vddd | vss, vddd | n-well on VDDD |
| Xinvcap | cap_mim_m3_1 | 4 x 4 | sampleinv | | vss | | |
| Xslow1n, Xslow1p | nfet_01v8, pfet_01v8 | 0.42, 0.42/1 | slowb | sample | vss, vddd | vss, vddd | n-well on VDDD |
| Xslowcap | cap_mim_m3_1 | 7 x 7 | slowb | | vss | | |
| Xslow2n, Xslow2p | nfet_01v8, pfet_01v8 | 1, 2 | late | slowb | vss, vddd | vss, vddd | n-well on VDDD |
| Xnanda, Xnandb | nfet_01v8 | 2, 2 | connectb, stack | late, sample | stack, vss | vss | |
| Xnandc, Xnandd | pfet_01v8 | 1, 1 | connectb | sample, late | vddd | vddd | n-well on VDDD |
| Xconnectn, Xconnectp | nfet_01v8, pfet_01v8 | 1, 2 | connect | connectb | vss, vddd | vss, vddd | n-well on VDDD |
| Xinputn | nfet_01v8_lvt | 4 | b | connect | vinp | vss | |
| Xinputp | pfet_01v8_lvt | 4/0.35 | b | connectb | vinp | vdda | n-well on VDDA |
| Xholdn, Xholdp | nfet_01v8, pfet_01v8 | 0.42/1, 2 | hold | late | vss, vddd | vss, vddd | n-well on VDDD |
| Xclamp | nfet_01v8 | 32 | b | hold | vss | vss | |
| Xbottom | nfet_01v8 | 0.42/0.25 | b | sampleinv | vss | vss | |
| Xcap | cap_mim_m3_1 | 24 x 24 | t (c0) | | b (c1) | | |
| Xcharge | pfet_01v8 | 2 | t | g | vdda | t | n-well on t |
| Xtop | pfet_01v8 | 2 | g | y | t | t | n-well on t |
| Xtopstrong | pfet_01v8 | 10 | g | ystrong | t | t | n-well on t |
| Xstrongn | nfet_01v8_lvt | 1 | ystrong | connect | b | vss | |
| Xstrongp | pfet_01v8_lvt | 1/0.35 | ystrong | connectb | b | vdda | n-well on VDDA |
| Xstrongrelease | pfet_01v8 | 2 | ystrong | connect | vddd | vdda | n-well on VDDA |
| Xfollown | nfet_01v8_lvt | 1 | y | sample | b | vss | |
| Xfollowp | pfet_01v8_lvt | 1/0.35 | y | sampleinv | b | vdda | n-well on VDDA |
| Xrelease | pfet_01v8 | 2 | y | sample | vddd | vdda | n-well on VDDA |
| Xdischarge | nfet_01v8_lvt | 2 | g | y | b | b | p-well on b in a deep n-well on VDDA |
| Xmain | nfet_01v8_lvt | wmain | plate | g | vinp | b | p-well on b in a deep n-well on VDDA |

Only Xmain and Xdischarge touch the boosted gate with an NMOS, so only they need an isolated p-well, tied to `b`, in a deep n-well tied to VDDA. Xcharge, Xtop and Xtopstrong share one n-well tied to `t`. Every other NMOS sits in the substrate at VSS. The n-well on `t` rises to about vinp plus the boost voltage (up to about 1.9 vdd) against the substrate. That is a well junction rather than a terminal pair of a device, so drover/voltages.py does not judge it.

## Study bench

benches/bootstrap.py runs one transient a corner with three copies of the switch (W = `--wmain`): one samples a -0.5 dBFS sine at 2.4988 MHz onto 5.5 pF and 300 ohm to VCM, one samples a staircase of 9 levels from 0 to vdd (two periods each) onto the same load, and one tracks the staircase with its drain held 1 mV above the input through 10 ohm, which gives the on-resistance. SAMPLE is high 43.75 ns of every 200 ns, on VDDD at vdd - 0.05 V, with 200 ps edges. The deck saves every node that a device touches, and drover/voltages.py reads them back.

```
make bootstrap
.venv/bin/python -m drover.voltages build/bootstrap/ss_cold/bootstrap.sp build/bootstrap/ss_cold/nodes.txt --vdd 1.62
```

The bench exits non-zero when a run fails or a device pair exceeds 1.05 vdd. drover.voltages exits with 1 on a pair past the limit and 2 on a missing node or unreadable data.

## Results

These figures come from `make bootstrap` at commit a3c4fec, with W = 64 um. That is about four times the 16.8 um of
input switches a half that drover size chooses, so the boost share is lower here than it would be with the chosen
width.

| Figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| Gate-source voltage while tracking, staircase (V) | 1.612 to 1.662 | 1.453 to 1.498 | 1.461 to 1.503 | 1.770 to 1.825 |
| Least gate-source voltage over vdd | 0.896 | 0.897 | 0.902 | 0.894 |
| On-resistance, 0 V to vdd (ohm) | 11.90 to 12.21 | 19.77 to 20.47 | 11.11 to 11.45 | 8.07 to 8.21 |
| Gate settling to 90 % (ns) | 2.39 | 3.91 | 3.01 | 1.57 |
| Turn-off to 0.3 V of gate drive (ns) | 1.79 | 3.05 | 2.41 | 1.19 |
| Worst pair over its limit | 0.985 | 0.989 | 0.991 | 0.979 |

The boost voltage is VDDA times Cb / (Cb + Cg), where Cg is mostly the main switch's gate and grows with the input. From the least gate-source voltage at ss_cold, Cg is about 0.13 pF at W = 64 um and 0.24 pF at W = 128 um, about 1.8 fF for each um of main switch. To keep the share near 0.9, scale the capacitor with the main switch (about 16 fF of Cb for each um), and Xtopstrong with it.

| W (um) | Cb (pF, drawn side) | Least share, ss_cold | Least share, ff | Worst pair over its limit, ss_cold | Worst pair over its limit, ff |
|---|---|---|---|---|---|
| 32 | 1.17 (24 um) | 0.941 | 0.937 | 0.991 | 0.992 |
| 64 | 1.17 (24 um) | 0.902 | 0.894 | 0.991 | 0.979 |
| 128 | 1.17 (24 um) | 0.830 | 0.817 | 0.990 | 0.976 |
| 128 | 2.33 (34 um) | 0.908 | 0.900 | 0.999 | 0.976 |

At W = 128 um the 24 um capacitor misses 0.85 vdd. With the 34 um capacitor and Xtopstrong left at 10 um the gate meets it, but the gate-to-bottom-plate pair of Xdischarge at ss_cold comes within 1.3 mV of its limit during the turn-off, so Xtopstrong must grow with the capacitor.
