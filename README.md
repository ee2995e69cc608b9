# drover-sizer

drover-sizer sizes and compiles the analog core of a 10-bit fully differential SAR ADC on SKY130 (sky130A, 1.8 V,
5 MS/s). You give the tool the converter's targets, and it writes the schematic netlist, the layout and the LEF of
every cell of the core: a merged capacitor DAC (binary MSBs, a coupling capacitor Cc and a C-2C LSB ladder) and its
preamplifier-and-latch comparator. The cells are signed off over corners, mismatch and extraction by `signoff`.

## Set-up

You need a machine with the SKY130 kit under `$PDK_ROOT` (sky130A), Magic, Netgen, KLayout, ngspice and the
`signoff` command on the PATH. `signoff` is the project's sign-off tool. Only a run whose last line is
SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make` | creates the virtual environment `.venv`, installs the package `drover` with numpy, sympy, klayout, pytest and pytest-xdist, and builds every cell into build/ |
| `make test` | what CI runs: the build, the unit tests, the guard-ring, shield and implant rules, `signoff run signoff/sar10.toml`, the prediction check and the list of open rows |
| `make size` | sizes the capacitor array and its switches and rewrites design/sar10.json, docs/sizing.md and docs/input_switch_ohms.svg |
| `make check-prediction` | holds the sizing's predictions against the figures and logs of the sign-off run that has just been made |
| `make bootstrap` | simulates the bootstrapped input switch at every corner and checks every device's terminal voltages |
| `make mc N=400` | runs N more linearity samples at tt through `signoff sim` and prints their spread, for a study that gates nothing |

Other targets are `make build`, `make cells`, `make pytest`, `make rules`, `make signoff`, `make check-weights` (the
linearity bench at tt through `signoff sim`, held against the predicted weights), `make solve` (the worked example in docs/), `make couplings` (the weights and foreign couplings of the
extracted array in docs/) and `make picture` (the layout picture in docs/).

## Cells

| Cell | Contents | State |
|---|---|---|
| sar10_cdac | both array halves with their dummy rings, the switches and drivers of every plate, the reset gates of the top plates and ladder nodes, the guard ring, the shields and the met5 cover | built |
| sar10_comp | preamplifier and latch | not built |
| sar10_core | sar10_cdac and sar10_comp | not built |

Everything not built or not met yet is listed in signoff/pending, which `make test` prints.

## The capacitor array

Each half of sar10_cdac holds M binary MSB capacitors (2^(M-1) units down to one unit), one input unit, the coupling
capacitor Cc and a K-stage C-2C ladder, with M + K = 9. `make size` chooses the split, the unit, Cc and the
termination and writes them into design/sar10.json, from which the netlist and the layout are built. design/sar10.toml
holds only the converter's targets. The chosen array is M = 7, K = 2 on a 4.5 um x 4.5 um cap_mim_m3_1 unit
(43.2 fF). Cc is 114.8 fF in three trimmed slots and the termination 24.0 fF in one, and one unit of each of bits 2
to 8 is trimmed by 1 to 9 %. docs/sizing.md gives every candidate and the reason for the choice. The input unit samples the
input with the MSBs while the ladder's bottom plates stay at VCM, so that the ladder nodes stay inside the rails near
full scale, and it gives the input the same 128-unit weight as the DAC's full scale.

The units of each MSB bit and the input unit sit common-centroid in one block of each half, with the single-unit bit
and the input unit on two of the four sites around the block centre. The top plates of the block form one met4
sheet, held 0.4 um from the grounded met4 around it, and a met4 bus takes each top plate out through the dummy ring
to its pin, between grounded shields and under grounded met5. Bottom plates leave their units through a met3 tab and
via2, and run in met1 tracks in the channel below each row to met2 trunks on the outer side of each half, which run
down into the switch bank below the half. A ring of grounded dummy units surrounds each half.

### The ladder

The ladder nodes float during the conversion exactly as the top plates do, so a bottom-plate route of another bit
must never run beside them. The ladder therefore sits in two rows above the block, apart from every bottom-plate
track:

| Row | Units, outer side first (K = 2) |
|---|---|
| series row | dummy, the series capacitor of node 1 (two units), dummies |
| node row | dummy, termination, the shunts of nodes 2 and 1, Cc (three slots) |

A longer ladder holds the series capacitors of nodes K-1 to 1 and the shunts of nodes K to 1 in the same order.

Every conductor in the channel between the two rows belongs to a ladder node. Each node's plates are joined there in
met4 and, through via3, to the bottom plates of its series capacitor, so no ladder node needs a met1 or met2 track. Side
by side, a ladder node's bottom plate only meets its own shunt, another ladder node or a grounded dummy. The shunts and
the termination send their bottom plates down into the channel between the node row and the block, where their tracks
run under a grounded met4 sheet that fills the channel. A grounded met3 strip along the middle of that channel keeps the
node row's bottom plates, Cc's among them, apart from the block's. Cc sits at the comparator end of the node row. Its
top plates join the top-plate sheet across that channel, where no track runs, and grounded met4 walls it off from the
shunt of node 1 and from the channel above it. The ladder units and Cc sit outside the common-centroid block, so a
linear gradient across the array moves them against the MSBs, which it leaves in place. A relative error e of Cc or of
one ladder unit moves a weight by at most about 4e LSB with K = 2 (16e LSB with K = 4), the ladder's full scale,
against 256e LSB for the same error on all of bit 8.

Each ladder node leaves the array through the column gap of the series row that lies between its own top and bottom
plates, then through the top dummy row, and runs on met4 to its reset gate in the strip above the array, with grounded
met4 on both sides and grounded met5 above. rules/guard_shield.py checks these exits as it checks the top-plate buses, from 0.5 um outside
the capacitor rows on. Inside the rows a ladder node's neighbours are its own plates and other floating nodes, so no
grounded metal can sit between them. For a ladder of more than four nodes the shunts are spread out, one beside each
exit, and the rows get wider than the block, which then gets dummy columns on its outer side.

The more significant node takes the top plate of Cc and of every series capacitor. A bottom plate is a met3 plate
0.14 um larger than the capacitor on every side. It carries the unit's whole area and fringe capacitance to the
substrate, about 0.9 fF with the met3 coefficients of the kit's Magic technology file (12.37 aF/um2 and 40.99 aF/um),
and it faces the neighbouring bottom plates 1.22 um away. The top plate sits on its own bottom plate, which screens it
from the substrate. A parasitic at the top plate only scales the whole converter, and a parasitic at ladder node 1
moves the ladder's full scale, which Cc can absorb. A parasitic further down the ladder moves fewer bits by less, so
the bottom plates go to the less significant node.

`make couplings` (that is, `drover couplings`) extracts the built cell with `signoff extract`, solves every bit's
weight by charge conservation on the extracted capacitances and writes docs/couplings.md. A foreign coupling is an
extracted capacitance between a driven net and a floating node that none of that net's capacitors touches. The page
lists every one in fF and in LSB, and gives each bit's foreign share (its weight with and without the foreign
couplings, relative to bit 8). tests/test_couplings.py holds every foreign share of the built cell within 0.05 LSB.

The netlist and the layout are both written from the one description of the array in drover/structure.py and of
the switches in drover/switchbank.py. The netlist is never extracted from the layout.

### Trimmed units

A unit can carry a MiM smaller than its slot. The slot keeps the unit's met3 bottom plate, its met4 strap, its joins
and its routes, and only the capm and its via3 contacts shrink, centred and on the 5 nm grid. The sizing uses this for
the pieces of Cc and of the termination, which it solves to any value up to one unit each, and for one unit of each
bit, whose MiM absorbs the parasitic capacitance that the bit's routes add. Magic counts the met4 strap over the met3
plate of every unit as overlap capacitance beside the MiM, about 2.3 fF for a 4 um unit, so a trimmed unit keeps
that part whole. A trimmed unit under the top-plate sheet gets grounded met5 over its whole slot, because its strap
reaches past its capm.

## Switches and drivers

Every bottom plate of both halves has its own switches, decoding and drivers on VDDD, in a switch bank below each
half. The top plates and ladder nodes have reset gates in a strip above the array, and one guard ring closes around
the array and both banks. The cell is 301.83 um x 273.90 um, the size of its LEF (views/sar10_cdac.lef).

| Port | Direction | Meaning | Pin |
|---|---|---|---|
| TP, TN | output | top plates of the P and N halves, the comparator inputs | met4, top edge |
| VINP, VINN | input | differential input, sampled onto the MSBs and the input unit | met3, left edge (VINP) and right edge (VINN) |
| VREFP, VREFN | supply | references, and VREFP is also the n-well of every switch PMOS | met3, left edge |
| VCM | supply | mid-rail, (VREFP + VREFN) / 2 | met3, left edge |
| VDDD | supply | decoding and drivers | met3, left edge |
| VSS | ground | substrate, dummies, guard ring, shields and met5 cover | met1, on the guard ring |
| SAMPLE | input | the bottom plates track the input while it is high | met2, bottom edge |
| SAMPLE_TOP | input | the top plates and ladder nodes are held at VCM while it is high | met3, left edge |
| UP[8:0], DN[8:0] | input | decision of each weighted bit | met2, bottom edge |

The port order is fixed by a [[cell]] ports entry in signoff/sar10.toml and does not follow the split. The ladder
nodes and bottom plates are internal nets.

Drive SAMPLE, SAMPLE_TOP and every UP and DN pin from a sky130_fd_sc_hd__buf_4 or stronger on VDDD. Each UP and DN
pin carries the decoding gates of both halves and 34 to 40 fF of their wiring, and SAMPLE_TOP the reset drivers of
both halves and 143 fF of wiring (the extracted cell's capacitance to every other net). A sky130_fd_sc_hd__buf_1 is
too weak: with it the bit steps at ss_cold do not settle within 0.5 LSB in half a decision cycle.

### Decoding

A bottom plate of the P half goes to the state below. The N half swaps UP and DN, so one decision moves the two
halves the opposite way. The input unit follows the input while SAMPLE is high and sits at VCM otherwise, and the
ladder's termination is tied to VCM.

| SAMPLE | UP | DN | Sampled bit (8 to K) | Ladder bit (K-1 to 0) |
|---|---|---|---|---|
| 1 | any | any | input | VCM |
| 0 | 0 | 0 | VCM | VCM |
| 0 | 1 | 0 | VREFP | VREFP |
| 0 | 0 | 1 | VREFN | VREFN |
| 0 | 1 | 1 | VCM | VCM |

When UP and DN are both asserted, neither reference request is active, so the plate stays at VCM as if the bit were
undecided. No plate is ever connected to both references. tests/test_decoding.py simulates the decoding of every
plate kind in ngspice for every combination of SAMPLE, UP and DN.

Each state of a plate is enabled by a NOR of its own active-low request and of the other states' feedback. The
feedback of a state is its NMOS gate seen through two small inverters, so a state can close only once the NMOS gate
of every other state of that plate has fallen below the inverter threshold. This breaks before it makes on both edges
of SAMPLE and on every change between VCM and a reference. Each switch is driven by two inverters: the first drives
the PMOS gate, if the switch has one, and the second, and the second drives the NMOS gate, so a switch opens its PMOS
first. Where the first
inverter is large, two buffers sit between it and the enable, so that every stage drives about four times its own
input. SAMPLE reaches the plates of each half through a taper of three inverters, whose output (P_SB, N_SB) drives
every plate's decoding. The settling bench counts every time two switches of one plate conduct together (the row
switch_overlap, which must be zero) and prints the shortest break it saw.

### Gates, bodies and wells

| Switch | Devices | NMOS gate | PMOS gate | NMOS body | PMOS n-well |
|---|---|---|---|---|---|
| input, on the MSBs and the input unit | nfet_01v8_lvt (L 0.15 um) and pfet_01v8_lvt (L 0.35 um) | second driver inverter | first driver inverter | VSS | VREFP |
| VCM, on every plate | as the input switch | second driver inverter | first driver inverter | VSS | VREFP |
| VREFP | pfet_01v8 (L 0.15 um) | | first driver inverter | | VREFP |
| VREFN | nfet_01v8 (L 0.15 um) | second driver inverter | | VSS | |
| top-plate reset | nfet_01v8_lvt (L 0.15 um) | P_RG or N_RG, SAMPLE_TOP through two inverters | | VSS | |
| ladder reset | as the input switch | P_RG or N_RG | P_RB or N_RB, SAMPLE_TOP through one inverter | VSS | VREFP |
| decoding, drivers and buffers | nfet_01v8 and pfet_01v8 (L 0.15 um) | | | VSS | VDDD |

Every driver inverter runs on VDDD and VSS. The switch PMOS wells sit on VREFP, the highest level that any switch
passes, so that no source junction of a VREFP switch is forward biased when VDDD dips below VREFP. A standard-threshold
switch cannot pass mid-rail at ss and -40 °C, so the VCM, input and reset switches use low-threshold devices.

An off low-threshold PMOS holds its gate at VDDD, which is at or below its source when that source is a plate at
VREFP or a top plate near the rail, and more so at VDDD's ripple trough. At ff and 125 °C such a device conducts in
subthreshold. The top-plate reset gate is therefore a low-threshold NMOS alone, whose gate sits at VSS while it is off,
so that a full-scale sample does not drain away before the first decisions. A ladder node swings less: in the charge
model of the committed array it stays at least 0.29 V under VDDD's trough at 1.62 V and 0.37 V under it at 1.98 V
over every input and decision (tests/test_ladder_range.py), where the PMOS of its 2.17 um reset gate passes some tens
of nA at ff and 125 °C. The VCM and input switches keep their low-threshold PMOS, which pulls every plate on VREFP
some millivolts below it at ff and 125 °C, and the leakage bench measures what that costs. docs/sizing.md compares
the VCM switch with a low-threshold NMOS alone, a boosted gate drive and a VCM state made of capacitor halves.

### Taps and implants

Every logic and switch cell with an NMOS has a p tap along its bottom edge, under its VSS rail, and its psdm runs the
cell's full width. The tap stops 0.135 um short of both side edges, half the kit's tap spacing, so that the taps of
abutted cells stay 0.27 um apart and the psdm passes the tap's end by 0.135 um where a row of cells ends or a gap
opens. A logic cell's n tap stops 0.18 um short, inside its n-well's enclosure.

Magic's DRC, which `signoff run` uses, reads an implant as a property of the diffusion under it and does not see where
a drawn psdm or nsdm stops short of that diffusion. rules/implants.py, which `make rules` runs on the built cell, holds
every diffusion and tap under exactly one implant, and that implant 0.125 um past each of its edges but those that
butt on diffusion or tap of the other implant (the kit's rules psd.5a and nsd.5a). The planted fault psdm_flush draws
the p tap of every cell to its side edges again, and the check then finds 208 places where psdm encloses a tap end by
less than 0.125 um, which `signoff run --only drc` passes.

### How VDDD ripple reaches a floating node

While the top plates and ladder nodes float, their reset gates are open. The NMOS gate (P_RG, N_RG) is then held at
VSS by its driver's NMOS, and the PMOS gate of each ladder reset (P_RB, N_RB) at VDDD by its driver's PMOS. The top
plates have no reset PMOS, so VDDD ripple reaches TP and TN only through the bottom plates, while it reaches every
ladder node through the overlap capacitance of its reset PMOS and through the wiring of the RB net beside the node.
The sizing's estimate of the drawn wiring gives 0.57 fF from P_RB to LP1 and 0.60 fF to LP2 (docs/sizing.md,
Estimated parasitics), to which the device overlaps add. The bottom plates give the weaker path. Each plate is held
by its closed switch, while the gates of its open switches sit on VDDD or VSS and couple ripple onto it through their
overlap capacitance. The closed switch shunts that with its on-resistance before any of it reaches a top plate
through the array. No junction of a switch is tied to VDDD. Both halves have the same paths, so to first order the
ripple is common mode at the comparator. The carry bench, which is not built yet, measures what is left (the rows
ripple_decisions and ripple_settling).

### Timing table

The SAR controller runs 16 clock cycles a conversion, so the clock is 80 MHz at 5 MS/s. SAMPLE and SAMPLE_TOP rise
together. SAMPLE_TOP falls at the end of cycle 3, so the top plates and ladder nodes float before the bottom plates
leave the input, and SAMPLE falls half a cycle later. The comparator decides in the first half of each decision
cycle, and UP or DN of the bit is set at the middle of the cycle, which leaves the second half (6.25 ns) for the DAC
to settle. The hold step has the same half cycle before the first decision. drover/timing.py holds the table.

| Edge | Time at 5 MS/s (ns) |
|---|---|
| SAMPLE and SAMPLE_TOP rise | 0.00 |
| SAMPLE_TOP falls | 37.50 |
| SAMPLE falls (hold step) | 43.75 |
| first decision (bit 9) | 50.00 |
| UP[8] or DN[8] set | 56.25 |
| UP[7] or DN[7] set | 68.75 |
| UP[6] or DN[6] set | 81.25 |
| UP[5] or DN[5] set | 93.75 |
| UP[4] or DN[4] set | 106.25 |
| UP[3] or DN[3] set | 118.75 |
| UP[2] or DN[2] set | 131.25 |
| UP[1] or DN[1] set | 143.75 |
| UP[0] or DN[0] set | 156.25 |
| last decision (bit 0) | 162.50 |
| UP and DN cleared | 193.75 |
| next conversion starts | 200.00 |

## Sizing

`make size` (that is, `drover size`) tries every split with M + K = 9 on square units from 2 um upward, and keeps for
each split the smallest unit that meets four bounds: a differential kT/C noise of at most 0.1 LSB rms at 125 °C, a
systematic DNL of at most 0.1 LSB, a predicted per-sample yield of at least 99.5 % for |DNL| within 0.5 LSB and for
|INL| within 1 LSB, and a layout that the tiler can draw. Of the splits that meet them, it takes the one with the
smallest drawn area.

For every candidate the tool draws the array and estimates the capacitance between every pair of nets from the drawn
geometry with the coefficients of the kit's Magic technology file (drover/parasitics.py). The estimate follows
Magic's own rules for area, overlap, fringe and sidewall capacitance on li1 and the five metals, and
tests/test_parasitics.py holds it within 1 % of Magic's extraction of the built cell on every floating node and every
pair above 1 fF. The estimate leaves out poly and diffusion, so it misses the couplings of the reset gates' poly to
the top plates and ladder nodes (2.2 fF of TP to P_RB), and that test is a listed miss in signoff/pending. With these
parasitics in
place, a damped Newton solve of the charge model sets Cc (the ladder's top bit), the termination (its last bit) and
the trimmed unit of every other bit, so that every bit weighs exactly its binary share of bit 8. Bit 8's own trimmed
unit is held at 0.96 of a unit, which leaves the others room to grow as well as to shrink. The kT/C noise
is kT times the top-plate entry of the inverse nodal capacitance matrix of the reset floating nodes, twice for the two
halves, over the input gain. The yield comes from 10,000 draws of the same charge model with the kit's MiM mismatch on
every instance (drover/montecarlo.py), with a fixed seed.

The parasitics do not follow the MiM model's passive corners, which move the MiM's area capacitance by about 11 % and
its width offset by 0.095 um, so the trims hold exactly only at the nominal corner. The sizing therefore takes the
systematic DNL as the largest over the nominal, high and low corners of the MiM model. This is the bound that rejects
the small units and the long ladders: node parasitics of 13 to 20 fF and the couplings of the bottom-plate routes to
the top-plate sheet need corrections of several percent, and a long ladder multiplies the part that the corners undo.
Note that the trims correct the parasitics as Magic's extraction rules give them, which is what the sign-off
simulates. A parasitic that those rules miss in silicon is not corrected.

The sizing then sizes the switches of the chosen array (drover/switchsizing.py). drover/devicedata.py reads the
on-resistance, gate capacitance and off-state terminal capacitance of every switch kind from the kit's models with
ngspice at each of the four corners, with the gates driven from VDDD at its trough (vdd - ripple_mv, so 50 mV below
vdd), and the delay of a fanout-of-four inverter on the same supply. Each half becomes a linear RC network of its
capacitors, their parasitics and the switches' on-resistance (drover/settling.py). The VCM and input switches are
sized first, by the hold step, and the reference switches next, by every bit step. Each step must settle to 0.25 LSB
within half a decision cycle after its edge, counting the delay of the drivers, at every corner. The switches of a
plate scale with its units, and no device is narrower than 0.42 um.

The delay of the hold step is estimated from the fanout-of-four delay and the gates on its path. The bit steps take
theirs from ngspice (drover/stepdelay.py). Every weighted bit's plate of each half is simulated with its decoding,
break-before-make drivers and switches, with VDDD at its trough, into the capacitance that the plate drives in the
array. Every device carries its drain and source diffusion, and every driver net carries the wiring that the bank's
routing puts on it, taken from Magic's extraction of the drawn cell (a median for each kind of logic net, and a
line in the gate width for the two drivers of a switch). The delay is that of an ideal switch of the sizing's
on-resistance that leaves the same share of the step when the simulated plate last passes it. That share is 0.25 LSB
of the step, or a tenth of the step for the small bits. In the sizing's own transients the wiring and the diffusion
about double the delay (bit 8 at ss on the cell of 25 kohm switches: 1.35 ns without them, 2.89 ns with them), which
is why the sizing first takes the gates' estimate and then strengthens the switches until each step settles with its
own simulated drivers.

Where the switch bank needs more room beside the axis than the array leaves, the tiler moves the two halves apart.

`make size` keeps every ngspice run it makes in build/cache/ngspice/, one folder for each deck, with every file that
the run wrote (drover/simcache.py). The key is the text of the deck and the content of every model file that its
.lib and .include lines reach, so a change to the array or to the kit runs the affected decks again, and a second
`make size` on an unchanged tree runs none. A run that failed is not kept, and an entry whose files do not match its
manifest is run again. A change of ngspice itself is not in the key, so you must empty the cache with `make clean`
after you install another ngspice.

The top-plate reset gates are sized by the charge left on the floating nodes when SAMPLE_TOP falls, after a
full-scale input of the opposite sign, and the ladder reset gates by their time constant against the same sampling
phase. Their junction and overlap capacitance at VCM goes into the parasitic model as capacitance to ground at the
top plates and ladder nodes, and the array is sized again with it, until the reset gates no longer change. The gates
never narrow below those that the array was last sized with, because an array and its gates can otherwise alternate
between two units (the array of the planted fault ladder_sign did, between 8 um and 9 um units). That
capacitance does not follow the MiM corners either, so with the reset gates in place the 4 um unit misses the bound
on systematic DNL (0.108 LSB at the low MiM corner) and the sizing takes the 4.5 um unit. docs/sizing.md lists every
unit tried, the switch widths, the predicted residual and time constant of every step at 5 MS/s and at the 10 MS/s of
the stretch rows, and a power estimate at 5 MS/s from the charge model and the drivers' switching energy.

## Sampling front end

The input switches and the top-plate reset gate carry the sampling current of each half (about 5.5 pF), and their
on-resistance changes with the level they pass. The sampled value therefore carries harmonics that grow with the
input frequency, and bottom-plate sampling does not remove them. `make size` predicts this tracking distortion
(drover/tracking.py) for a -0.5 dBFS input at 2047/4096 of the sample rate, the input of the dynamic bench. The model
integrates each half's RC network over the sampling window with every closed switch at its on-resistance for its
channel voltage, samples the 20 evenly spaced phases of the tracking bench's record and takes the THD of the held
differential top-plate value from harmonics 2 to 9. The [tracking] table of design/sar10.toml gives the input level and the target, -70 dBc
at every corner, which leaves margin under the -64 dBc of the project's tracking row.

The tool sizes three input switch candidates to the target, each together with the top-plate reset gates as drawn:
the standard and the low-threshold transmission gate and a bootstrapped nfet_01v8_lvt. It chooses the one of least
gate area that meets the target at every corner, and writes the figures of every candidate, the top-plate gates' own
distortion and the on-resistance of each kind into design/sar10.json and docs/sizing.md, with the plot
docs/input_switch_ohms.svg.

No candidate meets the target yet, because the top-plate reset gates (an nfet_01v8_lvt of 215.38 um, sized for the
sampled charge) alone give -55.5 dBc at ss_cold in the model, against -62.9 dBc for the transmission gate of 64.03 um
that they replaced. The bootstrapped switch reaches that figure, and the standard gate misses by
far at ss_cold, where it barely conducts at mid-rail. Widening the top-plate gates helps in the model but not in the
tracking bench. With 128.31 um gates and the switches of that sizing, the bench gave -63.9 dBc at tt and -65.6 dBc
at ff (the fresh-clone CI of commit a3c4fec), and the same cell with only its top-plate gates narrowed to 76.16 um
gave -68.0 and -69.0 dBc in signoff sim runs. The model takes each switch at its on-resistance while it is closed, so
it does not see the top-plate gates opening, which appears to set the distortion at tt and ff.

The cell draws low-threshold input switches of the width that the settling asks for, 10.5 kohm a unit (235 um for
bit 8). On the 20-phase record they gave -73.8 dBc at tt, -69.0 dBc at ss, -59.4 dBc at ss_cold and -75.8 dBc at ff
(the sign-off spec run of commit 5a70f29), against -75.6, -70.4, -58.2 and -78.9 dBc in the model with VDDD at vdd
(`make size` at the same commit). The tracking row is met except at ss_cold, and signoff/pending lists it with the
front end's open parts.

## Linearity bench

The linearity bench (benches/linearity.py, a [[bench]] command of signoff) weighs every bit of the extracted
sar10_cdac from charge ratios, with every device of the netlist at its operating point and without a transient. It
holds the cell in one state at a time, solves that state's operating point and runs a small-signal analysis at
100 kHz, all in one ngspice session, so the netlist is loaded once. The behavioural SAR loop in drover/linearity.py
then finds every code transition from the nine weights and the input gain, and DNL and INL come from an endpoint fit
over all 1024 codes. The bench prints dnl_lsb, inl_lsb, their verdicts against the corner's limits (dnl_pass,
inl_pass), the codes where the worst values occur, the gain and each weight (weight_0 to weight_8) in LSB at the input.

SAMPLE, SAMPLE_TOP and every DN are low in every state, so the top plates and ladder nodes float as they do in a
conversion. The analyses are listed below, in the order in which they run.

| Analysis | Raised | Stimulus | Gives |
|---|---|---|---|
| hold_reference | nothing, so every bottom plate is on VCM | VREFP up and VREFN down by vdd/2 | the paths from the references that bypass the plates |
| hold_injection | nothing | 1 V into BPS and -1 V into BNS, each through a bench capacitor of 1 pF | the input unit's charge ratios |
| bit8_reference to bit0_reference | UP of the bit, which takes its P plate to VREFP and its N plate to VREFN | as hold_reference | the bit's charge ratios and plate steps |

For each half, the charge ratio of a bit's plate is the change of the top plate's small-signal voltage from
hold_reference to the bit's analysis, over the change of the plate's own voltage. The ratio times the plate's DC
step between the two operating points is that half's step, and the bit's weight is the sum of both halves' steps.
Note that everything tied to the stepped references moves with them. The n-wells of the switch PMOS sit on VREFP, so
the stimulus moves each top plate by 2.7e-3 of itself even in the hold state, about 1.5 times bit 0's weight. That
path is the same in every state and cancels in the difference. The ratio is taken against the plate, and not against
the stimulus, because the off low-threshold switches of a plate on VREFP leak, so the plate follows the stimulus
only partly while its DC level stays close to VREFP. In the corner runs below, every plate on VREFP followed at
least 0.998 of the stimulus and sat at most 89 uV below VREFP at tt, and 0.980 and 1.2 mV at ss (125 °C). Taken
against the stimulus, bit 8 would read 255.86 LSB at tt against 255.98 LSB, and 254.45 against 255.92 LSB at ss.

The input gain is the mean over both halves of the charge ratios of the plates that sample the input: the MSBs' from
their bit analyses and the input unit's from hold_injection. The sampling state (SAMPLE high) is not solved, because
its operating point took many times the Newton iterations of the hold state in trials of this deck.

The top plates and ladder nodes float in every state, so only leakage would set their level in an operating point.
Bench elements hold them at VCM, the level near which a conversion holds them, and inject the input unit's charge.
They reach the ladder nodes and bottom plates by the names that ngspice gives the cell's inner nets (xdut.lp1), and
no element of the cell changes.

| Bench element | Nodes | Value | Effect on a weight |
|---|---|---|---|
| Lhold0 to Lhold5 | TP, TN, LP1, LP2, LN1 and LN2, each to a VCM source | 1e9 H | a short for the operating points, and at 100 kHz under 3e-8 of a ladder node's admittance and 4e-10 of a top plate's |
| Cinjectp, Cinjectn | BPS and BNS, from their injection sources | 1 pF | none, because each charge ratio is taken against the plate's own voltage |

The leakage of the off reset gates and the resistance of the switches give each charge ratio a small phase, at most
4.2e-4 rad at the four corners in the runs below. The weights take the real part, on which a phase enters only
squared, so this moves no weight by more than 2e-7 of itself (5e-5 LSB on bit 8). Junctions enter at their hold
bias, with the top plates at VCM, whereas in a conversion the top plates move by up to about half of vdd.

Before it weighs the bits, the bench checks every operating point. Each bottom plate must sit within 10 mV of its
state's source and, where the references are stepped, follow the stimulus within 5 %. Each top plate and ladder node
must sit within 10 mV of VCM. A plate that no switch holds, or that two switches hold, fails there. A weight or a gain
that is not positive fails the run, and so does a missing, repeated or unreadable value in the ngspice log.

The transient bench that this one replaced (benches/linearity.py at commit e74104a) stepped every bit of the same
cell in one transient and read the settled top plates. Both ran on the extracted cell at tt without mismatch under
`signoff sim signoff/sar10.toml linearity --corner tt --samples 0`, this bench at commit 5f27070. Every weight agrees
within 0.0016 LSB, and the gain (0.8943254 against 0.8943100) within 1.7e-5 of itself. tests/test_bench_linearity.py
holds the two runs' logs to 0.005 LSB a weight and 1e-4 of the gain.

| Bit | Operating points (LSB) | Transient (LSB) | Difference (LSB) |
|---|---|---|---|
| 0 | 0.9993 | 0.9991 | +0.0001 |
| 1 | 1.9993 | 1.9993 | 0.0000 |
| 2 | 4.0000 | 4.0001 | -0.0001 |
| 3 | 7.9992 | 7.9993 | -0.0002 |
| 4 | 15.9986 | 15.9988 | -0.0002 |
| 5 | 31.9992 | 31.9996 | -0.0004 |
| 6 | 63.9960 | 63.9972 | -0.0012 |
| 7 | 127.9915 | 127.9925 | -0.0010 |
| 8 | 255.9803 | 255.9819 | -0.0016 |

The table below gives the runs of commit 5f27070 under `signoff sim signoff/sar10.toml linearity --corner
tt,ss,ss_cold,ff --samples 0 -j 2` on the 8-core development machine, two runs at once. Four Monte Carlo samples at
tt (`--corner tt --samples 4 -j 2`) gave a DNL of 0.009 to 0.036 LSB and an INL of 0.022 to 0.068 LSB, at 28 s a run.

| Corner | DNL (LSB) | INL (LSB) | Gain | Newton iterations | Seconds a run |
|---|---|---|---|---|---|
| tt | 0.0030 | 0.0061 | 0.89433 | 1,065 | 36.3 |
| ss | 0.0737 | 0.1591 | 0.90524 | 806 | 30.1 |
| ss_cold | 0.0746 | 0.1520 | 0.90548 | 803 | 33.9 |
| ff | 0.0868 | 0.1928 | 0.88149 | 5,021 | 99.6 |

A run spends 12 to 17 s loading the models and the extracted netlist (ngspice's rusage in trials of this deck at
tt), and the rest in the eleven operating points, each found by gmin stepping. The deck skips the plain Newton
attempt, which fails from zero in these states and costs as many iterations as the stepping that follows it. At ff,
with VDDD at 1.98 V, each operating point takes about five times as many iterations as at the other corners, so a
run there takes about 100 s against the 45 s aimed at.

## Settling bench

The settling bench (benches/settling.py, a [[bench]] command of signoff) runs one ngspice transient on the extracted
sar10_cdac with VDDD at its ripple trough, vdd less the corner parameter ripple_mv (1.75 V at tt, 1.57 V at ss and
ss_cold, 1.93 V at ff). SAMPLE, SAMPLE_TOP, UP and DN swing between VSS and the same level, as they would from a
controller on VDDD, but they come from ideal sources with 50 ps edges, so the bench's figures hold for control pins
driven as the port table asks. The references are VREFP = vdd, VREFN = 0 and VCM = vdd / 2. The transient holds three conversions,
so that the kit's models are loaded once for all of them.

| Conversion | Differential input | Sequence | Start at 5 MS/s (ns) |
|---|---|---|---|
| stepped | 0.3 vdd | sample, hold, then every weighted bit once, UP or DN as an ideal SAR decides, each decision cycle stretched to 15 ns | 0 |
| positive full scale | vdd - 1 LSB | sample, then hold for the first two decision cycles without stepping a bit | 200 |
| negative full scale | -(vdd - 1 LSB) | as the positive one | 281.25 |

Every conversion keeps the sampling window of the timing table, so SAMPLE_TOP falls 37.5 ns and SAMPLE 43.75 ns after
its start. In the stepped conversion each bit step keeps its place in its stretched cycle, and UP and DN are cleared one
stretched cycle after bit 0. A full-scale conversion starts half a clock cycle after the clear of the stepped conversion
or after the end of the window of the one before, and the input changes a quarter cycle before that start, while every
input switch is open. Full scale is taken at the last code transition, 1 LSB inside plus and minus vdd (1.6168 V at ss),
which is the largest input that the converter still codes.

### Settling, weights and switches

In the stepped conversion the bench reads the differential top-plate voltage half a decision cycle (6.25 ns at 5 MS/s)
after the hold step and after each bit step, and again 0.1 ns before the next edge. The difference between the two
reads, in LSB at the input, is the residual of that step. The settled reads give every bit's weight and the input gain.
The hold, MSB and first ladder steps are timed by the time that their residual takes to fall from 0.2 to 0.02 of the
step, over ln 10, as the sizing's prediction does. A tail that undershoots, as the difference of the two halves'
responses can, is timed by its slower part. The bench follows the gate of every bottom-plate switch through the whole
transient, judges each gate against half of VDDD, and counts every interval in which two switches of one plate conduct
together.

| Figure | Unit | Meaning |
|---|---|---|
| settling_lsb | LSB | worst residual of the hold step and the nine bit steps |
| hold_residual_lsb, msb_residual_lsb, ladder_residual_lsb | LSB | residual of the hold step, the bit 8 step and the first ladder step (bit 1) |
| hold_tau_ns, msb_tau_ns, ladder_tau_ns | ns | time constant of the same three steps |
| weight_0 to weight_8 | LSB | differential step of each bit, over the gain |
| gain | | held differential top-plate voltage over the differential input |
| droop_positive_lsb, droop_negative_lsb | LSB | drift of each full-scale sample over two decision cycles, positive when its magnitude shrinks |
| droop_lsb | LSB | the larger magnitude of the two |
| overlap_count | | intervals in which two switches of one bottom plate conduct together |
| overlap_ps, break_ps | ps | longest such interval, and the shortest time from one switch of a plate opening to another closing |
| vcm_charge_pc | pC | charge that the VCM source delivers into the cell during the settling time of the MSB step |

The bench also prints the residual of every step as it runs.

### Hold droop

After the hold step of a full-scale sample the top plates sit near the rails (0.08 V and 1.54 V at ss), where an off
switch on them leaks most and the held plate drifts toward VCM. A reset gate whose PMOS held its gate at VDDD, only a
few tens of millivolts above the higher plate, drew 0.27 LSB of drift at ss on the cell of commit 50f5dd2, which is
why the top-plate reset gate is now an NMOS alone. No operating point near VCM sees this leakage. The bench therefore
holds a full-scale sample of each sign for the first two decision cycles (25 ns at 5 MS/s) and prints droop_lsb, the
drift of the differential top-plate voltage over those cycles in LSB at the input, the worse of the two signs.

The drift is the slope of a least-squares line through the simulated points of the second decision cycle alone (62.5 to
75 ns after the start of the conversion at 5 MS/s), times the length of both cycles. It is not read from the first
decision instant, because the hold step is still settling there. At ss_cold, where nothing leaks, the positive
full-scale sample moved by 61 uV (0.021 LSB) away from zero between the first and second decision instants, and by less
than 1 uV between the second and third. A drift read from the first decision instant would count that tail, which the
settling row already holds, as droop. The fit starts 18.75 ns after the hold step, and a plate that moves by a millivolt
changes its leakage current by a few per cent only, so the leakage gives a straight line there. The tests hold a
synthetic tail that still leaves 1 LSB at the first decision, with a time constant of up to 2 ns, under 0.005 LSB of
droop, and a ramp at its slope times 25 ns. The bench fails when fewer than ten simulated points lie in the fitted
cycle, or when a held sample lies more than 5 % from the gain times its input.

### Rows and results

The project's rows in signoff/sar10.toml hold settling_lsb (the row settling), overlap_count (switch_overlap) and
droop_lsb (hold_droop) at every corner, without mismatch. The figures below come from the sign-off spec run of commit
5a70f29 (`signoff run signoff/sar10.toml --only spec -j 6`).

| Figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| settling_lsb | 0.0099 | 0.247 | 0.138 | 0.00094 |
| worst step | bit 2 | bit 4 | bit 2 | bit 2 |
| msb_residual_lsb | under 0.0001 | 0.046 | 0.034 | under 0.0001 |
| ladder_residual_lsb | 0.0044 | 0.025 | 0.052 | 0.00042 |
| hold_tau_ns, msb_tau_ns, ladder_tau_ns | 0.046, 0.26, 1.04 | 0.069, 0.43, 1.24 | 0.118, 0.28, 1.64 | 0.036, 0.18, 0.80 |
| gain | 0.8842 | 0.8959 | 0.8962 | 0.8706 |
| weight_0, weight_1, weight_8 | 0.9992, 1.9994, 255.97 | 1.0297, 2.0364, 255.80 | 1.0320, 2.0388, 256.03 | 0.9632, 1.9548, 255.93 |
| droop_positive_lsb, droop_negative_lsb | 0.00011, 0.00011 | 0.0030, 0.0030 | 0.000076, 0.000076 | 0.000098, 0.000098 |
| overlap_count | 0 | 0 | 0 | 0 |
| break_ps | 478 | 722 | 830 | 338 |
| vcm_charge_pc | -0.075 | -0.055 | 0.146 | -0.155 |

The settling, switch_overlap and hold_droop rows are met at every corner. At ss the bit 4 step leaves 0.247 LSB against
the 0.25 LSB of the row, so that corner keeps almost no margin with VDDD at its trough. On the cell of commit 50f5dd2,
whose bit steps settled as these do, the bench run again on the same files with VDDD at vdd (SIGNOFF_RIPPLE_MV = 0)
gave a worst residual of 0.178 LSB at ss and 0.127 LSB at ss_cold, so the trough adds 39 % and 9 %.

The droop is largest at ss, 0.0030 LSB. The top-plate reset gate is an NMOS alone, whose gate at VSS keeps it off with
its plate near either rail.

### Accuracy, second simulations and run time

The transient uses Gear integration, because the trapezoidal rule leaves a ringing on the floating top plates, with a
largest step of 0.15 ns and trtol = 7. The bench's options `--step NS` and `--trtol N`, which signoff never passes, ran
it on the files of the signoff sim runs at ss and ss_cold against a run with a 0.1 ns step and trtol = 1.

| Setting | ss: bit 8 residual | ss: worst residual | ss_cold: bit 8 residual | ss_cold: worst residual | Newton iterations at ss |
|---|---|---|---|---|---|
| 0.1 ns, trtol = 1 | 0.0474 | 0.230 | 0.0302 | 0.129 | 15,078 |
| 0.15 ns, trtol = 7 (the bench) | 0.0440 | 0.247 | 0.0339 | 0.138 | 9,024 |
| 0.1 ns, trtol = 7 | 0.0516 | 0.240 | | | 11,297 |
| 0.25 ns, trtol = 7 | 0.0057 | 0.249 | 0.0285 | 0.137 | 7,306 |
| 0.25 ns, trtol = 1 | 0.0131 | 0.226 | 0.0239 | 0.130 | |

With the bench's settings every step's residual lies within 12 % of the finer run at both corners, the worst step reads
7 % high, every weight at ss agrees within 0.0001 LSB and the droop within 0.1 % at both. A 0.25 ns step reads the MSB
residual at ss 3.6 to 8 times too low, whatever the trtol. The runs with trtol = 1 at 0.25 ns and the finer run at
ss_cold were made while UP and DN were still cleared 37.5 ns after bit 0 rather than 15 ns, which moves only the second
read of bit 0. At 0.25 ns and trtol = 7 both timelines gave the same residuals but for bit 0's.

benches/settling/bit8_step.spice is a plain ngspice deck, apart from the bench's own, that samples the same 0.3 vdd input with the
timing table at 5 MS/s, steps bit 8 alone from the hold state at 56.25 ns and prints its residual at 62.5 ns against the
value 14.9 ns after the step, with a largest step of 0.05 ns. It includes header.spice and cells.spice from the folder
that it runs in, so it runs in any corner's folder of a signoff sim run of this bench:

    cd build/signoff/sar10.sim.settling/spec/settling/ss_cold
    ngspice -b ../../../../../../benches/settling/bit8_step.spice

At ss_cold it gave a bit 8 residual of 0.0308 LSB, against 0.0339 LSB (msb_residual_lsb) from the bench, 10 % more, and
a bit 8 weight of 256.031 LSB in both. With its step changed to 0.25 ns it gave 0.0239 LSB there, which the bench gave
with the same step and trtol = 1. At ss it gave 0.0521 LSB against the bench's 0.0440 LSB, 15 % less, and a weight of
255.802 LSB in both.

benches/settling/droop_leak.spice holds the top plates of the positive full-scale sample with sources at the voltages
that the bench held at ss (0.0785 V and 1.5415 V), in the hold state with VDDD at its trough. It reads the leakage into
each plate from an operating point, and each plate's capacitance from an AC analysis at 1 MHz. Run in the ss folder of
the cell of commit 50f5dd2, whose top-plate reset gates still had a PMOS, it found 241 nA leaving TN and 0.3 nA
entering TP, each on 7.49 pF, which moves the differential top-plate voltage by 0.807 mV in 25 ns, 0.282 LSB at the
bench's gain. The bench gave 0.271 LSB there, 4 % less.

ngspice took 223 to 236 s a run in the sign-off spec run above, six runs at once on the 8-core machine, against the
3 minutes of the plan, and signoff/pending lists it. Device evaluation is about
three quarters of the transient's time (ngspice's rusage), so the saved vectors cost little. Each run keeps 2,960 to
3,140 time points. At ss_cold about 70 % of them are steps of the largest size in the quiet stretches between edges, and
the first 3 ns after the 18 edges hold about a quarter.

## Leakage bench

The leakage bench (benches/leakage.py, a [[bench]] command of signoff) measures what the off switches of the extracted
sar10_cdac leak in the fast process at 125 °C, a crossing that the specification's ranges allow and no locked corner
holds. The off low-threshold PMOS of every VCM and input switch has its gate at VDDD and its source on a bottom plate at
VREFP = vdd, so it conducts in subthreshold there and pulls each plate on VREFP below it, more so with VDDD at its
ripple trough. The two halves hold different numbers of units on VREFP, so the residue at each decision is wrong. An
off reset gate can leak in the same way out of a top plate that sits near the rail after a full-scale sample, so the
bench holds such samples too.

### Method

The bench solves operating points of the cell in one ngspice session with KLU. SAMPLE and SAMPLE_TOP are low in every
state, VREFP is at vdd, VREFN at 0 and VCM at vdd / 2, and every state is solved with VDDD at vdd and again at its
trough (vdd less ripple_mv).

| State | UP and DN | Input | Top plates | Read |
|---|---|---|---|---|
| after the last decision of codes 1, 127, 255, 256, 511, 512, 767, 768, 896 and 1022 | decision k + 1 of the code sets UP[k] when it is 1 and DN[k] when it is 0, k = 8 to 0, at the level of VDDD | the code's centre, (code + 0.5 - 512) x 2 vdd / 1024 | at VCM | every bottom plate, and the current of VREFP, VDDD and VCM |
| held full-scale sample of each sign | all low | plus or minus (vdd - 1 LSB) | at VCM - g (VINP - VCM) and VCM + g (VINP - VCM) | as above, the leakage into each top plate, and their capacitance matrix from two small-signal analyses at 1 MHz |

Here g is the input gain that the sizing predicts (design/sar10.json). The bench elements below hold the floating nodes
apart from the cell, by the names that ngspice gives the cell's inner nets, and no element of the cell changes.

| Bench element | Nodes | Value |
|---|---|---|
| Vtp, Vtn | TP and TN | a source at the state's level, which an operating point sees exactly as the linearity bench's inductors, and whose current is the leakage into the plate |
| Lhold0 to Lhold3 | LP1, LP2, LN1 and LN2, each to a VCM source | 1e9 H, a short for the operating points and open at 1 MHz |
| Rvinp, Rvinn | VINP and VINN, from their sources | 50 ohm |

In the held states the ladder nodes stay at VCM, whereas in a conversion they follow the top plates part of the way. No
device joins a ladder node to a top plate, so this does not change the leakage into the top plates.

Each plate's offset is its voltage less the level of the source that its state connects: VREFP or VREFN, or VCM for the
input unit and for a bit whose UP and DN are both low or both high. The N half swaps UP and DN, as the decoding does.
The residue error in LSB at the input is the sum over the bits of 2^k (offset of BPk - offset of BNk) / vdd, because a
step of vdd / 2 on both plates of bit k moves the differential residue by 2^k LSB. The input unit holds one MSB unit and
enters with the weight of bit K. Binary weights stand in for the cell's own. A run of the linearity bench on the files
of the 1.98 V run below stops at its level check, because BP8 sits 13.4 mV below VREFP against the 10 mV that it allows.
Its charge ratios, read from the same log without that check, put every weight within 0.07 LSB of binary, and weighing
each plate by its own charge ratio moved the residue error of every state by at most 0.0011 LSB.

The droop is the drift of the held differential top-plate voltage over two decision cycles (25 ns at 5 MS/s), the
leakage into both plates times the inverse of their capacitance matrix times that time, in LSB at the input over g. It
is positive when the sample's magnitude shrinks. The figure extrapolates the leakage of the held level. Near the row's
limit of 0.05 LSB a plate moves by 0.17 mV in that time, which changes its leakage by under 1 %, so the figure is
accurate there. Far past the limit the leakage falls as the plate moves toward VCM, and the figure overstates the drift,
as the second simulation below shows.

| Figure | Unit | Meaning |
|---|---|---|
| residue_lsb | LSB | largest \|residue error\| over every code and both VDDD levels |
| residue_code | | the code where it occurs |
| plate_offset_mv | mV | largest \|offset\| of any bottom plate in any state |
| vrefp_ua | uA | largest current drawn from VREFP |
| droop_lsb | LSB | largest \|droop\| over both signs and both VDDD levels |

The bench also prints a line for every state as it runs, with its residue error or droop, its worst plate and the
current of each supply. It fails on an ngspice error line, on a missing, repeated or unreadable value, on a plate that
sits more than 100 mV from its state's source (a plate that no switch holds), on a held top plate read back off its
source's level by more than 1 uV (a value from another state's analysis), and on a capacitance matrix that is not
positive.

### Rows and results

The project's rows leakage_residue (at most 0.5 LSB) and leakage_droop (at most 0.05 LSB, the limit of hold_droop) in
signoff/sar10.toml run at ff alone, at 125 °C with vdd at 1.62 V and at 1.98 V. The figures below come from the
sign-off spec run of commit 5a70f29 (`signoff run signoff/sar10.toml --only spec -j 6`), and the last column from
`signoff sim signoff/sar10.toml leakage --corner ff --at temp=-40 --at vdd=1.98` on commit 57c236b, whose VCM and
input switches are the same.

| Figure | 1.62 V, 125 °C | 1.98 V, 125 °C | 1.98 V, -40 °C |
|---|---|---|---|
| residue_lsb | 4.141 | 3.385 | 0.0029 |
| residue_code | 1022 | 1022 | 1022 |
| worst residue error with VDDD at vdd (LSB) | 2.457 | 2.009 | 0.0006 |
| residue error at code 255, VDDD at its trough (LSB) | 2.733 | 2.162 | 0.0012 |
| plate_offset_mv | 31.02 | 30.61 | 0.075 |
| vrefp_ua | 390.4 | 458.5 | 0.48 |
| droop_lsb | 0.0144 | 0.0090 | |
| leakage into the lower top plate (nA) | 8.5 | 6.3 | |
| capacitance of each top plate (pF) | 5.87 | 5.86 | 5.76 |
| ngspice (s) | 53.2 | 58.7 | 133.4 |

The leakage_droop row is met at both supplies. The top-plate reset gate is an NMOS alone, whose gate sits at VSS, and
what leaks into a held plate comes through it from VCM into the lower plate, the same with VDDD at vdd and at its
trough. The leakage_residue row is missed at both supplies, and signoff/pending lists it with the routes tried. The
residue error is largest at the ends of the range, where one half holds all nine weighted plates on VREFP and the
other none, and it falls to 0.04 LSB at codes 511 and 512, where the two halves hold nearly equal weights on VREFP. At
-40 °C the operating points took 9,824 Newton iterations against 2,394 at 125 °C, which is why that run took longer.

### Second simulations

benches/leakage/code255_step.spice is a plain ngspice deck, apart from the bench's own, that samples the centre of code 255 with
the timing table at 5 MS/s and VDDD at its trough, sets DN[8], DN[7] and UP[6] to UP[0] at once at 56.25 ns, and reads
TP - TN 45 ns later, in LSB at the input over the gain that it measures from the hold step. It includes header.spice and
cells.spice from the folder that it runs in, so it runs in the folder of any run of this bench:

    cd build/signoff/sar10.sim.leakage/spec/leakage/ff_temp_125.0_vdd_1.98
    ngspice -b ../../../../../../benches/leakage/code255_step.spice

The deck of commit 57c236b gave a residue of +1.7876 LSB at ff, 125 °C and 1.98 V, and -0.2915 LSB at ff, -40 °C and
1.98 V, where the bench finds 0.0012 LSB of leakage error. The difference, 2.079 LSB, is the leakage error of the
transient, 3.8 % below the bench's 2.160 LSB (2.1616 LSB less the 0.0012 LSB at -40 °C). The residue moved by under 3e-6
LSB from 15 to 45 ns after the step, and BP6 and BN8 sat within 3 uV of their levels in the bench's operating point.
Each transient took 105 to 114 s of ngspice.

On the cell of commit 57c236b, whose top-plate reset gates still had a PMOS, the settling bench run at the same crossing
(`signoff sim signoff/sar10.toml settling --corner ff --at temp=125 --at vdd=1.98`) gave droop_lsb = 4.71 LSB, against
8.82 LSB from this bench. The settling bench fits the
drift over the second decision cycle, where TN sits about 30 mV below the level that this bench holds. Of that, 13 mV
comes from the gain, which is 0.881 in the cell at this crossing against the predicted 0.8945 that this bench takes, and
the rest from the drift since the hold step. benches/settling/droop_leak.spice, with its held levels changed and run in
the folder of the 1.98 V run above, drew 5.44 uA out of TN at 1.861 V (the cell's own gain) and 3.84 uA at 1.844 V. The
latter moves TN by 0.67 mV/ns on 5.77 pF, within 4 % of the 0.64 mV/ns that the settling bench fitted. Both figures lie
far past the row. The same run met the settling row (0.0004 LSB) and read weight_8 as 253.2 LSB, because the plates on
VREFP step short of it.

## Prediction check

`make check-prediction` holds the sizing's predictions in design/sar10.json against the figures and logs of the
sign-off run that has just been made (build/signoff/sar10/spec), and simulates nothing again. It fails when a log or a
figure that it needs is missing, printed twice or not a number.

| Part | Compared | Read from | Tolerance |
|---|---|---|---|
| weights | every bit weight and the gain of the linearity bench at tt, against the prediction | linearity/tt/command.log | 0.02 LSB a weight, 0.1 % on the gain |
| operating points against the transient | every weight and the gain of the linearity bench at tt, against the settling bench's transient weights at tt | linearity/tt and settling/tt | 0.005 LSB a weight, 0.1 % on the gain |
| settling | residual and time constant of the hold, MSB and first ladder steps at every corner, against the prediction | settling/CORNER/command.log | a factor of 3 on a residual and 35 % on a time constant; residuals both under 0.02 LSB agree |
| yield | the failures of the 40-sample Monte Carlo, against the predicted yield | values.csv | fails when so many failures would happen with a chance under 0.1 % |
| tracking | the THD at ss_cold, against the model with VDDD at vdd | values.csv | 3 dB |

The weight tolerance of 0.02 LSB lies below half of the smallest shift that a planted fault aims at the weights
(cc_quarter moves bit 0 by 0.13 LSB and bit 1 by 0.26 LSB). The two benches take the weights by different analyses,
one from operating points and one from a transient, so each is a second simulation of the other. At tt they agreed
within 0.0016 LSB on every weight in signoff sim runs of commits 5f27070 and e74104a.

`make check-weights`, which the planted fault cc_quarter runs on its own copy, runs the linearity bench at tt through
`signoff sim` and holds its weights against the prediction alone. A part of the check that signoff/pending lists as a
miss (drover:miss:check-prediction:PART) is printed with its reason and does not fail, and it fails once it passes, so
that its row is removed. The settling part is such a miss for now, because the model is short for the first ladder
step.

## Tracking bench

The tracking bench (benches/tracking.py, a [[bench]] command of signoff) runs one ngspice transient on the extracted
sar10_cdac. It drives VINP and VINN with a differential sine at exactly 2047/4096 of fs and at the corner's
input_dbfs (-0.5 dBFS), the input of the dynamic bench. Only the sampling period is stretched, to 11/20 of an input
period (220.1 ns at 5 MS/s), and each period keeps the normal window of the timing table, so the 20 samples land on
20 evenly spaced phases of the input. Successive samples lie 198 degrees of the input apart, nearly opposite, as they
are near fs/2 in the converter. UP and DN stay low, so every bottom plate goes to VCM in the hold. One lead-in sample
comes first, so that every counted sample starts from a held conversion.

The bench reads each held differential top-plate voltage 0.1 ns before the next SAMPLE rise, orders the 20 values by
phase and prints the THD from harmonics 2 to 9 (thd_db), each harmonic (hd2_db to hd9_db), the fundamental and the
gain. On a grid of 20 phases the harmonics up to the ninth keep bins of their own. The bench also counts overlaps of
two switches of one plate, as the settling bench does. The project's row tracking in signoff/sar10.toml holds thd_db
at -64 dBc or less at every corner, the share of distortion that 57 dB of SNDR leaves at -0.5 dBFS.

The transient uses Gear integration and KLU, with a largest step of 5 ns. The held charge is set while the top-plate
switch opens, so trtol is 0.25 from 0.5 ns before each SAMPLE_TOP fall to 2 ns after it, and 20 elsewhere, where the
SAMPLE edges hold most of the time points and have settled long before the next SAMPLE_TOP fall.

| Corner | 20 phases (dBc) | 32 phases (dBc) | ngspice, 20 phases (s) | ngspice, 32 phases (s) |
|---|---|---|---|---|
| tt | -72.42 | -72.79 | 429 | 1,282 |
| ss | -67.28 | -67.18 | 369 | 1,237 |
| ss_cold | -60.00 | -60.63 | 453 | 1,405 |
| ff | -73.11 | -73.83 | 409 | 1,322 |

The 20-phase figures come from signoff sim runs of commits a6dab73 (tt and ss_cold) and ab2c410 (ss and ff), and
the 32-phase figures from signoff sim runs of the bench of commit e74104a on the same cell, two runs at once in each.
The two records differ by 0.37 dB at tt, 0.10 dB at ss, 0.63 dB at ss_cold and 0.72 dB at ff. At ss_cold that is past
the 0.5 dB that the bench-budget repair asked for, and signoff/pending lists it. The 32-phase record at the new
accuracy settings gave -72.9 and -60.7 dBc at tt and ss_cold, so the gap comes from the grid and not from the
settings. The held-value error has a narrow feature, about a tenth of an input cycle wide, near each zero crossing,
which neither grid resolves. The 20-phase record reads the more distortion at tt, ss_cold and ff. The row is met at
tt, ss and ff with either record and missed at ss_cold with both. The cell of commit 5a70f29, whose top-plate reset gate is an NMOS alone, gave
-73.8, -69.0, -59.4 and -75.8 dBc at tt, ss, ss_cold and ff on the 20-phase record in its sign-off spec run, with
ngspice taking 437 to 467 s a run, six runs at once.

The bench takes options for studies, which signoff never passes: `--sample-delay NS` moves only the SAMPLE fall
later, `--samples N` shortens the record, `--step NS` sets the largest step, `--trtol`, `--top-trtol` and `--edge` set
the accuracy and the bench's own edges, and `--compare FOLDER` prints the largest change of any held value against
another run. The bench fails unless the log shows ngspice pausing at the edge of every SAMPLE_TOP window, because a
missed pause would leave a window at the wrong trtol. Because the top plates float before SAMPLE falls, the charge
that the input switches inject when they open lands on bottom plates that are then driven to VCM, and it does not
reach the held value. With SAMPLE falling 5 ns late, over which the input moves by up to 37.9 LSB, the largest change
of a held value was 0.004 LSB at tt and 0.037 LSB at ss_cold (runs of commit e7a7e30).

`make check-prediction` holds the THD of the sign-off run at ss_cold within 3 dB of the model's prediction for the
drawn input switches with VDDD at vdd, as the bench drives it.

## The bootstrapped switch and its device voltages

benches/bootstrap/boot_switch.spice is the schematic of a bootstrapped input switch for one half, from kit
devices only, and benches/bootstrap/README.md describes it. A bootstrapped gate rises above the supply, so the
project checks every device's voltages itself, because signoff does not judge them. drover/voltages.py reads a
transient of every node that a kit device touches and fails when any terminal pair of any device exceeds 1.05 times
the corner's vdd, or when a node is missing or the data is garbled. `make bootstrap`, part of `make test`, simulates
the switch at every corner on a 5.5 pF load, with a -0.5 dBFS sine near fs/2 and with a staircase of input levels,
and runs the check on every device.

## The charge model

drover/solver.py writes charge conservation at every floating node of both halves, the top plate and each ladder
node, for the sampling phase, the hold phase and each bit cycle of Vcm-based switching. Capacitances may be numbers or
sympy symbols, so the same model gives the node voltages and the differential comparator input in closed form or as
numbers, with a parasitic at the top plate and at each ladder node. It also gives the charge that every floating node
holds when its reset switch opens, which fixes the ladder's operating point in the later phases. The solver reads
either a split (M, K, Cc, the termination and the parasitics) or the built array description. On the chosen split
drawn plain (Cc of two units, a unit termination, no trims) and without parasitics, it gives exactly binary weights
and an input gain of 128/129.

`make solve` (that is, `drover solve`) recomputes the 4-bit worked example of the merged-capacitor paper (A 12 bit
76MS/s SAR ADC with a Capacitor Merged Technique in 0.18 um CMOS Technology, Section 2) from its printed steps, which
are held as data in tests/fixtures/worked_example.toml. It writes docs/worked-example.md with every step beside the
solver's result, each disagreement and the unit counts of Section 3.A. The printed steps use weights of 2C, C, C/2
and C/4 with a total of 15/4 C, while the merged DAC that they describe has a termination and a total of 4 C. The
document therefore recomputes each step on both, so that slips in the printed algebra can be told apart from the
missing termination. `make build` writes the same document into build/docs/, and signoff holds the committed one
equal to it.

## Packages

The package `drover` imports numpy, sympy and klayout, all from PyPI. The tests use pytest, and `make pytest` runs
them on every core with pytest-xdist. Every ngspice run of the tests runs on one thread. The tests of the built
cell build it once a run into build/, under a lock that every worker shares.
