#!/usr/bin/env python3
# =============================================================================
# test_bench_measures.py    Known answers and bad inputs for the bench measures
# =============================================================================

import math
import os
import re
import shutil
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import checks

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "bench_measures")
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
SOURCE = "source $ROOT/benches/measure/"


def simulate(deck, edits=()):
    """Run a case deck with each (old, new) edit made exactly once."""
    with open(os.path.join(CASES, deck)) as case:
        text = case.read()
    for old, new in edits:
        assert text.count(old) == 1, f"{deck}: {old!r} not found once"
        text = text.replace(old, new)
    assert shutil.which("ngspice"), "ngspice not found"
    folder = tempfile.mkdtemp(prefix="bench_measures_")
    with open(os.path.join(folder, deck), "w") as target:
        target.write(text)
    result = subprocess.run(["ngspice", "-b", "-n", deck], cwd=folder,
                            env=dict(os.environ, ROOT=ROOT), capture_output=True, text=True)
    shutil.rmtree(folder)
    return result.returncode, result.stdout


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


def lines(stdout, pattern):
    """Return the number groups of every line that matches pattern."""
    return [tuple(float(group) for group in match.groups())
            for match in map(re.compile(pattern).match, stdout.splitlines()) if match]


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

def check_answer(deck, expected, edits=(), rows=None):
    """Expect each figure within its tolerance and, given rows as
    (pattern, [tuples]), exactly those rows of numbers in that order."""
    code, stdout = simulate(deck, edits)
    assert code == 0, f"exit {code}"
    found = figures(stdout)
    for name, (value, tolerance) in expected.items():
        assert name in found, f"{name} not printed"
        assert abs(found[name] - value) <= tolerance, f"{name} = {found[name]}, expected {value}"
    if rows:
        pattern, wanted = rows
        seen = lines(stdout, pattern)
        assert len(seen) == len(wanted), f"{len(seen)} rows, expected {len(wanted)}"
        for row, want in zip(seen, wanted):
            assert all(abs(a - b) <= 1e-3 for a, b in zip(row, want)), f"row {row}, expected {want}"
    return stdout


def check_fails(deck, names, edits, reason):
    code, stdout = simulate(deck, edits)
    assert code != 0, f"{reason}: exit 0"
    printed = [name for name in names if name in figures(stdout)]
    assert not printed, f"{reason}: printed {printed}"


def without(text):
    return (text, "")


# -----------------------------------------------------------------------------
# Early end
# -----------------------------------------------------------------------------

def early_end_cases():
    deck = "early_end.sp"
    after = {"after_check": (1.2, 1e-9)}

    def ended_early():
        check_fails(deck, ["after_check"], [("let run_end = 0.9u", "let run_end = 1.1u")],
                    "run_end after the run")
        code, stdout = simulate(deck, [("let run_end = 0.9u", "let run_end = 1.1u")])
        assert re.search(r"transient ended early at 1(\.0*)?e-0?6 s", stdout, re.I), stdout[-300:]

    return [
        ("early end: run past run_end keeps the circuit", lambda: check_answer(deck, after)),
        ("early end: run_end at the last point", lambda: check_answer(
            deck, after, [("let run_end = 0.9u", "let run_end = 1u")])),
        ("early end: run ended early", ended_early),
        ("early end: missing run_end", lambda: check_fails(
            deck, ["after_check"], [without("let run_end = 0.9u\n")], "missing run_end")),
    ]


# -----------------------------------------------------------------------------
# Code error
# -----------------------------------------------------------------------------

CONVERSION = r"^conversion (\d+) input (\S+) mV code (\S+) expected (\S+) margin (\S+) LSB$"


