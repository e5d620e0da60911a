#!/usr/bin/env python3
"""Code sweep record: the whole sensor's threshold at codes 1 to 31 against the model's."""
import argparse
import re
import sys
from pathlib import Path

import hemtrip_model as model
from model_records import bench, write_csv

CODES = range(1, 32)


def transistor_runs(folder):
    """Run log of each code, from the folders that signoff sim names CORNER_code_N.0."""
    runs = {}
    for path in sorted(Path(folder).glob("*_code_*/run.log")):
        match = re.search(r"_code_(\d+)(?:\.0)?$", path.parent.name)
        if match:
            runs[int(match.group(1))] = path
    return runs


def transistor_figures(log):
    """Trip in uA and trim found, or None for either that the run did not print."""
    found = {}
    for name in ("trip_ua", "trim_found"):
        try:
            found[name] = bench.figure(log, name)
        except ValueError:
            found[name] = None
    return found


def rows(runs, parameters):
    """One row a code: transistors, model and their difference; None where a figure is missing."""
    trim = model.calibrate(parameters)
    table = []
    for code in CODES:
        nominal = model.THRESHOLD_STEP * code * 1e6
        found = transistor_figures(runs[code].read_text()) if code in runs else {"trip_ua": None, "trim_found": None}
        try:
            model_ua = 1e6 * model.trip_current(code, trim, parameters)
        except ValueError:
            model_ua = None
        transistors_ua = found["trip_ua"]
        table.append({
            "code": code,
            "transistors_ua": transistors_ua,
            "transistors_error_pct": None if transistors_ua is None else 100 * (transistors_ua / nominal - 1),
            "model_ua": model_ua,
            "model_error_pct": None if model_ua is None else 100 * (model_ua / nominal - 1),
            "model_against_transistors_pct": None if None in (model_ua, transistors_ua)
            else 100 * (model_ua / transistors_ua - 1),
            "trim_transistors": None if found["trim_found"] is None else int(found["trim_found"]),
            "trim_model": trim,
        })
    return table


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", help="folder of the code_sweep runs")
    parser.add_argument("blocks", help="run folder of the model's blocks deck at the same corner")
    parser.add_argument("output", help="CSV to write")
    options = parser.parse_args(arguments)

    blocks_log = Path(options.blocks) / "model_blocks.log"
    try:
        parameters = bench.parameters(bench.points(blocks_log.read_text()))
    except (OSError, ValueError) as error:
        raise SystemExit(f"error: no model parameters from {blocks_log}: {error}") from None
    table = rows(transistor_runs(options.sweep), parameters)
    first_line = ("Made by make code-sweep: threshold at each code after calibration by the logic, whole sensor "
                  "with the extracted core (signoff/records/hemtrip_records.toml, bench code_sweep), against the "
                  "model from its blocks deck, tt")
    write_csv(options.output, first_line, table)
    missing = [str(row["code"]) for row in table if None in (row["transistors_ua"], row["model_ua"])]
    if missing:
        print(f"error: no threshold at codes {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
