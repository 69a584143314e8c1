#!/usr/bin/env python3
# =============================================================================
# test_model_parameters.py  Known answers and bad inputs for the model figures
# =============================================================================

import math
import os
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import checks

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import torcol_model  # noqa: E402
from torcol_parameters import (RecordError, bit_steps, code_difference,  # noqa: E402
                               conversion_levels, conversions, dnl, figure,
                               gain_memory_division_offset, linearity,
                               read_record, time_constant, transitions, wake_time)

NAMES = ["v(col)", "v(cmpp)", "v(cmpn)", "v(xcds.out_p)", "v(xcds.out_n)",
         "v(vbn)", "v(vbp)"]
GRID = 0.1e-9
torcol_model.ROOT = ROOT

# -----------------------------------------------------------------------------
# Synthetic block record
# -----------------------------------------------------------------------------
# Three conversions at 100, 300 and 500 ns with column steps of 8, 56 and
# 56 mV at 45 ns into each, held until 165 ns. The OTA output follows GAIN
# 3.9 less MEMORY times the previous conversion's output with a 6 ns time
# constant, the node DIVISION 0.6 of it plus 2 mV of offset once HOLD opens
# at 90 ns. Five DAC steps of -16, -8, -4, -2 and -1 units of 4.68 mV
# follow at 110 ns and every 20 ns after in the third conversion. The bias
# nodes rise with a 20 ns time constant from 10 ns.

GAIN, MEMORY, DIVISION, OFFSET, TAU = 3.9, 4e-3, 0.6, 2e-3, 6e-9
UNIT = 4.68e-3
STEPS = [-16 * UNIT, -8 * UNIT, -4 * UNIT, -2 * UNIT, -1 * UNIT]
STARTS = (100e-9, 300e-9, 500e-9)
LEVELS = (8e-3, 56e-3, 56e-3)
BIAS_TAU = 20e-9


def targets(memory):
    """Settling target of each conversion's OTA output."""
    found, previous = [], 0.0
    for level in LEVELS:
        target = GAIN * level - memory * previous
        found.append(target)
        previous = target * (1 - math.exp(-44.5e-9 / TAU))
    return found


def output_at(t, memory=MEMORY):
    for start, target in zip(STARTS, targets(memory)):
        if start + 20e-9 <= t < start + 200e-9:
            step = start + 45e-9
            if t < step:
                return 0.0
            settled = min(t, start + 90e-9)
            return target * (1 - math.exp(-(settled - step) / TAU))
    return 0.0


def node_at(t, memory=MEMORY):
    last = len(STARTS) - 1
    for index, start in enumerate(STARTS):
        if start + 90e-9 <= t < start + (200e-9 if index < last else 300e-9):
            node = DIVISION * output_at(start + 89.99e-9, memory) + OFFSET
            if index == last:
                for bit, step in enumerate(STEPS):
                    if t >= start + 110e-9 + 20e-9 * bit:
                        node += step
            return node
        if start + 30e-9 <= t < start + 90e-9:
            return DIVISION * output_at(t, memory)
    return 0.0


def column_at(t):
    for start, level in zip(STARTS, LEVELS):
        if start + 45e-9 <= t < start + 165e-9:
            return 0.5 + level
    return 0.5


def bias_at(t, final):
    return 0.0 if t < 10e-9 else final * (1 - math.exp(-(t - 10e-9) / BIAS_TAU))


def write_record(path, stop=720e-9, names=NAMES, garble=False, memory=MEMORY):
    samples = int(round(stop / GRID)) + 1
    with open(path, "w") as handle:
        handle.write(" ".join(["time", *names]) + "\n")
        for k in range(samples):
            t = k * GRID
            out = output_at(t, memory)
            node = node_at(t, memory)
            values = {"v(col)": column_at(t), "v(cmpp)": 0.3 + node / 2,
                      "v(cmpn)": 0.3 - node / 2, "v(xcds.out_p)": 0.6 + out / 2,
                      "v(xcds.out_n)": 0.6 - out / 2, "v(vbn)": bias_at(t, 0.43),
                      "v(vbp)": 1.2 - bias_at(t, 0.55)}
            row = [f"{t:.6e}"] + [f"{values[name]:.9e}" for name in names]
            if garble and k == samples // 2:
                row[1] = "nan?"
            handle.write(" ".join(row) + "\n")


