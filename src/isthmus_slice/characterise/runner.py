import shutil
import time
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
    counter: object

    @property
    def transients(self):
        return self.counter.transients

    @property
    def operating_points(self):
        return self.counter.operating_points

    @property
    def sessions(self):
        return self.counter.sessions

    @property
    def results(self):
        return [outcome for outcome in self.outcomes.values() if not isinstance(outcome, Failure)]

    @property
    def failures(self):
        return [outcome for outcome in self.outcomes.values() if isinstance(outcome, Failure)]


class Counter:
    """What the sessions of one corner cost, from ngspice's own counts and the wall clock."""

    def __init__(self):
        self.transients = 0
        self.operating_points = 0
        self.sessions = 0
        self.time_steps = 0
        self.transient_seconds = 0.0
        self.reading_seconds = 0.0
        self.session_seconds = 0.0
        self.effort = {}

    def add(self, raw, seconds):
        self.transients += len(raw.points)
        self.operating_points += len(raw.leakage)
        self.session_seconds += seconds
        self.reading_seconds += raw.elapsed[0]
        for key, (steps, transient_seconds) in raw.effort.items():
            self.time_steps += steps
            self.transient_seconds += transient_seconds
            before = self.effort.get(key, (0, 0.0))
            self.effort[key] = (before[0] + steps, before[1] + transient_seconds)


def _session(corner, checked, models, slews, loads, folder, ngspice, counter, step, writer, collect):
    collect = collect or results_module.collect
    plan = deck_module.plan(corner, checked)
    netlists = {cell.name: netlist for cell, netlist in checked}
    if not plan.instances:
        raw = session.Raw()
    else:
        counter.sessions += 1
        began = time.monotonic()
        raw = session.run(plan, netlists, models, slews, loads, folder, ngspice, step, writer)
        counter.add(raw, time.monotonic() - began)
    return collect(plan, raw, slews, loads)


def run_cells(corner, checked, models, slews, loads, folder, ngspice="ngspice", counter=None,
              step=deck_module.STEP, writer=deck_module.text, collect=None):
    """All checked cells in one session. If the session fails, each cell runs again alone, so that
    the failure names its cell and no other cell's results are lost."""
    counter = counter or Counter()
    folder = Path(folder)
    if not checked:
        return {}
    try:
        return _session(corner, checked, models, slews, loads, folder / "all", ngspice, counter, step, writer,
                        collect)
    except SessionError as error:
        shared = error
    outcomes = {}
    for cell, netlist in checked:
        try:
            outcomes.update(_session(corner, [(cell, netlist)], models, slews, loads, folder / cell.name,
                                     ngspice, counter, step, writer, collect))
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


def characterise_corner(corner, cells, paths, folder, models, slews, loads, min_width, ngspice="ngspice",
                        step=deck_module.STEP, writer=deck_module.text, collect=None):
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
    outcomes = run_cells(corner, checked, models, slews, loads, folder, ngspice, counter, step, writer, collect)
    outcomes.update(failures)
    ordered = {cell.name: outcomes[cell.name] for cell in cells}
    return CornerRun(corner, ordered, counter)


def characterise(corners, cells, paths, folder, models, slews, loads, min_width, ngspice="ngspice", workers=1,
                 step=deck_module.STEP):
    """Each cell at each corner in sessions of its own, on `workers` threads that each run one
    ngspice. A large cell's slews are shared out over several sessions, whose points are merged
    before its tables are built. One shared session of the eleven cells took over half an hour a
    corner, because every time step solves every bench."""
    jobs = []
    checked = {}
    failures = {}
    for corner in corners:
        corner_folder = Path(folder) / corner.name
        if corner_folder.exists():
            shutil.rmtree(corner_folder)
        for cell in cells:
            try:
                netlist = netlist_module.check(cell, paths[cell.name], min_width)
            except netlist_module.NetlistError as error:
                failures[(corner.name, cell.name)] = Failure(cell.name, str(error))
                continue
            plan = deck_module.plan(corner, [(cell, netlist)])
            checked[(corner.name, cell.name)] = (plan, {cell.name: netlist})
            if not plan.instances:
                continue
            parts = _parts(plan, {cell.name: netlist}, len(slews))
            for part in range(parts):
                jobs.append((corner, cell, part, slews[part::parts]))

    def run(job):
        corner, cell, part, own_slews = job
        plan, netlists = checked[(corner.name, cell.name)]
        began = time.monotonic()
        raw = session.run(plan, netlists, models, own_slews, loads,
                          Path(folder) / corner.name / cell.name / f"part{part}", ngspice, step)
        return raw, time.monotonic() - began

    # The heaviest jobs first, and of those the slowest ramps, whose transients are longest, so that
    # the short jobs fill in at the end
    jobs.sort(key=lambda job: (-_weight(*checked[(job[0].name, job[1].name)]), -max(job[3])))
    with ThreadPoolExecutor(max_workers=max(workers, 1)) as pool:
        futures = [pool.submit(run, job) for job in jobs]
    done = {}
    for job, future in zip(jobs, futures):
        corner, cell = job[0], job[1]
        try:
            raw, seconds = future.result()
        except SessionError as error:
            failures.setdefault((corner.name, cell.name), Failure(
                cell.name, f"{cell.name}: ngspice fails on this cell at {corner.name}: {error}"))
            continue
        done.setdefault((corner.name, cell.name), []).append((raw, seconds))

    runs = []
    for corner in corners:
        counter = Counter()
        outcomes = {}
        for cell in cells:
            key = (corner.name, cell.name)
            if key in failures:
                outcomes[cell.name] = failures[key]
                continue
            plan, _ = checked[key]
            merged = session.Raw()
            for raw, seconds in done.get(key, []):
                counter.sessions += 1
                counter.add(raw, seconds)
                merged.points.update(raw.points)
                merged.effort.update(raw.effort)
                merged.elapsed += raw.elapsed
                merged.leakage = merged.leakage or raw.leakage
            outcomes.update(results_module.collect(plan, merged, slews, loads))
        runs.append(CornerRun(corner, outcomes, counter))
    return runs


# Benches times transistors of one session, about the size of xor2_2's
SESSION_WEIGHT = 64


def _weight(plan, netlists):
    return len(plan.instances) * sum(netlist.devices for netlist in netlists.values())


def _parts(plan, netlists, slews):
    return max(1, min(slews, -(-_weight(plan, netlists) // SESSION_WEIGHT)))
