# Fine fixed-step runs of the characteriser's transients, stopped once the second edge has settled
from dataclasses import dataclass

from . import deck as deck_module
from .results import ArcResult, CellFailure
from .session import Failure, point_key

# A transient stops once every output has passed this share of its swing after the second edge. The
# last level that the run measures is SLEW_HIGH of the swing, so every crossing lies before the stop.
SETTLED = 0.95

EDGES = ("first", "second")
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def text(plan, netlists, models, slews, loads, step=deck_module.FINE_STEP):
    """The characteriser's deck at the fine fixed step, each transient with its pulse, its hold and
    its settle time, stopped once every output has passed SETTLED of its swing after the second edge.
    Up to the stop each run is the characteriser's whole transient at the fine step, so only the hold
    after the second edge, in which no delay or slew is measured, is left out."""
    return deck_module.text(plan, netlists, models, slews, loads, step, settled=SETTLED)


def _tables(cell, instance, raw, slews, loads):
    tables = {name: [[None] * len(loads) for _ in slews] for name in TIMING_TABLES}
    for row, slew in enumerate(slews):
        for column, load in enumerate(loads):
            figures = raw.points.get(point_key(slew, load), {})
            values = {}
            for edge in EDGES:
                for quantity in ("delay", "slew"):
                    name = f"{instance.name}_{quantity}_{edge}"
                    where = f"{cell.name}: {instance.arc.label}, at slew {slew:g} ns and load {load:g} pF"
                    if name not in figures:
                        raise CellFailure(f"{where}: no {quantity} of the {edge} edge before the run stopped")
                    if figures[name] <= 0:
                        raise CellFailure(f"{where}: the {quantity} of the {edge} edge is {figures[name]:g} s")
                    values[f"{quantity}_{edge}"] = figures[name]
            rise, fall = ("first", "second") if instance.arc.positive else ("second", "first")
            tables["cell_rise"][row][column] = values[f"delay_{rise}"] * 1e9
            tables["cell_fall"][row][column] = values[f"delay_{fall}"] * 1e9
            tables["rise_transition"][row][column] = values[f"slew_{rise}"] * 1e9
            tables["fall_transition"][row][column] = values[f"slew_{fall}"] * 1e9
    return tables


@dataclass
class CellTiming:
    cell: object
    arcs: list


def collect(plan, raw, slews, loads):
    """Delay and slew tables of every arc, or a Failure for each cell that lacks one."""
    outcomes = {}
    for cell in plan.cells:
        try:
            arcs = [ArcResult(instance.arc, _tables(cell, instance, raw, slews, loads), None, None)
                    for instance in plan.arc_instances(cell.name)]
            outcomes[cell.name] = CellTiming(cell, arcs)
        except CellFailure as error:
            outcomes[cell.name] = Failure(cell.name, str(error))
    return outcomes
