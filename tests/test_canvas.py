import pytest

from isthmus_slice import template
from isthmus_slice.canvas.gdstk_backend import GdstkCanvas
from isthmus_slice.canvas.shapes import via_stack


def test_canvas_refuses_diffusion_at_a_side():
    spec = template.load()
    canvas = GdstkCanvas(spec, "probe", 3)
    canvas.mos("n", column=2, fingers=1, width_um=0.52)
    with pytest.raises(ValueError, match="side of the cell"):
        canvas.mos("n", column=0, fingers=1, width_um=0.52)
    with pytest.raises(ValueError, match="side of the cell"):
        canvas.mos("p", column=4, fingers=1, width_um=1.1)


def test_via_stacks_meet_minimum_area():
    spec = template.load()
    for top in ("met1", "met2"):
        for box in via_stack(spec, top).boxes:
            if box.layer in ("met1", "met2"):
                area = (box.x1 - box.x0) * (box.y1 - box.y0) / 1e6
                assert area >= getattr(spec.rules, f"{box.layer}_min_area")
    with pytest.raises(ValueError, match="met1 or met2"):
        via_stack(spec, "met3")


def test_tracks_land_where_the_template_puts_them():
    canvas = GdstkCanvas(template.load(), "probe", 4)
    met1 = canvas.horizontal("met1", 4, 0, canvas.width)
    li1 = canvas.vertical("li1", 2, 0, canvas.height)
    assert (met1.y0 + met1.y1) // 2 == 1530 and met1.y1 - met1.y0 == 140
    assert (li1.x0 + li1.x1) // 2 == 1150 and li1.x1 - li1.x0 == 170
