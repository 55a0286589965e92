from dataclasses import dataclass
from pathlib import Path

import numpy as np

RAW = "decisions.raw"
RAW_VECTORS = [
    "v(xadc.strobe)", "v(xadc.xcmp.top_p)", "v(xadc.xcmp.top_n)", "v(xadc.xcmp.latch_p)", "v(xadc.xcmp.latch_n)",
    "v(xadc.d)", "v(xadc.db)", "v(xadc.int_reset)", "v(ready)", "i(vdda)",
]

# trip point at the latch input from the clock_comparator bench (trip_mv, schematic, each corner, 2026-12-24)
DESIGNED_TRIP_MV = {"tt": 2.18, "ss_cold": 1.57, "ff_hot": 3.81}

# no verdict on an input closer than this to the trip point
GUARD = 1e-3

# share of the supply within which d and db count as at a rail
RAIL_SHARE = 0.1

# the latch is read at the last point with the strobe above this share of the supply
STROBE_HIGH = 0.9

# and its input where the strobe first rises through this share
STROBE_START = 0.1


class RecordError(Exception):
    """The record can't give its figures: it is missing, cut short or garbled."""


@dataclass
class Decisions:
    strobes: int = 0
    judged: int = 0
    wrong: int = 0
    mid_level: int = 0


def read_raw(path):
    """{vector name: values} of a binary ngspice raw file with one real plot, time first."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no raw file at {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RecordError(f"{path} has no binary section")

    # header
    fields = {}
    entries = []
    lines = data[:marker].decode("ascii", errors="replace").split("\n")
    for number, line in enumerate(lines):
        if line.strip() == "Variables:":
            entries = [entry.split() for entry in lines[number + 1:] if entry.strip()]
            break
        key, colon, value = line.partition(":")
        if colon:
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RecordError(f"{path} has no readable count of variables and points") from None
    if fields.get("Flags") != "real":
        raise RecordError(f"{path} is not real data (flags {fields.get('Flags')!r})")
    if len(entries) != count or any(len(entry) < 3 or entry[0] != str(index) for index, entry in enumerate(entries)):
        raise RecordError(f"{path} lists {len(entries)} readable variables in its header, and its count is {count}")
    names = [entry[1].lower() for entry in entries]
    if names[0] != "time":
        raise RecordError(f"{path} does not start with time")
    if points < 2:
        raise RecordError(f"{path} holds {points} points")

    # values
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != points * count * 8:
        raise RecordError(f"{path} holds {len(body)} bytes of values, and {points} points of {count} variables take {points * count * 8}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise RecordError(f"{path} holds a value that is not finite")
    if np.any(np.diff(values[:, 0]) <= 0):
        raise RecordError(f"{path} has time points out of order")
    return dict(zip(names, values.T.copy()))


def vector(raw, name):
    if name not in raw:
        raise RecordError(f"the raw file has no vector {name}")
    return raw[name]


def crossings(values, level, rising):
    """(k, fraction): values cross level between points k - 1 and k, at that fraction of the step."""
    above = values >= level
    if rising:
        found = np.flatnonzero(~above[:-1] & above[1:]) + 1
    else:
        found = np.flatnonzero(above[:-1] & ~above[1:]) + 1
    fraction = (level - values[found - 1]) / (values[found] - values[found - 1])
    return found, fraction


def at_crossing(values, index, fraction):
    return values[index - 1] + fraction * (values[index] - values[index - 1])


def complementary(d, db, supply):
    """True when d and db are each near a rail, and on opposite ones."""
    high = [level > (1 - RAIL_SHARE) * supply for level in (d, db)]
    low = [level < RAIL_SHARE * supply for level in (d, db)]
    return all(is_high or is_low for is_high, is_low in zip(high, low)) and high[0] != high[1]


def designed_trip(corner):
    """Trip point in volts at the comparator's inputs."""
    if corner not in DESIGNED_TRIP_MV:
        raise RecordError(f"no designed comparator trip point for corner {corner}")
    return DESIGNED_TRIP_MV[corner] * 1e-3


