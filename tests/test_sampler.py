from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from nodeshift.sampler import (
    BATCH,
    REFINE_COUNT,
    STOP_CONVERGED,
    STOP_DOMINATED,
    STOP_EXHAUSTED,
    STOP_LIMIT,
    SamplerError,
    adaptive_sample,
    bound_for,
    candidates,
    constraint_bound,
    delay_bound,
    excluded_points,
    holdout_coordinates,
    holdout_points,
    near_any,
    offgrid_points,
    pool_refinement,
    rank,
    refined,
    space_for,
    start_design,
    table_grid,
)
from nodeshift.surrogate import Space, fit, fit_best

SLEWS = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
LOADS = [0.0005, 0.00131168, 0.00344101, 0.00902701, 0.0236811, 0.0621241, 0.162974]
KIT_SLEWS = [0.01, 0.5, 1.5]

# Kit intervals of ratio 16 refine to intervals of ratio 4, where a third in is also the
# geometric midpoint, so both off-grid points land on quarter points of the refinement
WIDE_1 = [0.01, 0.16, 0.3, 4.8]
WIDE_2 = [0.005, 0.01, 0.16, 0.3, 4.8]
KIT_GRIDS = pytest.mark.parametrize("first, second", [(KIT_SLEWS, KIT_SLEWS), (WIDE_1, WIDE_2)],
                                    ids=["3x3", "4x5"])
SHIFTED_LOW, SHIFTED_HIGH = np.log(0.31), np.log(1.8)


def transient(point):
    slew, load = point
    u = np.log(slew / 0.01)
    return {
        "cell_rise": 0.2 + 0.03 * u + 4.0 * load + 0.02 * np.exp(-u) + 0.3 * load * np.sqrt(slew),
        "rise_transition": 0.03 + 0.01 * u + 8.0 * load + 0.004 * u * u,
    }


def setup_time(point):
    # Bends by 40 ps at the midpoint between the first two constrained slews, and
    # crosses zero
    related, constrained = point
    x = np.log(related / 0.01) / np.log(150.0)
    y = np.log(constrained / 0.01) / np.log(150.0)
    return {"setup_rising": -0.1 + 0.12 * x - 0.1 * y
            + 0.26 * 0.06 * np.logaddexp(0.0, (y - 0.39) / 0.06)}


def shifted_setup(point):
    # Bends along the constrained slew in log(slew + 0.3 ns), the warp of the constraint
    # fits, and crosses zero
    related, constrained = point
    x = (np.log(related + 0.3) - SHIFTED_LOW) / (SHIFTED_HIGH - SHIFTED_LOW)
    y = (np.log(constrained + 0.3) - SHIFTED_LOW) / (SHIFTED_HIGH - SHIFTED_LOW)
    return {"setup_rising": -0.1 + 0.12 * x - 0.1 * y + 0.03 * x * y
            + 0.026 * np.logaddexp(0.0, (y - 0.3) / 0.1)}


def simulator(truth, calls=None, workers=1):
    def simulate(points):
        if calls is not None:
            calls.append(len(points))
        with ThreadPoolExecutor(max_workers=workers) as pool:
            return list(pool.map(truth, points))
    return simulate


def scaled(bound, factor):
    return lambda target, value: factor * bound(target, value)


def sample_delay(bound=delay_bound, **options):
    return adaptive_sample(candidates(SLEWS, LOADS, "delay"), start_design(SLEWS, LOADS, "delay"),
                           options.pop("simulate", simulator(transient)), bound,
                           space_for("delay"), **options)


def sample_setup(bound=constraint_bound, **options):
    return adaptive_sample(candidates(KIT_SLEWS, KIT_SLEWS, "constraint"),
                           start_design(KIT_SLEWS, KIT_SLEWS, "constraint"),
                           options.pop("simulate", simulator(setup_time)), bound,
                           space_for("constraint"), **options)


