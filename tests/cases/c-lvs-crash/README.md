# c-lvs-crash: an LVS that could not run is not a damaged copy caught

Inputs (layouts that the kit's LVS cannot read):
- `cedar_tspc_div2_truncated.gds`: the first 1,200 bytes of cedar_tspc_div2's GDS as built from source;
- `cedar_tspc_div2_garbled.gds`: a text line ("this is not a GDS stream file"), not a GDS stream.

Run: the project's LVS step (the function its damaged-copy tests call) on each, against the cell's
schematic netlist.
Measured on the landed main (2925848): the kit deck stops with "Unexpected end-of-file" (truncated) or
"Stream has unknown format" (garbled) and writes no .lvsdb; the step returns not-ok with the messages
"no .lvsdb written" and "log does not say 'Netlists match'". The damaged-copy test of LVS
(`tests/test_signoff.py::test_lvs_catches_damage`) passes on exactly that pair (not ok and a message),
so a damaged copy whose LVS crashed is recorded as caught.
Expected: a run that did not complete a comparison is an error of the check, never "caught": a
damaged-copy test given either file as its damaged layout must fail.
.ci/run must run this case, and a failing verdict here must fail CI.

How CI runs it (`tests/test_lvs_crash.py`): the GDS files are not committed (the project commits no
GDS); the test cuts the same bytes from this run's cedar_tspc_div2.gds (the case's file differs from
that cut only in the GDS header's time stamps) and writes the same text line, and adds other cuts
(half the file, all but the last record, an empty file) and a layout path that does not exist.