def count_decisions(raw, analog_supply, trip):
    """Decisions of every strobe that ends inside the raw file, judged against the trip point in volts."""
    strobe = vector(raw, "v(xadc.strobe)")
    latch_input = vector(raw, "v(xadc.xcmp.top_p)") - vector(raw, "v(xadc.xcmp.top_n)")
    latch_p = vector(raw, "v(xadc.xcmp.latch_p)")
    latch_n = vector(raw, "v(xadc.xcmp.latch_n)")
    d = vector(raw, "v(xadc.d)")
    db = vector(raw, "v(xadc.db)")

    rises, rise_fractions = crossings(strobe, analog_supply / 2, rising=True)
    falls, _ = crossings(strobe, analog_supply / 2, rising=False)

    # the input is read as the strobe starts, before the latch's own kickback moves it
    starts, start_fractions = crossings(strobe, STROBE_START * analog_supply, rising=True)
    if not rises.size:
        raise RecordError("the strobe never rises in the raw file")

    counts = Decisions()
    for number, (rise, fraction) in enumerate(zip(rises, rise_fractions)):
        later = falls[falls > rise]
        if not later.size:
            break
        fall = later[0]
        counts.strobes += 1

        # decision at the end of the strobe
        high = np.flatnonzero(strobe[rise:fall] > STROBE_HIGH * analog_supply)
        if not high.size:
            raise RecordError(f"the strobe that rises at point {rise} stays below {STROBE_HIGH:.0%} of the supply")
        read = rise + high[-1]
        decision = bool(latch_n[read] < latch_p[read])
        start = np.flatnonzero(starts <= rise)
        if not start.size:
            raise RecordError(f"the strobe that rises at point {rise} has no start below {STROBE_START:.0%} of the supply")
        margin = at_crossing(latch_input, starts[start[-1]], start_fractions[start[-1]]) - trip
        if abs(margin) >= GUARD:
            counts.judged += 1
            counts.wrong += int(decision != bool(margin > 0))

        # SR latch outputs once settled
        if number + 1 < rises.size:
            settled = (rises[number + 1], rise_fractions[number + 1])
            levels = at_crossing(d, *settled), at_crossing(db, *settled)
        else:
            levels = d[-1], db[-1]
        if not complementary(*levels, analog_supply):
            counts.mid_level += 1

    if not counts.strobes:
        raise RecordError("no strobe ends inside the raw file")
    return counts


def converting_current(raw, logic_supply):
    """Mean VDDA current in uA from the first fall of int_reset to the next rise of READY."""
    time = vector(raw, "time")
    current = vector(raw, "i(vdda)")

    falls = at_crossing(time, *crossings(vector(raw, "v(xadc.int_reset)"), logic_supply / 2, rising=False))
    if not falls.size:
        raise RecordError("int_reset never falls in the raw file")
    start = falls[0]
    rises = at_crossing(time, *crossings(vector(raw, "v(ready)"), logic_supply / 2, rising=True))
    if not np.any(rises > start):
        raise RecordError("READY never rises after int_reset falls in the raw file")
    end = rises[rises > start][0]

    # trapezoids between the two crossings
    inside = (time > start) & (time < end)
    times = np.concatenate([[start], time[inside], [end]])
    currents = np.interp(times, time, current)
    charge = np.sum(np.diff(times) * (currents[1:] + currents[:-1]) / 2)
    return -charge / (end - start) * 1e6


def decision_figures(raw, corner, analog_supply):
    """The decision figures that the convert and mid_scale benches print."""
    counts = count_decisions(raw, analog_supply, designed_trip(corner))
    return {"wrong_decisions": counts.wrong, "mid_level_decisions": counts.mid_level, "strobes": counts.strobes}
