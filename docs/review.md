# Review table

This table maps every finding of the plan's design review (DR1 to DR16), and of the repairs since, to the test or run
that covers it, or to the step of the order of work that will. A finding whose covering part is not built yet is also
listed in signoff/pending.

| Finding | Subject | Covered by | State |
|---|---|---|---|
| DR1 | the SNDR bench had no source for the comparator noise | the dynamic bench measures the noise itself and fails on a garbled noise log (order of work, step 7) | not built yet |
| DR2 | the SNDR near fs/2 could not see the sampling switches | the tracking bench on the extracted sar10_cdac (benches/tracking.py) measures the THD that the input and top-plate switches leave on the held value at -0.5 dBFS and 2047/4096 of fs, at every corner, under the project's row tracking. The sizing's model of the same distortion is held against the hand values of a first-order RC (amplitude and phase) and of the second and third harmonics of a switch unequal at its ends or highest at mid-rail, within 2 %, in tests/test_tracking.py. The dynamic bench takes its sampling error from the same phase grid (step 8) | tracking measured; the dynamic bench is not built yet. See DR12 for the figures |
| DR3 | the switches were never run at low supply and low temperature | the locked corner ss_cold, which every row without its own corner list runs at. drover size sizes every switch from its on-resistance at all four corners with VDDD at its trough, and the linearity bench runs the extracted cell with its switches and drivers at all four corners. `make corners` for the other combinations comes later (step 7) | met. In the sign-off run of the fresh-clone CI of commit 12d6f87, the bit 8 step left 3.40 LSB at ss and 2.64 LSB at ss_cold. The sizing had taken the drivers' delay from fanout-of-four delays, which the schematic confirms (0.249 LSB at ss in a signoff sim of the schematic), but the routed driver nets carry two to four times the gate load, and the extracted cell's break-before-make gap was about three times the schematic's. The bit steps now take their delay from an ngspice transient of each plate's drivers with the bank's wiring, each plate carries its switches' junctions and its routing, and each step is also solved with the other plates held stiffly. The switches went from 25 kohm to 10.5 kohm a unit, and in signoff sim runs of the linearity bench on the extracted cell the worst step leaves 0.0086 LSB at tt, 0.164 LSB at ss, 0.122 LSB at ss_cold and 0.0007 LSB at ff |
| DR4 | the sizing could not deliver the 95 % yield rows | drover size bounds the predicted per-sample yield at 99.5 % from its numpy Monte Carlo (drover/montecarlo.py, 10,000 draws with the kit's MiM mismatch on every instance, held against hand values of the midscale DNL in tests/test_montecarlo.py), and `make check-prediction` holds that yield against the failures of the sign-off's 40-sample Monte Carlo | built. The chosen array is predicted at 100.00 % for DNL and for INL (no failing draw of 10,000). The sign-off run of commit 0164218 had no failing sample of 40, and `make mc N=400` at the same commit had none of 400, with a median worst \|DNL\| of 0.0319 LSB against 0.0322 LSB from the numpy Monte Carlo and a median worst \|INL\| of 0.0521 LSB against 0.0521 LSB |
| DR5 | the ladder nodes had no DC path | every ladder node has a low-threshold reset gate to VCM that opens with SAMPLE_TOP, like the top plate. The linearity bench finds the operating point of the extracted cell without rshunt at all four corners. tests/test_settling.py holds the reset time constant of every ladder node of the committed design at ss_cold with VDDD at its trough against the sampling phase of the timing table. The solver states the charge on every ladder node when its reset opens, in docs/worked-example.md | built. LP1 has 17.7 kohm and 288 fF at ss_cold, a time constant of 5.11 ns, and reaches 0.25 LSB from half the supply in 35.4 ns of the 35.9 ns that the drivers leave of the sampling phase (`pytest -s -k committed_ladder tests/test_settling.py` at commit 5271da3) |
| DR6 | the comparator-noise figure was not repeatable and could pass falsely | the comparator_tran method and its tests (step 5) | not built yet |
| DR7 | three planted faults would not be caught reliably | msb_unit_missing is caught by lvs (the largest bit has 64 units, so one missing unit is 1.5 %). cc_quarter is aimed at the prediction check: with K = 2, Cc at 0.75 of its value moves bit 0 by 0.13 LSB and bit 1 by 0.26 LSB by the charge model of the array with its switches (tests/test_prediction.py at commit 5271da3), past twice the weight tolerance of 0.02 LSB, and `make check-weights` caught it in the fresh-clone CI of commit 12d6f87. ladder_sign is caught by spec:dnl_nominal, because the sizing with the wrong sign chooses M = 5, K = 4 on 10 um units, whose extracted DNL is 1.43 to 1.78 LSB in the fresh-clone CI of commit 45bf15b. tail_half comes with the comparator (step 5) | built for the array; tail_half not built yet |
| DR8 | the carry bench's budget was about ten times too short | the carry bench measures one extracted conversion first and cuts its code list (step 6) | not built yet |
| DR9 | CI could not end within 60 minutes | the timed `signoff run -j 2` of each step up to the sampling front end, and the timed fresh-clone CI of the bench-budget repair with the minutes of every stage, below | met. The fresh-clone CI of commit 45bf15b took 43.7 minutes and that of commit 5b33018 27.4 minutes, within the 45 aimed at, stage by stage below. The planted fault ladder_sign now sizes an array of M = 5, K = 4 on 10 um units, whose linearity runs take 34 to 149 s |
| DR10 | no standard-threshold switch can pass VCM at ss_cold, and the top-plate switch is in the tracking path | every VCM and ladder reset switch is a low-threshold transmission gate with its n-well on VREFP, and the top-plate reset gate a low-threshold NMOS alone. docs/sizing.md compares it with a boosted gate drive and with a VCM state of capacitor halves, both refused. The ladder reset's time constant at ss_cold is held by the test of DR5. drover size predicts the tracking distortion of the input and top-plate switches together at every corner and sizes the standard and low-threshold transmission gates and a bootstrapped NMOS as input switches (docs/sizing.md). The standard gate misses the -70 dBc target by far at ss_cold, and no candidate meets it, because the top-plate reset gates alone give -62.9 dBc there. The tracking row at every corner measures the two switches together on the extracted cell | open. With the input switches that the settling now asks for (10.5 kohm a unit), the tracking row is met at tt, ss and ff (-73.8, -69.0 and -75.8 dBc) and missed at ss_cold (-59.4 dBc) in the sign-off spec run of commit 5a70f29. Wider top-plate gates made the bench worse at tt and ff, so signoff/pending lists the top-plate switch and the bootstrapped input switch |
| DR11 | the decoding closed the VCM switch and the input switch together while sampling | a sampled bit goes to VCM only while SAMPLE is low and neither or both of UP and DN are asserted, to VREFP on UP alone and to VREFN on DN alone, and a ladder bit stays at VCM while SAMPLE is high. Every state is enabled only after the other states' NMOS gates have fallen. tests/test_decoding.py simulates every plate kind for every combination of SAMPLE, UP and DN in ngspice, and the linearity bench counts every overlap of two switches of one plate on the extracted cell (the row switch_overlap) | built. No overlap at any corner in the sign-off run of the fresh-clone CI of commit 12d6f87, with the shortest break 282 ps (ff) |
| DR12 | a 32-sample coherent record ran below the SNDR frequency and read optimistic | the tracking bench drives the input at exactly 2047/4096 of fs and stretches only the sampling period to 17/32 of an input period, and tests/test_bench_tracking.py asserts the input frequency, the stretched period, the window and that the 32 sample phases cover the 32-point grid. tests/test_tracking.py holds the THD of a known third harmonic and fails a record with a phase left empty, a phase off the grid or fewer than 20 samples. `make check-prediction` holds the bench's THD at ss_cold within 3 dB of the model's | measured. In signoff sim runs of the tracking bench on the cell of commit e7a7e30, thd_db was -67.2 dBc at tt, -61.9 at ss, -53.6 at ss_cold and -68.2 at ff, against the model's -70.7, -62.2, -51.7 and -73.5 dBc for the same cell with VDDD at vdd. The cell of 10.5 kohm switches, which the settling now asks for, gave -72.8, -67.2, -60.6 and -73.8 dBc against the model's -77.8, -69.3, -58.7 and -80.6 dBc. The cell of commit a3c4fec, whose top-plate gates the sizing had widened to 128.31 um, gave -63.9, -61.0, -54.9 and -65.6 dBc in its fresh-clone CI, and with only those gates narrowed back to 76.16 um it gave -68.0 dBc at tt and -69.0 dBc at ff. With SAMPLE falling 5 ns late, no held value moved by more than 0.004 LSB at tt and 0.037 LSB at ss_cold, while the input moves by up to 37.9 LSB in those 5 ns |
| DR13 | the dynamic bench could not finish its comparator-noise run | the dynamic bench measures the comparator noise on the extracted comparator alone, loaded with the core's extracted top-plate capacitance, with about 2,000 decisions, and takes its sampling error from the tracking bench's phase grid (order of work, step 8) | not built yet |
| DR14 | the budget table did not add up, and the carry bench could not hold its codes | the timed fresh-clone CI of the bench-budget repair, with the minutes of every stage against the plan's budget table (below). The carry bench's code groups and its decisions against one ripple-free conversion come with the carry bench (step 7) | CI timed; the carry bench is not built yet |
| DR15 | no bench saw the reset switches leak while a top plate is far from VCM | the settling bench (benches/settling.py) holds a full-scale sample of each sign for the first two decision cycles with VDDD at its trough and prints droop_lsb, under the project's row hold_droop (at most 0.05 LSB). tests/test_bench_settling.py holds the droop of a pure ramp, of a pure settling tail and of unequal drifts in both orders. The deck benches/settling/droop_leak.spice measures the current that leaves the plate at ss as a second simulation | met. With the top-plate reset gate an NMOS alone, droop_lsb was 0.00011 LSB at tt, 0.0030 at ss, 0.000076 at ss_cold and 0.000098 at ff in the sign-off spec run of commit 5a70f29. The cell of commit 50f5dd2, whose reset gates held a PMOS gate at VDDD, drifted by 0.271 LSB at ss, and the second-simulation deck found 241 nA leaving TN onto 7.49 pF there, 0.282 LSB in 25 ns |
| DR16 | the sampling edge drove the top plates past the rails | the tracking record takes m = 11 of N = 20, so successive samples are 198 degrees of the input apart, as they are near fs/2 in the converter. The reset cycle before the input switches close and the device-voltage check of every device on TP, TN, the ladder nodes and the boost nodes come with the front-end repair | record built; the reset cycle and the check are not built yet |
| Ladder couplings | the ladder nodes were routed as ordinary nets, so bottom-plate tracks of other bits ran beside them and moved single weights | the ladder rows and exits of sar10_cdac, the floating-route rule of rules/guard_shield.py, and tests/test_couplings.py, which holds every foreign share of the built cell within 0.05 LSB | repaired. The worst foreign share was 0.958 LSB (bit 6) on the layout of commit 7581c45, from `signoff extract` of that layout read by `drover couplings --netlist`. It is 0.013 LSB (bit 3) on the new layout, in docs/couplings.md |
| Systematic weights | the ladder nodes' own parasitics (13 to 20 fF each) and the couplings of the bottom-plate routes to the top-plate sheet moved the weights of the first array by up to 1.06 LSB, which no Cc alone could absorb | drover size estimates every parasitic of the drawn array with Magic's rules, which tests/test_parasitics.py holds within 1 % of Magic's extraction, and solves Cc, the termination and one trimmed unit of each bit with them in place, bounding the systematic DNL at 0.1 LSB at the MiM model's nominal, high and low corners. The linearity bench measures it on the extracted array at every corner, and `make check-prediction` holds every weight within 0.02 LSB of the prediction | repaired. In the sign-off run of commit 0164218, dnl_nominal is 0.006 LSB at tt, 0.075 LSB at ss and ss_cold and 0.086 LSB at ff, and inl_nominal at most 0.208 LSB (ff), as the sizing predicted to the third decimal |
| Leakage at ff and 125 °C | off switches pull bottom plates on VREFP below it and drain held top plates | the leakage bench and the rows leakage_residue and leakage_droop | droop met (0.014 LSB) since the top-plate reset is an NMOS alone; residue missed (4.14 LSB) through the VCM and input switches' PMOS and listed, commit 5a70f29 |
| Implant enclosure | a drawn psdm or nsdm that stops short of its diffusion or tap breaks the kit's rules psd.5a and nsd.5a, and Magic's DRC in `signoff run` does not see it | rules/implants.py in `make rules`, tests/test_implants.py (one grid step short on each side, a butting edge, diffusion under no implant or both, unreadable input) and the planted fault psdm_flush | met. `make rules` finds no implant fault in the cell built from commit dfe8f0e. With psdm_flush applied to the sources of commit 5b33018 it finds 208, where `signoff run --only drc` passes. The fresh-clone CI of commit 5b33018 caught all eight planted faults, psdm_flush by this check |

## Timed runs

Step 1 (the capacitor array of sar10_cdac) was timed with `signoff run signoff/sar10.toml -j 2` on the 8-core
development machine, after the last change of this step: 11.7 s in all, of which drc took 5 s, lvs 2 s, pex 2 s,
lef and rebuilt under 1 s, and the four planted faults 6 s. The verdict was SIGNOFF OPEN, with only the spec rows of
signoff/pending open. The planted faults msb_unit_missing and plate_short failed lvs, and guard_missing and
shield_missing were caught by rules/guard_shield.py. The whole of `bash .ci/run` on a fresh clone with an empty HOME
took 31 s on the same machine, most of it creating the virtual environment.

Step 2 (the charge-conservation solver and the worked example) adds no bench. `make build` now also writes
build/docs/worked-example.md, which a [[rebuilt]] entry holds equal to the committed docs/worked-example.md, and the
planted faults rebuild only the cells (`make cells`). The timed `signoff run signoff/sar10.toml -j 2` after this step
took 17.7 s on the same machine: drc 4 s, lvs 1 s, pex 1 s, and the four planted faults 13 s. The verdict was
SIGNOFF OPEN, with the same open spec rows, all four faults caught and both [[rebuilt]] items passed. A fresh clone
of the commit that added the solver ran `bash .ci/run` with an empty HOME in 55 s on the same machine, with 166
pytest cases passed.

The repair of the ladder couplings moves the ladder rows above the block, adds the floating-route rule and a fifth
planted fault, exit_shield_missing, which rules/guard_shield.py catches. The timed `signoff run signoff/sar10.toml -j 2`
after the repair took 35.0 s on the same machine: drc 7 s, lvs 1 s, pex 1 s, and the five planted faults 27 s (each
fault copies the whole project, its virtual environment included). The verdict was SIGNOFF OPEN, with the same open spec
rows, all five faults caught and both [[rebuilt]] items passed. A fresh clone of commit 812cea3 ran `bash .ci/run` with
an empty HOME in 72 s on the same machine, with 222 pytest cases passed.

Step 3 (the sizing, the linearity bench, the prediction check and the faults cc_quarter and ladder_sign) adds the
linearity bench: 4 nominal runs and 40 Monte Carlo runs, about 0.5 s each under signoff, whose header loads only the
kit's continuous models. The timed `signoff run signoff/sar10.toml -j 2` of commit 0164218 took 2 min 0 s on the same
machine: drc 5 s, lvs 1 s, pex 1 s, the linearity rows 20 s and the seven planted faults 99 s. The two new faults
patch the sizing, so each of them runs `make size` (about 90 s on one core) before `make cells`. The verdict was
SIGNOFF OPEN, with the rows dnl, inl, dnl_nominal and inl_nominal met, all seven faults caught and all four [[rebuilt]]
items passed. `make build` now includes `drover size`, about 90 s of the CI time. A fresh clone of commit
9535299 ran `bash .ci/run` with an empty HOME in 3 min 50 s on the same machine, with 459 pytest cases passed and
`make check-prediction` passed.

Step 4 (the switches and drivers of sar10_cdac) adds 1,688 transistors to the cell, which the linearity bench now
simulates in every run: 4 nominal runs and 40 Monte Carlo runs of 95 to 144 s each. The timed
`signoff run signoff/sar10.toml -j 2` of commit 12d6f87 took 55 min 4 s on the same machine: drc 11 s, lvs and pex
17 s, the linearity rows 2,635 s and the seven planted faults 669 s. For the first 35 minutes of it, a fresh-clone CI
run of the same commit shared the machine, so the figure is high. The verdict was SIGNOFF OPEN: the settling row is
missed at ss and ss_cold and listed in signoff/pending, every other row of the cell is met, all seven faults were
caught and all four [[rebuilt]] items passed. That fresh-clone CI run used all eight cores and took 35 min 53 s in
all, of which the sign-off took about 25 minutes. It ended in `make check-prediction`, which then treated the exit
code that `signoff sim` gives for a missed row as a failed simulation. The next commit accepts that exit code only
when every corner printed its figures. On a machine with two cores the linearity rows alone would take about 44
minutes, so the bench's run time is what DR9 has to watch from this step on.

### Crossings of corners

The linearity bench was run once on the extracted cell of commit 58ab997, which commit 12d6f87 leaves unchanged, at
the crossings of corners that the specification does not pair, through `signoff sim` on a scratch configuration
outside the repository. The MiM corner follows the res and cap settings of signoff's header.

| Crossing | DNL (LSB) | INL (LSB) | Worst residual (LSB) | Overlaps | Shortest break (ps) |
|---|---|---|---|---|---|
| ss, 1.62 V, 125 °C, MiM low | 0.113 | 0.187 | 1.29 | 0 | 592 |
| ss, 1.62 V, -40 °C, MiM low | 0.101 | 0.195 | 0.96 | 0 | 647 |
| ff, 1.98 V, -40 °C, MiM high | 0.083 | 0.159 | 0.069 | 0 | 282 |
| ff, 1.62 V, 125 °C, MiM low | 0.337 | 0.532 | 0.126 | 0 | 379 |

DNL and INL stay within 0.5 LSB and 1 LSB at every crossing, and no switch overlaps. The settling misses at the two
slow crossings, as it does at ss and ss_cold, and signoff/pending lists it. The fast crossing at low supply and high
temperature has the largest DNL and INL, with bits 3 to 8 between 0.8 % and 1.2 % under their binary weights,
which no corner of the specification shows.

Step 5 (the sampling front end) adds the tracking bench, 4 runs of 11 to 17 minutes on the extracted cell, and
`make bootstrap`, about 65 s. `drover size` now also predicts the tracking distortion of every input switch
candidate, which brings it to about 4 minutes, and the planted faults cc_quarter and ladder_sign run it too. The
timed `signoff run signoff/sar10.toml -j 2` of commit a3c4fec took 1 h 29 min 40 s on the same machine, sharing it
with a fresh-clone CI for its first 45 minutes: drc 13 s, lvs and pex 22 s, the spec rows 4,637 s and the seven
planted faults 742 s. All seven faults were caught. The spec rows were open only on rows of signoff/pending. The
verdict was SIGNOFF FAIL, because that commit's sizing had widened the top-plate gates and the committed LEF in views/
was not rewritten for them, so [[rebuilt]] failed. The next commit returns the gates to 76.16 um, whose cell matches
the committed LEF again. Neither this run nor the CI fits the plan's budget: one tracking run takes about six times
its 2 minutes, and signoff/pending lists that.

### The bench-budget repair

The repair takes each figure by a cheaper analysis. The linearity bench weighs the bits from eleven operating points
and small-signal charge ratios, the settling bench holds the transient that the linearity bench ran before, with VDDD
at its trough and the hold droop added, and the tracking record has 20 phases at a stride of 11 in place of 32 at a
stride of 17. `make check-prediction` reads the logs of the sign-off run and simulates nothing again, `make size`
keeps every ngspice run in build/cache/ngspice, and pytest runs on every core.

A fresh clone of commit 1737219, in a folder whose path holds capital letters, ran
`HOME=$(mktemp -d) bash .ci/run` on the 8-core development machine. Another session's work kept two to eight more
ngspice processes running for its first 25 minutes. The run failed in the sign-off, because the linearity bench on
the array of the planted fault ladder_sign had not finished at ff after the 6 minutes that the bench then allowed.
The next commit allows 20 minutes. Its stages took the times below.

| Stage | Minutes | Plan's budget on 8 cores (minutes) |
|---|---|---|
| install | 0.4 | 5, with pytest |
| `drover build` and `drover solve` | 0.2 | 4, with `drover size` |
| `drover size`, with an empty cache | 9.3 | |
| pytest, 857 passed and 4 listed misses | 2.7 | |
| rules/guard_shield.py | under 0.1 | 3, with the prediction check and `make bootstrap` |
| signoff drc, lvs, pex, lef and rebuilt | 0.8 | 3 |
| signoff spec (linearity, settling and tracking side by side) | 13.6 | 4 + 3 + 10 |
| signoff faults | 27.0 | 8 |
| check-prediction and `make bootstrap` | not reached | |

In the spec stage the 44 linearity runs took 34 to 129 s (median 46 s), the four settling runs 281 to 295 s and the four
tracking runs 443 to 491 s. signoff started the tracking runs last, about 4 minutes into the stage. The faults stage
is set by ladder_sign. Its copy spent 9.3 minutes in `make size`, because the array that the wrong sign chooses
(M = 6, K = 3 on 7 um units) needs step-delay decks of its own, and then ran the dnl_nominal row alone on one core. The
linearity bench took 189 to 280 s a corner on that array (13,565 Newton iterations at tt, against about 1,000 on the
signed-off array) and more than 6 minutes at ff. The other six faults ended within 6 minutes, and cc_quarter printed
"OFF weight of bit 1" after 5.3 minutes.

`make check-prediction`, run outside CI on the logs of that sign-off run, held every weight and the gain within their
tolerances of the prediction, the yield and the tracking THD at ss_cold (-57.6 dBc predicted, -60.0 dBc measured).
The operating-point weights of bits 7 and 8 lay 0.0068 and 0.0103 LSB from the settling bench's transient weights,
because the settling bench runs VDDD at its trough, and signoff/pending lists that part as a miss. The settling part
is the listed miss it was.

`make size` took 10.5 minutes with an empty cache and 3.4 minutes with a full one on the working tree of commit
eb5a98c, while other runs shared the machine. With an empty cache in a fresh clone of commit 97736dd it took
15.9 minutes and with a full one 3.4 minutes, at a load of 5 to 10. The planted fault cc_quarter changes only the
drawn Cc, so its copy runs no ngspice again. pytest took 7.0 minutes on one core in a fresh clone of commit 14eb020
and 2.9 minutes on every core on the working tree of commit 5f9b28b.

The timed `signoff run signoff/sar10.toml -j 2` of this step was not run, because the session had no room for it
after the two fresh-clone CI runs. On the CPU-minutes of the run above it would take well over an hour.

### The leakage repair

The leakage bench adds two operating-point runs at ff and 125 °C, and the top-plate reset gate became an NMOS alone
of 215.38 um. A fresh clone of commit 45bf15b ran `HOME=$(mktemp -d) bash .ci/run` on the 8-core development machine,
alone on it, and passed in 43 min 40 s. Its stages took the times below.

| Stage | Minutes | Plan's budget on 8 cores (minutes) |
|---|---|---|
| install | 0.4 | 5, with pytest |
| `drover build` and `drover solve` | 0.3 | 4, with `drover size` |
| `drover size`, with an empty cache | 8.5 | |
| pytest, 953 passed and 3 listed misses | 2.7 | |
| rules/guard_shield.py | under 0.1 | 3, with the prediction check and `make bootstrap` |
| signoff drc, lvs, pex, lef and rebuilt | 0.9 | 3 |
| signoff spec (linearity, settling, tracking and leakage side by side) | 13.3 | 4 + 3 + 10 |
| signoff faults, all seven caught | 16.9 | 8 |
| check-prediction and `make bootstrap` | 1.6 | |

In the spec stage the four nominal linearity runs took 26 to 92 s of ngspice, the four settling runs 241 to 268 s,
the four tracking runs 471 to 520 s and the two leakage runs 60 to 68 s. The faults stage is set by ladder_sign, whose
copy spent about 12 minutes in `make size` on one core and 4.5 minutes in its dnl_nominal row (34 to 149 s of ngspice
a corner), which it failed with a DNL of 1.43 to 1.78 LSB. The fresh-clone CI of commit 28ce91a before it took 41 min 12 s and failed there: the array of
that fault and its reset gates alternated between 8 um and 9 um units, so its `make size` stopped. The sizing now
never narrows the reset gates below those that the array was last sized with.

The timed `signoff run signoff/sar10.toml -j 2` of this repair was not run.

### The tap repair

The p taps of the leaf cells stop short of the side edges, rules/implants.py joins `make rules` and the planted fault
psdm_flush joins the faults. A fresh clone of commit 5b33018 ran `HOME=$(mktemp -d) bash .ci/run` on the 8-core
development machine, alone on it, and passed in 27 min 26 s. Its stages took the times below, from the CI log's
stage stamps and signoff's report.

| Stage | Minutes | Plan's budget on 8 cores (minutes) |
|---|---|---|
| install | 0.4 | 5, with pytest |
| `drover build` and `drover solve` | 0.2 | 4, with `drover size` |
| `drover size`, with an empty cache | 5.6 | |
| pytest, 972 passed and 3 listed misses | 1.5 | |
| rules/guard_shield.py and rules/implants.py | under 0.1 | 3, with the prediction check and `make bootstrap` |
| signoff drc, lvs, pex, lef and rebuilt | 0.6 | 3 |
| signoff spec (linearity, settling, tracking and leakage side by side) | 9.2 | 4 + 3 + 10 |
| signoff faults, all eight caught | 9.6 | 8 |
| check-prediction and `make bootstrap` | 0.9 | |

In the same CI of commit 45bf15b, 43 min 40 s in all, `drover size` took 8.5 minutes and the faults stage 16.9; why
both ran shorter here was not measured. The timed `signoff run signoff/sar10.toml -j 2` of this repair was not run.
