import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import deck as deck_module
from . import netlist as netlist_module
from . import results as results_module
from . import session
from .session import Failure, SessionError


@dataclass
class CornerRun:
    corner: object
    outcomes: dict
    transients: int
    operating_points: int
    sessions: int

    @property
    def results(self):
        return [outcome for outcome in self.outcomes.values() if not isinstance(outcome, Failure)]

    @property
    def failures(self):
        return [outcome for outcome in self.outcomes.values() if isinstance(outcome, Failure)]


class Counter:
    def __init__(self):
        self.transients = 0
        self.operating_points = 0
        self.sessions = 0


def _session(corner, checked, models, slews, loads, folder, ngspice, counter):
    plan = deck_module.plan(corner, checked)
    netlists = {cell.name: netlist for cell, netlist in checked}
    if not plan.instances:
        raw = session.Raw()
    else:
        counter.sessions += 1
        raw = session.run(plan, netlists, models, slews, loads, folder, ngspice)
        counter.transients += len(raw.points)
        counter.operating_points += len(raw.leakage)
    return results_module.collect(plan, raw, slews, loads)


def run_cells(corner, checked, models, slews, loads, folder, ngspice="ngspice", counter=None):
    """All checked cells in one session. If the session fails, each cell runs again alone, so that
    the failure names its cell and no other cell's results are lost."""
    counter = counter or Counter()
    folder = Path(folder)
    if not checked:
        return {}
    try:
        return _session(corner, checked, models, slews, loads, folder / "all", ngspice, counter)
    except SessionError as error:
        shared = error
    outcomes = {}
    for cell, netlist in checked:
        try:
            outcomes.update(_session(corner, [(cell, netlist)], models, slews, loads, folder / cell.name,
                                     ngspice, counter))
        except SessionError as error:
            outcomes[cell.name] = Failure(cell.name, f"{cell.name}: ngspice fails on this cell alone at "
                                                     f"{corner.name}: {error}")
    if not any(isinstance(outcome, Failure) for outcome in outcomes.values()):
        # Every cell passed alone, so nothing names a culprit
        for cell, _ in checked:
            outcomes[cell.name] = Failure(cell.name, f"{cell.name}: the shared session failed but each "
                                                     f"cell passed alone: {shared}")
    return outcomes


def netlist_paths(cells, folder):
    return {cell.name: Path(folder) / f"{cell.name}.spice" for cell in cells}


def characterise_corner(corner, cells, paths, folder, models, slews, loads, min_width, ngspice="ngspice"):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    failures = {}
    checked = []
    for cell in cells:
        try:
            checked.append((cell, netlist_module.check(cell, paths[cell.name], min_width)))
        except netlist_module.NetlistError as error:
            failures[cell.name] = Failure(cell.name, str(error))
    counter = Counter()
    outcomes = run_cells(corner, checked, models, slews, loads, folder, ngspice, counter)
    outcomes.update(failures)
    ordered = {cell.name: outcomes[cell.name] for cell in cells}
    return CornerRun(corner, ordered, counter.transients, counter.operating_points, counter.sessions)


def characterise(corners, cells, paths, folder, models, slews, loads, min_width, ngspice="ngspice"):
    with ThreadPoolExecutor(max_workers=max(len(corners), 1)) as pool:
        futures = [pool.submit(characterise_corner, corner, cells, paths, Path(folder) / corner.name,
                               models, slews, loads, min_width, ngspice) for corner in corners]
        return [future.result() for future in futures]
