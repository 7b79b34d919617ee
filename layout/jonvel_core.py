#---------------------------------------------------------------------
# jonvel_core.py    layout of the core, and its wiring resistance
#---------------------------------------------------------------------
"""Run in KLayout with the kit's PCells, from the project's root:

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/jonvel_core.py

Writes build/layout/jonvel_core.gds and ip/straps.sp. Every device's size and
every array's unit count comes from the block files in ip/, so a re-tuned
schematic draws again without edits here.
"""

import math
import os
import re
from pathlib import Path

import klayout.db as db

ROOT = Path(os.environ.get("JONVEL_ROOT", Path(__file__).resolve().parent.parent))
GDS = ROOT / "build/layout/jonvel_core.gds"
STRAPS = ROOT / "ip/straps.sp"
KIT_GDS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"

#---------------------------------------------------------------------
# layers and rules
#---------------------------------------------------------------------
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "pSD": (14, 0), "Cont": (6, 0),
          "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0),
          "V3": (49, 0), "M4": (50, 0), "V4": (66, 0), "M5": (67, 0),
          "TV1": (125, 0), "TM1": (126, 0), "TV2": (133, 0), "TM2": (134, 0)}
LABEL = (134, 25)
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]
CUTS = ["V1", "V2", "V3", "V4", "TV1", "TV2"]
# via: size, space, margin to the metal edge (space as in arrays, margin over the enclosure)
VIA = {"V1": (0.19, 0.29, 0.06), "V2": (0.19, 0.29, 0.06), "V3": (0.19, 0.29, 0.06),
       "V4": (0.19, 0.29, 0.06), "TV1": (0.42, 0.42, 0.45), "TV2": (0.9, 1.06, 0.55)}
GRID = 0.005

# the stack from the bottom of TopMetal1 to the top of TopMetal2 (2.0, 2.8 and 3.0 um)
TOP_STACK = 7.8

#---------------------------------------------------------------------
# floorplan
#---------------------------------------------------------------------
PITCH = 6.7       # unit npn13G2 cells abut, their pSD rings merge
REACH = 4.2       # unit centre to the inner edge of its base or collector bus
BUS = 1.6         # base and collector bus of an RF row, Metal3 away from the substrate
FINGER = 0.5      # half width of a base finger, Metal1: little current, capacitance on the base
BASE_LAND = 1.0   # half width of a base finger's landing on its bus: 18 cuts a level
COLLECTOR_LAND = 1.6  # half width of a collector's landing on its bus
COLLECTOR_DROP = 1.2  # the landing reaches this far below the bus: 30 cuts a level
STRAP_LAND = 2.3  # half width of the bus's landing on the collector strap: 4 TopVia1
BASE_RISE = 0.0   # a base landing reaches this far above its bus: 24 cuts a level
TM1_SPACE = 1.64  # TopMetal1 space (TM1.b): the base strap's edge from the emitter bus
STRAP_TM1 = 2.2   # collector strap over an RF row, TopMetal1: 33 mA, room for a row of TopVia1
EMITTER_STACK = 1.5   # half side of a unit's emitter stack: 9 TopVia1 and 36 cuts a level
BIAS_BUS = 3.0    # the reference row's buses, Metal1 and Metal2
END = 2.4         # TopMetal1 landing on a collector bus end
EMITTER = 2.4     # half width of the TopMetal1 emitter bus
EMITTER_TOP = 3.5 # half width of the TopMetal2 over it
STRAP = 6.0       # emitter bus end to the edge of its pad
PAD = 10.0        # coil and port pads, TopMetal2 over TopMetal1
BAND = 6.0        # ground band width
SOURCE = 1.2      # a switch's outer source strips widened outward, Metal1: 0.5 mA each at 0.42 of the limit
IREF_STRAP = 1.2  # xmr's drain strap, Metal2: the whole 1 mA with pd high, at 0.42 of the limit
GATE_BAR = 0.6    # pdg bar joining the switches' gates, Metal4
SWITCH_GAP = 0.5  # a switch's source strip from the next drawing in Metal1
PAD_GAP = 2.5     # iref pad to the pd pad beside it
STEP_RISE = 1.0   # the step switch's drain strips above its channel, to their bar
STEP_BAR = 3.0    # its drain bar beside the channel, Metal1-Metal5: 60 cuts a level
STEP_OVERLAP = 0.5  # that bar's Metal5 over Cdc's bottom plate
STEP_SOURCE = 1.5 # its source bar, Metal1, up to Rsh's end
STEP_COLUMN = 2.0 # vss column beside Rsh, Metal1 and Metal2: the switch's ptap and Clg's bottom plate
STEP_CLEAR = 2.0  # the gain step's lowest Metal1 above the e1 pad, which it would couple to gd
CLAMP_DROP = 1.95 # pd's clamp above the gate line: its sources' bar under its gate pad
CLAMP_REACH = 1.0 # the clamp's gate pad down in Metal4 to pdg's run under the cell


#---------------------------------------------------------------------
# block files
#---------------------------------------------------------------------
DEVICE = re.compile(r"^(x\w+)\s+(.*?)\s+(npn13G2|cap_cmim|rppd|rsil|sg13_lv_nmos)\b([^;]*)", re.I)


def microns(text):
    """'18.13u' -> 18.13"""
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3, "": 1e6}
    number, unit = re.fullmatch(r"([0-9.eE+-]+?)([unm]?)", text.strip()).groups()
    return float(number) * scale[unit]


def read_block(name):
    """{instance: (model, nodes, params)} of ip/NAME.sp, in file order."""
    devices = {}
    for line in (ROOT / f"ip/{name}.sp").read_text().splitlines():
        found = DEVICE.match(line.strip())
        if found:
            instance, nodes, model, params = found.groups()
            values = dict(re.findall(r"(\w+)=(\S+)", params))
            devices[instance.lower()] = (model, nodes.split(), values)
    return devices


def size(device):
    """(w, l) in um, on the 5 nm grid"""
    return snap(microns(device[2]["w"])), snap(microns(device[2]["l"]))


def units(devices, prefix):
    return sorted((name for name in devices if re.fullmatch(prefix + r"_\d+", name)),
                  key=lambda name: int(name.rsplit("_", 1)[1]))


#---------------------------------------------------------------------
# drawing
#---------------------------------------------------------------------
LY = db.Layout()
LY.dbu = 0.001
LY.technology_name = "sg13g2"


def snap(value):
    return round(value / GRID) * GRID


def nm(value):
    return int(round(value / GRID)) * 5


def rect(cell, layer, x1, y1, x2, y2):
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    cell.shapes(LY.layer(*LAYERS[layer])).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))


# Via areas are gathered for each cell and filled at the end on one grid, so
# that overlapping stacks in a cell share their vias.
AREAS = {}


def cuts(cell, via, x1, y1, x2, y2, margin=None):
    edge = VIA[via][2] if margin is None else margin
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    AREAS.setdefault((cell.cell_index(), via), []).append(
        db.Box(nm(x1 + edge), nm(y1 + edge), nm(x2 - edge), nm(y2 - edge)))


def placed_cuts(index, via):
    """cuts of the sub-cells of cell index, in its own coordinates"""
    found = db.Region()
    for child in LY.cell(index).each_inst():
        found.insert(db.Region(child.cell.begin_shapes_rec(LY.layer(*LAYERS[via]))).transformed(child.cplx_trans))
    return found


