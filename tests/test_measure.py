import numpy as np
import pytest

from nodeshift import measure
from nodeshift.measure import charge, delay, edges, leakage, supply_energy, supply_power
from nodeshift.waves import CrossingError, MeasureError

VDD = 1.8
NS = 1e-9
TIME = np.linspace(0.0, 10 * NS, 10001)  # 1 ps grid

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


def trace(*corners) -> np.ndarray:
    """Piecewise-linear vector through (time in ns, value) corners, flat outside them."""
    times = [t * NS for t, _ in corners]
    return np.interp(TIME, times, [v for _, v in corners])


def pulse(start_ns: float, stop_ns: float, amplitude: float) -> np.ndarray:
    """Trapezoid whose area is exactly amplitude * (stop - start), with 0.1 ns edges on the grid."""
    return trace((start_ns - 0.05, 0.0), (start_ns + 0.05, amplitude), (stop_ns - 0.05, amplitude),
                 (stop_ns + 0.05, 0.0))


# SWITCHING RUN

def switching_data() -> dict:
    # Static 1.5 nA, then 2 uA for 1 ns on the output rise and 1 uA for 1 ns on the fall
    return {
        "time": TIME,
        "a": trace((1.0, 0.0), (1.1, VDD), (5.0, VDD), (5.1, 0.0)),
        "y": trace((2.0, 0.0), (3.0, VDD), (6.0, VDD), (6.5, 0.0)),
        "vvpwr#branch": -1e-9 + pulse(2.0, 3.0, -2e-6) + pulse(6.0, 7.0, -1e-6),
        "vvpb#branch": np.full(TIME.size, -0.5e-9),
    }


RISE_EVENT = {"name": "rise", "input": "a", "input_edge": "rise", "output": "y", "output_edge": "rise",
              "window": [0.9 * NS, 4.5 * NS], "quiet": [0.5 * NS, 0.9 * NS], "load": 1e-15}
FALL_EVENT = {"name": "fall", "input": "a", "input_edge": "fall", "output": "y", "output_edge": "fall",
              "window": [4.9 * NS, 8.5 * NS], "quiet": [4.5 * NS, 4.9 * NS], "load": 1e-15}


def edge_settings(*events) -> dict:
    return {**LEVELS, "events": list(events)}


# SUPPLY ENERGY

def test_supply_energy_of_constant_current():
    data = {"time": TIME, "vvpwr#branch": trace((0.0, 0.0), (10.0, 0.0)) - 1e-6,
            "vvpb#branch": np.zeros(TIME.size)}
    # 1 uA drawn for 1 ns at 1.8 V
    assert supply_energy(data, VDD, 2 * NS, 3 * NS) == pytest.approx(1.8e-15, rel=1e-9)
    assert supply_power(data, VDD, 2 * NS, 3 * NS) == pytest.approx(1.8e-6, rel=1e-9)


@pytest.mark.parametrize("vpwr, vpb", [(-3e-6, -1e-6), (-1e-6, -3e-6)])
def test_supply_energy_adds_both_supplies(vpwr, vpb):
    data = {"time": TIME, "vvpwr#branch": np.full(TIME.size, vpwr), "vvpb#branch": np.full(TIME.size, vpb)}
    assert supply_energy(data, VDD, 1 * NS, 2 * NS) == pytest.approx(4 * 1.8e-15, rel=1e-9)


def test_supply_energy_of_sunk_current_is_negative():
    data = {"time": TIME, "vvpwr#branch": np.full(TIME.size, 1e-6), "vvpb#branch": np.zeros(TIME.size)}
    assert supply_energy(data, VDD, 1 * NS, 2 * NS) == pytest.approx(-1.8e-15, rel=1e-9)


def test_window_between_samples_is_interpolated():
    data = switching_data()
    # On the leading edge of the 2 uA pulse, which climbs 20 uA per ns from 1.95 ns
    t0, t1 = 1.9505 * NS, 1.9995 * NS
    slope = 2e-6 / (0.1 * NS)
    expected = VDD * (slope * ((t1 - 1.95 * NS) ** 2 - (t0 - 1.95 * NS) ** 2) / 2 + 1.5e-9 * (t1 - t0))
    assert supply_energy(data, VDD, t0, t1) == pytest.approx(expected, rel=1e-6)


def test_window_at_the_run_limits_is_accepted():
    data = switching_data()
    assert supply_energy(data, VDD, 0.0, 10 * NS) == pytest.approx(VDD * (1.5e-9 * 10 * NS + 3e-15), rel=1e-9)