def sample_shifted(first=KIT_SLEWS, second=KIT_SLEWS, bound=constraint_bound, **options):
    """The shifted setup sampled as the characteriser samples one side state."""
    options.setdefault("excluded", excluded_points(first, second, "constraint"))
    options.setdefault("refine", Refiner(first, second))
    options.setdefault("refine_count", REFINE_COUNT)
    return adaptive_sample(candidates(first, second, "constraint"),
                           start_design(first, second, "constraint"),
                           options.pop("simulate", simulator(shifted_setup)), bound,
                           space_for("constraint"), **options)


class Refiner:
    """refine() callback that counts its calls and returns pool_refinement() or fixed points."""

    def __init__(self, first=KIT_SLEWS, second=KIT_SLEWS, points=None):
        self.first, self.second = first, second
        self.points = points
        self.calls = 0

    def __call__(self):
        self.calls += 1
        if self.points is not None:
            return list(self.points)
        return pool_refinement(self.first, self.second)


class Dominance:
    """dominated() callback that records its calls and says so from call `since` on, or when `when` holds."""

    def __init__(self, since=1, when=None):
        self.since = since
        self.when = when
        self.calls: list[dict] = []

    def __call__(self, fits):
        self.calls.append(fits)
        if self.when is not None:
            return self.when(fits)
        return self.since is not None and len(self.calls) >= self.since


def by_hand(index):
    values = [index[0]]
    for low, high in zip(index[:-1], index[1:]):
        values += [float(np.sqrt(low * high)), high]
    return values


def grid_points(first, second):
    return {(float(x), float(y)) for x in first for y in second}


def near(point, others):
    return any(np.allclose(point, other, rtol=1e-6, atol=0.0) for other in others)


def same_points(actual, expected):
    return np.asarray(actual, dtype=float).shape == np.asarray(expected, dtype=float).shape and np.allclose(
        np.asarray(actual, dtype=float), np.asarray(expected, dtype=float), rtol=1e-12, atol=0.0)


def quarter_points(first, second):
    """Every point half a refined interval from the refined grid along one axis or both."""
    lines = []
    for index in (by_hand(first), by_hand(second)):
        middles = [float(np.sqrt(low * high)) for low, high in zip(index[:-1], index[1:])]
        lines.append([(value, True) for value in index] + [(value, False) for value in middles])
    return {(x, y) for x, on_1 in lines[0] for y, on_2 in lines[1] if not (on_1 and on_2)}


@pytest.fixture(scope="module")
def smooth():
    return sample_delay()


@pytest.fixture(scope="module")
def tight():
    # A bound no fit can meet, so the pool runs out and is refined
    refiner, order = Refiner(), []

    def simulate(points):
        order.extend(points)
        return [shifted_setup(point) for point in points]

    result = sample_shifted(bound=scaled(constraint_bound, 1e-6), simulate=simulate, refine=refiner)
    return result, refiner, order


# GRIDS

def test_delay_holdout_is_seeded_and_avoids_start():
    cells = holdout_points(SLEWS, LOADS, "delay")
    assert len(cells) == 6 and len(set(cells)) == 6
    assert cells == holdout_points(SLEWS, LOADS, "delay")
    assert not set(cells) & {(0, 0), (0, 6), (6, 0), (6, 6), (3, 3)}
    assert holdout_points(SLEWS, LOADS, "delay", seed=1) != cells


def test_constraint_grid_is_the_kit_grid_refined_once():
    first, second = refined(KIT_SLEWS, WIDE_2)
    assert first.tolist() == pytest.approx([0.01, np.sqrt(0.005), 0.5, np.sqrt(0.75), 1.5])
    assert second.tolist() == pytest.approx(by_hand(WIDE_2))
    assert first[::2].tolist() == KIT_SLEWS and second[::2].tolist() == WIDE_2
    assert [axis.tolist() for axis in table_grid(KIT_SLEWS, WIDE_2, "constraint")] == [
        first.tolist(), second.tolist()]
    assert [axis.tolist() for axis in table_grid(SLEWS, LOADS, "delay")] == [SLEWS, LOADS]


