"""The placement-safe template is enforced where layouts are written: a generator that draws a
Metal2+ shape within EDGE_GAP of the cell edge or inside a rail band gets TemplateError and no GDS."""
import pytest

from cedar import tech
from cedar.draw import Slice, TemplateError


def _slice():
    s = Slice("toy", 4 * tech.SITE_W)
    s.rails_and_taps()
    s.spine(0, "CLK")
    s.data_out("Q", 1.0)
    return s


def test_a_safe_slice_is_written(tmp_path):
    _slice().write(tmp_path / "toy.gds")
    assert (tmp_path / "toy.gds").stat().st_size > 0


@pytest.mark.parametrize("damage", ["stub_to_edge", "spine_full_height", "m4_in_rail_band"])
def test_an_unsafe_slice_is_refused(tmp_path, damage):
    s = _slice()
    if damage == "stub_to_edge":
        s.m2h(tech.DATA_Y, 1.0, s.width)
    elif damage == "spine_full_height":
        x = tech.spine_x(0)
        s.rect("Metal3", x - tech.SPINE_W / 2, 0, x + tech.SPINE_W / 2, tech.ROW_H)
    else:
        s.rect("Metal4", 0.5, tech.ROW_H - 0.3, 1.5, tech.ROW_H - 0.1)
    with pytest.raises(TemplateError, match="toy"):
        s.write(tmp_path / "toy.gds")
    assert not (tmp_path / "toy.gds").exists(), "an unsafe layout was written"
