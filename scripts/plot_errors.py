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

    errors = defaultdict(lambda: defaultdict(list))
    for line, row in enumerate(rows, start=2):
        try:
            value = float(row["error_pct"])
        except (KeyError, ValueError):
            sys.exit(f"{source}:{line}: no error_pct")
        if not math.isfinite(value):
            sys.exit(f"{source}:{line}: the model gave no edge at this point")
        errors[row["cell"]][f'{row["figure"]} {row["edge"]}'].append(value)

    out.mkdir(parents=True, exist_ok=True)
    for cell, groups in sorted(errors.items()):
        figure, axes = plt.subplots(2, 2, figsize=(9, 6), sharey=False)
        for axis, name in zip(axes.flat, ["delay fall", "delay rise", "transition fall", "transition rise"]):
            values = groups.get(name, [])
            axis.hist(values, bins=30, color="tab:blue")
            axis.axvline(-5, color="tab:red", linestyle="--")
            axis.axvline(5, color="tab:red", linestyle="--")
            axis.set_title(f"{name}, {len(values)} points")
            axis.set_xlabel("model against ngspice, %")
        figure.suptitle(f"{cell}: hold-out errors of the compact model")
        figure.tight_layout()
        target = out / f"holdout_{cell}.png"
        figure.savefig(target, dpi=100)
        plt.close(figure)
        print(target)


if __name__ == "__main__":
    main()
