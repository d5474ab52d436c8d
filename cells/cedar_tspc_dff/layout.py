"""Layout generator for cedar_tspc_dff: the TSPC D flip-flop (the divide-by-two slice's devices
and placement, with stage 1 driven from pin D on the template's data-in point).

Usage: python cells/cedar_tspc_dff/layout.py OUT.gds"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "cedar_tspc_div2"))
import layout as tspc  # noqa: E402

NAME = "cedar_tspc_dff"

if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else f"build/{NAME}/{NAME}.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    tspc.build(NAME, data_input=True).write(out)
    print(f"[{NAME}] layout: wrote {out}")
