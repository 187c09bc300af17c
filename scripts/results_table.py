#!/usr/bin/env python3
"""Print the results table of the README from the values of a sign-off run."""

import argparse
import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ["tt", "slow", "fast"]


def rows_of(config):
    data = tomllib.loads(Path(config).read_text())
    rows = []
    include = data.get("include")
    if include:
        rows += rows_of(include)
    return rows + data.get("spec", [])


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        text = f">= {row['min']:g}{unit}"
    else:
        text = f"<= {row['max']:g}{unit}"
    return text + (" (stretch)" if row.get("stretch") else "")


def source(row):
    # signoff's netlist column says "schematic" for every row of a models configuration, so the
    # source comes from the bench; the view of a transistor figure is its column's
    bench, _, figure = row["figure"].partition(".")
    if bench == "logic":
        return "RTL in Icarus"
    if bench == "flow":
        return "OpenROAD flow"
    if bench == "model" and figure.startswith("err_"):
        return "model against transistors"
    if bench == "model" and figure.startswith("il_"):
        return "model into the averaged buck"
    return "transistors, view of the column"


def cell(row, values):
    if not values:
        return ""
    low, high = min(values), max(values)
    if "min" in row and "max" in row:
        return f"{low:.4g}" if f"{low:.4g}" == f"{high:.4g}" else f"{low:.4g} to {high:.4g}"
    return f"{high:.4g}" if "max" in row else f"{low:.4g}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", help="configuration, such as signoff/himslope.toml")
    parser.add_argument("values", nargs="+", metavar="VIEW=CSV",
                        help="a view's name and the spec/values.csv of its sign-off run, such as schematic=build/...")
    args = parser.parse_args(argv)

    views = []
    try:
        rows = rows_of(args.config)
        for item in args.values:
            view, separator, path = item.partition("=")
            if not separator or not view or not path:
                print(f"error: expected VIEW=CSV, got {item}", file=sys.stderr)
                return 1
            with open(path, newline="") as handle:
                views.append((view, list(csv.DictReader(handle))))
    except (OSError, tomllib.TOMLDecodeError, csv.Error) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    found = defaultdict(lambda: defaultdict(lambda: defaultdict(list)))
    for view, records in views:
        for record in records:
            corner = record["where"].split()[0].rstrip(",")
            found[view][record["row"]][corner].append(float(record["value"]))

    heads = [f"{view} {corner}" for view, _ in views for corner in CORNERS]
    print("| Row | Limit | " + " | ".join(heads) + " | Source |")
    print("|---|---|" + "---|" * len(heads) + "---|")
    for row in rows:
        name = row["name"]
        cells = [cell(row, found[view][name][corner]) for view, _ in views for corner in CORNERS]
        if not any(cells):
            cells = ["no figure"] + [""] * (len(cells) - 1)
        print(f"| {name} | {limit_text(row)} | " + " | ".join(cells) + f" | {source(row)} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
