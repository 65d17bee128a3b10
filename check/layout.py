#!/usr/bin/env python3
# usage: layout.py --cell GDS GENERATOR PARAMS [--cell ...]
# GENERATOR may be "schematic", with the cell's LVS netlist in place of PARAMS
# each GDS is read with the CELL.features list beside it

import argparse
import math
import os
import subprocess
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "metal1": (68, 20), "via1": (68, 44), "metal2": (69, 20), "via2": (69, 44),
    "metal3": (70, 20), "via3": (70, 44), "metal4": (71, 20), "via4": (71, 44),
    "metal5": (72, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
}

# cuts and the conductors that they join; a via3 over capm reaches the plate,
# not the metal3 under it
LINKS = [("li", "mcon", "metal1", False), ("metal1", "via1", "metal2", False),
         ("metal2", "via2", "metal3", False), ("metal3", "via3", "metal4", True),
         ("capm", "via3", "metal4", False), ("metal4", "via4", "metal5", False)]
CONDUCTORS = ["li", "metal1", "metal2", "metal3", "metal4", "metal5", "capm"]
LABEL_PURPOSES = (5, 16)

# licon and mcon of a guard ring as the guardring generator draws them, in um:
# single cuts, one pitch apart, the outer ones a cut space from the strip's end
RING_CUT = 0.17
RING_CUT_SPACE = 0.19

ARITY = {"ring": 8, "dummy": 6, "shield": 7}
# each kind of dummy: its name, once and counted, and the layers that draw it
DUMMY_KINDS = {
    "centroid": ("dummy finger of a centroid pair", "dummy fingers of a centroid pair", ("poly", "diff")),
    "switch": ("dummy finger of a switch", "dummy fingers of a switch", ("poly", "diff")),
    "resistor": ("dummy resistor", "dummy resistors", ("poly", "polyres")),
}


class CheckError(Exception):
    pass


def um(value, dbu):
    return "%.3f" % (value * dbu)


def place(box, dbu):
    return "(%s, %s)-(%s, %s)" % (um(box.left, dbu), um(box.bottom, dbu),
                                  um(box.right, dbu), um(box.top, dbu))


