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
| `make test` | what CI runs: the build, the unit tests, the guard-ring and shield rules, `signoff run signoff/sar10.toml` and the list of open rows |

Other targets are `make build`, `make pytest`, `make rules`, `make signoff`, `make solve` (the worked example in
docs/) and `make picture` (the layout picture in docs/).

## Cells

| Cell | Contents | State |
|---|---|---|
| sar10_cdac | both array halves with their dummy rings, the guard ring, the shields and the met5 cover | capacitor array built; switches and drivers not yet |
| sar10_comp | preamplifier and latch | not built |
| sar10_core | sar10_cdac and sar10_comp | not built |

Everything not built or not met yet is listed in signoff/pending, which `make test` prints.

## The capacitor array

Each half of sar10_cdac holds M binary MSB capacitors (2^(M-1) units down to one unit), one input unit, the coupling
capacitor Cc and a K-stage C-2C ladder, with M + K = 9. The first candidate in design/sar10.toml is M = 5, K = 4,
Cc = 2Cu and a 4 um x 4 um cap_mim_m3_1 unit. The input unit samples the input with the MSBs while the ladder's
bottom plates stay at VCM, so that the ladder nodes stay inside the rails near full scale, and it gives the input the
same 32-unit weight as the DAC's full scale.

The units of each MSB bit, the input unit and Cc sit common-centroid in one block of each half, with the single-unit
bit, the input unit and Cc on the four sites around the block centre. The ladder units sit in one row above and one
row below the block, so they are not common-centroid with it. Each ladder bit is one unit whose weight is 1/2 to
1/16 of an MSB unit, so a gradient across the array moves it far less than it moves the MSBs. A ring of grounded
dummy units surrounds each half. The top plates of the block form one met4 sheet, held 0.4 um from the grounded met4
of the dummy ring and of the shield lines beside the ladder rows, and a met4 bus takes each top plate out through the
ring to its pin, between grounded shields and under grounded met5.
Bottom plates leave their units through a met3 tab and via2, and run in met1 tracks in the channel below each row to
met2 trunks on the outer side of each half, which end in pins on the bottom edge.

| Port | Meaning |
|---|---|
| TP, TN | top plates of the P and N halves (the comparator inputs) |
| BP8 to BP0, BN8 to BN0 | bottom plates of weighted bits 8 to 0 |
| BPS, BNS | bottom plates of the input units |
| BPT, BNT | bottom plates of the ladder terminations |
| LP1 to LP4, LN1 to LN4 | ladder nodes, LP1 next to Cc, until their reset switches exist |
| VSS | dummies, guard ring, shields and met5 cover |

The netlist and the layout are both written from the one description in drover/structure.py. The netlist is never
extracted from the layout.

## The charge model

drover/solver.py writes charge conservation at every floating node of both halves, the top plate and each ladder
node, for the sampling phase, the hold phase and each bit cycle of Vcm-based switching. Capacitances may be numbers or
sympy symbols, so the same model gives the node voltages and the differential comparator input in closed form or as
numbers, with a parasitic at the top plate and at each ladder node. It also gives the charge that every floating node
holds when its reset switch opens, which fixes the ladder's operating point in the later phases. The solver reads
either a split (M, K, Cc, the termination and the parasitics) or the built array description. On the built
description of sar10_cdac without parasitics, it gives exactly binary weights and an input gain of 32/33.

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
