# ---------------------------------------------------------------------
# test_em.py    wiring current density on drawn cases
# ---------------------------------------------------------------------
import klayout.db as db
import numpy as np
import pytest

from conftest import CASES
from jonvel import em

CORNERS = ["tt"]
LAYERS = {**{name: spec[0] for name, spec in em.METALS.items()}, **{name: spec[0] for name, spec in em.CUTS.items()}}
# cut side, space, enclosure
CUT_SIZES = {"Via1": (0.19, 0.29, 0.06), "Via2": (0.19, 0.29, 0.06), "Via3": (0.19, 0.29, 0.06),
             "Via4": (0.19, 0.29, 0.06), "TopVia1": (0.42, 0.42, 0.45), "TopVia2": (0.9, 1.06, 0.55)}
METAL_ORDER = list(em.METALS)


# ---------------------------------------------------------------------
# drawing
# ---------------------------------------------------------------------
class Sketch:
    """A top cell jonvel_core drawn in um."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("jonvel_core")

    def box(self, layer, x1, y1, x2, y2, cell=None):
        layer = LAYERS.get(layer, layer)
        (cell or self.top).shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def text(self, layer, text, x, y, cell=None):
        (cell or self.top).shapes(self.layout.layer(*layer)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def cut(self, layer, x, y):
        half = CUT_SIZES[layer][0] / 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def cuts(self, layer, x1, y1, x2, y2):
        side, space, margin = CUT_SIZES[layer]
        xs = np.arange(x1 + margin, x2 - margin - side + 1e-9, side + space)
        ys = np.arange(y1 + margin, y2 - margin - side + 1e-9, side + space)
        for x in xs:
            for y in ys:
                self.box(layer, x, y, x + side, y + side)

    def stack(self, low, high, x1, y1, x2, y2):
        names = METAL_ORDER[METAL_ORDER.index(low):METAL_ORDER.index(high) + 1]
        for name in names:
            self.box(name, x1, y1, x2, y2)
        for lower in names[:-1]:
            self.cuts(list(em.CUTS)[METAL_ORDER.index(lower)], x1, y1, x2, y2)

    def pad(self, name, x, y, low):
        self.stack(low, "TopMetal2", x - 5, y - 5, x + 5, y + 5)
        self.text(em.PAD_TEXT, name, x, y)

    def anchor(self):
        """an isolated pad far away, so that every layer is drawn"""
        self.pad("anchor", 1005, 1005, "Metal1")

    def write(self, path):
        self.layout.write(str(path))
        return path


def terminal(drawing, name, metal, x1, y1, x2, y2):
    box = db.Box(*(int(round(v * 1000)) for v in (x1, y1, x2, y2)))
    return drawing.land(em.Terminal(name, metal, box))


def net_of(drawing, pad):
    return [net for net, label in drawing.labels.items() if label == pad][0]


def rows(record, kind, layer):
    return [row for row in record.rows if row.kind == kind and row.layer == layer]


# ---------------------------------------------------------------------
# known answers
# ---------------------------------------------------------------------
def bar_drawing(tmp_path):
    sketch = Sketch()
    sketch.anchor()
    sketch.box("Metal3", 0, 0, 40, 2)
    sketch.pad("c1", 45, 1, "Metal3")
    return em.read_drawing(sketch.write(tmp_path / "bar.gds"))


def test_bar_carries_its_current_over_its_width(tmp_path):
    drawing = bar_drawing(tmp_path)
    source = terminal(drawing, "source", "Metal3", 0, 0, 1, 2)
    net = net_of(drawing, "c1")
    record = em.net_record(drawing, net, em.net_cuts(drawing)[net], [source], np.array([[3.0]]))
    bus, = rows(record, "bus", "Metal3")
    assert bus.figure[0] == pytest.approx(1.5, rel=1e-3)
    assert bus.ratio[0] == pytest.approx(0.75, rel=1e-3)
    assert abs(record.total[0]) == pytest.approx(3.0)

    # the whole current climbs the pad's stack, one cluster a cut layer
    clusters = [row for row in record.rows if row.kind == "cluster"]
    assert sorted(row.layer for row in clusters) == ["TopVia1", "TopVia2", "Via3", "Via4"]
    for row in clusters:
        assert row.current[0] == pytest.approx(3.0, rel=1e-6)


def test_bar_resistance(tmp_path):
    drawing = bar_drawing(tmp_path)
    source = terminal(drawing, "source", "Metal3", 0, 0, 1, 2)
    sink = terminal(drawing, "sink", "Metal3", 39, 0, 40, 2)
    # 38 squares of 2 um between the boxes and a third of the source box's;
    # the held box starts half a cell in, 0.3 % here
    expected = {"typical": 0.088, "high": 0.103}
    for variant, sheet in expected.items():
        ohms = em.path_resistance(drawing, [source], [sink], variant)
        assert ohms == pytest.approx(sheet / 2 * (38 + 1 / 3), rel=5e-3)


def test_symmetric_cluster_shares_evenly(tmp_path):
    sketch = Sketch()
    sketch.anchor()
    sketch.box("TopMetal1", -3, -3, 3, 3)
    sketch.box("TopMetal2", -3, -3, 3, 3)
    for x in (-1.0, 1.0):
        for y in (-1.0, 1.0):
            sketch.cut("TopVia2", x, y)
    sketch.text(em.PAD_TEXT, "c2", 0, 0)
    drawing = em.read_drawing(sketch.write(tmp_path / "cluster.gds"))
    source = terminal(drawing, "source", "TopMetal1", -0.5, -0.5, 0.5, 0.5)
    net = net_of(drawing, "c2")
    record = em.net_record(drawing, net, em.net_cuts(drawing)[net], [source], np.array([[20.0]]))
    cluster, = rows(record, "cluster", "TopVia2")
    assert cluster.size == "4 cuts"
    assert cluster.current[0] == pytest.approx(20.0, rel=1e-9)
    assert cluster.figure[0] == pytest.approx(5.0, rel=1e-6)
    assert cluster.ratio[0] == pytest.approx(0.5, rel=1e-6)


def test_two_sinks_add_along_the_bus(tmp_path):
    sketch = Sketch()
    sketch.anchor()
    sketch.box("Metal2", 0, 0, 40, 2)
    sketch.pad("e1", 45, 1, "Metal2")
    drawing = em.read_drawing(sketch.write(tmp_path / "sinks.gds"))
    far = terminal(drawing, "far", "Metal2", 0, 0, 1, 2)
    near = terminal(drawing, "near", "Metal2", 20, 0, 21, 2)
    net = net_of(drawing, "e1")
    cuts = em.net_cuts(drawing)[net]
    record = em.net_record(drawing, net, cuts, [far, near], np.array([[-1.0], [-2.0]]))
    bus, = rows(record, "bus", "Metal2")
    assert bus.figure[0] == pytest.approx(1.5, rel=1e-3)
    assert bus.current[0] == pytest.approx(3.0, rel=1e-3)
    assert float(bus.detail[0].split(" at x ")[1].split(",")[0]) >= 21.0  # the whole bus past the near sink carries both

    # opposite currents cancel beyond the near sink
    record = em.net_record(drawing, net, cuts, [far, near], np.array([[1.0], [-2.0]]))
    bus, = rows(record, "bus", "Metal2")
    assert bus.figure[0] == pytest.approx(0.5, rel=1e-3)


def test_parallel_clusters_split_by_cut_count(tmp_path):
    sketch = Sketch()
    sketch.anchor()
    sketch.box("Metal1", -5, -2, 5, 2)
    sketch.box("Metal2", -5, -2, 5, 2)
    sketch.cut("Via1", -2, 0)
    for y in (-0.48, 0.0, 0.48):
        sketch.cut("Via1", 2, y)
    drawing = em.read_drawing(sketch.write(tmp_path / "loop.gds"))
    source = terminal(drawing, "source", "Metal1", -0.5, -0.5, 0.5, 0.5)
    sink = terminal(drawing, "sink", "Metal2", -0.5, -0.5, 0.5, 0.5)
    net = source.net
    record = em.net_record(drawing, net, em.net_cuts(drawing)[net], [source], np.array([[4.0]]), returns=[sink])
    single, triple = sorted(rows(record, "cluster", "Via1"), key=lambda row: row.size)
    assert (single.size, triple.size) == ("1 cuts", "3 cuts")
    # 9 ohm against 3 ohm, the plates a few tens of milliohm
    assert single.current[0] == pytest.approx(1.0, rel=0.03)
    assert triple.current[0] == pytest.approx(3.0, rel=0.01)
    assert single.current[0] + triple.current[0] == pytest.approx(4.0, rel=1e-9)

    # 9 ohm and 3 ohm in parallel, at the high end 20 and 6.7
    assert em.path_resistance(drawing, [source], [sink], "typical") == pytest.approx(2.25, rel=0.05)
    assert em.path_resistance(drawing, [source], [sink], "high") == pytest.approx(5.0, rel=0.05)


# ---------------------------------------------------------------------
# a unit with its pads and base resistor
# ---------------------------------------------------------------------
FIGURES = {"tt": {"ic_q1_ma": 1.0, "ib_q1_ma": 0.01, "ie_q1_ma": -1.01, "ic1_ma": 1.0, "ie1_ma": 1.01}}


def unit_drawing(tmp_path, labels=("c1", "e1", "vb"), emitter_metal=True):
    sketch = Sketch()
    layout = sketch.layout
    npn = layout.create_cell("npn13G2")
    sketch.box((8, 2), -0.965, -1.26, 0.975, -1.02, npn)
    sketch.box((8, 2), -0.915, 1.01, 0.925, 1.25, npn)
    sketch.box((10, 2), -0.745, -0.78, 0.745, 0.77, npn)
    for text, y in (("E", 0.0), ("B", -1.14), ("C", 1.13)):
        sketch.text(em.DEVICE_TEXT, text, 0.0, y, npn)
    sketch.top.insert(db.DCellInstArray(npn.cell_index(), db.DTrans()))

    rppd = layout.create_cell("rppd")
    sketch.box("Metal1", -0.23, -0.43, 0.23, -0.13, rppd)
    sketch.box("Metal1", -0.23, 10.08, 0.23, 10.38, rppd)
    sketch.box(em.RESISTOR_BODY, -0.25, 0, 0.25, 10, rppd)
    sketch.top.insert(db.DCellInstArray(rppd.cell_index(), db.DTrans(db.DVector(0, -32))))

    # collector up, 2 um of Metal1
    sketch.box("Metal1", -1, 1.01, 1, 20)
    sketch.pad(labels[0], 0, 25, "Metal1")
    # emitter right, Metal2
    if emitter_metal:
        sketch.box("Metal2", -0.8, -0.8, 20, 0.8)
    sketch.pad(labels[1], 25, 0, "Metal2")
    # base down to the resistor, its far end to vb
    sketch.box("Metal1", -0.5, -21.92, 0.5, -1.02)
    sketch.box("Metal1", -0.5, -35, 0.5, -32.13)
    sketch.pad(labels[2], 0, -40, "Metal1")
    return em.read_drawing(sketch.write(tmp_path / "unit.gds"))


def test_unit_currents_reach_their_pads(tmp_path):
    drawing = unit_drawing(tmp_path)
    injected, flow, checks, records = em.analyse(drawing, FIGURES, CORNERS, ports=["c1", "e1"])
    assert [unit.array for unit in drawing.units] == ["q1"]

    # the resistor feeds the base: into the base's metal, out of vb's
    base = drawing.units[0].pins["B"].net
    vb = net_of(drawing, "vb")
    ends = {terminal.net: float(values[0]) for terminal, values in injected if terminal.name.startswith("rppd")}
    assert ends[base] == pytest.approx(0.01)
    assert ends[vb] == pytest.approx(-0.01)
    assert abs(flow[0, 0]) == pytest.approx(0.01)

    # pad currents into the core
    assert {pad: float(drawn[0]) for pad, _, drawn in checks} == pytest.approx({"c1": 1.0, "e1": -1.01})

    # 1 mA up 2 um of Metal1
    collector, = [record for record in records if record.name == "c1"]
    strip = max(rows(collector, "bus", "Metal1"), key=lambda row: row.figure[0])
    assert strip.figure[0] == pytest.approx(0.5, rel=0.02)
    assert {record.name for record in records} == {"c1", "e1", "vb", drawing.name(base)}


def test_missing_current_is_an_error(tmp_path):
    drawing = unit_drawing(tmp_path)
    figures = {"tt": {k: v for k, v in FIGURES["tt"].items() if k != "ib_q1_ma"}}
    with pytest.raises(em.EmError, match="no current ib_q1_ma at tt"):
        em.analyse(drawing, figures, CORNERS)


def test_missing_pad_current_is_an_error(tmp_path):
    drawing = unit_drawing(tmp_path)
    figures = {"tt": {k: v for k, v in FIGURES["tt"].items() if k != "ie1_ma"}}
    with pytest.raises(em.EmError, match="no current ie1_ma"):
        em.analyse(drawing, figures, CORNERS)


def test_missing_net_label_is_an_error(tmp_path):
    drawing = unit_drawing(tmp_path, labels=("nokit", "e1", "vb"))
    with pytest.raises(em.EmError, match="no pad labelled c1"):
        em.analyse(drawing, FIGURES, CORNERS, ports=["c1", "e1"])
    with pytest.raises(em.EmError, match="collector net .nokit. is no array's"):
        em.analyse(drawing, FIGURES, CORNERS)


def test_unit_count_against_the_extracted_core(tmp_path):
    drawing = unit_drawing(tmp_path)
    with pytest.raises(em.EmError, match="1 units drawn, 2 in the extracted core"):
        em.analyse(drawing, FIGURES, CORNERS, extracted_units={"c1": [("c1", "b1", "e1")] * 2})


def test_terminal_on_no_metal_is_an_error(tmp_path):
    with pytest.raises(em.EmError, match="E lands on no drawn Metal2"):
        unit_drawing(tmp_path, emitter_metal=False)


def test_missing_layer_is_an_error(tmp_path):
    sketch = Sketch()
    sketch.stack("Metal1", "TopMetal2", 0, 0, 10, 10)
    sketch.layout.clear_layer(sketch.layout.layer(*LAYERS["Via3"]))
    with pytest.raises(em.EmError, match=r"no Via3 \(49/0\)"):
        em.read_drawing(sketch.write(tmp_path / "no_via3.gds"))


# ---------------------------------------------------------------------
# a switch between two pads
# ---------------------------------------------------------------------
# two fingers 5 um wide: the kit's strips and gates, the middle strip to
# iref, the outer ones to vss
SWITCH_FINGERS = [("x3", "iref", "pdg", "vss", 5.0, 0.13), ("x18", "vss", "pdg", "iref", 5.0, 0.13)]
SWITCH_FIGURES = {"tt": {"id_x3_ma": 0.5, "id_x18_ma": -0.5}}


def switch_drawing(tmp_path, drain_pad="iref"):
    sketch = Sketch()
    sketch.anchor()
    nmos = sketch.layout.create_cell("nmos")
    for x in (0.07, 0.58, 1.09):
        sketch.box("Metal1", x, 0, x + 0.16, 5, nmos)
    for x in (0.34, 0.85):
        sketch.box(em.GATE, x, -0.18, x + 0.13, 5.18, nmos)
    sketch.box(em.ACTIVE, 0, 0, 1.32, 5, nmos)
    sketch.top.insert(db.DCellInstArray(nmos.cell_index(), db.DTrans()))

    # the middle strip up 0.5 um of Metal1, each outer one down 0.5 um
    sketch.box("Metal1", 0.41, 5, 0.91, 20)
    if drain_pad:
        sketch.pad(drain_pad, 0.66, 25, "Metal1")
    else:
        sketch.box("Metal1", -4.34, 20, 5.66, 30)
    sketch.box("Metal1", -0.27, -10, 0.23, 0)
    sketch.box("Metal1", 1.09, -10, 1.59, 0)
    sketch.box("Metal1", -0.27, -11, 1.59, -10)
    sketch.pad("vss", 0.66, -16, "Metal1")
    return em.read_drawing(sketch.write(tmp_path / "switch.gds"))


def test_switch_carries_its_fingers_current(tmp_path):
    drawing = switch_drawing(tmp_path)
    switch, = drawing.switches
    assert (switch.width, switch.length) == pytest.approx((10.0, 0.13))
    assert [drawing.name(side[0].net) for side in (switch.drains, switch.sources)] == ["iref", "vss"]
    em.assign_switches(drawing, SWITCH_FINGERS)
    assert sorted(switch.fingers) == [("x18", False), ("x3", True)]

    # x18's drain is on vss, so its current counts the other way
    drains, sources = em.switch_currents(switch, SWITCH_FIGURES, CORNERS)
    assert drains[0] == pytest.approx(1.0) and sources[0] == pytest.approx(-1.0)

    # the strips gather the current along their length: 1 mA leaves the
    # middle one's 0.16 um end, 0.5 mA each outer one's
    _, _, _, records = em.analyse(drawing, SWITCH_FIGURES, CORNERS)
    iref, = [record for record in records if record.name == "iref"]
    vss, = [record for record in records if record.name == "vss"]
    assert abs(iref.total[0]) == pytest.approx(1.0) and abs(vss.total[0]) == pytest.approx(1.0)
    strip, = rows(iref, "bus", "Metal1")
    assert strip.figure[0] == pytest.approx(1.0 / 0.16, rel=0.02)
    legs, = rows(vss, "bus", "Metal1")
    assert legs.figure[0] == pytest.approx(0.5 / 0.16, rel=0.02)
    assert legs.current[0] == pytest.approx(0.5, rel=0.02)


def test_switch_width_against_the_extracted_fingers(tmp_path):
    drawing = switch_drawing(tmp_path)
    with pytest.raises(em.EmError, match="10 um drawn between iref and vss, 5 um of extracted"):
        em.assign_switches(drawing, SWITCH_FINGERS[:1])
    with pytest.raises(em.EmError, match="no extracted fingers assigned"):
        em.analyse(drawing, SWITCH_FIGURES, CORNERS)
    with pytest.raises(em.EmError, match="sg13_lv_nmos x7 on no drawn NMOS"):
        em.assign_switches(drawing, SWITCH_FINGERS + [("x7", "vb1", "pdg", "vss", 1.0, 0.13)])


def test_sense_sources_in_series_with_each_drain(tmp_path):
    core = tmp_path / "core.spice"
    core.write_text(".subckt jonvel_core iref pd vss\n"
                    "X3 iref pdg vss vss sg13_lv_nmos w=5u l=0.13u\n"
                    "X18 vss pdg iref vss sg13_lv_nmos w=5u l=0.13u\n"
                    ".ends jonvel_core\n")
    em.sense(core, SWITCH_FINGERS)
    lines = core.read_text().splitlines()
    assert lines[1].split()[:2] == ["X3", "sense_x3"] and lines[2].split()[:2] == ["X18", "sense_x18"]
    assert lines[3:] == ["vsense_x3 iref sense_x3 0", "vsense_x18 vss sense_x18 0", ".ends jonvel_core"]
    deck = em.finger_probes(".control\nop\n.endc\n", SWITCH_FINGERS)
    assert "let id_x18_ma = 1e3 * v.xdut.xcore.vsense_x18#branch" in deck


def test_failed_run_is_an_error():
    with pytest.raises(em.EmError, match="benches/op.sp at tt"):
        em.operating_points(CASES / "em_broken_core.spice", ["tt"], 1)


def test_switch_drain_on_a_plate_only_is_named_by_its_fingers(tmp_path):
    # the gain step's drain reaches only Cdc's bottom plate, which no
    # resistor or unit names; the fingers on the named source side do
    drawing = switch_drawing(tmp_path, drain_pad=None)
    switch, = drawing.switches
    assert drawing.name(switch.drains[0].net).startswith("net at ")
    fingers = [("x2", "x6_gd", "x6_lgg", "vss", 5.0, 0.13), ("x4", "vss", "x6_lgg", "x6_gd", 5.0, 0.13)]
    em.assign_switches(drawing, fingers)
    assert drawing.name(switch.drains[0].net) == "x6_gd"
    assert sorted(switch.fingers) == [("x2", True), ("x4", False)]


# ---------------------------------------------------------------------
# a pull-down between two pads, and a resistor named by its pad
# ---------------------------------------------------------------------
def pull_down_drawing(tmp_path):
    """rppd from an lg pad to a vss pad, and a second one from the lg pad to an unlabelled net"""
    sketch = Sketch()
    sketch.anchor()
    rppd = sketch.layout.create_cell("rppd")
    sketch.box("Metal1", -0.23, -0.43, 0.23, -0.13, rppd)
    sketch.box("Metal1", -0.23, 10.08, 0.23, 10.38, rppd)
    sketch.box(em.RESISTOR_BODY, -0.25, 0, 0.25, 10, rppd)
    for x in (0, 20):
        sketch.top.insert(db.DCellInstArray(rppd.cell_index(), db.DTrans(db.DVector(x, 0))))
    sketch.box("Metal1", -0.23, -20, 20.23, -0.13)
    sketch.pad("lg", 10, -25, "Metal1")
    sketch.box("Metal1", -0.5, 10.08, 0.5, 20)
    sketch.pad("vss", 0, 25, "Metal1")
    sketch.box("Metal1", 19.5, 10.08, 20.5, 15)
    return em.read_drawing(sketch.write(tmp_path / "pull.gds"))


def test_pull_down_carries_the_pin_current(tmp_path):
    drawing = pull_down_drawing(tmp_path)
    with pytest.raises(em.EmError, match="no current ilg_ma for pad lg"):
        em.dc_currents(drawing, {"tt": {}}, CORNERS)
    _, flow = em.dc_currents(drawing, {"tt": {"ilg_ma": 0.023}}, CORNERS)
    currents = {tuple(drawing.name(end.net) for end in resistor.ends): flow[j, 0]
                for j, resistor in enumerate(drawing.resistors)}
    assert currents[("lg", "vss")] == pytest.approx(0.023)
    assert [value for ends, value in currents.items() if ends != ("lg", "vss")] == [0.0]


def test_resistor_on_a_pad_takes_that_pad_s_extracted_twin(tmp_path):
    # Rlg and Rpd are of one size: the drawn one on the lg pad is Rlg
    drawing = pull_down_drawing(tmp_path)
    extracted = [("rppd", 0.5, 10.0, "lg", "x6_lgg"), ("rppd", 0.5, 10.0, "pd", "pdg"), ("rppd", 0.5, 10.0, "lg", "vss")]
    em.name_nets(drawing, {}, extracted)
    gate, = [end.net for resistor in drawing.resistors for end in resistor.ends if end.net not in drawing.labels]
    assert drawing.name(gate) == "x6_lgg"
