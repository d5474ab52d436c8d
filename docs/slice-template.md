# CEDAR slice template (SG13G2, 1.2 V sg13_lv devices, L = 0.13 um)

Every CEDAR slice is drawn on this template.  The numbers live in one module, `cedar/tech.py`
(section "CEDAR slice template"); the kit's own numbers (layers, rules, site, rail width) are read
there from the kit at import time, never retyped.  Drawing helpers that apply the template are in
`cedar/draw.py` (`Slice.rails_and_taps`, `Slice.spine`, `Slice.data_in/data_out`).

![TSPC divide-by-two slice on the template](slice-template.png)

*cedar_tspc_div2 rendered from its generated GDS with KLayout's LayoutView and the kit's
layer properties (`python -m cedar.render build/cedar_tspc_div2/cedar_tspc_div2.gds docs/slice-template.png`).*

| item | value | why |
|---|---|---|
| width | a multiple of the site width 0.48 um (kit `CoreSite`, read from `sg13g2_stdcell.lef`) | slices sit on OpenROAD rows beside kit cells |
| height | 3.78 um = 9 tracks of 0.42 um (the kit row height) | same rows as the kit |
| VSS / VDD | Metal1 rails 0.44 um wide (width read from the kit LEF) centred on y = 0 and y = 3.78, full width, pins on Metal1.pin + Metal1.text | abut kit cells' rails |
| taps | ptap1 structure: Activ strip y = -0.15..0.15 under VSS covered by pSD (-0.18..0.18); ntap1 structure: Activ strip y = 3.63..3.93 inside NWell under VDD; contacts every 0.48 um | a substrate and a well tie in every slice (LU.b), as in the kit's cells; drawn by us because the ntap1 PCell draws nBuLay (NBL.a) and both PCells add TEXT labels that LVS extracts as devices |
| NWell | y = 1.75..4.17, x = -0.24..width + 0.24 | lines up with kit cells: no NW.b/NW.d notch when abutted |
| pSD | over the PMOS row y = 1.76..3.60, x = -0.07..width + 0.07 | lines up with kit cells (no pSD.b notch) |
| NMOS row | Activ from y = 0.48 upward (pSD.j: 0.30 from the ptap pSD) | |
| PMOS row | Activ up to y = 3.26 (pSD.i: 0.30 gate enclosure by pSD) | |
| gate contacts | in the band between the rows, contact centres y = 1.50 or 2.02 | Cnt.e / Gat.d to both rows |
| clock spine | vertical Metal3, 0.20 um wide, from y = 0.43 to 3.35 (`tech.UPPER_Y`: the rail half-width 0.22 plus the full Metal3 spacing 0.21 clear of each rail band); phase k at x = 0.96 + 0.48 k (PHI0 0.96, PHI1 1.44, PHI2 1.92, PHI3 2.40), pitch 0.48 (the Metal3 track pitch of the ihp-sg13g2 ORFS platform) | the kit's power grid drops Via1..TopVia1 stacks on the Metal1 rails under its stripes, so no Metal2+ shape of ours may cross a rail band; two cells in adjacent rows never join their spines. Slices that share phases are joined by a composer that draws the bridge on purpose |
| data in | Metal2 stub 0.20 um wide centred at y = 3.00 (over the PMOS row, clear of the gate-contact band whose Metal2 tracks stay free inside a slice), from x = 0.105 (`tech.EDGE_GAP["Metal2"]`, half of M2.b) inward, at least 0.72 um long (M2.d area) | a neighbour's stub is at least the full M2.b spacing away in any orientation; a chain (divide-by-16, prescaler) is joined by a Metal2 bridge the composer draws across the abutment |
| data out | Metal2 stub 0.20 um wide centred at y = 3.00 ending 0.105 um inside the right edge | as data in |