def fill_cuts():
    # sub-cells first, so that a parent's cuts keep their space from its children's
    order = sorted(AREAS.items(), key=lambda item: LY.cell(item[0][0]).is_top())
    for (index, via), requests in order:
        side, space, _ = VIA[via]
        side, pitch, space = nm(side), nm(side + space), nm(space)
        area = db.Region(requests).merged()
        box = area.bbox()
        grid = db.Region()
        for x in range(box.left // pitch * pitch, box.right, pitch):
            for y in range(box.bottom // pitch * pitch, box.top, pitch):
                grid.insert(db.Box(x, y, x + side, y + side))
        found = grid.inside(area).not_interacting(placed_cuts(index, via).sized(space - 1))
        for request in requests:
            if found.interacting(db.Region(request)).is_empty():
                raise ValueError(f"no {via} fits in {request} of {LY.cell(index).name}")
        LY.cell(index).shapes(LY.layer(*LAYERS[via])).insert(found)


def metal(cell, x1, y1, x2, y2, low, high):
    """metals low..high on one box, no vias (an extension of a stack)"""
    for name in METALS[METALS.index(low):METALS.index(high) + 1]:
        rect(cell, name, x1, y1, x2, y2)


def stack(cell, x1, y1, x2, y2, low, high, tv1_margin=None):
    """metals low..high on one box, with their vias"""
    names = METALS[METALS.index(low):METALS.index(high) + 1]
    for name in names:
        rect(cell, name, x1, y1, x2, y2)
    for lower in names[:-1]:
        via = CUTS[METALS.index(lower)]
        cuts(cell, via, x1, y1, x2, y2, tv1_margin if via == "TV1" else None)


def pad(cell, cx, cy, low, name):
    """coil or port pad, labelled with its net"""
    half = PAD / 2
    stack(cell, cx - half, cy - half, cx + half, cy + half, low, "TM2")
    cell.shapes(LY.layer(*LABEL)).insert(db.DText(name, db.DTrans(snap(cx), snap(cy)), 4.0, -1))
    return (cx - half, cy - half, cx + half, cy + half)


def place(parent, child, x, y, rotation=0):
    trans = db.DCplxTrans(1, rotation, False, snap(x), snap(y))
    parent.insert(db.DCellInstArray(child.cell_index(), trans))
    return trans


def boxes(cell, layer, trans):
    found = [trans * shape.dbbox() for shape in cell.shapes(LY.layer(*LAYERS[layer])).each()]
    return sorted(((b.left, b.bottom, b.right, b.top) for b in found), key=lambda b: (b[1], b[0]))


def moved(box, x, y):
    return (box[0] + x, box[1] + y, box[2] + x, box[3] + y)


#---------------------------------------------------------------------
# kit devices
#---------------------------------------------------------------------
KIT = db.Layout()
KIT.read(str(KIT_GDS))
NPN = LY.create_cell("npn13G2")
NPN.copy_tree(KIT.cell("npn13G2"))
PTAP = LY.create_cell("ptap1")
PTAP.copy_tree(KIT.cell("ptap1"))


def mim(device):
    w, l = size(device)
    return LY.create_cell("cmim", "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u"})


def resistor(device):
    model = device[0].lower()
    w, l = size(device)
    params = {"w": f"{w:g}u", "l": f"{l:g}u"}
    if model == "rppd":
        params["b"] = "0"
    return LY.create_cell(model, "SG13_dev", params)


def plate(cap, trans):
    """top plate (TopMetal1) and bottom plate (Metal5) boxes"""
    return boxes(cap, "TM1", trans)[0], boxes(cap, "M5", trans)[0]


def ends(res, trans):
    """contact Metal1 of a resistor: first end, second end of its PCell"""
    found = [trans * shape.dbbox() for shape in res.shapes(LY.layer(*LAYERS["M1"])).each()]
    origin = trans * db.DPoint(0, 0)
    found.sort(key=lambda b: b.center().distance(origin))
    return [(b.left, b.bottom, b.right, b.top) for b in found]


def cut(cell, via, cx, cy):
    """one cut centred at cx, cy, outside the filled arrays"""
    half = VIA[via][0] / 2
    rect(cell, via, cx - half, cy - half, cx + half, cy + half)


def switch(name, device, strap=None):
    """kit NMOS of two fingers in a cell of its own: gates joined under it and
    contacted to a Metal1-Metal4 pad, the outer sources widened outward in
    Metal1, a ptap under the left one, and with strap the middle drain cut up
    along its length to a Metal2 strap that wide (else its own Metal1 strip).
    Ports in cell coordinates: the drain's strip or strap and its metal, and
    the sources, ending at the device's edges for the block to extend."""
    w, l = size(device)
    fingers = int(device[2].get("ng", "1"))
    if fingers != 2:
        raise ValueError(f"{name}: switches are drawn with two fingers, not {fingers}")
    cell = LY.create_cell(f"switch_{name}")
    mos = LY.create_cell("nmos", "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": "2"})
    trans = place(cell, mos, 0.0, 0.0)
    left, drain, right = sorted(boxes(mos, "M1", trans), key=lambda b: b[0])
    gates = sorted(boxes(mos, "GatPoly", trans), key=lambda b: b[0])
    height = drain[3]
    middle = (drain[0] + drain[2]) / 2

    # gates joined under the device, one contact
    rect(cell, "GatPoly", gates[0][0], gates[0][1] - 0.3, gates[-1][2], gates[0][1])
    rect(cell, "Cont", middle - 0.08, gates[0][1] - 0.23, middle + 0.08, gates[0][1] - 0.07)
    gate = (middle - 0.2, -1.2, middle + 0.2, gates[0][1] - 0.07)
    for metal in ("M1", "M2", "M3", "M4"):
        rect(cell, metal, *gate)
    for via in ("V1", "V2", "V3"):
        cut(cell, via, middle, -0.85)

    # drain: its own strip, or a column of Via1 along it under the strap
    drain_port = (drain, "M1")
    if strap:
        rect(cell, "M1", middle - 0.105, 0.0, middle + 0.105, height)
        count = int((height - 0.12 - 0.19) / 0.41) + 1
        first = height / 2 - (count - 1) * 0.41 / 2
        for k in range(count):
            cut(cell, "V1", middle, first + k * 0.41)
        drain_port = ((middle - strap / 2, 0.0, middle + strap / 2, height), "M2")
        rect(cell, "M2", *drain_port[0])

    # sources widened outward, the substrate tied under the left one
    sources = ((left[2] - SOURCE, -1.4, left[2], height), (right[0], -1.4, right[0] + SOURCE, height))
    for box in sources:
        rect(cell, "M1", *box)
    place(cell, PTAP, left[2] - SOURCE / 2 - 0.39, -1.35)
    return cell, {"drain": drain_port, "gate": gate, "sources": sources, "middle": middle}


#---------------------------------------------------------------------
# unit arrays
#---------------------------------------------------------------------
def unit_stacks(x, y0):
    """an RF unit's landings on its buses: {name: (box, lowest metal, highest metal)}"""
    return {"collector": ((x - COLLECTOR_LAND, y0 + REACH - COLLECTOR_DROP, x + COLLECTOR_LAND, y0 + REACH + BUS), "M1", "M3"),
            "strap": ((x - STRAP_LAND, y0 + REACH, x + STRAP_LAND, y0 + REACH + STRAP_TM1), "M3", "TM1"),
            "base": ((x - BASE_LAND, y0 - REACH - BUS, x + BASE_LAND, y0 - REACH + BASE_RISE), "M1", "M3"),
            "emitter": ((x - EMITTER_STACK, y0 - EMITTER_STACK, x + EMITTER_STACK, y0 + EMITTER_STACK), "M2", "TM1")}


def row(cell, count, x0, y0, emitter_top, bus, width, strap=None):
    """one row of unit npn13G2: collector bus above, base bus below, emitters between.
    An RF row (bus in Metal3) lands each unit on its buses through wide stacks, runs
    its base bus up to Metal5 and, with strap, carries the collector current in a
    TopMetal1 strap over the bus, fed down at every unit."""
    xs = [x0 + k * PITCH for k in range(count)]
    rf = bus[0] != "M1"
    for x in xs:
        place(cell, NPN, x, y0)
        rect(cell, "M1", x - 0.975, y0 + 1.02, x + 0.975, y0 + REACH + width)
        rect(cell, "M1", x - FINGER, y0 - REACH - width, x + FINGER, y0 - 1.01)
        if rf:
            landings = unit_stacks(x, y0)
            for name in ("collector", "base"):
                stack(cell, *landings[name][0], "M1", bus[-1])
            if strap:
                stack(cell, *landings["strap"][0], bus[-1], strap)
            stack(cell, *landings["emitter"][0], "M2", emitter_top, tv1_margin=0.1)
        else:
            stack(cell, x - 1.1, y0 - 0.8, x + 1.1, y0 + 0.8, "M2", emitter_top, tv1_margin=0.1)
    left, right = xs[0] - 1.5, xs[-1] + 1.5
    stack(cell, left, y0 + REACH, right, y0 + REACH + width, bus[0], bus[-1])
    stack(cell, left, y0 - REACH - width, right, y0 - REACH, bus[0], "M5" if rf else bus[-1])
    if rf:
        # TopMetal1 over the base bus, cut down to it along its length, as near the
        # emitter bus as TopMetal1's spacing allows
        pass
    if strap:
        rect(cell, strap, left - STRAP_LAND + 1.5, y0 + REACH, right + STRAP_LAND - 1.5, y0 + REACH + STRAP_TM1)
    rect(cell, "M2", xs[0] - 1.1, y0 - 0.8, xs[-1] + 1.1, y0 + 0.8)
    return xs


