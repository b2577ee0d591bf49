# --------------------------------------------------------------------------
# session.py  ngspice batch sessions, run folders and the raw cache
# --------------------------------------------------------------------------
import hashlib
import os
import re
import shutil
import signal
import subprocess
import sys
import tempfile
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from kerf.kit import ROOT, model_library
from kerf.spice.jobs import Slots
from kerf.spice.raw import RawError, read_raw

DECKS = ROOT / "decks"
BUILD = ROOT / "build"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
MAX_STEP = "10p"
INTERRUPTED = (130, -signal.SIGINT)

# maximum step of the runs that decide a constraint's figures, where the 10 ps
# step moves t_cq by up to 2.8 ps within a picosecond of the failure
DECISIVE_STEP = "1p"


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
    tallies: list = field(default_factory=list)
    stalls: bool = False   # a stalled run comes back as None


class Counter:
    """Sessions and runs asked for and simulated, for the budget figures."""

    def __init__(self):
        self.lock = threading.Lock()
        self.reset()

    def reset(self):
        self.sessions = 0
        self.simulated = 0
        self.runs = 0
        self.transients = 0
        self.cpu = 0.0

    def add(self, runs, transients, cpu=0.0):
        with self.lock:
            self.sessions += 1
            self.runs += runs
            if transients:
                self.simulated += 1
                self.transients += transients
            self.cpu += cpu

    def snapshot(self):
        with self.lock:
            return {"sessions": self.sessions, "simulated": self.simulated,
                    "runs": self.runs, "transients": self.transients, "cpu": self.cpu}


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
    # the CPUs this process may run on, which a container or taskset can narrow
    return len(os.sched_getaffinity(0)) or 1


def _run_base():
    """Folder that holds the run folders, and the prefix of this process's."""
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    if signoff_dir:
        return Path(signoff_dir), f"kerf-{os.getpid()}-"
    return BUILD / "run", f"w{os.getpid()}-"


def run_folder():
    """A fresh folder for one session, named after this process."""
    base, prefix = _run_base()
    if not os.environ.get("SIGNOFF_DIR"):
        base.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=prefix, dir=base))
    if not os.environ.get("SIGNOFF_DIR"):
        (folder / ".spiceinit").write_text(SPICEINIT)
    return folder


def remove_run_folders():
    """Remove every run folder of this process, after an interrupt.

    An ngspice that the interrupt reached first exits as a failed session,
    which keeps its deck and log; nothing of an interrupted run is kept.
    """
    base, prefix = _run_base()
    if base.is_dir():
        for folder in base.glob(f"{prefix}*"):
            shutil.rmtree(folder, ignore_errors=True)


# ----------------------------------------------------------------------------
# decks
# ----------------------------------------------------------------------------
def _number(value):
    return f"{value:.9g}"


def run_lines(run, name=None):
    """Control lines of one transient; NAME replaces the run's own in the write line."""
    lines = []
    for source, points in run.sources.items():
        body = " ".join(f"{_number(t * 1e-9)} {_number(v)}" for t, v in points)
        lines.append(f"alter @{source}[pwl] = [ {body} ]")
    lines.extend(run.extra)
    lines.append(f"tran 1p {_number(run.stop)}n 0 {run.step}")
    lines.extend(run.after)
    lines.append(f"write {name or run.name}.raw {' '.join(run.save)}")
    lines.append("destroy all")
    return lines


def control(runs):
    return "\n".join(line for run in runs for line in run_lines(run))


def render(session, runs=None):
    path = DECKS / session.template
    try:
        template = Template(path.read_text())
    except OSError as error:
        raise SimulationError(f"{path}: {error.strerror}") from None
    fields = dict(session.fields)
    fields["control"] = control(session.runs if runs is None else runs)
    try:
        return template.substitute(fields)
    except (KeyError, ValueError) as error:
        raise SimulationError(f"{path}: field {error} not filled") from None


_INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?\s*$", re.M | re.I)


def _inlined(deck):
    def inline(match):
        path = Path(match.group(1))
        if path.is_relative_to(ROOT) and path.is_file():
            return path.read_text()
        return match.group(0)

    return _INCLUDE.sub(inline, deck)


def _digest(*parts):
    digest = hashlib.sha256()
    for part in (*parts, ngspice_version(), kit_stamp()):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


def cache_key(deck):
    """SHA-256 of a deck with project includes inlined, ngspice and the kit."""
    return _digest(_inlined(deck))


