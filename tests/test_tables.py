import numpy as np
import pytest

from nodeshift.tables import (
    CONSTRAINT_LIMIT,
    MAX_ROUNDS,
    Insertion,
    TableError,
    bilinear,
    check_grid,
    densify,
    densify_1d,
    keep_worst,
    linear,
)

INDEX_1 = [0.1, 0.3, 0.7]
INDEX_2 = [1.0, 2.0, 4.0]
VALUES = [[1.0, 2.0, 4.0],
          [3.0, 5.0, 9.0],
          [4.0, 7.0, 15.0]]


def plane(points):
    return 1.0 + 0.5 * points[:, 0] + 0.2 * points[:, 1] + 0.1 * points[:, 0] * points[:, 1]


def bump(height, base=1.0):
    # Zero on the index points 1 and 2, height at 1.5
    def predict(points):
        return base + 4.0 * height * (points[:, 0] - 1.0) * (2.0 - points[:, 0])
    return predict


def parabola(curvature):
    # Misses curvature * h**2 / 8 at the middle of an interval h wide
    def predict(points):
        return -0.1 + 0.5 * curvature * points[:, 0] ** 2 + 0.01 * points.sum(axis=1)
    return predict


def bumps(heights, index):
    # Plane plus one bump per interval of index along the first axis, zero on every index value
    def predict(points):
        result = 1.0 + 0.3 * points.sum(axis=1)
        for height, low, high in zip(heights, index[:-1], index[1:]):
            shape = 4.0 * (points[:, 0] - low) * (high - points[:, 0]) / (high - low) ** 2
            result = result + height * np.maximum(shape, 0.0)
        return result
    return predict


def last_cell_bump(height):
    # Bilinear plane whose corners all differ, plus a bump of height at the centre of the
    # last cell of INDEX_1 x INDEX_2, so only that centre misses
    def predict(points):
        x, y = points[:, 0], points[:, 1]
        plane = 1.0 + 0.5 * x + 0.2 * y + 0.1 * x * y
        along_1 = np.maximum(4.0 * (x - 0.3) * (0.7 - x) / 0.4 ** 2, 0.0)
        along_2 = np.maximum(4.0 * (y - 2.0) * (4.0 - y) / 2.0 ** 2, 0.0)
        return plane + height * along_1 * along_2
    return predict


# LOOKUP

def test_bilinear_on_grid_points():
    assert bilinear(INDEX_1, INDEX_2, VALUES, 0.7, 4.0) == pytest.approx(15.0)
    assert bilinear(INDEX_1, INDEX_2, VALUES, 0.3, 1.0) == pytest.approx(3.0)


def test_bilinear_off_grid_in_first_cell():
    assert bilinear(INDEX_1, INDEX_2, VALUES, 0.2, 1.5) == pytest.approx(2.75)


def test_bilinear_in_last_interval_of_both_axes():
    assert bilinear(INDEX_1, INDEX_2, VALUES, 0.6, 2.5) == pytest.approx(8.25)


def test_bilinear_extrapolates_from_edge_intervals():
    assert bilinear(INDEX_1, INDEX_2, VALUES, 0.9, 5.0) == pytest.approx(23.0)
    assert bilinear(INDEX_1, INDEX_2, VALUES, 0.0, 0.0) == pytest.approx(-0.5)


def test_bilinear_takes_arrays():
    result = bilinear(INDEX_1, INDEX_2, VALUES, np.array([0.2, 0.6]), np.array([1.5, 2.5]))
    assert result == pytest.approx([2.75, 8.25])


def test_linear_inside_last_interval_and_outside():
    values = [1.0, 4.0, 6.0]
    assert linear(INDEX_1, values, 0.2) == pytest.approx(2.5)
    assert linear(INDEX_1, values, 0.6) == pytest.approx(5.5)
    assert linear(INDEX_1, values, 0.9) == pytest.approx(7.0)
    assert linear(INDEX_1, values, 0.0) == pytest.approx(-0.5)


