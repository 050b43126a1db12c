import numpy as np
import pytest
from sklearn.gaussian_process import GaussianProcessRegressor

from nodeshift.surrogate import (
    SLEW_SHIFT,
    GPModel,
    LeaveOneOut,
    PolyModel,
    Space,
    SurrogateError,
    fit,
    fit_best,
    pick_winner,
)

SLEWS = np.array([0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5])
LOADS = np.array([0.0005, 0.00131168, 0.00344101, 0.00902701, 0.0236811, 0.0621241, 0.162974])
DELAY_SPACE = Space(("log", "linear"))


def grid(first, second):
    return np.array([(x, y) for x in first for y in second])


def quadratic(points):
    u = np.log(points[:, 0] / 0.01)
    return 0.2 + 0.03 * u + 4.0 * points[:, 1] + 0.003 * u * u + 0.2 * points[:, 1] * u


def wavy(points):
    u = np.log(points[:, 0] / 0.01)
    return 0.2 + 0.03 * u + 4.0 * points[:, 1] + 0.04 * np.tanh(2.0 * (u - 2.5))


# SPACE

def test_space_scales_candidates_to_unit_square():
    space = DELAY_SPACE.spanning(grid(SLEWS, LOADS))
    scaled = space.scale([(0.01, 0.0005), (1.5, 0.162974), (np.sqrt(0.01 * 1.5), 0.0005)])
    assert scaled == pytest.approx(np.array([[0.0, 0.0], [1.0, 1.0], [0.5, 0.0]]))


def test_space_rejects_garbled_input():
    with pytest.raises(SurrogateError, match="unknown axis"):
        Space(("log", "cubic"))
    with pytest.raises(SurrogateError, match="<= 0"):
        DELAY_SPACE.warp([(0.0, 0.001)])
    with pytest.raises(SurrogateError, match="shape"):
        DELAY_SPACE.warp([(0.1, 0.001, 2.0)])
    with pytest.raises(SurrogateError, match="empty"):
        Space(("log", "linear"), (0.0, 1.0), (0.0, 2.0))
    with pytest.raises(SurrogateError, match="no range"):
        DELAY_SPACE.scale([(0.1, 0.001)])


def test_log_shift_warps_as_log_of_slew_plus_0_3_ns():
    assert SLEW_SHIFT == 0.3
    space = Space(("log_shift", "linear"))
    warped = space.warp([(0.01, 0.5), (1.5, -0.2), (-0.1, 0.0), (-0.2999, 2.0)])
    assert warped[:, 0] == pytest.approx(np.log([0.31, 1.8, 0.2, 1e-4]))
    assert warped[:, 1] == pytest.approx([0.5, -0.2, 0.0, 2.0])
    assert Space(("linear", "log_shift")).warp([(0.7, 0.5)])[0] == pytest.approx([0.7, np.log(0.8)])


def test_log_shift_refuses_values_at_or_below_minus_0_3():
    space = Space(("log_shift", "log_shift"))
    for value in (-0.3, -0.3001, -1.0):
        with pytest.raises(SurrogateError, match=r"log_shift axis 1 holds a value <= -0.3"):
            space.warp([(0.01, 0.01), (0.5, value)])
    with pytest.raises(SurrogateError, match="NaN"):
        space.warp([(np.nan, 0.01)])


def test_log_shift_scales_candidates_to_unit_square():
    middle = float(np.sqrt(0.31 * 1.8)) - 0.3
    space = Space(("log_shift", "log_shift")).spanning([(0.01, 0.01), (1.5, 1.5)])
    scaled = space.scale([(0.01, 1.5), (middle, 0.01), (1.5, middle)])
    assert scaled == pytest.approx(np.array([[0.0, 1.0], [0.5, 0.0], [1.0, 0.5]]))


def test_fit_in_log_shift_reproduces_a_quadratic_off_the_grid():
    def shifted(points):
        u, v = np.log(points[:, 0] + 0.3), np.log(points[:, 1] + 0.3)
        return -0.05 + 0.04 * u - 0.03 * v + 0.02 * u * v + 0.01 * v * v

    levels = [0.01, 0.0707107, 0.5, 0.866025, 1.5]
    points = grid(levels, levels)
    result = fit(points, shifted(points), Space(("log_shift", "log_shift")))
    assert result.loo[result.model_name].max_abs < 1e-9
    off_grid = np.array([(0.0302369, 0.213807), (1.07735, 1.07735), (0.03, 1.2)])
    mean, _ = result.predict(off_grid)
    assert mean == pytest.approx(shifted(off_grid), abs=1e-9)