def record(folder, **options):
    path = os.path.join(folder, "blocks.txt")
    write_record(path, **options)
    return read_record(path, NAMES)


def near(value, expected, tolerance, what):
    assert abs(value - expected) <= tolerance, f"{what} {value:.6g}, expected {expected:.6g}"


def raises(call, what):
    try:
        call()
    except RecordError:
        return
    raise AssertionError(f"{what} was accepted")


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

def levels(data):
    return [conversion_levels(data, start) for start in STARTS]


def check_gain_memory_division_offset():
    with tempfile.TemporaryDirectory() as folder:
        gain, memory, division, offset = gain_memory_division_offset(*levels(record(folder)))
        near(gain, GAIN, 0.01, "gain")
        near(memory, MEMORY, 0.2e-3, "memory")
        near(division, DIVISION, 0.002, "division")
        near(offset, OFFSET, 0.05e-3, "offset")


def check_memory_both_signs():
    with tempfile.TemporaryDirectory() as folder:
        for memory in (-MEMORY, 2 * MEMORY, 0.0):
            found = gain_memory_division_offset(*levels(record(folder, memory=memory)))
            near(found[0], GAIN, 0.01, f"gain with a memory of {memory:g}")
            near(found[1], memory, 0.2e-3, f"memory of {memory:g}")


def check_unequal_steps_fail():
    first, second, third = (0.008, 0.031, 0.018), (0.056, 0.218, 0.127), (0.056, 0.217, 0.126)
    raises(lambda: gain_memory_division_offset((0.0555, 0.2, 0.1), second, third),
           "first two column steps 0.5 mV apart")
    raises(lambda: gain_memory_division_offset(first, second, (0.032, 0.12, 0.07)),
           "a third step that does not repeat the second")
    raises(lambda: gain_memory_division_offset(first, (0.056, 0.0315, 0.02), third),
           "an OTA output that did not move")


def check_time_constant():
    with tempfile.TemporaryDirectory() as folder:
        data = record(folder)
        output = [p - n for p, n in zip(data["v(xcds.out_p)"], data["v(xcds.out_n)"])]
        step = STARTS[1] + 45e-9
        near(time_constant(data["time"], output, step, STARTS[1] + 89.5e-9), TAU, 0.1e-9,
             "time constant of a rising step")
        falling = [-value for value in output]
        near(time_constant(data["time"], falling, step, STARTS[1] + 89.5e-9), TAU, 0.1e-9,
             "time constant of a falling step")
        raises(lambda: time_constant(data["time"], [0.0] * len(output), step,
                                     STARTS[1] + 89.5e-9), "a flat output")


def check_time_constant_doubled():
    times = [k * GRID for k in range(2000)]
    values = [0.0 if t < 50e-9 else 1 - math.exp(-(t - 50e-9) / 12e-9) for t in times]
    near(time_constant(times, values, 50e-9, 199e-9), 12e-9, 0.1e-9, "a 12 ns time constant")


def check_bit_steps():
    with tempfile.TemporaryDirectory() as folder:
        data = record(folder)
        found = bit_steps(data, [STARTS[2] + 110e-9 + 20e-9 * bit for bit in range(5)])
        for bit, (value, expected) in enumerate(zip(found, STEPS)):
            near(value, expected, 1e-6, f"step of bit {4 - bit}")


def check_wake():
    with tempfile.TemporaryDirectory() as folder:
        data = record(folder)
        expected = BIAS_TAU * math.log(100)
        near(wake_time(data, ["v(vbn)", "v(vbp)"], 10e-9, 90e-9 + 200e-9, 0.01), expected,
             10e-9, "wake of both bias nodes, read once a clock slot")
        raises(lambda: wake_time(data, ["v(vbn)"], 10e-9, 70e-9, 0.01),
               "a reading before the bias settled")


def check_record_faults():
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "blocks.txt")
        write_record(path, names=NAMES[:-1])
        raises(lambda: read_record(path, NAMES), "a record without v(vbp)")
        write_record(path, garble=True)
        raises(lambda: read_record(path, NAMES), "a garbled record")
        raises(lambda: read_record(os.path.join(folder, "absent.txt"), NAMES),
               "a missing record")
        data = record(folder, stop=200e-9)
        raises(lambda: conversion_levels(data, STARTS[1]), "a record cut short")


