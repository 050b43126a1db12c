import ctypes
import faulthandler
import ctypes.util
import hashlib
import importlib
import inspect
import json
import multiprocessing
import os
import re
import shutil
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

LIBRARY_NAMES = ("libngspice.so.0", "libngspice.so")
RETRY_OPTIONS = ("option method=gear", "option maxord=2")

# Modules whose code decides a measured figure, the runner and its retry among them; their source is
# part of every cache key.
MEASURE_SOURCES = ("nodeshift.measure", "nodeshift.waves", "nodeshift.constraints", "nodeshift.ngspice")


class NgspiceError(Exception):
    pass


class RunFailed(NgspiceError):
    pass


class Refused(RunFailed):
    """A transient whose output up to its operating point holds a line that its job refuses."""


class PointLimit(RunFailed):
    """A transient that reached its limit of accepted time points before its stop time, with the
    vectors up to where it stopped."""

    def __init__(self, message: str, data: dict | None = None):
        super().__init__(message)
        self.data = data


# JOBS

@dataclass
class Job:
    deck: str                      # rendered deck, models by .lib, cell netlist inlined
    alters: list[str]              # alter commands applied before the analysis
    stop: float                    # transient stop time (s)
    step: float                    # maximum time step (s)
    vectors: list[str]             # vectors handed to the measurement
    measure: str                   # function name in nodeshift.measure
    settings: dict = field(default_factory=dict)
    options: tuple = ()            # option commands for this run only, such as method=gear
    table: str = ""                # the table the run serves, for the retry count; not part of the key
    points: int | None = None      # limit of accepted time points, for decks that may oscillate
    refused: tuple = ()            # patterns of ngspice output up to the operating point that fail the run

    def describe(self) -> dict:
        described = {"deck": self.deck, "alters": self.alters, "stop": self.stop, "step": self.step,
                     "vectors": self.vectors, "measure": self.measure, "settings": self.settings,
                     "options": list(self.options)}
        if self.refused:
            described["refused"] = list(self.refused)
        if self.points is not None:
            described["points"] = self.points
        return described


# INCLUDED FILES

_LIB_LINE = re.compile(r"^\s*\.lib\s+\"?([^\"\s]+)\"?\s+(\S+)", re.IGNORECASE | re.MULTILINE)
_INCLUDE_LINE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?", re.IGNORECASE | re.MULTILINE)
_file_digests: dict[tuple, str] = {}


def _library_section(path: Path, section: str) -> str:
    text = path.read_text(errors="replace")
    match = re.search(rf"^\s*\.lib\s+{re.escape(section)}\s*$(.*?)^\s*\.endl\s+{re.escape(section)}\s*$",
                      text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise NgspiceError(f"model library {path} has no section '{section}'")
    return match.group(1)


def _digest_text(text: str, base: Path, digest, seen: set) -> None:
    for name in _INCLUDE_LINE.findall(text):
        _digest_file(base / os.path.expandvars(name), digest, seen)
    for name, section in _LIB_LINE.findall(text):
        path = base / os.path.expandvars(name)
        if not path.is_file():
            raise NgspiceError(f"deck includes {path}, which does not exist")
        body = _library_section(path, section)
        digest.update(f"lib {path} {section}\n".encode())
        digest.update(body.encode())
        _digest_text(body, path.parent, digest, seen)


def _digest_file(path: Path, digest, seen: set) -> None:
    path = path.resolve()
    if path in seen:
        return
    seen.add(path)
    if not path.is_file():
        raise NgspiceError(f"deck includes {path}, which does not exist")
    stat = path.stat()
    key = (str(path), stat.st_size, stat.st_mtime_ns)
    if key not in _file_digests:
        inner = hashlib.sha256()
        text = path.read_text(errors="replace")
        inner.update(text.encode())
        _digest_text(text, path.parent, inner, seen)
        _file_digests[key] = inner.hexdigest()
    digest.update(f"file {path} {_file_digests[key]}\n".encode())


def included_digest(deck: str) -> str:
    """Digest of every file that the deck pulls in, followed through nested includes."""
    digest = hashlib.sha256()
    _digest_text(deck, Path.cwd(), digest, set())
    return digest.hexdigest()


def measure_digest() -> str:
    digest = hashlib.sha256()
    for name in MEASURE_SOURCES:
        module = importlib.import_module(name)
        digest.update(inspect.getsource(module).encode())
    return digest.hexdigest()


def settings_digest() -> str:
    return hashlib.sha256(spinit_path().read_bytes()).hexdigest()


# LIBRARY

def spinit_path() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NgspiceError("PDK_ROOT is not set, so the kit's ngspice settings can't be found")
    path = Path(root) / "sky130A/libs.tech/combined/spinit"
    if not path.is_file():
        raise NgspiceError(f"kit ngspice settings {path} not found")
    return path


def find_library() -> str:
    override = os.environ.get("NODESHIFT_LIBNGSPICE")
    candidates = [override] if override else list(LIBRARY_NAMES)
    found = ctypes.util.find_library("ngspice")
    if found and not override:
        candidates.append(found)
    for name in candidates:
        try:
            ctypes.CDLL(name)
            return name
        except OSError:
            continue
    raise NgspiceError("libngspice not found (tried " + ", ".join(candidates)
                       + "); install ngspice's shared library")


class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_Exit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                         ctypes.c_void_p)

