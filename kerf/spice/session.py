# --------------------------------------------------------------------------
# session.py  ngspice batch sessions, run folders and the raw cache
# --------------------------------------------------------------------------
import hashlib
import os
import re
import shutil
import subprocess
import tempfile
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from kerf.kit import ROOT, model_library
from kerf.spice.raw import RawError, read_raw

DECKS = ROOT / "decks"
BUILD = ROOT / "build"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
MAX_STEP = "10p"


class SimulationError(Exception):
    pass


@dataclass
class Run:
    """One transient of a session: source changes, stop time and saved vectors."""
    name: str
    stop: float
    sources: dict
    save: tuple
    step: str = MAX_STEP
    extra: list = field(default_factory=list)
    after: list = field(default_factory=list)


@dataclass
class Session:
    template: str
    fields: dict
    runs: list
    label: str = ""
    log: str = ""


class Counter:
    """Sessions asked for and sessions simulated, for the budget figures."""

    def __init__(self):
        self.lock = threading.Lock()
        self.reset()

    def reset(self):
        self.sessions = 0
        self.simulated = 0

    def add(self, simulated=False):
        with self.lock:
            if simulated:
                self.simulated += 1
            else:
                self.sessions += 1


counter = Counter()


# ----------------------------------------------------------------------------
# environment
# ----------------------------------------------------------------------------
_version = None
_kit_stamp = None


def ngspice():
    path = shutil.which(os.environ.get("KERF_NGSPICE", "ngspice"))
    if not path:
        raise SimulationError("ngspice not found on PATH")
    return path


def ngspice_version():
    global _version
    if _version is None:
        result = subprocess.run([ngspice(), "-v"], capture_output=True, text=True,
                                stdin=subprocess.DEVNULL)
        lines = [line for line in result.stdout.splitlines() if "ngspice-" in line]
        if result.returncode != 0 or not lines:
            raise SimulationError("ngspice -v printed no version")
        _version = lines[0].strip()
    return _version


def kit_stamp():
    global _kit_stamp
    if _kit_stamp is None:
        root = model_library().parent
        entries = []
        for path in sorted(root.rglob("*")):
            if path.is_file():
                entries.append(f"{path} {path.stat().st_size}")
        _kit_stamp = "\n".join(entries)
    return _kit_stamp


def workers():
    value = os.environ.get("KERF_WORKERS")
    if value:
        if not value.isdigit() or int(value) < 1:
            raise SimulationError(f"KERF_WORKERS={value!r} is not a positive count")
        return int(value)
    return os.cpu_count() or 1


def run_folder():
    """A fresh folder for one process's simulations."""
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    if signoff_dir:
        return Path(tempfile.mkdtemp(prefix="kerf-", dir=signoff_dir))
    base = BUILD / "run"
    base.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix="w", dir=base))
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder


# ----------------------------------------------------------------------------
# decks
# ----------------------------------------------------------------------------
def _number(value):
    return f"{value:.9g}"


def pwl(points):
    return "pwl(" + " ".join(f"{_number(t)}n {_number(v)}" for t, v in points) + ")"


def control(runs):
    lines = []
    for run in runs:
        for source, points in run.sources.items():
            body = " ".join(f"{_number(t * 1e-9)} {_number(v)}" for t, v in points)
            lines.append(f"alter @{source}[pwl] = [ {body} ]")
        lines.extend(run.extra)
        lines.append(f"tran 1p {_number(run.stop)}n 0 {run.step}")
        lines.extend(run.after)
        lines.append(f"write {run.name}.raw {' '.join(run.save)}")
        lines.append("destroy all")
    return "\n".join(lines)


def render(session):
    path = DECKS / session.template
    try:
        template = Template(path.read_text())
    except OSError as error:
        raise SimulationError(f"{path}: {error.strerror}") from None
    fields = dict(session.fields)
    fields["control"] = control(session.runs)
    try:
        return template.substitute(fields)
    except (KeyError, ValueError) as error:
        raise SimulationError(f"{path}: field {error} not filled") from None


_INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?\s*$", re.M | re.I)


