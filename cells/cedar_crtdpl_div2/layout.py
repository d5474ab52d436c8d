"""Layout generator for cedar_crtdpl_div2 (issue 6): drawn and routed by cedar.rowgen from the column list in
cedar.dualrail_ff (device structure and phases documented there and in docs/design/dualrail_ff.md).

Usage: python cells/cedar_crtdpl_div2/layout.py OUT.gds
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from cedar import dualrail_ff  # noqa: E402

NAME = "cedar_crtdpl_div2"


def build(name=NAME):
    return dualrail_ff.build(name, "crtdpl", div2=True)


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else f"build/{NAME}/{NAME}.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    s = build()
    s.write(out)
    print(f"[{NAME}] layout: wrote {out} ({s.width:.2f} x {s.height:.2f} um)")
