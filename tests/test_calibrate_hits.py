#!/usr/bin/env python3
# =============================================================================
# test_calibrate_hits.py    Known answers and bad inputs for the hit fit
# =============================================================================

import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "calibrate_hits")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tests"))

import calibrate_hits
import checks

# The case pixel draws 0.05*y - 5e-4*y**2 + 5e-6*y**3 uA for a column step
# of y mV, so the fit must return exactly these coefficients.
EXPECTED = [0.0, 0.05, -5e-4, 5e-6]
COUNT = len(calibrate_hits.SWEEP_UA) + 1

# The case channel needs a pixel step of 0.2 + 0.99*c + 3e-4*c**2 mV for a
# column step of c mV. Its last conversion, at 70 mV, lies outside the fit
# range and off that curve.
COLUMN_EXPECTED = [0.2, 0.99, 3e-4]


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


# -----------------------------------------------------------------------------
# Channel runs
# -----------------------------------------------------------------------------

def edited(name, old, new):
    text = case(name)
    assert text.count(old) == 1, f"{old!r} not found once"
    return text.replace(old, new)


def check_channel_known_answer():
    corner, pairs = calibrate_hits.read_channel(case("channel.log"))
    assert corner == "typical", corner
    assert len(pairs) == 9 and pairs[2] == (25.1375, 25.0), f"{pairs}"
    coefficients, worst = calibrate_hits.fit_column(pairs)
    for got, want in zip(coefficients, COLUMN_EXPECTED):
        assert abs(got - want) < 1e-5 * abs(want) + 1e-7, f"{list(coefficients)}"
    assert worst < 1e-4, f"worst fit error {worst}"


def check_channel_worst_either_side():
    _, pairs = calibrate_hits.read_channel(case("channel.log"))
    for index in (1, 6):
        moved = list(pairs)
        moved[index] = (moved[index][0] + 0.5, moved[index][1])
        _, worst = calibrate_hits.fit_column(moved)
        assert 0.2 < worst < 0.5, f"pair {index}: worst fit error {worst}"


def check_channel_corners():
    cases = {"slow": ("0.4939", "1.1", "1.08"), "slow_bcs": ("0.4939", "0.9", "1.08"),
             "fast": ("1.431", "0.9", "1.32"), "fast_low": ("1.431", "0.9", "1.08"),
             "fast_wcs": ("1.431", "1.1", "1.32")}
    for name, (control, passive, supply) in cases.items():
        text = edited("channel.log", "sg13g2_lv_nmos_ctl 1.208 cap_cpara 1 vdd 1.2",
                      f"sg13g2_lv_nmos_ctl {control} cap_cpara {passive} vdd {supply}")
        corner, _ = calibrate_hits.read_channel(text)
        assert corner == name, f"{name} read as {corner}"


def check_channel_fails():
    bad = {
        "unknown corner": edited("channel.log", "nmos_ctl 1.208", "nmos_ctl 0.8509"),
        "no corner line": edited("channel.log", "kit corner sg13g2_lv_nmos_ctl 1.208 cap_cpara 1 vdd 1.2\n", ""),
        "missing pixel step": edited("channel.log", "conversion 4 pixel step 39.266300 mV\n", ""),
        "missing column step": edited("channel.log", "conversion 6 input 53 mV", "conversion 9 input 53 mV"),
        "garbled pixel step": edited("channel.log", "pixel step 25.137500 mV", "pixel step 25.1x mV"),
    }
    for reason, text in bad.items():
        assert fails(lambda: calibrate_hits.read_channel(text)), reason


def check_channel_every_corner():
    assert fails(lambda: calibrate_hits.column_fits([case("channel.log")])), "one corner only"
    identity = calibrate_hits.column_fits([])
    assert all(fit == ([0.0, 1.0, 0.0], None) for fit in identity.values()), f"{identity}"


# -----------------------------------------------------------------------------
# Parameter file
# -----------------------------------------------------------------------------

KIT = {"typical": (1.2080, 1.0, 1.2), "slow": (0.4939, 1.1, 1.08), "fast": (1.4310, 0.9, 1.32),
       "fast_low": (1.4310, 0.9, 1.08), "slow_bcs": (0.4939, 0.9, 1.08), "fast_wcs": (1.4310, 1.1, 1.32)}

PROBE = """* parameter file probe
.param sg13g2_lv_nmos_ctl = {control}
.param cap_cpara = {passive}
.param vdd = {supply}
.include {path}
.csparam corner_hit = {{hit0}}
.csparam corner_column = {{column0}}
.csparam pixel = {{pixel_step(20)}}
.csparam current = {{hit_current(10)}}
VSOURCE a 0 1
RLOAD a 0 1
.op
.control
run
echo "probe $&corner_hit $&corner_column $&pixel $&current"
.endc
.end
"""


def check_parameter_file():
    assert shutil.which("ngspice"), "ngspice not found"
    names = list(calibrate_hits.CORNERS)
    # Corner k has hit0 = k + 1, hit1 = 0.1, hit2 = 1e-3, hit3 = 1e-5, and a
    # pixel step of (k + 1)/10 + 1.01*c + 2e-4*c**2 mV.
    results = {name: ([k + 1.0, 0.1, 1e-3, 1e-5], 0.0) for k, name in enumerate(names)}
    columns = {name: ([(k + 1) / 10, 1.01, 2e-4], 0.0) for k, name in enumerate(names)}
    folder = tempfile.mkdtemp(prefix="calibrate_hits_")
    try:
        path = os.path.join(folder, "hits.spice")
        calibrate_hits.write_parameters(results, columns, path)
        for k, name in enumerate(names):
            control, passive, supply = KIT[name]
            with open(os.path.join(folder, "probe.sp"), "w") as file:
                file.write(PROBE.format(control=control, passive=passive, supply=supply, path=path))
            run = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=folder, capture_output=True, text=True)
            match = re.search(r"^probe (\S+) (\S+) (\S+) (\S+)$", run.stdout, re.M)
            assert run.returncode == 0 and match, f"{name}: ngspice failed"
            hit, column, pixel, current = (float(group) for group in match.groups())
            assert hit == k + 1 and abs(column - (k + 1) / 10) < 1e-9, f"{name} read corner values {hit}, {column}"
            assert abs(pixel - ((k + 1) / 10 + 20.28)) < 1e-9, f"{name}: pixel step {pixel}"
            assert abs(current - 1e-6 * (k + 1 + 1 + 0.1 + 0.01)) < 1e-15, f"{name}: hit current {current}"
    finally:
        shutil.rmtree(folder)


def main():
    cases = [
        ("known answer", check_known_answer),
        ("worst error early and late", check_worst_either_side),
        ("falling steps", check_falling_steps),
        ("missing hits", lambda: assert_true(fails(lambda: calibrate_hits.read_steps(case("short.log"), COUNT)))),
        ("garbled line", lambda: assert_true(fails(lambda: calibrate_hits.read_steps(case("garbled.log"), COUNT)))),
        ("channel: known answer", check_channel_known_answer),
        ("channel: worst error early and late", check_channel_worst_either_side),
        ("channel: corners from the kit parameters", check_channel_corners),
        ("channel: bad logs", check_channel_fails),
        ("channel: every corner or none", check_channel_every_corner),
        ("parameter file: values by corner", check_parameter_file),
    ]
    return checks.run(cases)


def assert_true(value):
    assert value, "did not fail"


if __name__ == "__main__":
    sys.exit(main())