def run_keys(session):
    """One key a run: the deck header with its includes, and the run's own lines.

    The run's name is left out, so the entry does not depend on the session
    or the position that ran it.
    """
    header = _inlined(render(session, runs=[]))
    return [_digest(header, "\n".join(run_lines(run, name="run"))) for run in session.runs]


# ----------------------------------------------------------------------------
# live ngspice processes
# ----------------------------------------------------------------------------
_live = set()
_live_lock = threading.RLock()
_stopping = threading.Event()
_starter = None


def _start(command, **options):
    """Start one ngspice and register it, unless the sessions are stopping."""
    global _starter
    with _live_lock:
        if _stopping.is_set():
            raise KeyboardInterrupt
        _starter = threading.get_ident()
        try:
            process = subprocess.Popen(command, **options)
        finally:
            _starter = None
        _live.add(process)

        # a stop taken by this thread's own signal handler during Popen missed it
        if _stopping.is_set():
            os.kill(process.pid, signal.SIGKILL)
    return process


def _wait(process):
    """Wait for ngspice to end, unregister and reap it; returns its resource usage."""
    try:
        # wait without reaping, so that a stop never signals a pid that is used again
        os.waitid(os.P_PID, process.pid, os.WEXITED | os.WNOWAIT)
    except BaseException:
        os.kill(process.pid, signal.SIGKILL)
        _forget(process)
        process.wait()
        raise
    _forget(process)

    # wait4 gives this process's own CPU time, whatever else runs beside it
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return usage


def _forget(process):
    with _live_lock:
        _live.discard(process)


def stopping():
    """True once an interrupt has stopped the sessions."""
    return _stopping.is_set()


def stop_sessions():
    """Kill every live ngspice at once; a session started later raises KeyboardInterrupt."""
    with _live_lock:
        _stopping.set()
        for process in _live:
            os.kill(process.pid, signal.SIGKILL)


def on_interrupt(signum, frame):
    """SIGINT handler: stop the sessions now, not when the main thread next wakes.

    Inside Popen the handler does not raise, because a child started there would
    be lost; _start kills that child and the session raises once it is reaped.
    """
    stop_sessions()
    if _starter != threading.get_ident():
        raise KeyboardInterrupt


# ----------------------------------------------------------------------------
# running
# ----------------------------------------------------------------------------
_ERROR = re.compile(r"^.*\b(error|fatal|aborted|timestep too small)\b.*$", re.I | re.M)

# wider than _ERROR, for the message of a failed session only
_ERROR_LINE = re.compile(r"\b(error|fatal|aborted|unknown|not found|cannot|can't|could not|"
                         r"no such|undefined|failed|too small)\b", re.I)

# ngspice adds its steps in floating point, so after a few thousand 2 ps steps
# the time can fall some 1e-21 s short of the stop time; that remainder is
# below the least step, and the transient stops "timestep too small" at its
# stop time with every point simulated. Such a stop is accepted when the time
# it names is one of the session's stop times and the raw file reaches it.
_END_STOP = re.compile(r"timestep too small; time = ([-+0-9.eE]+), timestep = ([-+0-9.eE]+)", re.I)
END_STOP_STEP = 1e-18
END_STOP_MATCH = 1e-5
_AFTER_ABORT = ("tran simulation(s) aborted", "error: incomplete or empty netlist")


def stops_at_end(text, runs):
    """Error lines of a log that are not transients stopped at their own stop time."""
    stops = [run.stop * 1e-9 for run in runs]
    errors = [match.group(0).strip() for match in _ERROR.finditer(text)]
    remaining = []
    ended = 0
    for line in errors:
        match = _END_STOP.search(line)
        if match:
            time, step = float(match.group(1)), float(match.group(2))
            if step < END_STOP_STEP and any(abs(time - stop) <= END_STOP_MATCH * stop
                                            for stop in stops):
                ended += 1
                continue
        remaining.append(line)
    aborted = [line for line in remaining if line.lower().startswith(_AFTER_ABORT)]
    if ended and len([line for line in aborted if "aborted" in line]) <= ended:
        remaining = [line for line in remaining if line not in aborted]
    return ended, remaining


# ngspice can also stall part-way through a transient, "timestep too small" at a
# ramp's corner, at rare relative timings that a shift of the whole stimulus
# keeps; it writes the raw file up to the stall and goes on with the next run.
# Where the session allows it, each stalled run is named by its raw file ending
# at the stall and comes back as None, for its caller to run again at a maximum
# step STALL_STEP times as large, which does not stall there.
STALL_MATCH = 1e-6
STALL_STEP = 0.97


