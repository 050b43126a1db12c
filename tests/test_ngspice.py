import ctypes.util
import json
import math
import os
import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from nodeshift import ngspice
from nodeshift.ngspice import Job, NgspiceError, RunFailed, Service, Simulator, find_library, pool_size

CASES = Path(__file__).parent / "cases" / "ngspice"
VDD = 1.8
TAU = 1e-9  # s, rc_load.sp
RAMP = 10e-12  # s, input ramp of the RC runs

LEVELS = {
    "vdd": VDD,
    "input_threshold_pct_rise": 50.0,
    "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0,
    "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 20.0,
    "slew_upper_threshold_pct_rise": 80.0,
    "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_fall": 80.0,
    "slew_derate_from_library": 1.0,
}


def rc_deck(load: Path) -> str:
    return (f"* nodeshift service test rc\n.include \"{load}\"\n"
            "VD d 0 pwl(0 0 1e-9 0)\n"
            ".save time v(d) v(q) i(VD)\n.end\n")


def rc_job(load: Path = CASES / "rc_load.sp", swing: float = VDD, vectors=None, measure="delay") -> Job:
    edge = f"alter @vd[pwl] = [ 0 0 1e-9 0 {1e-9 + RAMP:.6g} {swing:.6g} 20e-9 {swing:.6g} ]"
    settings = {**LEVELS, "input": "d", "output": "q", "input_edge": "rise", "output_edge": "rise",
                "window": [0.5e-9, 9.5e-9]}
    return Job(deck=rc_deck(load), alters=[edge], stop=10e-9, step=10e-12,
               vectors=vectors or ["d", "q", "vd#branch"], measure=measure, settings=settings)


def cache_files(service: Service) -> list[Path]:
    return sorted(service.cache_dir.rglob("*.json"))


@pytest.fixture(scope="module")
def service(tmp_path_factory):
    with Service(build=tmp_path_factory.mktemp("service"), workers=1) as running:
        yield running


# CACHE KEY

def test_cache_misses_on_included_change(tmp_path):
    load = tmp_path / "rc_load.sp"
    shutil.copyfile(CASES / "rc_load.sp", load)
    keys = Service(build=tmp_path / "build", workers=1)
    job = rc_job(load)
    first = keys.key(job)
    assert keys.key(job) == first

    # Same length, so only the content differs
    load.write_text(load.read_text().replace("1k", "2k"))
    assert keys.key(job) != first


def test_new_service_sees_included_change(tmp_path):
    load = tmp_path / "rc_load.sp"
    shutil.copyfile(CASES / "rc_load.sp", load)
    job = rc_job(load)
    first = Service(build=tmp_path / "build", workers=1).key(job)
    load.write_text(load.read_text().replace("1p", "2p"))
    assert Service(build=tmp_path / "build", workers=1).key(job) != first


def test_key_is_stable_across_services(tmp_path):
    job = rc_job()
    assert Service(build=tmp_path / "a", workers=1).key(job) == Service(build=tmp_path / "b", workers=2).key(job)


def test_cache_misses_on_measure_change(tmp_path, monkeypatch):
    job = rc_job()
    first = Service(build=tmp_path / "a", workers=1).key(job)

    monkeypatch.setattr(ngspice, "MEASURE_SOURCES", ("nodeshift.measure", "nodeshift.waves"))
    assert Service(build=tmp_path / "b", workers=1).key(job) != first

    monkeypatch.undo()
    monkeypatch.setattr(ngspice, "measure_digest", lambda: "0" * 64)
    assert Service(build=tmp_path / "c", workers=1).key(job) != first


def test_cache_misses_on_settings_change(tmp_path):
    keys = Service(build=tmp_path / "build", workers=1)
    job = rc_job()
    lower = replace(job, settings={**job.settings, "output_threshold_pct_rise": 40.0})
    assert keys.key(lower) != keys.key(job)
    assert keys.key(replace(job, settings=dict(job.settings))) == keys.key(job)


