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


def _limit_box(s, metal, side, step):
    """A 0.3 x 0.3 um box of `metal` whose `side` edge is `step` um past the template's limit on that
    side (EDGE_GAP from the left/right cell edge, RAIL_GAP from y = 0 / ROW_H); step 0: at the limit."""
    g, r, size = tech.EDGE_GAP[metal], tech.RAIL_GAP[metal], 0.3
    ym, xm = tech.ROW_H / 2, s.width / 2
    if side == "left":
        x0 = g - step
        return x0, ym, x0 + size, ym + size
    if side == "right":
        x1 = s.width - g + step
        return x1 - size, ym, x1, ym + size
    if side == "bottom":
        y0 = r - step
        return xm, y0, xm + size, y0 + size
    y1 = tech.ROW_H - r + step
    return xm, y1 - size, xm + size, y1


SIDES = ["left", "right", "bottom", "top"]
TOY_W = 4 * tech.SITE_W


def _window(metal):
    """(width, height) um that the template leaves free for `metal` in the toy slice."""
    return TOY_W - 2 * tech.EDGE_GAP[metal], tech.ROW_H - 2 * tech.RAIL_GAP[metal]


# the layers where a 0.3 um box fits between the limits (the top metals' rail bands leave none)
OPEN = [m for m in tech.UPPER_METALS if min(_window(m)) >= 0.3 + 2 * tech.GRID]


def test_template_top_metals_have_no_window():
    """TopMetal1/TopMetal2: their rail bands (RAIL_GAP about y = 0 and ROW_H) leave no height a
    minimum-width shape fits in, so the template keeps them out of a cell altogether."""
    closed = [m for m in tech.UPPER_METALS if m not in OPEN]
    assert closed == ["TopMetal1", "TopMetal2"], closed
    for m in closed:
        assert _window(m)[1] < tech.rule(m.replace("TopMetal", "TM") + ".a"), (m, _window(m))


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("metal", OPEN)
def test_template_limit_one_grid_step(metal, side, tmp_path):
    """Damaged copy: one shape of one upper metal one manufacturing-grid step past the template's edge or rail-band limit on one side is refused naming that layer and side; the same shape at the limit is written."""
    for step, refused in ((tech.GRID, True), (0.0, False)):
        s = _slice()
        s.rect(metal, *_limit_box(s, metal, side, step))
        out = tmp_path / f"toy_{step}.gds"
        if refused:
            kind = "cell edge" if side in ("left", "right") else "rail band"
            with pytest.raises(TemplateError) as e:
                s.write(out)
            lines = [l for l in str(e.value).splitlines()[1:]]
            assert len(lines) == 1 and f" {metal} " in lines[0] and kind in lines[0], lines
            assert not out.exists()
        else:
            s.write(out)
            assert out.stat().st_size > 0
