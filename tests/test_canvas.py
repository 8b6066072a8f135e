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


def test_open_column_keeps_diffusion_but_no_contact():
    spec = template.load()
    canvas = GdstkCanvas(spec, "probe", 4)
    placed = canvas.mos("n", column=2, fingers=2, width_um=0.52, open_columns=(1,))
    assert sorted(placed.strips) == ["c0", "c2"]
    open_x = canvas.column_x(4)
    licons = [box for box in canvas.boxes() if box.layer == "licon"]
    assert licons and all(not box.x0 < open_x < box.x1 for box in licons)
    diffusion = [box for box in canvas.boxes() if box.layer == "diff"]
    assert len(diffusion) == 1 and diffusion[0].x0 < open_x < diffusion[0].x1


@pytest.mark.parametrize("column", [0, 2])
def test_only_an_inner_column_can_be_open(column):
    canvas = GdstkCanvas(template.load(), "probe", 4)
    with pytest.raises(ValueError, match="inner contact column"):
        canvas.mos("n", column=2, fingers=2, width_um=0.52, open_columns=(column,))


def test_shifted_gate_contacts_keep_their_spacing():
    spec = template.load()
    canvas = GdstkCanvas(spec, "probe", 4)
    canvas.gate_contact(3, shift_um=-0.04)
    canvas.gate_contact(5, shift_um=0.04)
    for layer, space in (("poly", spec.rules.poly_space), ("li1", spec.rules.li1_space)):
        left, right = sorted((box for box in canvas.boxes() if box.layer == layer),
                             key=lambda box: box.x0)
        assert right.x0 - left.x1 == round(space * 1000)
    # Unshifted, the poly pads would be 0.13 apart
    plain = GdstkCanvas(spec, "probe", 4)
    plain.gate_contact(3)
    plain.gate_contact(5)
    left, right = sorted((box for box in plain.boxes() if box.layer == "poly"), key=lambda box: box.x0)
    assert right.x0 - left.x1 < round(spec.rules.poly_space * 1000)


def test_poly_bridge_spans_both_gates():
    canvas = GdstkCanvas(template.load(), "probe", 6)
    canvas.poly_bridge(3, 9, 245)
    (bridge,) = canvas.boxes()
    assert (bridge.x0, bridge.y0, bridge.x1, bridge.y1) == (615, 245, 2145, 395)
