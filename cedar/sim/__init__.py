"""The one simulation core of CEDAR: every bench (characterisation, Liberty, tests) renders a SPICE
deck from tests/cases, runs ngspice here with the kit's .spiceinit, and reads and measures its vectors
with these functions.

    netlists  which netlist of a cell a bench simulates (extracted / schematic / kit), no fallback
    ngspice   batch runs and interactive sessions (one session, many points, a search)
    wave      wrdata files -> vectors; crossings, delays, supply charge
"""