def code_error_cases():
    deck = "code_error.sp"
    rows = [(0, 11, 5, 5, 0.5), (1, 25, 12, 12, 0.5), (2, 39, 21, 19, 0.5), (3, -3, 0, 0, 2.5),
            (4, 70, 30, 31, 4)]
    later = [(0, 11, 5, 5, 0.5), (1, 25, 12, 12, 0.5), (2, 39, 20, 19, 0.5), (3, -3, 0, 0, 2.5),
             (4, 70, 29, 31, 4)]
    invalid = [(0, 11, 5, 5, 0.5), (1, 25, -99, 12, 0.5), (2, 39, 21, 19, 0.5), (3, -3, 0, 0, 2.5),
               (4, 70, 30, 31, 4)]
    known = {"code_error": (2, 0), "input_margin_lsb": (0.5, 1e-6)}
    names = ["code_error", "input_margin_lsb"]

    # Conversion 0 at 11.6 mV lies 0.2 LSB below the 12 mV transition and
    # conversion 2 at 39.2 mV 0.4 LSB above 38 mV. The second case swaps
    # the two distances, 11.2 mV and 39.6 mV.
    near_first = [("0.489  150n 0.489", "0.4884  150n 0.4884"), ("0.461  550n 0.461", "0.4608  550n 0.4608")]
    near_last = [("0.489  150n 0.489", "0.4888  150n 0.4888"), ("0.461  550n 0.461", "0.4604  550n 0.4604")]
    return [
        ("code error: known codes", lambda: check_answer(
            deck, known, rows=(CONVERSION, rows))),
        ("code error: larger miss last", lambda: check_answer(
            deck, known,
            [("700.1n 21  900n 21  900.1n", "700.1n 20  900n 20  900.1n"),
             ("1100.1n 30)", "1100.1n 29)")], rows=(CONVERSION, later))),
        ("code error: invalid conversion", lambda: check_answer(
            deck, {"code_error": (111, 0)},
            [("VVALID valid 0  1.2", "VVALID valid 0  pwl(0 1.2  500n 1.2  500.1n 0  700n 0  700.1n 1.2)")],
            rows=(CONVERSION, invalid))),
        ("input margin: smaller margin first", lambda: check_answer(
            deck, {"input_margin_lsb": (0.2, 1e-6)}, near_first,
            rows=(CONVERSION, [(0, 11.6, 5, 5, 0.2), (1, 25, 12, 12, 0.5), (2, 39.2, 21, 19, 0.4),
                               (3, -3, 0, 0, 2.5), (4, 70, 30, 31, 4)]))),
        ("input margin: smaller margin last", lambda: check_answer(
            deck, {"input_margin_lsb": (0.2, 1e-6)}, near_last,
            rows=(CONVERSION, [(0, 11.2, 5, 5, 0.4), (1, 25, 12, 12, 0.5), (2, 39.6, 21, 19, 0.2),
                               (3, -3, 0, 0, 2.5), (4, 70, 30, 31, 4)]))),
        ("input margin: just above the clip", lambda: check_answer(
            deck, {"input_margin_lsb": (0.05, 1e-6)}, [("0.430  950n 0.430", "0.4379  950n 0.4379")])),
        ("code error: run ended early", lambda: check_fails(
            deck, names, [(".tran 0.1n 1.3u", ".tran 0.1n 1.15u")], "ended early")),
        ("code error: missing valid", lambda: check_fails(
            deck, names, [without(" v(valid)\n")], "missing valid")),
        ("code error: missing column", lambda: check_fails(
            deck, names, [("linearize v(col) ", "linearize ")], "missing column")),
        ("code error: not linearised", lambda: check_fails(
            deck, names, [without("linearize v(col) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid)\n")],
            "not linearised")),
        ("code error: missing code_read", lambda: check_fails(
            deck, names, [without("let code_read = 300n\n")], "missing code_read")),
    ]


# -----------------------------------------------------------------------------
# Ramp codes
# -----------------------------------------------------------------------------

RAMP = r"^conversion (\d+) input (\S+) mV code (\S+)$"


