from dataclasses import dataclass, field
from typing import Callable, Mapping, Sequence

import numpy as np

from nodeshift.surrogate import Fit, Space, as_points, fit_best

KINDS = ("delay", "constraint")
AXES = {"delay": ("log", "linear"), "constraint": ("log", "log")}  # of the grids and their midpoints
MODEL_AXES = {"delay": ("log", "linear")}
# Each table keeps the warp with the least leave-one-out error (doc/constraint_families.md). Log slews
# lose on most tables but are the only warp within 5 ps on dlxtp_1 hold_falling fall_constraint.
CONSTRAINT_WARPS = (("log_shift", "log_shift"), ("linear", "linear"), ("log", "log"))  # first wins a tie

BATCH = 4
HOLDOUT_SEED = 0
HOLDOUT_COUNT = 6
DELAY_BOUND_RELATIVE = 0.05
DELAY_BOUND_FLOOR = 0.002  # ns
CONSTRAINT_BOUND = 0.005  # ns
STOP_FRACTION = 0.5  # of the bound
ERROR_SIGMAS = 2.0

STOP_CONVERGED = "converged"
STOP_EXHAUSTED = "candidates exhausted"
STOP_LIMIT = "point limit"
STOP_DOMINATED = "dominated by another side"
REFINE_COUNT = 16  # points sampled from a constraint pool once it has grown

Point = tuple[float, ...]
Simulate = Callable[[list[Point]], Sequence[Mapping[str, float]]]
Bound = Callable[[str, float], float]
Refine = Callable[[], list[Point]]
Dominated = Callable[[dict], bool]
Fitted = Callable[[dict], None]


class SamplerError(ValueError):
    pass


# BOUNDS

def delay_bound(target: str, value: float) -> float:
    return max(DELAY_BOUND_RELATIVE * abs(value), DELAY_BOUND_FLOOR)


def constraint_bound(target: str, value: float) -> float:
    return CONSTRAINT_BOUND


def bound_for(kind: str) -> Bound:
    check_kind(kind)
    return delay_bound if kind == "delay" else constraint_bound


def space_for(kind: str) -> Space | tuple[Space, ...]:
    """The model's space; constraints try several warps and keep the one with the least leave-one-out error."""
    check_kind(kind)
    if kind == "constraint":
        return tuple(Space(axes) for axes in CONSTRAINT_WARPS)
    return Space(MODEL_AXES[kind])


# GRIDS

def check_kind(kind: str) -> None:
    if kind not in KINDS:
        raise SamplerError(f"unknown table kind {kind!r}, expected one of {KINDS}")


def check_index(index, name: str) -> np.ndarray:
    array = np.asarray(index, dtype=float)
    if array.ndim != 1 or len(array) < 3:
        raise SamplerError(f"{name} must be a vector of at least three values, got shape {array.shape}")
    if not np.all(np.isfinite(array)) or np.any(array <= 0.0):
        raise SamplerError(f"{name} must hold positive finite values: {array.tolist()}")
    if np.any(np.diff(array) <= 0.0):
        raise SamplerError(f"{name} is not strictly increasing: {array.tolist()}")
    return array


def midpoint(low: float, high: float, axis: str) -> float:
    return float(np.sqrt(low * high)) if axis == "log" else 0.5 * (low + high)


def refine(index: np.ndarray, axis: str) -> np.ndarray:
    values = [index[0]]
    for low, high in zip(index[:-1], index[1:]):
        values.extend([midpoint(low, high, axis), high])
    return np.array(values, dtype=float)


def centre(size: int) -> int:
    return (size - 1) // 2


def corners(size_1: int, size_2: int) -> list[tuple[int, int]]:
    return [(0, 0), (0, size_2 - 1), (size_1 - 1, 0), (size_1 - 1, size_2 - 1)]


def start_cells(size_1: int, size_2: int, kind: str) -> list[tuple[int, int]]:
    if kind == "delay":
        return corners(size_1, size_2) + [(centre(size_1), centre(size_2))]
    return [(i, j) for i in range(size_1) for j in range(size_2)]


