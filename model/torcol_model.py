# =============================================================================
# torcol_model.py           Model and ramp benches of the channel
# =============================================================================

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from torcol_parameters import (RecordError, bit_steps, code_difference,  # noqa: E402
                               conversion_levels, conversions, dnl, figure,
                               gain_memory_division_offset, linearity,
                               read_record, time_constant, transitions, wake_time)

ROOT = os.getcwd()
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SOURCES = ["rtl/torcol_sar.sv", "model/torcol_channel.sv", "model/torcol_model_bench.sv"]
RAMP_PER_CODE = 8
RAMP_CONVERSIONS = 32
RAMP_FIGURES = ["missing_codes", "reversals", "step_spread_pct"]

RECORD = ["v(col)", "v(cmpp)", "v(cmpn)", "v(xcds.out_p)", "v(xcds.out_n)",
          "v(vbn)", "v(vbnc)", "v(vbp)", "v(vbpc)", "v(vcm)", "v(vcmc)"]
BIAS = ["v(vbn)", "v(vbnc)", "v(vbp)", "v(vbpc)"]
WAKE_FRACTION = 0.01


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def subcircuits(text):
    return set(re.findall(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE))


def inline(path, defined, seen):
    """Deck text with its includes inlined and the netlist's subcircuits dropped."""
    lines = []
    skipping = False
    with open(path) as handle:
        for line in handle:
            words = line.split()
            keyword = words[0].lower() if words else ""
            if keyword == ".subckt" and len(words) > 1 and words[1] in defined:
                skipping = True
            if skipping:
                if keyword == ".ends":
                    skipping = False
                continue
            if keyword == ".include":
                included = os.path.join(ROOT, words[1].strip("\"'"))
                if included not in seen:
                    seen.add(included)
                    lines.append(inline(included, defined, seen))
                continue
            if keyword == ".end":
                continue
            lines.append(line.replace("$ROOT", ROOT).rstrip("\n"))
    return "\n".join(lines)


def kit_cells(text, defined):
    """Kit standard cells that the deck instantiates and the netlist lacks."""
    wanted = set(re.findall(r"\b(sg13g2_\w+)\s*$", text, re.MULTILINE)) - defined
    if not wanted:
        return ""
    path = os.path.join(os.environ["PDK_ROOT"], KIT_CELLS)
    found, lines, keeping = set(), [], False
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower() == ".subckt":
                keeping = words[1] in wanted
                if keeping:
                    found.add(words[1])
            if keeping:
                lines.append(line.rstrip("\n"))
            if words and words[0].lower() == ".ends":
                keeping = False
    if found != wanted:
        raise BenchError(f"kit cells not found: {', '.join(sorted(wanted - found))}")
    return "\n".join(lines)


