# Figures the project has not yet met

One list (brief: "nothing else may be left out"); `.ci/run` prints it at its end and `make release`
refuses to tag while it holds a row.  `tests/test_unmet.py` fails when a goal a report marks "no"
is missing here.

| what | target | measured | where measured |
|---|---|---|---|
| cedar_tspc_div2 toggle rate vs sg13g2_dfrbp_1 (tt) | >= 2.5x | 1.46x (5.27 vs 3.61 GHz) | reports/comparison.md, reports/cedar_tspc_div2.md |
| cedar_tspc_div2 toggle rate vs sg13g2_dfrbp_1 (ss) | >= 2.5x | 1.49x (3.30 vs 2.21 GHz) | reports/comparison.md, reports/cedar_tspc_div2.md |
| cedar_tspc_div2 area vs sg13g2_dfrbp_1 | <= 0.25x | 0.448x | reports/comparison.md, reports/cedar_tspc_div2.md |
| dual-rail dividers (cedar_tdpl_div2, cedar_crtdpl_div2) in LIB_CELLS with Liberty min_period checked against the generator-driven toggle rate | in the library, checked in CI | not in LIB_CELLS (issue 16) | Makefile LIB_CELLS, tests/test_liberty_dualrail.py |
| CI regenerates reports/study.md, reports/comparison.md and the datasheets from its own runs | regenerated and compared in CI | committed from `make char` runs, not regenerated in CI (issue 14) | .ci/run |
| `.ci/run` wall time pinned to two cores (`taskset -c 0,1 bash .ci/run`) | <= 60 min | > 50 min and about a third of the tests done when stopped (session 3, 6 other cores busy with `make char`); stage venv+cells+pex 169 s | .ci/run stage table |
| `make` (the README's first command) on eight cores | <= 30 min | `make char` alone 38.5 min wall, 116 CPU-min (session 3, 8 loaded cores); div16 and presc23 searches 17-21 min each | char.mk |
| no simulation runs twice in one CI run | tests read the JSON of the char step | tests re-run their own points (test_char, test_demos, test_divn_minperiod, test_equiv, Liberty arc re-simulation); CI does not run `make char` | tests/ |