def test_constraint_spaces_are_shifted_log_then_linear():
    assert [space.axes for space in space_for("constraint")] == [
        ("log_shift", "log_shift"), ("linear", "linear"), ("log", "log")]
    assert space_for("delay").axes == ("log", "linear")


def test_delay_candidates_are_kit_grid_less_holdout():
    points = candidates(SLEWS, LOADS, "delay")
    held = holdout_coordinates(SLEWS, LOADS, "delay")
    assert len(points) == 43
    assert not set(points) & set(held)
    assert set(start_design(SLEWS, LOADS, "delay")) <= set(points)
    assert start_design(SLEWS, LOADS, "delay") == [
        (0.01, 0.0005), (0.01, 0.162974), (1.5, 0.0005), (1.5, 0.162974), (0.122474, 0.00902701)]


def test_constraint_holdout_is_three_refined_points():
    assert holdout_points(KIT_SLEWS, KIT_SLEWS, "constraint") == [(1, 4), (3, 3), (4, 1)]
    assert same_points(holdout_coordinates(KIT_SLEWS, KIT_SLEWS, "constraint"),
                       [(np.sqrt(0.005), 1.5), (np.sqrt(0.75), np.sqrt(0.75)), (1.5, np.sqrt(0.005))])
    assert holdout_points(WIDE_1, WIDE_2, "constraint") == [(1, 8), (5, 7), (6, 1)]


def test_constraint_candidates_are_the_refined_grid_less_holdout():
    points = candidates(KIT_SLEWS, KIT_SLEWS, "constraint")
    held = holdout_coordinates(KIT_SLEWS, KIT_SLEWS, "constraint")
    assert len(points) == 25 - 3
    assert len(set(points)) == len(points)
    assert set(points) == grid_points(*refined(KIT_SLEWS, KIT_SLEWS)) - set(held)
    assert {(0.01, 0.01), (0.01, 1.5), (1.5, 0.01), (1.5, 1.5)} <= set(points)

    # No quarter-interval points near the corners any more
    near_top = float(np.sqrt(1.5 * np.sqrt(0.5 * 1.5)))
    assert not any(near_top in point for point in points)


@KIT_GRIDS
def test_constraint_start_design_is_the_whole_kit_grid(first, second):
    start = start_design(first, second, "constraint")
    assert len(start) == len(first) * len(second)
    assert set(start) == grid_points(first, second)
    assert set(start) <= set(candidates(first, second, "constraint"))


@KIT_GRIDS
def test_constraint_holdout_is_refined_but_never_kit(first, second):
    held = holdout_coordinates(first, second, "constraint")
    assert len(held) == len(set(held)) == 3
    assert set(held) <= grid_points(by_hand(first), by_hand(second))
    assert not set(held) & grid_points(first, second)


@KIT_GRIDS
def test_constraint_offgrid_points_lie_a_third_in(first, second):
    fine_1, fine_2 = by_hand(first), by_hand(second)
    points = offgrid_points(first, second, "constraint")
    assert len(points) == 2
    for x, y in points:
        assert any(x == pytest.approx(low + (high - low) / 3) for low, high in zip(fine_1[:-1], fine_1[1:]))
        assert any(y == pytest.approx(low + (high - low) / 3) for low, high in zip(fine_2[:-1], fine_2[1:]))

    # One in the last interval of both axes of the refined grid
    x, y = points[1]
    assert fine_1[-2] < x < fine_1[-1] and fine_2[-2] < y < fine_2[-1]
    assert x == pytest.approx(fine_1[-2] + (fine_1[-1] - fine_1[-2]) / 3)
    assert y == pytest.approx(fine_2[-2] + (fine_2[-1] - fine_2[-2]) / 3)


