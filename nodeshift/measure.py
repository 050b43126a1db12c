import numpy as np

from nodeshift import constraints
from nodeshift.waves import MeasureError, Wave, crossing, settles_at

SUPPLIES = ("vvpwr#branch", "vvpb#branch")
PARTIAL = {"strobes"}  # measurements that read a run stopped at its point limit


def _wave(data: dict, node: str) -> Wave:
    if node not in data:
        raise MeasureError(f"vector {node} was not saved")
    return Wave(data["time"], data[node], name=node)


def _window(data: dict, name: str, t0: float, t1: float) -> tuple[np.ndarray, np.ndarray]:
    time = data["time"]
    if name not in data:
        raise MeasureError(f"vector {name} was not saved")
    if not np.all(np.isfinite(data[name])):
        raise MeasureError(f"vector {name} holds a NaN or infinite value")
    if not time[0] <= t0 < t1 <= time[-1]:
        raise MeasureError(f"window {t0:.4g} to {t1:.4g} s lies outside the run")
    inside = (time > t0) & (time < t1)
    grid = np.concatenate(([t0], time[inside], [t1]))
    return grid, np.interp(grid, time, data[name])


def supply_energy(data: dict, vdd: float, t0: float, t1: float) -> float:
    """Energy (J) delivered by VPWR and VPB between t0 and t1."""
    total = 0.0
    for name in SUPPLIES:
        grid, current = _window(data, name, t0, t1)
        total += -vdd * np.trapezoid(current, grid)
    return total


def supply_power(data: dict, vdd: float, t0: float, t1: float) -> float:
    """Mean power (W) from VPWR and VPB between t0 and t1."""
    return supply_energy(data, vdd, t0, t1) / (t1 - t0)


def _levels(settings: dict) -> dict:
    vdd = settings["vdd"]
    return {
        "vdd": vdd,
        "rise_in": vdd * settings["input_threshold_pct_rise"] / 100,
        "fall_in": vdd * settings["input_threshold_pct_fall"] / 100,
        "rise_out": vdd * settings["output_threshold_pct_rise"] / 100,
        "fall_out": vdd * settings["output_threshold_pct_fall"] / 100,
        "rise_low": vdd * settings["slew_lower_threshold_pct_rise"] / 100,
        "rise_high": vdd * settings["slew_upper_threshold_pct_rise"] / 100,
        "fall_low": vdd * settings["slew_lower_threshold_pct_fall"] / 100,
        "fall_high": vdd * settings["slew_upper_threshold_pct_fall"] / 100,
        "derate": settings["slew_derate_from_library"],
    }


def _transition(wave: Wave, edge: str, levels: dict, after: float) -> tuple[float, float]:
    if edge == "rise":
        low = crossing(wave, levels["rise_low"], "rise", after=after)
        high = crossing(wave, levels["rise_high"], "rise", after=low)
        return (high - low) / levels["derate"], high
    high = crossing(wave, levels["fall_high"], "fall", after=after)
    low = crossing(wave, levels["fall_low"], "fall", after=high)
    return (low - high) / levels["derate"], low


def _settled(wave: Wave, value: int, at: float, vdd: float) -> None:
    level = settles_at(wave, at)
    rail = vdd if value else 0.0
    if abs(level - rail) > constraints.RAIL_BAND * vdd:
        raise MeasureError(f"{wave.name} is at {level:.3f} V at {at:.4g} s, not settled to {rail:.2f} V")


# DELAY, SLEW AND OUTPUT ENERGY

def edges(data: dict, settings: dict) -> dict:
    """Delay and transition of each listed output edge, with the supply energy around it.

    Each event names the input pin and edge, the output pin and edge, the window in which both
    happen, and the load charged. Energy is in pJ after the load's C*V*V (rising output) and the
    static supply power over the window are taken off.
    """
    levels = _levels(settings)
    vdd = levels["vdd"]
    results = {}
    for event in settings["events"]:
        start, end = event["window"]
        source = _wave(data, event["input"])
        output = _wave(data, event["output"])
        edge_in, edge_out = event["input_edge"], event["output_edge"]
        t_in = crossing(source, levels[f"{edge_in}_in"], edge_in, after=start, before=end)
        _settled(output, 0 if edge_out == "rise" else 1, t_in, vdd)
        t_out = crossing(output, levels[f"{edge_out}_out"], edge_out, after=start, before=end)
        slew, _ = _transition(output, edge_out, levels, start)
        _settled(output, 1 if edge_out == "rise" else 0, end, vdd)

        quiet = event["quiet"]
        static = supply_power(data, vdd, quiet[0], quiet[1])
        energy = supply_energy(data, vdd, start, end) - static * (end - start)
        if edge_out == "rise":
            energy -= event["load"] * vdd * vdd
        results[event["name"]] = {"delay": t_out - t_in, "transition": slew, "energy": energy * 1e12,
                                  "static_power": static}
    return results


# CONSTRAINT TRIALS

