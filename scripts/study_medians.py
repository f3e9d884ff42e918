import csv
import json
import statistics
import sys
from pathlib import Path

FIGURE = "kit_median_error_tt_extracted_pct"
PREFIX = "sky130_fd_sc_hd__"


class Missing(Exception):
    pass


def error_pct(row):
    kit = float(row["kit_ps"])
    return abs(float(row["own_ps"]) - kit) / abs(kit) * 100


def summary(folder):
    # Library median and verdict
    report_path = folder / "report.json"
    if not report_path.is_file():
        raise Missing(f"no {report_path}")
    report = json.loads(report_path.read_text())
    median = report.get("figures", {}).get(FIGURE)
    if median is None:
        raise Missing(f"{report_path} has no figure {FIGURE}")
    items = report.get("checks", {}).get("reference", {}).get("items", [])
    if not items:
        raise Missing(f"{report_path} has no reference item")

    # Cell medians over the entries that signoff compared
    table_path = folder / "reference.tt.csv"
    if not table_path.is_file():
        raise Missing(f"no {table_path}")
    errors = {}
    with table_path.open() as table:
        for row in csv.DictReader(table):
            errors.setdefault(row["cell"].removeprefix(PREFIX), []).append(error_pct(row))
    if not errors:
        raise Missing(f"{table_path} has no entries")
    cells = ", ".join(f"{cell} {statistics.median(values):.2f}%" for cell, values in sorted(errors.items()))
    return f"kit median {median:.3f}% ({items[0]['status']}); {cells}"


def main(folders):
    if not folders:
        sys.exit("study_medians: no study folders given")
    missing = 0
    for folder in map(Path, folders):
        try:
            print(f"{folder.name:6} {summary(folder)}")
        except Missing as problem:
            print(f"{folder.name:6} MISSING: {problem}", file=sys.stderr)
            missing += 1
    if missing:
        sys.exit(f"study_medians: {missing} of {len(folders)} modes have no median")


if __name__ == "__main__":
    main(sys.argv[1:])