@pytest.mark.parametrize("t0, t1", [
    (-1e-15, 1 * NS),
    (1 * NS, 10 * NS + 1e-15),
    (2 * NS, 2 * NS),
    (3 * NS, 2 * NS),
])
def test_window_outside_the_run_fails(t0, t1):
    with pytest.raises(MeasureError, match="outside the run"):
        supply_energy(switching_data(), VDD, t0, t1)


@pytest.mark.parametrize("missing", ["vvpwr#branch", "vvpb#branch"])
def test_missing_supply_vector_fails(missing):
    data = switching_data()
    del data[missing]
    with pytest.raises(MeasureError, match=missing):
        supply_energy(data, VDD, 1 * NS, 2 * NS)


def test_garbled_supply_current_fails():
    data = switching_data()
    data["vvpwr#branch"] = data["vvpwr#branch"].copy()
    data["vvpwr#branch"][1500] = np.nan
    with pytest.raises(MeasureError):
        supply_energy(data, VDD, 1 * NS, 2 * NS)


# EDGES

def test_edges_hand_calculation():
    result = edges(switching_data(), edge_settings(RISE_EVENT, FALL_EVENT))

    # Input 50% at 1.05 ns, output 50% at 2.5 ns, 20% at 2.2 ns and 80% at 2.8 ns
    rise = result["rise"]
    assert rise["delay"] == pytest.approx(1.45 * NS, rel=1e-9)
    assert rise["transition"] == pytest.approx(0.6 * NS, rel=1e-9)
    assert rise["static_power"] == pytest.approx(VDD * 1.5e-9, rel=1e-9)
    # 3.6 fJ from VPWR less C*V*V = 3.24 fJ into the 1 fF load, in pJ
    assert rise["energy"] == pytest.approx((3.6e-15 - 3.24e-15) * 1e12, rel=1e-6)

    # Input 50% at 5.05 ns, output 80% at 6.1 ns, 50% at 6.25 ns and 20% at 6.4 ns
    fall = result["fall"]
    assert fall["delay"] == pytest.approx(1.2 * NS, rel=1e-9)
    assert fall["transition"] == pytest.approx(0.3 * NS, rel=1e-9)
    assert fall["energy"] == pytest.approx(1.8e-15 * 1e12, rel=1e-6)


def test_edges_keep_each_event_in_either_order():
    forward = edges(switching_data(), edge_settings(RISE_EVENT, FALL_EVENT))
    backward = edges(switching_data(), edge_settings(FALL_EVENT, RISE_EVENT))
    assert forward == backward
    assert forward["rise"]["energy"] != forward["fall"]["energy"]


def test_edges_transition_follows_derate():
    settings = {**edge_settings(RISE_EVENT), "slew_derate_from_library": 0.5}
    assert edges(switching_data(), settings)["rise"]["transition"] == pytest.approx(1.2 * NS, rel=1e-9)


@pytest.mark.parametrize("end_ns, settled", [(2.91, True), (2.89, False)])
def test_edges_output_settled_band(end_ns, settled):
    # The output reaches 90% of VDD at 2.9 ns, the edge of the 10% rail band
    event = {**RISE_EVENT, "window": [0.9 * NS, end_ns * NS]}
    if settled:
        assert edges(switching_data(), edge_settings(event))["rise"]["delay"] == pytest.approx(1.45 * NS)
    else:
        with pytest.raises(MeasureError, match="not settled"):
            edges(switching_data(), edge_settings(event))


def test_edges_output_moving_at_input_edge_fails():
    data = switching_data()
    data["a"] = trace((2.45, 0.0), (2.55, VDD))
    with pytest.raises(MeasureError, match="y is at 0.900 V"):
        edges(data, edge_settings(RISE_EVENT))


def test_edges_without_output_crossing_fails():
    data = switching_data()
    data["y"] = np.zeros(TIME.size)
    with pytest.raises(MeasureError):
        edges(data, edge_settings(RISE_EVENT))


def test_edges_missing_output_fails():
    data = switching_data()
    del data["y"]
    with pytest.raises(MeasureError, match="vector y was not saved"):
        edges(data, edge_settings(RISE_EVENT))


def test_edges_window_outside_run_fails():
    event = {**FALL_EVENT, "window": [4.9 * NS, 10 * NS + 1e-15]}
    with pytest.raises(MeasureError, match="outside"):
        edges(switching_data(), edge_settings(event))


# DELAY

def delay_settings(**changes) -> dict:
    return {**LEVELS, "input": "a", "output": "y", "input_edge": "rise", "output_edge": "rise",
            "window": [0.9 * NS, 4.5 * NS], **changes}