def ramp_codes_cases():
    deck = "ramp_codes.sp"
    inputs = [10, 11, 12.3, 13.3, 14.3, 15.1, 16.1, 17.1]
    codes = [2, 4, 5, 4, 5, 4, 8, 9]
    expected = {"missing_codes": (3, 0), "reversals": (2, 0), "step_spread_pct": (30, 1e-3)}
    names = list(expected)
    invalid = dict(expected, reversals=(3, 0))
    return [
        ("ramp codes: known ramp", lambda: check_answer(
            deck, expected, rows=(RAMP, list(zip(range(8), inputs, codes))))),
        ("ramp codes: larger step deviation last", lambda: check_answer(
            deck, expected, [("dv2 = 12.3 dv3 = 13.3", "dv2 = 11.8 dv3 = 12.8"),
                             ("dv4 = 14.3", "dv4 = 13.8")])),
        ("ramp codes: invalid conversion falls", lambda: check_answer(
            deck, invalid, [("VVALID valid 0  1.2", "VVALID valid 0  pwl(0 1.2  1500n 1.2  1500.1n 0  1700n 0  1700.1n 1.2)")],
            rows=(RAMP, list(zip(range(8), inputs, codes[:6] + [-1, 9]))))),
        ("ramp codes: run ended early", lambda: check_fails(
            deck, names, [(".tran 0.1n 1.9u", ".tran 0.1n 1.75u")], "ended early")),
        ("ramp codes: missing column", lambda: check_fails(
            deck, names, [("linearize v(col) ", "linearize ")], "missing column")),
        ("ramp codes: missing highest_code", lambda: check_fails(
            deck, names, [without("let highest_code = 7\n")], "missing highest_code")),
    ]


# -----------------------------------------------------------------------------
# Injection residual
# -----------------------------------------------------------------------------

STEPS = r"^input (\S+) mV clamp step (\S+) mV hold step (\S+) mV$"


def injection_residual_cases():
    deck = "injection_residual.sp"
    expected = {"residual_lsb": (0.15, 1e-4)}
    names = list(expected)

    def known():
        stdout = check_answer(deck, expected, rows=(STEPS, [(0, 0.3, -0.2), (25, 0.1, -0.9), (39.5, 0.5, 0.2)]))
        assert "comparator node gain 3 per input volt" in stdout, "gain line"

    return [
        ("injection: known steps", known),
        ("injection: larger step last", lambda: check_answer(
            deck, expected, [("h1 = -0.9  c2 = 0.5", "h1 = -0.5  c2 = 0.9")])),
        ("injection: comparator nodes swapped", lambda: check_fails(
            deck, names, [("VCMPN  cmpn  ground", "VCMPN  cmpp  ground"),
                          ("VCMPP  cmpp  ground", "VCMPP  cmpn  ground")], "swapped nodes")),
        ("injection: no column step for the gain", lambda: check_fails(
            deck, names, [("dv1 = 25m", "dv1 = 0")], "no column step")),
        ("injection: run ended early", lambda: check_fails(
            deck, names, [(".tran 0.1n 0.7u", ".tran 0.1n 0.55u")], "ended early")),
        ("injection: missing CMPN", lambda: check_fails(
            deck, names, [without(" v(xdut.cmpn)")], "missing CMPN")),
        ("injection: gain conversion beyond the list", lambda: check_fails(
            deck, names, [("let gain_conversion = 1", "let gain_conversion = 3")], "gain conversion")),
    ]


# -----------------------------------------------------------------------------
# Wake time
# -----------------------------------------------------------------------------

WAKE = r"^\s*conversion at (\S+) ns code (\S+) valid (\S+) input (\S+) mV margin (\S+) LSB$"


