import pytest

from isthmus_slice import spice
from isthmus_slice.characterise import library, profile, runner, session

CELLS = library.CELLS


@pytest.fixture(scope="module")
def tt():
    return spice.corners(spice.read_limits())[0]


def counter(steps, seconds, reading=8.0, session_seconds=None, points=None):
    made = runner.Counter()
    points = points or [session.point_key(slew, load) for slew in library.SLEWS for load in library.LOADS]
    made.sessions = 1
    raw = session.Raw(points={key: {} for key in points}, elapsed=[reading],
                      effort={key: (steps, seconds) for key in points})
    made.add(raw, session_seconds or reading + seconds * len(points) + 1.0)
    return made


@pytest.mark.parametrize("name, count", [("isthmus__inv_1", 1), ("isthmus__xor2_1", 4), ("isthmus__conb_1", 1),
                                         ("isthmus__a21oi_1", 6)])
def test_a_cell_puts_its_arcs_and_static_states_in_every_transient(tt, name, count):
    # a21oi_1 has five arcs, and A1 = A2 = B1 = 1 is a state that no arc reaches
    assert profile.benches(tt, CELLS[name]) == count


def test_the_report_divides_each_cell_by_its_benches(tt):
    cells = [CELLS["isthmus__inv_1"], CELLS["isthmus__xor2_1"]]
    whole = counter(1000, 2.0)
    alone = {"isthmus__inv_1": counter(1000, 0.1), "isthmus__xor2_1": counter(1000, 0.8)}
    lines = profile.report(tt, whole, alone, cells)
    # 49 transients of 2 s and 1000 steps each, 8 s reading and 1 s besides
    assert lines[0] == ("Whole session: 107.0 s, 8.0 s of it reading the deck and models, 98.0 s in 49 transients "
                        "of 49000 time steps (2.00 ms a step), and 1.0 s in operating points, resets and measurements")
    xor = next(line for line in lines if line.startswith("isthmus__xor2_1"))
    assert xor.split() == ["isthmus__xor2_1", "4", "48.2", "8.0", "39.2", "9.80"]
    assert lines[-1].split()[0] == "1.5" and lines[-1].split()[1:] == ["1000"] * 7


def test_a_grid_point_missing_from_the_whole_session_fails(tt):
    points = [session.point_key(slew, load) for slew in library.SLEWS for load in library.LOADS][:-1]
    whole = counter(1000, 2.0, points=points)
    with pytest.raises(profile.ProfileError, match="no transient at 1.5 ns and 0.08 pF"):
        profile.report(tt, whole, {"isthmus__inv_1": counter(1000, 0.1)}, [CELLS["isthmus__inv_1"]])
