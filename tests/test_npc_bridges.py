from isthmus_slice.canvas.base import npc_bridges
from isthmus_slice.canvas.shapes import Box


def contact(x):
    return Box("npc", x, 1345, x + 370, 1715)


def test_gap_just_under_the_limit_is_bridged():
    bridges = npc_bridges([contact(0), contact(370 + 265)], 270)
    assert bridges == [Box("npc", 370, 1345, 635, 1715)]


def test_gap_at_the_limit_stays_open():
    assert npc_bridges([contact(0), contact(370 + 270)], 270) == []


def test_order_of_drawing_does_not_matter():
    forward = npc_bridges([contact(0), contact(460), contact(920)], 270)
    backward = npc_bridges([contact(920), contact(460), contact(0)], 270)
    assert forward == backward and len(forward) == 2


def test_other_rows_and_layers_are_left_alone():
    other_row = Box("npc", 460, 2000, 830, 2370)
    poly = Box("poly", 460, 1345, 830, 1715)
    assert npc_bridges([contact(0), other_row, poly], 270) == []