def emitter_bus(cell, x1, x2):
    """TopMetal1 and a wider TopMetal2 along y = 0"""
    rect(cell, "TM1", x1, -EMITTER, x2, EMITTER)
    rect(cell, "TM2", x1, -EMITTER_TOP, x2, EMITTER_TOP)
    cuts(cell, "TV2", x1, -EMITTER, x2, EMITTER)


def feed(cell, device, x, top, bus=None):
    """rppd across, under a bus at height top: its left end at x joined up to the bus"""
    res = resistor(device)
    w, l = size(device)
    trans = place(cell, res, x + l, top - 1.5 - w, 90)
    outer, inner = ends(res, trans)
    rect(cell, "M1", inner[0], inner[1], inner[2], top)
    if bus:
        middle = (inner[0] + inner[2]) / 2
        stack(cell, middle - 0.8, top, middle + 0.8, top + BUS, "M1", bus)
    return outer


#---------------------------------------------------------------------
# blocks
#---------------------------------------------------------------------
def lna_stage1(devices):
    cell = LY.create_cell("lna_stage1")
    xs = row(cell, len(units(devices, "xq1")), 0.0, 0.0, "TM1", ("M3",), BUS, strap="TM1")
    last = xs[-1]
    emitter_bus(cell, -3.0, last + 3.0)

    # input capacitor, top plate on the base bus, bottom plate (over the substrate) on in
    base = -REACH - BUS
    cin = mim(devices["xcin"])
    w, l = size(devices["xcin"])
    top, bottom = plate(cin, place(cell, cin, -9.5 - 0.6 - w, -REACH - 0.6 - l))
    # joined at the bus's end through a wide landing, clear of the emitter's TopMetal1
    land = (-7.6, base - 3.2, xs[0] - 1.5, -EMITTER - TM1_SPACE)
    stack(cell, *land, "M3", "TM1")
    link = (top[2] - 2.0, base - 1.4, land[0], base + 0.4)
    rect(cell, "TM1", *link)

    # base feed from vb1, from the middle of the bus
    vb1 = feed(cell, devices["xrb1"], last / 2, base, "M3")
    ports = {"in": bottom, "vb1": vb1, "units": xs, "base_land": land, "base_link": link,
             "row": (xs[0], last)}
    return cell, ports


def lna_stage2(devices):
    cell = LY.create_cell("lna_stage2")
    xs = row(cell, len(units(devices, "xq2")), 0.0, 0.0, "TM1", ("M3",), BUS, strap="TM1")
    last = xs[-1]
    emitter_bus(cell, -3.0, last + 3.0)

    # series base resistor, across, its base end on the bus
    base = -REACH - BUS
    rst = resistor(devices["xrst"])
    w, l = size(devices["xrst"])
    trans = place(cell, rst, -4.0, -REACH - w, 90)
    near, far = ends(rst, trans)
    rect(cell, "M3", near[0], base, -1.5, -REACH)
    rst_land = (near[0], min(base, near[1]), xs[0] - BASE_LAND, max(-REACH, near[3]))
    stack(cell, *rst_land, "M1", "M3")
    left = far[0] - 3.6
    low, high = min(base, far[1]), max(-REACH, far[3])
    rect(cell, "M1", left, low, far[2], high)
    stack(cell, left, low, left + 3.0, high, "M1", "M5")

    # interstage capacitor, bottom plate on b2a
    cc = mim(devices["xcc"])
    w, l = size(devices["xcc"])
    top, _ = plate(cc, place(cell, cc, left - 0.6 - w, base + 0.6))

    # base feed from vb2, at b2a
    vb2 = feed(cell, devices["xrb2"], left + 1.5, low)

    # power-down shunt under Cc, clear of Rb2: its drain strip up and across to
    # b2a's stack in Metal1, sources to a Metal1-Metal5 stack that the core lands on vss
    shunt, switch_ports = switch("xmsh", devices["xmsh"])
    drain, height = switch_ports["drain"][0], switch_ports["drain"][0][3]
    sx = left - switch_ports["sources"][1][2]
    sy = low - 0.4 - height
    place(cell, shunt, sx, sy)
    drain = moved(drain, sx, sy)
    rect(cell, "M1", drain[0], drain[3] - 0.1, drain[2], low + 0.3)
    rect(cell, "M1", drain[0], low, left + 0.5, low + 0.3)
    sources = [moved(box, sx, sy) for box in switch_ports["sources"]]
    floor = sources[0][1] - 1.1
    rect(cell, "M1", sources[0][0] - 1.8, floor, sources[1][2], sources[0][1])
    vss = (sources[0][0] - 1.8, floor, sources[0][0] + 0.4, sources[0][1])
    stack(cell, *vss, "M1", "M5")

    ports = {"c1": top, "vb2": vb2, "units": xs, "base_land": rst_land,
             "row": (xs[0], last), "pdg": moved(switch_ports["gate"], sx, sy), "vss": vss,
             "left": left - 1.2 - w}
    return cell, ports


def lna_outmatch(devices):
    cell = LY.create_cell("lna_outmatch")
    cout = mim(devices["xcout"])
    top, bottom = plate(cout, place(cell, cout, 0.6, 0.6))
    return cell, {"c2": top, "out": bottom}