def test_key_depends_on_ngspice_version(tmp_path, monkeypatch):
    job = rc_job()
    monkeypatch.setattr(Service, "version", lambda self: "ngspice-41")
    older = Service(build=tmp_path / "a", workers=1).key(job)
    monkeypatch.setattr(Service, "version", lambda self: "ngspice-42")
    newer = Service(build=tmp_path / "b", workers=1).key(job)
    assert older != newer


def test_key_depends_on_kit_spinit(tmp_path, monkeypatch):
    job = rc_job()
    first = Service(build=tmp_path / "a", workers=1).key(job)
    monkeypatch.setattr(ngspice, "settings_digest", lambda: "0" * 64)
    assert Service(build=tmp_path / "b", workers=1).key(job) != first


def test_version_names_ngspice(tmp_path):
    version = Service(build=tmp_path / "build", workers=1).version()
    assert version.startswith("ngspice-")

    # The whole banner, not only the release
    assert "Creation Date" in version and len(version.splitlines()) > 3


def test_full_version_from_banner():
    lines = ["stdout ******", "stdout ** ngspice-45 : Circuit level simulation program",
             "stdout ** Compiled with KLU Direct Linear Solver", "stdout **", "stdout ******"]
    assert ngspice.full_version(lines) == "ngspice-45 : Circuit level simulation program\n" \
                                          "Compiled with KLU Direct Linear Solver"


@pytest.mark.parametrize("lines", [[], ["stdout ******", "stdout ** spice3f5"], ["stdout ** ngspice"]])
def test_garbled_banner_fails(lines):
    with pytest.raises(NgspiceError, match="can't read the ngspice version"):
        ngspice.full_version(lines)


def test_key_holds_the_runner_source(tmp_path, monkeypatch):
    assert "nodeshift.ngspice" in ngspice.MEASURE_SOURCES
    job = rc_job()
    first = Service(build=tmp_path / "a", workers=1).key(job)
    monkeypatch.setattr(ngspice, "MEASURE_SOURCES", ("nodeshift.measure", "nodeshift.waves", "nodeshift.constraints"))
    assert Service(build=tmp_path / "b", workers=1).key(job) != first


def test_table_is_not_part_of_the_key(tmp_path):
    keys = Service(build=tmp_path / "build", workers=1)
    job = rc_job()
    assert keys.key(replace(job, table="D->GATE setup_falling rise_constraint")) == keys.key(job)


# INCLUDED FILES

def test_missing_include_is_named(tmp_path):
    missing = tmp_path / "absent_load.sp"
    job = rc_job(missing)
    with pytest.raises(NgspiceError, match="absent_load.sp"):
        Service(build=tmp_path / "build", workers=1).key(job)


def test_library_section_is_part_of_the_key(tmp_path):
    keys = Service(build=tmp_path / "build", workers=1)
    job = rc_job()
    slow = replace(job, deck=job.deck.replace(".save", f".lib \"{CASES / 'sections.lib'}\" slow\n.save"))
    fast = replace(job, deck=job.deck.replace(".save", f".lib \"{CASES / 'sections.lib'}\" fast\n.save"))
    assert keys.key(slow) != keys.key(fast)


def test_missing_library_section_fails(tmp_path):
    job = rc_job()
    job = replace(job, deck=job.deck.replace(".save", f".lib \"{CASES / 'sections.lib'}\" typical\n.save"))
    with pytest.raises(NgspiceError, match="sections.lib has no section 'typical'"):
        Service(build=tmp_path / "build", workers=1).key(job)


def test_missing_library_file_fails(tmp_path):
    job = rc_job()
    job = replace(job, deck=job.deck.replace(".save", f".lib \"{tmp_path / 'absent.lib'}\" tt\n.save"))
    with pytest.raises(NgspiceError, match="absent.lib"):
        Service(build=tmp_path / "build", workers=1).key(job)


# RUNS

def test_rc_delay_and_cache_hit(service):
    job = rc_job()
    hits, runs = service.hits, service.runs
    first = service.run([job])
    assert (service.hits, service.runs) == (hits, runs + 1)

    # Ramp of length T into the RC: the 50% point is tau*ln(2*(exp(T/tau)-1)*tau/T) after the ramp starts
    expected = TAU * math.log(2 * math.expm1(RAMP / TAU) * TAU / RAMP) - RAMP / 2
    assert first[0]["delay"] == pytest.approx(expected, rel=1e-3)

    second = service.run([job])
    assert (service.hits, service.runs) == (hits + 1, runs + 1)
    assert second == first


