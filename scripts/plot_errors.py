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

    # timing within 5%, supply figures within 10%; the floors of 2 ps, 2 fJ and 1 uA are not drawn
    pages = {
        "holdout": (["delay fall", "delay rise", "transition fall", "transition rise"], 5, (2, 2)),
        "supply": (["crowbar_energy fall", "crowbar_energy rise", "crowbar_peak fall", "crowbar_peak rise",
                    "cycle_energy both"], 10, (2, 3)),
    }
    out.mkdir(parents=True, exist_ok=True)
    for cell, groups in sorted(errors.items()):
        for page, (names, limit, shape) in pages.items():
            figure, axes = plt.subplots(*shape, figsize=(4.5 * shape[1], 6), sharey=False)
            for axis in list(axes.flat)[len(names):]:
                axis.set_visible(False)
            for axis, name in zip(axes.flat, names):
                for layer, colour in zip(layers, ("tab:blue", "tab:orange")):
                    values = groups.get(name, {}).get(layer, [])
                    if not values:
                        sys.exit(f"{source}: {cell} has no {layer} rows for {name}")
                    axis.hist(values, bins=40, color=colour, alpha=0.6, label=f"{layer}, {len(values)} points")
                axis.axvline(-limit, color="tab:red", linestyle="--")
                axis.axvline(limit, color="tab:red", linestyle="--")
                axis.set_title(name.replace("_", " "))
                axis.set_xlabel("model against ngspice, %")
                axis.legend(fontsize="small")
            figure.suptitle(f"{cell}: hold-out errors, calibrated answer and core alone")
            figure.tight_layout()
            target = out / f"{page}_{cell}.png"
            figure.savefig(target, dpi=100)
            plt.close(figure)
            print(target)


if __name__ == "__main__":
    main()