_ERROR_LINE = re.compile(r"\berror\b|timestep too small|singular matrix|no convergence|"
                         r"could not find|unknown|aborted", re.IGNORECASE)
# ngspice only warns where a PWL source's times do not increase, and then runs with edges made steps
_PWL_LINE = re.compile(r"non-increasing PWL", re.IGNORECASE)


def _errors(lines: list[str]) -> list[str]:
    return [line for line in lines
            if (_ERROR_LINE.search(line) and "warning" not in line.lower()) or _PWL_LINE.search(line)]


class Simulator:
    """One libngspice instance in this process, holding one loaded deck at a time."""

    def __init__(self, run_dir: Path):
        self.run_dir = Path(run_dir)
        self.run_dir.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(spinit_path(), self.run_dir / ".spiceinit")
        os.chdir(self.run_dir)
        self.lines: list[str] = []
        self.exited = False
        self._callbacks = (_SendChar(self._on_char), _SendStat(lambda *args: 0), _Exit(self._on_exit))
        self.lib = ctypes.CDLL(find_library())
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None,
                              None, None)
        for line in spinit_path().read_text().splitlines():
            if line.strip().startswith("set "):
                self.command(line.strip())
        self.command("set num_threads=1")
        self.loaded: str | None = None
        self.loads = 0
        self.version = self._version()

    def _on_char(self, text, ident, user):
        self.lines.append(text.decode(errors="replace"))
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.exited = True
        self.lines.append(f"ngspice exit request {status}")
        return 0

    def _version(self) -> str:
        """The whole banner of `version -f`: release, solver, compiled options and build date."""
        self.lines.clear()
        self.command("version -f")
        return full_version(self.lines)

    def command(self, text: str) -> None:
        if self.exited:
            raise NgspiceError("ngspice has exited in this worker")
        self.lib.ngSpice_Command(text.encode())

    def load(self, deck: str) -> bool:
        """Load the deck unless it is the one loaded; whether the models and circuit were read again."""
        digest = hashlib.sha256(deck.encode()).hexdigest()
        if self.loaded == digest:
            return False
        if self.loaded is not None:
            self.command("remcirc")
        self.command("destroy all")
        (self.run_dir / "deck.sp").write_text(deck)
        lines = [line.encode() for line in deck.splitlines()]
        array = (ctypes.c_char_p * (len(lines) + 1))(*lines, None)
        self.lines.clear()
        self.lib.ngSpice_Circ(array)
        errors = _errors(self.lines)
        if errors or self.exited:
            self.loaded = None
            raise NgspiceError("ngspice refused the deck: " + " | ".join(errors[:5]))
        self.loaded = digest
        self.loads += 1
        return True

    def vector(self, name: str) -> np.ndarray:
        pointer = self.lib.ngGet_Vec_Info(name.encode())
        if not pointer:
            raise RunFailed(f"vector {name} not found after the run")
        info = pointer.contents
        if info.v_length <= 0 or not info.v_realdata:
            raise RunFailed(f"vector {name} is empty")
        return np.ctypeslib.as_array(info.v_realdata, (info.v_length,)).copy()

    def transient(self, alters: list[str], stop: float, step: float, vectors: list[str],
                  options: tuple[str, ...] = (), points: int | None = None,
                  refused: tuple[str, ...] = ()) -> dict[str, np.ndarray]:
        self.command("destroy all")
        for option in options:
            self.command(option)
        for alter in alters:
            self.command(alter)
        analysis = f"tran {step:.12g} {stop:.12g} 0 {step:.12g}"
        self.lines.clear()
        opening: list[str] = []
        try:
            if refused:
                # The run pauses after its operating point, so that a refused one costs no transient
                self.command("stop after 1")
                self.command(analysis)
                self.command("delete all")
                opening = list(self.lines)
                found = [line for line in opening
                         if any(re.search(pattern, line, re.IGNORECASE) for pattern in refused)]
                if found:
                    self.command("reset")
                    raise Refused("transient refused: " + " | ".join(found[:5]))
                if _errors(opening) or not any("condition met" in line for line in opening):
                    self.command("reset")
                    raise RunFailed("transient failed before its first time point: "
                                    + " | ".join((_errors(opening) or opening)[-5:]))
                self.lines.clear()
                if points is not None:
                    self.command(f"stop after {points}")
                self.command("resume")
            else:
                if points is not None:
                    self.command(f"stop after {points}")
                self.command(analysis)
        finally:
            if points is not None:
                self.command("delete all")
        errors = _errors(self.lines)
        if errors:
            raise RunFailed("transient failed: " + " | ".join(errors[:5]))
        if points is not None and any("condition met" in line for line in self.lines):
            data = {name: self.vector(name) for name in ["time", *vectors]}
            self.command("reset")
            raise PointLimit(f"transient reached its limit of {points} time points at {data['time'][-1]:.4g} s "
                             f"of {stop:.4g} s", data)
        data = {name: self.vector(name) for name in ["time", *vectors]}
        if data["time"][-1] < stop * (1 - 1e-6):
            raise RunFailed(f"transient stopped at {data['time'][-1]:.4g} s of {stop:.4g} s")
        return data