def wake_time_cases():
    deck = "wake_time.sp"
    names = ["wake_ns", "input_margin_lsb"]
    rows = [(100, 3, 1, 25, 0.5), (300, 12, 0, 25.6, 0.2), (500, 12, 1, 25, 0.5), (700, 12, 1, 25, 0.5),
            (900, 12, 1, 25, 0.5), (250, 19, 1, 41, 0.5), (450, 20, 1, 40.8, 0.4), (650, 20, 1, 41, 0.5),
            (850, 20, 1, 41, 0.5)]
    known = {"wake_ns": (450, 1e-6), "input_margin_lsb": (0.2, 1e-6)}
    reversed_wakes = [("values 0n 1200n", "values 1200n 0n"), ("values 0n 50n", "values 50n 0n"),
                      ("values 100n 1450n", "values 1450n 100n"), ("values 900n 2050n", "values 2050n 900n")]

    # 25.2 mV in the first wake and 41.6 mV in the second put the smaller
    # distance last.
    smaller_last = [("310.1n 0.4744  350n 0.4744", "310.1n 0.4748  350n 0.4748"),
                    ("1660.1n 0.4592  1700n 0.4592", "1660.1n 0.4584  1700n 0.4584")]
    return [
        ("wake: known wakes", lambda: check_answer(deck, known, rows=(WAKE, rows))),
        ("wake: latest wrong code in the second wake", lambda: check_answer(
            deck, {"wake_ns": (500, 1e-6)}, [("1770n 19  1770.1n 20", "1970n 19  1970.1n 20")])),
        ("wake: wakes listed in reverse", lambda: check_answer(
            deck, known, reversed_wakes)),
        ("wake: smaller input margin in the second wake", lambda: check_answer(
            deck, known, smaller_last)),
        ("wake: run ended early", lambda: check_fails(
            deck, names, [(".tran 0.1n 2.3u", ".tran 0.1n 2.2u")], "ended early")),
        ("wake: first conversions of one wake only", lambda: check_fails(
            deck, names, [("values 100n 1450n", "values 100n")], "short firsts")),
        ("wake: missing valid", lambda: check_fails(
            deck, names, [without(" v(valid)\n")], "missing valid")),
        ("wake: missing column", lambda: check_fails(
            deck, names, [("linearize v(col) ", "linearize ")], "missing column")),
    ]


# -----------------------------------------------------------------------------
# Tester steps
# -----------------------------------------------------------------------------

TEST_STEP = r"^test step (\d+) code (\S+) expected (\S+)$"


def step_error_cases():
    deck = "step_error.sp"
    names = ["step_error"]
    return [
        ("tester: known steps", lambda: check_answer(
            deck, {"step_error": (2, 0)},
            rows=(TEST_STEP, [(0, 2, 2), (1, 10, 10), (2, 20, 18), (3, 25, 26)]))),
        ("tester: larger miss last", lambda: check_answer(
            deck, {"step_error": (2, 0)}, [("code1 = 10  code2 = 20  code3 = 25", "code1 = 9  code2 = 18  code3 = 28")])),
        ("tester: invalid step", lambda: check_answer(
            deck, {"step_error": (99, 0)},
            [("VVALID valid 0  1.2", "VVALID valid 0  pwl(0 1.2  580n 1.2  580.1n 0  1100n 0  1100.1n 1.2)")])),
        ("tester: run ended early", lambda: check_fails(
            deck, names, [(".tran 0.1n 1.9u", ".tran 0.1n 1.8u")], "ended early")),
        ("tester: missing CODE0", lambda: check_fails(
            deck, names, [without(" v(code0)")], "missing CODE0")),
        ("tester: missing codes_per_step", lambda: check_fails(
            deck, names, [without("let codes_per_step = 8\n")], "missing codes_per_step")),
    ]


# -----------------------------------------------------------------------------
# Common-mode settling
# -----------------------------------------------------------------------------

SETTLES = r"^preset (?:high|low) settles at (\S+) ns to (\S+) mV$"


def common_mode_settling_cases():
    deck = "common_mode_settling.sp"
    names = ["settle_ns"]
    return [
        ("settling: low core later", lambda: check_answer(
            deck, {"settle_ns": (445, 1e-6)}, rows=(SETTLES, [(295, 600), (445, 600)]))),
        ("settling: high core later", lambda: check_answer(
            deck, {"settle_ns": (445, 1e-6)}, [("kick_high = 0  kick_low = 8", "kick_high = 8  kick_low = 0")],
            rows=(SETTLES, [(445, 600), (195, 600)]))),
        ("settling: last sample off", lambda: check_answer(
            deck, {"settle_ns": (785, 1e-6)}, [("late_low = 0", "late_low = 40")],
            rows=(SETTLES, [(295, 600), (785, 610)]))),
        ("settling: preset low did not take", lambda: check_fails(
            deck, names, [("pwl(0 0.1  10n 0.1", "pwl(0 0.7  10n 0.1"),
                          ("pwl(0 -0.1  10n -0.1", "pwl(0 0.5  10n -0.1")], "preset")),
        ("settling: run ended early", lambda: check_fails(
            deck, names, [(".tran 0.1n 800n", ".tran 0.1n 700n")], "ended early")),
        ("settling: missing low core output", lambda: check_fails(
            deck, names, [without(" v(xcdsl.out_n)\n")], "missing output")),
    ]


