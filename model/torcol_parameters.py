# =============================================================================
# torcol_parameters.py      Model parameters and transfer figures from records
# =============================================================================

import math

GRID = 0.1e-9
LSB_MV = 2.0
CODES = 32


class RecordError(Exception):
    pass


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

def read_record(path, names):
    """Columns of an ngspice wrdata file (single scale, vector names)."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise RecordError(f"{path} has no vector names")
    missing = [name for name in names if name not in header]
    if missing:
        raise RecordError(f"{path} lacks {', '.join(missing)}")
    columns = {name: [] for name in ["time", *names]}
    index = {name: header.index(name) for name in columns}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header):
            raise RecordError(f"{path} line {number} has {len(fields)} fields")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path} line {number} is not numeric")
        for name in columns:
            columns[name].append(values[index[name]])
    if len(columns["time"]) < 2:
        raise RecordError(f"{path} holds no samples")
    return columns


def at(record, name, time):
    """Sample of a column on the record's regular grid."""
    times = record["time"]
    step = times[1] - times[0]
    index = int(round((time - times[0]) / step))
    if index < 0 or index >= len(times):
        raise RecordError(f"{time:.4g} s lies outside the record")
    return record[name][index]


def difference(record, positive, negative, time):
    return at(record, positive, time) - at(record, negative, time)


# -----------------------------------------------------------------------------
# Core gain, memory, division and offset
# -----------------------------------------------------------------------------

def conversion_levels(record, start):
    """Column step, OTA output step and frozen comparator node of one conversion."""
    column = at(record, "v(col)", start + 89.5e-9) - at(record, "v(col)", start + 19.5e-9)
    output = (difference(record, "v(xcds.out_p)", "v(xcds.out_n)", start + 89.5e-9)
              - difference(record, "v(xcds.out_p)", "v(xcds.out_n)", start + 29.5e-9))
    node = difference(record, "v(cmpp)", "v(cmpn)", start + 99.5e-9)
    return column, output, node


def gain_memory_division_offset(first, second, third):
    """GAIN, MEMORY, DIVISION and OFFSET from three conversions' (column, output, node).

    Each conversion's OTA output falls short by MEMORY times the output of
    the conversion before it. The first conversion follows a long AZ and so
    has no output before it. The third repeats the second's column step, so
    the two differ by the memory alone.
    """
    (column_0, output_0, node_0), (column_1, output_1, node_1), (column_2, output_2, _) = (
        first, second, third)
    if abs(column_1 - column_0) < 1e-3:
        raise RecordError("the first two column steps are less than 1 mV apart")
    if abs(output_1 - output_0) < 1e-3:
        raise RecordError("the OTA output did not move between the first two conversions")
    if abs(column_2 - column_1) > 0.1 * abs(column_1 - column_0):
        raise RecordError("the third column step does not repeat the second")
    # G (c1 - c0) - M o0 = o1 - o0 and G (c2 - c1) - M (o1 - o0) = o2 - o1
    a, b, c = column_1 - column_0, -output_0, output_1 - output_0
    d, e, f = column_2 - column_1, -(output_1 - output_0), output_2 - output_1
    determinant = a * e - b * d
    gain = (c * e - b * f) / determinant
    memory = (a * f - c * d) / determinant
    division = (node_1 - node_0) / (output_1 - output_0)
    offset = node_0 - gain * division * column_0
    return gain, memory, division, offset


# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------

def time_constant(times, values, step_time, end_time):
    """Time from a step to 1 - 1/e of its final move, first-order reading."""
    before = [v for t, v in zip(times, values) if t <= step_time]
    after = [(t, v) for t, v in zip(times, values) if step_time < t <= end_time]
    if not before or len(after) < 2:
        raise RecordError("the step lies outside the record")
    start = before[-1]
    final = after[-1][1]
    move = final - start
    if abs(move) < 1e-6:
        raise RecordError("the output did not move after the step")
    target = 1 - math.exp(-1)
    previous_time, previous_fraction = step_time, 0.0
    for t, v in after:
        fraction = (v - start) / move
        if fraction >= target:
            share = (target - previous_fraction) / (fraction - previous_fraction)
            return previous_time + share * (t - previous_time) - step_time
        previous_time, previous_fraction = t, fraction
    raise RecordError("the output never reached 1 - 1/e of its move")


# -----------------------------------------------------------------------------
# DAC bit steps
# -----------------------------------------------------------------------------

def bit_steps(record, edges):
    """Comparator node step at each bit edge, from 1 ns before to 15 ns after."""
    steps = []
    for edge in edges:
        before = difference(record, "v(cmpp)", "v(cmpn)", edge - 1e-9)
        after = difference(record, "v(cmpp)", "v(cmpn)", edge + 15e-9)
        steps.append(after - before)
    return steps


# -----------------------------------------------------------------------------
# Wake
# -----------------------------------------------------------------------------

