#!/usr/bin/env python3
# usage: fault_draw.py --seed N [--count K] [--work DIR] [--gds-dir DIR] [--cell CELL ...] [--check COMMAND]

import argparse
import math
import os
import random
import re
import shlex
import shutil
import subprocess
import sys
from dataclasses import dataclass, field

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

DEMOS = ["switch_demo", "mimarray_demo", "guardring_demo", "resstring_demo", "pnparray_demo", "ccpair_demo"]
KINDS = ["ring tap", "ring contacts", "dummy", "shield"]
DEFAULT_CHECK = "/usr/bin/python3 check/layout.py --cell {gds} {generator} {params}"
GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "metal1": (68, 20), "via1": (68, 44),
    "metal2": (69, 20), "via2": (69, 44), "metal3": (70, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20),
}
LABEL_PURPOSES = (5, 16)

# the cuts below and above each shield layer
TIES = {"metal1": ("mcon", "via1"), "metal2": ("via1", "via2")}

DUMMY_LAYERS = {
    "centroid": ("dummy finger of a centroid pair", ("poly", "diff")),
    "switch": ("dummy finger of a switch", ("poly", "diff")),
    "resistor": ("dummy resistor", ("poly", "polyres")),
}


class DrawError(Exception):
    pass


@dataclass
class Ring:
    type: str
    box: db.Box
    width: int


@dataclass
class Dummy:
    of: str
    box: db.Box


@dataclass
class Shield:
    layer: str
    net: str
    box: db.Box


@dataclass
class Action:
    operation: str
    layer: str
    box: db.Box


@dataclass
class Fault:
    index: int
    cell: str
    kind: str
    what: str
    actions: list = field(default_factory=list)


@dataclass
class Outcome:
    status: str
    verdict: str
    line: str


class Cell:
    def __init__(self, path):
        self.path = path
        self.name = os.path.splitext(os.path.basename(path))[0]
        self.features_path = os.path.splitext(path)[0] + ".features"
        if not os.path.isfile(path):
            raise DrawError(f"{path}: no such layout; make layout draws the demos")
        if not os.path.isfile(self.features_path):
            raise DrawError(f"{self.features_path}: no feature list beside the layout")

        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise DrawError(f"{path}: cannot read the layout ({error})") from None
        top = self.layout.cell(self.name)
        if top is None:
            raise DrawError(f"{path}: no top cell named {self.name}")
        self.layout.flatten(top.cell_index(), -1, True)
        self.top = top
        self.dbu = self.layout.dbu
        self.step = round(GRID / self.dbu)
        self.rings, self.dummies, self.shields = read_features(self.features_path, self.dbu)

    def region(self, layer):
        index = self.layout.find_layer(*LAYERS[layer])
        if index is None:
            return db.Region()
        return db.Region(self.top.shapes(index))

    def labels(self, layer):
        number = LAYERS[layer][0]
        texts = []
        for purpose in LABEL_PURPOSES:
            index = self.layout.find_layer(number, purpose)
            if index is not None:
                texts.extend(shape.text for shape in self.top.shapes(index).each() if shape.is_text())
        return texts

    def um(self, value):
        return f"{value * self.dbu:.3f}"

    def place(self, box):
        return f"({self.um(box.left)}, {self.um(box.bottom)})-({self.um(box.right)}, {self.um(box.top)})"


def read_features(path, dbu):
    rings, dummies, shields = [], [], []
    with open(path, encoding="utf-8", errors="replace") as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            try:
                if words[0] == "ring":
                    values = [round(float(word) / dbu) for word in words[2:7]]
                    rings.append(Ring(words[1], db.Box(*values[:4]), values[4]))
                elif words[0] == "dummy":
                    values = [round(float(word) / dbu) for word in words[2:6]]
                    dummies.append(Dummy(words[1], db.Box(*values)))
                elif words[0] == "shield":
                    values = [round(float(word) / dbu) for word in words[3:7]]
                    shields.append(Shield(words[1], words[2], db.Box(*values)))
                else:
                    raise ValueError
            except (ValueError, IndexError, TypeError):
                raise DrawError(f"{path}:{number}: cannot read '{line.strip()}'") from None
    return rings, dummies, shields


def log_steps(rng, largest):
    # spread over decades, so that single grid steps are drawn as often as whole sides
    if largest <= 1:
        return 1
    return min(largest, max(1, round(math.exp(rng.uniform(0.0, math.log(largest))))))