@KIT_GRIDS
def test_excluded_points_are_never_candidates(first, second):
    held = holdout_coordinates(first, second, "constraint")
    outside = offgrid_points(first, second, "constraint")
    excluded = excluded_points(first, second, "constraint")
    assert excluded == held + outside
    pool = candidates(first, second, "constraint")
    assert len(pool) == len(by_hand(first)) * len(by_hand(second)) - 3
    assert not [point for point in excluded if near(point, pool)]


@KIT_GRIDS
def test_excluded_points_are_never_refinement_points(first, second):
    fine = grid_points(by_hand(first), by_hand(second))
    excluded = excluded_points(first, second, "constraint")
    every = pool_refinement(first, second)
    assert len(set(every)) == len(every)
    assert not set(every) & fine
    assert not [point for point in every if near(point, excluded)]

    # Every quarter point is reached, except those at an excluded point
    expected = {point for point in quarter_points(first, second) if not near(point, excluded)}
    assert same_points(sorted(every), sorted(expected))


def test_wide_grid_offgrid_points_are_quarter_points():
    outside = offgrid_points(WIDE_1, WIDE_2, "constraint")
    assert same_points(outside, [(0.02, 0.08), (2.4, 2.4)])
    assert all(near(point, quarter_points(WIDE_1, WIDE_2)) for point in outside)

    # Both are quarter points, so the grown pool leaves them out
    assert not [point for point in outside if near(point, pool_refinement(WIDE_1, WIDE_2))]


def test_pool_refinement_count():
    # 9 by 9 lines less the 5 by 5 of the refined grid; the off-grid points of the kit grid are no
    # quarter points. On the wide grid, 13 by 17 lines less 7 by 9, and two off-grid quarter points.
    assert len(pool_refinement(KIT_SLEWS, KIT_SLEWS)) == 81 - 25
    assert len(pool_refinement(WIDE_1, WIDE_2)) == 13 * 17 - 7 * 9 - 2


def test_pool_refinement_rejects_bad_input():
    with pytest.raises(SamplerError, match="unknown table kind"):
        pool_refinement(KIT_SLEWS, KIT_SLEWS, kind="power")
    with pytest.raises(SamplerError, match="not strictly increasing"):
        pool_refinement([0.01, 1.5, 0.5], KIT_SLEWS)
    with pytest.raises(SamplerError, match="at least three"):
        excluded_points([0.01, 1.5], KIT_SLEWS, "constraint")


def test_near_any_tolerance():
    others = np.array([(0.5, 1.5)])
    assert near_any((0.5 * (1 + 0.9e-6), 1.5), others)
    assert not near_any((0.5 * (1 + 1.1e-6), 1.5), others)
    assert not near_any((0.5, 1.5 * (1 - 1.1e-6)), others)
    assert not near_any((0.5, 1.5), np.empty((0, 2)))


def test_offgrid_points_lie_between_kit_points():
    for kind, first, second in (("delay", SLEWS, LOADS), ("constraint", KIT_SLEWS, KIT_SLEWS)):
        points = offgrid_points(first, second, kind)
        assert len(points) == 2
        for x, y in points:
            assert x not in first and y not in second
            assert first[0] < x < first[-1] and second[0] < y < second[-1]
    assert offgrid_points(SLEWS, LOADS, "delay")[0] == (
        pytest.approx(np.sqrt(0.01 * 0.0230506)), pytest.approx(0.5 * (0.0621241 + 0.162974)))


def test_grid_rejects_bad_input():
    with pytest.raises(SamplerError, match="unknown table kind"):
        candidates(SLEWS, LOADS, "power")
    with pytest.raises(SamplerError, match="not strictly increasing"):
        holdout_points([0.01, 1.5, 0.5], KIT_SLEWS, "constraint")
    with pytest.raises(SamplerError, match="positive"):
        start_design([0.0, 0.5, 1.5], KIT_SLEWS, "constraint")
    with pytest.raises(SamplerError, match="only"):
        holdout_points(KIT_SLEWS, KIT_SLEWS, "delay")


