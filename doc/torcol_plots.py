# =============================================================================
# torcol_plots.py           Datasheet curves from a sign-off run folder
# =============================================================================

import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

from torcol_parameters import conversions  # noqa: E402

CORNERS = ["typical", "slow", "fast"]
COLOURS = {"typical": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
SIZE = (6.4, 3.4)
DPI = 100


def read(path):
    with open(path) as handle:
        return handle.read()


def save(figure, name, source):
    figure.text(0.99, 0.01, source, ha="right", va="bottom", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    path = os.path.join(ROOT, "doc", name)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# -----------------------------------------------------------------------------
# Model transfer and DNL
# -----------------------------------------------------------------------------

def model_transfer(run, label):
    figure, (transfer, linearity) = plt.subplots(1, 2, figsize=SIZE)
    for corner in CORNERS:
        found = conversions(read(os.path.join(run, "spec", "model", corner, "ramp",
                                              "model.log")))
        inputs = [level for level, _ in found]
        codes = [code for _, code in found]
        if corner == "typical":
            transfer.step(inputs, codes, where="mid", color=COLOURS[corner], label="model")
            transfer.plot([0, 64], [0, 32], color="grey", linewidth=0.6, linestyle=":",
                          label="dv / 2 mV")
        counts = [codes.count(code) for code in range(32)]
        dnl = [counts[code] / 8 - 1 for code in range(1, 31)]
        linearity.plot(range(1, 31), dnl, marker=".", color=COLOURS[corner], label=corner)
    transfer.set_xlabel("Column step (mV)")
    transfer.set_ylabel("Code")
    transfer.set_title("Model transfer, typical", fontsize=9)
    transfer.legend(fontsize=7)
    linearity.axhline(0.5, color="grey", linewidth=0.6, linestyle="--")
    linearity.axhline(-0.5, color="grey", linewidth=0.6, linestyle="--")
    linearity.set_ylim(-1, 1)
    linearity.set_xlabel("Code")
    linearity.set_ylabel("DNL (LSB)")
    linearity.set_title("Model DNL, 256-step ramp", fontsize=9)
    linearity.legend(fontsize=7)
    save(figure, "torcol_model_transfer.png", f"model bench, {label}")


# -----------------------------------------------------------------------------
# Transistor ramp against the model
# -----------------------------------------------------------------------------

LINE = re.compile(r"^input (\S+) mV transistors (-?\d+) model (-?\d+)$", re.MULTILINE)


def agreement(run, label):
    figure, panels = plt.subplots(1, 3, figsize=SIZE, sharey=True)
    for panel, corner in zip(panels, CORNERS):
        rows = LINE.findall(read(os.path.join(run, "spec", "ramp", corner, "command.log")))
        if len(rows) != 32:
            sys.exit(f"torcol_plots.py: {len(rows)} ramp conversions at {corner}")
        inputs = [float(level) for level, _, _ in rows]
        panel.plot(inputs, [int(code) for _, code, _ in rows], marker="o", markersize=3,
                   linestyle="none", color=COLOURS[corner], label="transistors")
        panel.plot(inputs, [int(code) for _, _, code in rows], marker="x", markersize=4,
                   linestyle="none", color="black", label="model")
        panel.set_title(corner, fontsize=9)
        panel.set_xlabel("Column step (mV)")
    panels[0].set_ylabel("Code")
    panels[0].legend(fontsize=7)
    save(figure, "torcol_agreement.png", f"ramp bench, extracted core, {label}")


# -----------------------------------------------------------------------------
# Wake
# -----------------------------------------------------------------------------

OFFSET = re.compile(r"^clock offset (\S+) ns steady code (\S+)$")
CONVERSION = re.compile(r"^\s+conversion at (\S+) ns code (\S+) valid (\S+)")


def wake(run, label):
    figure, axes = plt.subplots(figsize=SIZE)
    runs, steady = [], None
    for line in read(os.path.join(run, "spec", "wake", "typical", "run.log")).splitlines():
        match = OFFSET.match(line)
        if match:
            runs.append((float(match.group(1)), []))
            steady = float(match.group(2))
            continue
        match = CONVERSION.match(line)
        if match and runs:
            runs[-1][1].append((float(match.group(1)), float(match.group(2))))
    if not runs:
        sys.exit("torcol_plots.py: no wake runs in the wake log")
    # Each wake sits a little above the one before, so that equal codes stay apart.
    for number, (offset, points) in enumerate(runs):
        axes.plot([t for t, _ in points], [code + 0.08 * number for _, code in points],
                  marker="o", markersize=3, label=f"clock {offset:.0f} ns late")
    axes.axhline(steady, color="grey", linewidth=0.6, linestyle=":")
    axes.axvline(500, color="grey", linewidth=0.6, linestyle="--")
    axes.set_ylim(steady - 3, steady + 3)
    axes.set_yticks(range(int(steady) - 3, int(steady) + 4))
    axes.set_xlabel("Conversion start after PWR_ON (ns)")
    axes.set_ylabel("Code")
    axes.set_title("Wake from power-down, typical", fontsize=9)
    axes.legend(fontsize=7)
    save(figure, "torcol_wake.png", f"wake bench, extracted core, {label}")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: torcol_plots.py SIGNOFF_FOLDER RUN_LABEL")
    run, label = sys.argv[1], sys.argv[2]
    model_transfer(run, label)
    agreement(run, label)
    wake(run, label)


if __name__ == "__main__":
    main()