def ring_sides(ring):
    box, width = ring.box, ring.width
    return [
        ("bottom", db.Box(box.left, box.bottom, box.right, box.bottom + width), True),
        ("top", db.Box(box.left, box.top - width, box.right, box.top), True),
        ("left", db.Box(box.left, box.bottom, box.left + width, box.top), False),
        ("right", db.Box(box.right - width, box.bottom, box.right, box.top), False),
    ]


def along(box, horizontal):
    return (box.left, box.right) if horizontal else (box.bottom, box.top)


def span(band, horizontal, low, high):
    if horizontal:
        return db.Box(low, band.bottom, high, band.top)
    return db.Box(band.left, low, band.right, high)


def overlaps(region, box):
    return not (region & db.Region(box)).is_empty()


def slot(rng, cell, band, horizontal):
    low, high = along(band, horizontal)
    steps = (high - low) // cell.step
    width = log_steps(rng, steps)
    start = low + rng.randint(0, steps - width) * cell.step
    return span(band, horizontal, start, start + width * cell.step)


def ring_name(cell, ring):
    return f"ring {ring.type} {cell.place(ring.box)}"


def cuts_along(cell, layer, band, horizontal):
    found = []
    for polygon in cell.region(layer).each():
        box = polygon.bbox()
        if band.contains(box.center()):
            found.append(box)
    return sorted(found, key=lambda box: (box.center().x, box.center().y) if horizontal
                  else (box.center().y, box.center().x))


def bounding(boxes):
    total = db.Box()
    for box in boxes:
        total += box
    return total


# ring tap

def tap_sides(cell):
    tap = cell.region("tap")
    return [(ring, side, band, horizontal) for ring in cell.rings
            for side, band, horizontal in ring_sides(ring) if overlaps(tap, band)]


def plan_tap(rng, cell):
    ring, side, band, horizontal = rng.choice(tap_sides(cell))
    box = slot(rng, cell, band, horizontal)
    implant = "psdm" if ring.type == "p" else "nsdm"
    extras = [None, implant] + (["nwell"] if ring.type == "n" else [])
    extra = rng.choice(extras)
    layers = ["tap"] + ([extra] if extra and overlaps(cell.region(extra), box) else [])
    low, high = along(box, horizontal)
    what = (f"{cell.um(high - low)} um slot across the {side} side of {ring_name(cell, ring)}: "
            f"{' and '.join(layers)} erased over {cell.place(box)}")
    return what, [Action("erase", layer, box) for layer in layers]


# ring contacts and straps

def contact_options(cell, band, horizontal):
    options = []
    licon = cuts_along(cell, "licon", band, horizontal)
    mcon = cuts_along(cell, "mcon", band, horizontal)
    if licon:
        options.append("licon")
    if mcon:
        options.append("mcon")
    if licon and mcon:
        options.append("licon and mcon")
    for strap in ("li", "metal1"):
        if overlaps(cell.region(strap), band):
            options.append(f"{strap} strap")
    return options


def contact_sides(cell):
    found = []
    for ring in cell.rings:
        for side, band, horizontal in ring_sides(ring):
            options = contact_options(cell, band, horizontal)
            if options:
                found.append((ring, side, band, horizontal, options))
    return found


def plan_contacts(rng, cell):
    ring, side, band, horizontal, options = rng.choice(contact_sides(cell))
    option = rng.choice(options)
    where = f"the {side} side of {ring_name(cell, ring)}"

    if option.endswith("strap"):
        layer = option.split()[0]
        box = slot(rng, cell, band, horizontal)
        low, high = along(box, horizontal)
        what = f"{layer} strap cut {cell.um(high - low)} um wide across {where}, over {cell.place(box)}"
        return what, [Action("erase", layer, box)]

    first = option.split()[0]
    cuts = cuts_along(cell, first, band, horizontal)
    count = rng.randint(1, len(cuts))
    start = rng.randint(0, len(cuts) - count)
    run = cuts[start:start + count]
    box = bounding(run)
    actions = [Action("delete", first, box)]
    parts = [f"{count} of {len(cuts)} {first}"]
    if option == "licon and mcon":
        low, high = along(box, horizontal)
        stacked = [cut for cut in cuts_along(cell, "mcon", band, horizontal)
                   if low <= along(cut, horizontal)[0] and along(cut, horizontal)[1] <= high]
        if stacked:
            actions.append(Action("delete", "mcon", bounding(stacked)))
            parts.append(f"{len(stacked)} mcon")
            box = bounding([box, bounding(stacked)])
    what = f"{' and '.join(parts)} cuts removed along {where}, over {cell.place(box)}"
    return what, actions