def refined(index_1, index_2, kind: str = "constraint") -> tuple[np.ndarray, np.ndarray]:
    """The kit grid with a midpoint in every interval; kit point (i, j) is refined point (2i, 2j)."""
    axis_1, axis_2 = AXES[kind]
    return (refine(check_index(index_1, "index_1"), axis_1),
            refine(check_index(index_2, "index_2"), axis_2))


def table_grid(index_1, index_2, kind: str) -> tuple[np.ndarray, np.ndarray]:
    """The grid that candidates, holdout and written tables start from."""
    check_kind(kind)
    if kind == "constraint":
        return refined(index_1, index_2)
    return check_index(index_1, "index_1"), check_index(index_2, "index_2")


def holdout_points(index_1, index_2, kind: str, seed: int = HOLDOUT_SEED,
                   count: int = HOLDOUT_COUNT) -> list[tuple[int, int]]:
    """Cells of table_grid() held out of every fit."""
    check_kind(kind)
    first, second = table_grid(index_1, index_2, kind)
    size_1, size_2 = len(first), len(second)
    if kind == "constraint":
        # Refined sizes are odd, so each of these has an odd index and is never a kit point
        return sorted([(1, size_2 - 1), (size_1 - 1, 1), (size_1 - 2, size_2 - 2)])

    excluded = set(start_cells(size_1, size_2, kind))
    eligible = [(i, j) for i in range(size_1) for j in range(size_2) if (i, j) not in excluded]
    if count > len(eligible):
        raise SamplerError(f"a {size_1}x{size_2} grid has only {len(eligible)} points for {count} holdout")
    chosen = np.random.default_rng(seed).choice(len(eligible), size=count, replace=False)
    return sorted(eligible[k] for k in chosen)


def holdout_coordinates(index_1, index_2, kind: str, seed: int = HOLDOUT_SEED,
                        count: int = HOLDOUT_COUNT) -> list[Point]:
    first, second = table_grid(index_1, index_2, kind)
    cells = holdout_points(index_1, index_2, kind, seed, count)
    return [(float(first[i]), float(second[j])) for i, j in cells]


def third_in(index: np.ndarray, interval: int) -> float:
    return float(index[interval] + (index[interval + 1] - index[interval]) / 3.0)


def offgrid_points(index_1, index_2, kind: str) -> list[Point]:
    check_kind(kind)
    first, second = table_grid(index_1, index_2, kind)
    if kind == "delay":
        # Centres of the two off-diagonal corner cells, so both ends of both axes are crossed
        axis_1, axis_2 = AXES[kind]
        last_1, last_2 = len(first) - 2, len(second) - 2
        return [(midpoint(first[i], first[i + 1], axis_1), midpoint(second[j], second[j + 1], axis_2))
                for i, j in ((0, last_2), (last_1, 0))]

    # A third of an interval in from a line of the refined grid, in the index values. That is a
    # geometric midpoint only where an interval spans a ratio of 4, and pool_refinement skips it there.
    last_1, last_2 = len(first) - 2, len(second) - 2
    return [(third_in(first, 0), third_in(second, centre(len(second) - 1))),
            (third_in(first, last_1), third_in(second, last_2))]


def candidates(index_1, index_2, kind: str, seed: int = HOLDOUT_SEED) -> list[Point]:
    check_kind(kind)
    first, second = table_grid(index_1, index_2, kind)
    held = set(holdout_points(index_1, index_2, kind, seed))
    return [(float(first[i]), float(second[j]))
            for i in range(len(first)) for j in range(len(second)) if (i, j) not in held]


def start_design(index_1, index_2, kind: str) -> list[Point]:
    check_kind(kind)
    first, second = check_index(index_1, "index_1"), check_index(index_2, "index_2")
    return [(float(first[i]), float(second[j]))
            for i, j in start_cells(len(first), len(second), kind)]


def excluded_points(index_1, index_2, kind: str) -> list[Point]:
    """Points that are judged against the written table and so are never candidates."""
    return holdout_coordinates(index_1, index_2, kind) + offgrid_points(index_1, index_2, kind)


