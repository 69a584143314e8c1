#!/usr/bin/env python3
# =============================================================================
# calibrate_hits.py         Hit current against column step, per corner
# =============================================================================

import argparse
import os
import re
import subprocess
import sys
import tempfile

import numpy

# -----------------------------------------------------------------------------
# Corners and sweep
# -----------------------------------------------------------------------------

CORNERS = {
    "typical":  {"process": "tt", "passive": "typ", "vdd": 1.20, "temp": 27},
    "slow":     {"process": "ss", "passive": "wcs", "vdd": 1.08, "temp": -20},
    "fast":     {"process": "ff", "passive": "bcs", "vdd": 1.32, "temp": 85},
    "fast_low": {"process": "ff", "passive": "bcs", "vdd": 1.08, "temp": 85},
    "slow_bcs": {"process": "ss", "passive": "bcs", "vdd": 1.08, "temp": -20},
    "fast_wcs": {"process": "ff", "passive": "wcs", "vdd": 1.32, "temp": 85},
}

# The model libraries set these, so a deck can tell its corner.
PROCESS_CONTROL = {"ss": 0.4939, "tt": 1.2080, "ff": 1.4310}
PASSIVE_SCALE   = {"bcs": 0.9, "typ": 1.0, "wcs": 1.1}

OPTIONS      = "method=gear reltol=1e-3"
SWEEP_UA     = [0.1 * (k + 1) for k in range(36)]
FIT_RANGE    = (10.0, 60.0)
ORDER        = 3
COLUMN_ORDER = 2
OUTPUT       = "benches/parts/torcol_hits.spice"

DECK = """* hit calibration at {name}
.lib {models}/cornerMOSlv.lib mos_{process}
.lib {models}/cornerRES.lib res_{passive}
.lib {models}/cornerCAP.lib cap_{passive}
.lib {models}/cornerDIO.lib dio_{process}
.option {options}
.temp {temp}
.param vdd={vdd}
.include {pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include {root}/cells/torcol_bias.spice
.include {root}/benches/parts/torcol_pixel.spice
.include {root}/benches/parts/torcol_bench_bias.spice
VDD      vdd      0  {vdd}
VPWR     pwr_on   0  pwl(0 0 10n 0 10.2n {vdd})
XIBIAS   ibias    0  torcol_bench_bias
XBIAS    vdd 0 ibias pwr_on col vbn vbnc vbp vbpc vbcol vcm vcmc torcol_bias
XPIXEL   vdd 0 col pixrst photodiode torcol_pixel
XCS      col      0  cparasitic c=0.3p
VRESET   pixrst   0  pulse(0 {vdd} 540n 0.2n 0.2n 19.8n 200n)
VWINDOW  window   0  pulse(0 1 465n 0.5n 0.5n 4n 200n)
BHIT     photodiode 0 i = 1u * pwl(time, {table}) * v(window)
.tran 0.1n {tstop} 0 0.2n
.control
set num_threads=1
run
linearize v(col)
let k = 1
while k lt {count}
  let t0   = 500n + k*200n
  let vsig = v(col)[floor((t0 + 19.5n)/0.1n + 0.5)]
  let vrst = v(col)[floor((t0 + 89.5n)/0.1n + 0.5)]
  let step = (vrst - vsig)*1000
  echo "hit $&k $&step"
  let k = k + 1
end
.endc
.end
"""


def fail(message):
    sys.exit(f"calibrate_hits.py: {message}")


# -----------------------------------------------------------------------------
# Column steps from a run log
# -----------------------------------------------------------------------------

def read_steps(text, count):
    steps = {}
    for line in text.splitlines():
        if not line.startswith("hit "):
            continue
        match = re.match(r"^hit (\d+) ([-+0-9.eE]+)$", line.strip())
        if not match:
            fail(f"unreadable line: {line.strip()}")
        steps[int(match.group(1))] = float(match.group(2))
    missing = [k for k in range(1, count) if k not in steps]
    if missing:
        fail(f"no column step for hits {missing}")
    return [steps[k] for k in range(1, count)]


# -----------------------------------------------------------------------------
# Fit of hit current against column step
# -----------------------------------------------------------------------------

def fit(currents_ua, steps_mv):
    currents = numpy.array(currents_ua)
    steps = numpy.array(steps_mv)
    if len(currents) != len(steps):
        fail("currents and steps differ in length")
    if numpy.any(numpy.diff(steps) <= 0):
        fail("column steps do not rise with the hit")
    inside = (steps >= FIT_RANGE[0]) & (steps <= FIT_RANGE[1])
    if inside.sum() < ORDER + 3:
        fail("too few column steps inside the fit range")
    coefficients = numpy.polyfit(steps[inside], currents[inside], ORDER)
    residual = numpy.polyval(coefficients, steps[inside]) - currents[inside]
    slope = numpy.polyval(numpy.polyder(coefficients), steps[inside])
    if numpy.any(slope <= 0):
        fail("fitted current does not rise with the step")
    return coefficients[::-1], float(numpy.max(numpy.abs(residual / slope)))


