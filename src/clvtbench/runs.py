"""Run folders: one writer at a time, and results put in place only when a run has finished."""

import contextlib
import datetime
import fcntl
import json
import os
import shutil
import signal
import sys
import threading
import time
from pathlib import Path

from .errors import BenchError

LOCK_TRIES = 10


class RunError(BenchError, RuntimeError):
    pass


class RunFolder:
    """build/runs/KEY holds the last finished run of KEY. A run works in KEY.work under the lock KEY.lock,
    and its folder replaces KEY only once every session has finished and its results have been read back."""

    def __init__(self, build, key):
        self.runs = Path(build) / "runs"
        self.key = key
        self.path = self.runs / key
        self.work = self.runs / f"{key}.work"
        self.lock_path = self.runs / f"{key}.lock"
        self.handle = None
        self.shared = False

    def acquire(self, command, shared=False):
        """Take the lock, or fail naming the process that holds it. A writer takes it alone; a reader of the finished
        run (shared) takes it beside other readers but never beside a writer. A lock file is removed by its last
        holder as it is released, so a lock taken on a file that another process has removed since is dropped and
        taken again, and so is a lock refused on such a file."""
        try:
            self.runs.mkdir(parents=True, exist_ok=True)
            for _ in range(LOCK_TRIES):
                handle = open(self.lock_path, "a+")
                try:
                    fcntl.flock(handle, (fcntl.LOCK_SH if shared else fcntl.LOCK_EX) | fcntl.LOCK_NB)
                except BlockingIOError:
                    if not _same_file(handle, self.lock_path):
                        handle.close()
                        continue
                    handle.seek(0)
                    holders = [line.strip() for line in handle.read().splitlines() if line.strip()]
                    handle.close()
                    holder = "; ".join(holders) or "a process that has not written its name yet"
                    raise RunError(f"{self.path} is held by {holder}") from None
                if _same_file(handle, self.lock_path):
                    break
                handle.close()
            else:
                raise RunError(f"{self.lock_path} was removed under this process {LOCK_TRIES} times in a row")
            started = datetime.datetime.now().isoformat(timespec="seconds")
            if not shared:
                handle.seek(0)
                handle.truncate()
            # a reader adds its line to those of the readers beside it; the file is opened for appending
            handle.write(f"process {os.getpid()} ({command}) since {started}\n")
            handle.flush()
        except OSError as error:
            raise RunError(f"cannot write the build folder {self.runs.parent}: "
                           f"{error.strerror or error} ({error.filename or self.runs})") from None
        self.handle = handle
        self.shared = shared
        return self

    def release(self):
        if self.handle:
            alone = True
            if self.shared:
                # the last reader removes the file; a reader with others beside it leaves it to them
                try:
                    fcntl.flock(self.handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                except BlockingIOError:
                    alone = False
            # the file goes while the lock is held alone, so no other process can take it in between
            if alone:
                with contextlib.suppress(FileNotFoundError):
                    if _same_file(self.handle, self.lock_path):
                        self.lock_path.unlink()
            fcntl.flock(self.handle, fcntl.LOCK_UN)
            self.handle.close()
            self.handle = None

    def _writing(self):
        if not self.handle:
            raise RunError(f"{self.work}: the lock is not held")
        if self.shared:
            raise RunError(f"{self.work}: the lock is held for reading only")

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.release()

    def start(self):
        """A new, empty work folder. What an interrupted or failed run left there goes."""
        self._writing()
        if self.work.exists():
            shutil.rmtree(self.work)
        self.work.mkdir(parents=True)
        return self.work

    def finish(self, summary):
        """Write run.json into the work folder and put the folder in place of the last finished run."""
        self._writing()
        summary = summary | {"finished": datetime.datetime.now().isoformat(timespec="seconds")}
        (self.work / "run.json").write_text(json.dumps(summary, indent=1) + "\n")
        swap(self.work, self.path)
        return self.path


def swap(new, old):
    """Put folder new in place of folder old, with SIGINT and SIGTERM held back so that neither is left half moved."""
    held = threading.current_thread() is threading.main_thread()
    if held:
        previous = signal.pthread_sigmask(signal.SIG_BLOCK, {signal.SIGINT, signal.SIGTERM})
    try:
        retired = old.with_name(old.name + ".old")
        if retired.exists():
            shutil.rmtree(retired)
        if old.exists():
            old.rename(retired)
        new.rename(old)
        if retired.exists():
            shutil.rmtree(retired)
    finally:
        if held:
            signal.pthread_sigmask(signal.SIG_SETMASK, previous)


def _same_file(handle, path):
    try:
        return os.fstat(handle.fileno()).st_ino == os.stat(path).st_ino
    except FileNotFoundError:
        return False


def summary(path):
    """run.json of the finished run in path, or None where there is none."""
    summary_path = Path(path) / "run.json"
    if not summary_path.is_file():
        return None
    try:
        found = json.loads(summary_path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise RunError(f"{summary_path} cannot be read: {error}") from None
    if not isinstance(found, dict):
        raise RunError(f"{summary_path} cannot be read: it holds no table")
    return found


class Progress:
    """Prints a session's points done of planned when it starts and each time it passes another tenth of them."""

    lock = threading.Lock()

    def __init__(self, name, planned, out=None, steps=10):
        if planned <= 0:
            raise RunError(f"{name}: no points planned")
        self.name, self.planned, self.steps = name, planned, steps
        self.out = out or sys.stdout
        self.started = None
        self.shown = 0

    def __call__(self, done):
        if self.started is None:
            self.started = time.monotonic()
            self.show(f"started, {self.planned} points planned")
        tenth = min(done, self.planned) * self.steps // self.planned
        if tenth > self.shown:
            self.shown = tenth
            self.show(f"{done} of {self.planned} points, {time.monotonic() - self.started:.0f} s")

    def show(self, text):
        with self.lock:
            print(f"  {self.name}: {text}", file=self.out, flush=True)
