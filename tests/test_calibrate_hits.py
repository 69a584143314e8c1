#!/usr/bin/env python3
# =============================================================================
# test_calibrate_hits.py    Known answers and bad inputs for the hit fit
# =============================================================================

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "calibrate_hits")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tests"))

import calibrate_hits
import checks

# The case pixel draws 0.01*y - 1e-4*y**2 + 1e-6*y**3 uA for a column step
# of y mV, so the fit must return exactly these coefficients.
EXPECTED = [0.0, 0.01, -1e-4, 1e-6]
COUNT = len(calibrate_hits.SWEEP_UA) + 1


def case(name):
    with open(os.path.join(CASES, name)) as file:
        return file.read()


def fails(action):
    try:
        action()
    except SystemExit as stop:
        return stop.code not in (0, None)
    return False


def check_known_answer():
    steps = calibrate_hits.read_steps(case("cubic.log"), COUNT)
    coefficients, worst = calibrate_hits.fit(calibrate_hits.SWEEP_UA, steps)
    for got, want in zip(coefficients, EXPECTED):
        assert abs(got - want) < 1e-4 * abs(want) + 1e-7, f"{list(coefficients)}"
    assert worst < 1e-4, f"worst fit error {worst}"


def check_worst_either_side():
    steps = calibrate_hits.read_steps(case("cubic.log"), COUNT)
    inside = [k for k, step in enumerate(steps) if 15 < step < 55]
    for index in (inside[1], inside[-2]):
        moved = list(steps)
        moved[index] += 0.5
        _, worst = calibrate_hits.fit(calibrate_hits.SWEEP_UA, moved)
        assert 0.2 < worst < 0.6, f"step {index}: worst fit error {worst}"


def check_falling_steps():
    steps = calibrate_hits.read_steps(case("falling.log"), COUNT)
    assert fails(lambda: calibrate_hits.fit(calibrate_hits.SWEEP_UA, steps))


def main():
    cases = [
        ("known answer", check_known_answer),
        ("worst error early and late", check_worst_either_side),
        ("falling steps", check_falling_steps),
        ("missing hits", lambda: assert_true(fails(lambda: calibrate_hits.read_steps(case("short.log"), COUNT)))),
        ("garbled line", lambda: assert_true(fails(lambda: calibrate_hits.read_steps(case("garbled.log"), COUNT)))),
    ]
    return checks.run(cases)


def assert_true(value):
    assert value, "did not fail"


if __name__ == "__main__":
    sys.exit(main())
