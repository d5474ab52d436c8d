"""The bugs planted in the product's source are patches in tests/patches/, applied by the tests to a
scratch copy (tests/damage.py patched_copy), never switches in the product: each patch opens with
its header, fits this source and is applied by a test; a patch without the header, or one that no
longer fits, stops the test that applies it."""
from pathlib import Path

import pytest

import damage

PATCHES = sorted(damage.PATCHES.glob("*.patch"))


def test_there_are_patches():
    assert PATCHES, f"no patch in {damage.PATCHES}"


@pytest.mark.parametrize("patch", [p.name for p in PATCHES])
def test_patch_opens_with_its_header_and_fits_this_source(patch, tmp_path):
    """Its first line says it is a deliberate test bug; it applies to the source as committed and
    changes it (patched_copy raises otherwise)."""
    assert (damage.PATCHES / patch).read_text().splitlines()[0].startswith(damage.HEADER)
    damage.patched_copy(patch, tmp_path / "src")


@pytest.mark.parametrize("patch", [p.name for p in PATCHES])
def test_patch_is_applied_by_a_test(patch):
    users = [f.name for f in sorted(Path(__file__).parent.glob("test_*.py"))
             if f.name != Path(__file__).name and f'"{patch}"' in f.read_text()]
    assert users, f"no test applies {patch}"


def _first_patch_text():
    return PATCHES[0].read_text()


def test_a_patch_without_its_header_is_refused(tmp_path):
    """Damaged copy of a patch: its header line removed."""
    bad = tmp_path / "no_header.patch"
    bad.write_text(_first_patch_text().split("\n", 1)[1])
    with pytest.raises(ValueError, match="Deliberate test bug"):
        damage.patched_copy(bad, tmp_path / "src")


def test_a_patch_that_no_longer_fits_is_refused(tmp_path):
    """Damaged copy of a patch: a context line that the source does not hold."""
    text = _first_patch_text()
    lines = text.splitlines()
    k = next(i for i, l in enumerate(lines) if l.startswith(" ") and l.strip() and i > 0
             and any(m.startswith("@@") for m in lines[:i]))
    lines[k] = " " + lines[k][1:] + "  # a line this source does not have"
    bad = tmp_path / "stale.patch"
    bad.write_text("\n".join(lines) + "\n")
    with pytest.raises(RuntimeError, match="does not apply"):
        damage.patched_copy(bad, tmp_path / "src")