# -----------------------------------------------------------------------------
# Power averages
# -----------------------------------------------------------------------------

def power_averages_cases():
    deck = "power_averages.sp"
    idle_supply = (0.8 + 1000 * 0.5) / 1001
    expected = {
        "active_uw": (126.9, 1e-4),
        "powerdown_ua": (idle_supply + 0.15, 1e-5),
        "powerdown_logic_na": (200, 1e-3),
        "powerdown_always_on_na": (100, 1e-3),
        "powerdown_analog_na": (idle_supply * 1e3 + 100 - 300, 1e-2),
        "powerdown_ibias_na": (50, 1e-3),
    }
    names = list(expected)

    def known():
        stdout = check_answer(deck, expected)
        assert lines(stdout, r"^active supply current (\S+) uA, of which the logic header (\S+) uA$") == [(100, 30)], "active line"
        assert lines(stdout, r"^lowest logic supply (\S+) V$") == [(1.1,)], "logic supply line"
        assert lines(stdout, r"^power-down current (\S+) uA from 285 to 385 ns$") == [(0.95,)], "earlier line"

    return [
        ("power: known currents", known),
        ("power: run ended early", lambda: check_fails(
            deck, names, [(".tran 0.1n 900n", ".tran 0.1n 850n")], "ended early")),
        ("power: missing always-on supply", lambda: check_fails(
            deck, names, [without(" i(valways)")], "missing VALWAYS")),
        ("power: missing always-on header", lambda: check_fails(
            deck, names, [without("let always_header = v(always_head)\n")], "missing header")),
    ]


# -----------------------------------------------------------------------------
# Phase margin
# -----------------------------------------------------------------------------

def phase_margin_cases():
    deck = "phase_margin.sp"
    names = ["margin_deg"]
    flat = "let tv = 10 + 0*frequency\nlet ti = 10 + 0*frequency\n"
    twice = (SOURCE + "phase_margin.ctl\n",
             SOURCE + "phase_margin.ctl\n" + flat + SOURCE + "phase_margin.ctl\n")
    return [
        ("margin: two-pole loop", lambda: check_answer(
            deck, {"margin_deg": (65.5932, 0.01), "unity_hz": (9.1018e6, 5e3), "start_db": (59.9568, 1e-3)})),
        ("margin: resonance above the crossing", lambda: check_answer(
            deck, {"margin_deg": (65.5854, 0.01), "unity_hz": (9.0938e6, 5e3)}, [("let peak = 0", "let peak = 5")])),
        ("margin: positive feedback", lambda: check_fails(
            deck, names, [("let loop = 1000/", "let loop = -1000/")], "positive feedback")),
        ("margin: below unity at the start", lambda: check_fails(
            deck, names, [("let loop = 1000/", "let loop = 0.5/")], "below unity")),
        ("margin: no crossing after a good one", lambda: check_fails(deck, names, [twice], "no crossing")),
        ("margin: missing ti", lambda: check_fails(
            deck, names, [without("let ti   = 3*loop + 2\n")], "missing ti")),
    ]


# -----------------------------------------------------------------------------
# On-resistance
# -----------------------------------------------------------------------------

BRANCH = r"^(v\w+) worst (\S+) kOhm$"


def on_resistance_cases():
    deck = "on_resistance.sp"
    names = ["ron_kohm"]

    def known():
        stdout = check_answer(deck, {"ron_kohm": (8, 1e-6)})
        assert re.search(r"^vfirst worst 8 kOhm$", stdout, re.M), "first branch line"
        assert re.search(r"^vsecond worst 6\.25 kOhm$", stdout, re.M), "second branch line"

    return [
        ("resistance: worst in the first branch", known),
        ("resistance: worst in the last branch", lambda: check_answer(
            deck, {"ron_kohm": (10, 1e-6)}, [("second0 = 1.6u", "second0 = 1u")])),
        ("resistance: branches listed in reverse", lambda: check_answer(
            deck, {"ron_kohm": (8, 1e-6)}, [("( vfirst vsecond )", "( vsecond vfirst )")])),
        ("resistance: open switch", lambda: check_fails(
            deck, names, [("second1 = 2u", "second1 = 0")], "open switch")),
        ("resistance: missing branch", lambda: check_fails(
            deck, names, [("( vfirst vsecond )", "( vfirst vsecond vthird )")], "missing branch")),
        ("resistance: run ended early", lambda: check_fails(
            deck, names, [(".tran 20p 60n", ".tran 20p 52n")], "ended early")),
        ("resistance: missing branch list", lambda: check_fails(
            deck, names, [without("set branches = ( vfirst vsecond )\n")], "missing branch list")),
        ("resistance: missing level_starts", lambda: check_fails(
            deck, names, [without("compose level_starts values 10n 30n 50n\n")], "missing levels")),
    ]