# dummy

def dummy_layers(cell, dummy):
    return [layer for layer in DUMMY_LAYERS[dummy.of][1] if overlaps(cell.region(layer), dummy.box)]


def plan_dummy(rng, cell):
    dummy = rng.choice([dummy for dummy in cell.dummies if dummy_layers(cell, dummy)])
    name = DUMMY_LAYERS[dummy.of][0]
    layer = rng.choice(dummy_layers(cell, dummy))
    mode = rng.choice(["remove", "shrink"])
    box = dummy.box
    center = box.center()
    where = f"{name} at ({cell.um(center.x)}, {cell.um(center.y)})"

    edge = rng.choice(["left", "right", "bottom", "top"])
    extent = (box.width() if edge in ("left", "right") else box.height()) // cell.step
    if mode == "remove" or extent < 2:
        return f"{layer} of the {where} removed over {cell.place(box)}", [Action("erase", layer, box)]

    depth = log_steps(rng, extent - 1) * cell.step
    cut = {
        "left": db.Box(box.left, box.bottom, box.left + depth, box.top),
        "right": db.Box(box.right - depth, box.bottom, box.right, box.top),
        "bottom": db.Box(box.left, box.bottom, box.right, box.bottom + depth),
        "top": db.Box(box.left, box.top - depth, box.right, box.top),
    }[edge]
    what = f"{layer} of the {where} shrunk {cell.um(depth)} um from its {edge} edge, erased over {cell.place(cut)}"
    return what, [Action("erase", layer, cut)]


# shield

def shield_units(cell):
    return [shield for shield in cell.shields
            if shield.layer in TIES and overlaps(cell.region(shield.layer), shield.box)]


def tie_cuts(cell, shield, area):
    found = []
    for cut in TIES[shield.layer]:
        for polygon in cell.region(cut).interacting(area).each():
            found.append(Action("delete", cut, polygon.bbox()))
    return found


def moat_limit(cell, shield):
    limit = round(0.2 / cell.dbu)
    for other in cell.shields:
        if other is shield:
            continue
        gap_x = max(other.box.left - shield.box.right, shield.box.left - other.box.right)
        gap_y = max(other.box.bottom - shield.box.top, shield.box.bottom - other.box.top)
        limit = min(limit, max(gap_x, gap_y))
    return limit // cell.step


