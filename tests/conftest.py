import re

from clvtbench import ngspice


def watching(base):
    """A session class that asks ngspice after every point which plots are alive and what is saved."""

    class Watched(base):
        plots, saves = [], []

        def measure_point(self, *arguments):
            row = super().measure_point(*arguments)
            listing = self.session.send(["setplot"])
            self.plots.append(re.findall(r"^\s*(?:Current\s+)?(\w+)\t", listing, re.M))
            self.saves.append(re.findall(r"^\s*\d+\s+save\s+(\S+)", self.session.send(["status"]), re.M))
            return row

    return Watched


def run_caught(one):
    """Run a session and keep its error, so that each test of a shared run reports it."""
    try:
        one.run()
        one.error = None
    except ngspice.SimulationError as error:
        one.error = error
    return one