# -----------------------------------------------------------------------------
# Input noise
# -----------------------------------------------------------------------------

TERMS = r"^HOLD sample (\S+), clamp sample (\S+), comparator (\S+) over (\S+) ns$"


def input_noise_cases():
    deck = "input_noise.sp"
    names = ["noise_uv"]
    kt = 1.380649e-23 * 300.15
    hold = 1e6 * math.sqrt(kt / 1e-12 * (1 - math.exp(-1))) / 2
    clamp = 1e6 * math.sqrt(kt / 4e-12 * (1 - math.exp(-2))) / 2
    comparator = 1e6 * 2 * math.sqrt(4 * kt * 500) / math.sqrt(2 * 8e-9) / 2
    total = math.sqrt(hold**2 + clamp**2 + comparator**2)

    def known(edits, order):
        code, stdout = simulate(deck, edits)
        assert code == 0, f"exit {code}"
        found = figures(stdout)
        assert "noise_uv" in found, "noise_uv not printed"
        assert abs(found["noise_uv"] - total) <= 0.01, f"noise_uv = {found['noise_uv']}, expected {total:.4f}"
        rows = lines(stdout, TERMS)
        assert len(rows) == 1, f"{len(rows)} term lines"
        for seen, wanted, tolerance in zip(rows[0], order + (comparator, 8), (0.01, 0.01, 1e-3, 1e-6)):
            assert abs(seen - wanted) <= tolerance, f"terms {rows[0]}, expected {order}"

    swapped = [("set hold_plot = noise1", "set hold_plot = noise3"),
               ("set clamp_plot = noise3", "set clamp_plot = noise1")]
    return [
        ("noise: known terms", lambda: known((), (hold, clamp))),
        ("noise: samples swapped", lambda: known(swapped, (clamp, hold))),
        ("noise: comparator edges swapped", lambda: check_fails(
            deck, names, [("let latched     = 5n", "let latched     = 13n"),
                          ("let tripped     = 13n", "let tripped     = 5n")], "swapped edges")),
        ("noise: noiseless HOLD filter", lambda: check_fails(
            deck, names, [("hold   50k", "hold   50k noisy=0")], "noiseless filter")),
        ("noise: noiseless divider", lambda: check_fails(
            deck, names, [("half   1k", "half   1k noisy=0"), ("0      1k", "0      1k noisy=0")],
            "noiseless divider")),
        ("noise: missing comparator edge", lambda: check_fails(
            deck, names, [without("let tripped     = 13n\n")], "missing edge")),
        ("noise: integrated plot for a spectrum", lambda: check_fails(
            deck, names, [("set hold_plot = noise1", "set hold_plot = noise2")], "integrated plot")),
        ("noise: missing clamp plot", lambda: check_fails(
            deck, names, [without("set clamp_plot = noise3\n")], "missing plot")),
        ("noise: missing sample interval", lambda: check_fails(
            deck, names, [without(".csparam twindow = 50n\n")], "missing interval")),
        ("noise: missing column gain", lambda: check_fails(
            deck, names, [without("let column_gain = 2\n")], "missing gain")),
    ]


def main():
    cases = (early_end_cases() + code_error_cases() + ramp_codes_cases()
             + injection_residual_cases() + wake_time_cases() + step_error_cases()
             + common_mode_settling_cases() + power_averages_cases()
             + phase_margin_cases() + on_resistance_cases() + input_noise_cases())
    return checks.run(cases)


if __name__ == "__main__":
    sys.exit(main())