def test_bounds():
    assert delay_bound("cell_rise", 0.1) == pytest.approx(0.005)
    assert delay_bound("cell_rise", 0.03) == pytest.approx(0.002)
    assert constraint_bound("setup_rising", -0.6) == pytest.approx(0.005)
    assert bound_for("constraint") is constraint_bound


def test_rank_takes_largest_first_and_ties_in_order():
    assert rank(np.array([0.1, 0.3, 0.2]), 2) == [1, 2]
    assert rank(np.array([0.2, 0.3, 0.1]), 2) == [1, 0]
    assert rank(np.array([0.5, 0.1, 0.5, 0.5]), 2) == [0, 2]


# SAMPLING

def test_smooth_surface_stops_early(smooth):
    assert smooth.stop_reason == STOP_CONVERGED
    assert smooth.simulated == 13
    assert smooth.simulated < len(candidates(SLEWS, LOADS, "delay"))
    assert set(smooth.winners) == {"cell_rise", "rise_transition"}
    assert all(value < 1.0 for value in smooth.worst.values())

    unseen = holdout_coordinates(SLEWS, LOADS, "delay") + offgrid_points(SLEWS, LOADS, "delay")
    for target, fitted in smooth.fits.items():
        predicted, _ = fitted.predict(unseen)
        expected = np.array([transient(point)[target] for point in unseen])
        bound = np.array([delay_bound(target, value) for value in expected])
        assert np.all(np.abs(predicted - expected) < bound)


def test_constraint_surface_with_bend():
    result = sample_setup()
    assert result.stop_reason == STOP_CONVERGED
    assert result.simulated < len(candidates(KIT_SLEWS, KIT_SLEWS, "constraint"))
    assert result.values["setup_rising"].min() < 0.0 < result.values["setup_rising"].max()

    unseen = holdout_coordinates(KIT_SLEWS, KIT_SLEWS, "constraint") + offgrid_points(
        KIT_SLEWS, KIT_SLEWS, "constraint")
    predicted, _ = result.fits["setup_rising"].predict(unseen)
    expected = np.array([setup_time(point)["setup_rising"] for point in unseen])
    assert np.max(np.abs(predicted - expected)) < 0.005


def test_constraint_surface_bending_in_the_fit_warp():
    refiner = Refiner()
    result = sample_shifted(refine=refiner)
    assert result.stop_reason == STOP_CONVERGED
    assert result.simulated < len(candidates(KIT_SLEWS, KIT_SLEWS, "constraint"))
    assert refiner.calls == 0 and result.refined == 0 and result.candidates == 22
    assert result.values["setup_rising"].min() < 0.0 < result.values["setup_rising"].max()

    unseen = excluded_points(KIT_SLEWS, KIT_SLEWS, "constraint")
    predicted, _ = result.fits["setup_rising"].predict(unseen)
    expected = np.array([shifted_setup(point)["setup_rising"] for point in unseen])
    assert np.max(np.abs(predicted - expected)) < 0.005


def test_sampling_is_repeatable_and_ignores_workers(smooth):
    for workers in (1, 3, 8):
        calls = []
        again = sample_delay(simulate=simulator(transient, calls, workers))
        assert np.array_equal(again.points, smooth.points)
        for target in smooth.values:
            assert np.array_equal(again.values[target], smooth.values[target])
        assert again.winners == smooth.winners
        assert calls[0] == 5 and max(calls[1:]) == BATCH


def test_target_order_does_not_matter(smooth):
    def reversed_targets(point):
        return dict(reversed(list(transient(point).items())))

    again = sample_delay(simulate=simulator(reversed_targets))
    assert np.array_equal(again.points, smooth.points)


