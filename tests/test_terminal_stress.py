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

# Device xb.xm2 sees 1.45 V from low to vdd at 0 ns. The next worst is
# 1.4 V on xa.xm1 from out to gate at 1 ns, and with signed differences
# the answer would be 1.3 V.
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


def folder_with(devices, raw, binary=False):
    folder = tempfile.mkdtemp(prefix="terminal_stress_")
    if devices:
        shutil.copy(os.path.join(CASES, devices), os.path.join(folder, "devices.txt"))
    if raw:
        target = os.path.join(folder, "switches.raw")
        if binary:
            write_binary(os.path.join(CASES, raw), target)
        else:
            shutil.copy(os.path.join(CASES, raw), target)
    return folder


def write_binary(source, target):
    """Rewrite an ASCII raw case in ngspice's binary layout."""
    text = open(source).read()
    header, values = text.split("Values:\n")
    numbers = [float(token) for index, token in enumerate(values.split())
               if index % 8 != 0]
    with open(target, "wb") as raw:
        raw.write((header + "Binary:\n").encode("ascii"))
        raw.write(struct.pack(f"<{len(numbers)}d", *numbers))


# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

def check_known_answer(devices, binary):
    folder = folder_with(devices, "stress.raw", binary)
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
        ("missing devices", lambda: check_fails(None, "stress.raw", "missing devices")),
        ("truncated raw", lambda: check_fails("devices.txt", "truncated.raw", "truncated raw")),
    ]
    return checks.run(cases)


if __name__ == "__main__":
    sys.exit(main())
