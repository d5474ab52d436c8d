"""reports/unmet.md is the one list of figures not yet met: every goal a report marks as not met
('| no |' in a goal table's last column) must have its row there."""
import re
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]


def unmet_rows(text):
    return [l for l in text.splitlines() if l.startswith("|") and not l.startswith("|---") and not l.startswith("| what")]


def missing_goals(reports: dict, unmet_text: str) -> list:
    """Goals marked 'no' in a report's last column that no row of unmet.md names (goal words + corner)."""
    rows = unmet_rows(unmet_text)
    out = []
    for name, text in reports.items():
        for line in text.splitlines():
            cells = [c.strip() for c in line.strip().strip("|").split("|")]
            if len(cells) < 3 or cells[-1] != "no":
                continue
            goal, corner = cells[0], cells[1]
            key = "toggle rate" if "toggle" in goal else ("area" if "area" in goal else goal)
            target = re.search(r"[<>]=\s*[\d.]+\s*x", goal)
            hit = [r for r in rows if name in r and key in r and (corner in ("–", "-") or f"({corner})" in r)
                   and (target is None or target.group(0).replace(" ", "") in r.replace(" ", ""))]
            if not hit:
                out.append(f"{name}: {line.strip()}")
    return out


def _reports():
    return {p.name: p.read_text() for p in (REPO / "reports").glob("*.md") if p.name != "unmet.md"}


def test_every_unmet_goal_is_listed():
    unmet = (REPO / "reports" / "unmet.md").read_text()
    assert unmet_rows(unmet), "reports/unmet.md has no rows but goals are checked below"
    miss = missing_goals(_reports(), unmet)
    assert not miss, "goals marked 'no' but not in reports/unmet.md:\n" + "\n".join(miss)


def test_check_catches_a_dropped_row():
    unmet = (REPO / "reports" / "unmet.md").read_text()
    damaged = "\n".join(l for l in unmet.splitlines() if "area vs" not in l)
    assert missing_goals(_reports(), damaged), "a dropped unmet row was not caught"