def test_bound_just_past_reach_forces_more_points(smooth):
    reached = max(smooth.worst.values())
    tighter = sample_delay(bound=scaled(delay_bound, 0.99 * reached))
    assert tighter.simulated > smooth.simulated
    assert np.array_equal(tighter.points[:smooth.simulated], smooth.points)
    within = sample_delay(bound=scaled(delay_bound, 1.01 * reached))
    assert within.simulated == smooth.simulated
    assert within.stop_reason == STOP_CONVERGED


def test_candidates_run_out():
    result = sample_setup(bound=scaled(constraint_bound, 1e-6))
    assert result.stop_reason == STOP_EXHAUSTED
    assert result.simulated == len(candidates(KIT_SLEWS, KIT_SLEWS, "constraint"))


def test_point_limit():
    result = sample_setup(bound=scaled(constraint_bound, 1e-6), max_points=11)
    assert result.stop_reason == STOP_LIMIT
    assert result.simulated == 11


def test_start_design_alone_never_stops():
    result = sample_setup(bound=scaled(constraint_bound, 1e6))
    assert result.stop_reason == STOP_CONVERGED
    assert result.simulated == 9 + BATCH


def test_missing_value_raises():
    def holes(point):
        values = setup_time(point)
        if point == (0.5, 1.5):
            values["setup_rising"] = float("nan")
        return values

    with pytest.raises(SamplerError, match=r"no value of setup_rising at \(0.5, 1.5\)"):
        sample_setup(simulate=simulator(holes))
    with pytest.raises(SamplerError, match="no value"):
        sample_setup(simulate=simulator(lambda point: {"setup_rising": None}))
    with pytest.raises(SamplerError, match="no value"):
        sample_setup(simulate=simulator(lambda point: {"setup_rising": "failed"}))
    with pytest.raises(SamplerError, match="targets"):
        sample_setup(simulate=simulator(lambda point: {} if point == (0.5, 0.5) else setup_time(point)))
    with pytest.raises(SamplerError, match="results"):
        sample_setup(simulate=lambda points: [setup_time(point) for point in points[1:]])


def test_failed_simulation_propagates():
    class RunFailed(RuntimeError):
        pass

    def broken(points):
        raise RunFailed("no convergence at 0.5, 0.5")

    with pytest.raises(RunFailed):
        sample_setup(simulate=broken)


def test_sampler_rejects_bad_setup():
    pool = candidates(KIT_SLEWS, KIT_SLEWS, "constraint")
    start = start_design(KIT_SLEWS, KIT_SLEWS, "constraint")
    simulate = simulator(setup_time)
    space = space_for("constraint")
    held = holdout_coordinates(KIT_SLEWS, KIT_SLEWS, "constraint")
    with pytest.raises(SamplerError, match="not a candidate"):
        adaptive_sample(pool, held[:1], simulate, constraint_bound, space)
    with pytest.raises(SamplerError, match="duplicate"):
        adaptive_sample(pool + pool[:1], start, simulate, constraint_bound, space)
    with pytest.raises(SamplerError, match="batch"):
        adaptive_sample(pool, start, simulate, constraint_bound, space, batch=0)
    with pytest.raises(SamplerError, match="max_points"):
        adaptive_sample(pool, start, simulate, constraint_bound, space, max_points=4)
    with pytest.raises(SamplerError, match="bound"):
        adaptive_sample(pool, start, simulate, lambda target, value: 0.0, space)


# EXCLUDED POINTS

def test_sampler_refuses_an_excluded_candidate():
    pool = candidates(KIT_SLEWS, KIT_SLEWS, "constraint")
    start = start_design(KIT_SLEWS, KIT_SLEWS, "constraint")
    excluded = excluded_points(KIT_SLEWS, KIT_SLEWS, "constraint")
    calls = []
    simulate = simulator(shifted_setup, calls)
    space = space_for("constraint")
    for point in excluded + [(excluded[0][0] * (1 + 1e-9), excluded[0][1])]:
        with pytest.raises(SamplerError, match="holdout or off-grid"):
            adaptive_sample(pool + [point], start, simulate, constraint_bound, space, excluded=excluded)
    assert calls == []

    # Just past the match tolerance the point is an ordinary candidate
    apart = (excluded[0][0] * (1 + 1e-5), excluded[0][1])
    result = adaptive_sample(pool + [apart], start, simulate, constraint_bound, space,
                             excluded=excluded, max_points=len(start))
    assert result.stop_reason == STOP_LIMIT


