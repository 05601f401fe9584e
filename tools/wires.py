"""Each row's figure and margin at the two wire loads: python3 tools/wires.py BEFORE.csv AFTER.csv"""
import argparse
import csv
import math
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "gusedge.limits.toml"


def limits(path=LIMITS):
    with open(path, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return {row["name"]: row for row in rows}


def read_values(path):
    """values.csv of a signoff run: {(row, where): (value, unit)}; '#' lines name the run.

    A row that was not measured has an empty value and is kept as None."""
    source, values = [], {}
    lines = pathlib.Path(path).read_text().splitlines()
    body = [line for line in lines if not line.startswith("#")]
    source = [line.lstrip("# ").strip() for line in lines if line.startswith("#")]
    reader = csv.DictReader(body)
    if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
        raise ValueError(f"{path}: not a signoff values.csv (columns row, where, value, unit)")
    for entry in reader:
        text = entry["value"].strip()
        value = None if text == "" else float(text)
        if value is not None and not math.isfinite(value):
            raise ValueError(f"{path}: {entry['row']} at {entry['where']} is {text}")
        values[entry["row"], entry["where"]] = (value, entry["unit"])
    if not values:
        raise ValueError(f"{path}: no rows")
    return values, source


def margin(row, value):
    """Distance from the nearer limit in the row's unit, positive when the limit is met."""
    if value is None:
        return None
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    if not sides:
        raise ValueError(f"row {row['name']} has no limit")
    return min(sides)


def compare(before, after, rows):
    """One line per (row, where) found in either run, in the limits file's order."""
    lines = []
    keys = list(dict.fromkeys(list(before) + list(after)))
    for name, row in rows.items():
        for key in [key for key in keys if key[0] == name]:
            old = before.get(key, (None, ""))[0]
            new = after.get(key, (None, ""))[0]
            old_margin, new_margin = margin(row, old), margin(row, new)
            moved = None if old_margin is None or new_margin is None else new_margin - old_margin
            lines.append({"row": name, "where": key[1], "unit": row.get("unit", ""), "before": old, "after": new,
                          "margin_before": old_margin, "margin_after": new_margin, "moved": moved,
                          "stretch": bool(row.get("stretch"))})
    unknown = sorted({key[0] for key in keys} - set(rows))
    if unknown:
        raise ValueError(f"rows not in the limits file: {', '.join(unknown)}")
    return lines


def shown(value):
    return "not measured" if value is None else f"{value:.4g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def report(lines, rows, before_source, after_source, between=None):
    out = ["# Wire loads doubled", "",
           "Written by tools/wires.py from two signoff runs' values.csv. Every wire load is 0.15 fF in the",
           "first and 0.30 fF in the second. A margin is the distance to the nearer limit in the row's unit,",
           "positive where the row is met.", "",
           f"- 0.15 fF: {'; '.join(before_source) or 'run not named'}",
           f"- 0.30 fF: {'; '.join(after_source) or 'run not named'}", ""]
    if between:
        out += [f"Other changes between the two runs: {between}", ""]
    out += ["| Row | Where | Limit | 0.15 fF | 0.30 fF | Margin at 0.15 fF | Margin at 0.30 fF | Move |",
            "|---|---|---|---|---|---|---|---|"]
    for line in lines:
        row = rows[line["row"]]
        name = line["row"] + (" (stretch)" if line["stretch"] else "")
        out.append(f"| {name} | {line['where']} | {limit_text(row)} | {shown(line['before'])} | {shown(line['after'])}"
                   f" | {shown(line['margin_before'])} | {shown(line['margin_after'])} | "
                   + ("" if line["moved"] is None else f"{line['moved']:+.3g}") + " |")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("before", help="values.csv of the run at 0.15 fF")
    parser.add_argument("after", help="values.csv of the run at 0.30 fF")
    parser.add_argument("--out", default=str(ROOT / "doc" / "wires.md"))
    parser.add_argument("--between", default=None, help="what else changed between the two runs")
    args = parser.parse_args(argv)
    rows = limits()
    before, before_source = read_values(args.before)
    after, after_source = read_values(args.after)
    text = report(compare(before, after, rows), rows, before_source, after_source, args.between)
    pathlib.Path(args.out).write_text(text)
    print(f"{args.out}: {sum(line.startswith('| ') for line in text.splitlines()) - 1} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
