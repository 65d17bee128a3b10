import functools
import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
CHECK = os.path.join(ROOT, "check", "layout.py")

# the kit's GDS numbers, written out here rather than taken from the check
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "metal1": (68, 20), "via1": (68, 44), "metal2": (69, 20), "via2": (69, 44),
    "metal3": (70, 20), "via3": (70, 44), "metal4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20),
}
LABEL = 5

# magic layers of a guardring plan as GDS layers
PLAN_LAYERS = {
    "psd": ("tap", "psdm"), "nsd": ("tap", "nsdm"), "psc": ("licon",), "nsc": ("licon",),
    "locali": ("li",), "mcon": ("mcon",), "metal1": ("metal1",), "nwell": ("nwell",),
}


def dbu(value):
    return round(value * 1000)


@functools.lru_cache(maxsize=None)
def ring_plan(kind, opening, width, pitch):
    script = (
        "source gen/pantile.tcl\n"
        "set ring {type %s box {%s} width %s pitch %s net VSS}\n"
        "set plan [pantile::gen::guardring_plan [pantile::gen::guardring_params $ring]]\n"
        "foreach shape [dict get $plan shapes] {puts $shape}\n"
        "puts [lindex [dict get $plan features] 0]\n"
    ) % (kind, " ".join(str(value) for value in opening), width, pitch)
    result = subprocess.run(["tclsh"], input=script, cwd=ROOT, capture_output=True, text=True, check=True)
    *lines, feature = result.stdout.splitlines()
    shapes = []
    for line in lines:
        layer, *values = line.split()
        for name in PLAN_LAYERS[layer]:
            shapes.append((name, tuple(round(float(value), 3) for value in values)))
    return tuple(shapes), feature


class Cell:
    def __init__(self, generator, params):
        self.generator = generator
        self.params = params
        self.shapes = []
        self.labels = []
        self.features = []
        self.edits = []

    def add(self, layer, *box):
        self.shapes.append((layer, tuple(round(value, 3) for value in box)))

    def remove(self, layer, *box):
        self.shapes.remove((layer, tuple(round(value, 3) for value in box)))

    def replace(self, layer, old, *new):
        self.remove(layer, *old)
        for box in new:
            self.add(layer, *box)

    def label(self, layer, x, y, text):
        self.labels.append((layer, x, y, text))

    def ring(self, kind, opening, width=0.29, pitch=0.36):
        shapes, feature = ring_plan(kind, tuple(opening), width, pitch)
        self.shapes += shapes
        self.features.append(feature)

    def finger(self, x, y, w, l, dummy=None):
        """poly across diff; the channel's lower left corner at x, y"""
        self.add("diff", x - 0.3, y, x + l + 0.3, y + w)
        self.add("poly", x, y - 0.13, x + l, y + w + 0.13)
        if dummy:
            self.features.append("dummy %s %.3f %.3f %.3f %.3f" % (dummy, x, y, x + l, y + w))

    def write(self, folder, name, order=1):
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(name)
        for layer, box in self.shapes[::order]:
            top.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(*map(dbu, box)))
        for layer, x, y, text in self.labels:
            top.shapes(layout.layer(LAYERS[layer][0], LABEL)).insert(
                db.Text(text, db.Trans(db.Vector(dbu(x), dbu(y)))))
        for edit in self.edits:
            edit(layout, top)
        gds = os.path.join(folder, name + ".gds")
        layout.write(gds)
        with open(os.path.join(folder, name + ".features"), "w") as stream:
            stream.write("# features of %s\n" % name)
            stream.write("".join(line + "\n" for line in self.features))
        params = os.path.join(folder, name + ".params")
        with open(params, "w") as stream:
            stream.write(self.params)
        return [gds, self.generator, params]


SUMMARY = re.compile(r"^layout check: |, \d+ findings$")


def run(*cells):
    arguments = []
    for cell in cells:
        arguments += ["--cell", *cell]
    result = subprocess.run([sys.executable, CHECK, *arguments], cwd=ROOT, capture_output=True, text=True)
    return result.returncode, result.stdout.splitlines()


def findings(*cells):
    """status and finding lines, without the summaries"""
    status, lines = run(*cells)
    return status, [line for line in lines if not SUMMARY.search(line)]


# clean cells by generator

def guardring_params(openings, kinds):
    rings = "".join("    {type %s box {%s} width 0.29 pitch 0.36 net VSS}\n"
                    % (kind, " ".join(map(str, opening))) for kind, opening in zip(kinds, openings))
    return "w 0.42\nl 0.15\nrings {\n%s}\n" % rings


def guardring_cell(openings=((0, 0, 3, 2),), kinds="p"):
    cell = Cell("guardring", guardring_params(openings, kinds))
    for kind, (llx, lly, urx, ury) in zip(kinds, openings):
        cell.ring(kind, (llx, lly, urx, ury))
        cell.finger(llx + 1.4, lly + 0.6, 0.42, 0.15)
    return cell


def move_finger(cell, x, y, w=0.42):
    cell.remove("diff", 1.1, 0.6, 1.85, 1.02)
    cell.remove("poly", 1.4, 0.47, 1.55, 1.15)
    cell.finger(x, y, w, 0.15)


def n_guardring_cell():
    return guardring_cell(kinds="n")


def switch_cell():
    cell = Cell("switch", "device nfet_01v8\nw 0.84\nl 0.15\nnf 1\ndummy_w 0.42\n")
    cell.ring("p", (0, 0, 4, 2))
    cell.finger(0.6, 0.5, 0.42, 0.15, "switch")
    cell.finger(1.9, 0.5, 0.84, 0.15)
    cell.finger(3.2, 0.5, 0.42, 0.15, "switch")
    return cell


CCPAIR_PITCH = 1.3