def test_lookup_rejects_garbled_tables():
    with pytest.raises(TableError, match="not strictly increasing"):
        bilinear([0.1, 0.7, 0.3], INDEX_2, VALUES, 0.2, 1.5)
    with pytest.raises(TableError, match="shape"):
        bilinear(INDEX_1, INDEX_2[:2], VALUES, 0.2, 1.5)
    with pytest.raises(TableError, match="NaN"):
        bilinear(INDEX_1, INDEX_2, [[1.0, 2.0, 4.0], [3.0, np.nan, 9.0], [4.0, 7.0, 15.0]], 0.2, 1.5)
    with pytest.raises(TableError, match="NaN"):
        bilinear(INDEX_1, INDEX_2, VALUES, np.nan, 1.5)
    with pytest.raises(TableError, match="at least two"):
        linear([0.1], [1.0], 0.2)


# INTERPOLATION CHECK

def test_bilinear_function_inserts_nothing():
    first, second, report = densify([1.0, 2.0, 3.0, 4.0], [1.0, 2.0, 3.0], plane, "delay")
    assert first.tolist() == [1.0, 2.0, 3.0, 4.0]
    assert second.tolist() == [1.0, 2.0, 3.0]
    assert report == []


def test_bend_in_last_interval_inserts_exactly_there():
    def bent(points):
        return 1.0 + points[:, 0] + points[:, 1] + 2.0 * np.maximum(0.0, points[:, 0] - 3.5)

    first, second, report = densify([1.0, 2.0, 3.0, 4.0], [1.0, 2.0, 3.0], bent, "delay")
    assert first.tolist() == [1.0, 2.0, 3.0, 3.5, 4.0]
    assert second.tolist() == [1.0, 2.0, 3.0]
    assert [(item.round, item.axis, item.value) for item in report] == [(1, 1, 3.5)]
    assert "index_1 gets 3.5" in str(report[0])


def test_bend_along_second_axis_inserts_only_there():
    def bent(points):
        return 1.0 + points[:, 0] + points[:, 1] + 2.0 * np.maximum(0.0, points[:, 1] - 2.5)

    first, second, report = densify([1.0, 2.0, 3.0, 4.0], [1.0, 2.0, 3.0], bent, "delay")
    assert first.tolist() == [1.0, 2.0, 3.0, 4.0]
    assert second.tolist() == [1.0, 2.0, 2.5, 3.0]
    assert [(item.axis, item.value) for item in report] == [(2, 2.5)]


def test_delay_limit_is_two_percent_of_surrogate():
    # 2% of 1.0204 is 0.020408, so a bump of 0.0203 stays and 0.0206 splits
    _, _, below = densify([1.0, 2.0], [1.0, 2.0], bump(0.0203), "delay")
    first, second, above = densify([1.0, 2.0], [1.0, 2.0], bump(0.0206), "delay")
    assert below == []
    assert first.tolist() == [1.0, 1.5, 2.0]
    assert second.tolist() == [1.0, 2.0]
    assert above[0].limit == pytest.approx(0.02 * 1.0206)


def test_constraint_limit_is_two_picoseconds():
    for sign in (1.0, -1.0):
        _, _, below = densify([1.0, 2.0], [1.0, 2.0], bump(sign * 0.0019, base=-0.1), "constraint")
        first, _, above = densify([1.0, 2.0], [1.0, 2.0], bump(sign * 0.0021, base=-0.1), "constraint")
        assert below == []
        assert first.tolist() == [1.0, 1.5, 2.0]
        assert above[0].limit == pytest.approx(0.002)


