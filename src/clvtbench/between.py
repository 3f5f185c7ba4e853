"""The points at which every table is judged between its index points, and the ngspice sessions that run them."""

import dataclasses
from pathlib import Path

from . import config, runner, session, usecase
from .config import ConfigError, _get, _load

BETWEEN = config.CONFIGS / "between.toml"


@dataclasses.dataclass(frozen=True)
class Plan:
    fractions: tuple  # shares of each index interval judged along the index lines of the other axis
    sample_cells: tuple
    sample_corners: tuple


def read(path=BETWEEN, cell_list=None, corner_list=None):
    """The Plan of between.toml, its sample cells and corners among the configured ones."""
    path = Path(path)
    table = _load(path)
    if unknown := sorted(set(table) - {"fractions", "sample"}):
        raise ConfigError(f"{path}: unknown key {unknown[0]}")
    fractions = _get(path, table, "", "fractions", "a list of numbers", "",
                     ("ascending shares between 0 and 1, 0.5 among them",
                      lambda values: bool(values) and usecase.CENTRE in values and all(0 < value < 1 for value in values)
                      and list(values) == sorted(set(values))))
    sample = _get(path, table, "", "sample", "a table")
    if unknown := sorted(set(sample) - {"cells", "corners"}):
        raise ConfigError(f"{path}: sample has an unknown key {unknown[0]}")
    cells = _get(path, sample, "sample", "cells", "a list of strings", rule=("a non-empty list", bool))
    corners = _get(path, sample, "sample", "corners", "a list of strings", rule=("a non-empty list", bool))
    cell_names = [cell.name for cell in (config.cells() if cell_list is None else cell_list)]
    corner_names = [corner.name for corner in (config.corners() if corner_list is None else corner_list)]
    for key, names, known in (("cells", cells, cell_names), ("corners", corners, corner_names)):
        if unknown := [name for name in names if name not in known]:
            raise ConfigError(f"{path}: sample {key} names {unknown[0]}, which is not configured")
        if len(set(names)) != len(names):
            raise ConfigError(f"{path}: sample {key} names one twice")
    return Plan(tuple(float(value) for value in fractions), tuple(cells), tuple(corners))


class BetweenSession(session.EntrySession):
    """An NLDM session of one cell over the points judged between the index points of its tables, at each of its
    corners. It is named and indexed by corner_session or view_session."""

    def __init__(self, cell, configuration, corner_list, grid, conventions, folder, fractions, name, index):
        entries = usecase.judged_entries(*index, fractions)
        super().__init__(cell, configuration, corner_list, grid, conventions, folder,
                         {corner.name: entries for corner in corner_list}, name, index)

    def middle_point(self, corner, arc):
        """The centre of the index's middle block, so that the fresh deck reruns a point between index points."""
        slews, loads = (config.inside(values, (usecase.CENTRE,)) for values in self.index)
        return session.Point(corner.name, arc.pin, arc.side_names()[0], "rise", slews[len(slews) // 2],
                             loads[len(loads) // 2])


def corner_session(cell, configuration, corner, grid, conventions, folder, fractions):
    """The session of one cell at one corner, over its whole index."""
    return BetweenSession(cell, configuration, [corner], grid, conventions, folder, fractions,
                          f"{cell.name}.{corner.name}", (grid.cell_slews(cell.name), grid.cell_loads(cell.name)))


def view_session(cell, configuration, use_case, grid, conventions, folder, fractions):
    """The session of one cell at the four unseen points of a use case, over its index up to the use case's cap."""
    corner_list = [usecase.point_corner(use_case.base, vdd, temp)
                   for vdd, temp in usecase.unseen_points(use_case.base, usecase.written_window(use_case))]
    return BetweenSession(cell, configuration, corner_list, grid, conventions, folder, fractions,
                          f"{cell.name}.{use_case.name}",
                          (usecase.cap_slews(grid.cell_slews(cell.name), use_case.written.cap),
                           grid.cell_loads(cell.name)))


# the job

def prepare(sample=False, config_path=config.CONFIGS / "reference.toml", build=None):
    """(job, plan, corners judged, use cases judged) of the check between index points, or of its CI sample, which
    judges no use case."""
    job = runner.prepare("between-sample" if sample else "between", config_path, None, build)
    plan = read(cell_list=job.cells, corner_list=job.corners)
    corners = [corner for corner in job.corners if not sample or corner.name in plan.sample_corners]
    if sample:
        job.cells = [cell for cell in job.cells if cell.name in plan.sample_cells]
        return job, plan, corners, []
    _, use_cases = usecase.read(corner_list=job.corners)
    return job, plan, corners, [use_case for use_case in use_cases if use_case.written]


def sessions(job, plan, corners, use_cases, folder):
    """A session for each cell at each corner, and for each cell at the unseen points of each use case."""
    return [corner_session(cell, job.configuration, corner, job.grid, job.conventions, folder, plan.fractions)
            for cell in job.cells for corner in corners] + [
        view_session(cell, job.configuration, use_case, job.grid, job.conventions, folder, plan.fractions)
        for cell in job.cells for use_case in use_cases]
