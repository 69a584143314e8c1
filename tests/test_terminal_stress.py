#!/usr/bin/env python3
# =============================================================================
# test_terminal_stress.py   Known answers and bad inputs for terminal_stress
# =============================================================================

import os
import shutil
import struct
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import checks

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "measure", "terminal_stress.py")
CASES = os.path.join(ROOT, "tests", "cases", "terminal_stress")

# The next worst after xb.xm2 is 1.4 V on xa.xm1, and with signed
# differences the answer would be 1.3 V.
EXPECTED_VOLTS = 1.45
EXPECTED_DEVICE = "n.xb.xm2.nsg13_lv_pmos"


def run(folder):
    result = subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True)
    return result.returncode, result.stdout


def figure(stdout):
    for line in stdout.splitlines():
        if line.startswith("stress_v = "):
            return float(line.split("=")[1])
    return None


# -----------------------------------------------------------------------------
# Raw inputs
# -----------------------------------------------------------------------------
# Rows of time and node voltages. Device xb.xm2 sees 1.45 V from low to vdd
# at 0 ns, xa.xm1 1.4 V from out to gate at 1 ns.

STRESS_NAMES = ["v(vdd)", "v(out)", "v(gate)", "v(low)", "v(well)", "i(vdd)"]
STRESS_ROWS = [
    (0.0,   1.2,  0.3, 1.0, -0.25, 1.15, -1e-6),
    (1e-9,  1.2, -0.1, 1.3,  1.1,  1.25,  5.0),
    (2e-9,  1.2,  0.9, 0.2,  0.1,  1.2,   0.0),
]


def ascii_raw(names, rows, points=None):
    """Return an ngspice ASCII raw file of the rows, declaring points rows."""
    lines = ["Title: * terminal stress case", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names) + 1}",
             f"No. Points: {len(rows) if points is None else points}", "Variables:",
             "\t0\ttime\ttime"]
    for index, name in enumerate(names, 1):
        kind = "current" if name.startswith("i(") else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.6e}")
        lines.extend(f"\t{value:.6e}" for value in row[1:])
    return "\n".join(lines) + "\n"


def binary_raw(names, rows):
    header = ascii_raw(names, rows).split("Values:\n")[0]
    numbers = [value for row in rows for value in row]
    return (header + "Binary:\n").encode("ascii") + struct.pack(f"<{len(numbers)}d", *numbers)


def truncated_raw():
    """Declare four points of three vectors and hold one and a half."""
    text = ascii_raw(["v(out)", "v(gate)"], [(0.0, 0.1, 0.2)], points=4)
    return text + " 1\t1e-9\n\t0.3\n"


def folder_with(devices, raw):
    folder = tempfile.mkdtemp(prefix="terminal_stress_")
    if devices:
        shutil.copy(os.path.join(CASES, devices), os.path.join(folder, "devices.txt"))
    if raw is not None:
        mode = "wb" if isinstance(raw, bytes) else "w"
        with open(os.path.join(folder, "switches.raw"), mode) as target:
            target.write(raw)
    return folder


# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

def check_known_answer(devices, binary):
    raw = binary_raw(STRESS_NAMES, STRESS_ROWS) if binary else ascii_raw(STRESS_NAMES, STRESS_ROWS)
    folder = folder_with(devices, raw)
    code, stdout = run(folder)
    shutil.rmtree(folder)
    volts = figure(stdout)
    assert code == 0, f"{devices}: exit {code}"
    assert volts is not None and abs(volts - EXPECTED_VOLTS) < 1e-9, f"{devices}: {volts}"
    assert EXPECTED_DEVICE in stdout, f"{devices}: {stdout}"


def check_fails(devices, raw, reason):
    folder = folder_with(devices, raw)
    code, stdout = run(folder)
    shutil.rmtree(folder)
    assert code != 0, f"{reason}: exit 0"
    assert figure(stdout) is None, f"{reason}: printed a figure"


def main():
    cases = [
        ("known answer", lambda: check_known_answer("devices.txt", False)),
        ("worst device listed first", lambda: check_known_answer("devices_swapped.txt", False)),
        ("binary raw", lambda: check_known_answer("devices.txt", True)),
        ("missing raw", lambda: check_fails("devices.txt", None, "missing raw")),
        ("missing devices", lambda: check_fails(None, ascii_raw(STRESS_NAMES, STRESS_ROWS), "missing devices")),
        ("truncated raw", lambda: check_fails("devices.txt", truncated_raw(), "truncated raw")),
    ]
    return checks.run(cases)


if __name__ == "__main__":
    sys.exit(main())