def ccpair_cell():
    cell = Cell("ccpair", "device nfet_01v8\nw 1.0\nl 0.5\nfingers 4\nrows 1\ndummies 1\ntap_width 0.29\n")
    cell.ring("p", (0, 0, 14.8, 2))
    for index in range(10):
        cell.finger(0.5 + CCPAIR_PITCH * index, 0.5, 1.0, 0.5, "centroid" if index in (0, 9) else None)
    return cell


def resistor(cell, x, dummy=False):
    cell.add("poly", x, 0.3, x + 0.35, 5.0)
    cell.add("polyres", x, 0.8, x + 0.35, 4.5)
    if dummy:
        cell.features.append("dummy resistor %.3f 0.800 %.3f 4.500" % (x, x + 0.35))


def resstring_cell():
    cell = Cell("resstring", "width 0.35\nlength 4.06\nsegments 1\nspacing 0.48\ntap_width 0.29\n")
    cell.ring("p", (0, 0, 3.8, 5.3))
    resistor(cell, 0.5, dummy=True)
    resistor(cell, 1.33)
    resistor(cell, 2.16, dummy=True)
    return cell


def mimarray_cell(columns=1):
    nets = " ".join(["OUTP", "OUTN"][index % 2] for index in range(columns))
    cell = Cell("mimarray", "w 2.0\nl 2.0\nrows 1\ncolumns %d\nmap {{%s}}\ndummies 0\nshield metal2\n"
                % (columns, nets))
    cell.add("metal2", 0, 0, 4 * columns, 4)
    cell.add("via2", 0.1, 0.1, 0.4, 0.4)
    cell.add("metal3", 0, 0, 4 * columns, 4)
    cell.label("metal3", 3.5, 0.2, "VSS")
    for column in range(columns):
        x = 1 + 4 * column
        cell.add("capm", x, 1, x + 2, 3)
        cell.features.append("shield metal2 VSS %d 1 %d 3" % (x, x + 2))
    return cell


def pnparray_cell():
    cell = Cell("pnparray", "emitter 0.68\nspacing 1.27\nring_width 0.36\npitch 0.5\n")
    cell.ring("p", (0, 0, 7.4, 7.4), 0.36, 0.5)
    for row in range(3):
        for column in range(3):
            x, y = 0.8 + 2.3 * column, 0.8 + 2.3 * row
            cell.ring("n", (x, y, x + 1.2, y + 1.2), 0.36, 0.5)
            emitter(cell, x + 0.26, y + 0.26)
    return cell


def emitter(cell, x, y):
    cell.add("diff", x, y, x + 0.68, y + 0.68)
    cell.add("psdm", x - 0.125, y - 0.125, x + 0.805, y + 0.805)


CLEAN = {
    "guardring": guardring_cell, "switch": switch_cell, "ccpair": ccpair_cell,
    "resstring": resstring_cell, "mimarray": mimarray_cell, "pnparray": pnparray_cell,
}

RING = "ring p (-0.290, -0.290)-(3.290, 2.290)"


# clean cells pass

@pytest.mark.parametrize("generator, summary", [
    ("guardring", "1 rings, 0 dummies, 0 MIM units"),
    ("switch", "1 rings, 2 dummies, 0 MIM units"),
    ("ccpair", "1 rings, 2 dummies, 0 MIM units"),
    ("resstring", "1 rings, 2 dummies, 0 MIM units"),
    ("mimarray", "0 rings, 0 dummies, 1 MIM units"),
    ("pnparray", "10 rings, 0 dummies, 0 MIM units"),
])
def test_clean_cell_passes(tmp_path, generator, summary):
    cell = CLEAN[generator]().write(tmp_path, generator)
    assert run(cell) == (0, ["%s: %s, 0 findings" % (generator, summary),
                             "layout check: 0 findings in 1 layouts"])


# rings open or cut

def test_ring_without_its_top_side_is_open(tmp_path):
    cell = guardring_cell()
    cell.remove("tap", -0.29, 2.0, 3.29, 2.29)
    assert findings(cell.write(tmp_path, "no_top")) == (1, [
        "no_top: %s: top side: no tap over (-0.290, 2.000)-(3.290, 2.290), so the ring is open" % RING,
        "no_top: nfet channel at (1.400, 0.600)-(1.550, 1.020) lies in no closed p ring",
        "no_top: closed p rings: 0 drawn, 1 from the parameters",
    ])


def test_ring_with_a_gap_of_one_grid_step_is_open(tmp_path):
    cell = guardring_cell()
    cell.replace("tap", (-0.29, -0.29, 3.29, 0), (-0.29, -0.29, 1.5, 0), (1.505, -0.29, 3.29, 0))
    assert findings(cell.write(tmp_path, "gap")) == (1, [
        "gap: %s: bottom side: no tap over (1.500, -0.290)-(1.505, 0.000), so the ring is open" % RING,
        "gap: nfet channel at (1.400, 0.600)-(1.550, 1.020) lies in no closed p ring",
        "gap: closed p rings: 0 drawn, 1 from the parameters",
    ])


def test_ring_closed_by_overlapping_pieces_passes(tmp_path):
    cell = guardring_cell()
    cell.replace("tap", (-0.29, -0.29, 3.29, 0), (-0.29, -0.29, 1.5, 0), (1.495, -0.29, 3.29, 0))
    assert findings(cell.write(tmp_path, "overlap")) == (0, [])


def test_implant_gap_of_one_grid_step_opens_a_p_ring(tmp_path):
    cell = guardring_cell()
    cell.replace("psdm", (-0.29, 0, 0, 2), (-0.29, 0, 0, 1), (-0.29, 1.005, 0, 2))
    assert findings(cell.write(tmp_path, "no_implant")) == (1, [
        "no_implant: %s: left side: no psdm over (-0.290, 1.000)-(0.000, 1.005), so the ring is open" % RING,
        "no_implant: nfet channel at (1.400, 0.600)-(1.550, 1.020) lies in no closed p ring",
        "no_implant: closed p rings: 0 drawn, 1 from the parameters",
    ])


