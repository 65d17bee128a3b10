import importlib.util
import os
import random
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "study", "fault_draw.py")

spec = importlib.util.spec_from_file_location("fault_draw", SCRIPT)
fault_draw = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fault_draw)

FEATURES = """# a ring, a dummy finger and a shielded MIM unit
ring p 0.000 0.000 6.000 5.000 0.290
dummy switch 2.000 2.000 2.150 2.420
shield metal2 VSS 7.500 0.500 9.500 2.500
"""


def write_cell(folder, name="switch_demo"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)

    def put(layer, *box):
        top.shapes(layout.layer(*fault_draw.LAYERS[layer])).insert(db.DBox(*box))

    # ring in four strips, cuts on a 0.5 um pitch
    for layer in ("tap", "psdm", "li", "metal1"):
        put(layer, 0, 0, 6, 0.29)
        put(layer, 0, 4.71, 6, 5)
        put(layer, 0, 0.29, 0.29, 4.71)
        put(layer, 5.71, 0.29, 6, 4.71)
    for cut in ("licon", "mcon"):
        for step in range(11):
            x = 0.5 + 0.5 * step
            put(cut, x, 0.06, x + 0.17, 0.23)
            put(cut, x, 4.77, x + 0.17, 4.94)
        for step in range(8):
            y = 0.7 + 0.5 * step
            put(cut, 0.06, y, 0.23, y + 0.17)
            put(cut, 5.77, y, 5.94, y + 0.17)

    # dummy finger in a subcell, placed twice
    finger = layout.create_cell("finger")
    finger.shapes(layout.layer(*fault_draw.LAYERS["poly"])).insert(db.DBox(0, -0.13, 0.15, 0.55))
    finger.shapes(layout.layer(*fault_draw.LAYERS["diff"])).insert(db.DBox(-0.3, 0, 0.45, 0.42))
    top.insert(db.DCellInstArray(finger.cell_index(), db.DTrans(db.DVector(2, 2))))
    top.insert(db.DCellInstArray(finger.cell_index(), db.DTrans(db.DVector(3.5, 2))))

    # shield tied to a VSS plate by via2 along its lower edge
    put("metal2", 7, 0, 10, 3)
    put("capm", 7.5, 0.5, 9.5, 2.5)
    put("metal3", 7, 0, 10, 3)
    for step in range(5):
        x = 7.1 + 0.6 * step
        put("via2", x, 0.1, x + 0.2, 0.3)
    top.shapes(layout.layer(70, 5)).insert(db.DText("VSS", 8.5, 0.2))

    os.makedirs(folder, exist_ok=True)
    layout.write(os.path.join(folder, name + ".gds"))
    with open(os.path.join(folder, name + ".features"), "w") as stream:
        stream.write(FEATURES)


def run_draw(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True, cwd=ROOT)


@pytest.fixture
def gds_dir(tmp_path):
    folder = tmp_path / "gds"
    write_cell(str(folder))
    return str(folder)


def listing(faults):
    return [(fault.index, fault.cell, fault.kind, fault.what,
             [(action.operation, action.layer, action.box.to_s()) for action in fault.actions])
            for fault in faults]


def test_same_seed_same_faults(gds_dir):
    first = fault_draw.plan(fault_draw.read_cells(gds_dir, ["switch_demo"]), 20261221, 30)
    again = fault_draw.plan(fault_draw.read_cells(gds_dir, ["switch_demo"]), 20261221, 30)
    other = fault_draw.plan(fault_draw.read_cells(gds_dir, ["switch_demo"]), 7, 30)
    assert listing(first) == listing(again)
    assert listing(first) != listing(other)
    assert {fault.kind for fault in first} == set(fault_draw.KINDS)


def shape_count(layout, action):
    top = layout.top_cell()
    index = layout.find_layer(*fault_draw.LAYERS[action.layer])
    if index is None:
        return 0
    count = 0
    for shape in top.shapes(index).each_overlapping(action.box):
        if shape.is_text():
            continue
        if action.operation == "delete":
            count += action.box.contains(shape.bbox().p1) and action.box.contains(shape.bbox().p2)
        else:
            count += not (db.Region(shape.polygon) & db.Region(action.box)).is_empty()
    return count


