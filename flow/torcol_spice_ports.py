# =============================================================================
# torcol_spice_ports.py     Mapped sequencer to the torcol_sequencer subcircuit
# =============================================================================

import os
import sys

# -----------------------------------------------------------------------------
# Port names
# -----------------------------------------------------------------------------

INPUTS = {"clk": "CLK", "pwr_on": "PWR_ON", "test": "TEST", "comp": "COMP"}

OUTPUTS = {"az": "AZ", "clamp": "CLAMP", "hold": "HOLD", "ph1": "PH1", "ph2": "PH2",
           "latch": "LATCH", "testsel": "TESTSEL", "pixrst": "PIXRST",
           "bits_4_": "B4", "bits_3_": "B3", "bits_2_": "B2", "bits_1_": "B1", "bits_0_": "B0",
           "code_4_": "CODE4", "code_3_": "CODE3", "code_2_": "CODE2", "code_1_": "CODE1",
           "code_0_": "CODE0", "valid": "VALID"}

PORTS = ["VDD", "VSS", *INPUTS.values(), *OUTPUTS.values()]

# The logic runs on the switched supply, and its reset is READY, which the
# supply cell holds low until that supply is up.
LOGIC_NETS = {"pwr_on": "ready"}
SUPPLIES = ("VDD", "VSS")
LOGIC_SUPPLY = {"VDD": "logic_supply", "VSS": "VSS"}
DRIVER = "sg13g2_inv_1"
SUPPLY_CELL = "torcol_logic_supply"
SUPPLY_ORDER = ["AZ", "CLAMP", "HOLD", "PIXRST", "PH1", "PH2", "LATCH", "TESTSEL",
                "B4", "B3", "B2", "B1", "B0", "CODE4", "CODE3", "CODE2", "CODE1", "CODE0",
                "VALID"]
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def fail(message):
    sys.exit(f"torcol_spice_ports.py: {message}")


def spice_lines(path):
    lines = []
    for line in open(path).read().splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


# -----------------------------------------------------------------------------
# Kit cell pins
# -----------------------------------------------------------------------------

def kit_pins():
    root = os.environ.get("PDK_ROOT")
    if not root:
        fail("PDK_ROOT is not set")
    pins = {}
    for line in spice_lines(os.path.join(root, KIT_CELLS)):
        words = line.split()
        if words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    return pins


# -----------------------------------------------------------------------------
# Mapped netlist
# -----------------------------------------------------------------------------

def read_mapped(path):
    ports, cells, jumpers = None, [], []
    for line in spice_lines(path):
        words = line.split()
        first = words[0].lower()
        if first == ".subckt":
            if words[1] != "torcol_sar":
                fail(f"unexpected subcircuit {words[1]}")
            ports = words[2:]
        elif first == ".ends":
            continue
        elif first.startswith("x"):
            cells.append((words[0], words[1:-1], words[-1]))
        elif first.startswith("v") and words[3:] == ["DC", "0"]:
            jumpers.append((words[1], words[2]))
        else:
            fail(f"cannot read the line '{line}'")
    if ports is None:
        fail(f"{path} holds no torcol_sar subcircuit")
    return ports, cells, jumpers


def main():
    if len(sys.argv) != 3:
        fail("usage: torcol_spice_ports.py MAPPED.spice OUTPUT.spice")
    mapped, output = sys.argv[1:]
    pins = kit_pins()
    ports, cells, jumpers = read_mapped(mapped)

    missing = [name for name in OUTPUTS if name not in ports]
    unknown = [name for name in ports if name not in INPUTS and name not in OUTPUTS]
    if missing or unknown:
        fail(f"port list differs, missing {missing}, unknown {unknown}")

    # Nets joined by jumpers
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for first, second in jumpers:
        parent[find(second)] = find(first)

    def node(net):
        net = find(net)
        if net in LOGIC_NETS:
            return LOGIC_NETS[net]
        if net in INPUTS:
            return INPUTS[net]
        if net.lower() in ("vdd", "vss"):
            fail(f"a constant net {net} is left, so a tie cell is missing")
        return f"net_{net}"

    # Cells with their supply pins
    body = []
    for name, nets, cell in cells:
        if cell not in pins:
            fail(f"{cell} is not a kit cell")
        if len(nets) != len(pins[cell]):
            fail(f"{name} has {len(nets)} pins, {cell} has {len(pins[cell])}")
        if pins[cell][-2:] != list(SUPPLIES):
            fail(f"{cell} does not end in VDD VSS")
        nodes = []
        for pin, net in zip(pins[cell], nets):
            if pin in SUPPLIES:
                if not net.startswith("_NC"):
                    fail(f"{name} has a net on its supply pin {pin}")
                nodes.append(LOGIC_SUPPLY[pin])
            elif net.startswith("_NC"):
                fail(f"{name} leaves its pin {pin} open")
            else:
                nodes.append(node(net))
        body.append(f"{name:<8} {' '.join(nodes)}  {cell}")

    # Inverted outputs into the isolation cells
    ports_to_nets = {port: net for net, port in OUTPUTS.items()}
    if sorted(ports_to_nets) != sorted(SUPPLY_ORDER):
        fail("the supply cell's outputs differ from the port list")
    drivers = [f"{'XN' + port:<10} {port.lower() + '_n':<10} {node(ports_to_nets[port]):<16} "
               f"logic_supply VSS  {DRIVER}"
               for port in SUPPLY_ORDER]
    inverted = [port.lower() + "_n" for port in SUPPLY_ORDER]
    supply = ["XSUPPLY    VDD VSS PWR_ON logic_supply ready",
              "+          " + " ".join(inverted[:8]),
              "+          " + " ".join(inverted[8:]),
              "+          " + " ".join(SUPPLY_ORDER[:8]),
              "+          " + " ".join(SUPPLY_ORDER[8:]) + "  " + SUPPLY_CELL]

    rule = "* " + "=" * 77
    section = "* " + "-" * 77
    text = [rule,
            "* torcol_sequencer_cells.spice  Sequencer as kit standard cells",
            rule,
            f"* Generated by flow/torcol_spice_ports.py from {mapped}, do not edit.",
            "",
            ".subckt torcol_sequencer " + " ".join(PORTS[:6]),
            "+ " + " ".join(PORTS[6:14]) + " " + " ".join(PORTS[14:19]),
            "+ " + " ".join(PORTS[19:]),
            "",
            section, "* Mapped logic", section, "",
            *body,
            "",
            section, "* Output drivers", section, "",
            *drivers,
            "",
            section, "* Supply switch and isolation", section, "",
            *supply,
            "",
            ".ends torcol_sequencer",
            ""]
    with open(output, "w") as handle:
        handle.write("\n".join(text))


if __name__ == "__main__":
    main()