def simulate(deck, folder, name):
    """Run one deck through the sign-off header and netlist in its own folder."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set")
    with open(netlist) as handle:
        defined = subcircuits(handle.read())
    body = inline(os.path.join(ROOT, deck), defined, set())
    run = os.path.join(folder, name)
    os.makedirs(run, exist_ok=True)
    with open(header) as handle:
        title_and_models = handle.read()
    with open(os.path.join(run, "run.sp"), "w") as handle:
        handle.write(title_and_models.rstrip("\n") + "\n")
        handle.write(f".include {netlist}\n")
        handle.write(kit_cells(body, defined) + "\n")
        handle.write(body + "\n.end\n")
    osdi = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
    with open(os.path.join(run, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n")
        for model in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
            handle.write(f"osdi {osdi}/{model}.osdi\n")
    with open(os.path.join(run, "run.log"), "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    with open(os.path.join(run, "run.log")) as handle:
        text = handle.read()
    if status != 0 or re.search(r"^\s*Error\b|simulation interrupted|aborted", text,
                                re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"{deck} failed, see {run}/run.log")
    return run, text


# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------

def block_parameters(folder):
    run, _ = simulate("model/torcol_blocks.sp", folder, "blocks")
    times = {}
    with open(os.path.join(run, "blocks_times.txt")) as handle:
        for line in handle:
            name, value = line.split()
            times[name] = float(value)
    record = read_record(os.path.join(run, "blocks.txt"), RECORD)
    first, second, third = times["first"], times["second"], times["third"]
    gain, memory, division, offset = gain_memory_division_offset(
        conversion_levels(record, first), conversion_levels(record, second),
        conversion_levels(record, third))
    output = [p - n for p, n in zip(record["v(xcds.out_p)"], record["v(xcds.out_n)"])]
    tau = time_constant(record["time"], output, second + 45e-9, second + 89.5e-9)
    steps = bit_steps(record, [third + 110e-9 + 20e-9 * bit for bit in range(5)])
    wake = wake_time(record, BIAS, times["power"], first - 10e-9, WAKE_FRACTION)
    parameters = {"GAIN": gain, "MEMORY": memory, "DIVISION": division, "OFFSET": offset,
                  "TAU": tau * 1e9, "WAKE": wake * 1e9}
    for bit, step in zip((4, 3, 2, 1, 0), steps):
        parameters[f"STEP{bit}"] = step
    return parameters


def report(parameters):
    units = {"GAIN": "V/V", "MEMORY": "V/V", "DIVISION": "V/V", "OFFSET": "V", "TAU": "ns",
             "WAKE": "ns"}
    for name, value in parameters.items():
        print(f"model parameter {name} {value:.6g} {units.get(name, 'V')}")


# -----------------------------------------------------------------------------
# Model runs
# -----------------------------------------------------------------------------

def model_codes(parameters, inputs, folder):
    """Codes of the model for a list of column steps in mV."""
    os.makedirs(folder, exist_ok=True)
    listing = os.path.join(folder, "inputs.txt")
    with open(listing, "w") as handle:
        handle.write("".join(f"{level:.4f}\n" for level in inputs))
    compiled = os.path.join(folder, "model.vvp")
    command = ["iverilog", "-g2012", "-o", compiled]
    for name, value in parameters.items():
        command.append(f"-Ptorcol_model_bench.{name}={value:.9g}")
    command += [os.path.join(ROOT, source) for source in SOURCES]
    if subprocess.run(command).returncode != 0:
        raise BenchError("the model did not compile")
    result = subprocess.run(["vvp", "-n", compiled, f"+inputs={listing}"],
                            capture_output=True, text=True)
    with open(os.path.join(folder, "model.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the model run failed, see {folder}/model.log")
    found = conversions(result.stdout)
    if len(found) != len(inputs):
        raise BenchError(f"the model gave {len(found)} codes for {len(inputs)} inputs")
    return [code for _, code in found]


def ramp_inputs():
    """256 column steps across the full scale, each in the middle of its bin."""
    count = 32 * RAMP_PER_CODE
    return [(k + 0.5) * 64.0 / count for k in range(count)]


# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------

def model_bench(folder):
    parameters = block_parameters(folder)
    report(parameters)
    inputs = ramp_inputs()
    codes = model_codes(parameters, inputs, os.path.join(folder, "ramp"))
    offset, gain, inl = linearity(transitions(inputs, codes))
    print(f"dnl_lsb = {dnl(codes, RAMP_PER_CODE):.4f}")
    print(f"offset_error_lsb = {offset:.4f}")
    print(f"gain_error_lsb = {gain:.4f}")
    print(f"inl_lsb = {inl:.4f}")


def ramp_bench(folder):
    parameters = block_parameters(folder)
    report(parameters)
    _, text = simulate("benches/ramp.sp", folder, "ramp")
    measured = conversions(text)
    if len(measured) != RAMP_CONVERSIONS:
        raise BenchError(f"the transistor ramp gave {len(measured)} conversions")
    values = {name: figure(text, name) for name in RAMP_FIGURES}
    codes = model_codes(parameters, [level for level, _ in measured],
                        os.path.join(folder, "model"))
    for (level, theirs), ours in zip(measured, codes):
        print(f"input {level:.4f} mV transistors {theirs} model {ours}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"code_diff = {code_difference(codes, [code for _, code in measured])}")


def main():
    benches = {"model": model_bench, "ramp": ramp_bench}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        sys.exit("usage: torcol_model.py model|ramp")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("torcol_model.py: SIGNOFF_DIR is not set")
    try:
        benches[sys.argv[1]](folder)
    except (BenchError, RecordError, OSError, KeyError, ValueError) as error:
        sys.exit(f"torcol_model.py: {error}")


if __name__ == "__main__":
    main()
