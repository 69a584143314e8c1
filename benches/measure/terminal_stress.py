#!/usr/bin/env python3
# =============================================================================
# terminal_stress.py        Worst terminal-pair voltage over MOS devices
# =============================================================================

import os
import re
import struct
import sys

LISTING_LINE = re.compile(r"^\s*\d+\s*:\s*(.*)$")


class StressError(Exception):
    pass


# -----------------------------------------------------------------------------
# Flattened devices
# -----------------------------------------------------------------------------

def read_devices(path):
    """Return (name, [drain, gate, source, bulk]) for every OSDI MOS line."""
    devices = []
    with open(path) as listing:
        for line in listing:
            match = LISTING_LINE.match(line)
            text = match.group(1) if match else line.strip()
            fields = text.split()
            if not fields or not fields[0].startswith("n"):
                continue
            if len(fields) < 6:
                raise StressError(f"short device line: {text}")
            if "mos" not in fields[5].lower():
                continue
            devices.append((fields[0], fields[1:5]))
    if not devices:
        raise StressError(f"no MOS device in {path}")
    return devices


# -----------------------------------------------------------------------------
# ngspice raw file
# -----------------------------------------------------------------------------

def read_raw(path):
    """Return {vector name: list of values} from a real ngspice raw file."""
    with open(path, "rb") as raw:
        data = raw.read()
    names = []
    points = None
    variables = None
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise StressError(f"{path} has no data section")
        line = data[position:end].decode("ascii", "replace").strip()
        position = end + 1
        key = line.split(":", 1)[0].strip().lower()
        if key == "flags" and "complex" in line.lower():
            raise StressError(f"{path} holds complex data")
        elif key == "no. variables":
            variables = int(line.split(":", 1)[1])
        elif key == "no. points":
            points = int(line.split(":", 1)[1])
        elif key == "variables":
            for _ in range(variables or 0):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("ascii", "replace").split()
                position = end + 1
                if len(fields) < 3:
                    raise StressError(f"{path} has a garbled variable line")
                names.append(fields[1].lower())
        elif key in ("binary", "values"):
            break
    if not variables or points is None or len(names) != variables:
        raise StressError(f"{path} has a garbled header")

    if key == "binary":
        size = 8 * variables * points
        if len(data) - position < size:
            raise StressError(f"{path} holds fewer than {points} points")
        values = struct.unpack(f"<{variables * points}d", data[position:position + size])
    else:
        tokens = data[position:].decode("ascii", "replace").split()
        if len(tokens) < (variables + 1) * points:
            raise StressError(f"{path} holds fewer than {points} points")
        values = []
        for point in range(points):
            row = tokens[point * (variables + 1):(point + 1) * (variables + 1)]
            if int(row[0]) != point:
                raise StressError(f"{path} has point {row[0]} where {point} belongs")
            values.extend(float(value) for value in row[1:])

    return {name: values[index::variables] for index, name in enumerate(names)}


# -----------------------------------------------------------------------------
# Worst pair
# -----------------------------------------------------------------------------

def worst_stress(devices, vectors):
    """Return (volts, device, node pair, time) of the largest pair voltage."""
    time = vectors.get("time")
    if not time:
        raise StressError("no time vector")
    ground = [0.0] * len(time)

    def voltage(node):
        if node == "0":
            return ground
        vector = vectors.get(f"v({node})")
        if vector is None:
            raise StressError(f"no voltage saved for node {node}")
        return vector

    worst = (-1.0, None, None, None)
    for name, nodes in devices:
        waves = [voltage(node) for node in nodes]
        for first in range(4):
            for second in range(first + 1, 4):
                pair = [abs(a - b) for a, b in zip(waves[first], waves[second])]
                peak = max(pair)
                if peak > worst[0]:
                    index = pair.index(peak)
                    worst = (peak, name, (nodes[first], nodes[second]), time[index])
    return worst


def main(arguments):
    folder = arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        devices = read_devices(os.path.join(folder, "devices.txt"))
        vectors = read_raw(os.path.join(folder, "switches.raw"))
        volts, name, pair, time = worst_stress(devices, vectors)
    except (OSError, ValueError, StressError) as error:
        print(f"terminal stress not measured: {error}", file=sys.stderr)
        return 1
    print(f"worst pair {pair[0]} to {pair[1]} of {name} at {time * 1e9:.2f} ns "
          f"over {len(devices)} devices")
    print(f"stress_v = {volts:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