def test_sampler_refuses_an_excluded_refinement():
    excluded = excluded_points(KIT_SLEWS, KIT_SLEWS, "constraint")
    everything = {"bound": scaled(constraint_bound, 1e-6), "batch": 22}
    with pytest.raises(SamplerError, match="holdout or off-grid"):
        sample_shifted(refine=Refiner(points=excluded[-1:]), **everything)
    with pytest.raises(SamplerError, match="duplicate"):
        sample_shifted(refine=Refiner(points=[(0.5, 0.5)]), **everything)


@KIT_GRIDS
def test_sampling_never_simulates_an_excluded_point(first, second):
    result = sample_shifted(first, second, bound=scaled(constraint_bound, 1e-6))
    pool = len(candidates(first, second, "constraint"))
    assert result.stop_reason == STOP_LIMIT
    assert result.refined == len(pool_refinement(first, second))
    assert result.simulated == pool + REFINE_COUNT
    assert result.candidates == pool + result.refined
    excluded = excluded_points(first, second, "constraint")
    assert not [point for point in result.points.tolist() if near(point, excluded)]


# POOL REFINEMENT

def test_exhausted_pool_grows_once(tight):
    result, refiner, order = tight
    assert refiner.calls == 1
    assert result.stop_reason == STOP_LIMIT
    added = pool_refinement(KIT_SLEWS, KIT_SLEWS)
    assert result.refined == len(added) == 56
    assert result.candidates == 22 + 56
    assert result.simulated == 22 + REFINE_COUNT
    assert set(map(tuple, result.points[22:].tolist())) <= set(added)
    assert order == [tuple(point) for point in result.points.tolist()]


def test_grown_pool_is_sampled_by_predicted_error(tight):
    result, _, order = tight
    sampled = order[:22]
    values = [shifted_setup(point)["setup_rising"] for point in sampled]

    # The fit of the 22 points again, as the sampler made it, ranks the grown pool by its GP spread
    pool = candidates(KIT_SLEWS, KIT_SLEWS, "constraint")
    spaces = [space.spanning(pool) for space in space_for("constraint")]
    again = fit_best(sampled, values, spaces, bound=lambda array: np.full(len(array), 0.005e-6))
    added = pool_refinement(KIT_SLEWS, KIT_SLEWS)
    _, spread = again.predict(added, model="gp")
    first = [added[k] for k in rank(spread, BATCH)]
    assert spread[rank(spread, 1)[0]] > spread[rank(-spread, 1)[0]]
    assert order[22:22 + BATCH] == first


def test_refinement_that_adds_nothing_ends_the_sampling():
    refiner = Refiner(points=[])
    result = sample_shifted(bound=scaled(constraint_bound, 1e-6), refine=refiner, batch=22)
    assert refiner.calls == 1
    assert result.stop_reason == STOP_EXHAUSTED
    assert result.refined == 0 and result.simulated == result.candidates == 22


def test_refinement_that_adds_nothing_on_one_axis():
    def wavy(point):
        return {"value": float(np.sin(3.0 * np.log(point[0])))}

    pool = [(float(slew),) for slew in np.geomspace(0.01, 1.5, 7)]
    refiner = Refiner(points=[])
    result = adaptive_sample(pool, pool[:5], simulator(wavy), scaled(constraint_bound, 1e-6),
                             Space(("log",)), refine=refiner)
    assert refiner.calls == 1
    assert result.stop_reason == STOP_EXHAUSTED and result.simulated == 7