def test_delay_hand_calculation():
    assert delay(switching_data(), delay_settings())["delay"] == pytest.approx(1.45 * NS, rel=1e-9)
    fall = delay_settings(input_edge="fall", output_edge="fall", window=[4.9 * NS, 8.5 * NS])
    assert delay(switching_data(), fall)["delay"] == pytest.approx(1.2 * NS, rel=1e-9)


def test_delay_threshold_moves_crossing():
    settings = delay_settings(output_threshold_pct_rise=20.0)
    assert delay(switching_data(), settings)["delay"] == pytest.approx((2.2 - 1.05) * NS, rel=1e-9)


def test_delay_ignores_output_crossing_before_input():
    data = switching_data()
    data["a"] = trace((3.4, 0.0), (3.5, VDD))
    with pytest.raises(CrossingError, match="no rise"):
        delay(data, delay_settings())


def test_delay_missing_input_fails():
    data = switching_data()
    del data["a"]
    with pytest.raises(MeasureError, match="vector a was not saved"):
        delay(data, delay_settings())


def test_delay_window_outside_run_fails():
    with pytest.raises(MeasureError, match="outside"):
        delay(switching_data(), delay_settings(window=[-1e-15, 4.5 * NS]))


# CHARGE

def charge_data(rise_c: float, fall_c: float) -> dict:
    # The source delivers C*V on the rise (negative current) and takes it back on the fall
    return {
        "time": TIME,
        "d": trace((2.0, 0.0), (2.1, VDD), (6.0, VDD), (6.1, 0.0)),
        "q": np.zeros(TIME.size),
        "vd#branch": pulse(2.0, 3.0, -rise_c * VDD / NS) + pulse(6.0, 7.0, fall_c * VDD / NS),
        "vvpwr#branch": -1e-9 + pulse(2.0, 3.0, -1e-6),
        "vvpb#branch": np.zeros(TIME.size),
    }


def charge_settings(windows=None) -> dict:
    windows = windows or {"rise": [1.9 * NS, 4.0 * NS], "fall": [5.9 * NS, 8.0 * NS]}
    return {"vdd": VDD, "pin": "d", "windows": windows, "quiet": [1.5 * NS, 1.9 * NS], "output": "q"}