def test_deck_loads_are_counted_once_per_deck_and_worker(tmp_path):
    with Service(build=tmp_path / "build", workers=1) as service:
        service.run([rc_job(), replace(rc_job(), stop=11e-9)])
        assert (service.runs, service.loads) == (2, 1)
        other = rc_job()
        service.run([replace(other, deck=other.deck.replace("service test rc", "service test, another deck"))])
        assert (service.runs, service.loads) == (3, 2)
        # A cache answer loads nothing
        service.run([rc_job()])
        assert (service.runs, service.hits, service.loads) == (3, 1, 2)


@pytest.mark.parametrize("job, named", [
    (rc_job(swing=0.5), "no rise through 0.9 V"),
    (rc_job(vectors=["d", "q", "absent"]), "vector absent not found"),
])
def test_failed_run_is_named_and_not_cached(service, job, named):
    before = cache_files(service)
    with pytest.raises(RunFailed, match="delay") as raised:
        service.run([job])
    assert named in str(raised.value)
    assert cache_files(service) == before


def test_measurement_on_unsaved_vector_fails_as_run(service):
    # The RC deck has no supplies, so leakage finds no VPWR current
    settings = {"vdd": VDD, "window": [8e-9, 9.5e-9], "q": 1, "output": "q", "high_inputs": ["d"]}
    job = replace(rc_job(), measure="leakage", settings=settings)
    before = cache_files(service)
    with pytest.raises(RunFailed, match="leakage.*vvpwr#branch"):
        service.run([job])
    assert cache_files(service) == before


def test_unknown_measurement_fails(service):
    before = cache_files(service)
    with pytest.raises(RunFailed, match="no measurement named settle_time"):
        service.run([rc_job(measure="settle_time")])
    assert cache_files(service) == before


# POINT LIMIT

def test_point_limit_stops_the_run_and_is_not_retried(service):
    limited = replace(rc_job(), points=20)
    failed: dict = {}
    assert service.run([limited, rc_job()], failed=failed)[0] is None
    assert list(failed) == [0]
    assert failed[0].startswith("PointLimit: transient reached its limit of 20 time points")
    assert "retry" not in failed[0]
    assert not service._cache_path(service.key(limited)).exists()


def test_run_within_its_point_limit_gives_the_unlimited_result(service):
    limited = service.run([replace(rc_job(), points=100000)])[0]
    assert limited["delay"] == pytest.approx(service.run([rc_job()])[0]["delay"], rel=1e-9)


def test_point_limit_is_part_of_the_key(tmp_path):
    service = Service(build=tmp_path / "build", workers=1)
    keys = {service.key(replace(rc_job(), points=points)) for points in (None, 20, 21)}
    assert len(keys) == 3


def test_failed_run_raises_without_a_failure_map(service):
    with pytest.raises(RunFailed, match="limit of 20 time points"):
        service.run([replace(rc_job(), points=20)])


def test_refused_output_fails_the_run_and_is_not_cached(service):
    # ngspice prints the initial transient solution of every run, so that line stands in for the
    # operating point's stepping notes
    refused = replace(rc_job(), refused=("initial transient solution",))
    failed: dict = {}
    assert service.run([refused], failed=failed) == [None]
    assert "transient refused: stdout Initial Transient Solution" in failed[0]
    assert not service._cache_path(service.key(refused)).exists()
    assert service.key(refused) != service.key(rc_job())


def test_deck_whose_pwl_times_do_not_increase_is_refused(tmp_path, monkeypatch):
    # ngspice only warns, and then runs the repeated corner as a step
    monkeypatch.chdir(tmp_path)
    deck = rc_deck(CASES / "rc_load.sp").replace("pwl(0 0 1e-9 0)", "pwl(0 0 1e-9 0 1e-9 1.8 2e-9 1.8)")
    simulator = ngspice.Simulator(tmp_path / "run")
    with pytest.raises(NgspiceError, match="non-increasing PWL"):
        simulator.load(deck)


