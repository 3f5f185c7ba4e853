"""Run keys: each kind of run is keyed by exactly the inputs that shape its rows."""

import dataclasses
import functools
import hashlib
import json
import re
import shutil
import subprocess
from pathlib import Path

from . import config, session, wires
from .errors import BenchError

SOURCE = "src/clvtbench"
# Modules that shape no row of a run: those that only read rows back and write Liberty, reports or the command
# line, and the adder bench, which maps, proves and times the Liberty we write with its own decks. They are left out
# of every key, so that `clvtbench liberty` can write again from a finished run after a writer has changed, and a run
# made with other readers is read back through today's checks before it is reused.
READERS = tuple(f"{SOURCE}/{name}" for name in ("adder.py", "betweencheck.py", "cli.py", "inversion.py", "kfit.py",
                                                 "kitcompare.py", "liberty.py", "model.py", "netlist.py",
                                                 "pathspice.py", "pathsta.py", "pending.py", "report.py",
                                                 "stagereport.py", "synth.py", "tables.py", "windows.py"))
VERSION = re.compile(r"\bngspice-\S+")


class RunKeyError(BenchError, RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Kind:
    """A kind of run: its folder's suffix, the command that makes it, and the decks and configuration files it
    reads. A kind that builds ladders also keys the coefficients read for each layer."""

    name: str
    suffix: str
    command: str
    decks: tuple
    configs: tuple
    ladders: bool = False
    unkeyed: tuple = ()  # (configuration file, top-level table) pairs left out of the kind's key


NLDM_DECKS = ("decks/nldm.sp", "decks/point.sp")
NLDM_CONFIGS = ("configs/cells.toml", "configs/corners.toml")
USE_CASE_CONFIGS = NLDM_CONFIGS + ("configs/use_cases.toml",)
STAGE_CONFIGS = ("configs/cells.toml", "configs/ladders.toml", "configs/stages.toml")
BETWEEN_CONFIGS = USE_CASE_CONFIGS + ("configs/between.toml",)
KINDS = {kind.name: kind for kind in (
    Kind("nldm", "", "clvtbench run", NLDM_DECKS, NLDM_CONFIGS),
    Kind("max-load", "-max-load", "clvtbench max-load", NLDM_DECKS, NLDM_CONFIGS),
    Kind("step-study", "-step-study", "clvtbench step-study", NLDM_DECKS, NLDM_CONFIGS),
    Kind("wires", "-wires", "clvtbench wires-report", ("decks/stage.sp",), STAGE_CONFIGS, ladders=True),
    Kind("sweep", "-sweep", "clvtbench sweep", ("decks/stage.sp",), STAGE_CONFIGS, ladders=True),
    # the window study chooses the written window, so the table it fills is left out of its own key
    Kind("window-study", "-window-study", "clvtbench window-study", NLDM_DECKS, USE_CASE_CONFIGS,
         unkeyed=(("configs/use_cases.toml", "written"),)),
    Kind("use-cases", "-use-cases", "clvtbench use-cases", NLDM_DECKS, USE_CASE_CONFIGS),
    Kind("between", "-between", "clvtbench between", NLDM_DECKS, BETWEEN_CONFIGS),
    Kind("between-sample", "-between-sample", "clvtbench between --sample", NLDM_DECKS, BETWEEN_CONFIGS),
)}


def ngspice_version():
    """The line of `ngspice --version` that names the release, for example 'ngspice-45 : Circuit level simulation
    program'. ngspice opens its banner with a row of asterisks, so the first line that names a release is taken."""
    executable = shutil.which("ngspice")
    if executable is None:
        raise RunKeyError("ngspice not found on PATH")
    return _version(str(Path(executable).resolve()))


@functools.lru_cache(maxsize=8)
def _version(executable):
    try:
        done = subprocess.run([executable, "--version"], capture_output=True, text=True, timeout=60,
                              stdin=subprocess.DEVNULL)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise RunKeyError(f"`{executable} --version` cannot be run: {error}") from None
    for line in done.stdout.splitlines():
        if VERSION.search(line):
            return line.strip("* \t")
    printed = (done.stdout + done.stderr).strip().splitlines()
    raise RunKeyError(f"`{executable} --version` names no ngspice release (exit {done.returncode}, first line "
                      f"{printed[0] if printed else ''!r})")


def file_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def content_digest(path, unkeyed=()):
    """A configuration file by its parsed content: table keys sorted and every array in file order, so that a comment
    or a moved table leaves it alone while the order of corners, arcs, side states and temperatures counts. The
    top-level tables named in unkeyed are left out."""
    content = {key: value for key, value in config._load(path).items() if key not in unkeyed}
    text = json.dumps(content, sort_keys=True, separators=(",", ":"), default=str)
    return hashlib.sha256(text.encode()).hexdigest()


def _files(folder, root, pattern="*"):
    return sorted(file for file in folder.rglob(pattern) if file.is_file() and "__pycache__" not in file.parts
                  and file.relative_to(root).as_posix() not in READERS)


def layers(path=wires.LADDERS):
    """{layer: (model, tc1, tc2, tref)} of every layer that a configured ladder is drawn in, with None for the
    coefficients of a model that carries none."""
    found = {}
    for ladder in wires.ladders(path).values():
        layer = ladder.layer
        if layer.name not in found:
            found[layer.name] = (layer.model, *(wires.coefficients(layer) or (None, None, None)))
    return found


def inputs(kind, conventions, version, layer_coefficients=None, root=config.ROOT):
    """{input: digest or value} of every input that shapes a row of the kind, under its path from root."""
    root = Path(root)
    found = {"ngspice": version, "conventions": json.dumps(conventions, sort_keys=True),
             "step_fraction": repr(session.STEP_FRACTION)}
    # the package's Python source only, so that a patch's .orig or an editor's backup leaves the key alone
    for folder, pattern in ((SOURCE, "*.py"), ("cells", "*")):
        if not (root / folder).is_dir():
            raise config.ConfigError(f"input {root / folder} of the run key is missing")
        for file in _files(root / folder, root, pattern):
            found[file.relative_to(root).as_posix()] = file_digest(file)
    for name in kind.decks + kind.configs:
        path = root / name
        if not path.is_file():
            raise config.ConfigError(f"input {path} of the run key is missing")
        unkeyed = tuple(table for file, table in kind.unkeyed if file == name)
        found[name] = content_digest(path, unkeyed) if name in kind.configs else file_digest(path)
    if kind.ladders:
        if layer_coefficients is None:
            raise RunKeyError(f"the {kind.name} key needs the coefficients of every layer")
        for name, values in layer_coefficients.items():
            found[f"layer {name}"] = json.dumps(values)
    return found


def digest(items):
    return hashlib.sha256(json.dumps(items, sort_keys=True).encode()).hexdigest()


def readers(root=config.ROOT):
    """SHA-256 over the reader modules, each under its path."""
    found = hashlib.sha256()
    for name in READERS:
        path = Path(root) / name
        try:
            data = path.read_bytes()
        except OSError as error:
            raise config.ConfigError(f"cannot read {path}: {error.strerror}") from None
        found.update(f"{name}\0{len(data)}\0".encode())
        found.update(data)
    return found.hexdigest()


def differences(items, other):
    """The inputs whose digests differ between two runs, or that only one of them keys, in order."""
    return [name for name in sorted(set(items) | set(other)) if items.get(name) != other.get(name)]