# -----------------------------------------------------------------------------
# Transfer figures
# -----------------------------------------------------------------------------

def ideal_codes(per_code):
    return [k // per_code for k in range(32 * per_code)]


def check_dnl():
    near(dnl(ideal_codes(8), 8), 0.0, 1e-12, "dnl of an ideal ramp")
    codes = ideal_codes(8)
    for k in range(120, 128):
        codes[k] = 16
    near(dnl(codes, 8), 1.0, 1e-12, "dnl with code 15 missing")
    codes = ideal_codes(8)
    codes[71] = 9
    near(dnl(codes, 8), 0.125, 1e-12, "dnl with one step moved")
    raises(lambda: dnl(codes[:-1], 8), "a ramp one step short")
    codes[5] = -1
    raises(lambda: dnl(codes, 8), "a ramp with an invalid conversion")


def channel_codes(inputs, gain=1.0, offset_mv=0.0, bend_mv=0.0):
    """Codes of a channel whose transitions sit at (2k - offset) / gain mV plus a bow."""
    codes = []
    for level in inputs:
        code = 0
        for k in range(1, 32):
            bow = bend_mv * (1 - ((k - 16) / 15) ** 2)
            if level >= (2 * k - offset_mv) / gain + bow:
                code = k
        codes.append(code)
    return codes


def check_transitions():
    inputs = ramp()
    levels = transitions(inputs, ideal_codes(8))
    assert sorted(levels) == list(range(1, 32)), "transitions of an ideal ramp"
    near(levels[1], 2.0, 1e-12, "first transition")
    near(levels[31], 62.0, 1e-12, "last transition")
    raises(lambda: transitions(inputs[::-1], ideal_codes(8)), "a falling ramp")
    raises(lambda: transitions(inputs[:-1], ideal_codes(8)), "unequal lists")
    codes = ideal_codes(8)
    codes[9] = -1
    raises(lambda: transitions(inputs, codes), "an invalid conversion")


def check_linearity():
    inputs = [(k + 0.5) * 0.01 for k in range(6400)]
    offset, gain, inl = linearity(transitions(inputs, channel_codes(inputs)))
    near(offset, 0.0, 0.01, "offset error of an ideal channel")
    near(gain, 0.0, 0.01, "gain error of an ideal channel")
    near(inl, 0.0, 0.01, "inl of an ideal channel")
    offset, gain, inl = linearity(transitions(inputs, channel_codes(inputs, gain=1.025)))
    near(gain, 0.8, 0.01, "gain error of a channel 2.5% high")
    near(offset, 0.0, 0.01, "offset error of a channel 2.5% high")
    offset, gain, inl = linearity(transitions(inputs, channel_codes(inputs, gain=0.95)))
    near(gain, -1.6, 0.01, "gain error of a channel 5% low")
    offset, gain, inl = linearity(transitions(inputs, channel_codes(inputs, offset_mv=0.6)))
    near(offset, 0.3, 0.01, "offset error of a channel reading 0.6 mV high")
    near(gain, 0.0, 0.01, "gain error of a channel with an offset")
    offset, gain, inl = linearity(transitions(inputs, channel_codes(inputs, offset_mv=-0.6)))
    near(offset, -0.3, 0.01, "offset error of a channel reading 0.6 mV low")
    _, _, inl = linearity(transitions(inputs, channel_codes(inputs, bend_mv=0.5)))
    assert 0.1 < inl < 0.25, f"inl {inl:.3f} of a 0.25 LSB bow"
    raises(lambda: linearity({1: 2.0, 2: 4.0}), "two transitions")


def check_figure():
    text = "note\nstep_spread_pct = 3.25\nmissing_codes = 0\n"
    near(figure(text, "step_spread_pct"), 3.25, 1e-12, "figure")
    assert figure(text, "missing_codes") == 0
    raises(lambda: figure(text, "reversals"), "a missing figure")
    raises(lambda: figure("reversals = two\n", "reversals"), "a garbled figure")
    raises(lambda: figure("reversals = 1\nreversals = 0\n", "reversals"), "a figure given twice")


def check_code_difference():
    assert code_difference([3, 5, 7], [3, 4, 7]) == 1
    assert code_difference([3, 4, 7], [3, 5, 9]) == 2
    assert code_difference([3, 5, 9], [3, 4, 7]) == 2
    assert code_difference([3, -1], [3, 4]) == 32
    raises(lambda: code_difference([1, 2], [1]), "lists of unequal length")
    raises(lambda: code_difference([], []), "empty lists")


def check_conversion_lines():
    text = ("conversion 0 input 16.0683 mV code 8\nnoise\n"
            "conversion 1 input 17.0719 mV code 8\n")
    assert conversions(text) == [(16.0683, 8), (17.0719, 8)]
    raises(lambda: conversions("conversion 0 input 16.1 mV code eight\n"), "a garbled code")
    raises(lambda: conversions("conversion 1 input 16.1 mV code 8\n"), "a missing conversion")
    raises(lambda: conversions("no results\n"), "a log without conversions")


# -----------------------------------------------------------------------------
# Model
# -----------------------------------------------------------------------------
# The model with ideal parameters gives floor(dv / 2 mV). With one unit
# missing from the MSB, code 15 vanishes, and a DAC of swapped sign reads
# every input as full scale.

def model_run(folder, inputs, parameters):
    return torcol_model.model_codes(parameters, inputs, folder)


def ramp():
    return [(k + 0.5) * 0.25 for k in range(256)]


def check_model_ideal():
    with tempfile.TemporaryDirectory() as folder:
        codes = model_run(folder, ramp(), {})
        assert codes == [int(level // 2) for level in ramp()], "ideal model transfer"
        near(dnl(codes, 8), 0.0, 1e-12, "dnl of the ideal model")


def check_model_missing_unit():
    with tempfile.TemporaryDirectory() as folder:
        codes = model_run(folder, ramp(), {"STEP4": -15 * 4.4e-3})
        assert 15 not in codes, "code 15 present with an MSB of 15 units"
        near(dnl(codes, 8), 1.0, 1e-12, "dnl with an MSB of 15 units")


def check_model_swapped_dac():
    with tempfile.TemporaryDirectory() as folder:
        steps = {f"STEP{bit}": (2 ** bit) * 4.4e-3 for bit in range(5)}
        codes = model_run(folder, ramp(), steps)
        assert codes == [31] * len(codes), "a DAC of swapped sign still converts"
        assert dnl(codes, 8) >= 1, "dnl of a DAC of swapped sign"


def check_model_memory():
    with tempfile.TemporaryDirectory() as folder:
        inputs = [1.0, 59.0, 31.0, 30.5]
        assert model_run(folder, inputs, {}) == [0, 29, 15, 15], "codes without memory"
        codes = model_run(folder, inputs, {"MEMORY": 0.03})
        assert codes == [0, 29, 14, 14], f"codes {codes} with a memory of 0.03"
        codes = model_run(folder, inputs, {"MEMORY": -0.03})
        assert codes == [0, 29, 16, 15], f"codes {codes} with a memory of -0.03"
        codes = model_run(folder, inputs, {"MEMORY": 0.06})
        assert codes[2] == 13, f"codes {codes} with a memory of 0.06"


def check_model_wake():
    with tempfile.TemporaryDirectory() as folder:
        codes = model_run(folder, [31.0, 31.0, 31.0], {"WAKE": 400.0})
        assert codes == [-1, 15, 15], f"codes {codes} with a 400 ns wake"


if __name__ == "__main__":
    sys.exit(checks.run([
        ("gain, memory, division and offset", check_gain_memory_division_offset),
        ("memory of both signs", check_memory_both_signs),
        ("unequal column steps fail", check_unequal_steps_fail),
        ("time constant both ways", check_time_constant),
        ("time constant of 12 ns", check_time_constant_doubled),
        ("DAC bit steps", check_bit_steps),
        ("wake time", check_wake),
        ("missing and garbled records", check_record_faults),
        ("dnl", check_dnl),
        ("transition levels", check_transitions),
        ("offset, gain error and inl", check_linearity),
        ("figure lines", check_figure),
        ("code difference", check_code_difference),
        ("conversion lines", check_conversion_lines),
        ("model ideal transfer", check_model_ideal),
        ("model with a missing MSB unit", check_model_missing_unit),
        ("model with the DAC sign swapped", check_model_swapped_dac),
        ("model memory", check_model_memory),
        ("model wake", check_model_wake),
    ]))