def read_features(path, dbu):
    if not os.path.isfile(path) or not os.access(path, os.R_OK):
        raise CheckError("%s: no readable feature list" % path)
    with open(path, encoding="utf-8", errors="replace") as stream:
        lines = stream.read().split("\n")
    features = []
    for number, line in enumerate(lines, 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        words = line.split()
        kind = words[0]
        if kind not in ARITY or len(words) != ARITY[kind]:
            raise CheckError("%s:%d: not a ring, dummy or shield feature: '%s'" % (path, number, line))
        count = 6 if kind == "ring" else 4
        values = []
        for word in words[-count:]:
            try:
                value = float(word)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise CheckError("%s:%d: '%s' is not a coordinate in um" % (path, number, word))
            values.append(round(value / dbu))
        box = db.Box(*values[:4])
        if values[2] <= values[0] or values[3] <= values[1]:
            raise CheckError("%s:%d: the box of '%s' is empty" % (path, number, line))
        if kind == "ring":
            width, pitch = values[4], values[5]
            shortest = round((RING_CUT + RING_CUT_SPACE) / dbu)
            if words[1] not in ("p", "n") or width <= 0 or 2 * width >= min(box.width(), box.height()) \
                    or pitch < shortest:
                raise CheckError("%s:%d: not a ring of type p or n that fits its box, with a contact "
                                 "pitch of at least %.2f um: '%s'" % (path, number, shortest * dbu, line))
            features.append({"kind": "ring", "type": words[1], "box": box, "width": width, "pitch": pitch})
        elif kind == "dummy":
            if words[1] not in DUMMY_KINDS:
                raise CheckError("%s:%d: a dummy of '%s', not of a centroid pair, a switch or a resistor "
                                 "string" % (path, number, words[1]))
            features.append({"kind": "dummy", "of": words[1], "box": box})
        else:
            if words[1] not in ("metal1", "metal2"):
                raise CheckError("%s:%d: shield layer '%s' is not metal1 or metal2" % (path, number, words[1]))
            features.append({"kind": "shield", "layer": words[1], "net": words[2], "box": box})
    return features


def read_counts(generator, params):
    """the generator's checked parameters that the counts need"""
    if not os.path.isfile(params) or not os.access(params, os.R_OK):
        raise CheckError("%s: no readable parameter file" % params)
    script = os.path.join(HERE, "params.tcl")
    try:
        result = subprocess.run(["tclsh", script, generator, params], capture_output=True, text=True)
    except OSError as error:
        raise CheckError("tclsh cannot run, so the parameters of %s cannot be read: %s" % (params, error))
    if result.returncode != 0:
        message = result.stderr.strip() or "tclsh exited with %d" % result.returncode
        raise CheckError("%s: %s" % (params, message))
    values = {}
    for line in result.stdout.splitlines():
        key, _, value = line.partition(" ")
        values[key] = value.split() if key == "rings" else value
    return values


def schematic_counts(path, cell):
    """devices of one subcircuit of an LVS netlist: MOS fingers, the shorted
    fingers whose body is another net (dummies), MIM units, resistors, pnps"""
    if not os.path.isfile(path) or not os.access(path, os.R_OK):
        raise CheckError("%s: no readable schematic netlist" % path)
    with open(path, encoding="utf-8", errors="replace") as stream:
        text = stream.read()
    cards = []
    for line in text.split("\n"):
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            cards.append(line.strip())
    counts = {"channels": 0, "dummies": 0, "plates": 0, "bodies": 0, "emitters": 0}
    inside = False
    found = False
    for number, card in enumerate(cards, 1):
        words = card.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or not head.startswith("x"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        values = {}
        for word in words[1:]:
            key, _, value = word.partition("=")
            if value:
                values[key.lower()] = value
        model = nodes[-1] if nodes else ""
        try:
            multiple = int(float(values.get("m", "1"))) * int(float(values.get("mf", "1")))
            fingers = int(float(values.get("nf", "1")))
        except ValueError:
            raise CheckError("%s: %s has an m, mf or nf that is not a number" % (path, words[0]))
        if "fet" in model:
            if len(nodes) != 5:
                raise CheckError("%s: %s is a MOSFET without four nets" % (path, words[0]))
            drain, gate, source, body = nodes[:4]
            counts["channels"] += fingers * multiple
            if drain == source and body != source:
                counts["dummies"] += fingers * multiple
        elif "cap_mim" in model:
            counts["plates"] += multiple
        elif "res_high_po" in model:
            counts["bodies"] += multiple
        elif "pnp" in model:
            counts["emitters"] += multiple
    if not found:
        raise CheckError("%s: no subcircuit named %s" % (path, cell))
    return counts


def expected(generator, values):
    """the devices, dummies, rings and MIM units that the parameters give"""
    def integer(key):
        try:
            return int(values[key])
        except (KeyError, ValueError):
            raise CheckError("the %s parameters have no whole number %s" % (generator, key))

    want = {"channels": 0, "dummies": {}, "rings": {"p": 0, "n": 0}, "bodies": 0,
            "emitters": 0, "plates": None, "why": {},
            "source": "schematic" if generator == "schematic" else "parameters"}
    if generator == "switch":
        nf = integer("nf")
        want["channels"] = nf + 2
        want["dummies"]["switch"] = 2
        want["why"]["switch"] = "nf %d, one dummy each side" % nf
        want["rings"]["p" if values.get("device") == "nfet_01v8" else "n"] = 1
    elif generator == "ccpair":
        fingers, rows, dummies = integer("fingers"), integer("rows"), integer("dummies")
        want["channels"] = 2 * fingers + 2 * rows * dummies
        want["dummies"]["centroid"] = 2 * rows * dummies
        want["why"]["centroid"] = "fingers %d, rows %d, dummies %d at each row end" % (fingers, rows, dummies)
        want["rings"]["p" if values.get("device") == "nfet_01v8" else "n"] = 1
    elif generator == "resstring":
        segments = integer("segments")
        want["bodies"] = segments + 2
        want["dummies"]["resistor"] = 2
        want["why"]["resistor"] = "segments %d, one dummy each end" % segments
        want["rings"]["p"] = 1
    elif generator == "mimarray":
        rows, columns, dummies = integer("rows"), integer("columns"), integer("dummies")
        want["plates"] = (rows + 2 * dummies) * (columns + 2 * dummies)
        want["why"]["plates"] = "rows %d, columns %d, dummies %d" % (rows, columns, dummies)
    elif generator == "pnparray":
        want["emitters"] = 9
        want["rings"] = {"n": 9, "p": 1}
    elif generator == "schematic":
        want["channels"] = values["channels"]
        want["dummies"]["switch"] = values["dummies"]
        want["why"]["switch"] = "fingers with drain on source and body on another net"
        want["bodies"] = values["bodies"]
        want["emitters"] = values["emitters"]
        want["plates"] = values["plates"]
        want["why"]["plates"] = "MIM units, m times mf"
        want["rings"] = None
    elif generator == "guardring":
        rings = values.get("rings", [])
        want["channels"] = len(rings)
        for kind in rings:
            want["rings"][kind] += 1
    else:
        raise CheckError("no counts are known for cells of the generator '%s'" % generator)
    return want


class Layout:
    def __init__(self, path):
        if not os.path.isfile(path) or not os.access(path, os.R_OK):
            raise CheckError("%s: no readable layout" % path)
        if os.path.getsize(path) == 0:
            raise CheckError("%s: the layout is empty" % path)
        self.name = os.path.splitext(os.path.basename(path))[0]
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            first = str(error).strip().splitlines()[0] if str(error).strip() else "no reason given"
            raise CheckError("%s: not a GDS stream that can be read (%s)" % (path, first))
        top = self.layout.cell(self.name)
        if top is None:
            raise CheckError("%s: no structure named %s" % (path, self.name))

        # KLayout reads a placed structure that the stream lacks as an empty cell
        for index in top.each_child_cell():
            self.refuse_ghosts(path, top, self.layout.cell(index))
        self.top = top
        self.dbu = self.layout.dbu
        self.whole = {}
        if all(self.region(name).is_empty() for name in LAYERS):
            raise CheckError("%s: %s holds no shapes" % (path, self.name))

    def refuse_ghosts(self, path, parent, child, depth=0):
        if child.is_ghost_cell():
            raise CheckError("%s: %s places %s, which the stream does not hold" % (path, parent.name, child.name))
        if depth < 50:
            for index in child.each_child_cell():
                self.refuse_ghosts(path, child, self.layout.cell(index), depth + 1)

    def index(self, name):
        number, datatype = LAYERS[name]
        return self.layout.find_layer(number, datatype)

    def region(self, name, box=None):
        """a layer flattened, or only the shapes that touch a box"""
        if box is None and name in self.whole:
            return self.whole[name]
        layer = self.index(name)
        if layer is None:
            found = db.Region()
        elif box is None:
            found = db.Region(self.top.begin_shapes_rec(layer))
        else:
            found = db.Region(self.top.begin_shapes_rec_touching(layer, box))
        if box is None:
            self.whole[name] = found
        return found

    def place(self, box):
        return place(box, self.dbu)


# the four sides of a ring: bottom and top run the whole width, left and
# right fill the height between them, as the guardring generator draws them
def ring_sides(box, width):
    return [
        ("bottom", db.Box(box.left, box.bottom, box.right, box.bottom + width), "x"),
        ("top", db.Box(box.left, box.top - width, box.right, box.top), "x"),
        ("left", db.Box(box.left, box.bottom + width, box.left + width, box.top - width), "y"),
        ("right", db.Box(box.right - width, box.bottom + width, box.right, box.top - width), "y"),
    ]


def middle(low, high, grid):
    return (low // grid + high // grid) // 2 * grid


def check_ring(cell, feature):
    findings = []
    box, width, pitch, kind = feature["box"], feature["width"], feature["pitch"], feature["type"]
    dbu = cell.dbu
    grid = max(1, round(0.005 / dbu))
    what = "%s: ring %s %s" % (cell.name, kind, cell.place(box))
    needs = ["tap", "psdm" if kind == "p" else "nsdm"] + (["nwell"] if kind == "n" else [])
    half = round(RING_CUT / 2 / dbu)
    margin = round((RING_CUT_SPACE + RING_CUT / 2) / dbu)
    xm = middle(box.left, box.left + width, grid)
    xn = middle(box.right - width, box.right, grid)
    ym = middle(box.bottom, box.bottom + width, grid)
    yn = middle(box.top - width, box.top, grid)
    bands = {
        "bottom": db.Box(xm, ym - half, xn, ym + half),
        "top": db.Box(xm, yn - half, xn, yn + half),
        "left": db.Box(xm - half, ym, xm + half, yn),
        "right": db.Box(xn - half, ym, xn + half, yn),
    }

    ends = {}
    for side, strip, axis in ring_sides(box, width):
        # tap, implant and well closed
        for layer in needs:
            for piece in (db.Region(strip) - cell.region(layer, strip)).merged().each():
                findings.append("%s: %s side: no %s over %s, so the ring is open"
                                % (what, side, layer, cell.place(piece.bbox())))

        # li and metal1 straps unbroken along the middle of the side
        band = bands[side]
        for layer in ("li", "metal1"):
            for piece in (db.Region(band) - cell.region(layer, band)).merged().each():
                findings.append("%s: %s side: the %s strap is cut over %s"
                                % (what, side, layer, cell.place(piece.bbox())))

        # contacts, measured as runs of missing cuts against the pitch
        start, end = (strip.left, strip.right) if axis == "x" else (strip.bottom, strip.top)
        allowed_end = margin + pitch // 2
        for layer in ("licon", "mcon"):
            centres = []
            for cut in cell.region(layer, strip).merged().each():
                centre = cut.bbox().center()
                if strip.contains(centre):
                    centres.append(centre.x if axis == "x" else centre.y)
            centres.sort()
            if not centres:
                # a side shorter than two cut margins has no room for a cut
                if end - start >= 2 * margin:
                    findings.append("%s: %s side: no %s along the side, so its contact row is missing"
                                    % (what, side, layer))
                continue
            gaps = [(start, centres[0], centres[0] - start - allowed_end)]
            gaps += [(a, b, b - a - pitch) for a, b in zip(centres, centres[1:])]
            gaps.append((centres[-1], end, end - centres[-1] - allowed_end))
            ends[side, layer] = (gaps[0][2], gaps[-1][2])
            for low, high, run in gaps:
                if run > pitch:
                    findings.append("%s: %s side: %s missing from %s = %s to %s um, a run of %s um "
                                    "against a pitch of %s um"
                                    % (what, side, layer, axis, um(low, dbu), um(high, dbu),
                                       um(run, dbu), um(pitch, dbu)))

    # the end runs of two sides add up around their corner
    corners = [("lower left", "bottom", 0, "left", 0), ("lower right", "bottom", 1, "right", 0),
               ("upper left", "top", 0, "left", 1), ("upper right", "top", 1, "right", 1)]
    for layer in ("licon", "mcon"):
        for corner, first, first_end, second, second_end in corners:
            if (first, layer) in ends and (second, layer) in ends:
                run = ends[first, layer][first_end] + ends[second, layer][second_end]
                if run > pitch:
                    findings.append("%s: %s corner: %s missing around the corner, a run of %s um against a "
                                    "pitch of %s um" % (what, corner, layer, um(run, dbu), um(pitch, dbu)))
    return findings


def check_dummies(cell, features):
    findings = []
    for feature in features:
        box = feature["box"]
        what, _, needs = DUMMY_KINDS[feature["of"]]
        where = "(%s, %s)" % (um((box.left + box.right) / 2, cell.dbu), um((box.bottom + box.top) / 2, cell.dbu))
        for layer in needs:
            missing = (db.Region(box) - cell.region(layer, box)).merged()
            if not missing.is_empty():
                first = min((piece.bbox() for piece in missing.each()), key=lambda b: (b.left, b.bottom))
                findings.append("%s: %s at %s: no %s over %s" % (cell.name, what, where, layer, cell.place(first)))
    return findings


class Nets:
    # conductors on neighbouring layers are joined when a cut lies in their
    # overlap, found by a box query on the cut layer, so that the time goes
    # with the conductors traced rather than with the cuts in a via field

    def __init__(self, cell):
        self.cell = cell
        self.scratch = db.Layout()
        self.scratch.dbu = cell.dbu
        self.holder = self.scratch.create_cell("conductors")
        self.polygons = {}
        self.shapes = {}
        for name in CONDUCTORS:
            polygons = list(cell.region(name).merged().each())
            self.polygons[name] = polygons
            shapes = self.holder.shapes(self.scratch.layer(*LAYERS[name]))
            for number, polygon in enumerate(polygons):
                shapes.insert(polygon, self.scratch.properties_id([[1, number]]))
            self.shapes[name] = shapes
        self.component = {}
        self.names = {}
        self.labels = self.read_labels()

    def read_labels(self):
        labels = {}
        for name in CONDUCTORS:
            number = LAYERS[name][0]
            for purpose in LABEL_PURPOSES:
                layer = self.cell.layout.find_layer(number, purpose)
                if layer is None:
                    continue
                iterator = self.cell.top.begin_shapes_rec(layer)
                while not iterator.at_end():
                    shape = iterator.shape()
                    if shape.is_text():
                        point = iterator.trans() * shape.text.trans.disp.to_p()
                        depth = 0 if iterator.cell().cell_index() == self.cell.top.cell_index() else 1
                        for index in self.touching(name, db.Box(point, point)):
                            if self.polygons[name][index].inside(point):
                                labels.setdefault((name, index), set()).add((depth, shape.text_string))
                    iterator.next()
        return labels

    def touching(self, name, box):
        found = []
        for shape in self.shapes[name].each_touching(box):
            found.append(dict(self.scratch.properties(shape.prop_id))[1])
        return found

    def joined(self, overlap, cut):
        """whether a cut lies in the overlap of two conductors"""
        layer = self.cell.index(cut)
        if layer is None or overlap.is_empty():
            return False
        for piece in overlap.each():
            iterator = self.cell.top.begin_shapes_rec_overlapping(layer, piece.bbox())
            while not iterator.at_end():
                shape = iterator.shape()
                polygon = shape.polygon.transformed(iterator.trans())
                if not (db.Region(polygon) & db.Region(piece)).is_empty():
                    return True
                iterator.next()
        return False

    def neighbours(self, name, index):
        polygon = db.Region(self.polygons[name][index])
        found = []
        for below, cut, above, off_plates in LINKS:
            if name not in (below, above):
                continue
            other = above if name == below else below
            for number in self.touching(other, polygon.bbox()):
                overlap = polygon & db.Region(self.polygons[other][number])
                if off_plates:
                    overlap -= self.cell.region("capm", overlap.bbox())
                if self.joined(overlap, cut):
                    found.append((other, number))
        return found

    def net_of(self, name, index):
        """the label texts of the net that holds one conductor"""
        key = (name, index)
        if key not in self.component:
            members = {key}
            waiting = [key]
            while waiting:
                for neighbour in self.neighbours(*waiting.pop()):
                    if neighbour not in members:
                        members.add(neighbour)
                        waiting.append(neighbour)
            # a net is named by the labels of the top cell where it has any,
            # because a subcell's port labels name only its own piece
            found = set()
            for member in members:
                found |= self.labels.get(member, set())
                self.component[member] = key
            top = {text for depth, text in found if depth == 0}
            self.names[key] = top or {text for depth, text in found}
        return self.names[self.component[key]]


def check_shields(cell, features):
    findings = []
    shields = [feature for feature in features if feature["kind"] == "shield"]
    if not shields:
        return findings
    nets = Nets(cell)
    for feature in shields:
        box, layer = feature["box"], feature["layer"]
        what = "%s: MIM unit %s" % (cell.name, cell.place(box))
        missing = (db.Region(box) - cell.region(layer, box)).merged()
        if not missing.is_empty():
            first = min((piece.bbox() for piece in missing.each()), key=lambda b: (b.left, b.bottom))
            findings.append("%s: no %s shield over %s" % (what, layer, cell.place(first)))
            continue
        names = set()
        for index in nets.touching(layer, box):
            if not (db.Region(nets.polygons[layer][index]) & db.Region(box)).is_empty():
                names |= nets.net_of(layer, index)
        if names != {feature["net"]}:
            seen = "on " + " and ".join(sorted(names)) if names else "on no labelled net"
            findings.append("%s: the %s shield under it is %s, not on %s alone" % (what, layer, seen, feature["net"]))
    return findings


def check_plates(cell, features):
    """every MIM plate must be one of the listed units"""
    units = db.Region()
    for feature in features:
        if feature["kind"] == "shield":
            units.insert(feature["box"])
    findings = []
    for plate in cell.region("capm").merged().not_inside(units).each():
        findings.append("%s: MIM plate %s is not a listed unit, so its shield is not known"
                        % (cell.name, cell.place(plate.bbox())))
    return findings


def closed_rings(cell):
    """the openings of every closed tap loop, by type"""
    tap = cell.region("tap")
    nwell = cell.region("nwell")
    loops = {"p": (tap & cell.region("psdm")) - nwell, "n": tap & cell.region("nsdm") & nwell}
    openings = {}
    for kind, region in loops.items():
        found = db.Region()
        for polygon in region.merged().each():
            for hole in range(polygon.holes()):
                found.insert(db.Polygon(list(polygon.each_point_hole(hole))))
        openings[kind] = found
    return openings


def check_enclosure(cell, openings):
    findings = []
    nwell = cell.region("nwell")
    poly = cell.region("poly")
    channels = (poly & cell.region("diff")).merged()
    bodies = (poly & cell.region("polyres")).merged()
    emitters = ((cell.region("diff") & cell.region("psdm")) & nwell).merged().not_interacting(poly)
    groups = [
        ("nfet channel", channels.not_interacting(nwell), "p"),
        ("pfet channel", channels.interacting(nwell), "n"),
        ("res_high_po body", bodies.not_interacting(nwell), "p"),
        ("res_high_po body in an n-well", bodies.interacting(nwell), "n"),
        ("pnp emitter", emitters, "n"),
    ]
    for what, devices, kind in groups:
        for device in devices.not_inside(openings[kind]).each():
            findings.append("%s: %s at %s lies in no closed %s ring" % (cell.name, what, cell.place(device.bbox()), kind))
    return findings, {"channels": channels.count(), "bodies": bodies.count(), "emitters": emitters.count()}


def check_listed_rings(cell, rings, openings):
    """every closed tap loop must be a listed ring, so that its contacts are checked"""
    findings = []
    inner = {"p": set(), "n": set()}
    for ring in rings:
        box, width = ring["box"], ring["width"]
        inner[ring["type"]].add((box.left + width, box.bottom + width, box.right - width, box.top - width))
    for kind, region in openings.items():
        for opening in region.each():
            box = opening.bbox()
            if not opening.is_box() or (box.left, box.bottom, box.right, box.top) not in inner[kind]:
                findings.append("%s: the closed %s tap loop around %s is not a listed ring, so its contacts "
                                "are not checked" % (cell.name, kind, cell.place(box)))
    return findings


def check_counts(cell, want, features, drawn, openings):
    findings = []

    def compare(text, found, wanted, verb="drawn", why=""):
        if found != wanted:
            findings.append("%s: %s: %d %s, %d from the %s%s" % (cell.name, text, found, verb, wanted,
                                                                 want["source"], why))

    # dummies are what is drawn beyond the active devices
    active = want["channels"] - sum(want["dummies"].get(kind, 0) for kind in ("switch", "centroid"))
    for kind in ("switch", "centroid"):
        if kind in want["dummies"]:
            compare(DUMMY_KINDS[kind][1], drawn["channels"] - active, want["dummies"][kind],
                    "drawn beside %d active" % active, " (%s)" % want["why"][kind])
    if "switch" not in want["dummies"] and "centroid" not in want["dummies"]:
        compare("MOS channels", drawn["channels"], want["channels"])
    if "resistor" in want["dummies"]:
        segments = want["bodies"] - want["dummies"]["resistor"]
        compare(DUMMY_KINDS["resistor"][1], drawn["bodies"] - segments, want["dummies"]["resistor"],
                "drawn beside %d segments" % segments, " (%s)" % want["why"]["resistor"])
    else:
        compare("resistor bodies", drawn["bodies"], want["bodies"])
    compare("pnp emitters", drawn["emitters"], want["emitters"])

    for kind in ("p", "n") if want["rings"] is not None else ():
        compare("closed %s rings" % kind, openings[kind].count(), want["rings"][kind])
        listed = sum(1 for feature in features if feature["kind"] == "ring" and feature["type"] == kind)
        compare("%s rings" % kind, listed, want["rings"][kind], "listed")
    for kind, (_, text, _) in DUMMY_KINDS.items():
        listed = sum(1 for feature in features if feature["kind"] == "dummy" and feature["of"] == kind)
        compare(text, listed, want["dummies"].get(kind, 0), "listed")

    plates = want["plates"] if want["plates"] is not None else 0
    why = " (%s)" % want["why"]["plates"] if "plates" in want["why"] else ""
    compare("MIM plates", cell.region("capm").merged().count(), plates, "drawn", why)
    units = sum(1 for feature in features if feature["kind"] == "shield")
    compare("MIM units", units, plates, "listed", why)
    return findings


def check(path, generator, params):
    cell = Layout(path)
    if generator == "schematic":
        values = schematic_counts(params, cell.name)
    else:
        values = read_counts(generator, params)
    want = expected(generator, values)
    features = read_features(os.path.splitext(path)[0] + ".features", cell.dbu)
    rings = [feature for feature in features if feature["kind"] == "ring"]
    dummies = [feature for feature in features if feature["kind"] == "dummy"]

    openings = closed_rings(cell)
    findings = []
    for ring in rings:
        findings += check_ring(cell, ring)
    findings += check_listed_rings(cell, rings, openings)
    enclosure, drawn = check_enclosure(cell, openings)
    findings += enclosure
    findings += check_dummies(cell, dummies)
    findings += check_plates(cell, features)
    findings += check_shields(cell, features)
    findings += check_counts(cell, want, features, drawn, openings)

    shields = len(features) - len(rings) - len(dummies)
    summary = "%s: %d rings, %d dummies, %d MIM units" % (cell.name, len(rings), len(dummies), shields)
    return findings, summary


def main(argv):
    parser = argparse.ArgumentParser(prog="layout.py", description="rings, dummies and shields of drawn cells")
    parser.add_argument("--cell", nargs=3, action="append", metavar=("GDS", "GENERATOR", "PARAMS"), default=[])
    try:
        arguments = parser.parse_args(argv)
    except SystemExit as stop:
        return 2 if stop.code else 0
    if not arguments.cell:
        print("layout check: no layout given", file=sys.stderr)
        return 2

    status = 0
    total = 0
    for path, generator, params in arguments.cell:
        try:
            findings, summary = check(path, generator, params)
        except CheckError as error:
            print("error: %s" % error)
            status = 2
            continue
        for finding in findings:
            print(finding)
        total += len(findings)
        print("%s, %d findings" % (summary, len(findings)))
        if findings and status == 0:
            status = 1
    unread = ", and layouts that could not be read" if status == 2 else ""
    print("layout check: %d findings in %d layouts%s" % (total, len(arguments.cell), unread))
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
