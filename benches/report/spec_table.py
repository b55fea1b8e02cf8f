#!/usr/bin/env python3
"""One table of every row that a `signoff sim` run judged: its figure against its limit.

    python3 benches/report/spec_table.py SPECDIR --config FILE [--pending FILE]

SPECDIR is the run's spec/ folder, where signoff leaves table.md (each row's limit, worst value and
verdict, in the words of its `about`) and values.csv (each measured row's name and value, in the same
order). This script judges nothing: the verdicts are signoff's. It names each table line from the
configuration's rows (its `about`, else its name; included files read too), checks that values.csv
agrees on every value, marks the rows that stand in the pending file as NAME:spec:ROW (NAME: the
configuration's `name`, else its file name), and prints one table. Exit status: 0 when every row is met, stretch or pending;
1 when a row is missed (or not measured) and not pending; 2 when an input is missing or garbled.
"""

import argparse
import csv
import math
import os
import re
import sys
import tomllib


class InputError(Exception):
    pass


def read_values(path):
    """values.csv: row,where,value,unit,netlist; one line per row and place."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: missing")
    with open(path, newline="") as fh:
        rows = list(csv.reader(fh))
    if not rows or rows[0][:3] != ["row", "where", "value"]:
        raise InputError(f"{path}: no 'row,where,value' header")
    out = []
    for k, r in enumerate(rows[1:], start=2):
        if len(r) != len(rows[0]):
            raise InputError(f"{path}:{k}: {len(r)} fields, the header has {len(rows[0])}")
        try:
            v = float(r[2])
        except ValueError:
            raise InputError(f"{path}:{k}: not a number: {r[2]}") from None
        out.append({"row": r[0], "where": r[1], "value": v, "unit": r[3]})
    return out


def cells_of(line):
    """The cells of a markdown table line; '\\|' is a pipe inside a cell."""
    parts = re.split(r"(?<!\\)\|", line.strip())
    if len(parts) < 3 or parts[0].strip() or parts[-1].strip():
        raise InputError(f"not a table line: {line.strip()}")
    return [c.strip().replace("\\|", "|") for c in parts[1:-1]]


def read_table(path):
    """table.md: | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: missing")
    lines = [ln for ln in open(path) if ln.strip().startswith("|")]
    if len(lines) < 2:
        raise InputError(f"{path}: no table")
    head = cells_of(lines[0])
    need = ["Row", "Limit", "Worst", "Unit", "Where", "Status"]
    if any(n not in head for n in need):
        raise InputError(f"{path}: header lacks one of {need}")
    out = []
    for k, ln in enumerate(lines[2:], start=3):
        cells = cells_of(ln)
        if len(cells) != len(head):
            raise InputError(f"{path}: table line {k}: {len(cells)} cells, the header has {len(head)}")
        out.append(dict(zip(head, cells)))
    return out


def read_config(path):
    """(configuration name, {row label in table.md: row name}) from a configuration and its includes."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: missing")
    try:
        with open(path, "rb") as fh:
            top = tomllib.load(fh)
    except tomllib.TOMLDecodeError as e:
        raise InputError(f"{path}: {e}") from None
    name = top.get("name", os.path.splitext(os.path.basename(path))[0])
    labels = {}
    todo = [top]
    while todo:
        cfg = todo.pop()
        for spec in cfg.get("spec", []):
            label = spec.get("about", spec["name"])
            if label in labels:
                raise InputError(f"rows {labels[label]} and {spec['name']} share the label '{label}'")
            labels[label] = spec["name"]
        inc = cfg.get("include", [])
        for f in [inc] if isinstance(inc, str) else inc:
            if not os.path.isfile(f):
                raise InputError(f"{f} (included by {path}): missing")
            with open(f, "rb") as fh:
                todo.append(tomllib.load(fh))
    return name, labels


def read_pending(path, config):
    if not path:
        return set()
    if not os.path.isfile(path):
        raise InputError(f"{path}: missing")
    keys = set()
    prefix = f"{config}:spec:"
    for ln in open(path):
        if ln.startswith(prefix):
            keys.add(ln.split()[0][len(prefix):])
    return keys


def join(values, table, labels):
    """Names each table line and checks it against the values.csv lines of its row."""
    by_row = {}
    for v in values:
        by_row.setdefault(v["row"], []).append(v)
    out = []
    seen = set()
    for t in table:
        if t["Row"] not in labels:
            raise InputError(f"table.md row '{t['Row']}' is no row of the configuration")
        name = labels[t["Row"]]
        seen.add(name)
        if t["Worst"] in ("", "-"):
            if name in by_row:
                raise InputError(f"row {name}: values.csv has values, table.md none")
        else:
            try:
                worst = float(t["Worst"])
            except ValueError:
                raise InputError(f"row {name}: worst value '{t['Worst']}' is not a number") from None
            vals = [v["value"] for v in by_row.get(name, [])]
            if not any(math.isclose(worst, v, rel_tol=1e-3, abs_tol=1e-9) for v in vals):
                raise InputError(f"row {name}: table.md's worst {worst} is none of values.csv's {vals}")
        out.append({"row": name, "limit": t["Limit"], "worst": t["Worst"] or "-", "unit": t["Unit"],
                    "where": t["Where"] or "-", "status": t["Status"]})
    extra = set(by_row) - seen
    if extra:
        raise InputError(f"values.csv has rows that table.md lacks: {sorted(extra)}")
    return out


def verdict(line, pending):
    s = line["status"].lower()
    if s.startswith("met"):
        return "met", True
    if "stretch" in s:
        return "stretch, " + line["status"], True
    if line["row"] in pending:
        return line["status"] + " (pending)", True
    return line["status"], False


def render(lines, pending):
    heads = ["row", "limit", "value", "unit", "where", "verdict (signoff's)"]
    body = []
    ok = True
    for ln in lines:
        text, good = verdict(ln, pending)
        ok &= good
        body.append([ln["row"], ln["limit"], ln["worst"], ln["unit"], ln["where"], text])
    w = [max(len(r[i]) for r in body + [heads]) for i in range(len(heads))]
    fmt = lambda r: "| " + " | ".join(c.ljust(w[i]) for i, c in enumerate(r)) + " |"
    out = [fmt(heads), "|" + "|".join("-" * (x + 2) for x in w) + "|"] + [fmt(r) for r in body]
    return "\n".join(out), ok


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("specdir")
    ap.add_argument("--config", required=True, help="the configuration that signoff sim ran")
    ap.add_argument("--pending", default="", help="the pending list (rows NAME:spec:ROW)")
    a = ap.parse_args(argv[1:])
    try:
        name, labels = read_config(a.config)
        lines = join(read_values(os.path.join(a.specdir, "values.csv")),
                     read_table(os.path.join(a.specdir, "table.md")), labels)
        pending = read_pending(a.pending, name)
    except InputError as e:
        print(f"spec_table.py: {e}", file=sys.stderr)
        return 2
    if not lines:
        print("spec_table.py: the run judged no row", file=sys.stderr)
        return 2
    text, ok = render(lines, pending)
    print(text)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
