#!/usr/bin/env python3
"""Collects the figures of a `signoff sim` folder into a record for the datasheet."""
import argparse
import csv
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", re.I | re.M)


def figures(log, names):
    """The named figures of one run's log. A figure printed as none stays None; one not printed raises."""
    if failure := FAILURE.search(log):
        raise ValueError(f"the run failed: {failure.group(0).strip()}")
    found = {}
    for name in names:
        match = re.search(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", log)
        if not match:
            raise ValueError(f"no {name} in the log")
        text = match.group(1)
        if text == "none":
            found[name] = None
        elif re.fullmatch(NUMBER, text):
            found[name] = float(text)
        else:
            raise ValueError(f"{name} = {text} is no number")
    return found


def runs(folder, bench):
    """Each run's point (corner and swept values, as signoff names its folder) and its log."""
    logs = sorted(Path(folder, "spec", bench).glob("*/run.log"))
    if not logs:
        raise ValueError(f"no run of {bench} under {folder}")
    return [(log.parent.name, log.read_text(errors="replace")) for log in logs]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the --out folder of signoff sim")
    parser.add_argument("bench")
    parser.add_argument("record", help="CSV to write")
    parser.add_argument("names", nargs="+", help="figures to collect")
    parser.add_argument("--made-by", required=True, help="the command that made the runs")
    args = parser.parse_args(argv)

    rows = []
    for point, log in runs(args.folder, args.bench):
        try:
            found = figures(log, args.names)
        except ValueError as error:
            raise SystemExit(f"error: {args.bench} at {point}: {error}") from None
        rows += [(point, name, "none" if value is None else f"{value:.6g}") for name, value in found.items()]

    with open(args.record, "w", newline="") as out:
        out.write(f"# made by {args.made_by}\n")
        writer = csv.writer(out)
        writer.writerow(("point", "figure", "value"))
        writer.writerows(rows)


if __name__ == "__main__":
    sys.exit(main())