def pool_refinement(index_1, index_2, kind: str = "constraint") -> list[Point]:
    """The points of the table grid refined once more that are not on it and not judged against it."""
    check_kind(kind)
    first, second = table_grid(index_1, index_2, kind)
    finer_1, finer_2 = refine(first, AXES[kind][0]), refine(second, AXES[kind][1])
    excluded = as_points(excluded_points(index_1, index_2, kind), 2)
    grid = {(float(x), float(y)) for x in first for y in second}
    finer = [(float(x), float(y)) for x in finer_1 for y in finer_2]
    return [point for point in finer if point not in grid and not near_any(point, excluded)]


def near_any(point: Point, others: np.ndarray, tolerance: float = 1e-6) -> bool:
    if len(others) == 0:
        return False
    scale = np.maximum(np.abs(others), 1e-12)
    return bool(np.any(np.all(np.abs(others - np.asarray(point)) <= tolerance * scale, axis=1)))


# ADAPTIVE SAMPLING

@dataclass
class SampleResult:
    points: np.ndarray  # in the order simulated
    values: dict[str, np.ndarray]
    fits: dict[str, Fit]
    simulated: int
    winners: dict[str, str]
    stop_reason: str
    rounds: int
    worst: dict[str, float]  # error over half the bound, at the last fit
    warps: dict[str, str] = field(default_factory=dict)  # axis warp of each winning fit
    refined: int = 0  # points added to the pool after it ran out
    candidates: int = 0  # pool size at the end


def position_of(pool: np.ndarray, point) -> int:
    matches = np.flatnonzero(np.all(pool == np.asarray(point, dtype=float), axis=1))
    if len(matches) == 0:
        raise SamplerError(f"start point {tuple(point)} is not a candidate")
    return int(matches[0])


def bound_array(bound: Bound, target: str, values: np.ndarray) -> np.ndarray:
    result = np.array([bound(target, float(value)) for value in values], dtype=float)
    if not np.all(np.isfinite(result)) or np.any(result <= 0.0):
        raise SamplerError(f"bound of {target} is not a positive finite number")
    return result


def number(value, target: str, point: Point) -> float:
    try:
        result = float(value)
    except (TypeError, ValueError):
        result = float("nan")
    if not np.isfinite(result):
        raise SamplerError(f"simulate returned no value of {target} at {point}: {value!r}")
    return result


def check_excluded(pool: np.ndarray, excluded: np.ndarray) -> None:
    for point in pool:
        if near_any(tuple(point), excluded):
            raise SamplerError(f"candidate {tuple(map(float, point))} is a holdout or off-grid point")


class Recorder:
    def __init__(self, pool: np.ndarray, simulate: Simulate):
        self.pool = pool
        self.simulate = simulate
        self.order: list[int] = []
        self.targets: tuple[str, ...] | None = None
        self.values: dict[str, list[float]] = {}

    def run(self, chosen: list[int]) -> None:
        points = [tuple(float(c) for c in self.pool[k]) for k in chosen]
        results = list(self.simulate(points))
        if len(results) != len(points):
            raise SamplerError(f"simulate returned {len(results)} results for {len(points)} points")

        for point, result in zip(points, results):
            if self.targets is None:
                if not result:
                    raise SamplerError(f"simulate returned no target at {point}")
                self.targets = tuple(result)
                self.values = {target: [] for target in self.targets}
            if set(result) != set(self.targets):
                raise SamplerError(
                    f"simulate returned targets {sorted(result)} at {point}, expected {sorted(self.targets)}")
            for target in self.targets:
                self.values[target].append(number(result[target], target, point))
        self.order.extend(chosen)

    def extend(self, points: np.ndarray, excluded: np.ndarray) -> None:
        check_excluded(points, excluded)
        pool = np.vstack([self.pool, points])
        if len(np.unique(pool, axis=0)) != len(pool):
            raise SamplerError("refined pool holds a duplicate point")
        self.pool = pool


def rank(scores: np.ndarray, take: int) -> list[int]:
    # Largest first, ties in candidate order
    return [int(k) for k in np.argsort(-np.asarray(scores), kind="stable")[:take]]