| every Metal2+ shape | at least `tech.EDGE_GAP[layer]` (half the layer's minimum spacing, read from the deck) inside the left/right prBoundary edge, and outside `tech.RAIL_GAP[layer]` of y = 0 and y = 3.78 | `Slice.write` and the composers call `cedar.draw.check_template`, which refuses (TemplateError, no GDS written) a layout that breaks either rule, naming the cell, layer and shape |

Notes
- Metal3 is the horizontal routing layer and Metal2 the vertical one in the kit's tech LEF; the spine
  and data stubs run against those preferred directions on purpose (the issue fixes them), and are
  exported as pins/OBS in the LEF so the router sees them.
- Spine tracks a slice does not use are not drawn in it; a cell taking its clock from PHI0 has pin
  `CLK` (TSPC) on that track.
- Devices are drawn with shared diffusion (not the SG13_dev PCells, whose single-device layout
  cannot share source/drain between series devices); LVS extracts them by layers exactly as it
  does PCell devices.

## Placement-safety check

`make placement` (= `python -m cedar.flow.placement [cells...]`, default the Makefile's `LIB_CELLS`;
module `cedar/flow/placement.py`, tests `tests/test_placement.py`) checks that library cells can be
placed next to each other and next to kit cells the way OpenROAD places them, separately from the
per-cell DRC and its abutment arrays.

* **Pairs**: every ordered pair of library cells (a cell with itself too), and each library cell with
  the kit's `sg13g2_inv_1` and `sg13g2_dfrbp_1` on either side (read from the kit GDS,
  `tech.STDCELL_GDS`, at run time).
* **Placements**, all abutting on the prBoundary (189/4): (a) side by side in one row, both cells in
  an R0 row (each R0 or MY) or both in an MX row (each MX or R180) -- 8 per pair; (b) in adjacent rows
  sharing VDD (lower cell R0/MY at y = 0, upper cell MX/R180 at y = 3.78, as OpenROAD alternates
  R0 / MX rows) or sharing VSS (lower MX/R180, upper R0/MY), the upper cell shifted by 0..3 sites
  (0.48 um; 0 = same x) -- 32 per pair.  Cells of one row never mix R0 with MX (that puts VDD against
  VSS by construction; a placer cannot do it).  8 library cells: 96 pairs, 3840 placements.
* **One layout, one DRC**: every placement sits in its own slot 20 um from the next in one GDS
  (`build/placement/placement_check.gds`), each cell a cell of that layout placed as instances.  The
  kit DRC runs once on it (`cedar.flow.drc.run`: `run_drc.py --no_density --run_mode=deep`, plus
  `--mp`); each marker is mapped back to the placement whose slot holds it.
* **Connectivity**: klayout.db `LayoutToNetlist`, hierarchical, on the same layout.  Conductors:
  diffusion (Activ minus GatPoly, so a transistor does not short its own source and drain), GatPoly,
  Cont, Metal1..Metal5, TopMetal1/2 with Via1..Via4, TopVia1/2, and the `.text`/`.pin` labels of each
  metal so that nets carry the cells' pin names.  The front end is included so that a neighbour
  touching a cell's poly or diffusion is seen too; NWell and substrate are not conductors (all NWell is
  VDD, all substrate VSS, and abutting wells are intended).  Each placed cell is a subcircuit; a
  top-level net that connects two subcircuit pins is a join between cells -- allowed only for
  VDD with VDD and VSS with VSS.  Anything else (pin to pin, pin to another cell's internal net,
  VDD to VSS) is reported with both cells, orientations, offset and net names.  As a self-check, every
  side-by-side placement must share both rails and every row pair the rail it was built to share
  (else the placement did not abut as meant).
* Output: `placement: PASS|FAIL (...; t s)`, findings in `build/placement/placement.log`, non-zero
  exit on any finding.

Measured here (8 cores, other jobs running): the full library, 3840 placements, 475 s; extraction
< 1 s, layout < 1 s, the rest is the DRC, almost all of it the deck's `sg13g2_maximal` latch-up rules
(LU.a enlarges the ties 20 um inside NWell in 0.1 um steps), 463 s.  Current cells: DRC clean, no
joined nets.

Damaged copies (`tests/test_placement.py`, made from `build/cedar_tspc_dff/cedar_tspc_dff.gds` in a
temporary directory, one layout with the intact cell and the kit cells, one DRC, ~1.3 min):

| damage | connectivity | kit DRC |
|---|---|---|
| data-out Metal2 stub (Q) extended to the right cell edge | caught: Q joined to Q when the cell abuts a mirrored copy (R0 \| MY, MX \| R180) | partly: M2.b only where the stub ends 0.105 um short of the next copy's data-in stub (same orientation, 4 markers); the merged short of the mirrored pair has no marker |
| Metal3 clock spine extended to y = 0..3.78 | caught: CLK joined to CLK with the copy in the row above/below at the same x (VDD and VSS sharing, offset 0) | not seen (touching spines are legal geometry) |
