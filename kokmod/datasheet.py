"""The datasheet's table of rows against corners, from the values that a sign-off run leaves."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt_27C_1v80", "ss_m40C_1v62", "ff_85C_1v98")
SOURCES = {"sndr": "model", "logic": "RTL", "flow": "routed logic"}
NETLISTS = {"layout": "extracted"}
END = "<!-- end of table -->"


def begin(config):
    return f"<!-- table of {config}, written by kokmod/datasheet.py -->"


# INPUTS

def rows_of(config):
    """Every [[spec]] of a configuration and the files it includes, in order."""
    config = Path(config)
    data = tomllib.loads(config.read_text())
    rows = []
    include = data.get("include")
    if include:
        rows += rows_of(config.parent.parent / include)
    return rows + list(data.get("spec", []))


def read_values(path):
    """{row: [(where, value, netlist)]} from a run's values.csv."""
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise ValueError(f"{path}: unexpected header {reader.fieldnames}")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}: unreadable value in {line}") from None
            found.setdefault(line["row"], []).append((line["where"], value, line["netlist"]))
    if not found:
        raise ValueError(f"{path}: no values")
    return found


# FIGURES

def worst(row, values):
    """The value furthest toward the limit, and its margin (negative when missed)."""
    if "min" in row and "max" in row:
        margins = [min(value - row["min"], row["max"] - value) for value in values]
    elif "min" in row:
        margins = [value - row["min"] for value in values]
    elif "max" in row:
        margins = [row["max"] - value for value in values]
    else:
        raise ValueError(f"row {row['name']} has no limit")
    index = min(range(len(values)), key=lambda k: margins[k])
    return values[index], margins[index]


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    return f"≥ {row['min']:g}{unit}" if "min" in row else f"≤ {row['max']:g}{unit}"


def cell(row, entries):
    if not entries:
        return ""
    value, _ = worst(row, [value for _, value, _ in entries])
    text = f"{value:.4g}"
    if len(entries) > 1:
        text += f" (worst of {len(entries)})"
    return text


def source(row, entries):
    bench = row["figure"].split(".")[0]
    if bench in SOURCES:
        return SOURCES[bench]
    kinds = sorted({NETLISTS.get(netlist, netlist) for _, _, netlist in entries})
    return ", ".join(kinds) if kinds else ""


def table(rows, values, run):
    lines = ["| Row | Limit | tt_27C_1v80 | ss_m40C_1v62 | ff_85C_1v98 | Margin | From |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        if row.get("statistic"):
            continue
        entries = values.get(row["name"], [])
        by_corner = [[entry for entry in entries if entry[0].split()[0] == corner] for corner in CORNERS]
        if entries:
            _, margin = worst(row, [value for _, value, _ in entries])
            margin_text = f"{margin:+.4g}" + (" (missed)" if margin < 0 else "")
        else:
            margin_text = "no figure"
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        lines.append(f"| {name} | {limit_text(row)} | " + " | ".join(cell(row, group) for group in by_corner)
                     + f" | {margin_text} | {source(row, entries)} |")
    lines.append("")
    lines.append(f"Values from {run}. Each cell is the worst value at that corner over its inputs, "
                 "temperatures and seeds; the margin is the worst over all corners.")
    return "\n".join(lines)


def replace_table(text, new, config):
    pattern = re.compile(re.escape(begin(config)) + r".*?" + re.escape(END), re.S)
    if not pattern.search(text):
        raise ValueError(f"the datasheet has no table markers for {config}")
    return pattern.sub(lambda _: f"{begin(config)}\n{new}\n{END}", text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a sign-off run")
    parser.add_argument("run", help="the run that made the values, as the datasheet names it")
    parser.add_argument("--config", default="signoff/kokmod.toml")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    args = parser.parse_args(argv)
    text = table(rows_of(args.config), read_values(args.values), args.run)
    path = Path(args.datasheet)
    path.write_text(replace_table(path.read_text(), text, args.config))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, ValueError, OSError) as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        sys.exit(1)
