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
| clock spine | vertical Metal3, 0.20 um wide, full height; phase k at x = 0.96 + 0.48 k (PHI0 0.96, PHI1 1.44, PHI2 1.92, PHI3 2.40), pitch 0.48 (the Metal3 track pitch of the ihp-sg13g2 ORFS platform) | slices stacked in rows, and the three-phase generator, share the phases by abutment in y |
| data in | Metal2 stub 0.20 um wide centred at y = 3.00 (over the PMOS row, clear of the gate-contact band whose Metal2 tracks stay free inside a slice) reaching the left edge x = 0 | a chain of slices connects by abutment |
| data out | Metal2 stub 0.20 um wide centred at y = 3.00 reaching the right edge x = width | |

Notes
- Metal3 is the horizontal routing layer and Metal2 the vertical one in the kit's tech LEF; the spine
  and data stubs run against those preferred directions on purpose (the issue fixes them), and are
  exported as pins/OBS in the LEF so the router sees them.
- Spine tracks a slice does not use are not drawn in it; a cell taking its clock from PHI0 has pin
  `CLK` (TSPC) on that track.
- Devices are drawn with shared diffusion (not the SG13_dev PCells, whose single-device layout
  cannot share source/drain between series devices); LVS extracts them by layers exactly as it
  does PCell devices.
