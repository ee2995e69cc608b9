# Review table

This table maps every finding of the plan's design review (DR1 to DR9), and of the repairs since, to the test or run
that covers it, or to the step of the order of work that will. A finding whose covering part is not built yet is also
listed in signoff/pending.

| Finding | Subject | Covered by | State |
|---|---|---|---|
| DR1 | the SNDR bench had no source for the comparator noise | the dynamic bench measures the noise itself and fails on a garbled noise log (order of work, step 7) | not built yet |
| DR2 | the SNDR near fs/2 could not see the sampling switches | the dynamic bench's track-and-hold transient, checked against the hand value of the phase-mapped error (step 7) | not built yet |
| DR3 | the switches were never run at low supply and low temperature | the locked corner ss_cold, which every row without its own corner list runs at; `make corners` for the other combinations (steps 4 and 7) | corner locked; no row measured yet |
| DR4 | the sizing could not deliver the 95 % yield rows | the sizing's numpy Monte Carlo and the prediction check of the yield (step 3) | not built yet |
| DR5 | the ladder nodes had no DC path | every ladder node is a port of sar10_cdac until its reset switch exists (step 4). The solver states the charge on every ladder node when its reset opens, in closed form with the node parasitics, in docs/worked-example.md, and tests/test_solver.py holds it against a hand calculation for both sampling schemes | ports and solver built; switches not built yet |
| DR6 | the comparator-noise figure was not repeatable and could pass falsely | the comparator_tran method and its tests (step 5) | not built yet |
| DR7 | three planted faults would not be caught reliably | msb_unit_missing is caught by lvs in the run below (the largest bit has 16 units); cc_quarter, ladder_sign and tail_half come with steps 3 and 5 | partly built |
| DR8 | the carry bench's budget was about ten times too short | the carry bench measures one extracted conversion first and cuts its code list (step 6) | not built yet |
| DR9 | CI could not end within 60 minutes | the timed `signoff run -j 2` of each step, below | recorded for steps 1 and 2 and the ladder repair |
| Ladder couplings | the ladder nodes were routed as ordinary nets, so bottom-plate tracks of other bits ran beside them and moved single weights | the ladder rows and exits of sar10_cdac, the floating-route rule of rules/guard_shield.py, and tests/test_couplings.py, which holds every foreign share of the built cell within 0.05 LSB | repaired. The worst foreign share was 0.958 LSB (bit 6) on the layout of commit 7581c45, from `signoff extract` of that layout read by `drover couplings --netlist`. It is 0.013 LSB (bit 3) on the new layout, in docs/couplings.md |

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
