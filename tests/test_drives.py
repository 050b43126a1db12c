from types import SimpleNamespace

import pytest
from drives import crossings, pwl

VDD = 1.8


def job(*alters: str) -> SimpleNamespace:
    return SimpleNamespace(alters=list(alters))


# PWL LINES

def test_pwl_reads_its_own_pin():
    found = job("alter @vd[pwl] = [ 0 0 1e-09 1.8 ]", "alter @vgate[pwl] = [ 0 1.8 ]", "alter clq 1e-15")
    assert pwl(found, "D") == ([0.0, 1e-09], [0.0, 1.8])
    assert pwl(found, "GATE") == ([0.0], [1.8])


@pytest.mark.parametrize("alters, message", [
    (["alter @vgate[pwl] = [ 0 1.8 ]"], "0 PWL lines for D"),
    (["alter @vd[pwl] = [ 0 0 ]", "alter @vd[pwl] = [ 0 1.8 ]"], "2 PWL lines for D"),
    (["alter @vd[pwl] = [ 0 0 1e-09"], "not closed"),
    (["alter @vd[pwl] = [ 0 0 1e-09 ]"], "no time and voltage pairs"),
    (["alter @vd[pwl] = [ ]"], "no time and voltage pairs"),
])
def test_pwl_refuses_a_missing_or_broken_line(alters, message):
    with pytest.raises(AssertionError, match=message):
        pwl(job(*alters), "D")


def test_pwl_refuses_a_garbled_number():
    with pytest.raises(ValueError):
        pwl(job("alter @vd[pwl] = [ 0 0 1e-09 high ]"), "D")


# CROSSINGS

def test_crossings_between_points_in_both_directions():
    assert crossings([0.0, 1.0, 2.0, 3.0], [0.0, 1.8, 1.8, 0.0], VDD) == [(0.5, "rise"), (2.5, "fall")]
    assert crossings([0.0, 1.0, 2.0, 3.0], [1.8, 0.0, 0.0, 1.8], VDD) == [(0.5, "fall"), (2.5, "rise")]


def test_crossing_timed_at_a_point_on_half_the_supply():
    assert crossings([0.0, 1.0, 2.0], [0.0, 0.9, 1.8], VDD) == [(1.0, "rise")]
    assert crossings([0.0, 1.0, 2.0, 3.0], [1.8, 0.9, 0.9, 0.0], VDD) == [(1.0, "fall")]


def test_touching_half_the_supply_is_no_crossing():
    assert crossings([0.0, 1.0, 2.0], [0.0, 0.9, 0.0], VDD) == []
    assert crossings([0.0, 1.0, 2.0, 3.0], [1.8, 0.9, 0.9, 1.8], VDD) == []


def test_crossing_just_past_half_the_supply():
    assert [edge for _, edge in crossings([0.0, 1.0, 2.0], [0.0, 0.9001, 0.0], VDD)] == ["rise", "fall"]
    assert crossings([0.0, 1.0, 2.0], [0.0, 0.8999, 0.0], VDD) == []


def test_flat_drive_has_no_crossing():
    assert crossings([0.0], [1.8], VDD) == []


def test_drive_starting_at_half_the_supply_is_refused():
    with pytest.raises(AssertionError, match="starts at VDD/2"):
        crossings([0.0, 1.0], [0.9, 1.8], VDD)