def test_n_ring_needs_its_well(tmp_path):
    cell = n_guardring_cell()
    assert findings(cell.write(tmp_path, "n_well")) == (0, [])

    cell.remove("nwell", -0.47, -0.47, 3.47, 2.47)
    cell.add("nwell", 1.0, 0.3, 2.0, 1.3)
    ring = "ring n (-0.290, -0.290)-(3.290, 2.290)"
    assert findings(cell.write(tmp_path, "n_no_well")) == (1, [
        "n_no_well: %s: bottom side: no nwell over (-0.290, -0.290)-(3.290, 0.000), so the ring is open" % ring,
        "n_no_well: %s: top side: no nwell over (-0.290, 2.000)-(3.290, 2.290), so the ring is open" % ring,
        "n_no_well: %s: left side: no nwell over (-0.290, 0.000)-(0.000, 2.000), so the ring is open" % ring,
        "n_no_well: %s: right side: no nwell over (3.000, 0.000)-(3.290, 2.000), so the ring is open" % ring,
        "n_no_well: pfet channel at (1.400, 0.600)-(1.550, 1.020) lies in no closed n ring",
        "n_no_well: closed n rings: 0 drawn, 1 from the parameters",
    ])


# dummies

def test_centroid_dummy_without_poly(tmp_path):
    cell = ccpair_cell()
    cell.remove("poly", 0.5, 0.37, 1.0, 1.63)
    assert findings(cell.write(tmp_path, "no_poly")) == (1, [
        "no_poly: dummy finger of a centroid pair at (0.750, 1.000): no poly over (0.500, 0.500)-(1.000, 1.500)",
        "no_poly: dummy fingers of a centroid pair: 1 drawn beside 8 active, 2 from the parameters "
        "(fingers 4, rows 1, dummies 1 at each row end)",
    ])


def test_switch_dummy_without_diff(tmp_path):
    cell = switch_cell()
    cell.remove("diff", 2.9, 0.5, 3.65, 0.92)
    assert findings(cell.write(tmp_path, "no_diff")) == (1, [
        "no_diff: dummy finger of a switch at (3.275, 0.710): no diff over (3.200, 0.500)-(3.350, 0.920)",
        "no_diff: dummy fingers of a switch: 1 drawn beside 1 active, 2 from the parameters "
        "(nf 1, one dummy each side)",
    ])


def test_dummy_resistor_with_its_marker_short_by_one_grid_step(tmp_path):
    cell = resstring_cell()
    cell.replace("polyres", (2.16, 0.8, 2.51, 4.5), (2.16, 0.8, 2.51, 4.495))
    assert findings(cell.write(tmp_path, "no_marker")) == (1, [
        "no_marker: dummy resistor at (2.335, 2.650): no polyres over (2.160, 4.495)-(2.510, 4.500)",
    ])


def test_dummy_resistor_without_poly(tmp_path):
    cell = resstring_cell()
    cell.remove("poly", 0.5, 0.3, 0.85, 5.0)
    assert findings(cell.write(tmp_path, "no_resistor_poly")) == (1, [
        "no_resistor_poly: dummy resistor at (0.675, 2.650): no poly over (0.500, 0.800)-(0.850, 4.500)",
        "no_resistor_poly: dummy resistors: 1 drawn beside 1 segments, 2 from the parameters "
        "(segments 1, one dummy each end)",
    ])


def test_dummy_finger_one_grid_step_narrow(tmp_path):
    cell = ccpair_cell()
    cell.replace("poly", (0.5, 0.37, 1.0, 1.63), (0.505, 0.37, 1.0, 1.63))
    assert findings(cell.write(tmp_path, "narrow")) == (1, [
        "narrow: dummy finger of a centroid pair at (0.750, 1.000): no poly over (0.500, 0.500)-(0.505, 1.500)",
    ])


# MIM shields

UNIT = "MIM unit (1.000, 1.000)-(3.000, 3.000)"


def test_mim_unit_without_its_shield(tmp_path):
    cell = mimarray_cell()
    cell.remove("metal2", 0, 0, 4, 4)
    assert findings(cell.write(tmp_path, "no_shield")) == (1, [
        "no_shield: %s: no metal2 shield over (1.000, 1.000)-(3.000, 3.000)" % UNIT,
    ])


def test_shield_short_of_its_unit_by_one_grid_step(tmp_path):
    cell = mimarray_cell()
    cell.replace("metal2", (0, 0, 4, 4), (0, 0, 2.995, 4))
    assert findings(cell.write(tmp_path, "short_shield")) == (1, [
        "short_shield: %s: no metal2 shield over (2.995, 1.000)-(3.000, 3.000)" % UNIT,
    ])


def test_shield_without_its_tie_floats(tmp_path):
    cell = mimarray_cell()
    cell.remove("via2", 0.1, 0.1, 0.4, 0.4)
    assert findings(cell.write(tmp_path, "floating")) == (1, [
        "floating: %s: the metal2 shield under it is on no labelled net, not on VSS alone" % UNIT,
    ])


def test_shield_on_another_net(tmp_path):
    cell = mimarray_cell()
    cell.labels = [("metal3", 3.5, 0.2, "OUTP")]
    assert findings(cell.write(tmp_path, "wrong_net")) == (1, [
        "wrong_net: %s: the metal2 shield under it is on OUTP, not on VSS alone" % UNIT,
    ])


def test_shield_joined_to_another_net(tmp_path):
    cell = mimarray_cell()
    cell.labels.append(("metal3", 3.5, 0.2, "OUTP"))
    assert findings(cell.write(tmp_path, "short")) == (1, [
        "short: %s: the metal2 shield under it is on OUTP and VSS, not on VSS alone" % UNIT,
    ])


def test_via3_on_a_plate_reaches_the_plate_not_the_metal3_under_it(tmp_path):
    cell = mimarray_cell()
    cell.labels = []
    cell.add("via3", 1.5, 1.5, 1.8, 1.8)
    cell.add("metal4", 1.3, 1.3, 2.7, 2.7)
    cell.label("metal4", 2.0, 2.0, "VSS")
    assert findings(cell.write(tmp_path, "plate_via")) == (1, [
        "plate_via: %s: the metal2 shield under it is on no labelled net, not on VSS alone" % UNIT,
    ])