def finer(step):
    """A maximum step such as "1p" made STALL_STEP times as large."""
    match = re.fullmatch(r"([0-9.]+)([a-z]*)", step)
    if not match:
        raise SimulationError(f"maximum step {step!r} is not a number and a unit prefix")
    return f"{float(match.group(1)) * STALL_STEP:g}{match.group(2)}"


def stalls_of(errors, ended):
    """Stall times of the error lines left after the end stops, and the lines that
    are neither a stall nor the abort that follows one."""
    times = []
    remaining = []
    for line in errors:
        match = _END_STOP.search(line)
        if match:
            times.append(float(match.group(1)))
        else:
            remaining.append(line)
    aborted = [line for line in remaining if line.lower().startswith(_AFTER_ABORT)]
    if times and len([line for line in aborted if "aborted" in line]) <= len(times) + ended:
        remaining = [line for line in remaining if line not in aborted]
    return times, remaining


def check_plot(path, plots, run):
    if len(plots) != 1:
        raise RawError(f"{path}: {len(plots)} plots, expected 1")
    plot = plots[0]

    # names and order both, so an entry with two vectors exchanged is not measured
    wanted = ["time", *(name.lower() for name in run.save)]
    if plot.variables != wanted:
        raise RawError(f"{path}: vectors {' '.join(plot.variables)}, "
                       f"expected {' '.join(wanted)}")
    if plot.points < 10:
        raise RawError(f"{path}: only {plot.points} points")
    if plot["time"][-1] < run.stop * 1e-9 * (1 - 1e-6):
        raise RawError(f"{path}: ends at {plot['time'][-1]:.4g} s before {run.stop} ns")
    return plot


def _entry(key):
    return BUILD / "cache" / key[:2] / f"{key}.raw"


def _cached(key, run):
    path = _entry(key)
    if not path.is_file():
        return None
    try:
        return check_plot(path, read_raw(path), run)
    except RawError as error:
        print(f"kerf: warning: cache entry dropped and simulated again: {error}", file=sys.stderr)
        path.unlink(missing_ok=True)
        return None


def _store(source, key):
    target = _entry(key)
    target.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=".tmp-", dir=target.parent)
    os.close(handle)
    try:
        shutil.copyfile(source, temporary)
        os.replace(temporary, target)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def _run_ngspice(session, runs, slots):
    """One batch ngspice process for RUNS; returns a plot a run."""
    deck = render(session, runs)
    key = cache_key(deck)
    folder = run_folder()
    deck_path = folder / f"{key[:16]}.sp"
    log_path = folder / f"{key[:16]}.log"
    deck_path.write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        token = slots.acquire() if slots else None
        try:
            with open(log_path, "w") as log:
                process = _start([ngspice(), "-b", deck_path.name], cwd=folder, stdout=log,
                                 stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=env)
                usage = _wait(process)
        finally:
            if slots:
                slots.release(token)
        # the SIGINT of a terminal's group can reach ngspice before kerf's handler
        # runs: ngspice then exits 130, or dies of the signal while it loads the deck
        if _stopping.is_set() or process.returncode in INTERRUPTED:
            raise KeyboardInterrupt
    except KeyboardInterrupt:
        shutil.rmtree(folder, ignore_errors=True)
        raise
    cpu = usage.ru_utime + usage.ru_stime
    text = log_path.read_text(errors="replace")
    session.log = text

    where = f"session {session.label or key[:16]} ({deck_path})"
    ended, errors = stops_at_end(text, runs)
    stalls = []
    if session.stalls:
        stalls, errors = stalls_of(errors, ended)
    if process.returncode != 0 and not ((ended or stalls) and process.returncode == 1
                                        and not errors):
        _keep_deck_and_log(folder, deck_path, log_path)
        raise SimulationError(f"{where}: ngspice exited {process.returncode}, log {log_path}\n"
                              + "\n".join(error_lines(text) or _tail(text)))
    if errors:
        _keep_deck_and_log(folder, deck_path, log_path)
        raise SimulationError(f"{where}: ngspice reported errors, log {log_path}\n"
                              + "\n".join(errors))
    plots = []
    unclaimed = list(stalls)
    for run in runs:
        path = folder / f"{run.name}.raw"
        try:
            plots.append(check_plot(path, read_raw(path), run))
        except RawError as error:
            stall = _stall_of(path, unclaimed)
            if stall is None:
                _keep_deck_and_log(folder, deck_path, log_path)
                raise SimulationError(f"{where}: {error}") from None
            unclaimed.remove(stall)
            plots.append(None)
    if unclaimed:
        _keep_deck_and_log(folder, deck_path, log_path)
        raise SimulationError(f"{where}: ngspice stalled at {unclaimed[0]:.6g} s, but no raw "
                              f"file ends there, log {log_path}")
    return folder, plots, cpu