# RETRIES

class FlakySimulator:
    """Stands in for Simulator: its first transient fails, the retry gives a wave."""

    def __init__(self):
        self.transients = []

    def load(self, deck):
        return True

    def command(self, text):
        pass

    def transient(self, alters, stop, step, vectors, options=(), points=None, refused=()):
        self.transients.append((step, options))
        if len(self.transients) == 1:
            raise RunFailed("transient failed: timestep too small")
        return {"time": np.array([0.0, stop])}


def test_retry_is_flagged(monkeypatch):
    from nodeshift import measure

    monkeypatch.setattr(measure, "span", lambda data, settings: {"stop": float(data["time"][-1])}, raising=False)
    simulator = FlakySimulator()
    outcome = ngspice._execute(replace(rc_job(), measure="span"), simulator)
    assert outcome == {"result": {"stop": 10e-9}, "retried": True, "loaded": True}
    assert simulator.transients[1] == (5e-12, ngspice.RETRY_OPTIONS)


class LimitedSimulator(FlakySimulator):
    """Stands in for Simulator: every transient stops at its point limit after 5 us."""

    def transient(self, alters, stop, step, vectors, options=(), points=None, refused=()):
        self.transients.append((step, options))
        time = np.linspace(0.0, 5e-6, 6)
        raise ngspice.PointLimit("transient reached its limit of 6 time points at 5e-06 s of 1e-05 s",
                                 {"time": time, **{name: np.zeros(time.size) for name in vectors}})


class RefusingSimulator(FlakySimulator):
    """Stands in for Simulator: every transient is refused."""

    def transient(self, alters, stop, step, vectors, options=(), points=None, refused=()):
        self.transients.append((step, options))
        raise ngspice.Refused("transient refused: stderr Warning: Dynamic gmin stepping failed")


def test_refused_run_is_not_retried():
    simulator = RefusingSimulator()
    with pytest.raises(ngspice.Refused):
        ngspice._execute(replace(rc_job(), refused=("stepping failed",)), simulator)
    assert len(simulator.transients) == 1


class FailingThenLimited(FlakySimulator):
    """Stands in for Simulator: the first transient fails, the retry stops at its point limit after 5 us."""

    def transient(self, alters, stop, step, vectors, options=(), points=None, refused=()):
        self.transients.append((step, options))
        if len(self.transients) == 1:
            raise RunFailed("transient failed: timestep too small")
        time = np.linspace(0.0, 5e-6, 6)
        raise ngspice.PointLimit("transient reached its limit of 6 time points at 5e-06 s of 1e-05 s",
                                 {"time": time, **{name: np.zeros(time.size) for name in vectors}})


class FailingThenRefused(FlakySimulator):
    """Stands in for Simulator: the first transient fails, the retry is refused."""

    def transient(self, alters, stop, step, vectors, options=(), points=None, refused=()):
        self.transients.append((step, options))
        if len(self.transients) == 1:
            raise RunFailed("transient failed: timestep too small")
        raise ngspice.Refused("transient refused: stderr Warning: source stepping failed")


def strobe_job() -> Job:
    settings = {"copies": 1, "outputs": ["q"], "strobes": [
        {"time": 4e-6, "window": [2e-6, 4e-6], "high": []}, {"time": 9e-6, "window": [7e-6, 9e-6], "high": []}]}
    return Job(deck="* strobes", alters=[], stop=10e-6, step=1e-6, vectors=["q_0", "vvpwr_0#branch", "vvpb_0#branch"],
               measure="strobes", settings=settings, points=6, refused=("stepping failed",))


def test_retry_that_reaches_the_point_limit_gives_the_strobes_reached():
    outcome = ngspice._execute(strobe_job(), FailingThenLimited())
    assert outcome["retried"] and outcome["result"]["limited"].startswith("transient reached its limit")
    assert len(outcome["result"]["copies"][0]["iddq"]) == 1


def test_retry_that_is_refused_stays_refused():
    with pytest.raises(ngspice.Refused):
        ngspice._execute(strobe_job(), FailingThenRefused())


