"""One ngspice process driven over its pipe, and plain batch runs."""

import concurrent.futures
import contextlib
import os
import re
import select
import shutil
import subprocess
import threading
import time
from pathlib import Path

from .errors import BenchError

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURE = re.compile(rf"^(\w+)\s*=\s*({NUMBER})(?:\s|$)")
FAILED = re.compile(r"^\s*meas(?:ure)?\s+\w+\s+(\w+)\b.*failed!", re.I)
ERROR = re.compile(r"^\s*(Error\b|error:|Fatal\b)|Timestep too small|simulation\(s\) aborted|no such (command|vector)|"
                   r"Unable to open|doAnalyses:", re.I)


# A whole session's log is a few MB, and one reply far less.
REPLY_READS = 100_000
REPLY_BYTES = 16 << 20


class SimulationError(BenchError, RuntimeError):
    pass


class Processes:
    """The ngspice processes of this run, so that an interrupt can end them all at once."""

    def __init__(self):
        self.lock = threading.Lock()
        self.live = set()
        self.stopped = False

    def start(self, arguments, **options):
        for tool in ("stdbuf", "ngspice"):
            if shutil.which(tool) is None:
                raise SimulationError(f"{tool} not found on PATH")
        with self.lock:
            if self.stopped:
                raise SimulationError("the run is stopping, no new ngspice process is started")
            process = subprocess.Popen(arguments, **options)
            self.live.add(process)
        return process

    def done(self, process):
        with self.lock:
            self.live.discard(process)

    def stop(self):
        with self.lock:
            self.stopped = True
            for process in self.live:
                process.kill()

    def reopen(self):
        with self.lock:
            self.stopped = False


PROCESSES = Processes()


@contextlib.contextmanager
def worker_pool(jobs):
    """A thread pool for ngspice sessions. Any exception, an interrupt among them, ends every ngspice process at
    once, so that the pool's shutdown does not wait for sessions that nobody will read."""
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=jobs)
    try:
        yield pool
    except BaseException:
        PROCESSES.stop()
        raise
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
        PROCESSES.reopen()


def environment(folder):
    """ngspice reads .spiceinit from SPICE_USERINIT_DIR, and runs on one thread.

    HOME is the run's own folder too, because ngspice writes every control line it is sent to
    $HOME/.ngspice_history, and a session would otherwise replace the user's own history."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1", "HOME": str(folder)}


def measures(text):
    """({name: value} of 'name = number' lines, [names of failed measures])."""
    values, failed = {}, []
    for line in text.split("\n"):
        if match := FAILED.match(line):
            failed.append(match[1].lower())
        elif match := MEASURE.match(line.strip()):
            values[match[1].lower()] = float(match[2])
    return values, failed


def errors(text):
    """Lines that void a run. A failed measure is not one of them: see measures."""
    return [line.strip() for line in text.split("\n")
            if ERROR.search(line) and not FAILED.match(line) and "out of interval" not in line
            and not line.strip().lower().startswith("error: measure")]


def exit_message(code, text):
    """Why ngspice stopped, in its own words where it gave any."""
    said = errors(text) or [line.strip() for line in text.split("\n") if line.strip()][-1:]
    return f"ngspice exited with code {code}" + (f": {said[0]}" if said else "")


class Session:
    """An ngspice process in pipe mode. Each call sends lines and reads up to a marker.

    The guard is wall-clock and only turns a hung process into a failure."""

    def __init__(self, deck, folder, guard_seconds=900):
        self.folder = Path(folder)
        self.guard = guard_seconds
        self.count = 0
        self.transcript = open(self.folder / "control.txt", "w")
        self.log = open(self.folder / "session.log", "w")
        started = time.monotonic()
        try:
            self.process = PROCESSES.start(["stdbuf", "-oL", "-eL", "ngspice", "-p", str(deck)], cwd=self.folder,
                                           stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                           env=environment(self.folder))
        except SimulationError:
            self.transcript.close()
            self.log.close()
            raise
        self.buffer = b""
        try:
            loaded = self.send([])
        except SimulationError:
            self.close()
            raise
        self.load_seconds = time.monotonic() - started
        if problems := errors(loaded):
            self.close()
            raise SimulationError(f"loading {deck} failed: {problems[0]}")

    def send(self, lines):
        """Send control lines and return what ngspice printed for them."""
        self.count += 1
        marker = f"@@done{self.count}"
        text = "\n".join([*lines, f"echo {marker}"]) + "\n"
        self.transcript.write(text)
        try:
            self.process.stdin.write(text.encode())
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(exit_message(self.process.wait(), self.buffer.decode(errors="replace"))) from None
        deadline = time.monotonic() + self.guard
        reads = 0
        while (end := self.buffer.find(f"\n{marker}\n".encode())) < 0 and not self.buffer.startswith(f"{marker}\n".encode()):
            remaining = deadline - time.monotonic()
            if remaining <= 0:
                self.close()
                raise SimulationError(f"ngspice gave no answer within {self.guard} s")
            reads += 1
            if reads > REPLY_READS or len(self.buffer) > REPLY_BYTES:
                self.process.kill()
                self.process.wait()
                self.close()
                raise SimulationError(f"ngspice printed {len(self.buffer)} bytes in {reads - 1} reads without the "
                                      f"end of its reply ({REPLY_READS} reads or {REPLY_BYTES} bytes at most)")
            ready, _, _ = select.select([self.process.stdout], [], [], remaining)
            if ready:
                chunk = os.read(self.process.stdout.fileno(), 1 << 16)
                if not chunk:
                    code = self.process.wait()
                    text = self.buffer.decode(errors="replace")
                    self.log.write(text)
                    raise SimulationError(exit_message(code, text))
                self.buffer += chunk
        end = max(end, -1) + 1
        reply, self.buffer = self.buffer[:end].decode(errors="replace"), self.buffer[end + len(marker) + 1:]
        self.log.write(reply)
        return reply

    def rss_kb(self, field="VmRSS"):
        """Resident memory of the process now, or with VmHWM its peak so far."""
        try:
            status = Path(f"/proc/{self.process.pid}/status").read_text()
        except OSError:
            return float("nan")
        match = re.search(rf"^{field}:\s+(\d+)", status, re.M)
        return int(match[1]) if match else float("nan")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.close()
                self.process.wait(timeout=30)
            except (BrokenPipeError, subprocess.TimeoutExpired, ValueError):
                self.process.kill()
                self.process.wait()
        PROCESSES.done(self.process)
        self.transcript.close()
        self.log.close()
        return self.process.returncode


def batch(deck, folder, guard_seconds=900):
    """Run a deck with ngspice -b in folder. Returns the printed text; raises on an error or a non-zero exit."""
    folder = Path(folder)
    log = folder / (Path(deck).stem + ".log")
    process = PROCESSES.start(["stdbuf", "-oL", "ngspice", "-b", str(deck)], cwd=folder, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, env=environment(folder))
    try:
        text, _ = process.communicate(timeout=guard_seconds)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise SimulationError(f"{deck} gave no answer within {guard_seconds} s") from None
    except BaseException:
        # an interrupt in this thread: the process leaves the registry here, so it is ended here
        process.kill()
        process.wait()
        raise
    finally:
        PROCESSES.done(process)
    log.write_text(text)
    if problems := errors(text):
        raise SimulationError(f"{deck}: {problems[0]}")
    if process.returncode:
        raise SimulationError(f"{deck}: {exit_message(process.returncode, text)}")
    return text