def test_charge_hand_calculation():
    result = charge(charge_data(2e-15, 1.5e-15), charge_settings())
    assert result["rise"]["capacitance"] == pytest.approx(0.002, rel=1e-6)
    assert result["fall"]["capacitance"] == pytest.approx(0.0015, rel=1e-6)
    # 1 uA from VPWR for 1 ns on the rise, static 1 nA taken off, in pJ
    assert result["rise"]["energy"] == pytest.approx(1.8e-3, rel=1e-6)
    assert result["fall"]["energy"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("first, second", [(2e-15, 1e-15), (1e-15, 2e-15)])
def test_charge_keeps_rise_and_fall_apart(first, second):
    windows = {"fall": [5.9 * NS, 8.0 * NS], "rise": [1.9 * NS, 4.0 * NS]}
    result = charge(charge_data(first, second), charge_settings(windows))
    assert result["rise"]["capacitance"] == pytest.approx(first * 1e12, rel=1e-6)
    assert result["fall"]["capacitance"] == pytest.approx(second * 1e12, rel=1e-6)


def test_charge_output_switching_fails():
    data = charge_data(2e-15, 2e-15)
    data["q"] = trace((3.0, 0.0), (3.2, VDD))
    with pytest.raises(MeasureError, match="q switched while d was measured"):
        charge(data, charge_settings())


def test_charge_missing_pin_current_fails():
    data = charge_data(2e-15, 2e-15)
    del data["vd#branch"]
    with pytest.raises(MeasureError, match="current of Vd was not saved"):
        charge(data, charge_settings())


def test_charge_window_outside_run_fails():
    windows = {"rise": [1.9 * NS, 4.0 * NS], "fall": [5.9 * NS, 10 * NS + 1e-15]}
    with pytest.raises(MeasureError, match="outside the run"):
        charge(charge_data(2e-15, 2e-15), charge_settings(windows))


# LEAKAGE

def leakage_data() -> dict:
    return {
        "time": TIME,
        "d": np.full(TIME.size, VDD),
        "q": np.full(TIME.size, VDD),
        "vvpwr#branch": np.full(TIME.size, -1e-9),
        "vvpb#branch": np.full(TIME.size, -0.5e-9),
        "vd#branch": np.full(TIME.size, -0.2e-9),
    }


def leakage_settings(**changes) -> dict:
    return {"vdd": VDD, "window": [8 * NS, 10 * NS], "q": 1, "output": "q", "high_inputs": ["d"], **changes}


def test_leakage_hand_calculation():
    # 1.8 V times 1 nA, 0.5 nA and the high input's 0.2 nA
    assert leakage(leakage_data(), leakage_settings())["power"] == pytest.approx(3.06, rel=1e-9)
    assert leakage(leakage_data(), leakage_settings(high_inputs=[]))["power"] == pytest.approx(2.7, rel=1e-9)


def test_leakage_wrong_stored_value_fails():
    with pytest.raises(MeasureError, match="not settled"):
        leakage(leakage_data(), leakage_settings(q=0))


def test_leakage_missing_input_current_fails():
    data = leakage_data()
    del data["vd#branch"]
    with pytest.raises(MeasureError, match="vd#branch"):
        leakage(data, leakage_settings())


def test_leakage_window_outside_run_fails():
    with pytest.raises(MeasureError, match="outside the run"):
        leakage(leakage_data(), leakage_settings(window=[8 * NS, 10 * NS + 1e-15]))


def test_supplies_are_vpwr_and_vpb():
    assert measure.SUPPLIES == ("vvpwr#branch", "vvpb#branch")


# DEFECT STROBES

US = 1e-6
STROBE_TIME = np.linspace(0.0, 100 * US, 101)  # 1 us grid


def strobe_data() -> dict:
    # q falls 1 mV/us from 1.8 V; VPWR draws 10 pA, rising to 12 pA from 80 to 81 us; VPB 1 pA; the input 2 pA
    return {
        "time": STROBE_TIME,
        "q_0": VDD - 1e3 * STROBE_TIME,
        "vvpwr_0#branch": np.where(STROBE_TIME < 80.5 * US, -10e-12, -12e-12),
        "vvpb_0#branch": np.full(STROBE_TIME.size, -1e-12),
        "vd_0#branch": np.full(STROBE_TIME.size, -2e-12),
    }


def strobe_settings(**changes) -> dict:
    strobes = [{"time": 50 * US, "window": [30 * US, 50 * US], "high": []},
               {"time": 100 * US, "window": [75 * US, 100 * US], "high": ["d"]}]
    return {"copies": 1, "outputs": ["q"], "strobes": strobes, **changes}


def test_strobes_hand_calculation():
    copy = measure.strobes(strobe_data(), strobe_settings())["copies"][0]
    assert copy["volts"]["q"] == pytest.approx([VDD - 0.05, VDD - 0.1], rel=1e-12, abs=0)
    assert copy["slopes"]["q"] == pytest.approx([-1e3, -1e3], rel=1e-9, abs=0)
    assert copy["iddq"][0] == pytest.approx(11e-12, rel=1e-9, abs=0)
    # 5 us at 10 pA, 1 us at 11 pA on average and 19 us at 12 pA, plus 1 pA and the high input's 2 pA
    assert copy["iddq"][1] == pytest.approx((5 * 10e-12 + 11e-12 + 19 * 12e-12) / 25 + 3e-12, rel=1e-9, abs=0)
    assert copy["iddq_first"] == pytest.approx([11e-12, 13e-12], rel=1e-9, abs=0)
    assert copy["iddq_last"] == pytest.approx([11e-12, 15e-12], rel=1e-9, abs=0)


def test_strobes_of_a_run_stopped_at_its_point_limit():
    data = {name: values[:61] for name, values in strobe_data().items()}
    found = measure.strobes(data, strobe_settings(limited="reached its limit"))
    assert found["limited"] == "reached its limit" and found["points"] == 61
    assert len(found["copies"][0]["iddq"]) == 1 and len(found["copies"][0]["volts"]["q"]) == 1


def test_strobes_of_a_short_run_not_at_its_limit_fail():
    data = {name: values[:61] for name, values in strobe_data().items()}
    with pytest.raises(MeasureError, match="outside the run"):
        measure.strobes(data, strobe_settings())


def test_strobes_missing_source_current_fails():
    data = strobe_data()
    del data["vd_0#branch"]
    with pytest.raises(MeasureError, match="vd_0#branch"):
        measure.strobes(data, strobe_settings())


def test_operating_point_is_the_first_time_point():
    data = {"time": STROBE_TIME, "x0.a_1_1.t0": np.linspace(0.25, 1.8, STROBE_TIME.size)}
    assert measure.operating_point(data, {"nodes": ["x0.a_1_1.t0"]}) == {"volts": {"x0.a_1_1.t0": 0.25}}


def test_operating_point_of_an_unsaved_node_fails():
    with pytest.raises(MeasureError, match="x0.a_2_2.t0 was not saved"):
        measure.operating_point({"time": STROBE_TIME}, {"nodes": ["x0.a_2_2.t0"]})
