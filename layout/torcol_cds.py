# =============================================================================
# torcol_cds.py             CDS core layout on kit PCells
# =============================================================================

import os
import re
import sys

PDK_PYTHON = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [PDK_PYTHON, PDK_PYTHON + "/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "torcol_cds.gds")
CELLS  = ["torcol_cds", "torcol_ota", "torcol_cmfb", "torcol_boost"]
KIT    = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# -----------------------------------------------------------------------------
# Layers and rules
# -----------------------------------------------------------------------------

LAYERS = {
    "activ":   (1, 0),    "poly":    (5, 0),    "cont":    (6, 0),
    "metal1":  (8, 0),    "psd":     (14, 0),   "via1":    (19, 0),
    "metal2":  (10, 0),   "via2":    (29, 0),   "metal3":  (30, 0),
    "nwell":   (31, 0),   "via3":    (49, 0),   "metal4":  (50, 0),
    "via4":    (66, 0),   "metal5":  (67, 0),   "topvia1": (125, 0),
    "top1":    (126, 0),  "topvia2": (133, 0),  "top2":    (134, 0),
    "m3pin":   (30, 2),   "m3text":  (30, 25),
}
VIA_LANDINGS = [
    ("via1",    "metal1", "metal2"),
    ("via2",    "metal2", "metal3"),
    ("via3",    "metal3", "metal4"),
    ("via4",    "metal4", "metal5"),
    ("topvia1", "metal5", "top1"),
    ("topvia2", "top1",   "top2"),
]

VIA       = 0.19     # Via1 to Via4
PAD_X     = 0.29     # via pad across, 0.05 endcap
PAD_Y     = 0.39     # via pad along
WIRE      = 0.29     # stubs, tracks, spines and drops
PITCH     = 0.54     # tracks and spines
UNIT_GAP  = 0.36     # between device cores in a row
AXIS_GAP  = 1.4      # at a marked mirror axis, pins 0.8 from it
WELL_GAP  = 4.2      # between wells on different nets
TAP_Y     = 0.44     # tap diffusion height
DEVICE_Y  = 1.1      # device diffusion above the row base
GATE_X    = -0.55    # gate contact beside the diffusion
GATE_UP   = 0.40     # gate contact above the diffusion

# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

def read_subckts(path):
    text = open(path).read()
    text = re.sub(r"\n\+", " ", text)
    subckts, name = {}, None
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            name = words[1]
            subckts[name] = {"ports": words[2:], "lines": []}
        elif head == ".ends":
            name = None
        elif name:
            subckts[name]["lines"].append(words)
    return subckts


def flatten(subckts, name, nets, path, mos, caps):
    ports = subckts[name]["ports"]
    local = dict(zip(ports, nets))
    for words in subckts[name]["lines"]:
        plain = [w for w in words if "=" not in w]
        params = dict(w.lower().split("=") for w in words if "=" in w)
        model = plain[-1]
        nodes = [local.get(n, path + n.lower()) for n in plain[1:-1]]
        inst = path + plain[0].lower()
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            mos[inst] = {"kind": model[-4:], "nets": nodes, "w": params["w"],
                         "l": params["l"], "ng": int(params.get("ng", 1))}
        elif model == "cap_cmim":
            caps[inst] = {"nets": nodes, "w": params["w"]}
        elif model in subckts:
            flatten(subckts, model, nodes, inst + ".", mos, caps)


def microns(text):
    scale = {"u": 1.0, "n": 1e-3}
    return float(text[:-1]) * scale[text[-1]]


def netlist():
    subckts = read_subckts(KIT)
    for cell in CELLS:
        subckts.update(read_subckts(os.path.join(ROOT, "cells", cell + ".spice")))
    top = subckts["torcol_cds"]["ports"]
    mos, caps = {}, {}
    flatten(subckts, "torcol_cds", top, "", mos, caps)
    units = {}
    for inst, dev in mos.items():
        width = microns(dev["w"]) / dev["ng"]
        for k in range(dev["ng"]):
            name = inst if dev["ng"] == 1 else "%s:%d" % (inst, k + 1)
            units[name] = dict(dev, w="%gu" % round(width, 3), l="%gu" % microns(dev["l"]))
    return top, units, caps

# -----------------------------------------------------------------------------
# Placement: transistor rows, bottom to top
# -----------------------------------------------------------------------------

# Each row lists its units from left to right, and a leading ~ mirrors a
# unit. A | widens the gap on the mirror axis, so that the two halves'
# tracks can share a level.
# The left half carries the positive side and the right half its mirror.
# The drivers sit at the bottom under the AZ and CMFB switches, so that no
# clock phase runs past the OTA, and the capacitors sit on top next to the
# OTA outputs. The HOLD and clamp phases pass the OTA at the outer edges.

OTA_ROWS = [
    "xota.xmsrcn:1 xota.xmsrcp:1 xota.xmsrcn:2 ~xota.xmsrcp:2 ~xota.xmsrcn:3 ~xota.xmsrcp:3",
    "xota.xmcaspp:1 xota.xmcaspn:1 ~xota.xmcaspn:2 ~xota.xmcaspp:2",
    "xota.xmcasnn:1 xota.xmcasnp:1 xota.xmcasnn:2 xota.xmcasnp:2 ~xota.xmcasnn:3 ~xota.xmcasnp:3 ~xota.xmcasnn:4 ~xota.xmcasnp:4",
    "xota.xminp:1 xota.xminn:1 xota.xminn:2 xota.xminp:2 ~xota.xminp:3 ~xota.xminn:3 ~xota.xminn:4 ~xota.xminp:4",
    "xota.xmsinkn xota.xmtail:1 xota.xmtail:2 xota.xmtail:3 ~xota.xmtail:4 ~xota.xmtail:5 ~xota.xmsinkp",
]

# -----------------------------------------------------------------------------
# Placement: switches and drivers
# -----------------------------------------------------------------------------

BOOST_N = ("xminn", "xmonn", "xmpbn", "xmdown", "xmd1n", "xmd2n", "xmd3n", "xmkn")
BOOST_P = ("xminp", "xmonp", "xmpbp", "xmupb", "xmupa", "xmd1p", "xmd2p", "xmd3p", "xmkp")
BOOSTS  = [("xnetwork.xbaz", ""), ("xnetwork.xbph1", ""), ("xnetwork.xbph2", "~"), ("xnetwork.xbhold", "~")]


def units_of(path, devices, mirror=""):
    names = ["%s%s.%s" % (mirror, path, d) for d in devices]
    return names[::-1] if mirror else names


def boost_row(devices, left=(), right=()):
    return " ".join(list(left) + sum((units_of(p, devices, m) for p, m in BOOSTS), []) + list(right))


DRIVER_ROWS = [
    boost_row(("xmkeep",)),
    boost_row(BOOST_P, ["xnetwork.xcloff.xp0", "xnetwork.xclon.xp0"], ["~xnetwork.xcolumn.xinv.xp0"]),
    boost_row(BOOST_N, ["xnetwork.xcloff.xn0", "xnetwork.xclon.xn0"], ["~xnetwork.xcolumn.xinv.xn0"]),
    "xnetwork.xcolumn.xmstgnd xnetwork.xcolumn.xmstep xnetwork.xcolumn.xmsmpl xnetwork.xcolumn.xmcoln"
    " xnetwork.xcolumn.xmcolp",
]

SWITCH_N = ("xmainn", "xdumn")
SWITCH_P = ("xmainp",)
DUMMY_P  = ("xdump",)

# The AZ switches sit under the CMFB switches, so that the summing nodes
# and the CMFB phases share no channel.
SWITCH_ROWS = [
    " ".join(units_of("xnetwork.xazp", DUMMY_P) + units_of("xnetwork.xazp", SWITCH_P)
             + units_of("xnetwork.xazp", SWITCH_N) + ["|"] + units_of("xnetwork.xazn", SWITCH_N, "~")
             + units_of("xnetwork.xazn", SWITCH_P, "~") + units_of("xnetwork.xazn", DUMMY_P, "~")),
    "xcmfb.xmrbpn ~xcmfb.xmtbpn xcmfb.xdtbp ~xcmfb.xmttpn xcmfb.xmrtpn | ~xcmfb.xmrtnn"
    " xcmfb.xmttnn ~xcmfb.xdtbn xcmfb.xmtbnn ~xcmfb.xmrbnn",
    "xcmfb.xmttpp xcmfb.xmrtpp xcmfb.xmrbpp xcmfb.xmtbpp | ~xcmfb.xmtbnp ~xcmfb.xmrbnp ~xcmfb.xmrtnp"
    " ~xcmfb.xmttnp",
]

# The HOLD and clamp switches sit between the OTA and the capacitors, so
# that the comparator nodes and the Cc bottom plates stay short. Their
# phases change only while the comparator nodes are clamped or held.
HOLD_SWITCH_ROW = " ".join(
    units_of("xnetwork.xholdp", DUMMY_P) + units_of("xnetwork.xholdp", SWITCH_P)
    + units_of("xnetwork.xholdp", SWITCH_N) + units_of("xnetwork.xclampp", ("xmain", "xmdummy"))
    + ["|"] + units_of("xnetwork.xclampn", ("xmain", "xmdummy"), "~") + units_of("xnetwork.xholdn", SWITCH_N, "~")
    + units_of("xnetwork.xholdn", SWITCH_P, "~") + units_of("xnetwork.xholdn", DUMMY_P, "~"))

# -----------------------------------------------------------------------------
# Placement: capacitor arrays
# -----------------------------------------------------------------------------

# Rows run bottom to top over the left half, outer column first, and "-" is
# a dummy with both plates on VSS. The right half mirrors the left with the
# negative side's units, and the CMFB and hold capacitors sit beside each
# half in mirrored places, so that every unit has its twin's surroundings.

MAIN_HALF = [
    "- - - -",
    "- xnetwork.xcsp1 xnetwork.xcfp xnetwork.xcsp2",
    "- xnetwork.xcsp3 xnetwork.xctp xnetwork.xcsp4",
    "- - - -",
]
MAIN_PITCH = 10.0
CMFB_CAPS  = ("xcmfb.xc1p", "xcmfb.xc2p")
GUARDED    = ("xnetwork.xcfp",)
HOLD_CAP   = "xnetwork.xccp"


def twin_of(name):
    return re.sub(r"p(\d?)$", r"n\1", name)


# -----------------------------------------------------------------------------
# Routing classes
# -----------------------------------------------------------------------------

# In a channel the phase lines and driver nodes sit under a VSS shield
# track where the stubs allow it, and otherwise keep three clear tracks from
# a mirrored pair. Every signal net keeps a clear track on either side. The
# mirrored pairs take their spines first, eight slots or more from the axis,
# and keep four slots from any other spine and from each other, so that no
# long neighbour loads one side alone. A net that serves both halves takes
# the axis with the same clearance, or two mirrored spines. A phase line
# keeps LONG_CLEAR from a mirrored pair's spine, and from any signal spine
# that it runs beside for more than LONG_RUN, since 2.7 um left 2.7 fF from
# the clamp phase onto one summing node. A shield cut the HOLD phase's 1 fF
# onto one comparator node to 0.08 fF. The comparator nodes keep two clear
# tracks from every neighbour, which keeps their total low, since they
# divide the signal on the floating Cc.

AGGRESSOR = re.compile(r"^(AZ|HOLD|PH1|PH2|CLAMP|TEST|ph[12]_o(n|ff)|xnetwork\.(az|hold|clamp)_o(n|ff)"
                       r"|xnetwork\.xb.*|xnetwork\.xcolumn\.test_n)$")
VICTIM    = re.compile(r"^(sum_[pn]|out_[pn]|cmfb|CMPP|CMPN|COL|xnetwork\.(held_[pn]|sample|step)"
                       r"|xcmfb\..*|xota\..*)$")
MIRROR    = {"out_p": "out_n", "sum_p": "sum_n", "xnetwork.held_p": "xnetwork.held_n", "CMPP": "CMPN",
             "xcmfb.c2_out_p": "xcmfb.c2_out_n", "xcmfb.c2_gate_p": "xcmfb.c2_gate_n",
             "xota.foldp": "xota.foldn", "xota.sinkp": "xota.sinkn"}
PAIRED      = set(MIRROR) | set(MIRROR.values())
LONG_RUN    = 20.0
LONG_CLEAR  = 20 * PITCH
SPINE_CLEAR = {frozenset((0, 2)): 3 * PITCH, frozenset((1, 2)): 2 * PITCH, frozenset((2,)): 2 * PITCH}


def spaced(net, other):
    # clear slots between two adjacent tracks
    if net == other:
        return 0
    classes = {net_class(net), net_class(other)}
    if classes == {0, 2} and {net, other} & PAIRED:
        return 3
    if {net, other} & {"CMPP", "CMPN"}:
        return 2
    return 1 if 2 in classes else 0


def grouped(nets):
    quiet = sorted((n for n in nets if net_class(n) < 2), key=lambda n: (net_class(n), n))
    return quiet + track_group({n for n in nets if net_class(n) == 2})


def crossing_free(pins, order):
    # A stub rising from below must end under any stub that comes down from
    # above at the same place. Capacitor drops run on Metal4 and pass the
    # Metal2 stubs freely.
    slot = {net: i for i, net in enumerate(order)}
    rising = [p for p in pins if p["dir"] > 0 and not p.get("cap")]
    for a in (p for p in pins if p["dir"] < 0 and not p.get("cap")):
        for b in rising:
            if a["net"] != b["net"] and abs(a["x"] - b["x"]) < 0.8 and slot[b["net"]] >= slot[a["net"]]:
                return False
    return True


def track_group(signal):
    # Signal nets nest their mirrored pairs around the unpaired ones, so
    # that each half of a pair has the mirror of the other's neighbours.
    firsts = [n for n in sorted(MIRROR) if n in signal and MIRROR[n] in signal]
    singles = sorted(signal - set(firsts) - {MIRROR[n] for n in firsts})
    return firsts + singles + [MIRROR[n] for n in firsts[::-1]]


def net_class(net):
    if AGGRESSOR.match(net):
        return 0
    if VICTIM.match(net):
        return 2
    return 1

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

layout = db.Layout()
layout.dbu = 0.001
LI = {key: layout.layer(*value) for key, value in LAYERS.items()}


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(LI[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(cell, layer, x, y, size, size_y=None):
    size_y = size if size_y is None else size_y
    box(cell, layer, x - size / 2, y - size_y / 2, x + size / 2, y + size_y / 2)


def via_stack(cell, x, y, low, high):
    # Metal1 pads are long for their area rule. The others stay square, so
    # that wires meeting adjacent tracks from both sides keep their space.
    for level in range(low, high):
        square(cell, "via%d" % level, x, y, VIA)
    for level in range(low, high + 1):
        if level == 1:
            square(cell, "metal1", x, y, PAD_X, PAD_Y)
        else:
            square(cell, "metal%d" % level, x, y, PAD_X)


def top_stack(cell, x, y):
    square(cell, "top2", x, y, 2.0)
    square(cell, "topvia2", x, y, 0.9)
    square(cell, "top1", x, y, 2.0)
    square(cell, "topvia1", x, y, 0.42)
    square(cell, "metal5", x, y, 0.62)
    square(cell, "via4", x, y, VIA)
    square(cell, "metal4", x, y, PAD_X, PAD_Y)

# -----------------------------------------------------------------------------
# Transistor unit
# -----------------------------------------------------------------------------

UNIT_CELLS = {}


def unit_cell(kind, w, l):
    key = (kind, w, l)
    if key in UNIT_CELLS:
        return UNIT_CELLS[key]
    pcell = layout.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": 1})
    cell = layout.create_cell(("%s_%s_%s" % (kind, w, l)).replace(".", "p"))
    cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans()))
    strips = sorted({(s.dbox.left, s.dbox.right) for s in pcell.shapes(LI["metal1"]).each()})
    poly = pcell.dbbox_per_layer(LI["poly"])
    top = pcell.dbbox_per_layer(LI["activ"]).top
    source = (strips[0][0] + strips[0][1]) / 2
    drain = (strips[-1][0] + strips[-1][1]) / 2
    y_source = min(0.195, top / 2)
    y_drain = max(top - 0.195, top / 2)

    # gate contact
    box(cell, "poly", poly.left, top, poly.right, top + 0.55)
    box(cell, "poly", GATE_X - 0.15, top + 0.25, poly.right, top + 0.55)
    square(cell, "cont", GATE_X, top + GATE_UP, 0.16)
    via_stack(cell, GATE_X, top + GATE_UP, 1, 2)

    # source and drain pads
    via_stack(cell, source, y_source, 1, 2)
    via_stack(cell, drain, y_drain, 1, 2)

    core = db.DBox(GATE_X - PAD_X / 2, -0.18, pcell.dbbox_per_layer(LI["activ"]).right, top + GATE_UP + PAD_Y / 2)
    pins = {"S": (source, y_source, -1), "D": (drain, y_drain, 1), "G": (GATE_X, top + GATE_UP, 1)}
    UNIT_CELLS[key] = (cell, core, pins, top)
    return UNIT_CELLS[key]

# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------

def place_row(spec, units):
    entries = []
    for token in spec.split():
        if token == "|":
            entries[-1]["axis"] = True
            continue
        mirror = token.startswith("~")
        name = token.lstrip("~")
        dev = units.pop(name)
        cell, core, pins, top = unit_cell(dev["kind"], dev["w"], dev["l"])
        entries.append({"name": name, "dev": dev, "mirror": mirror, "cell": cell, "core": core,
                        "pins": pins, "top": top, "bulk": dev["nets"][3]})
    cursor, segments = 0.0, []
    for k, entry in enumerate(entries):
        if k and entry["bulk"] != entries[k - 1]["bulk"]:
            cursor += WELL_GAP
        elif k:
            cursor += AXIS_GAP if entries[k - 1].get("axis") else UNIT_GAP
        if not segments or segments[-1]["bulk"] != entry["bulk"]:
            segments.append({"bulk": entry["bulk"], "kind": entry["dev"]["kind"], "left": cursor, "entries": []})
        core = entry["core"]
        entry["x"] = cursor + core.right if entry["mirror"] else cursor - core.left
        cursor += core.width()
        segments[-1]["right"] = cursor
        segments[-1]["entries"].append(entry)
    # centre on the mirror axis, on the 5 nm grid
    shift = round(cursor / 2 / 0.005) * 0.005
    for segment in segments:
        segment["left"] -= shift
        segment["right"] -= shift
        for entry in segment["entries"]:
            entry["x"] = round((entry["x"] - shift) / 0.005) * 0.005
    return {"segments": segments, "entries": entries,
            "height": max(e["top"] for e in entries)}


def row_pins(row):
    pins = []
    for entry in row["entries"]:
        d, g, s, _ = entry["dev"]["nets"]
        for terminal, net in (("D", d), ("G", g), ("S", s)):
            x, y, direction = entry["pins"][terminal]
            x = entry["x"] - x if entry["mirror"] else entry["x"] + x
            pins.append({"net": net, "x": x, "y": DEVICE_Y + y, "dir": direction})
    for segment in row["segments"]:
        x = segment["left"] - 0.6 if segment["left"] + segment["right"] < 0 else segment["right"] + 0.6
        segment["tap_x"] = x
        pins.append({"net": segment["bulk"], "x": x, "y": TAP_Y / 2, "dir": -1})
    return pins


def draw_row(cell, row, base):
    for entry in row["entries"]:
        trans = db.DTrans(db.DTrans.M90 if entry["mirror"] else db.DTrans.R0, entry["x"], base + DEVICE_Y)
        cell.insert(db.DCellInstArray(entry["cell"].cell_index(), trans))
    for segment in row["segments"]:
        left = min(segment["left"], segment["tap_x"]) - 0.45
        right = max(segment["right"], segment["tap_x"]) + 0.45
        box(cell, "activ", left, base, right, base + TAP_Y)
        box(cell, "metal1", left + 0.09, base + 0.09, right - 0.09, base + TAP_Y - 0.09)
        x = left + 0.14
        while x + 0.16 <= right - 0.14:
            box(cell, "cont", x, base + 0.14, x + 0.16, base + 0.30)
            x += 0.36
        via_stack(cell, segment["tap_x"], base + TAP_Y / 2, 1, 2)
        if segment["kind"] == "nmos":
            box(cell, "psd", left - 0.1, base - 0.1, right + 0.1, base + TAP_Y + 0.1)
        else:
            box(cell, "nwell", left - 0.31, base - 0.31, right + 0.31, base + DEVICE_Y + row["height"] + 0.31)

# -----------------------------------------------------------------------------
# Capacitors
# -----------------------------------------------------------------------------

def cap_unit(cell, w, x, y):
    pcell = layout.create_cell("cmim", "SG13_dev", {"w": "%gu" % w, "l": "%gu" % w})
    cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(x, y)))