# -----------------------------------------------------------------------------
# Channel runs
# -----------------------------------------------------------------------------

def corner_keys(corner):
    return [("sg13g2_lv_nmos_ctl", PROCESS_CONTROL[corner["process"]]),
            ("vdd", corner["vdd"]),
            ("cap_cpara", PASSIVE_SCALE[corner["passive"]])]


def corner_of(values):
    """Name the corner whose kit parameters are values, in corner_keys order."""
    for name, corner in CORNERS.items():
        if all(abs(value - key[1]) < 1e-3 for value, key in zip(values, corner_keys(corner))):
            return name
    fail(f"no corner has the kit parameters {values}")


def read_channel(text):
    """Return the corner of a convert run log and its (pixel step, column
    step) pairs in mV, one a conversion."""
    corner = None
    pixel = {}
    column = {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("kit corner "):
            match = re.match(r"^kit corner sg13g2_lv_nmos_ctl (\S+) cap_cpara (\S+) vdd (\S+)$", line)
            if not match:
                fail(f"unreadable line: {line}")
            control, passive, supply = (float(group) for group in match.groups())
            corner = corner_of([control, supply, passive])
        elif line.startswith("conversion "):
            step = re.match(r"^conversion (\d+) pixel step ([-+0-9.eE]+) mV$", line)
            measured = re.match(r"^conversion (\d+) input ([-+0-9.eE]+) mV code ", line)
            if step:
                pixel[int(step.group(1))] = float(step.group(2))
            elif measured:
                column[int(measured.group(1))] = float(measured.group(2))
            else:
                fail(f"unreadable line: {line}")
    if corner is None:
        fail("no kit corner line")
    if not pixel or set(pixel) != set(column):
        fail(f"conversions {sorted(set(pixel) ^ set(column))} lack a pixel or a column step")
    return corner, [(pixel[k], column[k]) for k in sorted(pixel)]


def fit_column(pairs):
    """Fit the pixel step as a polynomial of the channel's column step and
    return its coefficients, lowest order first, and the worst error in mV."""
    pixel = numpy.array([pair[0] for pair in pairs])
    column = numpy.array([pair[1] for pair in pairs])
    inside = (column >= FIT_RANGE[0]) & (column <= FIT_RANGE[1])
    if inside.sum() < COLUMN_ORDER + 2:
        fail("too few channel column steps inside the fit range")
    coefficients = numpy.polyfit(column[inside], pixel[inside], COLUMN_ORDER)
    range_steps = numpy.linspace(FIT_RANGE[0], FIT_RANGE[1], 51)
    if numpy.any(numpy.polyval(numpy.polyder(coefficients), range_steps) <= 0):
        fail("fitted pixel step does not rise with the column step")
    residual = numpy.polyval(coefficients, column[inside]) - pixel[inside]
    return coefficients[::-1], float(numpy.max(numpy.abs(residual)))


def column_fits(texts):
    """Fit every corner from its convert run logs. With no logs the column
    step is the pixel's own."""
    if not texts:
        return {name: ([0.0, 1.0] + [0.0] * (COLUMN_ORDER - 1), None) for name in CORNERS}
    pairs = {}
    for text in texts:
        corner, found = read_channel(text)
        pairs.setdefault(corner, []).extend(found)
    missing = [name for name in CORNERS if name not in pairs]
    if missing:
        fail(f"no convert run at {', '.join(missing)}")
    return {name: fit_column(pairs[name]) for name in CORNERS}


# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------

def simulate(name, corner, root):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        fail("PDK_ROOT is not set")
    points = []
    for k, current in enumerate([0.0] + SWEEP_UA):
        start = 500e-9 + k * 200e-9 - 40e-9
        points += [f"{start:.4g}", f"{current:.4g}", f"{start + 200e-9 - 1e-12:.6g}", f"{current:.4g}"]
    count = len(SWEEP_UA) + 1
    deck = DECK.format(name=name, models=f"{pdk}/ihp-sg13g2/libs.tech/ngspice/models", pdk=pdk,
                       root=root, options=OPTIONS, table=", ".join(points),
                       tstop=f"{500e-9 + count * 200e-9:.4g}", count=count, **corner)
    with tempfile.TemporaryDirectory() as folder:
        osdi = f"{pdk}/ihp-sg13g2/libs.tech/ngspice/osdi"
        with open(os.path.join(folder, ".spiceinit"), "w") as file:
            file.write("set num_threads=1\nset ng_nomodcheck\n")
            for model in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
                file.write(f"osdi {osdi}/{model}.osdi\n")
        with open(os.path.join(folder, "hits.sp"), "w") as file:
            file.write(deck)
        run = subprocess.run(["ngspice", "-b", "hits.sp"], cwd=folder, capture_output=True, text=True)
        if run.returncode != 0:
            fail(f"ngspice failed at {name}")
    return read_steps(run.stdout, count)


# -----------------------------------------------------------------------------
# Parameter file
# -----------------------------------------------------------------------------

def selection(names):
    """Nested choice among the named corners by their kit parameters."""
    if len(names) == 1:
        return names[0]
    for index in range(3):
        levels = sorted({corner_keys(CORNERS[name])[index][1] for name in names})
        if len(levels) > 1:
            break
    else:
        fail(f"corners {names} share process, supply and passives")
    key = corner_keys(CORNERS[names[0]])[index][0]
    groups = [[name for name in names if corner_keys(CORNERS[name])[index][1] == level] for level in levels]
    text = selection(groups[-1])
    for level, upper, group in reversed(list(zip(levels, levels[1:], groups))):
        text = f"({key} < {(level + upper) / 2:.5g} ? {selection(group)} : {text})"
    return text


def write_parameters(results, columns, path):
    names = list(CORNERS)
    lines = ["* " + "=" * 77,
             "* torcol_hits.spice         Bench hit current against column step",
             "* " + "=" * 77,
             "",
             "* Generated by benches/calibrate_hits.py. Regenerate it after a change to",
             "* the bench pixel, the bias or the channel's front end.",
             "*",
             "* hit0 to hit3 give the hit current in uA as a polynomial of the bench",
             "* pixel's column step in mV, from runs of the pixel and bias alone.",
             "* column0 to column2 give that pixel step in mV as a polynomial of the",
             "* channel's column step, which differs because the channel loads the",
             "* column with its switch and Cs."]
    if all(fit_error is None for _, fit_error in columns.values()):
        lines.append("* No channel runs were given, so the channel's step is the pixel's.")
    else:
        lines.append("* They come from the convert runs at each corner.")
    lines.append("")

    lines.append("* corner by the kit's own parameters")
    lines.append(f".func by_corner({', '.join(names)})")
    lines.append(f"+ {{{selection(names)}}}")
    lines.append("")

    rows = [(f"hit{order}", [results[name][0][order] for name in names]) for order in range(ORDER + 1)]
    rows += [(f"column{order}", [columns[name][0][order] for name in names]) for order in range(COLUMN_ORDER + 1)]
    prefix = ".param {:<8}= {{by_corner("
    lines.append(f"{'*':<{len(prefix.format(''))}}" + "  ".join(f"{name:>13}" for name in names))
    for label, values in rows:
        lines.append(prefix.format(label) + ", ".join(f"{value:13.6e}" for value in values) + ")}")
    lines.append("")

    lines.append("* pixel step for a channel column step, and the hit current for a pixel step")
    column_terms = " + ".join(["column0"] + [f"column{order}*{'*'.join(['step'] * order)}"
                                             for order in range(1, COLUMN_ORDER + 1)])
    hit_terms = " + ".join(["hit0"] + [f"hit{order}*{'*'.join(['step'] * order)}"
                                       for order in range(1, ORDER + 1)])
    lines.append(f".func pixel_step(step) {{{column_terms}}}")
    lines.append(f".func hit_current(step) {{1u*({hit_terms})}}")
    lines.append("")
    with open(path, "w") as file:
        file.write("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description="Calibrate the bench hits at every corner.")
    parser.add_argument("--column", action="append", default=[], metavar="LOG",
                        help="run log of the convert bench, at least one for every corner")
    arguments = parser.parse_args()

    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    texts = []
    for path in arguments.column:
        with open(path) as file:
            texts.append(file.read())
    columns = column_fits(texts)

    results = {}
    for name, corner in CORNERS.items():
        steps = simulate(name, corner, root)
        results[name] = fit(SWEEP_UA, steps)
        column_error = columns[name][1]
        column_text = "" if column_error is None else f", column fit error {column_error:.4f} mV"
        print(f"{name}: worst fit error {results[name][1]:.4f} mV{column_text}")
    write_parameters(results, columns, os.path.join(root, OUTPUT))


if __name__ == "__main__":
    main()
