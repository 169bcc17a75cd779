# ------------------------------------------------------------------
# measures.py    Waveform measurements of the pulsed column
# ------------------------------------------------------------------

import math


class MeasureError(Exception):
    pass


# Waveforms

def checked(wave, name="wave"):
    if wave is None or len(wave) != 2:
        raise MeasureError(f"{name}: not a pair of times and values")
    times, values = wave
    if len(times) != len(values):
        raise MeasureError(f"{name}: {len(times)} times against {len(values)} values")
    if len(times) < 2:
        raise MeasureError(f"{name}: fewer than two points")
    for value in list(times) + list(values):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{name}: value {value!r} is not a finite number")
    for before, after in zip(times, times[1:]):
        if after < before:
            raise MeasureError(f"{name}: time runs backwards at {after:g}")
    return times, values


def crossing(wave, level, rising, start=None, name="wave"):
    times, values = checked(wave, name)
    for index in range(1, len(times)):
        if start is not None and times[index] < start:
            continue
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            moment = times[index - 1] + (level - before) * (times[index] - times[index - 1]) / (after - before)
            if start is None or moment >= start:
                return moment
    sense = "rise" if rising else "fall"
    raise MeasureError(f"{name}: no {sense} through {level:g} after {start}")


def value_at(wave, moment, name="wave"):
    times, values = checked(wave, name)
    if not times[0] <= moment <= times[-1]:
        raise MeasureError(f"{name}: {moment:g} lies outside the waveform")
    for index in range(1, len(times)):
        if times[index] >= moment:
            span = times[index] - times[index - 1]
            if span == 0:
                return values[index]
            share = (moment - times[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def extreme(wave, start, stop, highest, name="wave"):
    times, values = checked(wave, name)
    inside = [value for moment, value in zip(times, values) if start <= moment <= stop]
    if not inside:
        raise MeasureError(f"{name}: no point between {start:g} and {stop:g}")
    return max(inside) if highest else min(inside)


def integral(wave, start, stop, name="wave"):
    times, values = checked(wave, name)
    if start < times[0] or stop > times[-1] or stop <= start:
        raise MeasureError(f"{name}: cannot integrate from {start:g} to {stop:g}")
    total = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], stop)
        if right <= left:
            continue
        total += (right - left) * (value_at(wave, left, name) + value_at(wave, right, name)) / 2
    return total


# Pulse pair

def pulse(p, pb, vdd, start):
    # Edges at 50% of the supply: P high pulse and PB low pulse after start
    half = vdd / 2
    p_rise = crossing(p, half, True, start, "P")
    p_fall = crossing(p, half, False, p_rise, "P")
    pb_fall = crossing(pb, half, False, start, "PB")
    pb_rise = crossing(pb, half, True, pb_fall, "PB")
    return {"p_rise": p_rise, "p_fall": p_fall, "pb_fall": pb_fall, "pb_rise": pb_rise,
            "p_width": p_fall - p_rise, "pb_width": pb_rise - pb_fall,
            "open": min(p_rise, pb_fall), "close": max(p_fall, pb_rise),
            # Skew is PB less P, so a positive skew means PB is late
            "start_skew": pb_fall - p_rise, "end_skew": pb_rise - p_fall,
            "p_peak": extreme(p, p_rise, p_fall, True, "P"),
            "pb_lowest": extreme(pb, pb_fall, pb_rise, False, "PB")}


def narrower(edges):
    return min(edges["p_width"], edges["pb_width"])


def wider(edges):
    return max(edges["p_width"], edges["pb_width"])


def worst_skew(edges):
    return max(abs(edges["start_skew"]), abs(edges["end_skew"]))


def swing(edges, vdd):
    # Fractions of the supply reached by P and left on PB
    return edges["p_peak"] / vdd, edges["pb_lowest"] / vdd