def trial(data: dict, settings: dict) -> dict:
    """One constraint trial judged by the pass rule that the settings name."""
    vdd = settings["vdd"]
    threshold = settings["threshold"]
    rule = settings["rule"]
    end = settings["end"]
    after = settings.get("after")
    output = _wave(data, settings["output"])
    reference = _wave(data, settings["reference"])

    if rule == "flop_setup":
        outcome = constraints.flop_setup_trial(reference, output, new=settings["new"], relaxed=settings["relaxed"],
                                               vdd=vdd, threshold=threshold, end=end, after=after,
                                               reference_edge=settings.get("reference_edge", "rise"))
    elif rule == "flop_hold":
        outcome = constraints.flop_hold_trial(reference, output, old=settings["old"], relaxed=settings["relaxed"],
                                              vdd=vdd, threshold=threshold, end=end, after=after)
    elif rule == "flop_keep":
        outcome = constraints.flop_keep_trial(reference, output, old=settings["old"], vdd=vdd, threshold=threshold,
                                              end=end, after=after)
    elif rule == "gate_enabling":
        outcome = constraints.clock_gate_enabling_trial(reference, output, relaxed=settings["relaxed"], vdd=vdd,
                                                        threshold=threshold, after=after)
    elif rule == "gate_disabling":
        outcome = constraints.clock_gate_disabling_trial(reference, output, vdd=vdd, threshold=threshold,
                                                         after=after)
    elif rule == "gate_pulse":
        outcome = constraints.clock_gate_pulse_trial(reference, output, new=settings["new"],
                                                     relaxed=settings.get("relaxed"), vdd=vdd, threshold=threshold,
                                                     after=after)
    elif rule == "latch_setup":
        outcome = constraints.latch_setup_trial(_wave(data, settings["data"]), reference, output,
                                                new=settings["new"], relaxed=settings["relaxed"], vdd=vdd,
                                                threshold=threshold, end=end, after=after)
    elif rule == "latch_hold":
        outcome = constraints.latch_hold_trial(_wave(data, settings["data"]), reference, output,
                                               old=settings["old"], vdd=vdd, threshold=threshold, end=end,
                                               after=after)
    else:
        raise MeasureError(f"unknown pass rule {rule}")
    return {"passed": bool(outcome.passed), "figures": {k: float(v) for k, v in outcome.figures.items()},
            "reason": outcome.reason}


def delay(data: dict, settings: dict) -> dict:
    """Delay from one input crossing to one output crossing, for relaxed references."""
    levels = _levels(settings)
    start, end = settings["window"]
    source = _wave(data, settings["input"])
    output = _wave(data, settings["output"])
    t_in = crossing(source, levels[settings["input_edge"] + "_in"], settings["input_edge"], after=start, before=end)
    t_out = crossing(output, levels[settings["output_edge"] + "_out"], settings["output_edge"], after=t_in,
                     before=end)
    _settled(output, 1 if settings["output_edge"] == "rise" else 0, end, levels["vdd"])
    return {"delay": t_out - t_in}


# CAPACITANCE, INPUT ENERGY, LEAKAGE

def charge(data: dict, settings: dict) -> dict:
    """Pin capacitance (pF) from the charge its source delivers on each swing, and input energy (pJ)."""
    vdd = settings["vdd"]
    pin = settings["pin"]
    name = f"v{pin}#branch"
    if name not in data:
        raise MeasureError(f"current of V{pin} was not saved")
    results = {}
    for edge, (t0, t1) in settings["windows"].items():
        grid, current = _window(data, name, t0, t1)
        delivered = -np.trapezoid(current, grid)
        if edge == "fall":
            delivered = -delivered
        quiet = settings["quiet"]
        static = supply_power(data, vdd, quiet[0], quiet[1])
        energy = supply_energy(data, vdd, t0, t1) - static * (t1 - t0)
        results[edge] = {"capacitance": delivered / vdd * 1e12, "energy": energy * 1e12}
    output = _wave(data, settings["output"])
    settled = settles_at(output, data["time"][-1])
    if abs(settled - settles_at(output, settings["quiet"][0])) > constraints.RAIL_BAND * vdd:
        raise MeasureError(f"{settings['output']} switched while {pin} was measured")
    return results


def leakage(data: dict, settings: dict) -> dict:
    """Static power (nW) from every source at VDD over the closing window."""
    vdd = settings["vdd"]
    t0, t1 = settings["window"]
    power = supply_power(data, vdd, t0, t1)
    for pin in settings["high_inputs"]:
        grid, current = _window(data, f"v{pin}#branch", t0, t1)
        power += -vdd * np.trapezoid(current, grid) / (t1 - t0)
    output = _wave(data, settings["output"])
    _settled(output, settings["q"], t1, vdd)
    return {"power": power * 1e9}


# DEFECT STROBES

def _delivered(data: dict, copy: int, sources: list[str], t0: float, t1: float) -> float:
    """Mean current (A) that the copy's sources deliver between t0 and t1."""
    delivered = 0.0
    for source in sources:
        grid, current = _window(data, f"v{source}_{copy}#branch", t0, t1)
        delivered -= np.trapezoid(current, grid)
    return float(delivered / (t1 - t0))