def lna_bias(devices):
    cell = LY.create_cell("lna_bias")
    ground = -13.0

    # reference units central, emitters down to the ground band
    count = len(units(devices, "xqr"))
    xs = row(cell, count, -(count - 1) * PITCH / 2, 0.0, "M3", ("M1", "M2"), BIAS_BUS)
    for x in xs:
        rect(cell, "M3", x - 1.1, ground - BAND + 1.0, x + 1.1, 0.8)
        stack(cell, x - 1.1, ground - BAND + 1.0, x + 1.1, ground - 1.0, "M2", "M3")

    # Rbr across, under the row: near end on the base bus, far end up to the collector bus
    rbr = resistor(devices["xrbr"])
    length = size(devices["xrbr"])[1]
    trans = place(cell, rbr, length / 2, -10.25, 90)
    near, far = ends(rbr, trans)
    rect(cell, "M2", xs[-1] - 0.5, -9.2, xs[-1] + 1.5, -REACH - BIAS_BUS)
    rect(cell, "M2", xs[-1] - 0.5, -9.2, near[0] + 1.2, -7.7)
    stack(cell, near[0], -9.2, near[0] + 1.2, -7.7, "M1", "M2")
    rect(cell, "M1", near[0], near[1], near[2], -9.2)
    iref_x = far[0] - 0.37 - 3.0
    stack(cell, iref_x, far[1] - 1.25, far[2], far[3] + 1.25, "M1", "M1")
    stack(cell, iref_x, far[1] - 1.25, iref_x + 3.0, far[3] + 1.25, "M1", "M3")
    rect(cell, "M3", iref_x, ground - BAND - 2.0, iref_x + 3.0, REACH + BIAS_BUS)
    stack(cell, iref_x - 4.5, REACH, xs[0] - 1.5, REACH + BIAS_BUS, "M1", "M2")
    stack(cell, iref_x, REACH, iref_x + 3.0, REACH + BIAS_BUS, "M2", "M3")

    # isolation resistors and bias decoupling, vb1 left, vb2 right, mirrored about the row
    tops, bottoms, nodes = {}, {}, {}
    for name, rf, cv, x in (("vb1", "xrf1", "xcv1", iref_x - 3.0), ("vb2", "xrf2", "xcv2", 3.0 - iref_x)):
        res = resistor(devices[rf])
        l = size(devices[rf])[1]
        trans = place(cell, res, x - 0.25, REACH - 0.5 - l - 0.43)
        low, high = ends(res, trans)
        rect(cell, "M1", high[0], high[1], high[2], REACH)
        if x > 0:
            stack(cell, xs[-1] + 1.5, REACH, x + 1.5, REACH + BIAS_BUS, "M1", "M2")
        rect(cell, "M1", low[0], low[1] - 0.5, low[2], low[3])
        stack(cell, x - 1.5, low[1] - 3.5, x + 1.5, low[1] - 0.5, "M1", "TM1")
        cap = mim(devices[cv])
        w, l = size(devices[cv])
        at = x - 2.5 - 0.6 - w if x < 0 else x + 2.5 + 0.6
        top, bottom = plate(cap, place(cell, cap, at, ground + 0.6))
        joined = (min(top[2] - 2.0, x), low[1] - 3.5, max(top[0] + 2.0, x), low[1] - 0.5)
        rect(cell, "TM1", *joined)
        rect(cell, "M5", bottom[0], ground - BAND + 1.0, bottom[2], bottom[1] + 0.1)
        stack(cell, bottom[0], ground - BAND + 1.0, bottom[2], ground - 1.0, "M2", "M5")
        tops[name] = top
        bottoms[name] = bottom
        nodes[name] = (x, low[1] - 3.5)

    # power-down switches, each under the node it pulls, sources down to the ground band:
    # xm1 and xm2 under the bias nodes' stacks, xmr beside Rbr's far end under the iref bus,
    # the only one that carries current (1 mA with pd high)
    gates = []
    for name, strap in (("xm1", None), ("xm2", None), ("xmr", IREF_STRAP)):
        switch_cell, ports = switch(name, devices[name], strap)
        (drain, metal), height = ports["drain"], ports["drain"][0][3]
        if name == "xmr":
            sx, sy = far[2] + SWITCH_GAP - ports["sources"][0][0], REACH - 1.0 - height
            reach = REACH + 1.0
        else:
            x, reach = nodes["vb1" if name == "xm1" else "vb2"]
            sx, sy = x - ports["middle"], reach - 1.0 - height
            reach += 0.5
        place(cell, switch_cell, sx, sy)
        drain = moved(drain, sx, sy)
        rect(cell, metal, drain[0], drain[3] - 0.1, drain[2], reach)
        for box in ports["sources"]:
            rect(cell, "M1", box[0] + sx, ground - 1.0, box[2] + sx, box[1] + sy + 0.1)
        gates.append(moved(ports["gate"], sx, sy))

    # pdg: one Metal4 bar under the gates, up the side of xm1 to the core
    bar = min(gate[1] for gate in gates) - 0.4
    west_gate, east_gate = min(gate[0] for gate in gates), max(gate[2] for gate in gates)
    rect(cell, "M4", west_gate, bar - GATE_BAR, east_gate, bar)
    for gate in gates:
        rect(cell, "M4", gate[0], bar - 0.1, gate[2], gate[1] + 0.1)
    exit_x = nodes["vb1"][0] + 1.5 + SWITCH_GAP
    pdg = (exit_x, bar - GATE_BAR, exit_x + GATE_BAR, REACH + BIAS_BUS + 1.0)
    rect(cell, "M4", *pdg)

    # pd through Rpd, left of the row above the bar: its pd end over the column from the pd pad
    rpd = resistor(devices["xrpd"])
    pd_x = iref_x + 1.5 + PAD + PAD_GAP
    probe = ends(rpd, db.DCplxTrans(1, 90, False, 0.0, 0.0))
    trans = place(cell, rpd, pd_x + 1.5 - probe[1][2], bar + 1.0, 90)
    gate_end, pd_end = ends(rpd, trans)
    stack(cell, pd_x - 1.5, pd_end[1] - 0.5, pd_x + 1.5, pd_end[3] + 0.5, "M1", "M3")
    rect(cell, "M3", pd_x - 1.5, ground - BAND - 2.0, pd_x + 1.5, pd_end[3] + 0.5)
    stack(cell, gate_end[0], bar - GATE_BAR, gate_end[0] + 1.6, gate_end[3] + 0.3, "M1", "M4")

    # Cpd right of the row, top plate down to the bar beside it, bottom plate to the band
    cpd = mim(devices["xcpd"])
    w, l = size(devices["xcpd"])
    side = xs[-1] + PITCH / 2 + 0.8
    top, bottom = plate(cpd, place(cell, cpd, side + 2.2 + 0.6 + 0.6, REACH - 0.4 - 0.6 - l))
    stack(cell, side, bar - GATE_BAR, side + 2.2, top[1] + 2.5, "M4", "TM1")
    rect(cell, "TM1", side, top[1], top[0] + 2.0, top[1] + 2.5)
    rect(cell, "M5", bottom[0], ground - BAND + 1.0, bottom[2], bottom[1] + 0.1)
    stack(cell, bottom[0], ground - BAND + 1.0, bottom[2], ground - 1.0, "M2", "M5")

    # the ground band itself is drawn by the core, under this cell
    west = min(tops["vb1"][0], iref_x) - 3.0
    east = max(tops["vb2"][2], iref_x) + 3.0
    return cell, {**tops, "iref": (iref_x, ground - BAND - 2.0, iref_x + 3.0, ground - BAND),
                  "pd": (pd_x - 1.5, ground - BAND - 2.0, pd_x + 1.5, ground - BAND), "pdg": pdg,
                  "ground_plate": bottoms["vb1"],
                  "band": (west, ground - BAND, east, ground), "ptap": (xs[0], ground - BAND / 2)}


def lna_decap(devices):
    cell = LY.create_cell("lna_decap")
    caps = [name for name in devices if devices[name][0].lower() == "cap_cmim"]
    direct = [name for name in caps if devices[name][1][1] == "vss"]
    damped = [name for name in caps if devices[name][1][1] != "vss"]

    # two rows, direct bank then damped bank, plates 1 um apart
    x, grid = 0.0, {}
    for bank, group in enumerate((direct, damped)):
        start = x
        for k, name in enumerate(group):
            side = max(size(devices[name])) + 1.2
            column, level = divmod(k, 2)
            cap = mim(devices[name])
            grid[bank, column, level] = plate(cap, place(cell, cap, start + column * (side + 1.0) + 0.6,
                                                           BAND + 2.0 + level * (side + 1.0) + 0.6))
            x = max(x, start + (column + 1) * (side + 1.0))
        east = x - 1.0
        x += 2.0

    # joins: bottom plates within a bank, top plates across both
    def between(a, b, across):
        if across:
            return (a[2], max(a[1], b[1]), b[0], min(a[3], b[3]))
        return (max(a[0], b[0]), a[3], min(a[2], b[2]), b[1])

    ordered = sorted(grid.items(), key=lambda item: (item[0][2], item[1][0][0]))
    for (bank, column, level), (top, bottom) in grid.items():
        up = grid.get((bank, column, level + 1))
        if up:
            rect(cell, "M5", *between(bottom, up[1], False))
            rect(cell, "TM1", *between(top, up[0], False))
    for (key, (top, bottom)), (other, (top2, bottom2)) in zip(ordered, ordered[1:]):
        if key[2] == other[2] and top2[0] - top[2] < 10.0:
            rect(cell, "TM1", *between(top, top2, True))
            if key[0] == other[0]:
                rect(cell, "M5", *between(bottom, bottom2, True))

    # direct bank down to the vss bus
    for (bank, column, level), (top, bottom) in grid.items():
        if bank == 0 and level == 0:
            rect(cell, "M5", bottom[0], BAND - 2.0, bottom[2], bottom[1] + 0.1)
            stack(cell, bottom[0], BAND - 2.0, bottom[2], BAND, "M2", "M5")

    # damped bank through Rd, beside its last column
    rd = resistor(devices["xrd"])
    l = size(devices["xrd"])[1]
    trans = place(cell, rd, east + 3.63 + l, BAND + 2.0, 90)
    near, far = ends(rd, trans)
    rect(cell, "M1", east, far[1], far[2], far[3])
    stack(cell, east, far[1], east + 3.0, far[3], "M1", "M5")
    rect(cell, "M1", near[0], near[1], near[2] + 2.0, near[3])
    stack(cell, near[2] + 2.0, 0.0, near[2] + 8.0, near[3], "M1", "M2")
    stack(cell, 0.0, 0.0, near[2] + 8.0, BAND, "M1", "M2")

    # vcc lands on the highest top plate nearest the middle
    middle = (near[2] + 8.0) / 2
    top = max((top for top, _ in grid.values()), key=lambda b: (round(b[3], 3), -abs((b[0] + b[2]) / 2 - middle)))
    return cell, {"vcc_x": (top[0] + top[2]) / 2, "top": top[3], "east": near[2] + 8.0}