def plan_shield(rng, cell):
    shield = rng.choice(shield_units(cell))
    layer = shield.layer
    unit = shield.box
    where = f"the {layer} shield under MIM unit {cell.place(unit)}"
    piece = cell.region(layer).interacting(db.Region(unit))
    labelled = any(piece.interacting(db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))).count()
                   for text in cell.labels(layer) if text.string == shield.net)
    limit = moat_limit(cell, shield)
    modes = ["part"]
    if not labelled and tie_cuts(cell, shield, piece):
        modes.append("ties")
    if not labelled and limit >= 1:
        modes.append("moat")
    mode = rng.choice(modes)

    if mode == "part":
        width = log_steps(rng, unit.width() // cell.step)
        height = log_steps(rng, unit.height() // cell.step)
        left = unit.left + rng.randint(0, unit.width() // cell.step - width) * cell.step
        bottom = unit.bottom + rng.randint(0, unit.height() // cell.step - height) * cell.step
        box = db.Box(left, bottom, left + width * cell.step, bottom + height * cell.step)
        return f"{where} cut away over {cell.place(box)}", [Action("erase", layer, box)]

    if mode == "ties":
        actions = tie_cuts(cell, shield, piece)
        names = sorted({action.layer for action in actions})
        what = (f"{where} left floating: {len(actions)} {' and '.join(names)} cuts removed "
                f"from the shield {cell.place(piece.bbox())}")
        return what, actions

    width = log_steps(rng, limit)
    gap = rng.randint(0, limit - width) * cell.step
    width *= cell.step
    inner = unit.enlarged(gap, gap)
    outer = unit.enlarged(gap + width, gap + width)
    frame = [
        db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        db.Box(outer.left, inner.top, outer.right, outer.top),
        db.Box(outer.left, inner.bottom, inner.left, inner.top),
        db.Box(inner.right, inner.bottom, outer.right, inner.top),
    ]
    actions = [Action("erase", layer, box) for box in frame]
    island = piece & db.Region(inner)
    actions += tie_cuts(cell, shield, island)
    what = (f"{where} left floating: a {cell.um(width)} um moat cut {cell.um(gap)} um outside the unit, "
            f"over {cell.place(outer)}")
    return what, actions


PLANNERS = {
    "ring tap": (tap_sides, plan_tap),
    "ring contacts": (contact_sides, plan_contacts),
    "dummy": (lambda cell: [dummy for dummy in cell.dummies if dummy_layers(cell, dummy)], plan_dummy),
    "shield": (shield_units, plan_shield),
}


def plan(cells, seed, count):
    rng = random.Random(seed)
    holders = {kind: [name for name in sorted(cells) if PLANNERS[kind][0](cells[name])] for kind in KINDS}
    kinds = [kind for kind in KINDS if holders[kind]]
    if not kinds:
        raise DrawError("none of the cells lists a ring, dummy or shield to plant a fault in")

    faults = []
    for index in range(1, count + 1):
        kind = rng.choice(kinds)
        name = rng.choice(holders[kind])
        what, actions = PLANNERS[kind][1](rng, cells[name])
        faults.append(Fault(index, name, kind, what, actions))
    return faults


# planting

def erase(shapes, box):
    cut = db.Region(box)
    for shape in list(shapes.each_overlapping(box)):
        if shape.is_text():
            continue
        whole = db.Region(shape.polygon)
        if (whole & cut).is_empty():
            continue
        rest = whole - cut
        shapes.erase(shape)
        for polygon in rest.each():
            # gds holds no holes, so a piece with one is written as trapezoids
            pieces = polygon.decompose_trapezoids() if polygon.holes() else [polygon]
            for piece in pieces:
                shapes.insert(piece)


def delete(shapes, box):
    for shape in list(shapes.each_overlapping(box)):
        if not shape.is_text() and box.contains(shape.bbox().p1) and box.contains(shape.bbox().p2):
            shapes.erase(shape)


def plant(cell, actions, folder):
    layout = cell.layout.dup()
    top = layout.cell(cell.name)
    for action in actions:
        index = layout.find_layer(*LAYERS[action.layer])
        if index is None:
            continue
        shapes = top.shapes(index)
        if action.operation == "erase":
            erase(shapes, action.box)
        else:
            delete(shapes, action.box)

    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, cell.name + ".gds")
    layout.write(path)
    shutil.copyfile(cell.features_path, os.path.join(folder, cell.name + ".features"))
    return path


# the check

def check_words(template, gds, cell):
    generator = cell[:-len("_demo")] if cell.endswith("_demo") else cell
    values = {"{gds}": gds, "{cell}": cell, "{generator}": generator,
              "{params}": os.path.join(ROOT, "layout", cell + ".params")}
    words = []
    for word in shlex.split(template):
        for key, value in values.items():
            word = word.replace(key, value)
        words.append(word)
    return words


def run_check(template, gds, cell):
    words = check_words(template, gds, cell)
    try:
        result = subprocess.run(words, cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True,
                                text=True, errors="replace")
    except OSError as error:
        return Outcome("-", "error", f"cannot run {words[0]}: {error.strerror}")

    status = str(result.returncode) if result.returncode >= 0 else f"signal {-result.returncode}"
    lines = [line.rstrip() for line in result.stdout.splitlines() if line.strip()]
    errors = [line.rstrip() for line in result.stderr.splitlines() if line.strip()]
    findings = [line for line in lines if line.startswith(cell + ": ")]
    if not lines and not errors:
        return Outcome(status, "error", "no output")
    if result.returncode == 1 and findings:
        return Outcome(status, "caught", findings[0])
    if result.returncode == 0:
        return Outcome(status, "survived", "-")
    notes = [line for line in lines if line.startswith("error")]
    return Outcome(status, "error", (notes or errors[-1:] or lines[-1:])[0])


# the draw

def read_cells(gds_dir, names):
    cells = {}
    for name in names:
        cells[name] = Cell(os.path.join(gds_dir, name + ".gds"))
    return cells


def clear(work):
    if not os.path.isdir(work):
        return
    for entry in os.listdir(work):
        path = os.path.join(work, entry)
        if re.fullmatch(r"\d{3,}|unplanted", entry) and os.path.isdir(path):
            shutil.rmtree(path)


def draw(arguments):
    cells = read_cells(arguments.gds_dir, arguments.cell or DEMOS)
    faults = plan(cells, arguments.seed, arguments.count)
    if arguments.fault:
        missing = sorted(set(arguments.fault) - {fault.index for fault in faults})
        if missing:
            raise DrawError(f"the draw of seed {arguments.seed} and count {arguments.count} has no fault "
                            + ", ".join(str(number) for number in missing))
        faults = [fault for fault in faults if fault.index in arguments.fault]
    work = arguments.work
    clear(work)

    # the unplanted copy of a cell must pass, or a finding on it would pass for a catch
    clean = {}
    for name in sorted({fault.cell for fault in faults}):
        path = plant(cells[name], [], os.path.join(work, "unplanted"))
        clean[name] = run_check(arguments.check, os.path.abspath(path), name)

    width = max(3, len(str(arguments.count)))
    rows = []
    for fault in faults:
        folder = os.path.join(work, f"{fault.index:0{width}d}")
        path = plant(cells[fault.cell], fault.actions, folder)
        outcome = run_check(arguments.check, os.path.abspath(path), fault.cell)
        unplanted = clean[fault.cell]
        if unplanted.verdict != "survived":
            outcome.verdict = "error"
            outcome.line = f"the unplanted copy is not clean (exit {unplanted.status}, {unplanted.line})"
        rows.append((fault, outcome))
        print(f"{fault.index:0{width}d} {fault.cell} {fault.kind}: {outcome.verdict}", flush=True)

    report = os.path.join(work, "report.txt")
    with open(report, "w", encoding="utf-8") as stream:
        stream.write(summary_text(arguments, rows, clean, width))
    print(f"report in {report}")

    # a replayed fault is a test case, which passes only when it is caught
    if arguments.fault and any(outcome.verdict != "caught" for _, outcome in rows):
        return 1
    return 0


def summary_text(arguments, rows, clean, width):
    lines = ["\t".join(["fault", "cell", "kind", "planted", "exit", "verdict", "first finding"])]
    for fault, outcome in rows:
        lines.append("\t".join([f"{fault.index:0{width}d}", fault.cell, fault.kind, fault.what,
                                outcome.status, outcome.verdict, outcome.line]))

    counts = {verdict: sum(1 for _, outcome in rows if outcome.verdict == verdict)
              for verdict in ("caught", "survived", "error")}
    lines.append("")
    lines.append(f"seed {arguments.seed}, count {arguments.count}: {counts['caught']} caught, "
                 f"{counts['survived']} survived, {counts['error']} errors")
    lines.append(f"check: {arguments.check}")
    for name, outcome in sorted(clean.items()):
        lines.append(f"unplanted {name}: exit {outcome.status}, {outcome.verdict if outcome.verdict != 'survived' else 'clean'}")
    for verdict in ("survived", "error"):
        listed = [(fault, outcome) for fault, outcome in rows if outcome.verdict == verdict]
        if listed:
            lines.append(f"{verdict}:")
            lines.extend(f"  {fault.index:0{width}d} {fault.cell} {fault.kind}: {fault.what}" for fault, _ in listed)
    return "\n".join(lines) + "\n"


def seed_value(text):
    if not re.fullmatch(r"\d+", text.strip()):
        raise argparse.ArgumentTypeError(f"the seed must be a whole number from 0 up, not '{text}'")
    return int(text)


def count_value(text):
    if not re.fullmatch(r"\d+", text.strip()) or int(text) < 1:
        raise argparse.ArgumentTypeError(f"the count must be a whole number from 1 up, not '{text}'")
    return int(text)


def main(argv):
    parser = argparse.ArgumentParser(prog="fault_draw.py",
                                     description="plant layout faults one at a time and score the layout check")
    parser.add_argument("--seed", type=seed_value, required=True)
    parser.add_argument("--count", type=count_value, default=24)
    parser.add_argument("--work", default="build/fault-draw")
    parser.add_argument("--gds-dir", default="build/gds")
    parser.add_argument("--cell", action="append", help="a demo cell to draw from, all six by default")
    parser.add_argument("--fault", type=count_value, action="append",
                        help="plant only this numbered fault of the draw, and exit with 1 unless it is caught")
    parser.add_argument("--check", default=DEFAULT_CHECK,
                        help="the check command; {gds}, {cell}, {generator} and {params} are filled in")
    arguments = parser.parse_args(argv)

    for name in arguments.cell or []:
        if name not in DEMOS:
            parser.exit(2, f"fault_draw.py: unknown cell '{name}'; the demos are {', '.join(DEMOS)}\n")
    try:
        return draw(arguments)
    except DrawError as error:
        print(f"fault_draw.py: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