def test_paused_run_matches_an_unpaused_one(tmp_path, monkeypatch):
    # A job with refusal patterns pauses after its operating point and resumes, with the same point
    # limit as a run without a pause
    monkeypatch.chdir(tmp_path)
    simulator = ngspice.Simulator(tmp_path / "run")
    job = rc_job()
    simulator.load(job.deck)
    plain = simulator.transient(job.alters, job.stop, job.step, job.vectors)
    paused = simulator.transient(job.alters, job.stop, job.step, job.vectors, refused=("no such line",))
    assert np.max(np.abs(np.interp(plain["time"], paused["time"], paused["q"]) - plain["q"])) < 0.01
    limits = []
    for refused in ((), ("no such line",)):
        with pytest.raises(ngspice.PointLimit) as raised:
            simulator.transient(job.alters, job.stop, job.step, job.vectors, points=50, refused=refused)
        limits.append(len(raised.value.data["time"]))
    assert limits[0] == limits[1]


def test_point_limit_gives_the_strobes_reached():
    simulator = LimitedSimulator()
    outcome = ngspice._execute(strobe_job(), simulator)
    assert outcome["result"]["limited"].startswith("transient reached its limit of 6")
    assert len(outcome["result"]["copies"][0]["iddq"]) == 1
    assert len(simulator.transients) == 1


def test_point_limit_of_another_measurement_fails():
    with pytest.raises(ngspice.PointLimit):
        ngspice._execute(replace(rc_job(), points=6), LimitedSimulator())


def place_record(service: Service, job: Job, record: dict) -> None:
    path = service.cache_dir / service.key(job)[:2] / f"{service.key(job)}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record))


@pytest.mark.parametrize("order", [1, -1])
def test_cached_retry_flags_in_job_order(tmp_path, order):
    service = Service(build=tmp_path / "build", workers=1)
    jobs = [rc_job(), replace(rc_job(), stop=11e-9)]
    place_record(service, jobs[0], {"result": {"delay": 1e-9}, "retried": True})
    place_record(service, jobs[1], {"result": {"delay": 2e-9}, "retried": False})
    jobs = jobs[::order]
    flags: list[bool] = []
    results = service.run(jobs, flags)
    assert [result["delay"] for result in results] == [1e-9, 2e-9][::order]
    assert flags == [True, False][::order]


def test_cached_record_without_flag_fails(tmp_path):
    service = Service(build=tmp_path / "build", workers=1)
    place_record(service, rc_job(), {"result": {"delay": 1e-9}})
    with pytest.raises(NgspiceError, match="does not say whether it was retried"):
        service.run([rc_job()], [])


# LIBRARY AND POOL

def test_missing_library_named_by_override(monkeypatch):
    monkeypatch.setenv("NODESHIFT_LIBNGSPICE", "libngspice-absent.so.0")
    monkeypatch.setattr(ctypes.util, "find_library", lambda name: None)
    with pytest.raises(NgspiceError, match="libngspice not found.*libngspice-absent.so.0"):
        find_library()


def test_missing_library_without_override(monkeypatch, tmp_path):
    monkeypatch.delenv("NODESHIFT_LIBNGSPICE", raising=False)
    monkeypatch.setattr(ngspice, "LIBRARY_NAMES", ("libngspice-absent.so.0",))
    monkeypatch.setattr(ctypes.util, "find_library", lambda name: None)
    with pytest.raises(NgspiceError, match="libngspice-absent.so.0.*install ngspice"):
        find_library()

    # Simulator moves into its run folder, so the test's own folder is restored afterwards
    monkeypatch.chdir(tmp_path)
    with pytest.raises(NgspiceError, match="libngspice not found"):
        Simulator(tmp_path / "run")


def test_pool_follows_affinity(tmp_path, monkeypatch):
    assert pool_size() == len(os.sched_getaffinity(0))
    assert Service(build=tmp_path / "default").workers == pool_size()

    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1})
    assert pool_size() == 2
    assert Service(build=tmp_path / "narrow").workers == 2


def test_zero_workers_is_refused(tmp_path):
    with pytest.raises((NgspiceError, ValueError), match="workers"):
        Service(build=tmp_path / "build", workers=0)