@pytest.mark.parametrize("kind", fault_draw.KINDS)
def test_planting_removes_shapes(gds_dir, tmp_path, kind):
    cell = fault_draw.read_cells(gds_dir, ["switch_demo"])["switch_demo"]
    seen = set()
    for seed in range(16):
        what, actions = fault_draw.PLANNERS[kind][1](random.Random(seed), cell)
        assert actions
        copy = fault_draw.plant(cell, actions, str(tmp_path / "copy" / str(seed)))
        planted = db.Layout()
        planted.read(copy)
        assert [c.name for c in planted.top_cells()] == ["switch_demo"]
        assert planted.top_cell().child_instances() == 0
        for action in actions:
            assert shape_count(cell.layout, action) > 0, what
            assert shape_count(planted, action) == 0, what
        seen.add(" ".join(word for word in what.split() if word.isalpha())[:40])
    assert len(seen) > 1


def test_flattened_copy_keeps_the_other_finger(gds_dir, tmp_path):
    cell = fault_draw.read_cells(gds_dir, ["switch_demo"])["switch_demo"]
    box = db.Box(2000, 2000, 2150, 2420)
    copy = fault_draw.plant(cell, [fault_draw.Action("erase", "poly", box)], str(tmp_path / "copy"))
    planted = db.Layout()
    planted.read(copy)
    poly = db.Region(planted.top_cell().shapes(planted.find_layer(66, 20)))
    assert (poly & db.Region(box)).is_empty()
    assert (poly & db.Region(db.Box(3500, 2000, 3650, 2420))).area() == 150 * 420


@pytest.mark.parametrize("arguments, message", [
    (["--seed", "1", "--cell", "ccpair_demo"], "no such layout"),
    (["--seed", "1", "--cell", "inverter"], "unknown cell 'inverter'"),
    (["--seed", "abc"], "seed must be a whole number"),
    (["--seed", "-3"], "seed must be a whole number"),
    (["--seed", "1", "--count", "0"], "count must be a whole number"),
])
def test_bad_input_stops(gds_dir, tmp_path, arguments, message):
    result = run_draw(*arguments, "--gds-dir", gds_dir, "--work", str(tmp_path / "work"))
    assert result.returncode == 2
    assert message in result.stderr
    assert not (tmp_path / "work" / "report.txt").exists()


FINDS_PLANTED = ("import sys, os; planted = os.path.basename(os.path.dirname(sys.argv[1])).isdigit(); "
                 "print('switch_demo: ring p open' if planted else 'switch_demo: 0 findings'); "
                 "sys.exit(1 if planted else 0)")


@pytest.mark.parametrize("program, verdict", [
    ("raise RuntimeError('check failed')", "error"),
    ("raise SystemExit(1)", "error"),
    ("pass", "error"),
    ("print('error: cannot read'); raise SystemExit(2)", "error"),
    ("print('switch_demo: ring p open'); raise SystemExit(1)", "error"),
    (FINDS_PLANTED, "caught"),
])
def test_check_outcomes(gds_dir, tmp_path, program, verdict):
    check = f"{sys.executable} -c \"{program}\" {{gds}}"
    work = tmp_path / "work"
    result = run_draw("--seed", "3", "--count", "4", "--cell", "switch_demo", "--gds-dir", gds_dir,
                      "--work", str(work), "--check", check)
    assert result.returncode == 0, result.stderr
    rows = (work / "report.txt").read_text().split("\n")[1:5]
    assert [row.split("\t")[5] for row in rows] == [verdict] * 4
    assert sorted(os.listdir(work)) == ["001", "002", "003", "004", "report.txt", "unplanted"]
    assert sorted(os.listdir(work / "002")) == ["switch_demo.features", "switch_demo.gds"]


FINDS_NOTHING = "print('switch_demo: 0 findings')"


@pytest.mark.parametrize("program, status", [(FINDS_PLANTED, 0), (FINDS_NOTHING, 1)])
def test_replayed_fault_is_a_case(gds_dir, tmp_path, program, status):
    check = f"{sys.executable} -c \"{program}\" {{gds}}"
    work = tmp_path / "work"
    result = run_draw("--seed", "3", "--count", "4", "--fault", "3", "--cell", "switch_demo",
                      "--gds-dir", gds_dir, "--work", str(work), "--check", check)
    assert result.returncode == status, result.stderr
    assert sorted(os.listdir(work)) == ["003", "report.txt", "unplanted"]


def test_replayed_fault_outside_the_draw_stops(gds_dir, tmp_path):
    result = run_draw("--seed", "3", "--count", "4", "--fault", "5", "--cell", "switch_demo",
                      "--gds-dir", gds_dir, "--work", str(tmp_path / "work"))
    assert result.returncode == 2
    assert "has no fault 5" in result.stderr
