def pwl(job, pin: str) -> tuple[list[float], list[float]]:
    """Times and voltages of the PWL source that a job's alter lines give an input pin."""
    prefix = f"alter @v{pin.lower()}[pwl] = ["
    lines = [alter for alter in job.alters if alter.startswith(prefix)]
    assert len(lines) == 1, f"{len(lines)} PWL lines for {pin}"
    line = lines[0]
    assert line.endswith("]"), f"PWL line for {pin} is not closed: {line}"
    numbers = [float(word) for word in line[len(prefix):-1].split()]
    assert numbers and len(numbers) % 2 == 0, f"PWL line for {pin} holds no time and voltage pairs: {line}"
    return numbers[0::2], numbers[1::2]


def crossings(times: list[float], volts: list[float], vdd: float) -> list[tuple[float, str]]:
    """Time and direction ("rise" or "fall") of every pass of a drive through half the supply.

    The ramps of the driver waveform carry a point at exactly VDD/2, and the pass is timed there. A drive
    that touches VDD/2 and turns back does not pass.
    """
    half = vdd / 2
    assert volts[0] != half, "the drive starts at VDD/2, so its first level is unknown"
    found = []
    above = volts[0] > half
    reached = None
    for k in range(1, len(times)):
        if volts[k] == half:
            reached = times[k] if reached is None else reached
            continue
        if (volts[k] > half) != above:
            if reached is None:
                fraction = (half - volts[k - 1]) / (volts[k] - volts[k - 1])
                reached = times[k - 1] + (times[k] - times[k - 1]) * fraction
            found.append((reached, "fall" if above else "rise"))
            above = not above
        reached = None
    return found