def test_densify_raises_when_the_last_round_still_misses():
    def steep(points):
        return np.exp(4.0 * points[:, 0]) + points[:, 1]

    pattern = r"8 intervals still miss .* 9x2 grid; worst: round 4: index_1 gets 0.9375 "
    with pytest.raises(TableError, match=pattern):
        densify([0.0, 1.0], [0.0, 1.0], steep, "constraint")
    pattern = r"2 intervals still miss .* 3x2 grid; worst: round 2: index_1 gets 0.75 "
    with pytest.raises(TableError, match=pattern):
        densify([0.0, 1.0], [0.0, 1.0], steep, "constraint", max_rounds=1)


def test_densify_checks_after_its_last_round():
    # The third round still inserts (7.8 ps at a quarter), and its grid misses 1.95 ps
    first, _, report = densify([0.0, 1.0], [0.0, 1.0], parabola(1.0), "constraint")
    assert {item.round for item in report} == {1, 2, 3}
    assert first.tolist() == pytest.approx(np.linspace(0.0, 1.0, 9).tolist())


def test_densify_last_round_limit():
    # A miss of 2.01 ps after the last round fails and 1.99 ps passes, for each round count
    for rounds in (1, 2, MAX_ROUNDS):
        width = 0.5 ** rounds
        just_past = parabola(8 * 0.00201 / width ** 2)
        with pytest.raises(TableError, match="still miss"):
            densify([0.0, 1.0], [0.0, 1.0], just_past, "constraint", max_rounds=rounds)
        first, _, _ = densify([0.0, 1.0], [0.0, 1.0], parabola(8 * 0.00199 / width ** 2), "constraint",
                              max_rounds=rounds)
        assert len(first) == 2 ** rounds + 1


def test_report_keeps_the_worst_reason_in_both_orders():
    small = Insertion(1, 1, 1.5, (1.5, 1.0), 1.0, 1.1, 0.02)
    large = Insertion(1, 1, 1.5, (1.5, 2.0), 1.0, 1.3, 0.02)
    for order in ((small, large), (large, small)):
        found = {}
        for item in order:
            keep_worst(found, item)
        assert found == {(1, 1.5): large}


def test_densify_rejects_garbled_input():
    with pytest.raises(TableError, match="not strictly increasing"):
        densify([1.0, 3.0, 2.0], [1.0, 2.0], plane, "delay")
    with pytest.raises(TableError, match="NaN"):
        densify([1.0, 2.0], [1.0, 2.0], lambda points: np.full(len(points), np.nan), "delay")
    with pytest.raises(TableError, match="shape"):
        densify([1.0, 2.0], [1.0, 2.0], lambda points: np.ones(len(points) + 1), "delay")
    with pytest.raises(TableError, match="unknown table kind"):
        densify([1.0, 2.0], [1.0, 2.0], plane, "power")
    with pytest.raises(TableError, match="max_rounds"):
        densify([1.0, 2.0], [1.0, 2.0], plane, "delay", max_rounds=0)


# GRID CHECK

def test_check_grid_constraint_limit():
    for sign in (1.0, -1.0):
        assert check_grid([1.0, 2.0], [1.0, 2.0], bump(sign * 0.00199, base=-0.1), "constraint") is None
        with pytest.raises(TableError, match=r"1 intervals still miss .* 2x2 grid; worst: .* off by 0.00201"):
            check_grid([1.0, 2.0], [1.0, 2.0], bump(sign * 0.00201, base=-0.1), "constraint")
    assert CONSTRAINT_LIMIT == 0.002


def test_check_grid_delay_limit():
    assert check_grid([1.0, 2.0], [1.0, 2.0], bump(0.0203), "delay") is None
    with pytest.raises(TableError, match="against a limit of 0.0204"):
        check_grid([1.0, 2.0], [1.0, 2.0], bump(0.0206), "delay")


def test_check_grid_off_grid_in_the_last_cell():
    assert check_grid(INDEX_1, INDEX_2, last_cell_bump(0.00199), "constraint") is None
    with pytest.raises(TableError, match=r"2 intervals still miss .* 3x3 grid; worst: round 1: "
                                         r"index_1 gets 0.5 .* at \(0.5, 3\)"):
        check_grid(INDEX_1, INDEX_2, last_cell_bump(0.00201), "constraint")


