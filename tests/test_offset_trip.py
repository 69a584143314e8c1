#!/usr/bin/env python3
# =============================================================================
# test_offset_trip.py       Known answers and bad inputs for offset_trip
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
SCRIPT = os.path.join(ROOT, "benches", "measure", "offset_trip.py")

VDD = 1.2
SETTING = "vdd 1.2\nvref 0.086\ncalstep 0.004\ndecisions 12\nsearches 2\n"

# Reference in mV and whether the comparator read CMPP above CMPN, for two
# interleaved searches in each conversion. Search A brackets its trips
# between 86.875 and 87.3125 mV and between 73.5625 and 74.0 mV, search B
# between 87.3125 and 87.75 mV and between 74.0 and 74.4375 mV. Both shift
# by 13.3125 mV for the 4 mV step, so the offsets are 1.09375 / 3.328125
# and 1.53125 / 3.328125 mV, their mean 0.394366 mV, on a grid of
# 0.131455 mV. A swapped sign, a sum in place of the mean or searches
# taken in halves miss it.
ZERO_A = [(86.0, False), (93.0, True), (89.5, True),
          (87.75, True), (86.875, False), (87.3125, True)]
ZERO_B = [(86.0, False), (93.0, True), (89.5, True),
          (87.75, True), (86.875, False), (87.3125, False)]
STEPPED_A = [(74.0, True), (67.0, False), (70.5, False),
             (72.25, False), (73.125, False), (73.5625, False)]
STEPPED_B = [(74.0, False), (81.0, True), (77.5, True),
             (75.75, True), (74.875, True), (74.4375, True)]
EXPECTED_MV = 1.3125 / 3.328125
EXPECTED_GRID_MV = 0.4375 / 3.328125


def interleaved(first, second):
    return [decision for pair in zip(first, second) for decision in pair]


ZERO_CONVERSION = interleaved(ZERO_A, ZERO_B)
STEPPED_CONVERSION = interleaved(STEPPED_A, STEPPED_B)

# -----------------------------------------------------------------------------
# Synthetic conversions
# -----------------------------------------------------------------------------

def waveforms(conversions):
    """Return (time, latch, comp, reference) rows of latch pulses 10 ns apart.

    The comparator answers 1 ns after each latch edge, at mid-supply for
    an undecided one, and holds its answer to the next. Conversions start
    200 ns apart."""
    rows = [(0.0, 0.0, 0.0, 0.086)]
    comp = 0.0
    for number, decisions in enumerate(conversions):
        start = 100e-9 + 200e-9 * number
        for index, (reference_mv, high) in enumerate(decisions):
            edge = start + 10e-9 * index
            reference = reference_mv * 1e-3
            answer = VDD / 2 if high is None else (VDD if high else 0.0)
            rows += [(edge - 4e-9, 0.0, comp, reference),
                     (edge, 0.0, comp, reference),
                     (edge + 0.2e-9, VDD, comp, reference),
                     (edge + 1e-9, VDD, comp, reference),
                     (edge + 1.2e-9, VDD, answer, reference),
                     (edge + 5e-9, VDD, answer, reference),
                     (edge + 5.2e-9, 0.0, answer, reference)]
            comp = answer
        rows.append((start + 10e-9 * len(decisions) + 10e-9, 0.0, comp, 0.086))
    return rows


def write_raw(path, rows, binary=False):
    header = ("Title: * offset search case\n"
              "Plotname: Transient Analysis\n"
              "Flags: real\n"
              "No. Variables: 4\n"
              f"No. Points: {len(rows)}\n"
              "Variables:\n"
              "\t0\ttime\ttime\n"
              "\t1\tv(latch)\tvoltage\n"
              "\t2\tv(comp)\tvoltage\n"
              "\t3\tv(vref_dac)\tvoltage\n")
    if binary:
        with open(path, "wb") as raw:
            raw.write((header + "Binary:\n").encode("ascii"))
            for row in rows:
                raw.write(struct.pack("<4d", *row))
        return
    with open(path, "w") as raw:
        raw.write(header + "Values:\n")
        for index, row in enumerate(rows):
            raw.write(f" {index}\t{row[0]:.9e}\n")
            for value in row[1:]:
                raw.write(f"\t{value:.9e}\n")


def folder_with(conversions, setting=SETTING, binary=False, keep_rows=None):
    folder = tempfile.mkdtemp(prefix="offset_trip_")
    if conversions is not None:
        rows = waveforms(conversions)
        if keep_rows is not None:
            rows = rows[:keep_rows]
        write_raw(os.path.join(folder, "offset.raw"), rows, binary)
    if setting is not None:
        with open(os.path.join(folder, "offset.txt"), "w") as record:
            record.write(setting)
    return folder


def run(folder):
    result = subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True)
    shutil.rmtree(folder)
    return result.returncode, result.stdout


def figure(stdout):
    for line in stdout.splitlines():
        if line.startswith("offset_mv = "):
            return float(line.split("=")[1])
    return None


# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

def check_known_answer(binary):
    code, stdout = run(folder_with([ZERO_CONVERSION, STEPPED_CONVERSION], binary=binary))
    value = figure(stdout)
    assert code == 0, f"exit {code}"
    assert value is not None and abs(value - EXPECTED_MV) < 1e-4, f"{value}"
    assert f"grid {EXPECTED_GRID_MV:.3f} mV" in stdout, stdout


def check_fails(folder, reason):
    code, stdout = run(folder)
    assert code != 0, f"{reason}: exit 0"
    assert figure(stdout) is None, f"{reason}: printed a figure"


def inverted(decisions):
    return [(reference, not high) for reference, high in decisions]


def main():
    both = [ZERO_CONVERSION, STEPPED_CONVERSION]
    undecided = ZERO_CONVERSION[:8] + [(86.875, None)] + ZERO_CONVERSION[9:]
    all_high = [(reference, True) for reference, _ in ZERO_CONVERSION]
    cases = [
        ("known answer", lambda: check_known_answer(False)),
        ("binary raw", lambda: check_known_answer(True)),
        ("missing raw", lambda: check_fails(folder_with(None), "missing raw")),
        ("missing setting", lambda: check_fails(folder_with(both, setting=None),
                                                "missing setting")),
        ("garbled setting", lambda: check_fails(folder_with(both, setting="vdd 1.2 vref\n"),
                                                "garbled setting")),
        ("run ended in the second conversion",
         lambda: check_fails(folder_with(both, keep_rows=120), "run ended early")),
        ("inverted comparator",
         lambda: check_fails(folder_with([inverted(decisions) for decisions in both]),
                             "inverted comparator")),
        ("trip below the search",
         lambda: check_fails(folder_with([all_high, STEPPED_CONVERSION]),
                             "trip below the search")),
        ("grid coarser than 0.25 mV",
         lambda: check_fails(folder_with(both, setting=SETTING.replace("0.004", "0.04")),
                             "coarse grid")),
        ("undecided comparator",
         lambda: check_fails(folder_with([undecided, STEPPED_CONVERSION]),
                             "undecided comparator")),
        ("one conversion only",
         lambda: check_fails(folder_with([ZERO_CONVERSION]), "one conversion")),
    ]
    return checks.run(cases)


if __name__ == "__main__":
    sys.exit(main())
