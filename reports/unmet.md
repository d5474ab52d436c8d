# Figures the project has not yet met

One list (the specification: nothing else may be left out); `.ci/run` prints it at its end and `make release`
refuses to tag while it holds a row.  `tests/test_unmet.py` fails when a goal a report marks "no"
is missing here.

| what | target | measured | where measured |
|---|---|---|---|
| cedar_tspc_div2 toggle rate vs sg13g2_dfrbp_1 extracted like ours (tt) | >= 2.5x | 1.79x (5.27 vs 2.94 GHz; 1.46x against the pre-layout 3.61 GHz) | reports/comparison.md, reports/cedar_tspc_div2.md |
| cedar_tspc_div2 toggle rate vs sg13g2_dfrbp_1 extracted like ours (ss) | >= 2.5x | 1.83x (3.30 vs 1.80 GHz; 1.49x against the pre-layout 2.21 GHz) | reports/comparison.md, reports/cedar_tspc_div2.md |
| cedar_tspc_div2 area vs sg13g2_dfrbp_1 | <= 0.25x | 0.448x | reports/comparison.md, reports/cedar_tspc_div2.md |
| dual-rail dividers (cedar_tdpl_div2, cedar_crtdpl_div2) and flip-flops in LIB_CELLS with Liberty min_period checked against the generator-driven toggle rate, setup/hold of D | in the library, checked in CI | not in LIB_CELLS (issue 16): their 8 Liberty files cost 221-313 CPU-s each without D setup/hold (36 CPU-min; measured 16 Dec 2026), a flip-flop with setup/hold 513 CPU-s (cedar_tdpl_dff tt), and the two-core CI is already over its budget; the recipe with setup/hold is on branch wip-issue16 | Makefile LIB_CELLS, tests/test_liberty_dualrail.py |
| `.ci/run` wall time pinned to two cores (`taskset -c 0,1 bash .ci/run`) | <= 60 min | at least 108 min: 217 CPU-min by /usr/bin/time on a clean clone of commit fa9eb58 (8 cores, 32.5 min wall, 547 of 549 tests passed; since ddd0418 (173 CPU-min) the CLK-pin and phase-pin power runs, the leakage held at the specified time and two floor searches were added); last pinned measurement 72.0 min at commit d5a33c7 | .ci/run stage table, README |
| Liberty leakage settled: the last two windows of the specified hold agree within 5 % (docs/spec.md) | every state settled | NOT SETTLED in 8 of 16 files: cedar_crtdpl_inv_ss (1 of 2), cedar_crtdpl_inv_tt (1 of 2), cedar_presc23_tt (3 of 4), cedar_sabl_div2_ss (2 of 4), cedar_tspc_dff_ss (3 of 4), cedar_tspc_dff_tt (4 of 4), cedar_tspc_div2_ss (3 of 4), cedar_tspc_div2_tt (3 of 4); the current of a held dynamic node still drifts at the end of the hold (half a period at the cell's minimum input frequency) | Liberty headers, tests/test_liberty_leak.py |
