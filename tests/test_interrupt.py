"""Runs stopped by a signal, and ngspice's own words when it stops, on real ngspice processes."""

import os
import re
import signal
import subprocess
import sys
from pathlib import Path

import pytest

from clvtbench import cli, config, ngspice, session
from test_cli import INV, Quick, key, snapshot

pytestmark = pytest.mark.ngspice


def session_members(leader):
    """Processes still in the session that leader started."""
    found = []
    for entry in Path("/proc").iterdir():
        if entry.name.isdigit():
            try:
                fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
            except OSError:
                continue
            if int(fields[3]) == leader and int(entry.name) != leader:
                found.append(int(entry.name))
    return found


@pytest.mark.parametrize("number", [signal.SIGINT, signal.SIGTERM])
def test_a_signal_ends_the_run_and_leaves_the_finished_one(number, monkeypatch, tmp_path):
    build = tmp_path / "build"
    with monkeypatch.context() as patch:
        patch.setattr(session, "NldmSession", Quick)
        patch.setattr(cli, "left_out", lambda: {})
        assert cli.main(["run", "--build", str(build), "--cells", INV]) == 0
    finished = build / "runs" / key(build, [INV])
    before = snapshot(finished)

    process = subprocess.Popen([sys.executable, "-m", "clvtbench.cli", "run", "--build", str(build), "--cells", INV,
                                "--jobs", "1"], cwd=config.ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                               text=True, start_new_session=True, env=os.environ | {"PYTHONPATH": str(config.ROOT / "src")})
    shown = []
    for line in process.stdout:
        shown.append(line)
        if re.search(r": \d+ of \d+ points", line):
            break
    assert re.search(r": \d+ of \d+ points", shown[-1]), "".join(shown)
    assert session_members(process.pid), "no ngspice ran"

    process.send_signal(number)
    out, error = process.communicate(timeout=60)
    assert process.returncode == 128 + number, error
    assert error.strip().splitlines() == [f"clvtbench run: interrupted by {signal.Signals(number).name}; every "
                                          f"ngspice process was ended, and the last finished run is as it was"]
    assert session_members(process.pid) == []
    assert snapshot(finished) == before

    done = subprocess.run([sys.executable, "-m", "clvtbench.cli", "liberty", "--build", str(build), "--cells", INV],
                          cwd=config.ROOT, capture_output=True, text=True,
                          env=os.environ | {"PYTHONPATH": str(config.ROOT / "src")})
    assert done.returncode == 0, done.stderr
    assert f"Liberty from run {key(build, [INV])}, finished" in done.stdout


def test_ngspice_says_why_it_stopped(tmp_path):
    deck = tmp_path / "missing.sp"
    deck.write_text(f'* a deck whose model file is missing\n.lib "{tmp_path / "nokit.lib.spice"}" tt\n'
                    "vdd a 0 dc 1\nr1 a 0 1k\n.end\n")
    with pytest.raises(ngspice.SimulationError, match="ngspice exited with code 1: Error: Could not find library file"):
        ngspice.Session(deck, tmp_path)
    with pytest.raises(ngspice.SimulationError, match="Could not find library file"):
        ngspice.batch(deck, tmp_path)
    assert ngspice.PROCESSES.live == set()


def test_no_ngspice_on_the_path(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SimulationError, match="^stdbuf not found on PATH$"):
        ngspice.batch(tmp_path / "none.sp", tmp_path)