def dummy_short(cell, w, x, y, side):
    # The dummy's plates meet through TopVia1 beside the MIM, so LVS drops it.
    edge = x - 0.6 if side < 0 else x + w + 0.6
    box(cell, "metal5", edge, y + 0.35, edge + side * 2.4, y + 2.6)
    box(cell, "top1", x + w / 2, y + 0.35, edge + side * 2.4, y + 2.6)
    square(cell, "topvia1", edge + side * 1.4, y + 1.5, 0.42)


# -----------------------------------------------------------------------------
# Build
# -----------------------------------------------------------------------------

def build():
    ports, units, caps = netlist()
    top = layout.create_cell("torcol_cds")
    rows = [place_row(spec, units) for spec in DRIVER_ROWS + SWITCH_ROWS + OTA_ROWS + [HOLD_SWITCH_ROW]]
    if units:
        raise SystemExit("units not placed: " + " ".join(sorted(units)))

    # channel nets and track order
    channel_count = len(rows) + 1
    pins = [[] for _ in range(channel_count)]
    for k, row in enumerate(rows):
        for pin in row_pins(row):
            pin["row"] = k
            pins[k + (1 if pin["dir"] > 0 else 0)].append(pin)

    # capacitor arrays above the top channel, placed relative to y = 0
    caps_cell = layout.create_cell("torcol_cds_caps")
    drops = []
    unit, pitch = 7.0, MAIN_PITCH
    gap = pitch - unit
    columns = len(MAIN_HALF[0].split())
    x_outer = -columns * pitch + gap / 2
    x_stack = x_outer - 3.2

    for mirror in (False, True):
        flip = (lambda x0, w: -x0 - w) if mirror else (lambda x0, w: x0)
        pick = twin_of if mirror else (lambda name: name)

        # main array half
        guarded = {c for spec in MAIN_HALF for c, name in enumerate(spec.split()) if name in GUARDED}
        for r, spec in enumerate(MAIN_HALF):
            y = r * pitch
            actives = []
            for c, name in enumerate(spec.split()):
                x = x_outer + c * pitch
                cap_unit(caps_cell, unit, flip(x, unit), y)
                if name == "-":
                    continue
                top_net, bottom = caps.pop(pick(name))["nets"]
                square(caps_cell, "topvia2", flip(x, unit) + unit / 2, y + unit / 2, 0.9)
                actives.append(x)
                if r == 1:
                    drop_x = x + 0.6
                else:
                    # upper row: a Metal5 tab takes the drop into the gap
                    # on the outer side, clear of the plates below, and
                    # away from a guarded plate
                    drop_x = x - gap / 2
                    if c in guarded:
                        drop_x -= 0.45
                    elif c - 1 in guarded:
                        drop_x += 0.45
                    box(caps_cell, "metal5", flip(drop_x - 0.15, 0), y + 0.5, flip(x, 0), y + 1.1)
                drops.append((bottom, flip(drop_x, 0), y + 0.8))
                if name in GUARDED:
                    # VSS on Metal5 in the gaps beside and above, tied to the
                    # dummy row below, and on Metal4 between the plate and
                    # the drops in those gaps, so that the feedback plate
                    # sees VSS on every side and not the sampling plates
                    guard_y = y + unit + gap / 2
                    for edge, side in ((x - gap / 2, 1), (x + unit + gap / 2, -1)):
                        box(caps_cell, "metal5", flip(edge - 0.4, 0), y - pitch + unit,
                            flip(edge + 0.4, 0), guard_y + 0.15)
                        shield = edge + side * 0.2
                        box(caps_cell, "metal4", flip(shield - WIRE / 2, 0), y - 0.6,
                            flip(shield + WIRE / 2, 0), y + unit + 0.6)
                        square(caps_cell, "via4", flip(shield, 0), y + unit / 2, VIA)
                    box(caps_cell, "metal5", flip(x - gap / 2, 0), guard_y - 0.15,
                        flip(x + unit + gap / 2, 0), guard_y + 0.15)
            if actives:
                box(caps_cell, "top2", flip(x_stack - 1.0, 0), y + unit / 2 - 1.0,
                    flip(actives[-1] + unit / 2 + 1.0, 0), y + unit / 2 + 1.0)
        rows_active = [r for r, spec in enumerate(MAIN_HALF) if spec.replace("-", "").strip()]
        box(caps_cell, "top2", flip(x_stack - 1.0, 0), rows_active[0] * pitch + unit / 2,
            flip(x_stack + 1.0, 0), rows_active[-1] * pitch + unit / 2)
        top_stack(caps_cell, flip(x_stack, 0), rows_active[0] * pitch + unit / 2)
        drops.append((top_net, flip(x_stack, 0), rows_active[0] * pitch + unit / 2))

        # dummy ring: plates joined, shorted at the outer bottom corner
        ring = [(c, r) for r, spec in enumerate(MAIN_HALF) for c, name in enumerate(spec.split()) if name == "-"]
        for c, r in ring:
            x, y = x_outer + c * pitch, r * pitch
            if (c + 1, r) in ring or c + 1 == columns:
                # the inner dummies meet their twins on the axis
                right = x + pitch - 0.6 if c + 1 < columns else 0.0
                box(caps_cell, "metal5", flip(x + unit + 0.6, 0), y - 0.6, flip(right, 0), y + unit + 0.6)
                right = x + pitch + 0.35 if c + 1 < columns else 0.0
                box(caps_cell, "top1", flip(x + unit - 0.35, 0), y + 0.35, flip(right, 0), y + unit - 0.35)
            if (c, r + 1) in ring:
                box(caps_cell, "metal5", flip(x - 0.6, 0), y + unit + 0.6, flip(x + unit + 0.6, 0), y + pitch - 0.6)
                box(caps_cell, "top1", flip(x + 0.35, 0), y + unit - 0.35, flip(x + unit - 0.35, 0), y + pitch + 0.35)
        dummy_short(caps_cell, unit, flip(x_outer, unit), 0.0, 1 if mirror else -1)
        drops.append(("VSS", flip(x_outer + pitch + unit - 0.6, 0), 0.0))

        # CMFB pair beside the array, with its top stacks below
        cmfb_w, cmfb_y = 5.1, 3.8
        x_cap = x_stack - 3.0 - cmfb_w
        for name in CMFB_CAPS:
            cap = caps.pop(pick(name))
            top_net, bottom = cap["nets"]
            size = microns(cap["w"])
            x = flip(x_cap, size)
            cap_unit(caps_cell, size, x, cmfb_y)
            centre = x + size / 2
            square(caps_cell, "topvia2", centre, cmfb_y + size / 2, 0.9)
            box(caps_cell, "top2", centre - 1.0, 1.0, centre + 1.0, cmfb_y + size / 2 + 1.0)
            top_stack(caps_cell, centre, 1.0)
            drops.append((top_net, centre, 1.0))
            drops.append((bottom, flip(x_cap + 0.6, 0), cmfb_y + 0.8))
            x_cap -= cmfb_w + 3.0

        # hold capacitor above the CMFB pair, its drops on the outer side
        hold_w = 14.55
        hold_y = cmfb_y + cmfb_w + 3.2
        x_hold = x_stack - 3.0 - hold_w
        top_net, bottom = caps.pop(pick(HOLD_CAP))["nets"]
        cap_unit(caps_cell, hold_w, flip(x_hold, hold_w), hold_y)
        held_x, plate_x = x_hold - 1.6, x_hold - 3.4
        box(caps_cell, "metal5", flip(held_x - 0.3, 0), hold_y + 0.5, flip(x_hold, 0), hold_y + 1.1)
        drops.append((bottom, flip(held_x, 0), hold_y + 0.8))
        centre_y = hold_y + hold_w / 2
        square(caps_cell, "topvia2", flip(x_hold + hold_w / 2, 0), centre_y, 0.9)
        box(caps_cell, "top2", flip(plate_x - 1.0, 0), centre_y - 1.0, flip(x_hold + hold_w / 2 + 1.0, 0), centre_y + 1.0)
        top_stack(caps_cell, flip(plate_x, 0), centre_y)
        drops.append((top_net, flip(plate_x, 0), centre_y))

    for net, x, y in drops:
        pins[-1].append({"net": net, "x": x, "y": y, "dir": -1, "cap": "top"})

    # lift and bound capacitors of the drivers below the bottom channel
    low_cell = layout.create_cell("torcol_cds_drivers_caps")
    names = []
    for path, mirror in BOOSTS:
        pair = [path + ".xclift", path + ".xcbound"]
        names += pair[::-1] if mirror else pair
    sizes = [microns(caps[name]["w"]) for name in names]
    span = sum(sizes) + 3.0 * (len(sizes) - 1)
    x, low_y = -span / 2, -(max(sizes) + 5.3)
    for name, w in zip(names, sizes):
        x = round(x / 0.005) * 0.005
        cap_unit(low_cell, w, x, 0.0)
        top_net, bottom = caps.pop(name)["nets"]
        pins[0].append({"net": bottom, "x": x + 0.6, "y": low_y + w - 0.8, "dir": 1, "cap": "low"})
        stack_y = w + 2.8
        square(low_cell, "topvia2", x + w / 2, w / 2, 0.9)
        box(low_cell, "top2", x + w / 2 - 1.0, w / 2 - 1.0, x + w / 2 + 1.0, stack_y)
        top_stack(low_cell, x + w / 2, stack_y)
        pins[0].append({"net": top_net, "x": x + w / 2, "y": low_y + stack_y, "dir": 1, "cap": "low"})
        x += w + 3.0
    top.insert(db.DCellInstArray(low_cell.cell_index(), db.DTrans(0, low_y)))
    if caps:
        raise SystemExit("capacitors not placed: " + " ".join(sorted(caps)))

    # track order: phase lines, a VSS shield, quiet nets, signal nets
    tracks, shields = [], []
    for k in range(channel_count):
        below = {p["net"] for p in pins[k] if p["dir"] > 0}
        above = {p["net"] for p in pins[k] if p["dir"] < 0}
        side = lambda net: (0 if net not in above else 2 if net not in below else 1, net)
        nets = below | above
        phases = sorted((n for n in nets if net_class(n) == 0), key=side)
        quiet = sorted((n for n in nets if net_class(n) == 1 and n != "VSS"), key=side)
        signals = sum((track_group({n for n in group if net_class(n) == 2})
                       for group in (below - above, below & above, above - below)), [])
        order = grouped(below - above) + grouped(below & above)[::-1] + grouped(above - below)
        shielded = phases + ["VSS"] + quiet + signals
        if phases and signals and not crossing_free(pins[k], shielded):
            # quiet nets that only come down from above then go on top
            shielded = (phases + ["VSS"] + [n for n in quiet if n not in above - below] + signals
                        + [n for n in quiet if n in above - below])
        if phases and signals and crossing_free(pins[k], shielded):
            shields.append(k)
            order = shielded
        tracks.append(order)

    # spine nets: more than one channel
    channels_of = {}
    for k, order in enumerate(tracks):
        for net in order:
            channels_of.setdefault(net, []).append(k)

    # A mirrored pair whose halves keep to their own sides of the axis
    # shares one track level, so that each half meets the mirror of the
    # other's crossings. Its spines then stay on their sides as well.
    partner = dict(MIRROR)
    partner.update({b: a for a, b in MIRROR.items()})
    sided, levels = {}, []
    for k in range(channel_count):
        level_of, channel_levels = {}, []
        for net in tracks[k]:
            other = partner.get(net)
            if other in level_of:
                side = [-1 if p["x"] < -0.4 else 1 if p["x"] > 0.4 else 0 for p in pins[k] if p["net"] == net]
                other_side = [-1 if p["x"] < -0.4 else 1 if p["x"] > 0.4 else 0 for p in pins[k] if p["net"] == other]
                if (len(set(side)) == 1 and set(other_side) == {-side[0]} and side[0]
                        and sided.get(net, side[0]) == side[0] and sided.get(other, -side[0]) == -side[0]):
                    sided[net], sided[other] = side[0], -side[0]
                    channel_levels[level_of[other]].append(net)
                    continue
            level_of[net] = len(channel_levels)
            channel_levels.append([net])
        levels.append(channel_levels)

    # vertical positions
    y, bases, track_y = 0.0, [], []
    for k in range(channel_count):
        y += 0.5
        slots, slot = {}, 0
        for i, level in enumerate(levels[k]):
            if i:
                slot += max(spaced(net, other) for net in level for other in levels[k][i - 1])
            for net in level:
                slots[net] = y + slot * PITCH
            slot += 1
        track_y.append(slots)
        y += PITCH * max(slot - 1, 0) + 0.9
        if k < len(rows):
            bases.append(y)
            y += DEVICE_Y + rows[k]["height"] + GATE_UP + 0.5
    caps_y = y + 1.5
    top.insert(db.DCellInstArray(caps_cell.cell_index(), db.DTrans(0, caps_y)))

    for k, row in enumerate(rows):
        draw_row(top, row, bases[k])

    # stubs on Metal2, drops on Metal4
    metal2, metal4 = [], []
    spans = {(k, "VSS"): [] for k in shields}
    for k in range(channel_count):
        for pin in sorted(pins[k], key=lambda p: p["x"]):
            ty = track_y[k][pin["net"]]
            xs = spans.setdefault((k, pin["net"]), [])
            lone = all(abs(pin["x"] - x) >= VIA + 0.22 for x in xs)
            xs.append(pin["x"])
            if pin.get("cap"):
                y_pin = caps_y + pin["y"] if pin["cap"] == "top" else pin["y"]
                metal4.append((pin["net"], pin["x"], ty, y_pin))
                via_stack(top, pin["x"], ty, 3, 4)
                via_stack(top, pin["x"], y_pin, 4, 5)
            else:
                y_pin = bases[pin["row"]] + pin["y"]
                metal2.append((pin["net"], pin["x"], ty, y_pin))
                if lone:
                    via_stack(top, pin["x"], ty, 2, 3)

    # spines: nearest free slot to the mean of the net's pins, mirrored pairs
    # at mirrored slots
    def free(net, x, y0, y1):
        for other, ox, a, b in metal4:
            if max(a, b) < y0 - 0.6 or min(a, b) > y1 + 0.6:
                continue
            clear = SPINE_CLEAR.get(frozenset((net_class(net), net_class(other))), PITCH)
            if net in wide or other in wide:
                clear = max(clear + 2 * PITCH, 4 * PITCH)
            overlap = min(y1, max(a, b)) - max(y0, min(a, b))
            if {net_class(net), net_class(other)} == {0, 2} and (overlap > LONG_RUN or {net, other} & PAIRED):
                clear = LONG_CLEAR
            if net == other:
                clear = PITCH
            if abs(x - ox) < clear - 1e-6:
                return False
        return True

    def extent(net):
        channels = channels_of[net]
        return track_y[channels[0]][net], track_y[channels[-1]][net]

    def spine(net, x):
        metal4.append((net, x, *extent(net)))
        for k in channels_of[net]:
            spans[(k, net)].append(x)
            via_stack(top, x, track_y[k][net], 3, 4)

    done, wide = set(), set(partner)
    spine_first = lambda item: (item[0] not in partner, net_class(item[0]) != 2, item[0])
    for net, channels in sorted(channels_of.items(), key=spine_first):
        if len(channels) < 2 or net in done:
            continue
        xs = [p["x"] for k in channels for p in pins[k] if p["net"] == net]
        twin = partner.get(net)
        if twin and len(channels_of.get(twin, [])) > 1:
            xs += [-p["x"] for k in channels_of[twin] for p in pins[k] if p["net"] == twin]
        centre = round(sum(xs) / len(xs) / PITCH) * PITCH
        both = not twin and all(min(p["x"] for p in pins[k] if p["net"] == net) < 0
                                < max(p["x"] for p in pins[k] if p["net"] == net) for k in channels)
        if both:
            # A net that serves both halves in each of its channels runs up
            # the axis, or else in two mirrored spines.
            centre = 0.0
        for step in range(400):
            x = centre + PITCH * ((step + 1) // 2) * (1 if step % 2 else -1)
            if not free(net, x, *extent(net)):
                continue
            if net in sided and sided[net] * x <= 0:
                continue
            if both and x:
                if x < 0 or not free(net, -x, *extent(net)):
                    continue
                spine(net, -x)
            if twin and len(channels_of.get(twin, [])) > 1:
                if abs(x) < 8 * PITCH - 1e-6 or not free(twin, -x, *extent(twin)):
                    continue
            break
        spine(net, x)
        done.add(net)
        if both and not x:
            wide.add(net)
        if twin and len(channels_of.get(twin, [])) > 1:
            spine(twin, -x)
            done.add(twin)

    check(metal2, "Metal2")
    check(metal4, "Metal4")
    for net, x, y0, y1 in metal2:
        box(top, "metal2", x - WIRE / 2, min(y0, y1) - 0.145, x + WIRE / 2, max(y0, y1) + 0.145)
    bridge(top, metal2, "metal2")
    bridge(top, metal4, "metal4")
    for net, x, y0, y1 in metal4:
        box(top, "metal4", x - WIRE / 2, min(y0, y1) - 0.145, x + WIRE / 2, max(y0, y1) + 0.145)

    # shields span their whole channel
    for k in shields:
        xs = [x for (channel, _), values in spans.items() if channel == k for x in values]
        spans[(k, "VSS")] += [min(xs), max(xs)]

    # tracks on Metal3, a phase track that crosses the axis reaching as far
    # on both sides, so that the two halves' stubs and spines cross it alike
    for (k, net), xs in spans.items():
        ty = track_y[k][net]
        left, right = min(xs) - 0.3, max(xs) + 0.3
        if net_class(net) == 0 and left < 0 < right:
            right = max(right, -left)
            left = -right
        box(top, "metal3", left, ty - WIRE / 2, right, ty + WIRE / 2)

    # port labels on the lowest track of each port
    for port in ports:
        k = channels_of[port][0]
        xs = spans[(k, port)]
        x, ty = round((min(xs) + max(xs)) / 0.01) * 0.005, track_y[k][port]
        box(top, "m3pin", x - 0.3, ty - WIRE / 2, x + 0.3, ty + WIRE / 2)
        top.shapes(LI["m3text"]).insert(db.DText(port, db.DTrans(x, ty)))

    landed(top)
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    box_um = top.dbbox()
    print("torcol_cds %.1f x %.1f um" % (box_um.width(), box_um.height()))


def bridge(cell, wires, layer):
    # Close wires of one net are filled between, which leaves no notch.
    wires = sorted(wires, key=lambda w: w[1])
    for i, (net, x, a, b) in enumerate(wires):
        for other, ox, c, d in wires[i + 1:]:
            if ox - x >= WIRE + 0.21:
                break
            low, high = max(min(a, b), min(c, d)), min(max(a, b), max(c, d))
            if net == other and low <= high:
                box(cell, layer, x, low - 0.145, ox, high + 0.145)


def check(wires, layer):
    # Stubs that overlap on one layer would short two nets: stop here.
    wires = sorted(wires, key=lambda w: w[1])
    for i, (net, x, a, b) in enumerate(wires):
        for other, ox, c, d in wires[i + 1:]:
            if ox - x >= WIRE + 0.21:
                break
            if net != other and min(c, d) - 0.51 < max(a, b) and min(a, b) - 0.51 < max(c, d):
                raise SystemExit("%s short at x=%.2f: %s %.2f to %.2f, %s %.2f to %.2f" % (layer, x, net, a, b, other, c, d))


def landed(cell):
    # The kit's enclosure rules miss a via that hangs off its metal: stop here.
    for via, below, above in VIA_LANDINGS:
        cuts = db.Region(cell.begin_shapes_rec(LI[via])).merged()
        for metal in (below, above):
            bare = cuts - db.Region(cell.begin_shapes_rec(LI[metal])).merged()
            if not bare.is_empty():
                centre = next(iter(bare.each())).bbox().center().to_dtype(layout.dbu)
                raise SystemExit("%s off %s in %d places, first at (%.3f, %.3f)"
                                 % (via, metal, bare.count(), centre.x, centre.y))


build()