def full_version(lines: list[str]) -> str:
    text = []
    for line in lines:
        line = line.removeprefix("stdout").strip().strip("*").strip()
        if line:
            text.append(line)
    if not text or not re.match(r"ngspice-\d+\b", text[0]):
        raise NgspiceError("can't read the ngspice version: " + " | ".join(lines)[:200])
    return "\n".join(text)


# WORKERS

_simulator: Simulator | None = None
_crash_log = None


def _worker_start(run_root: str) -> None:
    for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
        os.environ[name] = "1"
    global _simulator, _crash_log
    run_dir = Path(run_root) / f"worker{os.getpid()}"
    run_dir.mkdir(parents=True, exist_ok=True)
    _crash_log = open(run_dir / "crash.txt", "w")
    faulthandler.enable(file=_crash_log)
    _simulator = Simulator(run_dir)


def _execute(job: Job, simulator: Simulator) -> dict:
    from nodeshift import measure

    function = getattr(measure, job.measure, None)
    if function is None:
        raise NgspiceError(f"no measurement named {job.measure}")
    loaded = simulator.load(job.deck)

    def attempt(step: float, options: tuple) -> dict:
        try:
            data = simulator.transient(job.alters, job.stop, step, job.vectors, options, job.points,
                                       tuple(job.refused))
        except PointLimit as limit:
            # A measurement that can read part of a run takes what the run reached, and any other fails
            if job.measure not in measure.PARTIAL:
                raise
            return function(limit.data, {**job.settings, "limited": str(limit)})
        return function(data, job.settings)

    try:
        result = attempt(job.step, tuple(job.options))
        retried = False
    except (Refused, PointLimit):
        # the retry would take the same operating point, or only cost more points
        raise
    except (RunFailed, measure.MeasureError) as first:
        # One retry with gear integration and half the step, then the run is an error.
        try:
            result = attempt(job.step / 2, tuple(job.options) + RETRY_OPTIONS)
            retried = True
        except Refused:
            raise
        except (RunFailed, measure.MeasureError) as second:
            raise RunFailed(f"{job.measure} failed twice: {first}; retry: {second}") from None
    finally:
        simulator.command("option method=trap")
        simulator.command("option maxord=2")
    return {"result": result, "retried": retried, "loaded": loaded}


def _worker_run(job: Job) -> dict:
    if _simulator is None:
        raise NgspiceError("worker has no simulator")
    try:
        return {"ok": True, **_execute(job, _simulator)}
    except Exception as error:
        # Any error in a worker fails that run alone, so the others are still collected
        return {"ok": False, "error": f"{type(error).__name__}: {error}"}