def step_switch(device):
    """the gain step's kit NMOS in a cell of its own, fingers upright: the
    gates joined above the channel to a contact left of it, the drains (odd
    strips) up to a bar stacked Metal1-Metal5 beside the channel, the sources
    (even strips) down to a Metal1 bar. The strips stay as the PCell draws
    them: no drain metal over or widened beside a source strip, each of which
    added to the switch's off capacitance. Ports in cell coordinates."""
    w, l = size(device)
    fingers = int(device[2].get("ng", "1"))
    if fingers % 2:
        raise ValueError(f"xmsw: the step switch is drawn with an even finger count, not {fingers}")
    cell = LY.create_cell("switch_xmsw")
    mos = LY.create_cell("nmos", "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(fingers)})
    trans = place(cell, mos, 0.0, 0.0)
    strips = sorted(boxes(mos, "M1", trans), key=lambda b: b[0])
    gates = sorted(boxes(mos, "GatPoly", trans), key=lambda b: b[0])
    height = strips[0][3]
    drains, sources = strips[1::2], strips[0::2]

    # drains: each strip up to the bar
    for strip in drains:
        rect(cell, "M1", strip[0], 0.0, strip[2], height + STEP_RISE)
    bar = (drains[0][0], height + STEP_RISE, strips[-1][2] + 0.5, height + STEP_RISE + STEP_BAR)
    stack(cell, *bar, "M1", "M5")

    # sources: each strip down to the bar
    for strip in sources:
        rect(cell, "M1", strip[0], -1.0, strip[2], height)
    source = (sources[0][0], -1.0 - STEP_SOURCE, sources[-1][2], -1.0)
    rect(cell, "M1", *source)

    # gates: a poly bar above the channel, its contact left of the device
    top = gates[0][3]
    rect(cell, "GatPoly", -1.0, top, gates[-1][2], top + 0.3)
    rect(cell, "GatPoly", -1.0, top, -0.6, top + 1.42)
    rect(cell, "Cont", -0.88, top + 1.12, -0.72, top + 1.28)
    gate = (-1.1, top + 0.72, -0.5, top + 1.42)
    rect(cell, "M1", *gate)
    return cell, {"bar": bar, "source": source, "gate": gate, "drains": drains,
                  "sources": sources, "height": height, "width": strips[-1][2] + 0.07}


def transposed(box, trans):
    """a cell box placed by a transposing transformation"""
    found = db.DBox(*box).transformed(trans)
    return (found.left, found.bottom, found.right, found.top)


def lna_gainstep(devices):
    """Cdc with its bottom plate at the origin, the switch against its left
    edge, Rsh up from the switch's sources, the gate feed left of them and
    Rpl across the top. Ports in cell coordinates; the core draws the c1
    link, the vss straps and the lg pad's label."""
    cell = LY.create_cell("lna_gainstep")

    # DC block: the core lands its top plate on the c1 bus
    cdc = mim(devices["xcdc"])
    cdc_top, cdc_bottom = plate(cdc, place(cell, cdc, 0.6, 0.6))

    # switch on its side (drains to the right, sources to the left, the gate
    # contact below), its drain bar's Metal5 over Cdc's bottom plate
    switch_cell, sw = step_switch(devices["xmsw"])
    reach = sw["bar"][3]
    sx, sy = cdc_bottom[0] + STEP_OVERLAP - reach, cdc_bottom[1] + 0.6
    trans = db.DCplxTrans(1, 90, True, snap(sx), snap(sy))
    cell.insert(db.DCellInstArray(switch_cell.cell_index(), trans))
    source_bar = transposed(sw["source"], trans)
    gate = transposed(sw["gate"], trans)
    top = sy + sw["width"]

    # Rsh upright over the switch, its near end on the source bar
    rsh = resistor(devices["xrsh"])
    rx = source_bar[0] - 0.5
    near, far = ends(rsh, place(cell, rsh, rx, top + 1.0))
    rect(cell, "M1", source_bar[0] - 0.5, source_bar[1], source_bar[2], near[3])

    # vss column left of Rsh, the switch's ptap at its foot
    column = (rx - 0.6 - STEP_COLUMN, sy + 0.8, rx - 0.6, far[3])
    stack(cell, *column, "M1", "M2")
    place(cell, PTAP, column[0] + STEP_COLUMN / 2 - 0.39, sy + 1.0)

    # Clg left of the column, its bottom plate on it, its top plate down to the gate line
    clg = mim(devices["xclg"])
    clg_top, clg_bottom = plate(clg, place(cell, clg, column[0] - 0.6 - 0.6 - size(devices["xclg"])[0], sy + 1.6))
    tie = (clg_bottom[2] - 1.0, clg_bottom[1] + 2.0, column[2], clg_bottom[1] + 5.0)
    rect(cell, "M5", *tie)
    stack(cell, column[0], tie[1], column[2], tie[3], "M2", "M5")
    middle = (clg_top[0] + clg_top[2]) / 2
    landing = (middle - 1.1, gate[1] - 1.2, middle + 1.1, gate[3] + 0.2)
    stack(cell, *landing, "M1", "TM1")
    rect(cell, "TM1", middle - 1.1, landing[1], middle + 1.1, clg_top[1] + 1.0)

    # Rlg upright left of Clg, its gate end on a Metal1 line under Clg to the
    # switch's gate contact, the lg pad left of its other end
    rlg = resistor(devices["xrlg"])
    gate_end, pin_end = ends(rlg, place(cell, rlg, clg_bottom[0] - 1.3, gate[3] + 0.2))
    rect(cell, "M1", gate_end[0], gate[1], gate[2], gate[3])
    rect(cell, "M1", gate_end[0], gate[1], gate_end[2], gate_end[3])
    lg = (gate_end[0] - 1.0 - PAD, pin_end[3] + 0.5 - PAD, gate_end[0] - 1.0, pin_end[3] + 0.5)
    stack(cell, *lg, "M1", "TM2")
    rect(cell, "M1", lg[2] - 1.0, pin_end[1], pin_end[2], pin_end[3])

    # Rpl across the top, from over the pad to its vss end
    rpl = resistor(devices["xrpl"])
    row = max(cdc_bottom[3], far[3], lg[3]) + 1.2
    pull, drop = ends(rpl, place(cell, rpl, lg[2] - 1.5, row + 0.5, 270))
    rect(cell, "M1", pull[0], lg[3] - 1.0, pull[2], pull[3])

    # pd's clamp on lgg, upright left of Rlg and under the lg pad: its drain
    # over to the gate line in Metal2, its sources down to a Metal1 bar under
    # its gate pad and west to the vss strap that the core draws up the edge;
    # pdg's Metal4 reaches its gate pad from under the cell
    clamp_cell, cl = switch("xmcl", devices["xmcl"])
    cx = gate_end[0] - 2.0 - cl["sources"][1][2]
    cy = gate[1] + CLAMP_DROP
    place(cell, clamp_cell, cx, cy)
    sources = [moved(box, cx, cy) for box in cl["sources"]]
    drain, middle = moved(cl["drain"][0], cx, cy), cl["middle"] + cx
    for box in sources:
        rect(cell, "M1", box[0], gate[1], box[2], box[1])
    rect(cell, "M1", lg[0] - 3.0, gate[1], sources[1][2], gate[1] + 0.5)
    rect(cell, "M1", middle - 0.105, drain[3] - 0.9, middle + 0.105, drain[3])
    for y in (drain[3] - 0.3, drain[3] - 0.71):
        cut(cell, "V1", middle, y)
    xe = gate_end[0] - 0.5
    rect(cell, "M2", middle - 0.15, drain[3] - 0.95, xe, drain[3])
    rect(cell, "M2", xe - 0.6, gate[1], xe, drain[3])
    cut(cell, "V1", xe - 0.3, (gate[1] + gate[3]) / 2)
    rect(cell, "M1", xe - 0.6, gate[1], gate_end[2], gate[3])
    clamp_gate = moved(cl["gate"], cx, cy)
    rect(cell, "M4", middle - 0.3, gate[1] - CLAMP_REACH, middle + 0.3, clamp_gate[1] + 0.2)

    return cell, {"c1": cdc_top, "gd": cdc_bottom, "source_bar": source_bar,
                  "clamp_vss": (lg[0] - 3.0, gate[1], lg[0] - 1.0, gate[1] + 0.5),
                  "pdg": (middle - 0.3, gate[1] - CLAMP_REACH, middle + 0.3, gate[1]),
                  "sources": [transposed(box, trans) for box in sw["sources"]], "switch": (switch_cell, sw),
                  "height": sw["height"], "rsh": (near, far), "join": (source_bar[0] - 0.5, near[3]),
                  "column": column, "rpl": drop, "lg": lg,
                  "top": max(row + 0.5 + 0.61, far[3]), "floor": gate[1]}


#---------------------------------------------------------------------
# wiring: series resistance of the drawn paths, emitter straps' inductance
#---------------------------------------------------------------------
# The kit's Magic extraction file (libs.tech/magic/ihp-sg13g2-extract.tech),
# its typical and high-end variants: ohm/sq of each metal, ohm a cut of each via.
VALUES = {
    "typical": {"M1": 0.110, "M2": 0.088, "M3": 0.088, "M4": 0.088, "M5": 0.088, "TM1": 0.018, "TM2": 0.011,
                "V1": 9.0, "V2": 9.0, "V3": 9.0, "V4": 9.0, "TV1": 2.2, "TV2": 1.1},
    "high":    {"M1": 0.135, "M2": 0.103, "M3": 0.103, "M4": 0.103, "M5": 0.103, "TM1": 0.021, "TM2": 0.015,
                "V1": 20.0, "V2": 20.0, "V3": 20.0, "V4": 20.0, "TV1": 4.0, "TV2": 2.2},
}
C_STRIP = 1.13    # centre of the kit npn13G2's collector Metal1 strip, above the unit's centre
B_STRIP = 1.14    # and of its base strip, below


def cut_count(cell, via, box):
    """cuts of cell's own on layer via lying inside box (um); none is an error"""
    area = db.Region(db.Box(nm(box[0]), nm(box[1]), nm(box[2]), nm(box[3])))
    found = db.Region(cell.shapes(LY.layer(*LAYERS[via]))).inside(area).count()
    if not found:
        raise ValueError(f"no {via} in {box} of {cell.name}")
    return found


def stack_cuts(cell, box, low, high):
    """{via: count} of a stack from metal low to high on box"""
    names = METALS[METALS.index(low):METALS.index(high) + 1]
    return {CUTS[METALS.index(name)]: cut_count(cell, CUTS[METALS.index(name)], box) for name in names[:-1]}


def cuts_ohm(counts, values):
    return sum(values[via] / count for via, count in counts.items())


def bar_ohm(length, width, layers, values):
    """a straight bar of parallel metals, current along its length"""
    return length / sum(width / values[layer] for layer in layers)


def ladder_ohm(feed, taps, per_um, tap_ohms):
    """bus fed at x = feed, equal currents drawn at x = taps through tap_ohms:
    the mean drop at the taps over the total current. The current to tap t
    shares the bus with tap x over min(|t - feed|, |x - feed|)."""
    n = len(taps)
    mean = 0.0
    for x, tap in zip(taps, tap_ohms):
        shared = sum(min(abs(t - feed), abs(x - feed)) for t in taps if (t - feed) * (x - feed) > 0)
        mean += (per_um * shared / n + tap / n) / n
    return mean


class Path:
    """a drawn path's resistance, summed from its parts over the value sets"""

    def __init__(self, name, what):
        self.name, self.what, self.parts = name, what, []

    def add(self, label, ohm):
        self.parts.append((label, ohm))

    def ohm(self, corner):
        return sum(ohm(VALUES[corner]) for _, ohm in self.parts)


def row_paths(stage, cell, xs, feeds):
    """emitter, collector and base paths of an RF row (cell coordinates);
    feeds: {path: x where the current leaves the row}"""
    emitter = [stack_cuts(cell, *unit_stacks(x, 0.0)["emitter"]) for x in xs]
    collector = [{**stack_cuts(cell, *unit_stacks(x, 0.0)["collector"]),
                  **stack_cuts(cell, *unit_stacks(x, 0.0)["strap"])} for x in xs]
    base = [stack_cuts(cell, *unit_stacks(x, 0.0)["base"]) for x in xs]
    emitter_bus = lambda v: 1.0 / (2 * EMITTER / v["TM1"] + 2 * EMITTER_TOP / v["TM2"])
    finger_c = lambda v: bar_ohm(REACH - C_STRIP, 1.95, ["M1"], v)
    finger_b = lambda v: bar_ohm(REACH - B_STRIP, 2 * FINGER, ["M1"], v)

    e = Path(f"e{stage}", f"{len(xs)} emitter stacks ({describe(emitter)} each), "
                          f"TopMetal1 and TopMetal2 bus fed at one end")
    e.add("row", lambda v: ladder_ohm(feeds["e"], xs, emitter_bus(v), [cuts_ohm(c, v) for c in emitter]))
    c = Path(f"c{stage}", f"{len(xs)} collector landings ({describe(collector)} each), "
                          f"Metal1 fingers, TopMetal1 strap fed at its middle")
    c.add("row", lambda v: ladder_ohm(feeds["c"], xs, v["TM1"] / STRAP_TM1,
                                      [cuts_ohm(k, v) + finger_c(v) for k in collector]))
    b = Path(f"b{stage}", f"{len(xs)} base landings ({describe(base)} each), Metal1 fingers, "
                          f"Metal3-Metal5 bus fed at one end")
    base_bus = lambda v: 1.0 / (3 * BUS / v["M3"])
    b.add("row", lambda v: ladder_ohm(feeds["b"], xs, base_bus(v), [cuts_ohm(k, v) + finger_b(v) for k in base]))
    return e, c, b


def describe(counts):
    """'6 V1, 6 V2' of one stack, or '6-9 V1, ...' over several"""
    if isinstance(counts, dict):
        counts = [counts]
    spans = {via: (min(c[via] for c in counts), max(c[via] for c in counts)) for via in counts[0]}
    return ", ".join(f"{low} {via}" if low == high else f"{low}-{high} {via}" for via, (low, high) in spans.items())


def strip_inductance(length, width, thickness):
    """partial self-inductance of a straight flat strip, H (Rosa, as in Grover's tables); um in"""
    l, gmd = length * 1e-6, (width + thickness) * 1e-6
    return 2e-7 * l * (math.log(2 * l / gmd) + 0.5 + 0.2235 * gmd / l)


def strap_inductance(run, bus):
    """series L from a row's emitter bus to its pad: the run to the pad centre,
    and a third of the bus over the row, which collects the units' currents"""
    width = 2 * EMITTER_TOP
    return strip_inductance(run, width, TOP_STACK) + strip_inductance(bus, width, TOP_STACK) / 3


def write_wiring(paths, straps, record):
    """paths: {name: Path} in netlist order; straps: {path: inductance};
    record: Paths listed in the comments only"""
    lines = ["* generated by `make layout` (layout/jonvel_core.py) from the drawn core; do not edit",
             "* wire_*: the series resistance of each drawn path between an array and its pad,",
             "* counted on the drawing (cuts and squares), which extraction (capacitance only)",
             "* leaves out; values of the kit's Magic extraction file ihp-sg13g2-extract.tech,",
             "* typical (Via1-Via4 9 ohm, TopVia1 2.2, TopVia2 1.1 a cut; Metal1 0.110, Metal2-",
             "* Metal5 0.088, TopMetal1 0.018, TopMetal2 0.011 ohm/sq), or its high-end values",
             "* with high=1. An array's path is the mean drop at its units over the total current,",
             "* equal currents drawn along the bus. The emitter straps' series L is Rosa's",
             "* flat-strip formula over the run to the pad and a third of the bus.",
             "*",
             "* path   typical    high   drawn"]
    for path in [*paths.values(), *record]:
        lines.append(f"* {path.name:<6} {path.ohm('typical'):7.3f} {path.ohm('high'):7.3f}   {path.what}")
    names = [path.name for path in record]
    lines.append(f"* {', '.join(names[:-1])} and {names[-1]} are in series with devices of the core, where no port")
    lines.append(f"* reaches them, so they stand here for the record and are not in the netlist.")
    for name, path in paths.items():
        typical, high = path.ohm("typical"), path.ohm("high")
        lines += ["", f".subckt wire_{name} a b high=0"]
        if name in straps:
            lines.append(f"l_{name} a m {straps[name] * 1e12:.2f}p")
            lines.append(f"r_{name} m b {{high ? {high:.4f} : {typical:.4f}}}")
        else:
            lines.append(f"r_{name} a b {{high ? {high:.4f} : {typical:.4f}}}")
        lines.append(f".ends wire_{name}")
    STRAPS.write_text("\n".join(lines) + "\n")


#---------------------------------------------------------------------
# core
#---------------------------------------------------------------------
def jonvel_core():
    blocks = {name: read_block(name) for name in ("lna_stage1", "lna_stage2", "lna_bias", "lna_outmatch", "lna_decap",
                                                  "lna_gainstep")}
    stage1, s1 = lna_stage1(blocks["lna_stage1"])
    stage2, s2 = lna_stage2(blocks["lna_stage2"])
    bias, bi = lna_bias(blocks["lna_bias"])
    outmatch, om = lna_outmatch(blocks["lna_outmatch"])
    decap, dc = lna_decap(blocks["lna_decap"])
    step, gs = lna_gainstep(blocks["lna_gainstep"])
    core = LY.create_cell("jonvel_core")

    # stages side by side on one axis
    place(core, stage1, 0.0, 0.0)
    q1_last = s1["row"][1]
    x2 = q1_last + 6.0 - s2["left"]
    place(core, stage2, x2, 0.0)
    q2_last = x2 + s2["row"][1]

    # c1: collector strap to Cc's top plate, and up to the Lc1 pad over the row's middle
    c1_plate = moved(s2["c1"], x2, 0.0)
    rect(core, "TM1", q1_last - 1.5, REACH, c1_plate[0] + 3.0, REACH + END)
    rect(core, "TM1", c1_plate[0], min(REACH, c1_plate[3] - 2.0), c1_plate[0] + 3.0, REACH + END)
    c1_x = (s1["row"][0] + q1_last) / 2
    c1_pad = pad(core, c1_x, REACH + END + 2.0 + PAD / 2, "TM1", "c1")
    rect(core, "TM1", c1_x - 1.5, REACH, c1_x + 1.5, c1_pad[1] + 1.0)

    # e1: emitter bus to its pad, left
    e1_pad = pad(core, -3.0 - STRAP - PAD / 2, 2.0, "TM1", "e1")
    emitter_bus(core, e1_pad[2] - 1.0, -3.0)

    # in: pad left of Cin, on its bottom plate
    cin_plate = s1["in"]
    mid = (cin_plate[1] + cin_plate[3]) / 2
    in_pad = pad(core, cin_plate[0] - 3.0 - PAD / 2, mid, "M5", "in")
    rect(core, "M5", in_pad[2] - 1.0, in_pad[1], cin_plate[0] + 2.0, in_pad[3])

    # c2: collector bus to Cout and to the Lc2 pad
    cout_x, cout_y = q2_last + 4.0, REACH + 0.5
    place(core, outmatch, cout_x, cout_y)
    c2_plate = moved(om["c2"], cout_x, cout_y)
    out_plate = moved(om["out"], cout_x, cout_y)
    rect(core, "TM1", q2_last - 1.5, REACH, c2_plate[0] + 2.0, REACH + END)
    c2_x = x2 + (s2["row"][0] + s2["row"][1]) / 2
    c2_pad = pad(core, c2_x, REACH + END + 2.0 + PAD / 2, "TM1", "c2")
    rect(core, "TM1", c2_x - 1.5, REACH, c2_x + 1.5, c2_pad[1] + 1.0)

    # e2: emitter bus to its pad, right, under Cout
    e2_pad = pad(core, q2_last + 3.0 + STRAP + PAD / 2, -2.0, "TM1", "e2")
    emitter_bus(core, q2_last + 1.0, e2_pad[0] + 1.0)

    # out: Cout's bottom plate to its pad
    out_pad = pad(core, out_plate[2] + 3.0 + PAD / 2, max(e2_pad[3] + 3.0 + PAD / 2, (out_plate[1] + out_plate[3]) / 2), "M5", "out")
    rect(core, "M5", out_plate[2] - 1.0, out_pad[1], out_pad[0] + 1.0, out_pad[1] + 4.0)

    # bias below: cv1 under Rb1, vb1 and vb2 dropped onto their plates
    vb1 = s1["vb1"]
    vb2 = moved(s2["vb2"], x2, 0.0)
    cv1 = bi["vb1"]
    bx = (vb1[0] + vb1[2]) / 2 - (cv1[0] + cv1[2]) / 2
    by = min(vb1[1], vb2[1]) - 6.0 - 1.0 - cv1[3]
    place(core, bias, bx, by)
    for low, top in ((vb1, moved(bi["vb1"], bx, by)), (vb2, moved(bi["vb2"], bx, by))):
        cx = (low[0] + low[2]) / 2
        rect(core, "M1", low[0], low[1] - 1.0, low[2], low[3])
        stack(core, cx - 1.5, low[1] - 4.0, cx + 1.5, low[1] - 1.0, "M1", "TM1")
        lane = top[3] + 3.0
        tx = min(max(cx, top[0] + 1.5), top[2] - 1.5)
        rect(core, "TM1", cx - 1.5, lane - 1.5, cx + 1.5, low[1] - 1.0)
        rect(core, "TM1", min(cx, tx) - 1.5, lane - 1.5, max(cx, tx) + 1.5, lane + 1.5)
        rect(core, "TM1", tx - 1.5, top[3] - 2.0, tx + 1.5, lane + 1.5)

    # iref pad below the ground band, pd beside it
    iref = moved(bi["iref"], bx, by)
    band = moved(bi["band"], bx, by)
    pad(core, (iref[0] + iref[2]) / 2, iref[1] + 1.0 - PAD / 2, "M3", "iref")
    pd = moved(bi["pd"], bx, by)
    pad(core, (pd[0] + pd[2]) / 2, pd[1] + 1.0 - PAD / 2, "M3", "pd")

    # pdg up from the bias to stage 2's shunt, Metal4; the shunt's sources onto cv1's bottom plate
    column = moved(bi["pdg"], bx, by)
    gate = moved(s2["pdg"], x2, 0.0)
    rect(core, "M4", column[0], column[3] - 0.1, column[2], gate[1] + GATE_BAR)
    rect(core, "M4", gate[0], gate[1], column[2], gate[1] + GATE_BAR)
    shunt_vss = moved(s2["vss"], x2, 0.0)
    ground_plate = moved(bi["ground_plate"], bx, by)
    rect(core, "M5", shunt_vss[0], ground_plate[3] - 0.3, shunt_vss[0] + 1.0, shunt_vss[1] + 0.1)

    # gain step above stage 1, left of the c1 pad: Cdc's top plate down onto
    # the collector strap in TopMetal1, the lg pad at its west end
    # and its top plate joined to the pad's side; clear of the e1 pad below
    gx = c1_pad[0] - 0.5 - gs["c1"][2]
    gy = max(REACH + STRAP_TM1 + 0.6, e1_pad[3] + STEP_CLEAR - gs["floor"])
    place(core, step, gx, gy)
    cdc_top = moved(gs["c1"], gx, gy)
    c1_link = (max(cdc_top[0], s1["row"][0] - 1.5), REACH, min(cdc_top[2], q1_last + 1.5), cdc_top[1] + 1.0)
    rect(core, "TM1", *c1_link)
    rect(core, "TM1", cdc_top[2] - 1.0, c1_pad[1], c1_pad[0] + 1.0, min(cdc_top[3], c1_pad[3]))
    lg_pad = moved(gs["lg"], gx, gy)
    core.shapes(LY.layer(*LABEL)).insert(db.DText("lg", db.DTrans(snap((lg_pad[0] + lg_pad[2]) / 2),
                                                                  snap((lg_pad[1] + lg_pad[3]) / 2)), 4.0, -1))

    # decoupling above the stages, vcc pad above its middle
    dy = max(c1_pad[3], c2_pad[3], c2_plate[3], c1_plate[3], out_pad[3], gy + gs["top"]) + 3.0
    dx = in_pad[0]
    place(core, decap, dx, dy)
    vcc_pad = pad(core, dx + dc["vcc_x"], dy + dc["top"] + 2.0 + PAD / 2, "TM1", "vcc")
    rect(core, "TM1", vcc_pad[0], dy + dc["top"] - 2.0, vcc_pad[2], vcc_pad[1] + 1.0)

    # ground: band under the bias, up the east side to the decoupling's bus, pad beside out
    east = max(dx + dc["east"], out_pad[2] + 3.0 + BAND)
    west = min(in_pad[0], band[0])
    stack(core, west, band[1], east, band[3], "M1", "M2")
    stack(core, east - BAND, band[1], east, dy - 1.0, "M1", "M2")
    metal(core, east - BAND, dy - 2.0, east, dy + BAND, "M1", "M2")
    metal(core, dx + dc["east"] - 1.0, dy, east, dy + BAND, "M1", "M2")
    place(core, PTAP, bx + bi["ptap"][0] - 0.39, by + bi["ptap"][1] - 0.39)
    pad(core, east - BAND / 2 - 2.0, e2_pad[1] - 3.0 - PAD / 2, "M1", "vss")

    # the gain step's vss: Rsh's far end and the column beside it up to the
    # decoupling's bus, across Rpl, and Rpl's own far end
    rsh_far = moved(gs["rsh"][1], gx, gy)
    sh_strap = (rsh_far[0], rsh_far[1], rsh_far[2], dy + 1.0)
    stack(core, *sh_strap, "M1", "M2")
    column = moved(gs["column"], gx, gy)
    stack(core, column[0], column[3] - 1.0, column[2], dy + 1.0, "M1", "M2")
    rpl_far = moved(gs["rpl"], gx, gy)
    rect(core, "M1", rpl_far[0], rpl_far[1], rpl_far[2], dy + 1.0)
    clamp_vss = moved(gs["clamp_vss"], gx, gy)
    stack(core, clamp_vss[0], clamp_vss[1], clamp_vss[2], dy + 1.0, "M1", "M2")

    # pdg on to the clamp in Metal4, clear of c1: from the bias's column west
    # under stage 2, up between the stages, west above the gain step (under
    # the decoupling), down over the clamp's vss strap and east to its gate.
    # Run over stage 1's row, under c1's strap, it put 9 fF from c1 to pdg.
    s1_box, s2_box = stage1.dbbox(), stage2.dbbox()
    leg = (s1_box.right + x2 + s2_box.left) / 2
    under = s2_box.bottom - 0.5
    top = dy - 1.5
    west = (clamp_vss[0] + clamp_vss[2]) / 2
    gate_leg = moved(gs["pdg"], gx, gy)
    if under - GATE_BAR < by + bias.dbbox().top + 0.5 or top - GATE_BAR < gy + step.dbbox().top + 0.3:
        raise ValueError("pdg's run to the clamp does not fit between the blocks")
    pdg_column = moved(bi["pdg"], bx, by)
    rect(core, "M4", leg - 0.3, under - GATE_BAR, pdg_column[2], under)
    rect(core, "M4", leg - 0.3, under - GATE_BAR, leg + 0.3, top)
    rect(core, "M4", west - 0.3, top - GATE_BAR, leg + 0.3, top)
    rect(core, "M4", west - 0.3, gate_leg[1], west + 0.3, top)
    rect(core, "M4", west - 0.3, gate_leg[1], gate_leg[2], gate_leg[1] + GATE_BAR)

    # the drawn paths, counted once the cuts are filled
    def wiring():
        run = 3.0 + STRAP + PAD / 2
        top_bus = lambda v: 1.0 / (2 * EMITTER / v["TM1"] + 2 * EMITTER_TOP / v["TM2"])
        x1s, x2s = s1["units"], s2["units"]
        e1, c1, b1 = row_paths(1, stage1, x1s, {"e": x1s[0], "c": c1_x, "b": s1["base_land"][2]})
        e2, c2, b2 = row_paths(2, stage2, x2s, {"e": x2s[-1], "c": c2_x - x2, "b": s2["base_land"][2]})
        for path in (e1, e2):
            path.what += f", {run:.1f} um of strap to the pad"
            path.add("strap", lambda v: run * top_bus(v))
        for path, pad_box, x in ((c1, c1_pad, c1_x), (c2, c2_pad, c2_x)):
            tv2 = cut_count(core, "TV2", pad_box)
            up = pad_box[1] - REACH - STRAP_TM1 / 2
            path.what += f", {up:.1f} um of TopMetal1 up to the pad, {tv2} TopVia2 in it"
            path.add("pad", lambda v, tv2=tv2, up=up: v["TV2"] / tv2 + bar_ohm(up, 3.0, ["TM1"], v))

        # stage 1's base path carries on out to the in pad, through Cin: one series path
        land, link = s1["base_land"], s1["base_link"]
        landing = stack_cuts(stage1, land, "M3", "TM1")
        b1.what += f", landing of Cin's plate ({describe(landing)})"
        b1.add("landing", lambda v: cuts_ohm(landing, v) + bar_ohm(link[2] - link[0] - 2.0, link[3] - link[1], ["TM1"], v))
        to_plate = cin_plate[0] - (in_pad[0] + in_pad[2]) / 2
        in_cuts = stack_cuts(core, in_pad, "M5", "TM2")
        b1.name = "in"
        b1.what = (f"in pad ({describe(in_cuts)}) and {to_plate:.1f} um of Metal5 to Cin; "
                   f"beyond Cin, stage 1's base: " + b1.what)
        b1.add("in", lambda v: cuts_ohm(in_cuts, v) + bar_ohm(to_plate, PAD, ["M5"], v))

        rst = stack_cuts(stage2, s2["base_land"], "M1", "M3")
        b2.what += f", Rst's landing ({describe(rst)})"
        b2.add("landing", lambda v: cuts_ohm(rst, v))

        out_cuts = stack_cuts(core, out_pad, "M5", "TM2")
        to_pad = (out_pad[0] + out_pad[2]) / 2 - out_plate[2]
        out = Path("out", f"{to_pad:.1f} um of Metal5 from Cout to the out pad ({describe(out_cuts)})")
        out.add("out", lambda v: cuts_ohm(out_cuts, v) + bar_ohm(to_pad, 4.0, ["M5"], v))

        # the gain step's branch: c1 to Cdc's top plate, its bottom plate to the
        # switch's drains, the sources to Rsh, Rsh's far end to the vss bus
        rise = (c1_link[2] - c1_link[0], cdc_top[1] - (REACH + STRAP_TM1 / 2))
        cdc = Path("cdc", f"{rise[1]:.1f} um of TopMetal1 {rise[0]:.1f} um wide from the collector strap to Cdc's top plate")
        cdc.add("link", lambda v: bar_ohm(rise[1], rise[0], ["TM1"], v))
        switch_cell, sw = gs["switch"]
        bar = stack_cuts(switch_cell, sw["bar"], "M1", "M5")
        height, drains, sources = gs["height"], len(sw["drains"]), len(sw["sources"])
        strip = lambda v: bar_ohm(STEP_RISE + height / 3, sw["drains"][0][2] - sw["drains"][0][0], ["M1"], v)
        gd = Path("gd", f"Cdc's bottom plate onto Msw's drain bar ({describe(bar)}), {drains} Metal1 drain strips")
        gd.add("bar", lambda v: cuts_ohm(bar, v))
        gd.add("strips", lambda v: strip(v) / drains)
        join_x, join_y = gs["join"]
        taps = [(box[1] + box[3]) / 2 for box in gs["sources"]]
        width = gs["source_bar"][2] - join_x
        gs_path = Path("gs", f"{sources} Metal1 source strips, a Metal1 source bar {width:.1f} um wide fed at its end "
                             f"to Rsh's near end")
        gs_path.add("bar", lambda v: ladder_ohm(join_y, taps, v["M1"] / width, [strip(v)] * len(taps)))
        far = moved(gs["rsh"][1], gx, gy)
        run_up = dy + BAND / 2 - (far[1] + far[3]) / 2
        sh = Path("sh", f"Rsh's far end up {run_up:.1f} um of Metal1 and Metal2 {far[2] - far[0]:.2f} um wide to the "
                        f"decoupling's vss bus")
        sh.add("strap", lambda v: bar_ohm(run_up, far[2] - far[0], ["M1", "M2"], v))

        straps = {"e1": strap_inductance(run, x1s[-1] - x1s[0]), "e2": strap_inductance(run, x2s[-1] - x2s[0])}
        paths = {"in": b1, "e1": e1, "c1": c1, "e2": e2, "c2": c2, "out": out}
        write_wiring(paths, straps, [b2, cdc, gd, gs_path, sh])

    return core, wiring


core, wiring = jonvel_core()
fill_cuts()
wiring()
GDS.parent.mkdir(parents=True, exist_ok=True)
LY.write(str(GDS))
box = core.dbbox()
print(f"wrote {GDS.relative_to(ROOT)}: {box.width():.1f} um x {box.height():.1f} um")