# POLYNOMIAL

def test_poly_leave_one_out_matches_refits():
    x = np.random.default_rng(3).uniform(size=(9, 2))
    y = np.sin(3.0 * x[:, 0]) + x[:, 1] ** 3
    model = PolyModel()
    loo = model.fit(x, y)
    for k in range(len(y)):
        keep = np.arange(len(y)) != k
        design = PolyModel.design(x[keep], model.terms)
        coefficients, *_ = np.linalg.lstsq(design, y[keep], rcond=None)
        predicted = PolyModel.design(x[k:k + 1], model.terms) @ coefficients
        assert loo.residuals[k] == pytest.approx(y[k] - predicted[0], abs=1e-10)


def test_poly_order_drops_with_few_points():
    x = np.array([(0.0, 0.0), (0.0, 1.0), (1.0, 0.0), (1.0, 1.0), (0.5, 0.5)])
    model = PolyModel()
    model.fit(x, x[:, 0] + 2.0 * x[:, 1])
    assert model.terms == [(), (0,), (1,)]


def test_poly_on_a_cross_keeps_squares_and_drops_cross_term():
    levels = [0.0, 0.25, 0.5, 0.75, 1.0]
    cross = np.array(sorted({(0.5, v) for v in levels} | {(v, 0.5) for v in levels}))
    model = PolyModel()
    model.fit(cross, cross[:, 0] ** 2 - cross[:, 1] ** 2)
    assert model.terms == [(), (0,), (1,), (0, 0), (1, 1)]


def test_point_that_fixes_a_coefficient_makes_poly_lose():
    points = np.array([(0.0, 0.0), (0.0, 0.39), (0.0, 0.78), (0.0, 0.89), (0.39, 0.0)])
    space = Space(("linear", "linear"), (0.0, 0.0), (1.0, 1.0))
    result = fit(points, 0.1 * points[:, 0] - 0.2 * points[:, 1] ** 2, space)
    assert result.loo["poly"].max_abs == np.inf
    assert result.model_name == "gp"


def test_poly_std_is_leave_one_out_spread():
    x = np.random.default_rng(4).uniform(size=(10, 2))
    model = PolyModel()
    loo = model.fit(x, np.exp(x[:, 0]))
    _, std = model.predict(x[:3])
    assert std == pytest.approx(np.full(3, np.sqrt(np.mean(loo.residuals ** 2))))


# GAUSSIAN PROCESS

def test_gp_leave_one_out_matches_refits_with_fixed_kernel():
    x = np.random.default_rng(5).uniform(size=(10, 2))
    y = np.tanh(3.0 * x[:, 0] - 1.0) + 0.5 * x[:, 1]
    model = GPModel()
    loo = model.fit(x, y)
    kernel = model.regressor.kernel_
    for k in range(len(y)):
        keep = np.arange(len(y)) != k
        refit = GaussianProcessRegressor(kernel, optimizer=None, normalize_y=False)
        offset, scale = y.mean(), y.std()
        refit.fit(x[keep], (y[keep] - offset) / scale)
        predicted = refit.predict(x[k:k + 1])[0] * scale + offset
        assert loo.residuals[k] == pytest.approx(y[k] - predicted, abs=1e-6)


# FIT

def test_fit_picks_poly_on_a_quadratic():
    points = grid(SLEWS[::2], LOADS[::2])
    result = fit(points, quadratic(points), DELAY_SPACE)
    assert result.model_name == "poly"
    assert result.other_name == "gp"
    assert result.loo["poly"].max_abs < 1e-9
    off_grid = np.array([(0.035, 0.002), (1.0, 0.1)])
    mean, std = result.predict(off_grid)
    assert mean == pytest.approx(quadratic(off_grid), abs=1e-9)
    assert std.shape == (2,)


