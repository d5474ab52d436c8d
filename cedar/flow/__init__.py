"""Sign-off flow: schematic netlists (xschem), DRC and LVS (kit KLayout decks), PEX (klayout-pex 2.5D).

Each step is a module runnable as ``python -m cedar.flow.<step> <cell>``."""
