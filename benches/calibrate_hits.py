#!/usr/bin/env python3
# =============================================================================
# calibrate_hits.py         Hit current against column step, per corner
# =============================================================================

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
    "slow":    {"process": "ss", "passive": "wcs", "vdd": 1.08, "temp": -20},
    "typical": {"process": "tt", "passive": "typ", "vdd": 1.20, "temp": 27},
    "fast":    {"process": "ff", "passive": "bcs", "vdd": 1.32, "temp": 85},
}

OPTIONS    = "method=gear reltol=1e-3"
SWEEP_UA   = [0.1 * (k + 1) for k in range(36)]
FIT_RANGE  = (10.0, 60.0)
ORDER      = 3
OUTPUT     = "benches/parts/torcol_hits.spice"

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

def write_parameters(results, path):
    lines = ["* " + "=" * 77,
             "* torcol_hits.spice         Bench hit current against column step",
             "* " + "=" * 77,
             "",
             "* Generated by benches/calibrate_hits.py from runs of the bench pixel and",
             "* bias at each corner. Regenerate it after a change to either.",
             "* The hit current in uA is the polynomial of the column step in mV.",
             ""]
    for order in range(ORDER + 1):
        slow, typical, fast = (results[name][0][order] for name in ("slow", "typical", "fast"))
        lines.append(f".param hit{order} = {{vdd < 1.14 ? {slow:.6e} : (vdd > 1.26 ? {fast:.6e} : {typical:.6e})}}")
    lines.append("")
    with open(path, "w") as file:
        file.write("\n".join(lines))


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    results = {}
    for name, corner in CORNERS.items():
        steps = simulate(name, corner, root)
        results[name] = fit(SWEEP_UA, steps)
        print(f"{name}: worst fit error {results[name][1]:.4f} mV")
    write_parameters(results, os.path.join(root, OUTPUT))


if __name__ == "__main__":
    main()
