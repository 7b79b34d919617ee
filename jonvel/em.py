# ---------------------------------------------------------------------
# em.py    DC current density in the drawn core's wiring
# ---------------------------------------------------------------------
"""python3 -m jonvel.em [--gds GDS] [--extracted CORE] [--workers 2]

Prints the record for runs/em.txt. The exit status is 1 when a bus or via
cluster is over the kit's average current density at some locked corner,
and 2 on an EmError: a missing layer, pad label, current or ngspice run,
or a device terminal on no drawn conductor.

Currents come from benches/op.sp on the IP with the core extracted, one run
a corner, with pd and lg low, with pd high and with lg high: each drawn unit of an array
carries its array's first unit's terminal currents (the units share their
nodes), each drawn NMOS the drain currents of the extracted fingers between
its two nets, read through a 0 V source in series with each finger's drain
in the run's copy of the core (the kit's PSP reports its currents in its own
orientation, whichever side is higher), and resistor currents follow by KCL
on the drawn nets (at a pad only where op.sp gives the pin's current, as for
lg and its pull-down). Each net is then solved as a resistance network: every
merged polygon on a tensor grid with no cell wider than STEP, every cut a
resistor, the pad under its label as the return, or for a net without a pad
its largest terminal. A bus's figure is its largest axis-aligned
cross-section current over the section's width, which understates a
diagonal wire by up to a factor of 1.4.
"""

from __future__ import annotations

import argparse
import datetime
import hashlib
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy as np
import scipy.sparse as sparse
import scipy.sparse.csgraph as csgraph
import scipy.sparse.linalg as linalg
from scipy.spatial import cKDTree

from jonvel import ratings, search

ROOT = search.ROOT
TOP = "jonvel_core"
LIMITS = ROOT / "signoff/jonvel.limits.toml"

# ---------------------------------------------------------------------
# kit figures
# ---------------------------------------------------------------------
# Limits: the kit's technology LEF (libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef,
# DCCURRENTDENSITY AVERAGE), mA per um of width and mA per cut.
# Resistances: the kit's Magic extraction file (libs.tech/magic/ihp-sg13g2-extract.tech),
# its typical variant and its high-end one (hrhc, hrlc), ohm/sq and ohm per cut.
#            name          layer     mA/um  typical   high
METALS = {"Metal1":    ((8, 0),     1.0,   0.110,   0.135),
          "Metal2":    ((10, 0),    2.0,   0.088,   0.103),
          "Metal3":    ((30, 0),    2.0,   0.088,   0.103),
          "Metal4":    ((50, 0),    2.0,   0.088,   0.103),
          "Metal5":    ((67, 0),    2.0,   0.088,   0.103),
          "TopMetal1": ((126, 0),  15.0,   0.018,   0.021),
          "TopMetal2": ((134, 0),  16.0,   0.011,   0.015)}
#          name        layer      below        above        mA    typical  high
CUTS = {"Via1":    ((19, 0),   "Metal1",    "Metal2",     0.4,   9.0,   20.0),
        "Via2":    ((29, 0),   "Metal2",    "Metal3",     0.4,   9.0,   20.0),
        "Via3":    ((49, 0),   "Metal3",    "Metal4",     0.4,   9.0,   20.0),
        "Via4":    ((66, 0),   "Metal4",    "Metal5",     0.4,   9.0,   20.0),
        "TopVia1": ((125, 0),  "Metal5",    "TopMetal1",  1.4,   2.2,    4.0),
        "TopVia2": ((133, 0),  "TopMetal1", "TopMetal2", 10.0,   1.1,    2.2)}
VARIANTS = ("typical", "high")

# drawing conventions of the kit's cells and the core
PAD_TEXT = (134, 25)            # pad labels, TopMetal2 text
DEVICE_TEXT = (63, 0)           # E, B, C inside the kit's npn13G2
PINS = {"E": ("Metal2", (10, 2)), "B": ("Metal1", (8, 2)), "C": ("Metal1", (8, 2))}
RESISTOR_BODY = (128, 0)        # PolyRes: the resistor's drawn length and width
ACTIVE, GATE = (1, 0), (5, 0)   # a MOS's diffusion and gate poly
NPN = re.compile(r"npn13G2(\$\d+)?$")
RESISTOR = re.compile(r"(rppd|rsil)(\$\d+)?$")
MIM = re.compile(r"cmim(\$\d+)?$")
MOS = re.compile(r"nmos(\$\d+)?$")

# ---------------------------------------------------------------------
# settings
# ---------------------------------------------------------------------
STEP = 0.25                     # um, widest grid cell
RETURN = 1.0                    # um, side of a pad's return square under its label
BIN = 5.0                       # um, bins of the polygon index
AGREEMENT = 5e-3                # drawn units' pad current against the op's, relative
LEAKAGE = 1e-6                  # mA, allowed beside it: junction leakage with pd high
QUIET = 1e-9                    # mA, no current below
COARSE = 2.0                    # um, widest cell of the first pass, which finds what carries current
IDLE = 1e-6                     # of a net's largest terminal current: a cut carrying less is left out
TERMINAL = 1e-3                 # of a net's largest terminal current: a terminal carrying less is left out
ARRAYS = {prefix[1:]: collector for (_, prefix), collector in ratings.ARRAYS.items()}
# op.sp's coil and strap currents, each a pad's current into the core with its sign
PAD_FIGURES = {"c1": ("ic1_ma", 1.0), "c2": ("ic2_ma", 1.0), "e1": ("ie1_ma", -1.0), "e2": ("ie2_ma", -1.0)}
# op.sp's pin currents into the core, for KCL on a pad's net
PIN_FIGURES = {"lg": "ilg_ma"}
# the states recorded, each op.sp's .param off and lg
STATES = {"on": {"off": 0, "lg": 0}, "pd high": {"off": 1, "lg": 0}, "lg high": {"off": 0, "lg": 1}}


class EmError(RuntimeError):
    """A drawing, a current or a run that the record cannot stand on."""


# ---------------------------------------------------------------------
# drawing
# ---------------------------------------------------------------------
@dataclass
class Terminal:
    name: str
    metal: str
    box: db.Box                 # dbu
    polygon: int = -1
    net: int = -1


@dataclass
class Cut:
    layer: str
    box: db.Box
    lower: int
    upper: int


@dataclass
class Unit:
    at: db.DPoint
    pins: dict                  # "C", "B", "E": Terminal
    array: str = ""


@dataclass
class Resistor:
    model: str
    width: float
    length: float
    at: db.DPoint
    ends: list


@dataclass
class Switch:
    width: float                # all fingers, um
    length: float
    at: db.DPoint
    drains: list                # Terminals on the PCell's odd strips (its D side)
    sources: list               # and on its even ones (its S side)
    fingers: list = field(default_factory=list)   # extracted (instance, drawn D side is its drain)

    @property
    def where(self):
        return f"nmos at ({self.at.x:.2f}, {self.at.y:.2f})"


@dataclass
class Drawing:
    dbu: float
    polygons: list              # (metal, db.Polygon)
    cuts: list
    net: np.ndarray             # polygon: net
    labels: dict                # net: pad name
    pads: list                  # return squares, one a label
    units: list
    resistors: list
    plates: list                # MIM top plates, TopMetal1
    loose: int                  # cuts with no metal on one side
    finder: "Finder"
    names: dict = field(default_factory=dict)
    switches: list = field(default_factory=list)

    def land(self, terminal):
        """terminal with the polygon under its centre and that polygon's net"""
        terminal.polygon = self.finder.at(terminal.metal, terminal.box.center())
        if terminal.polygon < 0:
            raise EmError(f"{terminal.name} lands on no drawn {terminal.metal}")
        terminal.net = int(self.net[terminal.polygon])
        return terminal

    def name(self, net):
        if net in self.labels:
            return self.labels[net]
        if net in self.names:
            return self.names[net]
        box = db.Box()
        for k in np.flatnonzero(self.net == net):
            box += self.polygons[k][1].bbox()
        centre = box.center()
        return f"net at ({centre.x * self.dbu:.1f}, {centre.y * self.dbu:.1f})"

    def where(self, box):
        return f"({box.left * self.dbu:.2f}, {box.bottom * self.dbu:.2f})-({box.right * self.dbu:.2f}, {box.top * self.dbu:.2f})"


