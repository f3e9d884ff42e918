import csv
import math
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_errors.py ERRORS_CSV OUT_DIR")
    source, out = Path(sys.argv[1]), Path(sys.argv[2])
    rows = list(csv.DictReader(source.open()))
    if not rows:
        sys.exit(f"{source}: no hold-out error rows")

    layers = ("calibrated", "core")
    errors = defaultdict(lambda: defaultdict(lambda: defaultdict(list)))
    for line, row in enumerate(rows, start=2):
        try:
            value = float(row["error_pct"])
        except (KeyError, ValueError):
            sys.exit(f"{source}:{line}: no error_pct")
        if not math.isfinite(value):
            sys.exit(f"{source}:{line}: the model gave no edge at this point")
        if row.get("layer") not in layers:
            sys.exit(f"{source}:{line}: unknown layer {row.get('layer')}")
        errors[row["cell"]][f'{row["figure"]} {row["edge"]}'][row["layer"]].append(value)

    out.mkdir(parents=True, exist_ok=True)
    for cell, groups in sorted(errors.items()):
        figure, axes = plt.subplots(2, 2, figsize=(9, 6), sharey=False)
        for axis, name in zip(axes.flat, ["delay fall", "delay rise", "transition fall", "transition rise"]):
            for layer, colour in zip(layers, ("tab:blue", "tab:orange")):
                values = groups.get(name, {}).get(layer, [])
                if not values:
                    sys.exit(f"{source}: {cell} has no {layer} rows for {name}")
                axis.hist(values, bins=40, color=colour, alpha=0.6, label=f"{layer}, {len(values)} points")
            axis.axvline(-5, color="tab:red", linestyle="--")
            axis.axvline(5, color="tab:red", linestyle="--")
            axis.set_title(name)
            axis.set_xlabel("model against ngspice, %")
            axis.legend(fontsize="small")
        figure.suptitle(f"{cell}: hold-out errors, calibrated answer and core alone")
        figure.tight_layout()
        target = out / f"holdout_{cell}.png"
        figure.savefig(target, dpi=100)
        plt.close(figure)
        print(target)


if __name__ == "__main__":
    main()