def _stall_of(path, stalls):
    """The stall time at which the raw file at PATH ends, or None."""
    try:
        plots = read_raw(path)
    except RawError:
        return None
    if len(plots) != 1 or not plots[0].points:
        return None
    end = float(plots[0]["time"][-1])
    return next((stall for stall in stalls if abs(end - stall) <= STALL_MATCH * stall), None)


def _keep_deck_and_log(folder, deck_path, log_path):
    """Keep the deck, its log and .spiceinit of a failed session, and drop the raw files."""
    kept = {deck_path.name, log_path.name, ".spiceinit"}
    for path in folder.iterdir():
        if path.name not in kept:
            path.unlink(missing_ok=True)


def simulate(session, cache=True, slots=None, tally=None):
    """Plots of every run of SESSION, from the cache or one ngspice process; a
    stalled run is None where the session allows stalls."""
    tally = tally or counter
    names = [run.name for run in session.runs]
    if len(set(names)) != len(names):
        raise SimulationError(f"session {session.label}: run names repeat")
    keys = run_keys(session)
    plots = [_cached(key, run) if cache else None for key, run in zip(keys, session.runs)]
    missing = [i for i, plot in enumerate(plots) if plot is None]
    counters = [tally, *session.tallies]
    if not missing:
        for each in counters:
            each.add(len(session.runs), 0)
        return plots
    folder, fresh, cpu = _run_ngspice(session, [session.runs[i] for i in missing], slots)
    for each in counters:
        each.add(len(session.runs), len(missing), cpu)
    for i, plot in zip(missing, fresh):
        plots[i] = plot
        if cache and plot is not None:
            _store(folder / f"{session.runs[i].name}.raw", keys[i])
    shutil.rmtree(folder, ignore_errors=True)
    return plots


def error_lines(text):
    """Every line of an ngspice log that reports an error, each once, in order."""
    found = {}
    for line in text.splitlines():
        if _ERROR_LINE.search(line):
            found.setdefault(line.strip(), None)
    return list(found)


def _tail(text, lines=12):
    return text.splitlines()[-lines:]


_slots = {}
_slots_lock = threading.Lock()


def shared_slots(count):
    """One Slots a process for COUNT, so rounds that run side by side share the
    limit and make's implicit job slot."""
    with _slots_lock:
        if count not in _slots:
            _slots[count] = Slots(count)
        return _slots[count]


def simulate_all(sessions, cache=True, jobs=None, tally=None):
    """Run sessions over the workers, one ngspice thread each, in order."""
    if not sessions:
        return []
    slots = shared_slots(jobs or workers())
    if len(sessions) == 1:
        return [simulate(sessions[0], cache, slots, tally)]
    with ThreadPoolExecutor(max_workers=len(sessions)) as pool:
        return list(pool.map(lambda session: simulate(session, cache, slots, tally), sessions))


# loading the models' section costs about 0.4 CPU-s, as much as two flop transients
# at the sweep step; a run at the decisive step costs four to six times as much
MINIMUM_RUNS = 10
MINIMUM_DECISIVE_RUNS = 3


def split(runs, parts, minimum=MINIMUM_RUNS):
    """RUNS in at most PARTS near-equal sessions of at least MINIMUM runs, in order.

    The warm start's rounds are small, so a round is split over the workers
    down to MINIMUM runs a session, which spends a fifth or less of its CPU
    loading the models: MINIMUM_RUNS at the sweep step, MINIMUM_DECISIVE_RUNS
    at the decisive one.
    """
    if not runs:
        return []
    parts = max(1, min(parts, len(runs) // minimum))
    size, extra = divmod(len(runs), parts)
    chunks = []
    start = 0
    for part in range(parts):
        end = start + size + (1 if part < extra else 0)
        chunks.append(runs[start:end])
        start = end
    return chunks
