#!/usr/bin/env python3
# =============================================================================
# offset_trip.py            Input-referred offset from two reference searches
# =============================================================================

import bisect
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from terminal_stress import StressError, read_raw

MAX_GRID_MV = 0.25
SETTING_KEYS = ("vdd", "vref", "calstep", "decisions", "searches")


class OffsetError(Exception):
    pass


# -----------------------------------------------------------------------------
# Deck record
# -----------------------------------------------------------------------------

def read_setting(path):
    """Return the deck's supply, reference, calibration step and search shape."""
    setting = {}
    with open(path) as record:
        for line in record:
            fields = line.split()
            if len(fields) != 2:
                raise OffsetError(f"garbled line in {path}: {line.strip()}")
            setting[fields[0]] = float(fields[1])
    missing = [key for key in SETTING_KEYS if key not in setting]
    if missing:
        raise OffsetError(f"{path} lacks {', '.join(missing)}")
    if (setting["vdd"] <= 0 or setting["calstep"] <= 0 or setting["searches"] < 1
            or setting["decisions"] < 2 * setting["searches"]
            or setting["decisions"] % setting["searches"]):
        raise OffsetError(f"{path} holds an impossible setting")
    return setting


# -----------------------------------------------------------------------------
# Waveforms
# -----------------------------------------------------------------------------

def value_at(time, wave, instant):
    index = bisect.bisect_left(time, instant)
    if index <= 0:
        return wave[0]
    if index >= len(time):
        return wave[-1]
    span = time[index] - time[index - 1]
    if span <= 0:
        return wave[index]
    weight = (instant - time[index - 1]) / span
    return wave[index - 1] + weight * (wave[index] - wave[index - 1])


def crossings(time, wave, level, rising):
    found = []
    for index in range(1, len(time)):
        before, after = wave[index - 1] - level, wave[index] - level
        if (rising and before < 0 <= after) or (not rising and before >= 0 > after):
            weight = before / (before - after)
            found.append(time[index - 1] + weight * (time[index] - time[index - 1]))
    return found


def conversions(vectors, vdd):
    """Return one list of (reference, CMPP above CMPN) per conversion.

    A decision reads the reference at the latch's rising edge and the
    comparator output at its falling edge. A gap of more than twice the
    shortest latch period starts a new conversion."""
    for name in ("time", "v(latch)", "v(comp)", "v(vref_dac)"):
        if not vectors.get(name):
            raise OffsetError(f"no vector {name}")
    time = vectors["time"]
    latch, comp, reference = vectors["v(latch)"], vectors["v(comp)"], vectors["v(vref_dac)"]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise OffsetError("time runs backwards")

    rises = crossings(time, latch, vdd / 2, True)
    falls = crossings(time, latch, vdd / 2, False)
    if len(rises) < 2:
        raise OffsetError(f"{len(rises)} latch edges")
    if len(falls) != len(rises) or any(fall <= rise for rise, fall in zip(rises, falls)):
        raise OffsetError("a latch pulse has no falling edge")

    period = min(later - earlier for earlier, later in zip(rises, rises[1:]))
    found = [[]]
    for index, (rise, fall) in enumerate(zip(rises, falls)):
        if index and rise - rises[index - 1] > 2 * period:
            found.append([])
        level = value_at(time, comp, fall)
        if 0.2 * vdd < level < 0.8 * vdd:
            raise OffsetError(f"undecided comparator, {level:.3f} V at {fall * 1e9:.2f} ns")
        found[-1].append((value_at(time, reference, rise), level > vdd / 2))
    return found


# -----------------------------------------------------------------------------
# Trip and offset
# -----------------------------------------------------------------------------

def trip(decisions):
    """Return (midpoint, width) of the reference interval that holds the trip."""
    below = [reference for reference, high in decisions if not high]
    above = [reference for reference, high in decisions if high]
    if not below or not above:
        raise OffsetError("a search did not bracket the comparator trip")
    low, high = max(below), min(above)
    if low >= high:
        raise OffsetError(f"decisions disagree between {low * 1e3:.3f} and {high * 1e3:.3f} mV")
    return (low + high) / 2, high - low


def offset(setting, found):
    """Return the offset and its grid at the input, in volts, and each search's trips.

    A conversion's decisions are dealt in turn to its interleaved searches.
    The offset is the mean of the searches' offsets, each referred to the
    input by its own trip shift, and the grid is the widest search's."""
    count, searches = int(setting["decisions"]), int(setting["searches"])
    if len(found) != 2 or any(len(decisions) != count for decisions in found):
        raise OffsetError(f"conversions of {[len(decisions) for decisions in found]} decisions, "
                          f"two of {count} expected")
    offsets, grids, trips = [], [], []
    for search in range(searches):
        zero, zero_width = trip(found[0][search::searches])
        stepped, _ = trip(found[1][search::searches])
        if zero - stepped <= 0:
            raise OffsetError("the calibration step did not lower the trip")
        gain = (zero - stepped) / setting["calstep"]
        offsets.append((zero - setting["vref"]) / gain)
        grids.append(zero_width / gain)
        trips.append((zero, stepped))
    return sum(offsets) / searches, max(grids), trips


def main(arguments):
    folder = arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        setting = read_setting(os.path.join(folder, "offset.txt"))
        vectors = read_raw(os.path.join(folder, "offset.raw"))
        value, grid, trips = offset(setting, conversions(vectors, setting["vdd"]))
    except (OSError, ValueError, StressError, OffsetError) as error:
        print(f"offset not measured: {error}", file=sys.stderr)
        return 1
    if grid * 1e3 > MAX_GRID_MV:
        print(f"offset not measured: grid {grid * 1e3:.3f} mV at the input", file=sys.stderr)
        return 1
    for number, (zero, stepped) in enumerate(trips):
        print(f"search {number}: reference trip at zero input {zero * 1e3:.3f} mV, "
              f"with calibration step {stepped * 1e3:.3f} mV")
    print(f"grid {grid * 1e3:.3f} mV at the input")
    print(f"offset_mv = {value * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