def wake_time(record, names, power_time, final_time, fraction, slot=10e-9):
    """Time from power-on until every named node stays within a fraction of its final value.

    Nodes are read in the middle of each clock slot, clear of the kicks at the
    phase edges. The final value is the mean of the reads in the last 40 ns,
    one CMFB period.
    """
    count = int((final_time - power_time) / slot)
    if count < 8:
        raise RecordError("fewer than eight clock slots before the reading")
    reads = [power_time + slot / 2 + k * slot for k in range(count)]
    last_out = power_time
    for name in names:
        values = [at(record, name, t) for t in reads]
        final = sum(values[-4:]) / 4
        for t, value in zip(reads, values):
            if abs(value - final) > fraction * abs(final):
                last_out = max(last_out, t + slot / 2)
    if last_out >= final_time - 50e-9:
        raise RecordError("the bias had not settled 50 ns before the reading")
    return last_out - power_time


# -----------------------------------------------------------------------------
# Transfer figures
# -----------------------------------------------------------------------------

def dnl(codes, per_code):
    """Largest |DNL| in LSB of a uniform ramp with per_code inputs to a code width."""
    if len(codes) != per_code * CODES:
        raise RecordError(f"{len(codes)} codes for a ramp of {per_code * CODES}")
    if any(code < 0 or code >= CODES for code in codes):
        raise RecordError("the ramp holds an invalid conversion")
    counts = [0] * CODES
    for code in codes:
        counts[code] += 1
    return max(abs(counts[code] / per_code - 1) for code in range(1, CODES - 1))


def transitions(inputs, codes):
    """Transition levels in mV of codes 1 to 31 on a rising ramp.

    Each level lies midway between the last input below the code and the
    first at or above it, so it carries half an input step of uncertainty.
    A code that the ramp never reaches has no level.
    """
    if len(inputs) != len(codes) or len(inputs) < 2:
        raise RecordError(f"{len(inputs)} inputs against {len(codes)} codes")
    if any(b <= a for a, b in zip(inputs, inputs[1:])):
        raise RecordError("the ramp inputs do not rise")
    if any(code < 0 or code >= CODES for code in codes):
        raise RecordError("the ramp holds an invalid conversion")
    levels = {}
    for code in range(1, CODES):
        for index, found in enumerate(codes):
            if found >= code:
                if index > 0:
                    levels[code] = (inputs[index - 1] + inputs[index]) / 2
                break
    return levels


def linearity(levels):
    """Offset error, gain error at full scale and INL, in LSB, of the best-fit line.

    The line is the least-squares fit of the transition levels against their
    codes. Both errors count positive where the channel reads high. The
    offset error is the input that the line lacks at code 0, where the ideal
    line passes through zero. The gain error is the deviation of the line's
    codes per LSB from one, over the 32 codes of full scale. The INL is the
    largest distance of a transition from the line.
    """
    if len(levels) < CODES // 2:
        raise RecordError(f"only {len(levels)} of {CODES - 1} transitions")
    codes = sorted(levels)
    count = len(codes)
    mean_code = sum(codes) / count
    mean_level = sum(levels[code] for code in codes) / count
    spread = sum((code - mean_code) ** 2 for code in codes)
    slope = sum((code - mean_code) * (levels[code] - mean_level) for code in codes) / spread
    intercept = mean_level - slope * mean_code
    if slope <= 0:
        raise RecordError("the transition levels do not rise with the code")
    offset = -intercept / LSB_MV
    gain = (LSB_MV / slope - 1) * CODES
    inl = max(abs(levels[code] - intercept - slope * code) for code in codes) / LSB_MV
    return offset, gain, inl


def code_difference(model, transistors):
    """Largest code difference, an invalid conversion counting as full scale."""
    if not model or len(model) != len(transistors):
        raise RecordError(f"{len(model)} model codes against {len(transistors)}")
    worst = 0
    for ours, theirs in zip(model, transistors):
        if ours < 0 or theirs < 0:
            worst = max(worst, CODES)
        else:
            worst = max(worst, abs(ours - theirs))
    return worst


def figure(text, name):
    """Value of the one 'name = number' line of a run log."""
    found = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0] == name and fields[1] == "=":
            if len(fields) != 3:
                raise RecordError(f"unparsed figure line: {line.strip()}")
            try:
                found.append(float(fields[2]))
            except ValueError:
                raise RecordError(f"unparsed figure line: {line.strip()}")
    if len(found) != 1:
        raise RecordError(f"{len(found)} lines give {name}")
    return found[0]


def conversions(text):
    """(input mV, code) of each 'conversion K input X mV code C' line, in order."""
    found = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "conversion":
            continue
        if (len(fields) != 7 or fields[2] != "input" or fields[4] != "mV"
                or fields[5] != "code"):
            raise RecordError(f"unparsed conversion line: {line.strip()}")
        try:
            number, level, code = int(fields[1]), float(fields[3]), int(fields[6])
        except ValueError:
            raise RecordError(f"unparsed conversion line: {line.strip()}")
        if number != len(found):
            raise RecordError(f"conversion {number} out of order")
        found.append((level, code))
    if not found:
        raise RecordError("no conversion lines")
    return found