def adaptive_sample(candidates: Sequence[Point], start: Sequence[Point], simulate: Simulate,
                    bound: Bound, space: Space, batch: int = BATCH,
                    max_points: int | None = None, excluded: Sequence[Point] = (),
                    refine: Refine | None = None, dominated: Dominated | None = None,
                    fitted: Fitted | None = None, refine_count: int | None = None) -> SampleResult:
    """Sample candidates by predicted error; refine() may add points once when they run out, of which
    refine_count more are sampled at most, dominated() may end the sampling of a side that can't decide
    the written value, and fitted() is handed every round's fits."""
    spaces = (space,) if isinstance(space, Space) else tuple(space)
    if not spaces or len({item.dimension for item in spaces}) != 1:
        raise SamplerError("the model spaces must be one or more of the same dimension")
    dimension = spaces[0].dimension
    pool = as_points(candidates, dimension)
    if len(np.unique(pool, axis=0)) != len(pool):
        raise SamplerError("candidates hold a duplicate point")
    held = as_points(excluded, dimension) if len(excluded) else np.empty((0, dimension))
    check_excluded(pool, held)
    spaces = tuple(item.spanning(pool) if item.lower is None else item for item in spaces)
    first = [position_of(pool, point) for point in start]
    if len(set(first)) != len(first):
        raise SamplerError("start design holds a duplicate point")
    if batch < 1:
        raise SamplerError(f"batch must be at least 1, got {batch}")
    if max_points is not None and max_points < len(first):
        raise SamplerError(f"max_points {max_points} is below the {len(first)} start points")

    if refine_count is not None and refine_count < 1:
        raise SamplerError(f"refine_count must be at least 1, got {refine_count}")
    limit = max_points
    recorder = Recorder(pool, simulate)
    recorder.run(first)
    rounds = 0
    refined_count = 0
    while True:
        rounds += 1
        pool = recorder.pool
        points = pool[recorder.order]
        used = set(recorder.order)
        remaining = [k for k in range(len(pool)) if k not in used]

        fits: dict[str, Fit] = {}
        scores = np.zeros(len(remaining))
        worst: dict[str, float] = {}
        for target in recorder.targets:
            values = np.asarray(recorder.values[target])
            fits[target] = fit_best(points, values, spaces,
                                    bound=lambda v, t=target: bound_array(bound, t, v))
            result = fits[target]
            sampled_ratio = np.abs(result.winner_loo.residuals) / bound_array(bound, target, values)
            worst[target] = float(sampled_ratio.max()) / STOP_FRACTION

            # Candidate error is two GP standard deviations whichever model won, because
            # the polynomial has only one spread for every point
            if remaining:
                mean, _ = result.predict(pool[remaining])
                _, std = result.predict(pool[remaining], model="gp")
                ratio = ERROR_SIGMAS * std / bound_array(bound, target, mean)
                scores = np.maximum(scores, ratio)
                worst[target] = max(worst[target], float(ratio.max()) / STOP_FRACTION)

        if fitted is not None:
            fitted(fits)

        # The start design alone never stops the loop, because its fit leaves the GP
        # hyperparameters loose and its standard deviation overconfident
        if rounds > 1 and all(value < 1.0 for value in worst.values()):
            reason = STOP_CONVERGED
        elif rounds > 1 and dominated is not None and dominated(fits):
            reason = STOP_DOMINATED
        elif not remaining and refine is not None and refined_count == 0:
            added = as_points(refine() or np.empty((0, dimension)), dimension)
            refined_count = len(added)
            if refined_count == 0:
                reason = STOP_EXHAUSTED
            else:
                recorder.extend(added, held)
                if refine_count is not None:
                    grown = len(recorder.order) + refine_count
                    limit = grown if limit is None else min(limit, grown)
                continue
        elif not remaining:
            reason = STOP_EXHAUSTED
        elif limit is not None and len(recorder.order) >= limit:
            reason = STOP_LIMIT
        else:
            take = min(batch, len(remaining))
            if limit is not None:
                take = min(take, limit - len(recorder.order))
            recorder.run([remaining[k] for k in rank(scores, take)])
            continue

        return SampleResult(
            points=points,
            values={target: np.asarray(column) for target, column in recorder.values.items()},
            fits=fits,
            simulated=len(recorder.order),
            winners={target: result.model_name for target, result in fits.items()},
            warps={target: "/".join(sorted(set(result.space.axes))) for target, result in fits.items()},
            stop_reason=reason,
            rounds=rounds,
            worst=worst,
            refined=refined_count,
            candidates=len(recorder.pool),
        )
