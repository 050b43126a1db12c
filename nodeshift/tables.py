from dataclasses import dataclass
from typing import Callable

import numpy as np

DELAY_LIMIT_RELATIVE = 0.02  # of the surrogate value
CONSTRAINT_LIMIT = 0.002  # ns
MAX_ROUNDS = 3
KINDS = ("delay", "constraint")

Predict = Callable[[np.ndarray], np.ndarray]


class TableError(ValueError):
    pass


# CHECKS

def check_index(index, name: str) -> np.ndarray:
    array = np.asarray(index, dtype=float)
    if array.ndim != 1 or len(array) < 2:
        raise TableError(f"{name} must be a vector of at least two values, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise TableError(f"{name} holds a NaN or infinite value")
    if np.any(np.diff(array) <= 0.0):
        raise TableError(f"{name} is not strictly increasing: {array.tolist()}")
    return array


def check_values(values, shape: tuple[int, ...]) -> np.ndarray:
    array = np.asarray(values, dtype=float)
    if array.shape != shape:
        raise TableError(f"table values have shape {array.shape}, the index gives {shape}")
    if not np.all(np.isfinite(array)):
        raise TableError("table values hold a NaN or infinite entry")
    return array


def check_query(value, name: str) -> np.ndarray:
    array = np.asarray(value, dtype=float)
    if not np.all(np.isfinite(array)):
        raise TableError(f"lookup {name} holds a NaN or infinite value")
    return array


# LOOKUP

def interval(index: np.ndarray, x: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    # Points outside the index use the edge interval, so the lookup extrapolates linearly
    lower = np.clip(np.searchsorted(index, x, side="right") - 1, 0, len(index) - 2)
    fraction = (x - index[lower]) / (index[lower + 1] - index[lower])
    return lower, fraction


def linear(index_1, values, x):
    index = check_index(index_1, "index_1")
    table = check_values(values, (len(index),))
    query = check_query(x, "x")
    lower, t = interval(index, query)
    result = (1.0 - t) * table[lower] + t * table[lower + 1]
    return float(result) if result.ndim == 0 else result


def bilinear(index_1, index_2, values, x, y):
    first = check_index(index_1, "index_1")
    second = check_index(index_2, "index_2")
    table = check_values(values, (len(first), len(second)))
    qx, qy = np.broadcast_arrays(check_query(x, "x"), check_query(y, "y"))
    i, t = interval(first, qx)
    j, u = interval(second, qy)
    result = ((1.0 - t) * (1.0 - u) * table[i, j] + t * (1.0 - u) * table[i + 1, j]
              + (1.0 - t) * u * table[i, j + 1] + t * u * table[i + 1, j + 1])
    return float(result) if result.ndim == 0 else result


# INTERPOLATION CHECK

@dataclass(frozen=True)
class Insertion:
    round: int
    axis: int  # 1 or 2, the index that gets the value
    value: float
    point: tuple[float, ...]  # where the check failed
    interpolated: float
    predicted: float
    limit: float

    @property
    def error(self) -> float:
        return abs(self.interpolated - self.predicted)

    def __str__(self) -> str:
        where = ", ".join(f"{coordinate:.6g}" for coordinate in self.point)
        return (f"round {self.round}: index_{self.axis} gets {self.value:.6g} because the table "
                f"gives {self.interpolated:.6g} at ({where}) where the surrogate gives "
                f"{self.predicted:.6g}, off by {self.error:.3g} against a limit of {self.limit:.3g}")


def check_kind(kind: str) -> None:
    if kind not in KINDS:
        raise TableError(f"unknown table kind {kind!r}, expected one of {KINDS}")


def check_rounds(max_rounds: int) -> None:
    if max_rounds < 1:
        raise TableError(f"max_rounds must be at least 1, got {max_rounds}")


def limit_of(kind: str, predicted: np.ndarray) -> np.ndarray:
    check_kind(kind)
    if kind == "delay":
        return DELAY_LIMIT_RELATIVE * np.abs(predicted)
    return np.full_like(predicted, CONSTRAINT_LIMIT)


def evaluate(predict: Predict, points: np.ndarray) -> np.ndarray:
    values = np.asarray(predict(points), dtype=float)
    if values.shape != (len(points),):
        raise TableError(f"predict returned shape {values.shape} for {len(points)} points")
    if not np.all(np.isfinite(values)):
        bad = points[~np.isfinite(values)][0]
        raise TableError(f"predict returned NaN or infinity at {tuple(bad.tolist())}")
    return values


def midpoints(index: np.ndarray) -> np.ndarray:
    return 0.5 * (index[:-1] + index[1:])


def keep_worst(found: dict[tuple[int, float], Insertion], insertion: Insertion) -> None:
    key = (insertion.axis, insertion.value)
    if key not in found or insertion.error > found[key].error:
        found[key] = insertion


def grid_of(first: np.ndarray, second: np.ndarray) -> np.ndarray:
    return np.array([(x, y) for x in first for y in second], dtype=float)


def limit_at(kind: str, predicted: float) -> float:
    return float(limit_of(kind, np.array([predicted]))[0])


def check_round(first: np.ndarray, second: np.ndarray, predict: Predict, kind: str,
                round_number: int) -> list[Insertion]:
    table = evaluate(predict, grid_of(first, second)).reshape(len(first), len(second))
    middle_1, middle_2 = midpoints(first), midpoints(second)

    # Arithmetic midpoints of every interval on every grid line, and every cell centre,
    # because the table is interpolated linearly in the index values
    along_1 = evaluate(predict, grid_of(middle_1, second)).reshape(len(middle_1), len(second))
    along_2 = evaluate(predict, grid_of(first, middle_2)).reshape(len(first), len(middle_2))
    centre = evaluate(predict, grid_of(middle_1, middle_2)).reshape(len(middle_1), len(middle_2))
    found: dict[tuple[int, float], Insertion] = {}

    def record(axes, x, y, interpolated, predicted, limit):
        point = (float(x), float(y))
        for axis in axes:
            keep_worst(found, Insertion(round_number, axis, point[axis - 1], point,
                                        float(interpolated), float(predicted), limit))

    for i, x in enumerate(middle_1):
        for j, y in enumerate(second):
            interpolated = 0.5 * (table[i, j] + table[i + 1, j])
            limit = limit_at(kind, along_1[i, j])
            if abs(interpolated - along_1[i, j]) > limit:
                record((1,), x, y, interpolated, along_1[i, j], limit)

    for i, x in enumerate(first):
        for j, y in enumerate(middle_2):
            interpolated = 0.5 * (table[i, j] + table[i, j + 1])
            limit = limit_at(kind, along_2[i, j])
            if abs(interpolated - along_2[i, j]) > limit:
                record((2,), x, y, interpolated, along_2[i, j], limit)

    # A failing centre splits only the axis whose own line through the centre misses,
    # so a bend along one axis does not densify the other. Both are split when neither does.
    for i, x in enumerate(middle_1):
        for j, y in enumerate(middle_2):
            predicted = centre[i, j]
            interpolated = 0.25 * (table[i, j] + table[i + 1, j] + table[i, j + 1] + table[i + 1, j + 1])
            limit = limit_at(kind, predicted)
            if abs(interpolated - predicted) <= limit:
                continue
            line_1 = abs(0.5 * (along_2[i, j] + along_2[i + 1, j]) - predicted) > limit
            line_2 = abs(0.5 * (along_1[i, j] + along_1[i, j + 1]) - predicted) > limit
            axes = [axis for axis, missed in ((1, line_1), (2, line_2)) if missed] or [1, 2]
            record(axes, x, y, interpolated, predicted, limit)

    return sorted(found.values(), key=lambda insertion: (insertion.axis, insertion.value))


def densify(index_1, index_2, predict: Predict, kind: str,
            max_rounds: int = MAX_ROUNDS) -> tuple[np.ndarray, np.ndarray, list[Insertion]]:
    first = check_index(index_1, "index_1")
    second = check_index(index_2, "index_2")
    check_kind(kind)
    check_rounds(max_rounds)
    report: list[Insertion] = []

    for round_number in range(1, max_rounds + 1):
        inserted = check_round(first, second, predict, kind, round_number)
        if not inserted:
            return first, second, report
        report.extend(inserted)
        first = np.union1d(first, [item.value for item in inserted if item.axis == 1])
        second = np.union1d(second, [item.value for item in inserted if item.axis == 2])

    check_grid(first, second, predict, kind, max_rounds + 1)
    return first, second, report


def check_grid(index_1, index_2, predict: Predict, kind: str, round_number: int = 1) -> None:
    """A grid that interpolation can't serve within the limit is an error, never a silent pass."""
    first = check_index(index_1, "index_1")
    second = check_index(index_2, "index_2")
    check_kind(kind)
    missed = check_round(first, second, predict, kind, round_number)
    if missed:
        worst = max(missed, key=lambda item: (item.error, -item.axis))
        raise TableError(f"{len(missed)} intervals still miss the interpolation limit on a "
                         f"{len(first)}x{len(second)} grid; worst: {worst}")


def densify_1d(index_1, predict: Predict, kind: str,
               max_rounds: int = MAX_ROUNDS) -> tuple[np.ndarray, list[Insertion]]:
    index = check_index(index_1, "index_1")
    check_kind(kind)
    check_rounds(max_rounds)
    report: list[Insertion] = []

    for round_number in range(1, max_rounds + 2):
        table = evaluate(predict, index.reshape(-1, 1))
        middle = midpoints(index)
        predicted = evaluate(predict, middle.reshape(-1, 1))
        interpolated = 0.5 * (table[:-1] + table[1:])
        limit = limit_of(kind, predicted)
        inserted = [Insertion(round_number, 1, float(middle[k]), (float(middle[k]),),
                              float(interpolated[k]), float(predicted[k]), float(limit[k]))
                    for k in np.flatnonzero(np.abs(interpolated - predicted) > limit)]
        if not inserted:
            return index, report
        if round_number > max_rounds:
            worst = max(inserted, key=lambda item: item.error)
            raise TableError(f"{len(inserted)} intervals still miss the interpolation limit on "
                             f"{len(index)} points; worst: {worst}")
        report.extend(inserted)
        index = np.union1d(index, [item.value for item in inserted])
