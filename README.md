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
| `make` | creates the virtual environment `.venv`, installs the package `drover` with numpy, sympy, klayout and pytest, and builds every cell into build/ |
| `make test` | what CI runs: the build, the unit tests, the guard-ring and shield rules, `signoff run signoff/sar10.toml`, the prediction check and the list of open rows |
| `make size` | sizes the capacitor array and rewrites design/sar10.json and docs/sizing.md |
| `make check-prediction` | holds the sizing's weights against ngspice on the extracted array, and its yield against the last sign-off's Monte Carlo |
| `make mc N=400` | runs N more linearity samples at tt through `signoff sim` and prints their spread, for a study that gates nothing |

Other targets are `make build`, `make cells`, `make pytest`, `make rules`, `make signoff`, `make check-weights` (the
weights alone), `make solve` (the worked example in docs/), `make couplings` (the weights and foreign couplings of the
extracted array in docs/) and `make picture` (the layout picture in docs/).

## Cells

| Cell | Contents | State |
|---|---|---|
| sar10_cdac | both array halves with their dummy rings, the guard ring, the shields and the met5 cover | capacitor array built; switches and drivers not yet |
| sar10_comp | preamplifier and latch | not built |
| sar10_core | sar10_cdac and sar10_comp | not built |

Everything not built or not met yet is listed in signoff/pending, which `make test` prints.

## The capacitor array

Each half of sar10_cdac holds M binary MSB capacitors (2^(M-1) units down to one unit), one input unit, the coupling
capacitor Cc and a K-stage C-2C ladder, with M + K = 9. `make size` chooses the split, the unit, Cc and the
termination and writes them into design/sar10.json, from which the netlist and the layout are built. design/sar10.toml
holds only the converter's targets. The chosen array is M = 7, K = 2 on a 4 um x 4 um cap_mim_m3_1 unit (34.4 fF).
Cc is 89.1 fF in three trimmed slots and the termination 22.7 fF in one, and one unit of each of bits 2 to 8 is
trimmed by 1 to 10 %. docs/sizing.md gives every candidate and the reason for the choice. The input unit samples the
input with the MSBs while the ladder's bottom plates stay at VCM, so that the ladder nodes stay inside the rails near
full scale, and it gives the input the same 128-unit weight as the DAC's full scale.

The units of each MSB bit and the input unit sit common-centroid in one block of each half, with the single-unit bit
and the input unit on two of the four sites around the block centre. The top plates of the block form one met4
sheet, held 0.4 um from the grounded met4 around it, and a met4 bus takes each top plate out through the dummy ring
to its pin, between grounded shields and under grounded met5. Bottom plates leave their units through a met3 tab and
via2, and run in met1 tracks in the channel below each row to met2 trunks on the outer side of each half, which end
in pins on the bottom edge. A ring of grounded dummy units surrounds each half.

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
plates, then through the top dummy row, and runs on met4 to a pin on the top edge with grounded met4 on both sides and
grounded met5 above. rules/guard_shield.py checks these exits as it checks the top-plate buses, from 0.5 um outside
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

| Port | Meaning |
|---|---|
| TP, TN | top plates of the P and N halves (the comparator inputs), met4 pins on the top edge |
| BP8 to BP0, BN8 to BN0 | bottom plates of weighted bits 8 to 0, met2 pins on the bottom edge |
| BPS, BNS | bottom plates of the input units |
| BPT, BNT | bottom plates of the ladder terminations |
| LP1, LP2, LN1, LN2 | ladder nodes (one pair for each of the K nodes), LP1 next to Cc, met4 pins on the top edge until their reset switches exist |
| VSS | dummies, guard ring, shields and met5 cover |

The netlist and the layout are both written from the one description in drover/structure.py. The netlist is never
extracted from the layout.

### Trimmed units

A unit can carry a MiM smaller than its slot. The slot keeps the unit's met3 bottom plate, its met4 strap, its joins
and its routes, and only the capm and its via3 contacts shrink, centred and on the 5 nm grid. The sizing uses this for
the pieces of Cc and of the termination, which it solves to any value up to one unit each, and for one unit of each
bit, whose MiM absorbs the parasitic capacitance that the bit's routes add. Magic counts the met4 strap over the met3
plate of every unit as overlap capacitance beside the MiM, about 2.3 fF for a 4 um unit, so a trimmed unit keeps
that part whole. A trimmed unit under the top-plate sheet gets grounded met5 over its whole slot, because its strap
reaches past its capm.

## Sizing

`make size` (that is, `drover size`) tries every split with M + K = 9 on square units from 2 um upward, and keeps for
each split the smallest unit that meets four bounds: a differential kT/C noise of at most 0.1 LSB rms at 125 °C, a
systematic DNL of at most 0.1 LSB, a predicted per-sample yield of at least 99.5 % for |DNL| within 0.5 LSB and for
|INL| within 1 LSB, and a layout that the tiler can draw. Of the splits that meet them, it takes the one with the
smallest drawn area.

For every candidate the tool draws the array and estimates the capacitance between every pair of nets from the drawn
geometry with the coefficients of the kit's Magic technology file (drover/parasitics.py). The estimate follows
Magic's own rules for area, overlap, fringe and sidewall capacitance, and tests/test_parasitics.py holds it within
1 % of Magic's extraction of the built cell on every floating node and every pair above 1 fF. With these parasitics in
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

## Linearity bench

The linearity bench (benches/linearity.py, a [[bench]] command of signoff) runs one ngspice transient on the
extracted sar10_cdac. The bench's own ideal switches hold the top plates and ladder nodes at VCM while sampling and
open at 0.5 ns, so every floating node starts from a defined charge without rshunt. The transient then steps every
weighted bit of both halves (P up and N down together) and the sampled nets, and measures the differential top-plate
voltage before and after each step. The steps give every bit's differential weight and the input gain, from which
the behavioural SAR loop in drover/linearity.py finds every code transition. DNL and INL come from an endpoint fit
over all 1024 codes. The bench prints dnl_lsb, inl_lsb, the pass flags against the corner parameters dnl_limit_lsb
and inl_limit_lsb, the codes of the worst values, the gain and every weight in LSB. One run takes about 0.5 s under
signoff, whose header loads only the kit's continuous models.

`make check-prediction` runs the bench through `signoff sim` at tt without mismatch and holds every weight within
0.02 LSB, and the gain within 0.1 %, of the prediction in design/sar10.json. It then holds the predicted yield
against the failures of the last sign-off's 40-sample Monte Carlo, and fails when so many failures would happen with
a chance under 0.1 %. `make check-weights` runs the first part alone.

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

The package `drover` imports numpy, sympy and klayout, all from PyPI. The tests use pytest.