def pool_size() -> int:
    return len(os.sched_getaffinity(0))


class Service:
    """Pool of persistent ngspice workers with a result cache keyed on everything a run depends on."""

    def __init__(self, build: Path = Path("build"), workers: int | None = None, progress=None):
        self.build = Path(build)
        self.cache_dir = self.build / "cache"
        self.cache_dir.mkdir(parents=True, exist_ok=True)
        if workers is not None and workers < 1:
            raise NgspiceError(f"workers must be at least 1, not {workers}")
        self.workers = workers or pool_size()
        self.progress = progress
        self._pool = None
        self._version = None
        self._measure = measure_digest()
        self._settings = settings_digest()
        self.hits = 0
        self.runs = 0
        self.loads = 0  # deck loads (models and circuit) in the workers, for the runs not in the cache

    # cache key

    def version(self) -> str:
        if self._version is None:
            self._version = ngspice_version()
        return self._version

    def key(self, job: Job) -> str:
        payload = json.dumps({"job": job.describe(), "includes": included_digest(job.deck),
                              "ngspice": self.version(), "measure": self._measure,
                              "spinit": self._settings}, sort_keys=True, default=repr)
        return hashlib.sha256(payload.encode()).hexdigest()

    def _cache_path(self, key: str) -> Path:
        return self.cache_dir / key[:2] / f"{key}.json"

    # running

    def _executor(self):
        if self._pool is None:
            self._pool = ProcessPoolExecutor(max_workers=self.workers,
                                             mp_context=multiprocessing.get_context("spawn"),
                                             initializer=_worker_start,
                                             initargs=(str((self.build / "runs").resolve()),))
        return self._pool

    def run(self, jobs: list[Job], retried: list | None = None, fresh: bool = False,
            failed: dict | None = None) -> list[dict]:
        """Results in job order. A failed run raises RunFailed naming the job; nothing is defaulted.

        retried, where given, is filled with one flag per job: whether its result came from the retry.
        fresh runs every job in ngspice and leaves the cache unread. failed, where given, takes the
        error of each failed job by its index, and that job's result is None, in place of the raise."""
        keys = [self.key(job) for job in jobs]
        results: list[dict | None] = [None] * len(jobs)
        flags = [False] * len(jobs)
        pending = []
        for index, key in enumerate(keys):
            path = self._cache_path(key)
            if path.is_file() and not fresh:
                record = json.loads(path.read_text())
                if not isinstance(record.get("retried"), bool):
                    raise NgspiceError(f"cache record {path} does not say whether it was retried")
                results[index] = record["result"]
                flags[index] = record["retried"]
                self.hits += 1
            else:
                pending.append(index)
        if pending:
            futures = {index: self._executor().submit(_worker_run, jobs[index]) for index in pending}
            failures = []
            for index in pending:
                outcome = futures[index].result()
                self.runs += 1
                if self.progress:
                    self.progress(1)
                if not outcome["ok"]:
                    failures.append(f"{jobs[index].measure}: {outcome['error']}")
                    if failed is not None:
                        failed[index] = outcome["error"]
                    continue
                self.loads += outcome["loaded"]
                path = self._cache_path(keys[index])
                path.parent.mkdir(parents=True, exist_ok=True)
                temporary = path.with_suffix(".partial")
                temporary.write_text(json.dumps({"result": outcome["result"], "retried": outcome["retried"]}))
                temporary.replace(path)
                results[index] = outcome["result"]
                flags[index] = outcome["retried"]
            if failures and failed is None:
                raise RunFailed(f"{len(failures)} of {len(pending)} runs failed: " + "; ".join(failures[:3]))
        if retried is not None:
            retried[:] = flags
        return results

    def close(self) -> None:
        if self._pool is not None:
            self._pool.shutdown()
            self._pool = None

    def __enter__(self):
        return self

    def __exit__(self, *args):
        self.close()


_version_cache: str | None = None


def ngspice_version() -> str:
    """Version of the shared library, read in a throwaway process so this one stays free of ngspice."""
    global _version_cache
    if _version_cache is None:
        context = multiprocessing.get_context("spawn")
        with context.Pool(1) as pool:
            _version_cache = pool.apply(_read_version)
    return _version_cache


def _read_version() -> str:
    import tempfile

    return Simulator(Path(tempfile.mkdtemp(prefix="nodeshift-version-"))).version