def test_via3_off_the_plate_joins_metal3_and_metal4(tmp_path):
    cell = mimarray_cell()
    cell.labels = []
    cell.add("via3", 3.5, 3.5, 3.8, 3.8)
    cell.add("metal4", 3.4, 3.4, 3.9, 3.9)
    cell.label("metal4", 3.6, 3.6, "VSS")
    assert findings(cell.write(tmp_path, "metal4_tie")) == (0, [])


def test_stray_mim_plate(tmp_path):
    cell = mimarray_cell()
    cell.add("capm", 5, 1, 7, 3)
    assert findings(cell.write(tmp_path, "stray_plate")) == (1, [
        "stray_plate: MIM plate (5.000, 1.000)-(7.000, 3.000) is not a listed unit, so its shield is not known",
        "stray_plate: MIM plates: 2 drawn, 1 from the parameters (rows 1, columns 1, dummies 0)",
    ])


# unreadable layouts and feature lists

def test_missing_layout(tmp_path):
    cell = guardring_cell().write(tmp_path, "absent")
    os.remove(cell[0])
    assert run(cell) == (2, [
        "error: %s: no readable layout" % cell[0],
        "layout check: 0 findings in 1 layouts, and layouts that could not be read",
    ])


def test_empty_layout(tmp_path):
    cell = guardring_cell().write(tmp_path, "empty")
    open(cell[0], "w").close()
    assert findings(cell) == (2, ["error: %s: the layout is empty" % cell[0]])


def test_layout_that_is_not_gds(tmp_path):
    cell = guardring_cell().write(tmp_path, "text")
    with open(cell[0], "w") as stream:
        stream.write("this is not a stream\n")
    status, lines = findings(cell)
    assert status == 2
    assert len(lines) == 1 and lines[0].startswith("error: %s: not a GDS stream that can be read (" % cell[0])


