"""CEDAR characterisation: divide-by-two benches (tests/cases/) run in ngspice, analysed edge by edge."""