def test_check_grid_names_the_worst_miss_in_both_orders():
    for heights, worst in (([0.003, 0.005], "2.5"), ([0.005, 0.003], "1.5")):
        pattern = f"2 intervals .* worst: round 1: index_1 gets {worst} .* off by 0.005 "
        with pytest.raises(TableError, match=pattern):
            check_grid([1.0, 2.0, 3.0], [1.0, 2.0], bumps(heights, [1.0, 2.0, 3.0]), "constraint")


def test_check_grid_rejects_garbled_input():
    with pytest.raises(TableError, match="not strictly increasing"):
        check_grid([1.0, 3.0, 2.0], [1.0, 2.0], plane, "constraint")
    with pytest.raises(TableError, match="at least two"):
        check_grid([1.0], [1.0, 2.0], plane, "constraint")
    with pytest.raises(TableError, match="NaN"):
        check_grid([1.0, 2.0], [1.0, 2.0], lambda points: np.full(len(points), np.nan), "constraint")
    with pytest.raises(TableError, match="shape"):
        check_grid([1.0, 2.0], [1.0, 2.0], lambda points: np.ones(len(points) - 1), "constraint")
    with pytest.raises(TableError, match="unknown table kind"):
        check_grid([1.0, 2.0], [1.0, 2.0], plane, "power")


# ONE AXIS

def test_densify_1d_limits():
    index, report = densify_1d([1.0, 2.0], bump(0.0019, base=0.3), "constraint")
    assert index.tolist() == [1.0, 2.0] and report == []
    index, report = densify_1d([1.0, 2.0], bump(0.0021, base=0.3), "constraint")
    assert index.tolist() == [1.0, 1.5, 2.0]
    assert report[0].axis == 1


def test_densify_1d_bend_in_last_interval():
    def bent(points):
        return 0.2 + 0.1 * points[:, 0] + 0.05 * np.maximum(0.0, points[:, 0] - 2.5)

    index, report = densify_1d([0.0, 1.0, 2.0, 3.0], bent, "constraint")
    assert index.tolist() == [0.0, 1.0, 2.0, 2.5, 3.0]
    assert [item.value for item in report] == [2.5]


def test_densify_1d_rejects_garbled_input():
    with pytest.raises(TableError, match="not strictly increasing"):
        densify_1d([2.0, 1.0], bump(0.0), "constraint")
    with pytest.raises(TableError, match="NaN"):
        densify_1d([1.0, 2.0], lambda points: np.full(len(points), np.nan), "constraint")


def test_densify_1d_raises_after_its_last_round():
    for rounds in (1, 2, MAX_ROUNDS):
        width = 0.5 ** rounds
        pattern = rf"{2 ** rounds} intervals still miss .* on {2 ** rounds + 1} points"
        with pytest.raises(TableError, match=pattern):
            densify_1d([0.0, 1.0], parabola(8 * 0.00201 / width ** 2), "constraint", max_rounds=rounds)
        index, report = densify_1d([0.0, 1.0], parabola(8 * 0.00199 / width ** 2), "constraint",
                                   max_rounds=rounds)
        assert len(index) == 2 ** rounds + 1
        assert {item.round for item in report} == set(range(1, rounds + 1))


def test_densify_1d_names_the_worst_miss_in_both_orders():
    # A bump of height H misses H / 4 in each half of its interval after one round, so
    # either half of the higher bump may be named
    for heights, worst in (([0.012, 0.02], "2"), ([0.02, 0.012], "1")):
        pattern = rf"4 intervals .* worst: round 2: index_1 gets {worst}\.[27]5 .* off by 0.005 "
        with pytest.raises(TableError, match=pattern):
            densify_1d([1.0, 2.0, 3.0], bumps(heights, [1.0, 2.0, 3.0]), "constraint", max_rounds=1)
