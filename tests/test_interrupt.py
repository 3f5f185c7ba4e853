"""Commands stopped by a signal, and ngspice processes that stop, print without end or would write the user's
history, on real processes."""

import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from clvtbench import cli, config, ngspice, runner, session
from test_cli import INV, Quick, key, snapshot

pytestmark = pytest.mark.ngspice


def child_environment():
    """Our environment for a command run as a child, with PYTHONUNBUFFERED dropped so that a line reaches the pipe
    only where the command flushes it."""
    environment = {name: value for name, value in os.environ.items() if name != "PYTHONUNBUFFERED"}
    return environment | {"PYTHONPATH": str(config.ROOT / "src")}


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
        patch.setattr(runner, "left_out", lambda: {})
        assert cli.main(["run", "--build", str(build), "--cells", INV]) == 0
    finished = build / "runs" / key(build, [INV])
    before = snapshot(finished)

    process = subprocess.Popen([sys.executable, "-m", "clvtbench.cli", "run", "--build", str(build), "--cells", INV,
                                "--jobs", "1", "--fresh"], cwd=config.ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                               text=True, start_new_session=True, env=child_environment())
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
                          env=child_environment())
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


def ngspice_members(leader):
    found = []
    for pid in session_members(leader):
        try:
            if Path(f"/proc/{pid}/comm").read_text().strip() == "ngspice":
                found.append(pid)
        except OSError:
            continue
    return found


@pytest.mark.parametrize("number", [signal.SIGINT, signal.SIGTERM])
@pytest.mark.parametrize("name, arguments", [
    ("max-load", [INV, "--jobs", "1"]),
    # the guard of every ladder ends within a second, so it runs l900c many times over to be stopped on the way
    ("ladder-guard", ["l900c"] * 40),
    ("wires-report", ["--jobs", "1"]),
    ("step-study", ["--jobs", "1"])])
def test_a_signal_ends_every_command_and_its_ngspice(name, arguments, number, tmp_path):
    if name != "ladder-guard":
        arguments = [*arguments, "--build", str(tmp_path / "build")]
    if name in ("wires-report", "step-study"):
        arguments += ["--out", str(tmp_path / "report.md")]
    process = subprocess.Popen([sys.executable, "-m", "clvtbench.cli", name, *arguments], cwd=config.ROOT,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, start_new_session=True,
                               env=child_environment())

    # wait for an ngspice process, by count of looks
    seen = []
    for _ in range(3000):
        seen = ngspice_members(process.pid)
        if seen or process.poll() is not None:
            break
        time.sleep(0.01)
    if not seen:
        process.kill()
        raise AssertionError(f"no ngspice ran: {process.communicate()}")

    process.send_signal(number)
    out, error = process.communicate(timeout=60)
    assert process.returncode == 128 + number, error
    kept = "" if name == "ladder-guard" else ", and the last finished run is as it was"
    assert error.strip().splitlines() == [f"clvtbench {name}: interrupted by {signal.Signals(number).name}; every "
                                          f"ngspice process was ended{kept}"]
    assert session_members(process.pid) == []
    assert not (tmp_path / "report.md").exists()


def test_a_session_leaves_the_user_history_alone(tmp_path, monkeypatch):
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    deck = tmp_path / "divider.sp"
    deck.write_text("* divider\nvdd a 0 dc 1\nr1 a b 1k\nr2 b 0 1k\n.op\n.end\n")
    one = ngspice.Session(deck, tmp_path)
    assert ngspice.measures(one.send(["op", "let half = v(b)", "print half"]))[0] == {"half": 0.5}
    assert one.close() == 0
    ngspice.batch(deck, tmp_path)
    assert list(home.iterdir()) == []


@pytest.mark.parametrize("limit, printer", [
    ("REPLY_BYTES", "exec yes 'no end marker'"),
    ("REPLY_READS", "while :; do echo 'no end marker'; sleep 0.001; done")])
def test_a_reply_without_its_end_fails_by_count(limit, printer, tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text(f"#!/bin/sh\n{printer}\n")
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.setattr(ngspice, limit, {"REPLY_BYTES": 1 << 20, "REPLY_READS": 200}[limit])
    with pytest.raises(ngspice.SimulationError) as caught:
        ngspice.Session(tmp_path / "none.sp", tmp_path)
    printed, reads = map(int, re.search(r"printed (\d+) bytes in (\d+) reads without the end of its reply",
                                        str(caught.value)).groups())
    if limit == "REPLY_BYTES":
        # one read takes at most 64 kB
        assert 1 << 20 < printed <= (1 << 20) + (1 << 16) and reads < 200
    else:
        assert reads == 200 and printed <= 1 << 20
    assert ngspice.PROCESSES.live == set()
