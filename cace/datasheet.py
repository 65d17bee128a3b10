#!/usr/bin/env python3
"""Writes build/datasheet/datasheet.md from the last CACE run, and fails on any row that has no figure."""
import os
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parent.parent

# specification row, CACE parameter, CACE result, column of the data file, scale to the row's unit, digits
ROWS = [
    ("bandwidth", "track", "bw", 0, 1e-9, 3),
    ("offset", "offset", "vos_sigma", None, 1e3, 3),
    ("thd", "thd", "thd", 0, 1, 1),
    ("droop", "droop", "droop", 0, 1e3, 4),
    ("stress", "stress", "stress", 0, 1, 3),
    ("area", "area", "area", None, 1, 0),
    ("supply_current", "thd", "idd", 1, 1e6, 2),
    ("step_memory", "droop", "step_memory", 1, 1e3, 4),
    ("body_forward", "stress", "body_forward", 1, 1, 3),
    ("body_forward_p", "stress", "body_forward_p", 2, 1, 3),
    ("droop_switched", "droop", "droop_switched", 2, 1e3, 4),
]
PLOTS = [("bandwidth_vs_corner", "Tracking bandwidth"), ("thd_vs_corner", "THD"),
         ("droop_vs_corner", "Droop"), ("supply_current_vs_corner", "Supply current"),
         ("offset_samples", "Offset of the 40 mismatch samples at tt")]


def specification():
    rows = {}
    for name in ("sampler.limits.toml", "sampler.toml"):
        for spec in tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", []):
            rows[spec["name"]] = spec
    corners = tomllib.loads((ROOT / "signoff" / "sampler.limits.toml").read_text())["corner"]
    return rows, corners


def data_row(path):
    words = path.read_text().split()
    return [float(word) for word in words]


# figures of one parameter by corner, read from CACE's own run folders
def figures(run, parameter, template):
    found = {}
    folder = run / "parameters" / parameter
    for path in sorted(folder.glob("run_*")):
        if not (path / "conditions.yaml").is_file():
            continue
        corner = yaml.safe_load((path / "conditions.yaml").read_text())["corner"]
        index = int(path.name.split("_")[1])
        data = path / f"{template}_{index}.data"
        if data.is_file():
            found[corner] = data_row(data)
    return found


def offset_samples(run):
    values = []
    for path in sorted((run / "parameters" / "offset").glob("run_*/run_*")):
        data = path / "offset_0.data"
        if data.is_file():
            values += data_row(data)
    return values


def limit(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return " and ".join(parts) + f" {spec['unit']}"


def verdict(spec, values):
    if any(value is None for value in values):
        return "no figure"
    good = all((("min" not in spec) or value >= spec["min"]) and (("max" not in spec) or value <= spec["max"])
               for value in values)
    if good:
        return "met"
    return "missed (stretch)" if spec.get("stretch") else "missed"


def main(run, out, seconds, jobs):
    run, out = Path(run), Path(out)
    specs, corners = specification()
    names = [corner["name"] for corner in corners]
    missing = []
    table = []

    by_parameter = {parameter: figures(run, parameter, parameter) for parameter in ("track", "thd", "droop", "stress")}
    samples = offset_samples(run)
    for row, parameter, result, column, scale, digits in ROWS:
        spec = specs[row]
        cells = []
        if row == "area":
            table.append([row, limit(spec)] + ["not drawn"] * len(names) + ["open, no layout"])
            continue
        if row == "offset":
            if len(samples) != spec["samples"]:
                missing.append(f"offset: {len(samples)} of {spec['samples']} samples")
                values = [None]
            else:
                values = [statistics.stdev(samples) * scale]
            cells = [f"{values[0]:.{digits}f}" if values[0] is not None else "none"] + [""] * (len(names) - 1)
        else:
            values = []
            for corner in names:
                row_values = by_parameter[parameter].get(corner)
                if row_values is None or len(row_values) <= column:
                    missing.append(f"{row} at {corner}")
                    values.append(None)
                    cells.append("none")
                else:
                    values.append(row_values[column] * scale)
                    cells.append(f"{values[-1]:.{digits}f}")
        table.append([row, limit(spec)] + cells + [verdict(spec, values)])

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    version = subprocess.run([sys.executable, "-c", "import cace; print(cace.__version__)"],
                             capture_output=True, text=True).stdout.strip()
    lines = [
        "# sampler datasheet",
        "",
        f"The differential bootstrapped track-and-hold `sampler` at schematic level, characterized by CACE {version} "
        f"over the corners of signoff/sampler.limits.toml. Every figure below comes from CACE run {run.name} "
        f"(build/cace/runs) at commit {commit}, which took {seconds} s of wall time with {jobs} simulations at a time.",
        "",
        "## Corners",
        "",
        "| corner | process | VDD (V) | temperature (C) | resistors and capacitors |",
        "| --- | --- | --- | --- | --- |",
    ]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | "
                     f"{corner.get('res', 'typical')} |")
    parameters = corners[0]["params"]
    lines += ["", "Every corner drives the block with " + ", ".join(f"{name} = {value:g}" for name, value in parameters.items())
              + " (SI units).", "", "## Results", "",
              "| row | limit | " + " | ".join(names) + " | status |",
              "| --- | --- | " + " | ".join("---" for _ in names) + " | --- |"]
    for entry in table:
        lines.append("| " + " | ".join(entry) + " |")
    lines += ["", "The offset is the sample standard deviation of 40 mismatch samples at tt, with seeds 1 to 40.", ""]

    lines += ["## Plots", ""]
    # CACE writes its plots beside its own summary in the same folder
    for name, title in PLOTS:
        if not (out / "sampler" / "schematic" / f"{name}.png").is_file():
            missing.append(f"plot {name}")
            continue
        lines += [f"![{title}](sampler/schematic/{name}.png)", ""]

    lines += [(ROOT / "cace" / "notes.md").read_text().rstrip(), ""]
    out.mkdir(parents=True, exist_ok=True)
    (out / "datasheet.md").write_text("\n".join(lines))
    print(f"datasheet: {out / 'datasheet.md'}")
    for line in lines[lines.index("## Results"):lines.index("## Plots")]:
        print(line)
    if missing:
        print("datasheet: no figure for " + ", ".join(missing), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: datasheet.py RUN OUT SECONDS JOBS")
    sys.exit(main(*sys.argv[1:]))
