from dataclasses import dataclass

import numpy as np

EDGES = ("rise", "fall")


class MeasureError(Exception):
    """A waveform measurement that cannot be taken."""


class WaveformError(MeasureError):
    """A waveform that is not a finite, time-ordered pair of equal arrays."""


class CrossingError(MeasureError):
    """A threshold crossing that does not occur in the searched window."""


@dataclass(frozen=True, eq=False)
class Wave:
    time: np.ndarray  # s
    voltage: np.ndarray  # V
    name: str = "wave"

    def __post_init__(self) -> None:
        try:
            time = np.array(self.time, dtype=float)
            voltage = np.array(self.voltage, dtype=float)
        except (TypeError, ValueError) as error:
            raise WaveformError(f"{self.name}: samples are not numbers ({error})") from None

        if time.ndim != 1 or voltage.ndim != 1:
            raise WaveformError(f"{self.name}: time and voltage must be 1-D arrays")
        if time.size != voltage.size:
            raise WaveformError(f"{self.name}: {time.size} time samples but {voltage.size} voltage samples")
        if time.size < 2:
            raise WaveformError(f"{self.name}: needs at least two samples, got {time.size}")
        if not np.all(np.isfinite(time)):
            raise WaveformError(f"{self.name}: time holds NaN or infinite samples")
        if not np.all(np.isfinite(voltage)):
            raise WaveformError(f"{self.name}: voltage holds NaN or infinite samples")
        steps = np.diff(time)
        if np.any(steps <= 0):
            at = time[int(np.argmax(steps <= 0))]
            raise WaveformError(f"{self.name}: time is not strictly increasing after {at:.6g} s")

        time.setflags(write=False)
        voltage.setflags(write=False)
        object.__setattr__(self, "time", time)
        object.__setattr__(self, "voltage", voltage)

    @property
    def start(self) -> float:
        return float(self.time[0])

    @property
    def stop(self) -> float:
        return float(self.time[-1])


def _inside(wave: Wave, t: float, what: str) -> float:
    t = float(t)
    if not wave.start <= t <= wave.stop:
        raise MeasureError(
            f"{wave.name}: {what} {t:.6g} s lies outside the waveform ({wave.start:.6g} s to {wave.stop:.6g} s)"
        )
    return t


def _segment(wave: Wave, t0: float, t1: float) -> tuple[np.ndarray, np.ndarray]:
    if t1 < t0:
        raise MeasureError(f"{wave.name}: window ends at {t1:.6g} s, before its start at {t0:.6g} s")
    inner = (wave.time > t0) & (wave.time < t1)
    time = np.concatenate(([t0], wave.time[inner], [t1]))
    voltage = np.concatenate(([settles_at(wave, t0)], wave.voltage[inner], [settles_at(wave, t1)]))
    return time, voltage


def settles_at(wave: Wave, t: float) -> float:
    """Voltage of the wave at time t, linear between samples."""
    t = _inside(wave, t, "time")
    return float(np.interp(t, wave.time, wave.voltage))


def crossing(
    wave: Wave,
    level: float,
    edge: str = "rise",
    after: float | None = None,
    before: float | None = None,
) -> float:
    """Time of the first crossing of level in the given direction within [after, before]."""
    if edge not in EDGES:
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    if not np.isfinite(level):
        raise ValueError(f"{wave.name}: crossing level must be finite, got {level!r}")
    t0 = wave.start if after is None else _inside(wave, after, "search start")
    t1 = wave.stop if before is None else _inside(wave, before, "search end")
    time, voltage = _segment(wave, t0, t1)

    if edge == "rise":
        hits = (voltage[:-1] < level) & (voltage[1:] >= level)
    else:
        hits = (voltage[:-1] > level) & (voltage[1:] <= level)
    found = np.flatnonzero(hits)
    if found.size == 0:
        raise CrossingError(f"{wave.name}: no {edge} through {level:.4g} V between {t0:.6g} s and {t1:.6g} s")

    i = int(found[0])
    return float(time[i] + (level - voltage[i]) * (time[i + 1] - time[i]) / (voltage[i + 1] - voltage[i]))


def max_deviation(wave: Wave, rail: float, t0: float, t1: float) -> float:
    """Largest distance of the wave from rail over [t0, t1]."""
    t0 = _inside(wave, t0, "window start")
    t1 = _inside(wave, t1, "window end")
    _, voltage = _segment(wave, t0, t1)
    return float(np.max(np.abs(voltage - rail)))


def lowest(wave: Wave, t0: float, t1: float) -> float:
    """Lowest voltage of the wave over [t0, t1]."""
    t0 = _inside(wave, t0, "window start")
    t1 = _inside(wave, t1, "window end")
    _, voltage = _segment(wave, t0, t1)
    return float(np.min(voltage))
