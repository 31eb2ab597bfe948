#!/usr/bin/env python3
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
START = "<!-- results: written by doc/results.py from a signoff run's spec/values.csv -->"
END = "<!-- end of results -->"


def rows():
    """Every row of the configuration, locked and own, in file order."""
    found = []
    for path in (ROOT / "signoff" / "escort.limits.toml", ROOT / "signoff" / "escort.toml"):
        with open(path, "rb") as handle:
            found += tomllib.load(handle).get("spec", [])
    return found


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if "unit" in row else "")


def values(path):
    """(row, corner) -> worst-first list of printed values."""
    found = {}
    with open(path) as handle:
        for record in csv.DictReader(handle):
            # mismatch samples print as "tt sample 3" and count at their corner
            corner = record["where"].split()[0]
            found.setdefault((record["row"], corner), []).append(float(record["value"]))
    return found


def pending():
    keys = set()
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.startswith("escort:spec:"):
            keys.add(line.split()[0].split(":")[2])
    return keys


def cell(row, numbers):
    if not numbers:
        return ""
    worst = max(numbers) if "max" in row and "min" not in row else min(numbers)
    if len(numbers) > 1 and max(numbers) != min(numbers):
        return f"{min(numbers):g} to {max(numbers):g}"
    return f"{worst:g}"


def met(row, numbers):
    return all(("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
               for value in numbers)


def table(found):
    open_rows = pending()
    lines = ["| row | limit | tt | ss | ff | status |", "|---|---|---|---|---|---|"]
    for row in rows():
        corners = ("tt",) if "samples" in row else row.get("corners", CORNERS)
        cells = [cell(row, found.get((row["name"], corner), [])) if corner in corners else "" for corner in CORNERS]
        measured = [found.get((row["name"], corner), []) for corner in corners]
        if row.get("stretch"):
            status = "stretch, gates nothing"
        elif all(measured) and all(met(row, numbers) for numbers in measured):
            status = "met"
        else:
            status = "open, in pending" if row["name"] in open_rows else "missed"
        lines.append(f"| {row['name']} | {limit(row)} | {' | '.join(cells)} | {status} |")
    return "\n".join(lines)


def main():
    if len(sys.argv) != 2:
        print("usage: results.py build/signoff/escort/spec/values.csv", file=sys.stderr)
        return 2
    readme = ROOT / "README.md"
    text = readme.read_text()
    if START not in text or END not in text:
        print("README.md has no results markers", file=sys.stderr)
        return 1
    head, rest = text.split(START, 1)
    _, tail = rest.split(END, 1)
    readme.write_text(f"{head}{START}\n{table(values(sys.argv[1]))}\n{END}{tail}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