def test_refinement_points_are_sampled_before_the_pool_ends_again():
    extra = [(0.01, float(np.sqrt(0.01 * np.sqrt(0.005)))), (0.5, float(np.sqrt(0.5 * np.sqrt(0.75))))]
    refiner = Refiner(points=extra)
    result = sample_shifted(bound=scaled(constraint_bound, 1e-6), refine=refiner, batch=22)
    assert refiner.calls == 1
    assert result.stop_reason == STOP_EXHAUSTED
    assert result.refined == 2 and result.simulated == result.candidates == 24
    assert set(map(tuple, result.points[22:].tolist())) == set(extra)


@pytest.mark.parametrize("max_points, simulated", [(24, 24), (22 + REFINE_COUNT + 1, 22 + REFINE_COUNT)])
def test_the_lesser_limit_holds_after_refinement(max_points, simulated):
    refiner = Refiner()
    result = sample_shifted(bound=scaled(constraint_bound, 1e-6), refine=refiner, max_points=max_points)
    assert result.stop_reason == STOP_LIMIT
    assert refiner.calls == 1
    assert result.simulated == simulated and result.candidates == 22 + 56


@pytest.mark.parametrize("count", [1, 2])
def test_refine_count_bounds_the_points_after_the_pool_grows(count):
    result = sample_shifted(bound=scaled(constraint_bound, 1e-6), refine_count=count)
    assert result.stop_reason == STOP_LIMIT
    assert result.simulated == 22 + count


def test_without_refine_count_the_grown_pool_runs_out():
    result = sample_shifted(bound=scaled(constraint_bound, 1e-6), refine_count=None, batch=22)
    assert result.stop_reason == STOP_EXHAUSTED
    assert result.simulated == result.candidates == 22 + 56


def test_refine_count_below_one_is_refused():
    with pytest.raises(SamplerError, match="refine_count"):
        sample_shifted(refine_count=0)


# DOMINATED SIDES

def test_dominated_side_stops_from_the_second_round():
    dominance = Dominance()
    result = sample_shifted(bound=scaled(constraint_bound, 1e-6), dominated=dominance)
    assert result.stop_reason == STOP_DOMINATED
    assert result.rounds == 2 and result.simulated == 9 + BATCH
    assert len(dominance.calls) == 1
    assert set(dominance.calls[0]) == {"setup_rising"}
    assert len(dominance.calls[0]["setup_rising"].points) == 9 + BATCH


def test_dominated_side_stops_when_it_says_so():
    dominance = Dominance(since=3)
    result = sample_shifted(bound=scaled(constraint_bound, 1e-6), dominated=dominance)
    assert result.stop_reason == STOP_DOMINATED
    assert result.rounds == 4 and result.simulated == 9 + 3 * BATCH
    assert len(dominance.calls) == 3


def test_side_never_dominated_samples_as_without(tight):
    alone, _, _ = tight
    dominance = Dominance(since=None)
    result = sample_shifted(bound=scaled(constraint_bound, 1e-6), dominated=dominance)
    assert result.stop_reason == STOP_LIMIT
    assert np.array_equal(result.points, alone.points)
    assert len(dominance.calls) == result.rounds - 1


def test_converged_side_is_not_reported_dominated():
    dominance = Dominance()
    result = sample_shifted(bound=scaled(constraint_bound, 1e6), dominated=dominance)
    assert result.stop_reason == STOP_CONVERGED
    assert result.rounds == 2 and dominance.calls == []


def test_dominated_side_is_never_refined():
    refiner = Refiner()
    dominance = Dominance(when=lambda fits: len(fits["setup_rising"].points) == 22)
    result = sample_shifted(bound=scaled(constraint_bound, 1e-6), refine=refiner, dominated=dominance)
    assert result.stop_reason == STOP_DOMINATED
    assert result.simulated == 22 and refiner.calls == 0