def test_fit_picks_gp_on_a_wavy_surface():
    points = grid(SLEWS, LOADS[::2])
    result = fit(points, wavy(points), DELAY_SPACE)
    assert result.model_name == "gp"
    assert result.scores["gp"] < result.scores["poly"]
    second, _ = result.predict(points, model="poly")
    assert second.shape == (len(points),)


def test_winner_by_score_in_both_orders():
    assert pick_winner({"gp": 0.01, "poly": 0.02}) == "gp"
    assert pick_winner({"gp": 0.02, "poly": 0.01}) == "poly"
    assert pick_winner({"gp": 0.01, "poly": 0.01}) == "gp"


def test_bound_weights_the_choice():
    values = np.array([1.0, 0.01])
    gp = LeaveOneOut.of(np.array([0.03, 0.0]), values)
    poly = LeaveOneOut.of(np.array([0.0, 0.02]), values)
    assert gp.score(values, None) > poly.score(values, None)
    def relative(v):
        return 0.05 * np.abs(v)

    assert gp.score(values, relative) < poly.score(values, relative)


def test_relative_loo_of_a_zero_value_is_infinite():
    loo = LeaveOneOut.of(np.array([0.001, 0.0]), np.array([0.0, 1.0]))
    assert loo.max_abs == pytest.approx(0.001)
    assert loo.max_rel == np.inf


def test_fit_is_repeatable():
    points = grid(SLEWS[1::2], LOADS[::3])
    first = fit(points, wavy(points), DELAY_SPACE)
    second = fit(points, wavy(points), DELAY_SPACE)
    probe = grid(SLEWS, LOADS)
    assert np.array_equal(first.predict(probe)[0], second.predict(probe)[0])
    assert np.array_equal(first.predict(probe, "gp")[1], second.predict(probe, "gp")[1])


def test_fit_works_on_one_axis():
    slews = np.geomspace(0.01, 1.5, 6).reshape(-1, 1)
    result = fit(slews, 0.1 - 0.02 * np.log(slews[:, 0]), Space(("log",)))
    mean, _ = result.predict([[0.2]])
    assert mean[0] == pytest.approx(0.1 - 0.02 * np.log(0.2), abs=1e-6)


def test_fit_rejects_bad_input():
    points = grid(SLEWS[:2], LOADS[:2])
    with pytest.raises(SurrogateError, match="too few"):
        fit(points, quadratic(points), DELAY_SPACE)
    points = grid(SLEWS[::2], LOADS[::2])
    values = quadratic(points)
    with pytest.raises(SurrogateError, match="values of shape"):
        fit(points, values[:-1], DELAY_SPACE)
    values[3] = np.nan
    with pytest.raises(SurrogateError, match="NaN"):
        fit(points, values, DELAY_SPACE)
    doubled = np.vstack([points, points[:1]])
    with pytest.raises(SurrogateError, match="duplicate"):
        fit(doubled, quadratic(doubled), DELAY_SPACE)
    with pytest.raises(SurrogateError, match="unknown model"):
        fit(points, quadratic(points), DELAY_SPACE).predict(points, model="spline")


# BEST WARP

def test_fit_best_keeps_the_least_leave_one_out_error_in_both_orders():
    # Linear in log slew, so the log warp fits it exactly and the linear one can't
    grid = np.array([(a, b) for a in SLEWS[::2] for b in SLEWS[::2]])
    values = 0.1 * np.log(grid[:, 0]) - 0.05 * np.log(grid[:, 1])
    warps = [Space(("linear", "linear")), Space(("log", "log"))]
    for order in (warps, warps[::-1]):
        best = fit_best(grid, values, order)
        assert best.space.axes == ("log", "log")
        assert best.scores[best.model_name] < 1e-6


def test_fit_best_tie_goes_to_the_first_space():
    grid = np.array([(a, b) for a in SLEWS[::2] for b in SLEWS[::2]])
    values = 0.1 * np.log(grid[:, 0])
    first, second = Space(("log", "log")).spanning(grid), Space(("log", "log")).spanning(grid)
    assert fit_best(grid, values, [first, second]).space is first


def test_fit_best_needs_a_space():
    grid = np.array([(a, b) for a in SLEWS[::2] for b in SLEWS[::2]])
    with pytest.raises(SurrogateError, match="no space"):
        fit_best(grid, np.zeros(len(grid)), [])