def edge_times(wave, vdd, start, high, name="wave"):
    # 10% to 90% times of the leading and trailing edge of one pulse, taken
    # on its own swing so that a pulse short of the rail still has edges
    half = vdd / 2
    middle = crossing(wave, half, high, start, name)
    back = crossing(wave, half, not high, middle, name)
    top = extreme(wave, middle, back, high, name)
    swing = top if high else vdd - top
    if swing < half:
        raise MeasureError(f"{name}: pulse swing {swing:g} is below half the supply")
    if high:
        low_level, high_level = 0.1 * swing, 0.9 * swing
    else:
        low_level, high_level = vdd - 0.9 * swing, vdd - 0.1 * swing
    if high:
        lead = crossing(wave, high_level, True, start, name) - crossing(wave, low_level, True, start, name)
        end = crossing(wave, high_level, False, middle, name)
        trail = crossing(wave, low_level, False, end, name) - end
    else:
        lead = crossing(wave, low_level, False, start, name) - crossing(wave, high_level, False, start, name)
        end = crossing(wave, low_level, True, middle, name)
        trail = crossing(wave, high_level, True, end, name) - end
    return lead, trail


# Latch

def written(q, vdd, value, moment, name="Q"):
    # Within a tenth of the supply of the value's rail
    level = value_at(q, moment, name)
    return abs(level - value * vdd) <= 0.1 * vdd


def kept(q, vdd, value, start, stop, name="Q"):
    # The stored value must hold at the end and never pass mid-supply
    if not written(q, vdd, value, stop, name):
        return False
    if value:
        return extreme(q, start, stop, False, name) > vdd / 2
    return extreme(q, start, stop, True, name) < vdd / 2


def p_to_q(q, vdd, edges, rising, name="Q"):
    return crossing(q, vdd / 2, rising, edges["open"], name) - edges["open"]


def loop_room(p_to_q_fastest, adder_fastest, width, skew, hold):
    for value in (p_to_q_fastest, adder_fastest, width, skew, hold):
        if value is None or not math.isfinite(value):
            raise MeasureError(f"loop room: {value!r} is not a figure")
    if width <= 0:
        raise MeasureError(f"loop room: pulse width {width:g} is not positive")
    return p_to_q_fastest + adder_fastest - (width + skew + hold)


def worst_room(rooms):
    # rooms maps a latch to its room, and the least room binds
    if not rooms:
        raise MeasureError("loop room: no latch")
    latch = min(rooms, key=lambda key: (rooms[key], str(key)))
    return latch, rooms[latch]


# Energy

def energy(currents, vdd, start, stop, cycles):
    # Sum of supply energies per cycle. Supply currents flow out of the
    # positive terminal, so a drawn charge integrates negative.
    if cycles < 1:
        raise MeasureError("energy: no cycle")
    total = 0.0
    for name, wave in currents.items():
        total += -vdd * integral(wave, start, stop, name)
    return total / cycles


# Searches

def largest_passing(points):
    # points are (value, passed). The largest value below every failure.
    if not points:
        raise MeasureError("sweep: no point")
    ordered = sorted(points)
    if not ordered[0][1]:
        raise MeasureError(f"sweep: the least value {ordered[0][0]:g} fails")
    best = None
    for value, passed in ordered:
        if not passed:
            break
        best = value
    return best


def bisect_together(trial, passing, failing, resolution, steps):
    # Several bisections in step. trial takes a value for every key and
    # returns whether each passed.
    if resolution <= 0 or steps < 1:
        raise MeasureError("bisect: resolution and steps must be positive")
    if not passing or set(passing) != set(failing):
        raise MeasureError("bisect: passing and failing bounds name different keys")
    passing, failing = dict(passing), dict(failing)
    for key, verdict in trial(passing).items():
        if not verdict:
            raise MeasureError(f"bisect: {key} does not pass at {passing[key]:g}")
    for key, verdict in trial(failing).items():
        if verdict:
            raise MeasureError(f"bisect: {key} does not fail at {failing[key]:g}")
    for _ in range(steps):
        open_keys = [key for key in passing if abs(passing[key] - failing[key]) > resolution]
        if not open_keys:
            return passing
        middle = {key: (passing[key] + failing[key]) / 2 for key in passing}
        verdicts = trial(middle)
        for key in open_keys:
            if verdicts[key]:
                passing[key] = middle[key]
            else:
                failing[key] = middle[key]
    still = [key for key in passing if abs(passing[key] - failing[key]) > resolution]
    if still:
        raise MeasureError(f"bisect: {steps} steps left {still[0]} open")
    return passing


def far_passes(edges, wrote, narrowest, vdd, margin, swing_limit):
    # Write of both values, width margin and swing of P and PB
    peak, lowest = swing(edges, vdd)
    return (all(wrote) and narrower(edges) >= margin * narrowest
            and peak >= swing_limit and lowest <= 1 - swing_limit)