def test_layout_cut_short(tmp_path):
    cell = guardring_cell().write(tmp_path, "cut")
    with open(cell[0], "rb") as stream:
        data = stream.read()
    with open(cell[0], "wb") as stream:
        stream.write(data[:len(data) // 2])
    status, lines = findings(cell)
    assert status == 2
    assert len(lines) == 1 and lines[0].startswith("error: %s: not a GDS stream that can be read (" % cell[0])


def test_layout_without_shapes(tmp_path):
    cell = guardring_cell()
    cell.shapes = []
    cell.label("metal1", 0, 0, "VSS")
    path = cell.write(tmp_path, "bare")
    assert findings(path) == (2, ["error: %s: bare holds no shapes" % path[0]])


def test_layout_without_a_structure_of_its_name(tmp_path):
    cell = guardring_cell().write(tmp_path, "first")
    renamed = os.path.join(tmp_path, "second.gds")
    os.rename(cell[0], renamed)
    os.rename(os.path.join(tmp_path, "first.features"), os.path.join(tmp_path, "second.features"))
    assert findings([renamed, *cell[1:]]) == (2, ["error: %s: no structure named second" % renamed])


def test_layout_without_its_feature_list(tmp_path):
    cell = guardring_cell().write(tmp_path, "lonely")
    features = os.path.join(tmp_path, "lonely.features")
    os.remove(features)
    assert findings(cell) == (2, ["error: %s: no readable feature list" % features])


# every cell of a run is checked, so each table below is one run of the check
GARBLED = [
    ("ring p -0.29 -0.29 3.29 2.29 0.29", "not a ring, dummy or shield feature: '%s'"),
    ("ring q -0.29 -0.29 3.29 2.29 0.29 0.36",
     "not a ring of type p or n that fits its box, with a contact pitch of at least 0.36 um: '%s'"),
    ("ring p -0.29 -0.29 3.29 2.29 1.29 0.36",
     "not a ring of type p or n that fits its box, with a contact pitch of at least 0.36 um: '%s'"),
    ("ring p -0.29 -0.29 3.29 2.29 0.29 0.355",
     "not a ring of type p or n that fits its box, with a contact pitch of at least 0.36 um: '%s'"),
    ("ring p {-0.29 -0.29 3.29 2.29 0.29 0.36", "'{-0.29' is not a coordinate in um"),
    ("dummy centroid 1.9 1.0 NaN 1.5", "'NaN' is not a coordinate in um"),
    ("dummy capacitor 1.9 1.0 2.05 1.5", "a dummy of 'capacitor', not of a centroid pair, a switch or a resistor string"),
    ("shield metal3 VSS 1 1 3 3", "shield layer 'metal3' is not metal1 or metal2"),
    ("shield metal2 VSS 1 3 3 1", "the box of '%s' is empty"),
    ("guard p -0.29 -0.29 3.29 2.29 0.29 0.36", "not a ring, dummy or shield feature: '%s'"),
]


def test_garbled_feature_lines(tmp_path):
    cells, expected = [], []
    for number, (line, message) in enumerate(GARBLED):
        cell = guardring_cell()
        cell.features.append(line)
        cells.append(cell.write(tmp_path, "garbled%d" % number))
        features = os.path.join(tmp_path, "garbled%d.features" % number)
        expected.append("error: %s:3: %s" % (features, message % line if "%s" in message else message))
    assert findings(*cells) == (2, expected)


def test_worst_status_in_either_order(tmp_path):
    clean = guardring_cell().write(tmp_path, "clean")
    cell = guardring_cell()
    cell.remove("tap", -0.29, 2.0, 3.29, 2.29)
    open_ring = cell.write(tmp_path, "open")
    absent = [os.path.join(tmp_path, "absent.gds"), *clean[1:]]
    assert [run(*cells)[0] for cells in [(clean, open_ring), (open_ring, clean), (open_ring, absent),
                                         (absent, open_ring)]] == [1, 1, 2, 2]
    assert run(open_ring, absent)[1][-1] == \
        "layout check: 3 findings in 2 layouts, and layouts that could not be read"


def test_no_layout_given():
    result = subprocess.run([sys.executable, CHECK], cwd=ROOT, capture_output=True, text=True)
    assert (result.returncode, result.stdout, result.stderr) == (2, "", "layout check: no layout given\n")


# bad parameters

BAD_PARAMS = [
    ("switch", None, "%(path)s: no readable parameter file"),
    ("switch", "device nfet_01v8\nnf {1\n", "%(path)s: switch: %(path)s does not hold a dictionary of name and value"),
    ("switch", "device nfet_01v8\nnf 21\n", "%(path)s: switch: nf = 21 is above the maximum 20"),
    ("guardring", "w 0.42\nl 0.15\n", "%(path)s: guardring: %(path)s has no rings"),
    ("inverter", "nf 1\n", "%(path)s: no counts are known for cells of the generator 'inverter'"),
]


def test_bad_parameters(tmp_path):
    cells, expected = [], []
    for number, (generator, params, message) in enumerate(BAD_PARAMS):
        cell = guardring_cell()
        cell.generator = generator
        cell.params = params or ""
        path = cell.write(tmp_path, "params%d" % number)
        if params is None:
            os.remove(path[2])
        cells.append(path)
        expected.append("error: " + message % {"path": path[2]})
    assert findings(*cells) == (2, expected)


# contacts against the pitch

def cut(cell, layer, x, y):
    cell.remove(layer, x - 0.085, y - 0.085, x + 0.085, y + 0.085)


# centre lines of the cut rows
BOTTOM, TOP, LEFT, RIGHT = -0.145, 2.145, -0.145, 3.145


# one missing cut is allowed, two are not
CONTACTS = [
    ("licon", [(1.5, BOTTOM)], []),
    ("licon", [(1.14, BOTTOM), (1.5, BOTTOM)], [
        "bottom side: licon missing from x = 0.780 to 1.860 um, a run of 0.720 um against a pitch of 0.360 um"]),
    ("mcon", [(1.5, TOP)], []),
    ("mcon", [(1.14, TOP), (1.5, TOP)], [
        "top side: mcon missing from x = 0.780 to 1.860 um, a run of 0.720 um against a pitch of 0.360 um"]),
    ("licon", [(LEFT, 0.28)], []),
    ("licon", [(LEFT, 0.28), (LEFT, 0.64)], [
        "left side: licon missing from y = 0.000 to 1.000 um, a run of 0.545 um against a pitch of 0.360 um",
        "lower left corner: licon missing around the corner, a run of 0.440 um against a pitch of 0.360 um"]),
    ("mcon", [(2.94, TOP)], []),
    ("mcon", [(2.58, TOP), (2.94, TOP)], [
        "top side: mcon missing from x = 2.220 to 3.290 um, a run of 0.615 um against a pitch of 0.360 um",
        "upper right corner: mcon missing around the corner, a run of 0.440 um against a pitch of 0.360 um"]),
    ("licon", [(0.06 + 0.36 * index, TOP) for index in range(9)], [
        "top side: no licon along the side, so its contact row is missing"]),
    ("mcon", [(2.94, TOP), (RIGHT, 1.72)], [
        "upper right corner: mcon missing around the corner, a run of 0.440 um against a pitch of 0.360 um"]),
    ("licon", [(0.06, BOTTOM), (LEFT, 0.28)], [
        "lower left corner: licon missing around the corner, a run of 0.440 um against a pitch of 0.360 um"]),
]


# one cut missing on each side next to a corner is a run of one pitch on each
# side, but of more than one around the corner
def test_ring_contacts_against_the_pitch(tmp_path):
    cells, expected = [], []
    for number, (layer, removed, messages) in enumerate(CONTACTS):
        cell = guardring_cell()
        for x, y in removed:
            cut(cell, layer, x, y)
        cells.append(cell.write(tmp_path, "contacts%d" % number))
        expected += ["contacts%d: %s: %s" % (number, RING, message) for message in messages]
    assert findings(*cells) == (1, expected)


def test_ring_straps_cut_across_a_side(tmp_path):
    cell = guardring_cell()
    cell.replace("li", (3.0, 0, 3.29, 2.0), (3.0, 0, 3.29, 1.1), (3.0, 1.25, 3.29, 2.0))
    cell.replace("metal1", (-0.29, 2.0, 3.29, 2.29), (-0.29, 2.0, 1.6, 2.29), (1.7, 2.0, 3.29, 2.29))
    assert findings(cell.write(tmp_path, "straps")) == (1, [
        "straps: %s: top side: the metal1 strap is cut over (1.600, 2.060)-(1.700, 2.230)" % RING,
        "straps: %s: right side: the li strap is cut over (3.060, 1.100)-(3.230, 1.250)" % RING,
    ])


def test_side_too_short_for_a_cut(tmp_path):
    cell = guardring_cell(openings=((0, 0, 3, 0.5),))
    move_finger(cell, 1.4, 0.15, w=0.2)
    sides = [box for layer, box in cell.shapes if layer == "licon" and 0 < box[1] < 0.5]
    assert sides == []
    assert findings(cell.write(tmp_path, "short_side")) == (0, [])


# enclosure of devices by rings

def nfet_outside(cell):
    move_finger(cell, 4.0, 0.6)


def pfet_in_p_ring(cell):
    cell.add("nwell", 1.0, 0.3, 2.0, 1.3)


def nfet_in_n_ring(cell):
    cell.remove("nwell", -0.47, -0.47, 3.47, 2.47)
    for box in [(-0.47, -0.47, 3.47, 0.3), (-0.47, 1.7, 3.47, 2.47), (-0.47, 0.3, 0.3, 1.7), (2.7, 0.3, 3.47, 1.7)]:
        cell.add("nwell", *box)


def body_outside(cell):
    cell.remove("poly", 1.33, 0.3, 1.68, 5.0)
    cell.remove("polyres", 1.33, 0.8, 1.68, 4.5)
    resistor(cell, 4.5)


def body_in_well(cell):
    cell.add("nwell", 1.1, 0.5, 1.9, 4.8)


def emitter_outside(cell):
    cell.remove("diff", 3.36, 3.36, 4.04, 4.04)
    cell.remove("psdm", 3.235, 3.235, 4.165, 4.165)
    emitter(cell, 9.0, 3.0)
    cell.add("nwell", 8.5, 2.5, 10.2, 4.2)


@pytest.mark.parametrize("make, change, message", [
    (guardring_cell, nfet_outside, "nfet channel at (4.000, 0.600)-(4.150, 1.020) lies in no closed p ring"),
    (guardring_cell, pfet_in_p_ring, "pfet channel at (1.400, 0.600)-(1.550, 1.020) lies in no closed n ring"),
    (n_guardring_cell, nfet_in_n_ring,
     "nfet channel at (1.400, 0.600)-(1.550, 1.020) lies in no closed p ring"),
    (resstring_cell, body_outside, "res_high_po body at (4.500, 0.800)-(4.850, 4.500) lies in no closed p ring"),
    (resstring_cell, body_in_well,
     "res_high_po body in an n-well at (1.330, 0.800)-(1.680, 4.500) lies in no closed n ring"),
    (pnparray_cell, emitter_outside, "pnp emitter at (9.000, 3.000)-(9.680, 3.680) lies in no closed n ring"),
])
def test_device_outside_its_ring(tmp_path, make, change, message):
    cell = make()
    change(cell)
    assert findings(cell.write(tmp_path, "enclosure")) == (1, ["enclosure: " + message])


def test_closed_tap_loop_not_in_the_feature_list(tmp_path):
    cell = guardring_cell(openings=((0, 0, 3, 2), (4, 0, 7, 2)), kinds="pp")
    cell.features.pop()
    assert findings(cell.write(tmp_path, "unlisted")) == (1, [
        "unlisted: the closed p tap loop around (4.000, 0.000)-(7.000, 2.000) is not a listed ring, "
        "so its contacts are not checked",
        "unlisted: p rings: 1 listed, 2 from the parameters",
    ])


# counts from the parameters

def drop_finger(cell, kind, x, y, w, l):
    cell.remove("diff", x - 0.3, y, x + l + 0.3, y + w)
    cell.remove("poly", x, y - 0.13, x + l, y + w + 0.13)
    cell.features.remove("dummy %s %.3f %.3f %.3f %.3f" % (kind, x, y, x + l, y + w))


def switch_dummy_omitted(cell):
    drop_finger(cell, "switch", 3.2, 0.5, 0.42, 0.15)


def switch_dummy_added(cell):
    cell.finger(0.6, 1.3, 0.42, 0.15, "switch")


def centroid_dummy_omitted(cell):
    drop_finger(cell, "centroid", 12.2, 0.5, 1.0, 0.5)


def centroid_dummy_added(cell):
    cell.finger(13.5, 0.5, 1.0, 0.5, "centroid")


def resistor_dummy_omitted(cell):
    cell.remove("poly", 2.16, 0.3, 2.51, 5.0)
    cell.remove("polyres", 2.16, 0.8, 2.51, 4.5)
    cell.features.remove("dummy resistor 2.160 0.800 2.510 4.500")


def resistor_dummy_added(cell):
    resistor(cell, 2.99, dummy=True)


def mim_unit_omitted(cell):
    cell.remove("capm", 5, 1, 7, 3)
    cell.features.remove("shield metal2 VSS 5 1 7 3")


# the second ring of the parameters is neither drawn nor listed, and both
# channels sit in the first
def ring_omitted(cell):
    cell.params = guardring_params([(0, 0, 3, 2), (4, 0, 7, 2)], "pp")
    cell.finger(0.5, 0.6, 0.42, 0.15)


def mimarray_pair():
    return mimarray_cell(columns=2)


SWITCH_WHY = ", 2 from the parameters (nf 1, one dummy each side)"
CCPAIR_WHY = ", 2 from the parameters (fingers 4, rows 1, dummies 1 at each row end)"
RESSTRING_WHY = ", 2 from the parameters (segments 1, one dummy each end)"


@pytest.mark.parametrize("make, change, messages", [
    (switch_cell, switch_dummy_omitted, [
        "dummy fingers of a switch: 1 drawn beside 1 active" + SWITCH_WHY,
        "dummy fingers of a switch: 1 listed, 2 from the parameters",
    ]),
    (switch_cell, switch_dummy_added, [
        "dummy fingers of a switch: 3 drawn beside 1 active" + SWITCH_WHY,
        "dummy fingers of a switch: 3 listed, 2 from the parameters",
    ]),
    (ccpair_cell, centroid_dummy_omitted, [
        "dummy fingers of a centroid pair: 1 drawn beside 8 active" + CCPAIR_WHY,
        "dummy fingers of a centroid pair: 1 listed, 2 from the parameters",
    ]),
    (ccpair_cell, centroid_dummy_added, [
        "dummy fingers of a centroid pair: 3 drawn beside 8 active" + CCPAIR_WHY,
        "dummy fingers of a centroid pair: 3 listed, 2 from the parameters",
    ]),
    (resstring_cell, resistor_dummy_omitted, [
        "dummy resistors: 1 drawn beside 1 segments" + RESSTRING_WHY,
        "dummy resistors: 1 listed, 2 from the parameters",
    ]),
    (resstring_cell, resistor_dummy_added, [
        "dummy resistors: 3 drawn beside 1 segments" + RESSTRING_WHY,
        "dummy resistors: 3 listed, 2 from the parameters",
    ]),
    (mimarray_pair, mim_unit_omitted, [
        "MIM plates: 1 drawn, 2 from the parameters (rows 1, columns 2, dummies 0)",
        "MIM units: 1 listed, 2 from the parameters (rows 1, columns 2, dummies 0)",
    ]),
    (guardring_cell, ring_omitted, [
        "closed p rings: 1 drawn, 2 from the parameters",
        "p rings: 1 listed, 2 from the parameters",
    ]),
])
def test_counts_against_the_parameters(tmp_path, make, change, messages):
    cell = make()
    change(cell)
    assert findings(cell.write(tmp_path, "counts")) == (1, ["counts: " + message for message in messages])


# the first uncovered piece does not depend on the order of the shapes

@pytest.mark.parametrize("order", [1, -1])
def test_first_gap_in_a_dummy(tmp_path, order):
    cell = ccpair_cell()
    cell.replace("poly", (0.5, 0.37, 1.0, 1.63), (0.55, 0.37, 1.0, 0.9), (0.5, 0.9, 0.95, 1.63))
    assert findings(cell.write(tmp_path, "two_gaps", order)) == (1, [
        "two_gaps: dummy finger of a centroid pair at (0.750, 1.000): no poly over (0.500, 0.500)-(0.550, 0.900)",
    ])


@pytest.mark.parametrize("order", [1, -1])
def test_first_gap_in_a_shield(tmp_path, order):
    cell = mimarray_cell()
    cell.replace("metal2", (0, 0, 4, 4), (0, 0, 4, 1), (0, 1, 1, 4), (1, 3, 4, 4), (3, 1, 4, 3),
                 (1.2, 1, 2.8, 3), (1, 1.6, 1.2, 3), (2.8, 1, 3, 2.4))
    assert findings(cell.write(tmp_path, "two_holes", order)) == (1, [
        "two_holes: %s: no metal2 shield over (1.000, 1.000)-(1.200, 1.600)" % UNIT,
    ])


# subcells, paths and slit polygons

def placed(trans):
    """every shape moved into a subcell that the placement puts back where it was"""
    def edit(layout, top):
        body = layout.create_cell("body")
        for layer in layout.layer_indexes():
            body.shapes(layer).insert(top.shapes(layer), trans.inverted())
            top.shapes(layer).clear()
        top.insert(db.CellInstArray(body.cell_index(), trans))
    return edit


@pytest.mark.parametrize("trans", [
    db.Trans(1, False, 7000, -3000),
    db.Trans(0, True, 2000, 5000),
    db.Trans(3, True, -4000, 1000),
    db.Trans(2, False, 9000, 9000),
], ids=["turned", "mirrored", "turned_and_mirrored", "half_turn"])
def test_subcells_placed_turned_and_mirrored(tmp_path, trans):
    switch, mimarray, gap = switch_cell(), mimarray_cell(), guardring_cell()
    gap.replace("tap", (-0.29, -0.29, 3.29, 0), (-0.29, -0.29, 1.5, 0), (1.505, -0.29, 3.29, 0))
    for cell in (switch, mimarray, gap):
        cell.edits.append(placed(trans))
    assert findings(switch.write(tmp_path, "switch"), mimarray.write(tmp_path, "mimarray"),
                    gap.write(tmp_path, "gap")) == (1, [
        "gap: %s: bottom side: no tap over (1.500, -0.290)-(1.505, 0.000), so the ring is open" % RING,
        "gap: nfet channel at (1.400, 0.600)-(1.550, 1.020) lies in no closed p ring",
        "gap: closed p rings: 0 drawn, 1 from the parameters",
    ])


def finger_cell(layout, w, l):
    finger = layout.create_cell("finger")
    finger.shapes(layout.layer(*LAYERS["diff"])).insert(db.Box(-300, 0, dbu(l) + 300, dbu(w)))
    finger.shapes(layout.layer(*LAYERS["poly"])).insert(db.Box(0, -130, dbu(l), dbu(w) + 130))
    return finger


def test_fingers_placed_as_an_array(tmp_path):
    cell = ccpair_cell()
    cell.shapes = [(layer, box) for layer, box in cell.shapes if layer not in ("diff", "poly")]

    def edit(layout, top):
        finger = finger_cell(layout, 1.0, 0.5)
        top.insert(db.CellInstArray(finger.cell_index(), db.Trans(500, 500), db.Vector(dbu(CCPAIR_PITCH), 0),
                                    db.Vector(0, 2000), 10, 1))
    cell.edits.append(edit)
    assert findings(cell.write(tmp_path, "arrayed")) == (0, [])


def turned_finger(x):
    def edit(layout, top):
        finger = finger_cell(layout, 0.84, 0.15)
        top.insert(db.CellInstArray(finger.cell_index(), db.ICplxTrans(1.0, 45.0, False, dbu(x), 500)))
    return edit


# the main finger of the switch placed at 45 degrees, inside the ring and
# beyond it
def test_finger_placed_at_45_degrees(tmp_path):
    inside, outside = switch_cell(), switch_cell()
    for cell, x in ((inside, 2.1), (outside, 5.0)):
        cell.remove("diff", 1.6, 0.5, 2.35, 1.34)
        cell.remove("poly", 1.9, 0.37, 2.05, 1.47)
        cell.edits.append(turned_finger(x))
    assert findings(inside.write(tmp_path, "inside"), outside.write(tmp_path, "outside")) == (1, [
        "outside: nfet channel at (4.406, 0.500)-(5.106, 1.200) lies in no closed p ring",
    ])


def bottom_wire(width):
    def edit(layout, top):
        wire = db.Path([db.Point(-290, -145), db.Point(3290, -145)], dbu(width))
        top.shapes(layout.layer(*LAYERS["metal1"])).insert(wire)
    return edit


# the bottom metal1 strap as a flush-ended path, at the ring's width and
# narrower than a cut
def test_strap_drawn_as_a_path(tmp_path):
    cells = []
    for name, width in (("wire", 0.29), ("thin_wire", 0.1)):
        cell = guardring_cell()
        cell.remove("metal1", -0.29, -0.29, 3.29, 0)
        cell.edits.append(bottom_wire(width))
        cells.append(cell.write(tmp_path, name))
    assert findings(*cells) == (1, [
        "thin_wire: %s: bottom side: the metal1 strap is cut over (-0.145, -0.230)-(3.145, -0.195)" % RING,
        "thin_wire: %s: bottom side: the metal1 strap is cut over (-0.145, -0.095)-(3.145, -0.060)" % RING,
        "thin_wire: %s: left side: the metal1 strap is cut over (-0.230, -0.095)-(-0.060, 0.000)" % RING,
        "thin_wire: %s: right side: the metal1 strap is cut over (3.060, -0.095)-(3.230, 0.000)" % RING,
    ])


def test_ring_drawn_as_one_polygon_with_a_slit(tmp_path):
    cell = guardring_cell()
    cell.shapes = [(layer, box) for layer, box in cell.shapes if layer != "tap"]
    outline = [(-290, -290), (-290, 1000), (0, 1000), (0, 0), (3000, 0), (3000, 2000), (0, 2000), (0, 1000),
               (-290, 1000), (-290, 2290), (3290, 2290), (3290, -290)]

    # raw, so that KLayout keeps the slit's two edges
    def edit(layout, top):
        ring = db.Polygon([db.Point(x, y) for x, y in outline], True)
        top.shapes(layout.layer(*LAYERS["tap"])).insert(ring)
    cell.edits.append(edit)
    path = cell.write(tmp_path, "slit")

    layout = db.Layout()
    layout.read(path[0])
    taps = list(layout.top_cell().shapes(layout.find_layer(*LAYERS["tap"])).each())
    assert len(taps) == 1 and taps[0].polygon.holes() == 0
    assert findings(path) == (0, [])


def test_placement_of_a_missing_structure(tmp_path):
    cell = guardring_cell()

    def edit(layout, top):
        absent = layout.create_cell("absent")
        top.insert(db.CellInstArray(absent.cell_index(), db.Trans()))
        absent.ghost_cell = True
    cell.edits.append(edit)
    path = cell.write(tmp_path, "orphan")
    status, lines = findings(path)
    assert status == 2
    assert len(lines) == 1 and lines[0].startswith("error: %s: " % path[0]) and "absent" in lines[0]


# counts from the cell's LVS netlist

def schematic_cell(name, cards):
    cell = switch_cell()
    cell.generator = "schematic"
    cell.params = ".subckt %s D S G GD B\n%s\n.ends\n" % (name, "\n".join(cards))
    return cell


SWITCH_CARDS = [
    "XMS D G S B sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1",
    "XMDD D GD D B sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1",
    "XMDS S GD S B sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1",
    "+ m=1",
]


def test_schematic_counts_a_switch_with_its_dummies(tmp_path):
    assert findings(schematic_cell("sch", SWITCH_CARDS).write(tmp_path, "sch")) == (0, [])


def test_a_shorted_finger_on_its_own_body_is_no_dummy(tmp_path):
    cards = SWITCH_CARDS[:2] + ["XMDS S GD S S sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1"]
    assert findings(schematic_cell("cap", cards).write(tmp_path, "cap")) == (1, [
        "cap: dummy fingers of a switch: 2 listed, 1 from the schematic",
    ])


def test_fingers_and_multipliers_count(tmp_path):
    cards = ["XMS D G S B sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=2 m=1"] + SWITCH_CARDS[1:]
    assert findings(schematic_cell("fingers", cards).write(tmp_path, "fingers")) == (1, [
        "fingers: dummy fingers of a switch: 1 drawn beside 2 active, 2 from the schematic "
        "(fingers with drain on source and body on another net)",
    ])


@pytest.mark.parametrize("cards, message", [
    (None, "no subcircuit named bad"),
    (["XMS D G S sky130_fd_pr__nfet_01v8 L=0.15 W=0.84"], "XMS is a MOSFET without four nets"),
    (["XMS D G S B sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 m=two"], "XMS has an m, mf or nf that is not a number"),
])
def test_a_bad_schematic_is_refused(tmp_path, cards, message):
    cell = schematic_cell("other" if cards is None else "bad", cards or SWITCH_CARDS)
    status, lines = findings(cell.write(tmp_path, "bad"))
    assert status == 2
    assert len(lines) == 1 and lines[0].startswith("error: ") and message in lines[0]


def test_a_missing_schematic_is_refused(tmp_path):
    gds, _, params = schematic_cell("gone", SWITCH_CARDS).write(tmp_path, "gone")
    os.remove(params)
    status, lines = findings([gds, "schematic", params])
    assert status == 2 and "no readable schematic netlist" in lines[0]


def subcell_label(text):
    def edit(layout, top):
        sub = layout.create_cell("sub")
        sub.shapes(layout.layer(*LAYERS["metal3"])).insert(db.Box(dbu(3.2), dbu(3.2), dbu(3.8), dbu(3.8)))
        sub.shapes(layout.layer(LAYERS["metal3"][0], LABEL)).insert(
            db.Text(text, db.Trans(db.Vector(dbu(3.5), dbu(3.5)))))
        top.insert(db.CellInstArray(sub.cell_index(), db.Trans()))
    return edit


def test_a_subcell_port_label_does_not_rename_a_labelled_net(tmp_path):
    cell = mimarray_cell()
    cell.edits.append(subcell_label("B"))
    assert findings(cell.write(tmp_path, "sublabel")) == (0, [])


def test_a_net_named_only_in_a_subcell_takes_that_name(tmp_path):
    cell = mimarray_cell()
    cell.labels = []
    cell.edits.append(subcell_label("VSS"))
    assert findings(cell.write(tmp_path, "subname")) == (0, [])


def test_a_second_label_in_the_top_cell_is_a_short(tmp_path):
    cell = mimarray_cell()
    cell.label("metal3", 3.5, 3.5, "B")
    assert findings(cell.write(tmp_path, "toplabel")) == (1, [
        "toplabel: %s: the metal2 shield under it is on B and VSS, not on VSS alone" % UNIT,
    ])
