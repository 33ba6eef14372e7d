"""Fit of the real-number model's trips and delay law to transistor runs."""

import math

from run_deck import BenchError

EDGE_NS = 1.0     # edge of the rail step
START_V = 0.050   # start of the step before the trip that it crosses
FIT_OVERDRIVES = (0.005, 0.020, 0.050)


def ramp_integral(time, slope, knee):
    """Integral of max(slope*t + knee, 0) from 0 to time (V ns)."""
    start = max(0.0, -knee / slope)
    if time <= start:
        return 0.0
    span = time - start
    return slope * span * span / 2 + (slope * start + knee) * span


def model_delay(overdrive, fixed, charge, knee):
    """Delay of the model from the middle of the bench's edge, as uvmon_model.sv integrates it (ns).

    The rail moves linearly from START_V before the trip to overdrive past it in EDGE_NS, falling through
    the undervoltage trip or rising through the overvoltage one. The slow node integrates
    max(v_od + knee, 0) from the crossing, and the flag follows fixed ns after the integral reaches
    charge. Infinite where the final drive is not positive.
    """
    slope = (START_V + overdrive) / EDGE_NS
    remaining = EDGE_NS * overdrive / (START_V + overdrive)
    crossing = EDGE_NS - remaining
    in_ramp = ramp_integral(remaining, slope, knee)
    if in_ramp >= charge:
        low, high = 0.0, remaining
        for _ in range(200):
            middle = (low + high) / 2
            low, high = (middle, high) if ramp_integral(middle, slope, knee) < charge else (low, middle)
        reached = crossing + high
    else:
        drive = overdrive + knee
        if drive <= 0:
            return math.inf
        reached = EDGE_NS + (charge - in_ramp) / drive
    return reached + fixed - EDGE_NS / 2


def fit_delay(delays):
    """t0, k and v_knee from the delays (ns) at the three overdrives of FIT_OVERDRIVES (V).

    For a given knee the delay is linear in t0 and k, so both follow from the outer two points, and
    the knee is bisected until the middle point agrees.
    """
    if sorted(delays) != sorted(FIT_OVERDRIVES):
        raise BenchError(f"the delay fit needs the overdrives {FIT_OVERDRIVES}, got {sorted(delays)}")
    for overdrive, delay in delays.items():
        if not isinstance(delay, (int, float)) or not math.isfinite(delay) or delay <= 0:
            raise BenchError(f"delay at {overdrive * 1e3:g} mV is not a positive number: {delay}")
    low_od, middle_od, high_od = FIT_OVERDRIVES
    if not delays[low_od] > delays[middle_od] > delays[high_od]:
        raise BenchError("the delays do not fall as the overdrive rises: "
                         + ", ".join(f"{delays[od]:.4g} ns" for od in FIT_OVERDRIVES))

    def solve(knee):
        # delay = fixed + EDGE_NS/2 + (charge - ramp_part)/(od + knee) - ramp_start_part, per point
        rows = []
        for overdrive in (low_od, high_od):
            slope = (START_V + overdrive) / EDGE_NS
            remaining = EDGE_NS * overdrive / (START_V + overdrive)
            drive = overdrive + knee
            offset = EDGE_NS / 2 - ramp_integral(remaining, slope, knee) / drive
            rows.append((1.0 / drive, offset, delays[overdrive]))
        (a1, b1, d1), (a2, b2, d2) = rows
        charge = ((d1 - b1) - (d2 - b2)) / (a1 - a2)
        fixed = d1 - b1 - a1 * charge
        return fixed, charge

    def residual(knee):
        fixed, charge = solve(knee)
        return model_delay(middle_od, fixed, charge, knee) - delays[middle_od]

    knees = [-low_od + low_od * 1e-3 * 1.5 ** step for step in range(40)]
    knees = sorted(set(knees + [0.0]))
    values = [residual(knee) for knee in knees]
    roots = [(knee, knee) for knee, value in zip(knees, values) if value == 0]
    roots += [(knees[i], knees[i + 1]) for i in range(len(knees) - 1)
              if math.isfinite(values[i]) and math.isfinite(values[i + 1]) and values[i] * values[i + 1] < 0]
    if len(roots) != 1:
        raise BenchError(f"the delays fit t0 + k/(v_od + v_knee) in {len(roots)} ways, not one")
    low, high = roots[0]
    for _ in range(200):
        middle = (low + high) / 2
        if residual(low) * residual(middle) <= 0:
            high = middle
        else:
            low = middle
    knee = (low + high) / 2
    fixed, charge = solve(knee)
    if charge <= 0 or fixed < 0:
        raise BenchError(f"the delay law has no physical fit: t0 {fixed:.4g} ns, k {charge:.4g} V ns")
    for overdrive in FIT_OVERDRIVES:
        if abs(model_delay(overdrive, fixed, charge, knee) - delays[overdrive]) > 1e-6 * delays[overdrive]:
            raise BenchError(f"the delay fit misses its own point at {overdrive * 1e3:g} mV")
    return fixed, charge, knee


def trip_curve(trips, kind):
    """Center, step and bow of center - step*(code - 16) + bow*(code - 16)^2 through codes 0, 16 and 31 (V).

    A higher code taps the string lower, so the curve must fall at every code in both channels.
    """
    if sorted(trips) != [0, 16, 31]:
        raise BenchError(f"the trip fit needs the {kind} trips at codes 0, 16 and 31, got {sorted(trips)}")
    center = trips[16]
    above, below = trips[0] - center, trips[31] - center
    step = (225 * above - 256 * below) / (16 * 225 + 15 * 256)
    bow = (above - 16 * step) / 256
    if min(step - 2 * bow * (code - 16) for code in (0, 31)) <= 0:
        raise BenchError(f"the {kind} trip does not fall at every code: {trips}")
    return center, step, bow


def rail_voltages(trips):
    for value in trips:
        if not isinstance(value, (int, float)) or not 0.5 < value < 1.5:
            raise BenchError(f"trip {value} is not a rail voltage")


def fit_trips(falling, rising_16):
    """Undervoltage trip curve and hysteresis from the falling trips at codes 0, 16 and 31 and the rising
    trip at 16 (V). The rising trip must lie above the falling one."""
    rail_voltages([*falling.values(), rising_16])
    center, step, bow = trip_curve(falling, "falling")
    hysteresis = rising_16 - falling[16]
    if hysteresis <= 0:
        raise BenchError(f"the rising trip {rising_16} V is not above the falling trip {falling[16]} V")
    return center, step, bow, hysteresis


def fit_ov_trips(rising, falling_16):
    """Overvoltage trip curve and hysteresis from the rising trips at codes 0, 16 and 31 and the falling
    trip at 16 (V). The falling trip must lie below the rising one."""
    rail_voltages([*rising.values(), falling_16])
    center, step, bow = trip_curve(rising, "rising")
    hysteresis = rising[16] - falling_16
    if hysteresis <= 0:
        raise BenchError(f"the falling trip {falling_16} V is not below the rising trip {rising[16]} V")
    return center, step, bow, hysteresis


def falling_trip(code, center, step, bow):
    """The model's falling trip at a code (V), as uvmon_model.sv gives it. The overvoltage rising trip
    follows the same curve."""
    return center - step * (code - 16) + bow * (code - 16) ** 2
