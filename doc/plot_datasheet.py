"""Draws the datasheet's S11 and test-mode plots from the folder of a whole signoff run:
python3 doc/plot_datasheet.py [build/signoff/rapmix]"""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure.common import db20, load  # noqa: E402
from measure.s11 import EMF  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
SIZE = (5.0, 3.2)
DPI = 110


def s11_plot(run, target):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = load(run / "spec" / "s11" / corner / "s11.txt", "frequency")
        reflection = 2 * table.complex(table.vectors()[0]) / EMF - 1
        axes.plot(table.axis / 1e9, [db20(abs(value)) for value in reflection], label=corner)
    axes.axhline(-9, color="black", linewidth=0.8, linestyle="--", label="limit")
    axes.set_xlabel("RF frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    axes.set_title("RF S11, extracted core, s11 bench", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)
    plt.close(figure)


def testmode_plot(run, target):
    errors = {}
    with open(run / "spec" / "values.csv", newline="") as stream:
        for row in csv.DictReader(stream):
            if row["row"] in ("testmode", "testmode_mismatch"):
                where = row["where"].split()
                errors.setdefault(where[0], []).append((row["row"], float(row["value"])))
    if not errors:
        raise SystemExit(f"plot_datasheet: {run}/spec/values.csv has no test-mode rows")

    figure, axes = plt.subplots(figsize=SIZE)
    for position, corner in enumerate(CORNERS):
        nominal = [value for name, value in errors.get(corner, []) if name == "testmode"]
        samples = [value for name, value in errors.get(corner, []) if name == "testmode_mismatch"]
        if not nominal:
            raise SystemExit(f"plot_datasheet: no testmode row at {corner}")
        axes.plot([position] * len(samples), samples, "o", color="tab:blue", markersize=3,
                  label="mismatch sample" if position == 0 else None)
        axes.plot([position], nominal, "D", color="tab:red", markersize=5, label="nominal" if position == 0 else None)
    for limit in (-1.5, 1.5):
        axes.axhline(limit, color="black", linewidth=0.8, linestyle="--")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("prediction error (dB)")
    axes.set_title("Test-mode prediction error, testmode bench and sample deck", fontsize=9)
    axes.grid(True, axis="y", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)
    plt.close(figure)


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/rapmix")
    if not (run / "spec").is_dir():
        raise SystemExit(f"plot_datasheet: {run} holds no spec folder, run make signoff first")
    s11_plot(run, Path("doc") / "s11.png")
    testmode_plot(run, Path("doc") / "testmode_error.png")


if __name__ == "__main__":
    main()