class Finder:
    """Merged polygons of each metal by point, binned."""

    def __init__(self, polygons, step):
        self.polygons, self.step, self.bins = polygons, step, {}
        for k, (metal, polygon) in enumerate(polygons):
            box = polygon.bbox()
            for bx in range(box.left // step, box.right // step + 1):
                for by in range(box.bottom // step, box.top // step + 1):
                    self.bins.setdefault((metal, bx, by), []).append(k)

    def at(self, metal, point):
        for k in self.bins.get((metal, point.x // self.step, point.y // self.step), ()):
            if self.polygons[k][1].inside(point):
                return k
        return -1


def _region(layout, cell, layer, what, gds):
    index = layout.find_layer(*layer)
    found = db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()
    if found.is_empty():
        raise EmError(f"{gds}: no {what} ({layer[0]}/{layer[1]}) drawn in {cell.name}")
    return found


def _shapes(layout, cell, layer, trans):
    """boxes of cell's shapes on layer, hierarchy flattened, by trans"""
    index = layout.find_layer(*layer)
    if index is None:
        return []
    found = db.Region(cell.begin_shapes_rec(index)).merged()
    return [polygon.transformed(trans).bbox() for polygon in found.each()]


def _texts(layout, cell, layer, trans):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    found = []
    it = cell.begin_shapes_rec(index)
    it.shape_flags = db.Shapes.STexts
    while not it.at_end():
        text = it.shape().text.transformed(trans * it.trans())
        found.append((text.string, db.Point(text.x, text.y)))
        it.next()
    return found


def read_drawing(gds, top=TOP):
    """The drawn core: merged polygons, cuts, nets, pads and device terminals."""
    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell(top):
        raise EmError(f"{gds}: no cell {top}")
    cell = layout.cell(top)
    dbu = layout.dbu

    # metals, cuts and their nets
    polygons = []
    for metal, (layer, *_) in METALS.items():
        polygons += [(metal, polygon.dup()) for polygon in _region(layout, cell, layer, metal, gds).merged(True, 0).each()]
    finder = Finder(polygons, int(round(BIN / dbu)))
    parent = list(range(len(polygons)))

    def root(k):
        while parent[k] != k:
            parent[k] = parent[parent[k]]
            k = parent[k]
        return k

    cuts, loose = [], 0
    for name, (layer, below, above, *_) in CUTS.items():
        for polygon in _region(layout, cell, layer, name, gds).merged().each():
            box = polygon.bbox()
            lower, upper = finder.at(below, box.center()), finder.at(above, box.center())
            if lower < 0 or upper < 0:
                loose += 1
                continue
            cuts.append(Cut(name, box, lower, upper))
            parent[root(lower)] = root(upper)
    net = np.array([root(k) for k in range(len(polygons))])
    drawing = Drawing(dbu, polygons, cuts, net, {}, [], [], [], [], loose, finder)
    land = drawing.land

    # pads
    labels, pads = {}, []
    half = int(round(RETURN / dbu / 2))
    texts = _texts(layout, cell, PAD_TEXT, db.ICplxTrans())
    if not texts:
        raise EmError(f"{gds}: no pad labels ({PAD_TEXT[0]}/{PAD_TEXT[1]} text) in {top}")
    for text, point in texts:
        pad = land(Terminal(f"pad {text}", "TopMetal2", db.Box(point.x - half, point.y - half, point.x + half, point.y + half)))
        if labels.setdefault(pad.net, text) != text:
            raise EmError(f"{gds}: pads {labels[pad.net]} and {text} are one drawn net")
        pads.append(pad)

    # devices
    units, resistors, plates, switches = [], [], [], []
    it = db.RecursiveInstanceIterator(layout, cell)
    while not it.at_end():
        child = it.inst_cell()
        trans = it.trans() * it.inst_trans()
        at = db.DPoint(trans.disp.x * dbu, trans.disp.y * dbu)
        where = f"({at.x:.2f}, {at.y:.2f})"
        if NPN.match(child.name):
            texts = _texts(layout, child, DEVICE_TEXT, trans)
            pins = {}
            for pin, (metal, layer) in PINS.items():
                marks = [point for text, point in texts if text == pin]
                boxes = [box for box in _shapes(layout, child, layer, trans) if marks and box.contains(marks[0])]
                if not boxes:
                    raise EmError(f"{gds}: npn13G2 at {where} has no {pin} pin")
                pins[pin] = land(Terminal(f"npn13G2 at {where} {pin}", metal, boxes[0]))
            if len({terminal.net for terminal in pins.values()}) != 3:
                raise EmError(f"{gds}: npn13G2 at {where} has two terminals on one drawn net")
            units.append(Unit(at, pins))
        elif RESISTOR.match(child.name):
            model = RESISTOR.match(child.name).group(1)
            ends = _shapes(layout, child, METALS["Metal1"][0], trans)
            if len(ends) != 2:
                raise EmError(f"{gds}: {model} at {where} has {len(ends)} Metal1 ends, not two")
            body = _shapes(layout, child, RESISTOR_BODY, trans)
            width = length = float("nan")
            if body:
                along = abs(ends[0].center().y - ends[1].center().y) > abs(ends[0].center().x - ends[1].center().x)
                sides = (body[0].width() * dbu, body[0].height() * dbu)
                width, length = sides if along else sides[::-1]
            terminals = [land(Terminal(f"{model} at {where} end {k + 1}", "Metal1", box)) for k, box in enumerate(ends)]
            if terminals[0].net == terminals[1].net:
                raise EmError(f"{gds}: {model} at {where} has both ends on one drawn net")
            resistors.append(Resistor(model, width, length, at, terminals))
        elif MIM.match(child.name):
            for box in _shapes(layout, child, METALS["TopMetal1"][0], trans):
                plates.append(land(Terminal(f"cmim at {where} top plate", "TopMetal1", box)))
        elif MOS.match(child.name):
            switches.append(read_switch(layout, child, trans, at, land, gds))
        it.next()
    drawing.labels, drawing.pads, drawing.units, drawing.resistors, drawing.plates = labels, pads, units, resistors, plates
    drawing.switches = switches
    return drawing


def read_switch(layout, cell, trans, at, land, gds):
    """A kit NMOS: its Metal1 strips in order across the gates, the odd ones
    (the PCell's D side) on one net and the even ones on the other; which is
    the circuit's drain follows from the extracted fingers."""
    dbu = layout.dbu
    where = f"nmos at ({at.x:.2f}, {at.y:.2f})"
    strips = _shapes(layout, cell, METALS["Metal1"][0], trans)
    gates = _shapes(layout, cell, GATE, trans)
    active = _shapes(layout, cell, ACTIVE, trans)
    if len(strips) != len(gates) + 1 or not gates or len(active) != 1:
        raise EmError(f"{gds}: {where} has {len(strips)} Metal1 strips and {len(gates)} gates")
    along = strips[0].height() > strips[0].width()
    across = (lambda box: box.center().x) if along else (lambda box: box.center().y)
    strips.sort(key=across)
    gates.sort(key=across)
    channel = active[0].height() if along else active[0].width()
    length = (gates[0].width() if along else gates[0].height()) * dbu
    terminals = [land(Terminal(f"{where} strip {k + 1}", "Metal1", box)) for k, box in enumerate(strips)]
    drains, sources = terminals[1::2], terminals[0::2]
    for side in (drains, sources):
        if len({terminal.net for terminal in side}) != 1:
            raise EmError(f"{gds}: {where} has the strips of one side on more than one drawn net")
    if drains[0].net == sources[0].net:
        raise EmError(f"{gds}: {where} has both sides on one drawn net")
    return Switch(channel * dbu * len(gates), length, at, drains, sources)


# ---------------------------------------------------------------------
# extracted netlist
# ---------------------------------------------------------------------
def read_extracted(path):
    """(ports, {collector node: [(c, b, e)]}, [(model, w, l, node1, node2)],
    [(instance, drain, gate, source, w, l)] of the NMOS fingers) of the extracted core"""
    text = Path(path).read_text()
    head = re.search(rf"(?im)^\.subckt\s+{TOP}\s+(.*)$", text)
    if not head:
        raise EmError(f"{path}: no .subckt {TOP}")
    units, resistors, fingers = {}, [], []
    for line in text.splitlines():
        found = re.match(r"(?i)^x\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+npn13g2\b", line)
        if found:
            units.setdefault(found.group(1), []).append(found.groups())
        found = re.match(r"(?i)^x\S+\s+(\S+)\s+(\S+)\s+\S+\s+(rppd|rsil)\b(.*)$", line)
        if found:
            values = dict(re.findall(r"(\w+)=([0-9.eE+-]+)u", found.group(4)))
            resistors.append((found.group(3).lower(), float(values.get("w", "nan")), float(values.get("l", "nan")),
                              found.group(1), found.group(2)))
        found = re.match(r"(?i)^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sg13_lv_nmos\b(.*)$", line)
        if found:
            values = dict(re.findall(r"\b(w|l)=([0-9.eE+-]+)u", found.group(5)))
            fingers.append((found.group(1).lower(), *found.group(2, 3, 4),
                            float(values.get("w", "nan")), float(values.get("l", "nan"))))
    return head.group(1).split(), units, resistors, fingers


def name_nets(drawing, units, resistors):
    """Unlabelled drawn nets named by the extracted nodes that all their terminals share."""
    candidates = {}

    def offer(net, names):
        candidates[net] = candidates.get(net, set(names)) & set(names)

    for unit in drawing.units:
        nodes = units.get(ARRAYS.get(unit.array, ""), [])
        for k, pin in enumerate("CBE"):
            offer(unit.pins[pin].net, {node[k] for node in nodes})
    for resistor in drawing.resistors:
        pads = {drawing.labels[end.net] for end in resistor.ends if end.net in drawing.labels}
        nodes = set()
        for model, width, length, first, second in resistors:
            if model == resistor.model and abs(width - resistor.width) < 0.006 and abs(length - resistor.length) < 0.006 \
                    and pads <= {first, second}:
                nodes |= {first, second}
        for end in resistor.ends:
            offer(end.net, nodes)
    taken = set(drawing.labels.values())
    candidates = {net: names - taken for net, names in candidates.items() if net not in drawing.labels}
    drawing.names = {net: names.pop() for net, names in candidates.items() if len(names) == 1}


def assign_switches(drawing, fingers):
    """each drawn NMOS's extracted fingers: those between the names of its two
    drawn nets, of its length, their widths adding up to its own; a finger
    that no drawn NMOS takes is an error"""
    taken = {}
    for switch in drawing.switches:
        # a side whose net no resistor or unit names (a drain on a MIM plate
        # only) takes the one other node of the fingers on the named side
        for side, other in ((switch.drains, switch.sources), (switch.sources, switch.drains)):
            net, known = side[0].net, other[0].net
            if net in drawing.labels or net in drawing.names or not (known in drawing.labels or known in drawing.names):
                continue
            known = drawing.name(known)
            found = {finger[1] if finger[3] == known else finger[3] for finger in fingers
                     if known in (finger[1], finger[3]) and abs(finger[5] - switch.length) < 0.006}
            if len(found) == 1:
                drawing.names[net] = found.pop()
        drain, source = drawing.name(switch.drains[0].net), drawing.name(switch.sources[0].net)
        found = [finger for finger in fingers if {finger[1], finger[3]} == {drain, source}
                 and abs(finger[5] - switch.length) < 0.006]
        width = sum(finger[4] for finger in found)
        if not found or abs(width - switch.width) > 0.01 * switch.width:
            raise EmError(f"{switch.where}: {switch.width:g} um drawn between {drain} and {source}, "
                          f"{width:g} um of extracted sg13_lv_nmos")
        for finger in found:
            if taken.setdefault(finger[0], switch) is not switch:
                raise EmError(f"{switch.where} and {taken[finger[0]].where} share the extracted {finger[0]}")
        switch.fingers = [(finger[0], finger[1] == drain) for finger in found]
    left = [finger[0] for finger in fingers if finger[0] not in taken]
    if left:
        raise EmError(f"extracted sg13_lv_nmos {', '.join(left)} on no drawn NMOS")


def count_units(units):
    return {collector: len(found) for collector, found in units.items()}


def check_ports(drawing, ports):
    for port in ports:
        if port not in drawing.labels.values():
            raise EmError(f"no pad labelled {port}, a port of {TOP}")


# ---------------------------------------------------------------------
# operating points
# ---------------------------------------------------------------------
def locked_corners(path=LIMITS):
    """names of the locked corners, checked against the decks' settings"""
    corners = tomllib.loads(Path(path).read_text()).get("corner", [])
    if not corners:
        raise EmError(f"{path}: no corners")
    for corner in corners:
        plan = search.CORNERS.get(corner["name"])
        if plan is None or plan["process"] != corner["process"] or plan["vdd"] != corner["vdd"] or plan["temp"] != corner["temp"]:
            raise EmError(f"corner {corner['name']}: {path} and jonvel/search.py differ")
    return [corner["name"] for corner in corners]


def figure_names(fingers=()):
    names = [f"i{terminal}_{array}_ma" for array in ARRAYS for terminal in "cbe"]
    names += [f"id_{finger[0]}_ma" for finger in fingers]
    return names + [figure for figure, _ in PAD_FIGURES.values()] + list(PIN_FIGURES.values())


def sense(core, fingers):
    """the copied core with a 0 V source in series with each finger's drain"""
    text = Path(core).read_text()
    for instance, drain, *_ in fingers:
        text, count = re.subn(rf"(?im)^({instance})\s+{re.escape(drain)}\s", rf"\1 sense_{instance} ", text)
        if count != 1:
            raise EmError(f"{core}: no single line of {instance}")
        text, count = re.subn(rf"(?im)^(\.ends\s+{TOP}\b|\.ends\s*$)", f"vsense_{instance} {drain} sense_{instance} 0\n\\1",
                              text, count=1)
        if count != 1:
            raise EmError(f"{core}: no .ends of {TOP}")
    Path(core).write_text(text)


def finger_probes(deck, fingers):
    """the deck with each NMOS finger's drain current printed, mA into the
    device; the fingers' names come from the extraction, so they are added
    here to the flattened deck rather than written in the bench"""
    if not fingers:
        return deck
    lines = [f"let id_{finger[0]}_ma = 1e3 * v.xdut.xcore.vsense_{finger[0]}#branch" for finger in fingers]
    lines.append("print " + " ".join(f"id_{finger[0]}_ma" for finger in fingers))
    head, count = re.subn(r"(?m)^\.endc\s*$", "\n".join(lines) + "\n.endc", deck)
    if count != 1:
        raise EmError("benches/op.sp has no single .endc")
    return head


def operating_points(extracted, corners, workers, fingers=(), params=None):
    """{corner: {figure: value}} from benches/op.sp with its .param off and lg
    as in params (default both 0), and the run's ip/ digest"""
    params = params or {}
    state = "".join(f" with {pin} high" for pin, key in (("pd", "off"), ("lg", "lg")) if params.get(key))
    ip, digest = ratings.snapshot(extracted)
    try:
        sense(ip.parent / "jonvel_core.sp", fingers)
        names = ratings.probe_names(extracted)
        try:
            jobs = [(corner, finger_probes(ratings.deck("op", corner, params, ip=ip, names=names), fingers),
                     figure_names(fingers)) for corner in corners]
        except RuntimeError as error:
            raise EmError(f"benches/op.sp on {extracted}: {error}") from None
        results = ratings.run_all(jobs, workers)
    finally:
        shutil.rmtree(ip.parent.parent, ignore_errors=True)
    figures = {}
    for corner in corners:
        figs, error = results[corner]
        if figs is None:
            raise EmError(f"benches/op.sp at {corner}{state}: {error}")
        figures[corner] = figs
    return figures, digest


# ---------------------------------------------------------------------
# DC currents on the drawn terminals
# ---------------------------------------------------------------------
def assign_arrays(drawing):
    """each unit's array, by the pad on its collector net"""
    for unit in drawing.units:
        pad = drawing.labels.get(unit.pins["C"].net)
        arrays = [array for array, collector in ARRAYS.items() if collector == pad]
        if not arrays:
            raise EmError(f"npn13G2 at ({unit.at.x:.2f}, {unit.at.y:.2f}): its collector net "
                          f"({pad or 'no pad'}) is no array's, so it has no current")
        unit.array = arrays[0]
    for array in {unit.array for unit in drawing.units}:
        members = [unit for unit in drawing.units if unit.array == array]
        for pin in "BE":
            if len({unit.pins[pin].net for unit in members}) != 1:
                raise EmError(f"array {array}: its units' {pin} pins are on more than one drawn net")


def dc_currents(drawing, figures, corners):
    """[(terminal, [mA into the metal at each corner])] of every unit pin and
    resistor end, and each resistor's current (end 1 to end 2, by KCL)"""
    injected = []
    for unit in drawing.units:
        for pin in "CBE":
            values = []
            for corner in corners:
                figure = f"i{pin.lower()}_{unit.array}_ma"
                value = figures.get(corner, {}).get(figure, np.nan)
                if not np.isfinite(value):
                    raise EmError(f"no current {figure} at {corner} for array {unit.array}")
                values.append(-value)
            injected.append((unit.pins[pin], np.array(values)))
    # A switch with a side on a net that nothing else reaches (the gain
    # step's drain on Cdc's plate) carries no DC. What its drain currents
    # leave there is gate leakage, which the drain reading puts on the wrong
    # side of a reversed finger.
    reached = ({end.net for resistor in drawing.resistors for end in resistor.ends} | set(drawing.labels)
               | {pin.net for unit in drawing.units for pin in unit.pins.values()})
    for switch in drawing.switches:
        blocked = any(side[0].net not in reached for side in (switch.drains, switch.sources))
        for side, values in zip((switch.drains, switch.sources), switch_currents(switch, figures, corners)):
            for terminal in side:
                injected.append((terminal, 0.0 * values if blocked else -values / len(side)))

    # KCL on each net without a pad, and on each whose pin current the op
    # gives: the resistors carry what the devices and that pin leave
    pins = {net: PIN_FIGURES[label] for net, label in drawing.labels.items() if label in PIN_FIGURES}
    nets = sorted({end.net for resistor in drawing.resistors for end in resistor.ends} - set(drawing.labels) | set(pins))
    row = {net: k for k, net in enumerate(nets)}
    kcl = np.zeros((len(nets), len(drawing.resistors)))
    for j, resistor in enumerate(drawing.resistors):
        for sign, end in zip((-1.0, 1.0), resistor.ends):
            if end.net in row:
                kcl[row[end.net], j] += sign
    devices = np.zeros((len(nets), len(corners)))
    for terminal, values in injected:
        if terminal.net in row:
            devices[row[terminal.net]] += values
    for net, figure in pins.items():
        values = np.array([figures.get(corner, {}).get(figure, np.nan) for corner in corners])
        if not np.all(np.isfinite(values)):
            raise EmError(f"no current {figure} for pad {drawing.labels[net]}")
        devices[row[net]] += values
    for resistor in drawing.resistors:
        if all(end.net in drawing.labels and end.net not in pins for end in resistor.ends):
            raise EmError(f"{resistor.model} at ({resistor.at.x:.2f}, {resistor.at.y:.2f}): both ends on pads, "
                          "so KCL leaves its current open")
    if drawing.resistors and np.linalg.matrix_rank(kcl) < len(drawing.resistors):
        raise EmError("KCL on the drawn nets leaves the resistors' currents open (a loop of resistors, "
                      "or a path of them between two pads)")
    flow = np.linalg.lstsq(kcl, -devices, rcond=None)[0] if nets else np.zeros((0, len(corners)))
    residual = kcl @ flow + devices
    if nets and np.max(np.abs(residual)) > 1e-9 + 1e-6 * np.max(np.abs(devices)):
        bad = nets[int(np.argmax(np.max(np.abs(residual), axis=1)))]
        raise EmError(f"{drawing.name(bad)}: its DC current has no way out (no pad, no resistor)")
    flow[np.abs(flow) < QUIET] = 0.0
    for j, resistor in enumerate(drawing.resistors):
        injected.append((resistor.ends[0], -flow[j]))
        injected.append((resistor.ends[1], flow[j]))

    # a net without a pad or resistor that devices feed
    for net in {terminal.net for terminal, _ in injected} - set(drawing.labels) - set(nets):
        total = sum(values for terminal, values in injected if terminal.net == net)
        if np.max(np.abs(total)) > 1e-9:
            raise EmError(f"{drawing.name(net)}: its DC current has no way out (no pad, no resistor)")
    return injected, flow


def switch_currents(switch, figures, corners):
    """mA into the device from its D strips and from its S strips, each corner;
    the gate's and the bulk's currents are left out"""
    if not switch.fingers:
        raise EmError(f"{switch.where}: no extracted fingers assigned")
    drains = np.zeros(len(corners))
    for instance, same in switch.fingers:
        figure = f"id_{instance}_ma"
        values = np.array([figures.get(corner, {}).get(figure, np.nan) for corner in corners])
        if not np.all(np.isfinite(values)):
            raise EmError(f"no current {figure} for {switch.where}")
        drains += values if same else -values
    return drains, -drains


def check_pads(drawing, injected, figures, corners):
    """each pad's current from the drawn units against the op's coil and strap currents"""
    lines = []
    for pad, (figure, sign) in PAD_FIGURES.items():
        nets = [net for net, label in drawing.labels.items() if label == pad]
        if not nets:
            continue
        missing = [corner for corner in corners if not np.isfinite(figures.get(corner, {}).get(figure, np.nan))]
        if missing:
            raise EmError(f"no current {figure} at {', '.join(missing)} for pad {pad}")
        drawn = -sum(values for terminal, values in injected if terminal.net == nets[0])
        drawn = np.broadcast_to(drawn, (len(corners),))
        for k, corner in enumerate(corners):
            expected = sign * figures[corner][figure]
            if abs(drawn[k] - expected) > AGREEMENT * abs(expected) + LEAKAGE:
                raise EmError(f"pad {pad} at {corner}: the drawn units draw {drawn[k]:.4f} mA, the op {expected:.4f} mA")
        lines.append((pad, figure, drawn))
    return lines


# ---------------------------------------------------------------------
# resistance network of one net
# ---------------------------------------------------------------------
def _lines(values, step):
    values = np.unique(np.asarray(values, dtype=np.int64))
    out = [values[:1]]
    for a, b in zip(values[:-1], values[1:]):
        count = int(np.ceil((b - a) / step))
        out.append(np.round(a + (b - a) * np.arange(1, count + 1) / count).astype(np.int64))
    return np.concatenate(out)


class Grid:
    """One merged polygon on a tensor grid: lines at its vertices, no cell wider than step (dbu)."""

    def __init__(self, polygon, step):
        points = [edge.p1 for edge in polygon.each_edge()]
        self.x = _lines([p.x for p in points], step)
        self.y = _lines([p.y for p in points], step)
        cx = (self.x[:-1] + self.x[1:]) / 2
        cy = (self.y[:-1] + self.y[1:]) / 2
        inside = np.zeros((len(cx), len(cy)), dtype=bool)
        for piece in polygon.decompose_trapezoids(0):
            box = piece.bbox()
            j0, j1 = np.searchsorted(cy, box.bottom), np.searchsorted(cy, box.top)
            if piece.is_box():
                i0, i1 = np.searchsorted(cx, box.left), np.searchsorted(cx, box.right)
                inside[i0:i1, j0:j1] = True
                continue
            slanted = [edge for edge in piece.each_edge() if edge.dy() != 0]
            for j in range(j0, j1):
                xs = sorted(edge.p1.x + (cy[j] - edge.p1.y) * edge.dx() / edge.dy() for edge in slanted)
                i0, i1 = np.searchsorted(cx, xs[0]), np.searchsorted(cx, xs[-1])
                inside[i0:i1, j] = True
        self.inside = inside
        self.count = int(inside.sum())

    def number(self, offset):
        self.index = np.full(self.inside.shape, -1, dtype=np.int64)
        self.index[self.inside] = offset + np.arange(self.count)

    def overlap(self, box):
        """(nodes, areas) of the cells under box, dbu^2"""
        i0 = max(int(np.searchsorted(self.x, box.left, "right")) - 1, 0)
        i1 = min(int(np.searchsorted(self.x, box.right, "left")), len(self.x) - 1)
        j0 = max(int(np.searchsorted(self.y, box.bottom, "right")) - 1, 0)
        j1 = min(int(np.searchsorted(self.y, box.top, "left")), len(self.y) - 1)
        ox = np.minimum(self.x[i0 + 1:i1 + 1], box.right) - np.maximum(self.x[i0:i1], box.left)
        oy = np.minimum(self.y[j0 + 1:j1 + 1], box.top) - np.maximum(self.y[j0:j1], box.bottom)
        area = np.outer(ox.clip(0), oy.clip(0)).astype(float)
        nodes = self.index[i0:i1, j0:j1]
        keep = (nodes >= 0) & (area > 0)
        return nodes[keep], area[keep]

    def faces(self, sheet):
        """(a, b, g) of neighbouring cells, x faces then y faces; -1 outside"""
        dx, dy = np.diff(self.x).astype(float), np.diff(self.y).astype(float)
        a, b = self.index[:-1, :], self.index[1:, :]
        gx = dy[None, :] / ((dx[:-1] + dx[1:])[:, None] / 2) / sheet * np.ones_like(a, dtype=float)
        c, d = self.index[:, :-1], self.index[:, 1:]
        gy = dx[:, None] / ((dy[:-1] + dy[1:])[None, :] / 2) / sheet * np.ones_like(c, dtype=float)
        return (a, b, gx), (c, d, gy)


class Network:
    """Cells of the kept polygons of one net, a star node a cut, the returns held at 0 V."""

    def __init__(self, drawing, polygons, cuts, terminals, returns, variant="typical", step=STEP):
        column = 2 + VARIANTS.index(variant)
        self.column = column
        self.drawing, self.polygons, self.cuts = drawing, list(polygons), list(cuts)
        self.grids = {k: Grid(drawing.polygons[k][1], int(round(step / drawing.dbu))) for k in self.polygons}
        offset = 0
        for k in self.polygons:
            self.grids[k].number(offset)
            offset += self.grids[k].count
        self.cells = offset
        size = offset + len(self.cuts)

        # sheets
        rows, cols, values = [], [], []
        for k in self.polygons:
            sheet = METALS[drawing.polygons[k][0]][column]
            for a, b, g in self.grids[k].faces(sheet):
                keep = (a >= 0) & (b >= 0)
                rows.append(a[keep])
                cols.append(b[keep])
                values.append(g[keep])

        # cuts: twice the cut's conductance on each side, shared by area
        cut_rows, cut_cols, cut_values = [], [], []
        for n, cut in enumerate(self.cuts):
            conductance = 2.0 / CUTS[cut.layer][2 + column]
            for side, polygon in ((-1, cut.lower), (1, cut.upper)):
                nodes, area = self.grids[polygon].overlap(cut.box)
                if not len(nodes):
                    raise EmError(f"{cut.layer} cut at {drawing.where(cut.box)} covers no cell of its metal")
                g = conductance * area / area.sum()
                rows.append(nodes)
                cols.append(np.full(len(nodes), offset + n))
                values.append(g)
                cut_rows.append(np.full(len(nodes), n if side < 0 else n + len(self.cuts)))
                cut_cols.append(nodes)
                cut_values.append(g)
        rows, cols, values = (np.concatenate(part) if part else np.zeros(0) for part in (rows, cols, values))
        rows, cols = rows.astype(np.int64), cols.astype(np.int64)
        adjacency = sparse.coo_matrix((values, (rows, cols)), shape=(size, size)).tocsr()
        adjacency = adjacency + adjacency.T
        self.matrix = (sparse.diags(np.asarray(adjacency.sum(axis=1)).ravel()) - adjacency).tocsr()
        if self.cuts:
            self.cut_side = sparse.coo_matrix((np.concatenate(cut_values), (np.concatenate(cut_rows), np.concatenate(cut_cols))),
                                              shape=(2 * len(self.cuts), size)).tocsr()

        # terminals spread by area
        spread_rows, spread_cols, spread_values = [], [], []
        for t, terminal in enumerate(terminals):
            if terminal.polygon not in self.grids:
                raise EmError(f"{terminal.name}: on a polygon left out of its net's network")
            nodes, area = self.grids[terminal.polygon].overlap(terminal.box)
            if not len(nodes):
                raise EmError(f"{terminal.name} covers no cell of its {terminal.metal}")
            spread_rows.append(nodes)
            spread_cols.append(np.full(len(nodes), t))
            spread_values.append(area / area.sum())
        self.spread = sparse.coo_matrix((np.concatenate(spread_values), (np.concatenate(spread_rows), np.concatenate(spread_cols))),
                                        shape=(size, len(terminals))).tocsr()

        # returns, and every part without one grounded where it holds no terminal
        held = np.zeros(size, dtype=bool)
        for terminal in returns:
            nodes, _ = self.grids[terminal.polygon].overlap(terminal.box)
            held[nodes] = True
        parts, label = csgraph.connected_components(adjacency, directed=False)
        fed = np.zeros(parts, dtype=bool)
        fed[label[self.spread.tocoo().row]] = True
        for part in range(parts):
            members = np.flatnonzero(label == part)
            if not held[members].any():
                if fed[part]:
                    raise EmError(f"{drawing.name(drawing.net[self.polygons[0]])}: a part with terminals and no return")
                held[members[0]] = True
        self.free = np.flatnonzero(~held)
        self.factor = linalg.splu(self.matrix[self.free][:, self.free].tocsc())
        self.size = size

    def solve(self, currents):
        """node voltages (size, cases) for terminal currents (terminals, cases), mA and ohm: mV"""
        injection = self.spread @ np.atleast_2d(currents)
        voltage = np.zeros((self.size, injection.shape[1]))
        voltage[self.free] = self.factor.solve(injection[self.free])
        return voltage

    def terminal_voltages(self, voltage):
        return self.spread.T @ voltage

    def cut_currents(self, voltage):
        """current up through each cut (cuts, cases)"""
        count = len(self.cuts)
        if not count:
            return np.zeros((0, voltage.shape[1]))
        side = self.cut_side
        below = side[:count] @ voltage - np.asarray(side[:count].sum(axis=1)) * voltage[self.cells:]
        return below

    def section(self, k, voltage):
        """largest cross-section current over width in polygon k, each case:
        [(mA/um, mA, width in um, where)]; sections are axis-aligned runs of
        cell faces, their current the sum of the faces' magnitudes"""
        grid, dbu = self.grids[k], self.drawing.dbu
        sheet = METALS[self.drawing.polygons[k][0]][self.column]
        (a, b, gx), (c, d, gy) = grid.faces(sheet)
        # each family: faces as (line, run), the runs' cell sizes, the lines' positions
        families = ((a, b, gx, grid.y, grid.x, "x"), (c.T, d.T, gy.T, grid.x, grid.y, "y"))
        out = []
        for case in range(voltage.shape[1]):
            v = voltage[:, case]
            best = (0.0, 0.0, 0.0, "")
            for first, second, g, along, across, axis in families:
                keep = (first >= 0) & (second >= 0)
                if not keep.any():
                    continue
                flux = np.abs(g[keep] * (v[first[keep]] - v[second[keep]]))
                start = keep & ~np.pad(keep, ((0, 0), (1, 0)))[:, :-1]
                run = np.cumsum(start.ravel()).reshape(keep.shape) - 1
                sizes = np.broadcast_to(np.diff(along)[None, :] * dbu, keep.shape)[keep]
                current = np.bincount(run[keep], weights=flux)
                width = np.bincount(run[keep], weights=sizes)
                density = current / width
                m = int(np.argmax(density))
                if density[m] > best[0]:
                    line, spots = np.argwhere(keep & (run == m)).T
                    other = "y" if axis == "x" else "x"
                    where = (f"{axis} {across[line[0] + 1] * dbu:.2f}, {other} {along[spots.min()] * dbu:.2f} "
                             f"to {along[spots.max() + 1] * dbu:.2f}")
                    best = (float(density[m]), float(current[m]), float(width[m]), where)
            out.append(best)
        return out


# ---------------------------------------------------------------------
# nets
# ---------------------------------------------------------------------
@dataclass
class Row:
    kind: str                   # bus or cluster
    layer: str
    where: str
    size: str
    limit: float
    figure: np.ndarray          # each corner: mA/um, or the worst cut's mA
    current: np.ndarray         # each corner: the section's mA, or the cluster's
    detail: list

    @property
    def ratio(self):
        return self.figure / self.limit


@dataclass
class NetRecord:
    net: int
    name: str
    returns: str
    total: np.ndarray           # each corner, mA through the return
    rows: list
    dead_polygons: int
    dead_cuts: int
    cells: int
    worst_high: float = 0.0


def net_cuts(drawing):
    found = {}
    for cut in drawing.cuts:
        found.setdefault(int(drawing.net[cut.lower]), []).append(cut)
    return found


def live(drawing, net, cuts, terminals, currents, returns):
    """polygons and cuts of net that carry current: a first pass on cells up
    to COARSE wide drops every cut carrying less than IDLE of the largest
    terminal current, and every polygon left with no cut and no terminal"""
    members = np.flatnonzero(drawing.net == net).tolist()
    network = Network(drawing, members, cuts, terminals, returns, "typical", COARSE)
    flow = np.max(np.abs(network.cut_currents(network.solve(currents))), axis=1) if cuts else np.zeros(0)
    kept = [cut for cut, value in zip(cuts, flow) if value > IDLE * np.max(np.abs(currents))]
    alive = {terminal.polygon for terminal in terminals + returns}
    for cut in kept:
        alive |= {cut.lower, cut.upper}
    return sorted(alive), kept, len(members) - len(alive), len(cuts) - len(kept)


def clusters(cuts):
    """groups of cut indices: one cut layer between the same two polygons,
    each cut within three cut sides (Chebyshev, centre to centre) of another"""
    groups = {}
    for n, cut in enumerate(cuts):
        groups.setdefault((cut.layer, cut.lower, cut.upper), []).append(n)
    out = []
    for members in groups.values():
        boxes = [cuts[n].box for n in members]
        centres = np.array([(box.center().x, box.center().y) for box in boxes], dtype=float)
        reach = 3.0 * max(min(box.width(), box.height()) for box in boxes)
        pairs = cKDTree(centres).query_pairs(reach, p=np.inf, output_type="ndarray")
        link = sparse.coo_matrix((np.ones(len(pairs)), (pairs[:, 0], pairs[:, 1])) if len(pairs) else ([], ([], [])),
                                 shape=(len(members), len(members)))
        count, label = csgraph.connected_components(link, directed=False)
        for part in range(count):
            out.append([members[k] for k in np.flatnonzero(label == part)])
    return out


def net_record(drawing, net, cuts, terminals, currents, variant="typical", step=STEP, returns=None):
    """one net's buses and clusters; currents (terminals, corners) into the
    metal; the return its pads, or its largest terminal, unless given"""
    pads = [pad for pad in drawing.pads if pad.net == net]
    if returns is not None:
        free = list(range(len(terminals)))
        label = ", ".join(terminal.name for terminal in returns)
    elif pads:
        returns, free = pads, list(range(len(terminals)))
        label = ", ".join(pad.name for pad in pads) + " (its return square)"
    else:
        largest = int(np.argmax(np.max(np.abs(currents), axis=1)))
        returns, free = [terminals[largest]], [k for k in range(len(terminals)) if k != largest]
        label = terminals[largest].name
    sources = [terminals[k] for k in free]
    polygons, kept, dead_polygons, dead_cuts = live(drawing, net, cuts, sources, currents[free], returns)
    network = Network(drawing, polygons, kept, sources, returns, variant, step)
    voltage = network.solve(currents[free])
    total = -currents[free].sum(axis=0)

    rows = []
    for k in polygons:
        metal, polygon = drawing.polygons[k]
        found = network.section(k, voltage)
        rows.append(Row("bus", metal, drawing.where(polygon.bbox()), "", METALS[metal][1],
                        np.array([f[0] for f in found]), np.array([f[1] for f in found]),
                        [f"{f[2]:.2f} um wide at {f[3]}" for f in found]))
    through = network.cut_currents(voltage)
    for members in clusters(kept):
        box = db.Box()
        for n in members:
            box += kept[n].box
        layer = kept[members[0]].layer
        worst = np.max(np.abs(through[members]), axis=0)
        rows.append(Row("cluster", layer, drawing.where(box), f"{len(members)} cuts", CUTS[layer][3],
                        worst, np.sum(np.abs(through[members]), axis=0), ["" for _ in worst]))
    rows.sort(key=lambda row: -float(np.max(row.ratio)))
    return NetRecord(net, drawing.name(net), label, total, rows, dead_polygons, dead_cuts, network.size)


def record_nets(drawing, injected, corners, step=STEP):
    """NetRecord of every net with DC current, typical resistances, each with
    its worst ratio under the high-end ones; terminals under TERMINAL of
    their net's largest are left out"""
    by_net = {}
    for terminal, values in injected:
        by_net.setdefault(terminal.net, []).append((terminal, np.broadcast_to(values, (len(corners),))))
    cuts = net_cuts(drawing)
    records = []
    for net, items in by_net.items():
        items = [(terminal, values) for terminal, values in items if np.max(np.abs(values)) > QUIET]
        if not items:
            continue
        # An off switch's leakage, spread over its cuts, would hang on cuts
        # that the first pass leaves out: such terminals go first.
        largest = max(float(np.max(np.abs(values))) for _, values in items)
        items = [(terminal, values) for terminal, values in items if np.max(np.abs(values)) > TERMINAL * largest]
        terminals = [terminal for terminal, _ in items]
        currents = np.array([values for _, values in items])
        record = net_record(drawing, net, cuts.get(net, []), terminals, currents, "typical", step)
        high = net_record(drawing, net, cuts.get(net, []), terminals, currents, "high", step)
        record.worst_high = max(float(np.max(row.ratio)) for row in high.rows)
        records.append(record)
    records.sort(key=lambda record: record.name)
    return records


# ---------------------------------------------------------------------
# series resistance of each array's paths
# ---------------------------------------------------------------------
def feed_of(drawing, net):
    """where the signal enters a base net: a MIM top plate on it, else the
    end of its shortest resistor (fewest squares)"""
    plates = [plate for plate in drawing.plates if plate.net == net]
    if plates:
        return plates[0]
    ends = [(resistor.length / resistor.width, end) for resistor in drawing.resistors
            for end in resistor.ends if end.net == net]
    if not ends:
        return None
    return min(ends, key=lambda item: item[0])[1]


def path_resistance(drawing, terminals, returns, variant, step=STEP):
    """ohm: pad or feed to the terminals, each drawing an equal share"""
    net = terminals[0].net
    cuts = net_cuts(drawing).get(net, [])
    share = np.full((len(terminals), 1), 1.0 / len(terminals))
    polygons, kept, _, _ = live(drawing, net, cuts, terminals, share, returns)
    network = Network(drawing, polygons, kept, terminals, returns, variant, step)
    voltage = network.solve(share)
    return float(share[:, 0] @ network.terminal_voltages(voltage)[:, 0])


def path_resistances(drawing, step=STEP):
    """[(array, path, source name, count, {variant: ohm})]"""
    out = []
    for array in ARRAYS:
        members = [unit for unit in drawing.units if unit.array == array]
        if not members:
            continue
        for path, pin in (("emitter", "E"), ("collector", "C"), ("base", "B")):
            terminals = [unit.pins[pin] for unit in members]
            net = terminals[0].net
            if pin == "B":
                feed = feed_of(drawing, net)
                returns = [feed] if feed else []
            else:
                returns = [pad for pad in drawing.pads if pad.net == net]
            if not returns:
                out.append((array, path, "no pad or feed", len(terminals), {}))
                continue
            values = {variant: path_resistance(drawing, terminals, returns, variant, step) for variant in VARIANTS}
            out.append((array, path, returns[0].name, len(terminals), values))
    return out


# the layout script's own count of the same paths, in the netlist's wiring
STRAPS = ROOT / "ip/straps.sp"
COUNTED = {("q1", "emitter"): "e1", ("q1", "collector"): "c1", ("q2", "emitter"): "e2", ("q2", "collector"): "c2"}
COUNT_AGREEMENT = 0.3           # field solve against the layout script's count, relative


def counted(path=STRAPS):
    """{wire: {variant: ohm}} of the generated wiring file"""
    path = Path(path)
    if not path.is_file():
        raise EmError(f"{path}: no such file (make layout writes it)")
    found = {name: {"typical": float(typical), "high": float(high)} for name, high, typical in
             re.findall(r"(?m)^r_(\w+) \S+ \S+ \{high \? ([0-9.eE+-]+) : ([0-9.eE+-]+)\}", path.read_text())}
    missing = sorted(set(COUNTED.values()) - set(found))
    if missing:
        raise EmError(f"{path}: no resistance for {', '.join(missing)}")
    return found


# ---------------------------------------------------------------------
# record
# ---------------------------------------------------------------------
def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12]


def analyse(drawing, figures, corners, ports=(), extracted_units=None, step=STEP):
    """(injected, resistor currents, pad checks, net records) of the drawing at the op's currents"""
    check_ports(drawing, ports)
    assign_arrays(drawing)
    if extracted_units is not None:
        counts = count_units(extracted_units)
        for array, collector in ARRAYS.items():
            drawn = sum(unit.array == array for unit in drawing.units)
            if drawn != counts.get(collector, 0):
                raise EmError(f"array {array}: {drawn} units drawn, {counts.get(collector, 0)} in the extracted core")
    injected, flow = dc_currents(drawing, figures, corners)
    checks = check_pads(drawing, injected, figures, corners)
    return injected, flow, checks, record_nets(drawing, injected, corners, step)


def provenance():
    """commit, and the files of the record changed since"""
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout
    commit = git("rev-parse", "--short", "HEAD").strip() or "unknown"
    changed = sorted(line[3:] for line in git("status", "--porcelain", "ip", "benches", "layout", "jonvel/em.py").splitlines()
                     if line.strip())
    return f"commit {commit}" + (f", changed since: {' '.join(changed)}" if changed else "")


def put_nets(put, records, corners, state=""):
    """each net's rows; (worst ratio, its item, its corner) and the count over the limit"""
    worst, over = (0.0, "", ""), 0
    for record in records:
        put("")
        put(f"## net {record.name}{state}: " + ", ".join(f"{abs(v):.4f}" for v in record.total)
            + f" mA at {', '.join(corners)} through {record.returns}")
        put(f"# {len(record.rows)} items, {record.cells} nodes; {record.dead_polygons} polygons and {record.dead_cuts} cuts "
            f"left out; worst ratio with the high-end resistances {record.worst_high:.3f}")
        put(f"{'item':7s} {'layer':9s} {'extent, um':40s} {'size':>9s} {'worst':>8s} {'mA':>8s} "
            f"{'figure':>8s} {'limit':>6s} {'ratio':>6s} " + " ".join(f"{c:>7s}" for c in corners) + "  section at worst")
        for row in record.rows:
            k = int(np.argmax(row.ratio))
            size = row.size or row.detail[k].split(" wide at ")[0]
            where = row.detail[k].split(" wide at ")[1] if row.kind == "bus" and row.current[k] > 0 else ""
            put(f"{row.kind:7s} {row.layer:9s} {row.where:40s} {size:>9s} {corners[k]:>8s} {row.current[k]:8.4f} "
                f"{row.figure[k]:8.4f} {row.limit:6.1f} {row.ratio[k]:6.3f} "
                + " ".join(f"{r:7.3f}" for r in row.ratio) + (f"  {where}" if where else ""))
            over += int(np.max(row.ratio) > 1.0)
            if row.ratio[k] > worst[0]:
                worst = (float(row.ratio[k]), f"{row.kind} {row.layer} {row.where} of net {record.name}{state}", corners[k])
    return worst, over


def quiet_nets(drawing, records):
    carrying = {record.net for record in records}
    quiet = sorted(name for net, name in drawing.labels.items() if net not in carrying)
    others = len(set(drawing.net.tolist()) - carrying - set(drawing.labels))
    return ", ".join(quiet) + f", and {others} unlabelled"


def report(gds, extracted, workers, step=STEP):
    """the record's lines and its exit status"""
    corners = locked_corners()
    drawing = read_drawing(gds)
    ports, extracted_units, extracted_resistors, fingers = read_extracted(extracted)
    check_ports(drawing, ports)
    assign_arrays(drawing)
    name_nets(drawing, extracted_units, extracted_resistors)
    assign_switches(drawing, fingers)
    states = {}
    for state, params in STATES.items():
        figures, ip_digest = operating_points(extracted, corners, workers, fingers, params)
        injected, flow, checks, records = analyse(drawing, figures, corners, ports, extracted_units, step)
        for record in records:
            record.name = drawing.name(record.net)
        records.sort(key=lambda record: record.name)
        states[state] = (figures, flow, checks, records)
    figures, flow, checks, records = states["on"]
    paths = path_resistances(drawing, step)

    lines = []
    put = lines.append
    now = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    plan = ", ".join(f"{c} ({search.CORNERS[c]['process']}, {search.CORNERS[c]['vdd']:.2f} V, {search.CORNERS[c]['temp']} C)"
                     for c in corners)
    put(f"# generated by make em (python3 -m jonvel.em --gds {gds} --extracted {extracted} --workers {workers}), "
        f"{now}, {provenance()}")
    put(f"# drawn core {gds} sha256 {digest(gds)}; extracted core {extracted} sha256 {digest(extracted)}")
    put(f"# currents: benches/op.sp on ip/jonvel.sp with the extracted core (the run's ip/ sha256 {ip_digest}), "
        f"one ngspice thread a run, {workers} runs at once, at the locked corners {plan}; pd and lg low (off=0, lg=0), "
        "and in the last parts pd high (off=1) and lg high (lg=1)")
    put("# each drawn unit of an array carries its first unit's terminal currents (the units share their nodes in the "
        "extracted core); each drawn NMOS the drain currents of its extracted fingers, through a 0 V source in series with "
        "each in the run's copy of the core; resistor currents by KCL on the drawn nets")
    put("# limits: the kit's technology LEF (DCCURRENTDENSITY AVERAGE); resistances: the kit's Magic extraction file, "
        "typical variant, and its high-end variant where stated")
    put(f"# each net: its merged polygons on tensor grids, cells at most {step:g} um, each cut a resistor; the return is "
        f"the {RETURN:g} um square under the pad's label, or for a net without a pad its largest terminal; cuts carrying "
        f"less than {IDLE:g} of the largest terminal current in a first pass ({COARSE:g} um cells) are left out, "
        f"with the polygons left with none, and so are terminals carrying less than {TERMINAL:g} of it")
    put("# bus: a merged polygon, its figure the largest axis-aligned cross-section current over the section's width (mA/um), "
        "mA the section's current; cluster: cuts between the same two polygons within three cut sides of one another, "
        "its figure the worst cut's current (mA), mA the cluster's total")
    if drawing.loose:
        put(f"# {drawing.loose} cuts with no metal on one side carry nothing and are left out")

    # device currents
    put("")
    put("## device currents, mA into the device, each unit")
    put(f"{'array':6s} {'units':>5s} {'pin':>4s} " + " ".join(f"{c:>9s}" for c in corners))
    for array in ARRAYS:
        count = sum(unit.array == array for unit in drawing.units)
        for pin in "cbe":
            put(f"{array:6s} {count:5d} {pin.upper():>4s} " + " ".join(f"{figures[c][f'i{pin}_{array}_ma']:9.4f}" for c in corners))
    put("")
    put("## resistor currents by KCL, mA from the first net to the second")
    for j, resistor in enumerate(drawing.resistors):
        text = (f"{resistor.model} w {resistor.width:g} l {resistor.length:g} at ({resistor.at.x:.2f}, {resistor.at.y:.2f}), "
                f"{drawing.name(resistor.ends[0].net)} to {drawing.name(resistor.ends[1].net)}")
        put(f"{text:66s} " + " ".join(f"{value:9.5f}" for value in flow[j]))
    put("")
    put(f"## pad currents into the core from the drawn units, against the op's coil and strap currents (within {AGREEMENT * 100:g} % "
        f"and {LEAKAGE * 1e6:g} nA)")
    for pad, figure, drawn in checks:
        put(f"pad {pad:5s} {figure:8s} " + " ".join(f"{value:9.4f}" for value in drawn))

    # nets
    worst, over = put_nets(put, records, corners)
    put("")
    put("## nets with no DC current: " + quiet_nets(drawing, records))

    # paths
    put("")
    put("## effective series resistance, ohm: the current-weighted mean drop from the source to the array's pins over "
        "the total current, the pins sharing it equally; drawn wiring only")
    put(f"# beside it the layout script's count in {STRAPS.relative_to(ROOT)} (cuts and squares, typical), "
        f"which the netlist carries; the two must agree within {COUNT_AGREEMENT * 100:g} %")
    put(f"{'array':6s} {'path':10s} {'from':42s} {'pins':>4s} " + " ".join(f"{v:>8s}" for v in VARIANTS)
        + f" {'counted':>8s}")
    count = counted()
    disagree = []
    for array, path, source, pins, values in paths:
        text = " ".join(f"{values[v]:8.4f}" for v in VARIANTS) if values else "not found"
        wire = COUNTED.get((array, path))
        if wire:
            text += f" {count[wire]['typical']:8.4f}"
            if not values or abs(count[wire]["typical"] / values["typical"] - 1) > COUNT_AGREEMENT:
                disagree.append(f"{array} {path}")
        put(f"{array:6s} {path:10s} {source:42s} {pins:4d} {text}")
    if disagree:
        put(f"the layout script's count disagrees with the field solve by more than {COUNT_AGREEMENT * 100:g} %: "
            + ", ".join(disagree))

    # power-down: the switches' currents and the nets that carry them
    off_figures, off_flow, _, off_records = states["pd high"]
    put("")
    put("## pd high: switch currents, mA into the device at its drawn D strips (the S strips carry the opposite)")
    put(f"{'switch':36s} {'nets':24s} " + " ".join(f"{c:>9s}" for c in corners))
    for switch in drawing.switches:
        drains, _ = switch_currents(switch, off_figures, corners)
        nets = f"{drawing.name(switch.drains[0].net)} to {drawing.name(switch.sources[0].net)}"
        text = f"{switch.where}, w {switch.width:g} l {switch.length:g}"
        put(f"{text:36s} {nets:24s} " + " ".join(f"{value:9.4f}" for value in drains))
    put("")
    put("## pd high: resistor currents by KCL, mA from the first net to the second")
    for j, resistor in enumerate(drawing.resistors):
        if np.max(np.abs(off_flow[j])) > QUIET:
            text = (f"{resistor.model} w {resistor.width:g} l {resistor.length:g} at ({resistor.at.x:.2f}, "
                    f"{resistor.at.y:.2f}), {drawing.name(resistor.ends[0].net)} to {drawing.name(resistor.ends[1].net)}")
            put(f"{text:66s} " + " ".join(f"{value:9.5f}" for value in off_flow[j]))
    off_worst, off_over = put_nets(put, off_records, corners, ", pd high")
    put("")
    put("## nets with no DC current, pd high: " + quiet_nets(drawing, off_records))

    # low gain: the step's switch on, lg's pull-down carrying the pin's current
    low_figures, low_flow, _, low_records = states["lg high"]
    put("")
    put("## lg high: switch currents, mA into the device at its drawn D strips (the S strips carry the opposite)")
    put(f"{'switch':36s} {'nets':24s} " + " ".join(f"{c:>9s}" for c in corners))
    for switch in drawing.switches:
        drains, _ = switch_currents(switch, low_figures, corners)
        nets = f"{drawing.name(switch.drains[0].net)} to {drawing.name(switch.sources[0].net)}"
        text = f"{switch.where}, w {switch.width:g} l {switch.length:g}"
        put(f"{text:36s} {nets:24s} " + " ".join(f"{value:9.4f}" for value in drains))
    put("")
    put("## lg high: resistor currents by KCL, mA from the first net to the second")
    for j, resistor in enumerate(drawing.resistors):
        if np.max(np.abs(low_flow[j])) > QUIET:
            text = (f"{resistor.model} w {resistor.width:g} l {resistor.length:g} at ({resistor.at.x:.2f}, "
                    f"{resistor.at.y:.2f}), {drawing.name(resistor.ends[0].net)} to {drawing.name(resistor.ends[1].net)}")
            put(f"{text:66s} " + " ".join(f"{value:9.5f}" for value in low_flow[j]))
    low_worst, low_over = put_nets(put, low_records, corners, ", lg high")
    put("")
    put("## nets with no DC current, lg high: " + quiet_nets(drawing, low_records))

    put("")
    high = max(record.worst_high for record in records + off_records + low_records)
    over += off_over + low_over
    worst = max(worst, off_worst, low_worst)
    put(f"worst ratio {worst[0]:.3f} at {worst[2]}: {worst[1]}; {over} items over their limit at some corner"
        + ("" if over else ", every bus and cluster within the kit's average current density at every locked corner")
        + f"; worst ratio with the high-end resistances {high:.3f}")
    return lines, (1 if over or disagree else 0)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m jonvel.em")
    ap.add_argument("--gds", default="build/layout/jonvel_core.gds")
    ap.add_argument("--extracted", default="build/extracted/jonvel_core.spice")
    ap.add_argument("--workers", type=int, default=2)
    args = ap.parse_args(argv)
    try:
        lines, status = report(args.gds, args.extracted, args.workers)
    except EmError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return status


if __name__ == "__main__":
    sys.exit(main())