def cache_key(deck):
    """SHA-256 of the deck with project includes inlined, ngspice and the kit."""
    def inline(match):
        path = Path(match.group(1))
        if path.is_relative_to(ROOT) and path.is_file():
            return path.read_text()
        return match.group(0)

    text = _INCLUDE.sub(inline, deck)
    digest = hashlib.sha256()
    for part in (text, ngspice_version(), kit_stamp()):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


# ----------------------------------------------------------------------------
# running
# ----------------------------------------------------------------------------
_ERROR = re.compile(r"^.*\b(error|fatal|aborted|timestep too small)\b.*$", re.I | re.M)


def _check_plots(path, plots, run):
    if len(plots) != 1:
        raise RawError(f"{path}: {len(plots)} plots, expected 1")
    plot = plots[0]
    wanted = {"time", *(name.lower() for name in run.save)}
    missing = wanted - set(plot.variables)
    if missing:
        raise RawError(f"{path}: vectors {sorted(missing)} missing")
    if plot.points < 10:
        raise RawError(f"{path}: only {plot.points} points")
    if plot["time"][-1] < run.stop * 1e-9 * (1 - 1e-6):
        raise RawError(f"{path}: ends at {plot['time'][-1]:.4g} s before {run.stop} ns")
    return plot


def _load_cached(folder, session):
    log = folder / "session.log"
    if log.is_file():
        session.log = log.read_text(errors="replace")
    plots = []
    for run in session.runs:
        path = folder / f"{run.name}.raw"
        plots.append(_check_plots(path, read_raw(path), run))
    return plots


def simulate(session, cache=True):
    """Run one session, or take it from the cache; returns a plot per run."""
    deck = render(session)
    key = cache_key(deck)
    counter.add()
    entry = BUILD / "cache" / key[:2] / key
    if cache and entry.is_dir():
        try:
            return _load_cached(entry, session)
        except RawError:
            shutil.rmtree(entry, ignore_errors=True)

    # a failed session keeps its folder for inspection
    counter.add(simulated=True)
    folder = run_folder()
    deck_path = folder / f"{key[:16]}.sp"
    log_path = folder / f"{key[:16]}.log"
    deck_path.write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log_path, "w") as log:
        result = subprocess.run([ngspice(), "-b", deck_path.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=env)
    text = log_path.read_text(errors="replace")
    session.log = text
    where = f"session {session.label or key[:16]} ({deck_path})"
    if result.returncode != 0:
        raise SimulationError(f"{where}: ngspice exited {result.returncode}\n{_tail(text)}")
    errors = _ERROR.findall(text)
    if errors:
        raise SimulationError(f"{where}: {errors[0].strip()}")
    try:
        plots = _load_cached(folder, session)
    except RawError as error:
        raise SimulationError(f"{where}: {error}") from None
    if cache:
        _store(folder, session, entry)
    shutil.rmtree(folder, ignore_errors=True)
    return plots


def _store(folder, session, entry):
    entry.parent.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(prefix=".tmp-", dir=entry.parent))
    for run in session.runs:
        shutil.copy2(folder / f"{run.name}.raw", staging / f"{run.name}.raw")
    (staging / "session.log").write_text(session.log)
    try:
        staging.rename(entry)
    except OSError:
        shutil.rmtree(staging, ignore_errors=True)


def _tail(text, lines=12):
    return "\n".join(text.splitlines()[-lines:])


def simulate_all(sessions, cache=True, jobs=None):
    """Run sessions over the workers, one ngspice thread each, in order."""
    if not sessions:
        return []
    jobs = jobs or workers()
    if jobs == 1 or len(sessions) == 1:
        return [simulate(session, cache) for session in sessions]
    with ThreadPoolExecutor(max_workers=min(jobs, len(sessions))) as pool:
        return list(pool.map(lambda session: simulate(session, cache), sessions))


MINIMUM_RUNS = 40


def split(runs, parts, minimum=MINIMUM_RUNS):
    """Split RUNS into at most PARTS chunks of near-equal size.

    A session loads the models for about 8 s, so chunks hold at least
    MINIMUM runs where there are enough.
    """
    if not runs:
        return []
    parts = max(1, min(parts, -(-len(runs) // minimum)))
    chunk = -(-len(runs) // parts)
    return [runs[i:i + chunk] for i in range(0, len(runs), chunk)]
