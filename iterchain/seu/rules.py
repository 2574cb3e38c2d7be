# =============================================================================
# rules.py          hit pulse, flip rule and bench counts
# =============================================================================

# Hit pulse
Q_SPEC    = 100e-15
TAU_RISE  = 5e-12
TAU_FALL  = 50e-12

# Flip rule
MARGIN    = 0.10
SETTLE    = 2e-9
HOLD_TIME = 100e-9


def amplitude(charge):
    """Peak of the difference of exponentials that carries charge (A)."""
    return charge / (TAU_FALL - TAU_RISE)


def off_rail(voltage, level, vdd):
    if level:
        return voltage < (1 - MARGIN) * vdd
    return voltage > MARGIN * vdd


def flipped(nodes, levels, output, value, vdd):
    """True when a storage node has left its rail or the output has changed.

    nodes and levels are the voltages and stored levels of the storage nodes,
    output and value the output voltage and its stored value.
    """
    if len(nodes) != len(levels):
        raise ValueError("one level for each storage node")
    if any(off_rail(voltage, level, vdd) for voltage, level in zip(nodes, levels)):
        return True
    return (output > vdd / 2) != bool(value)


def pair_misses(results):
    """Pair hits that left the cell as it was."""
    return sum(1 for result in results if not result)


def time_past_middle(times, voltages, value, vdd):
    """Time that the output spends on the far side of VDD/2 (s)."""
    middle = vdd / 2
    past = [(voltage < middle) if value else (voltage > middle) for voltage in voltages]
    total = 0.0
    for index in range(1, len(times)):
        t0, t1 = times[index - 1], times[index]
        v0, v1 = voltages[index - 1], voltages[index]
        if past[index - 1] and past[index]:
            total += t1 - t0
        elif past[index - 1] != past[index]:
            crossing = t0 + (middle - v0) * (t1 - t0) / (v1 - v0)
            total += (t1 - crossing) if past[index] else (crossing - t0)
    return total