def strobes(data: dict, settings: dict) -> dict:
    """Per copy of a batch and per strobe: each output's volts at the strobe and its slope (V/s) over
    the IDDQ window, and IDDQ (A) over the window and over its first and last fifth.

    A run stopped at its point limit (settings name it as limited) gives the strobes it reached."""
    reached = settings["strobes"]
    if settings.get("limited"):
        reached = [strobe for strobe in reached if strobe["window"][1] <= data["time"][-1]]
    copies = []
    for copy in range(settings["copies"]):
        volts, slopes = {}, {}
        for pin in settings["outputs"]:
            name = f"{pin}_{copy}"
            volts[pin], slopes[pin] = [], []
            for strobe in reached:
                grid, values = _window(data, name, *strobe["window"])
                volts[pin].append(float(values[-1]))
                slopes[pin].append(float(np.polyfit(grid - grid[0], values, 1)[0]))
        iddq, first, last = [], [], []
        for strobe in reached:
            t0, t1 = strobe["window"]
            fifth = (t1 - t0) / 5
            sources = ["vpwr", "vpb", *strobe["high"]]
            iddq.append(_delivered(data, copy, sources, t0, t1))
            first.append(_delivered(data, copy, sources, t0, t0 + fifth))
            last.append(_delivered(data, copy, sources, t1 - fifth, t1))
        copies.append({"volts": volts, "slopes": slopes, "iddq": iddq, "iddq_first": first, "iddq_last": last})
    found = {"copies": copies, "points": len(data["time"])}
    if settings.get("limited"):
        found["limited"] = settings["limited"]
    return found


def operating_point(data: dict, settings: dict) -> dict:
    """Node volts at the first time point of the run, which is its operating point."""
    volts = {}
    for name in settings["nodes"]:
        if name not in data:
            raise MeasureError(f"vector {name} was not saved")
        volts[name] = float(data[name][0])
    return {"volts": volts}


# DELAY SHIFTS

def _shift_event(data: dict, settings: dict, event: dict, copy: int) -> dict:
    """One timed edge of one copy: its delay within the bound, and the pass rule's verdict where the
    event is a setup trial. An output off its start rail when the edge comes is an error of the copy."""
    vdd = settings["vdd"]
    threshold = settings["threshold"]
    middle, band = threshold * vdd, constraints.RAIL_BAND * vdd
    after, end = event["after"][copy], event["end"]
    source = _wave(data, f"{event['input']}_{copy}")
    output = _wave(data, f"{event['output']}_{copy}")
    t_in = crossing(source, middle, event["input_edge"], after=after, before=end)
    rail = 0.0 if event["output_edge"] == "rise" else vdd
    start = settles_at(output, t_in)
    if abs(start - rail) > band:
        return {"error": f"{output.name} is at {start:.3f} V when {source.name} crosses {threshold:.0%} of VDD at "
                         f"{t_in:.6g} s, not within {band:.3f} V of its start rail"}
    found = {"input": t_in}
    try:
        found["delay"] = crossing(output, middle, event["output_edge"], after=t_in,
                                  before=min(end, t_in + event["bound"])) - t_in
    except MeasureError:
        found["delay"] = None

    trial = event["trials"][copy]
    if trial is None:
        return found
    try:
        if trial["rule"] == "flop_setup":
            outcome = constraints.flop_setup_trial(source, output, new=trial["new"], relaxed=trial["relaxed"], vdd=vdd,
                                                   threshold=threshold, end=end, after=after)
        elif trial["rule"] == "latch_setup":
            outcome = constraints.latch_setup_trial(source, _wave(data, f"{trial['reference']}_{copy}"), output,
                                                    new=trial["new"], relaxed=trial["relaxed"], vdd=vdd,
                                                    threshold=threshold, end=end, after=after)
        elif trial["rule"] == "clock_gate_enabling":
            outcome = constraints.clock_gate_enabling_trial(source, output, relaxed=trial["relaxed"], vdd=vdd,
                                                            threshold=threshold, after=after)
        elif trial["rule"] == "clock_gate_disabling":
            outcome = constraints.clock_gate_disabling_trial(source, output, vdd=vdd, threshold=threshold, after=after)
        else:
            raise MeasureError(f"unknown shift pass rule {trial['rule']}")
    except MeasureError as error:
        return {**found, "error": str(error)}
    return {**found, "passed": bool(outcome.passed), "reason": outcome.reason}


def shift_edges(data: dict, settings: dict) -> dict:
    """Per copy of a batch and per timed edge: the delay (s, or None past its bound), and the verdict
    of a setup trial where the edge is one."""
    copies = []
    for copy in range(settings["copies"]):
        copies.append({event["name"]: _shift_event(data, settings, event, copy) for event in settings["events"]})
    return {"copies": copies, "points": len(data["time"])}
