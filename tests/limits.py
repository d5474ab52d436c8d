"""What the three files of limits re-run at their limit share (test_liberty_limits.py: the data pins'
setup / hold; test_liberty_clkgen3_limits.py: the generator's clock limits; test_liberty_clock_limits.py:
the single-clock cells' CLK limits).  They are three files so that pytest's workers, one file each,
share the runs."""
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss")
PAST = 0.10          # the failing case lies 10 % of the value past it
