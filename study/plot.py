"""Offset sigma against sampling capacitance, from the tables of study/sweep.tcl."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

MONTE_CARLO_CORNERS = ["ss_cold", "tt", "ff_hot"]
MODEL_ONLY_CORNERS = ["ss_hot", "ff_cold"]
DOCUMENT_KNEE_FF = 40.0


def read_table(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"plot: {path} has no rows")
    return rows


def number(row, key, path):
    try:
        return float(row[key])
    except (KeyError, ValueError):
        raise SystemExit(f"plot: {path}: cannot read {key} in {row}")


def model_curves(rows, corner, path):
    curves = {"capacitance": [], "mismatch": [], "total": [], "ktc": [], "width": []}
    for row in rows:
        if row["corner"] != corner or row["form"] != "boost" or row["width_um"] == "":
            continue
        curves["capacitance"].append(number(row, "capacitance_ff", path))
        curves["mismatch"].append(number(row, "mismatch_mv", path))
        curves["total"].append(number(row, "total_mv", path))
        curves["ktc"].append(number(row, "ktc_mv", path))
        curves["width"].append(number(row, "width_um", path))
    if not curves["capacitance"]:
        raise SystemExit(f"plot: {path} has no solved point at {corner}")
    return curves


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: python3 study/plot.py STUDY_FOLDER OUTPUT.png")
    folder, output = Path(arguments[0]), Path(arguments[1])
    model_path = folder / "model.csv"
    carlo_path = folder / "montecarlo.csv"
    model = read_table(model_path)
    carlo = read_table(carlo_path)
    knees = {row["corner"]: row for row in read_table(folder / "knees.csv")}
    summary = (folder / "summary.txt").read_text()
    chosen = float(summary.split("chosen hold capacitance:")[1].split()[0])

    figure, axes = plt.subplots(2, 3, figsize=(15, 9), sharex=True)
    panels = axes.flatten()
    for panel, corner in zip(panels, MONTE_CARLO_CORNERS + MODEL_ONLY_CORNERS):
        curves = model_curves(model, corner, model_path)
        panel.loglog(curves["capacitance"], curves["mismatch"], "b-", label="model, mismatch terms")
        panel.loglog(curves["capacitance"], curves["total"], "b--", label="model, with kT/C")
        panel.loglog(curves["capacitance"], curves["ktc"], "g:", label="kT/C")
        points = [row for row in carlo if row["corner"] == corner and row["sigma_mv"] != ""]
        if corner in MONTE_CARLO_CORNERS:
            if not points:
                raise SystemExit(f"plot: {carlo_path} has no Monte Carlo point at {corner}")
            panel.loglog([number(row, "capacitance_ff", carlo_path) for row in points],
                         [number(row, "sigma_mv", carlo_path) for row in points],
                         "ro", label="Monte Carlo, 40 pairs")
        panel.axvline(DOCUMENT_KNEE_FF, color="grey", linestyle=":", label="document's knee, 40 fF")
        panel.axvline(chosen, color="k", linewidth=0.8, label=f"chosen, {chosen:g} fF")
        if corner in MONTE_CARLO_CORNERS:
            knee = knees[corner]
            panel.set_title(f"{corner}: knee {float(knee['model_knee_ff']):.0f} fF in the model, "
                            f"{float(knee['montecarlo_knee_ff']):.0f} fF in the Monte Carlo")
        else:
            panel.set_title(f"{corner} (model only)")
        panel.set_ylabel("differential offset sigma (mV)")
        panel.grid(True, which="both", alpha=0.3)
    panels[0].legend(fontsize=8)

    widths = panels[5]
    for corner in MONTE_CARLO_CORNERS + MODEL_ONLY_CORNERS:
        curves = model_curves(model, corner, model_path)
        widths.loglog(curves["capacitance"], curves["width"], label=corner)
    widths.set_title("switch width for 1 GHz")
    widths.set_ylabel("width (um)")
    widths.grid(True, which="both", alpha=0.3)
    widths.legend(fontsize=8)
    for panel in axes[1]:
        panel.set_xlabel("sampling capacitance, nominal MIM (fF)")

    figure.tight_layout()
    figure.savefig(output, dpi=80, metadata={"Software": "study/plot.py from the tables of make study"})


if __name__ == "__main__":
    main(sys.argv[1:])
