# CEDAR: custom cells for IHP SG13G2

Custom standard cells for the open IHP SG13G2 130 nm kit (`$PDK_ROOT/ihp-sg13g2`), drawn by a
Python layout generator, signed off with the kit's own KLayout DRC and LVS decks, extracted with
klayout-pex and characterised in ngspice. The signed-off cells are the `CELLS` list of the Makefile
(first cell: `cedar_tspc_div2`, a TSPC divide-by-two).

## Two commands

```sh
make          # cells -> drc -> lvs -> pex -> char -> liberty -> report, on every core (-jN to choose)
make test     # char (its recorded runs written from their records, the rest simulated) + block + two Liberty
              # files re-simulated (the others' runs read from their records), then pytest (parallel): sign-off,
              # reports and views regenerated and compared, damaged copies must be caught
```

`make` sets and exports `PDK_ROOT?=/opt/pdk`, `PDK=ihp-sg13g2` (the login shell says `sky130A`;
it is overridden) and `KLAYOUT_PATH`. It creates two virtual environments on first use:

* `.venv` (python3 = 3.11): numpy, matplotlib, pytest, klayout (pip, 0.30.12 = the kit tools' Python);
* `.venv-pex` (pyenv 3.12.1): klayout-pex 0.6.12 (`kpex`), which needs Python 3.12.

Other targets: `cells drc lvs pex char report venv clean`, `placement` (placement-safety check of the
library, `cedar/flow/placement.py`), `block` (OpenROAD block, `blocks/`), `libregen libxref` (every Liberty
file regenerated into `build/lib/regen/` and every independent bench run, about 620 CPU-minutes),
`librecord` (the same runs under strace, each file's record written to `views/lib/record/`: needs
`strace`; to be run and committed after any change to what a Liberty run reads), `charrecord` (char.mk's
runs of `CHAR_RECORDED` under strace, their records written to `reports/record/`: to be run and committed
after any change to what they read, char.mk included; about 15 min on 8 cores), `charrestore` (those
records checked and their JSON written into `build/`), `charspot` (the divide-by-N points whose waveforms
are read, simulated again),
`release VERSION=x.y` (refused while `reports/unmet.md` holds a row). One step for one cell:
`python -m cedar.flow.{netlist,drc,lvs,pex} <cell>` (with `PYTHONPATH=.`), which prints e.g.
`[cedar_tspc_div2] drc: PASS (17.2 s)`, writes `build/<cell>/<step>.log` and exits non-zero on failure.
CI: `.ci/run` (`make -j venv cells pex`, `make charrestore`, `make -j libresim char charspot block`, then
`make test`).

## Tools found on this machine

| tool | version | used for |
|---|---|---|
| KLayout | 0.30.8 (binary), 0.30.12 (pip, kit `$PYTHON_EXE`) | layout, kit DRC/LVS decks |
| xschem | 3.4.7 | schematics, netlists |
| klayout-pex | 0.6.12 (2.5D engine) | parasitic extraction |
| ngspice | 45 | simulation (kit PSP models via OSDI) |
| magic | 8.3.629 | not used (see below) |
| netgen | 1.5.321 | not used (KLayout LVS is the sign-off) |
| OpenROAD / OpenSTA | 26Q2 / 3.1.0 | the OpenROAD block (`blocks/`: ORFS, platform PDN, STA tt/ss) |
| yosys / iverilog | 0.69+post / 13.0 | the OpenROAD block (structural netlist, no synthesis) / not used |

## Sign-off flow

* **Netlists** (`cedar/flow/netlist.py`): xschem with the kit's `xschemrc`.
  `build/<cell>/<cell>.cdl` for LVS (`lvs_netlist=1`, `top_is_subckt=1`, M devices),
  `build/<cell>/<cell>.spice` for simulation (`top_is_subckt=1`, X instances of the kit's model subckts).
* **DRC** (`cedar/flow/drc.py`): kit `run_drc.py --no_density --run_mode=deep` on the cell and on three
  abutment layouts (`cedar/flow/arrays.py`): 4 copies side by side, 4 copies alternating R0/mirrored,
  and `sg13g2_inv_1 | cell | sg13g2_fill_2 | cell | sg13g2_inv_1` (kit cells read from the kit GDS at
  run time), all abutting on the prBoundary (189/4) at y=0. Pass needs an empty `.lyrdb`, no
  "Violated rules" line and the deck's pass message with exit status 0; nothing is waived. A run that
  does not end with the deck's verdict ("DRC Check Passed" / "Failed", e.g. a layout it cannot read)
  is a problem of the run (`<run: ...>`), never a rule result.
* **LVS** (`cedar/flow/lvs.py`): kit `run_lvs.py --run_mode=deep` against the xschem CDL. A comparison
  counts only when it ran to its end: the deck exited 0, wrote one readable `.lvsdb` whose
  cross-reference pairs the top cell, and its log states one verdict that the cross-reference agrees
  with; anything else (an unreadable layout or netlist, a crash) is the verdict `error`, never a match
  or a mismatch, and a missing input file stops the step before it writes anything. The script exits
  0 even on a mismatch, so pass is read from "Netlists match" and the `.lvsdb` cross-reference, and
  the layout's top-level pins must be exactly the schematic's ports (by name). The deck pairs ports by
  name and passes a `.subckt` line with two ports swapped, so the step also compares the port order of
  every subcircuit of our cells in the schematic netlist (the top cell's and each child cell's) with the
  cell's symbol, the order xschem writes (`cells/<cell>/<cell>.sym`: its pins in file order, or by
  `sim_pinnumber`); a different order is a mismatch, a top cell without a symbol or a symbol whose order
  cannot be read an `error`. The block's top (no symbol) is compared with its final Verilog's ports,
  then VDD VSS.
* **PEX** (`cedar/flow/pex.py`): `kpex extract --2.5D` (caps: ground, coupling, fringe). Its netlist
  is rewritten to `build/<cell>/pex/<cell>.pex.spice`: same subckt name and port order as the xschem
  `.spice`, device and net names mapped back to the schematic through kpex's LVS cross-reference
  (`XMP1`, node `X` ...), devices as `X` instances of `sg13_lv_nmos/pmos` with extracted `as/ad/ps/pd`;
  nets and devices without a schematic name (cedar_clkgen3's split output devices) are numbered by what
  they connect to, not by kpex's run-to-run numbering, so that one layout always gives one file (another
  device order moved the generator's simulated leakage by 7 %).
  A benchmark swaps it in for the schematic netlist; the step checks that it solves an operating point
  in ngspice with the kit models.

### Why klayout-pex 2.5D and not Magic

Magic here is 8.3.629. klayout-pex refuses to drive Magic older than 8.3.679 because older Magic
double-counts sidewall capacitance, and Magic's own `extract` with non-default options gave caps 100x
too large. The klayout-pex 2.5D engine uses the same KLayout LVS connectivity as sign-off, needs no
extra tool, and takes about 10 s per cell. Resistance is not extracted (short intra-cell wires).

## Placement safety

Every Metal2+ shape of a cell stays half the layer's minimum spacing inside the cell's left/right
edge and out of the rail bands where the kit's power grid drops its via stacks
(`docs/slice-template.md`); `Slice.write` and the composers refuse a layout that breaks this.
`make placement` (`cedar/flow/placement.py`) abuts every pair of library cells (and each with the kit's
sg13g2_inv_1 and sg13g2_dfrbp_1) in R0/MY/MX/R180, side by side and in rail-sharing rows at 0..3 site
offsets, in one layout: one kit DRC and one hierarchical net extraction, which must find no net joining
two cells.  `tests/test_placement.py` runs the extraction on all pairs and shows that a damaged copy
(a stub moved back to the edge, a full-height spine) is caught.

## The kit reference

Our cells are compared with the kit's `sg13g2_dfrbp_1` wired as a toggle, on the same bench.  The goals
(`reports/comparison.md`) are judged against its layout extracted by the same klayout-pex step as our
cells (`cedar/flow/kitref.py`, `build/sg13g2_dfrbp_1_pex/`: the kit GDS and CDL of that one cell, for
measurement only, subckt renamed `sg13g2_dfrbp_1_pex`); the kit's pre-layout netlist stays beside it
for information.  Extracted, it toggles at 2.94 GHz tt / 1.80 GHz ss (pre-layout 3.61 / 2.21) and
takes 67.0 / 52.8 fJ per input cycle at 1 GHz (pre-layout 54.0 / 42.7).

## Toggle rate

The maximum toggle rate of a divider is found by search in one ngspice session per cell and corner
(`cedar/char/search.py`): steps of x1.4 up from the lowest frequency until the first failure, then
bisection to 1 % resolution.  The steps and the bisection run a short prefix of the bench (the first 8
checked cycles; 8 output cycles per segment of the divide-by-16 and the prescaler), then the highest
such pass runs in full and is checked edge by edge over 64 cycles (divide-by-two) or 64 output cycles
(divide-by-16, prescaler); a prefix that fails is a failure of the full run too (same deck, same first
cycles), and a full failure sends the search on below with full runs.  The figure is always a
frequency whose full check passed; the lowest search frequency and the energy frequency (1 GHz) are
always run in full.  A failing hole between two passing coarse points would not be seen; the coarse
step bounds that.  The TDPL/CRTDPL divider sweep walks its fixed grid the same way.

## Tests (`make test`)

`tests/test_signoff.py` takes each cell of the Makefile's `CELLS` (override: `CELLS="a b" make test`) as
this run's `make cells pex` built it from source (`build/<cell>/`), then checks: netlists well formed;
abutment layouts sized right; DRC clean on the cell and its arrays (one kit DRC run per cell: the cell
and its three abutment layouts stacked 100 um apart in one layout, each marker counted for the layout
whose hierarchy holds the cell it is reported in; a Metal5 pair that only violates when abutted must
show in the array and mirror layouts and not in the cell alone); LVS match; PEX netlist with the
xschem port order, the same total transistor width per model/L as the schematic, and solving in ngspice. Damaged copies
(`tests/damage.py`, on a flattened copy of the GDS or a copy of the schematic netlist) must be caught, an LVS damage only by a
comparison that ran to its end and found the difference (`assert_lvs_caught` in `tests/conftest.py`;
an LVS that could not run fails the test):

* (a) a free Metal1 box one manufacturing-grid step (the kit's `grid`, 5 nm) under the kit's M1.b
  space (0.175 um) or under its M1.a width (0.155 um), the other figure at its limit and the box long
  enough for M1.d -> DRC fails on that rule alone, with its marker at the box; the same box at both
  limits (0.16 um wide, 0.18 um away) -> DRC clean (`damage.m1_box`, `damage.m1_limit_cases`: rule
  values from the deck's `sg13g2_tech_default.json`; all three in the cell's one DRC run);
* (b) the only contact of a node removed -> LVS fails;
* (c) the Metal1 joining the pieces of a node cut by a 0.3 um gap -> LVS fails;
* (d) the schematic's first transistor's W, or its L, one layout database unit (1 nm) larger, or smaller
  -> LVS fails (the kit deck compares MOS W and L with no tolerance); the same W and L respelled in nm,
  unchanged in value -> LVS matches;
* (e) the first two ports of the schematic's `.subckt` line swapped -> LVS fails on the port order.

The other geometric gates have the same one-step cases: the placement-safe template
(`tests/test_template.py`: a Metal2-Metal5 shape one grid step inside the edge gap or a rail band, on
each of the four sides, is refused naming that layer; at the limit it is written; TopMetal1/2 have no
room between their rail bands, so no shape of theirs passes) and the LEF against the layout
(`tests/test_views.py`: a pin rectangle moved, or SIZE changed, by one database unit is reported), and
placement (`tests/test_placement.py`: cedar_tspc_dff's data-out stub, which ends at the edge gap, one
grid step longer gives M2.b where copies abut).

Damage is never a switch in the product: nothing in `cedar/`, `cells/` or `blocks/` draws or writes a
broken cell.  The tests write their damaged copies of the product's outputs (layouts, netlists) with
`tests/damage.py`; a bug planted in the product's source is a patch in `tests/patches/` whose first
line says it is a deliberate test bug, which the test applies with `git apply` to a scratch copy of
`cedar/`, `cells/` and `tools/` (`damage.patched_copy`) before running the copy's generator.  A patch
that no longer fits the source stops its test (`tests/test_damage_patches.py` also checks that each
patch opens with its header, fits, and is applied by a test):
* `crtdpl_inv_no_recycler.patch`: cedar_crtdpl_inv drawn without its recycling PMOS -> LVS fails
  (`tests/test_dualrail.py`);
* `clkgen3_pre_dis_swapped.patch`: cedar_clkgen3 with pre-charge and discharge swapped at its outputs
  -> LVS fails (`tests/test_clkgen.py`);
* `dualrail_ff_same_polarity.patch`: the second dual-rail inverter of the TDPL/CRTDPL flip-flops
  evaluating on EVAL, as the first -> LVS of cedar_tdpl_dff and cedar_crtdpl_dff fails
  (`tests/test_dualrail_ff.py`).  The row router finds no track assignment for cedar_tdpl_div2 and
  cedar_crtdpl_div2 so patched (a test shows it), so no layout of those two is made; their
  same-polarity damage is judged on their extracted netlists (the slice stops dividing).

For (b)/(c) the TSPC cells' generator writes `<gds stem>.marks.json` beside the GDS with the points
`X_cont` and `X_m1` (um) on the first-stage dynamic node X. A cell without them gets points found by
geometry: a Cont that is the only contact of its GatPoly polygon, and a Metal1 cut that a
conductor-cluster count (diffusion split by gates, poly, Cont, Metal1, Via1..Metal3) shows to split
a node in two.

Measured here (clean clones, 16-23 Dec 2026; `/usr/bin/time -v bash .ci/run`; the row of the landing CI of 1c3a5c7 is from that CI's own log):

| `.ci/run` | venv+cells+pex | char+block+libregen | pytest | total | CPU |
|---|---|---|---|---|---|
| 8 cores, commit c0e3249 | 53 s | 907 s | 151 s (338 passed) | **18.5 min** | 133 CPU-min |
| pinned to 2 cores (`taskset -c 0,1`), commit d5a33c7, other jobs on the other six | 133 s | 3586 s | 602 s (338 passed) | **72.0 min** | 140 CPU-min |
| 8 cores, empty HOME, commit ddd0418 (Liberty setup/hold tables, clock limits), other runs beside it | 52 s | 1853 s | 231 s (418 passed) | **35.6 min** | 173 CPU-min |
| 8 cores, empty HOME, commit fa9eb58 (internal power of every clock pin, leakage at the specified hold, two floor searches) | 79 s | 1616 s | 252 s (547 passed; the 2 failures fixed by the next commit) | **32.5 min** | 217 CPU-min |
| 8 cores, empty HOME, commit 5c66d93 (the dual-rail flip-flops' and dividers' eight Liberty files) | 47 s | 1883 s | 273 s (688 passed) | **36.7 min** | 270 CPU-min |
| 8 cores, empty HOME, commit 6a8e77f (22 Dec 2026; setup/hold searches of the dual-rail cells, 416 damaged copies) | 85 s | 4829 s | 1345 s (1348 passed) | **104.3 min** | 688 CPU-min |
| the landing CI of 1c3a5c7 (same code as 6a8e77f) | | 5748 s | stopped at about 96 % of the tests | **over 120 min: timed out at 7200 s, did not land** | |
| pinned to 2 cores (`taskset -c 0,1`), empty HOME, commit a87fa3b (22 Dec 2026; Liberty runs read from their records, two files re-simulated), other jobs on the other six | 186 s | 3061 s | 1833 s (1409 passed) | **84.7 min** | 161 CPU-min |
| 8 cores, empty HOME, commit 61be458 (same Liberty records; nothing else running) | 74 s | 749 s | 1089 s (1409 passed) | **31.9 min** | 150 CPU-min |
| pinned to 2 cores (`taskset -c 0,1`), empty HOME, commit 217d21c (22-23 Dec 2026; 38 characterisation runs restored from their records, the divide-by-N points simulated again), a 6-core run beside it for its first 31 min | 195 s (restore 1 s) | 1313 s | 1747 s (1571 passed) | **54.3 min** | 100 CPU-min |
| pinned to 6 cores (`taskset -c 2-7`), empty HOME, commit 217d21c, the 2-core run beside it | 111 s (restore 1 s) | 515 s | 1249 s (1571 passed) | **31.3 min** | 105 CPU-min |
| pinned to 2 cores (`taskset -c 0,1`), empty HOME, commit ebd49f5 (23 Dec 2026; the limits in three test files), nothing else running | 150 s (restore 1 s) | 1158 s | 1347 s (1575 passed; 474 of 474 damaged copies caught) | **44.3 min** | 86 CPU-min |
| 8 cores, empty HOME, commit 925c226 (23 Dec 2026; the ledger and this table after ebd49f5), nothing else running | 74 s (restore 1 s) | 473 s | 687 s (1575 passed) | **20.6 min** | 109 CPU-min |
| pinned to 2 cores (`taskset -c 0,1`), empty HOME, commit a5657a6 (23 Dec 2026; the tidy after ec9eba3), nothing else running | 175 s (restore 1 s) | 1175 s | 1487 s (1575 passed; 474 of 474 damaged copies caught) | **47.3 min** | 92 CPU-min |

**The 60-minute limit of `.ci/run` on two cores is met since 217d21c** (issue 51): 44.3 min pinned to two
cores at ebd49f5 with nothing else running, 86 CPU-min (user 5,028 s, system 136 s), 1575 tests passed;
54.3 min and 100 CPU-min at 217d21c, with a 6-core run beside it for its first 31 minutes.  The test stage
of 217d21c (1747 s) ended with one worker on `tests/test_liberty_limits.py` (at least 970 s of the limits
re-run at their limit, pytest giving a whole file to one worker); since ebd49f5 the limits are three files
(test_liberty_limits.py, test_liberty_clkgen3_limits.py, test_liberty_clock_limits.py), and the test
stage took 1347 s.  The cuts: at 6a8e77f CI took 688 CPU-min,
about 90 % of it the 24 Liberty files re-simulated (`make libregen`, about 461 job-minutes in a CI run of
that code line on 8 loaded cores) and their independent benches (`make libxref`, about 159); since
a87fa3b CI re-simulates two of the files with their benches (`make libresim`) and reads the other runs
from their records (`make librecord`, 81 min on 8 cores on 22 Dec 2026 at e11f233): 161 CPU-min and 84.7
min on two cores.  Since 217d21c the characterisation's runs are read from records too (`make
charrecord`, about 15 min on 8 cores at 776e1ec; below, in the test section) but for the fixed list
`CHAR_RESIM`, the two floor searches and the divide-by-N points whose waveforms are read: the char+block
stage went from 3061 s to 1313 s on two cores.  What is left there: the OpenROAD block (two variants,
about 22 CPU-min on 8 cores), the two Liberty files re-simulated with their benches (about 18), and the
tests' own simulations (the limits re-run at their limit, the kit DRC of every cell).

`make` (the README's first command: cells, DRC, LVS, extraction, characterisation, the Liberty
files, reports) from a clean clone on 8 cores, commit 6a8e77f (22 Dec 2026, `/usr/bin/time -v make`, empty
HOME): **131.3 min** wall, 973 CPU-min (user 57,723 s, system 632 s); every floor search of char.mk's
default set (12 cells x 3 corners) and all 24 Liberty files, which came out byte-identical to the committed
ones.  At commit c0e3249, before the floor searches, the dual-rail library cells and the setup / hold
tables, it took 15.7 min and 109 CPU-min.

The eight Liberty files of the dual-rail flip-flops and dividers took 4191 job-seconds in the run at commit
5c66d93 (8 loaded cores; 566-707 s per flip-flop file, 341-502 s per divider file: the setup / hold of D
over three D slews and the phase-pin searches are most of it), against 164 CPU-min for the whole run at
commit 4ddd246 before them.

The clean-clone run at commit 1dd9a2d (16 Dec) took 31.2 min and 227 CPU-min on 8 cores; the cuts since
(two-level searches, tests reading the char runs, one DRC run per cell, the Liberty regenerated once by
make) are listed with issue 14.  The two-core figure is over its 60-min target: `reports/unmet.md`.
Since commit ddd0418 the Liberty files carry setup / hold tables and the generator's clock limits: the
16 files took 94 job-minutes in that run (8 loaded cores), cedar_presc23 the longest (18 min per corner: 13 bisection steps of
36 MC runs).  Before it, the largest runs on eight cores: the 16 Liberty files 34 CPU-min (tspc_div16 about 210 s per corner),
the two block variants 18 CPU-min (OpenROAD's pin access about 100 s per call, twice per variant, of
which about 60 s is the kit cells'), the divide-by-16 / prescaler searches 15, the dual-rail sweeps
11, charge benches 12 and 8.

## Cells (all in `CELLS`: xschem source, generated layout, kit DRC/LVS, extraction)

The library proper is `LIB_CELLS` in the Makefile: cells that also ship tt/ss Liberty and Verilog
checked in CI (tspc_div2, sabl_div2, tspc_dff, tspc_div16, clkgen3, tdpl_inv, crtdpl_inv, presc23, tdpl_dff,
crtdpl_dff, tdpl_div2, crtdpl_div2), and routed in the OpenROAD block but for the four dual-rail
flip-flop cells (blocks/gen_block.py BLOCK_LATER, a row of reports/unmet.md).  Every cell of `CELLS` has
a LEF of its own (`make lef`; CI compares each committed LEF with its regeneration from this run's GDS);
`views/lef/cedar.lef` holds the library cells, and tests/test_pins.py checks that each library cell has the
same signal pins and directions in its LEF, Liberty, Verilog and CDL, and that its CDL and .spice
list every one of our cells' ports in the symbol's order (the LEF and Verilog orders are their
generators' fixed ones: signals sorted then supplies; outputs then inputs; compared as sets).  cedar_presc23_ctl has no Liberty or
Verilog of its own yet (it is covered by cedar_presc23's).

Every Liberty file in views/lib passes `python -m cedar.views.libcheck`: non-negative leakage; every input
pin timed (the related pin of an arc to an output, or itself constrained against a clock, or a clock with
min_period: OpenSTA reports an untimed pin as infinite slack); an arc for each edge of every output; setup
and hold on every data input of a sequential cell; `max_transition` on every input and `max_capacitance`
on every output, each the last point of the axes its tables were measured over (stated in the file header).
Constraints: D of cedar_tspc_dff to the rising CLK and MC of cedar_presc23 to the falling CLK as 3 x 3
tables (data slew x clock slew, `cedar/views/libconstraint.py`: a linear bisection per table point, both
ends checked); A / A_B of the dual-rail inverters to EVAL (setup to its rise, hold to its fall, 1 x 3 over
the data slew: the phases' edges are the generator's).  Every setup / hold of the library (these, and the dual-rail
flip-flops' D and phase pins) is judged by one criterion (`cedar.views.libconstraint.judge`, docs/spec.md
`constraint_pushout`): an output the edge must change crosses 50 % within 1.1 x its delay in a reference run
(the same test with the data at the passing end of its bracket), an output that must keep its level never
crosses 50 %, and each is valid at the sample point; each file's header states it.  The flip-flop's four
tests sit at edges where Q changes (the hold tests replace a bit D set one period earlier), so that a late
D shows as a late Q.  On a bench of `tests/test_constraint_criterion.py` (one test per run, sharing no code
with the recipe) cedar_tspc_dff's CLK->Q at each committed setup / hold is within the bound of its delay with
D far from the edge, which is the Liberty table's; 10 ps past the value it is not.  Regenerated 18 Dec 2026 (issue 45, commits f4dacbb and the one after it), at the tables' first point, tt / ss:
cedar_tspc_dff setup rise -0.0035 / -0.0035 ns (was -0.0156 / -0.0250 when only Q's level 0.9 period after the
edge was judged), setup fall 0.068 / 0.103 (0.045 / 0.072), hold rise 0.040 / 0.063 (0.019 / 0.028), hold fall
-0.042 / -0.065 (-0.044 / -0.069); on the test's bench its CLK->Q at them is 1.00-1.11 x the far value and
1.28 x or more (or no capture) 10 ps past them.  The dual-rail inverters' setups moved later (cedar_crtdpl_inv
tt -0.020 ns, was -0.058; at the slowest data slew +0.169 ns, was -0.114), their holds are unchanged;
cedar_presc23's MC tables are unchanged but one entry (by 1.6 ps): a late MC changes the division, not the
delay.  cedar_presc23 has a statetable of its three state
bits and Q = IQ.  cedar_clkgen3's CLK is a clock pin with min_period and min_pulse_width from the
generator's valid range (the datasheet's phase check, bisected at the tables' last slew and load; each run's
CLK pulses are read back at 50 % and must be the widths it names, a pulse narrower than the CLK edge being a
triangle through its 50 % points).  The phase check (`cedar.char.dpa.phase_check`) counts every pulse in a
cycle: exactly one PRE, EVAL and DIS, in that order, none overlapping, each at full swing, DIS_B once and
clear of EVAL; a second EVAL after a short CLK low (the delay chain not yet recovered) fails the cycle
(`tests/test_phase_check.py`; the case `tests/cases/c-clkgen3-low-pulse` is run by
`tests/test_clkgen3_low_pulse.py`): min_pulse_width low 0.849 / 1.387 ns at tt / ss (it was 0.470 / 0.768 ns
when only the first EVAL after each PRE was looked at; regenerated 18 Dec 2026).  The same clock PWL made
the CLK-pin power runs of cedar_tspc_div16 and cedar_tspc_dff and the ss constraint runs of cedar_tspc_dff
at the last CLK slew: their entries there moved by 0.6-5.6 % when rerun on the waveform they name.  PRE_B
(a pulse both of whose edges follow the rising CLK) has a negative_unate fall arc and a positive_unate rise
arc and no function.  A committed Liberty holds no date or host: `make` rewrites a file only when its text
changes, and CI requires the regeneration to be the same bytes.  Leakage is read with every state held
for half a period at the cell's minimum input frequency in the specification (`docs/spec.md`: the longest
the cell in use sits in one state), over the last quarter of that hold, and the quarter before it must
agree within 5 % or the file header says NOT SETTLED (`cedar/views/libbench.py`, `tests/test_liberty_leak.py`).
Every clock pin carries internal power for each edge (and MC state; cedar_tspc_dff's per D and Q state,
and its D pin per CLK level): the CLK pins of the dividers, of cedar_tspc_dff and of cedar_clkgen3, and the
phase pins (PRE_B, EVAL, DIS, EQ_B) of the dual-rail gates.
With the output pins' internal power, C V^2 of the loads and the leakage it adds up to the energy per
input cycle of each cell's own bench within 5 % at tt and ss (`cedar/views/libpower.py`,
`tests/test_libpower.py`): the characterisation bench of the dividers (the flip-flop as the divide-by-two
its floor bench wires it), the generator's phase bench at 200 MHz, the dual-rail gates' supply-charge
bench at 250 MHz; but cedar_tspc_dff at tt, 6.6 % under its bench (a row of `reports/unmet.md`).
The dual-rail flip-flops and dividers (cedar_tdpl_dff, cedar_crtdpl_dff, cedar_tdpl_div2, cedar_crtdpl_div2)
have EVAL(fall) -> Q / Q_B arcs, min_period on every phase pin (a bisection of generator + cell that passes
only where the generator's phases are valid too), setup of D to the rising EVAL and hold to the falling
EVAL, and setup / hold of the other phase pins against EVAL (TDPL's DIS and PRE_B; the CRTDPL equaliser
DIS_B has none: the cell captures correctly wherever its edges fall), all measured on the cell alone with
the generator's phases replayed (`docs/design/dualrail_ff.md`).  The dual-rail cells' power runs are cut
into windows from one phase edge to the next (`liberty_dualrail.window_power`): each phase edge carries
the internal energy of the windows it opens in a cycle without an output edge (the flip-flop with D held;
the gates and dividers at the first load), each output edge what its window draws beyond that and a share
of what the windows without an output edge draw beyond theirs (a phase pin's power has no load axis); the energy
per cycle agrees with the dividers' sweep and the flip-flops' and gates' supply-charge benches at their
datasheet frequencies within 1.9 %.

What these figures add to CI (job-seconds on 8 loaded cores, 17 Dec 2026): the two floor searches 31 and
33 s and the flip-flop's two reference points a few seconds (`make char`); in the Liberty regeneration,
the CLK-pin power runs 270 s per corner for cedar_tspc_div16, 120 s for cedar_presc23 (both MC states),
17 s for cedar_tspc_dff, the dual-rail gates' 250 MHz power runs 37 s per file, the generator's none (its
table runs are reused): about 17 job-minutes.  The 16 leakage runs, each state held the specified time,
take 10.5 job-minutes in all (4-34 s per file, cedar_tspc_div16 186 s per corner).

## Minimum input frequency (`cedar/char/floor.py`)

A dynamic cell holds some node by charge alone for half an input period: clocked too slowly it stops
dividing, and before that its energy per input cycle climbs.  For each dynamic cell (TSPC and SABL
divide-by-two, the TSPC flip-flop wired as one, divide-by-16, prescaler, the TDPL/CRTDPL slices clocked by
the generator, the TDPL/CRTDPL gates alone on their supply-charge bench, and the generator itself, whose
gates are static, with the phase check of its valid range) and corner (tt, ss and the hot fast corner ff_hot = mos_ff 1.32 V 125 C) one downward
search in one ngspice session on the cell's own characterisation bench, its clock a PWL with 100 ps edges
at every frequency, finds the floor (below it the cell stops dividing) and the energy frequency (above it
the energy per input cycle is within 20 % of its value at the reference frequency).  `make char` runs all
30 searches (17 Dec 2026, one ngspice process per point: the first 21 took 154 job-minutes on 8 loaded
cores, the dual-rail slices and the divide-by-16 longest, 8-22 min each; the nine of the dual-rail gates and
the generator 175 job-minutes, 13-22 min each, on 8 cores shared with a CI run); CI runs two of them (cedar_tspc_div2 and
cedar_tspc_dff at ss, under a minute each) and checks them against the committed `reports/floor.json`
and another bench.  A point ngspice cannot finish even with its retries counts as failing and is named
in the datasheet (the figure errs high).  The figures are
in the datasheets and the Liberty headers; `docs/spec.md` states each cell's minimum input frequency.

| cell | what | report |
|---|---|---|
| `cedar_tspc_div2` | TSPC flip-flop closed as a divide-by-two slice | `reports/cedar_tspc_div2.md`, `reports/comparison.md` |
| `cedar_tspc_dff` | the same TSPC flip-flop with a data input (static DPA baseline, prescaler stages) | `reports/cedar_tspc_dff.md` |
| `cedar_sabl_div2` | SABL flip-flop (+ NAND latch) divide-by-two | `reports/cedar_sabl_div2.md` (datasheet), `docs/design/cedar_sabl_div2.md` |
| `cedar_clkgen3` | three-phase clock generator (pre-charge, evaluate, discharge on the Metal3 spine) | `reports/cedar_clkgen3.md` (datasheet), `docs/design/cedar_clkgen3.md` |
| `cedar_tdpl_inv`, `cedar_crtdpl_inv` | TDPL / charge-recycling TDPL inverters | `reports/cedar_*dpl_inv.md`, `docs/design/dpa_inverters.md` |
| `cedar_tdpl_dff`, `cedar_crtdpl_dff`, `cedar_tdpl_div2`, `cedar_crtdpl_div2` | TDPL / CRTDPL flip-flops and divide-by-two slices | `reports/study.md`, `docs/design/dualrail_ff.md` |
| `cedar_tspc_div16` | four TSPC slices abutted, ripple divide-by-16 | `reports/cedar_tspc_div16.md`, `reports/study.md` |
| `cedar_presc23_ctl`, `cedar_presc23` | 2/3 prescaler: SABL dual-rail AND/NAND control slice + two TSPC flip-flops | `reports/cedar_presc23.md`, `reports/study.md` |

`reports/study.md` (`python -m cedar.study`, run by `make report`) compares the four topologies at
both corners from the JSON the benches of `make char` (`char.mk`) leave in `build/char/`; it refuses
to write a study with missing inputs; `python -m cedar.datasheet` (also `make report`) writes the
datasheets of the library cells without a report of their own.  Each divider's report says how it fails
above its top frequency (stops, or divides by the wrong ratio: `cedar/char/failmode.py`, read from the
search's own failing runs just above the top and at the coarse step that failed); the generator's datasheet
states its valid range once, from its Liberty CLK limits (which the block's STA checks), with the frequency
grid beside it; cedar_presc23's Liberty min_period comes from 64 output periods, as many as cedar.char.divn
checks.  The CLK limits of the dividers and of cedar_tspc_dff (min_period, and min_pulse_width where stated)
are bisected at each of the three CLK slews of the tables' axis and the largest passing value is written:
STA applies one limit to a clock of any slew up to the pin's max_transition (the axis' last, 0.3294 ns), and
a clock of slower edges needs a longer period (cedar_tspc_div2 tt: 0.191 / 0.256 / 0.444 ns at 0.0186 /
0.0966 / 0.3294 ns; its Liberty header as regenerated at e45a675, 19 Dec 2026, byte-identical in the clean-clone run of f596388).  The worst slew is not always the last (its min_pulse_width low is largest at 0.0966 ns);
between the axis' slews nothing is measured.  Each written value is re-run at every slew of the axis and
raised in 2 % steps until it passes at all of them: near its limit a dynamic cell can fail again above the
boundary a bisection found (cedar_tspc_dff tt: min_pulse_width low 0.081 ns, the largest bisected value,
failed at 0.0966 ns), the clock pulse then only partly reaching the rails.  cedar_presc23's 64-period check runs at the slew where its short
check needs most; cedar_clkgen3's limits are bisected at the last slew and re-run at each slew of the axis in the regeneration.
The header lists each limit per slew; `tests/test_liberty_clock_limits.py` re-runs each committed
limit at every slew of the axis (must pass) and the failing value the regeneration recorded just under it
(within 10 %, at its slew: must fail), and
`tests/test_min_period_slew.py` runs the case `tests/cases/c-min-period-slew`. `tests/test_lvs_crash.py` runs the case
`tests/cases/c-lvs-crash`: LVS on cedar_tspc_div2's GDS cut short (the case's 1,200 bytes and three other cuts) or
replaced by a text line must give the verdict `error`, and the damaged-copy assertion must fail on it.
`tests/test_drc_lvs_limits.py` runs the case `tests/cases/c-drc-lvs-limits`: cedar_tspc_div2 with a
free Metal1 rectangle drawn 0.175 um below its VSS rail must give exactly one M1.b marker there and at
0.180 um none (the layouts are drawn from this run's GDS); the case's schematic netlists with MN1's W
0.805 um and MP2's L 0.135 um must fail LVS. `tests/test_lvs_portswap.py` runs the case `tests/cases/c-lvs-portswap`: LVS of cedar_tspc_div2 and
cedar_sabl_div2 against their schematic netlists with CLK and Q swapped in the `.subckt` line must give
`mismatch` naming the port order (the deck alone says "Netlists match"), as must a child cell's ports
swapped inside cedar_presc23's netlist (the deck matches that too); the order comparison alone
(`lvs.port_order`, no deck) must name each pair of each cell's ports swapped.
`reports/mutants.md` is the ledger of damaged copies tried and caught, written by the last whole `make test` (its
header names the run's date and commit).

CI (`.ci/run`) builds the venvs, cells and extractions, then writes the characterisation's recorded runs
from their records (`make charrestore`, below), runs the rest of the characterisation behind the reports
(`make char`, each run a make stamp, side by side) and the OpenROAD block (`make block`) once,
and the Liberty files of views.mk's fixed list `LIB_RESIM` (cedar_sabl_div2 tt of the divide-by-two
recipe, cedar_crtdpl_inv tt of the dual-rail family driven by the extracted generator) regenerated into
`build/lib/regen/` with all their independent benches (`make libresim`), then `make test`: pytest in parallel (pytest-xdist, one worker per core, the tests of a file on one
worker).  No test repeats a run of `make char`: they read its JSON and waveforms (division at a stated
frequency, the Verilog-vs-extracted equivalence on the search's own full-check run, min_period at the first CLK
slew against the measured toggle rate, the intact SABL, TDPL/CRTDPL and generator benches); what they simulate is
damaged copies, on the shortest run that shows the damage.

Most of the characterisation is not simulated in CI either: its runs took about 77 CPU-minutes.  `make
charrecord` runs each command of char.mk's list `CHAR_RECORDED` (40 runs: the divide-by-two and
divide-by-N searches, the SABL charge and leakage benches, the dual-rail inverters' charge runs, the
generator's phases, the dual-rail flip-flops' charge, leakage, sweeps and ideal-phase searches) once under
strace (`cedar/char/charrecord.py`, the same tracing as the Liberty records) and commits per run
`reports/record/<run>.json`: the sha256 of every file its commands opened for reading (modules and
scripts, templates, `docs/spec.md`, the extracted netlists, the kit's models) and of `char.mk`, which holds
the commands; the versions of ngspice, Python, KLayout and numpy; and every JSON file the run wrote under
`build/` (a path in the repository written as `$REPO/`).  `make charrestore` checks every record against
the tree and only then writes those files: one input changed or missing, another tool version or an
unreadable record stops it, naming each problem, with nothing written.  CI then simulates the fixed list
`CHAR_RESIM` (the divide-by-two searches of `cedar.char.run` and cedar_tdpl_inv tt at 5 fF, whose
waveforms the tests read), the two floor searches and the dual-rail summary, and simulates again the
points of the four divide-by-N searches whose waveforms are read (`make charspot`,
`cedar/char/divn_spot.py`: the lowest search frequency, 1 GHz and the two failing points the datasheets
describe, with the search's own deck).  `tests/test_charrecord.py` checks every record against the tree,
that the JSON the tests read is the record's, that the `CHAR_RESIM` runs give the recorded figures (their
durations aside) and that each spot point has the search's verdict, reason and energy (within 1e-6), and
plants each fault in a copy, one item at a time.  What this does not show: that the 38 restored runs would
give the same figures on this machine today (the records show they did at their commit, from the same
inputs and tools; the re-simulated runs and spot points show that the runs repeat); the waveforms of the
restored runs are not kept, and no test reads them.

The other 22 Liberty files are not re-simulated in CI: the regeneration and the benches of all 24 take
about 620 CPU-minutes.  `make librecord` runs them all once under strace (`cedar/views/librecord.py`) and
commits, per file, `views/lib/record/<cell>_<corner>.json`: the sha256 of every file each run opened for
reading (the repository's modules, templates, `docs/spec.md`, `reports/floor.json`, the committed Liberty
file for the benches, the extracted netlists, the layout with its GDS times left out, the kit's models,
OSDI and `.spiceinit`), the versions of ngspice, Python and KLayout, the regenerated file's sha256 and each
run's output (the recipe's `measured.json`, each bench's JSON).  `tests/test_librecord.py` checks every
record against today's tree: any input changed or missing, another tool version, another command, a run
missing or extra, or a committed Liberty file other than the one the recorded run wrote fails, naming it
(each planted in a copy, one item at a time); for the two re-simulated files this run's Liberty file,
`measured.json` and bench JSON must equal the record.  The Liberty tests read the measurements from the
records.  What this does not show: that the 22 files' runs would give the same bytes on this machine
today (the record shows they did at its commit, from the same inputs and tools; the two re-simulated
files show that the runs repeat); numpy's version is not in the record.

The Liberty must be the file its recorded regeneration wrote, and the two re-simulated files must be the
committed ones byte for byte; every setup / hold and every CLK limit are re-run at the committed value
(must pass) and 10 % past it (must fail) (`tests/test_liberty_limits.py`, `test_liberty_clkgen3_limits.py`,
`test_liberty_clock_limits.py`); one arc per cell and corner as the regeneration measured it
(its `measured.json`, before the writer formats it) must lie within 10 %
of the committed table value.  These two compare the recipe with itself: a fault in the recipe (a rising Q
filed under the falling arc) is regenerated the same and passes them.  So every delay and transition table
of every file (cell_rise, cell_fall, rise_transition, fall_transition of each arc, at each point of its
diagonal) is also compared with a bench that shares no code with the recipes, their reader or writer
(`cedar/views/libxref.py`, `make libxref`, one make job per file; CI reads the runs from the records and re-runs
those of LIB_RESIM: its own Liberty
parser; an ideal PWL clock of the table's slew, or for the dual-rail cells the extracted generator, and an
ideal capacitor of the table's load on every output; each output edge timed 50 % -> 50 % from the latest edge
that one of the file's arcs names as its cause, transitions 20-80 % of edges that run rail to rail; every
input pin's capacitance, rise_capacitance and fall_capacitance from the charge its source delivers over the
windows the headers state): within 5 % (`docs/spec.md` `liberty_xref_tol`; measured 18 Dec 2026 by the
`make libxref` of the clean-clone CI run at commit 1a9a645: delays and transitions 1.9 % apart at worst, cedar_clkgen3 tt DIS rise_transition; every pin's
capacitance within 2.9 %, its rise / fall split up to 5.0 %, cedar_crtdpl_dff ss DIS_B rise_capacitance just
past the bound, a row of `reports/unmet.md`) in `tests/test_liberty_xref.py`, which also runs the case
`tests/cases/c-liberty-swapped-edge` (both files with rise and fall exchanged fail, the committed ones pass)
and rejects copies of every file with its rise / fall tables exchanged, one kind of table doubled or
halved, or one pin's capacitances doubled or halved.  Not compared: the transitions of cedar_crtdpl_inv, whose rails swing to and from their equalised
level (no 20-80 % edge of their own): a row of `reports/unmet.md`.  On the same runs (each copy on a supply of its own, the single-clock cells clocked at
4 ns, the dual-rail cells at 10 ns) `cedar/views/xref_power.py` compares internal power per edge: each window
from the start of one CLK edge to the start of the next (a dual-rail cell: from one phase edge to the next,
the windows from an output edge's cause to its 50 % crossing joined), grouped by the edges that open it and
the output and data edges in it, against what a power tool charges it from the file (the opening pins' rise
or fall power, each output edge's internal power and C VDD^2 for a rising one, each data edge's own power,
leakage), within 10 % of the window's energy, or of 5 % of the cycle's where the window draws less
(`liberty_xref_power_tol`, `liberty_xref_power_floor`; `tests/test_liberty_xref_power.py`, which also rejects
the case's two files and copies with a pin's power doubled, halved or its rise and fall exchanged).  It found the TSPC recipe charging the whole window after a CLK rise that moves Q to the Q arc
and the rest of the cycle to the CLK pin by the half periods' energy, so that a tool charged the CLK rise
twice where Q moves (cedar_presc23 up to +90 %); now (`liberty_tspc._clock_power`) the CLK pin's rising
energy is a rising window without a Q edge and the Q arcs carry only what their window draws beyond it.
The flip-flop's CLK power was split from a divide-by-two run in which every rising edge moves Q, and D had
no power of its own (a falling window -69 %): its file now gives the CLK pin's power per D and Q state and
D's own power per CLK level (`when`; `liberty_tspc._dff_power`), and the bench tells windows apart by the
pin levels the file's `when` name.  The divide-by-16's CLK power run now has the tables' 4 ns period (at
1 ns the ripple's response outlasted the half period at the slower slews: +255 %).  The dual-rail recipe
had split a cycle's energy between the phase pins by the supply energy after each phase edge, the loads'
C VDD^2 with it, and shared what more load adds equally over all output edges (cedar_tdpl_inv's
falling-output windows -190 % at 0.0234 pF); it now charges each edge its own windows (above).  20 Dec 2026:
every single-clock file and the generator within 7.3 % (cedar_tspc_dff, a falling window after a rising
edge that left Q alone), the divide-by-two slices within 5.9 %, cedar_tdpl_dff within 3.0 %; ten dual-rail
files have windows beyond the bound, a row of `reports/unmet.md`: the CRTDPL cells' windows depend on the
clock period (their files are made at the datasheet frequency, this bench runs at 100 MHz; their own power
runs at 10 ns give the bench's windows), and in the TDPL gate and divider a window without an output edge
draws more with more output load, which a phase pin's scalar power cannot follow.
The flip-flop's whole-cycle energy at 1 GHz (`tests/test_libpower.py`) is now 6.6 % under its bench at
tt, beyond 5 %: that bench loads Q with two kit inverter inputs, which draw more than their Liberty
capacitance x VDD^2 (both rows of `reports/unmet.md`).
The CLK limits of the single-clock cells and of the generator have one too (`cedar/views/xref_limits.py`,
`make libxref`, one job per file, 1 to 3 CPU-minutes each): its own PWL clock and its own code for the
criterion each header states (Q sampled 0.9 period after each rising CLK valid and in sequence; the
divide-by-16's output periods; the generator's phases: in every cycle PRE, EVAL and DIS once each, in
order, apart at their 10 % points and at full swing, one DIS_B pulse clear of EVAL, at the load and cycles
its header states); every min_period and min_pulse_width must pass 3 % above the written value at every CLK
slew and above the header's value where it states one, and fail 10 % below (`liberty_xref_limit_pass` / `_fail`; `tests/test_liberty_xref_limits.py`, which
judges copies with a limit doubled, halved, high and low exchanged or the least slew's value written on
those runs).  cedar_presc23's min_period is also run on the full check its header states, at the slew it
names (from the short check's warm-up, 64 output periods of divide-by-3, divide-by-2 and divide-by-3 again,
MC switched a quarter period after a rising CLK and 6 cycles left unjudged after each switch, every sample
valid and on its segment's sequence): it must pass 3 % above the written value and fail 10 % below it
(21 Dec 2026, the runs of this change, at CLK slew 0.3294 ns: written 1.056 ns tt, 1.587 ns ss; passes at
1.088 / 1.634 ns, fails at 0.951 / 1.428 ns; about 2 CPU-minutes more per corner).  It found the recipes' own check wrong: `libbench.div_check` sampled its last Q point past the
run's end, so that point read the run's last sample (Q had to be settled 0.95 period less half an edge after
the last rising CLK) and the slow-slew limits came out too large (19 Dec 2026: min_period of cedar_tspc_div2
tt 0.5491 -> 0.4444 ns, ss 0.6785 -> 0.6357 ns, cedar_sabl_div2 tt 0.7728 -> 0.7124 ns, cedar_tspc_dff tt
0.5315 -> 0.4372 ns, ss 0.6785 -> 0.6254 ns); the runs now last `libbench.check_cycles()` and a sample past
the end is an error.  At the slowest slew (an edge of 0.55 ns) a shorter period or pulse is a zigzag that
does not reach the rails and the cells' verdict is not monotone in it: four limits the bench cannot show
are a row of `reports/unmet.md`.
The setup / hold tables of the data pins (D, MC, A / A_B) have one too (`cedar/views/xref_constraint.py`,
`make libxref`, one job per file): an ideal PWL clock of the table's CLK slew, or for the dual-rail cells the
extracted generator itself (its phases followed onto every copy by ideal voltage followers), its own test
cycles and its own code for the criterion each header states (in the judged cycle each output makes the
reference copy's crossings, each within 1.1 x its delay there, and ends at its valid level; the dual-rail
flip-flops' first-stage rail term); at each table's diagonal points the cell must pass with the data edge
10 ps beyond the written value and fail 10 ps short of it (`liberty_xref_constraint_pass` / `_fail`;
`tests/test_liberty_xref_constraint.py`, which judges copies with each table doubled, halved, its sign
turned, the least or greatest value written at every point, rise and fall or setup and hold exchanged on
those runs: each damage that moves an entry by more than the 20 ps between the two is caught by a run on
the other side of it).  19 Dec 2026 (`make libxref` at the commit that added the bench, before its
clean-clone CI): all 12 files agree at every point; where the bench's own limit was located
to a few ps (a ladder of offsets), it lies within 2 ps of the written value for cedar_tspc_dff and
cedar_presc23 tt at the first point and within 4 ps for cedar_tdpl_dff tt, and 5 to 10 ps later than the
written hold of cedar_crtdpl_dff ss at the middle D slew (the recipe then replayed the generator's phases
as linear edges; this bench runs the generator).  A hold test's old bit is set at the CLK fall
before its edge (for the dual-rail cells a quarter period before the CLK rise), and data edges that would
overlap are an error.  About 16 CPU-minutes for the 12 files.
The same bench times the dual-rail flip-flops' and dividers' other phase pins against EVAL (PRE_B and DIS of
the TDPL cells; the CRTDPL cells' DIS_B, for which their files write none): every copy's phase pins are
driven by the generator's own waveforms from a run of it alone, replayed (within 1 mV), and a test moves
one edge of one pin in the judged cycle, its waveform time-warped so that the edge moves whole (the run
checks every pin's 50 % crossings, within 2 ps); a flip-flop is judged with D taking 1 and 0, a divider as
it toggles; each written value must pass 10 ps beyond and fail 10 ps short of it, and a pin without a
setup (hold) must pass with that edge across the whole evaluation.  The bench found two faults of the
recipe.  Its four phase-pin tests ran in one run, a cycle apart, and a failed test changed the divider's
phase, so that a later test was judged on the other output edge (cedar_tdpl_div2 tt PRE_B setup 0.1113 ns
against the falling EVAL, ss PRE_B hold 0.6659 ns); each test now has a run of its own.  And it replayed
the generator's phases as ideal linear edges (their 50 % times and 20-80 % transitions), which put two holds
10 to 20 ps too small (cedar_tdpl_dff ss DIS 0.2424 ns, cedar_tdpl_div2 ss DIS 0.2560 ns: the cell fails
10 ps beyond them on this bench, and this bench given linear edges agrees with the recipe); it now replays
the waveforms of its first table run (`liberty_dualrail._replay_pwl`, within 0.1 % of VDD, a moved edge
shifted whole), which moved the dual-rail cells' data-pin setup / hold by up to 6 ps as well.  21 Dec 2026
(the runs of this change, before its clean-clone CI): every data-pin entry of the dual-rail files agrees;
the CRTDPL cells' DIS_B passes with its edges across the evaluation at tt and ss.  The recipe had judged
each phase-pin test on one output edge (the one of the cycle it put the test in), and this bench a
divider's on the one its run gave: two holds of cedar_tdpl_div2 tt, set by the falling Q, came out 10 to
30 ps above this bench's limit on the rising Q.  Now both run every test on both of the output's edges and
pass it only where both pass (the recipe moves the edge in cycles 1 and 2 of its run; this bench judges a
flip-flop with D taking 1 and 0, a divider in two cycles), and all 16 TDPL entries agree (the dividers'
values unchanged; cedar_tdpl_dff's DIS setup and PRE_B hold, set by its other output edge, 5 to 8 ps
larger: tt 0.2485 -> 0.2534 ns and 0.2791 -> 0.2838 ns, ss 0.4106 -> 0.4183 ns and 0.4504 -> 0.4550 ns).
About 6 CPU-minutes more for the dividers' four files than with one output edge (twice the copies, a
cycle longer).  The dual-rail inverters' files state no phase-pin setup / hold; whether a late PRE_B rise, which
delays the evaluated output and which no arc of theirs covers, needs one is not examined (`reports/unmet.md`).
Leakage has a bench of its own too (`cedar/views/xref_leak.py`, `make libxref`, one job per file, about 8
CPU-minutes for the 24): its clock runs (2 ns; 10 ns into the extracted generator for the dual-rail cells) and
stops only for the held phases, each held for the specification's hold (docs/spec.md: half a period at the
cell's f_min), its time step held fine around every edge by breakpoints and coarse in the hold; the figure
is the cell's supply power over the last quarter of the hold, the state every pin of the file's `when`s.
Each `leakage_power` whose held phases settle there (last two windows within `leak_settle`) and, where all
do, `cell_leakage_power` must agree within 25 % (`liberty_xref_leak_tol`; `tests/test_liberty_xref_leak.py`,
which also rejects copies of every file with one compared state doubled or halved, the total doubled or
halved, or the largest and least state exchanged); states that still drift at the end of the hold are not
compared, a row of `reports/unmet.md` (19 Dec 2026: 36 of the 68 states compared, the worst 17.9 % apart,
cedar_tspc_div2 ss CLK&!Q).  `tests/test_reports.py` regenerates `reports/study.md`,
`reports/comparison.md`, `reports/cedar_tspc_div2.md`, `reports/sg13g2_dfrbp_1.md`, `reports/sg13g2_dfrbp_1_pex.md` and every datasheet
from this run's JSON and compares each figure with the committed one (`cedar/reportcheck.py`: 1 %, or
one unit of the last printed digit); a committed figure moved by 5 % is caught.  `.ci/run` prints each
stage's time, a table of stage times and, at its end, `reports/unmet.md`: the one list of figures the
project has not yet met.  Design notes (circuit, layout, bench descriptions, written as the design went) are in
`docs/design/`; their figures are history, the regenerated ones are in `reports/`.

## Repository

```
Makefile, pyproject.toml, .ci/run
cells/<cell>/         <cell>.sch (xschem source), <cell>.sym, layout.py (writes the GDS + marks.json)
cedar/tech.py, draw.py  layout generator (rules and drawing helpers)
cedar/rowgen.py       column-list slice generator with a Metal2/Metal3 track router (prescaler, dual-rail FFs)
cedar/draw_dualrail.py  placer/router of static gates (clock generator)
cedar/flow/           netlist, drc (one kit DRC run per cell), lvs, pex (canonical netlist order), arrays
                      (abutment layouts, and the combined sign-off layout), common
cedar/sim/            the one simulation core: ngspice batch runs and interactive sessions with the kit's
                      .spiceinit (ngspice.py), wrdata vectors, crossings, integrals (wave.py), netlists.py
cedar/char/           ngspice characterisation (run: div2 toggle rate, divn: div16/prescaler, search: the
                      two-level toggle-rate search, dpa: supply charge, dualrail_ff*: the TDPL/CRTDPL
                      slices clocked by the generator, their charge, leakage, and (ideal) their own speed,
                      floor: the minimum input frequency of the dynamic cells, failmode: above the top);
                      cedar/report.py, cedar/study.py: reports/*.md; char.mk: the runs behind the reports
cedar/views/          LEF (lef.py), Verilog (verilog.py), Liberty: liberty.py (the recipe table and CLI),
                      liberty_div2 / liberty_tspc / liberty_dualrail (recipes), libbench (shared bench),
                      libfile (reader + writer), libsta (OpenSTA check), libcheck (sanity rules),
                      libpower (the energy a power tool computes from a file), libxref (the delay and
                      transition tables and pin capacitances against a bench of its own, sharing no code with the recipes),
                      xref_leak (the leakage per state against a leakage bench of its own, the same way),
                      xref_power (internal power per clock window on libxref's runs), xref_limits (the
                      CLK limits on a limit bench of their own), xref_constraint (the data pins' setup /
                      hold on a constraint bench of their own)
docs/spec.md, cedar/spec.py  the specification (rows with an id are read by the benches and checks)
views.mk, views/, blocks/   generated views, kit-cell XOR, OpenROAD block (`blocks/README.md`)
reports/              characterisation results (markdown)
tests/                pytest sign-off (test_signoff.py, conftest.py); tests/cases: simulation decks
                      and the client's cases; damage.py: damaged copies; patches/: planted bugs
tools/new_sch.py      one-off schematic starter
build/<cell>/         outputs (not committed): .gds .cdl .spice drc/ lvs/ pex/<cell>.pex.spice *.log
```

Adding a cell: a folder `cells/<cell>/` with `<cell>.sch`, `<cell>.sym`, `layout.py`, and its name in
`CELLS` in the Makefile.
