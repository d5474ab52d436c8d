# Figures the project has not yet met

One list (brief: "nothing else may be left out"); `.ci/run` prints it at its end and `make release`
refuses to tag while it holds a row.  `tests/test_unmet.py` fails when a goal a report marks "no"
is missing here.

| what | target | measured | where measured |
|---|---|---|---|
| cedar_tspc_div2 toggle rate vs sg13g2_dfrbp_1 extracted like ours (tt) | >= 2.5x | 1.79x (5.27 vs 2.94 GHz; 1.46x against the pre-layout 3.61 GHz) | reports/comparison.md, reports/cedar_tspc_div2.md |
| cedar_tspc_div2 toggle rate vs sg13g2_dfrbp_1 extracted like ours (ss) | >= 2.5x | 1.83x (3.30 vs 1.80 GHz; 1.49x against the pre-layout 2.21 GHz) | reports/comparison.md, reports/cedar_tspc_div2.md |
| cedar_tspc_div2 area vs sg13g2_dfrbp_1 | <= 0.25x | 0.448x | reports/comparison.md, reports/cedar_tspc_div2.md |
| dual-rail dividers (cedar_tdpl_div2, cedar_crtdpl_div2) and flip-flops in LIB_CELLS with Liberty min_period checked against the generator-driven toggle rate, setup/hold of D | in the library, checked in CI | not in LIB_CELLS (issue 16): their 8 Liberty files cost 221-313 CPU-s each without D setup/hold (36 CPU-min; measured 16 Dec 2026), a flip-flop with setup/hold 513 CPU-s (cedar_tdpl_dff tt), and the two-core CI is already over its budget; the recipe with setup/hold is on branch wip-issue16 | Makefile LIB_CELLS, tests/test_liberty_dualrail.py |
| `.ci/run` wall time pinned to two cores (`taskset -c 0,1 bash .ci/run`) | <= 60 min | 72.0 min (venv+cells+pex 133 s, char+block+libregen 3586 s, pytest 602 s; 338 passed; 140 CPU-min by /usr/bin/time; commit d5a33c7, other jobs on the remaining six cores) | .ci/run stage table, README |
