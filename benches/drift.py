#!/usr/bin/env python3
"""Trim drift: one mismatch sample, calibrated at one end of the range and tripped at the other."""
import os
import re
import subprocess
import sys
from pathlib import Path

DECK = Path(__file__).with_name("drift.sp")

# Calibration end, then measurement end: temperature (C) and supply (V)
RUNS = {
    "cold_to_hot": ((0, 1.08), (70, 1.32)),
    "hot_to_cold": ((70, 1.32), (0, 1.08)),
}
FIGURES = ("trim_found", "drift_pct", "untrimmed_cold_pct")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PLACEHOLDER = re.compile(r"@[A-Z_]+@")
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector", re.I | re.M)


def deck(header, netlist, calibrate, measure):
    """The whole deck for one run. The header's own temperature goes, since .control sets it."""
    body = DECK.read_text().split("\n", 1)[1]
    fills = (("BENCHES", DECK.parent), ("CALIBRATE_TEMP", calibrate[0]), ("CALIBRATE_SUPPLY", calibrate[1]),
             ("MEASURE_TEMP", measure[0]), ("MEASURE_SUPPLY", measure[1]))
    for name, value in fills:
        body = body.replace(f"@{name}@", str(value))
    if PLACEHOLDER.search(body):
        raise ValueError(f"{DECK.name} holds a placeholder that nothing fills")
    header = "\n".join(line for line in header.split("\n") if not line.lower().startswith(".temp"))
    return f"* trim drift\n{header}\n.include {netlist}\n{body}\n.end\n"


def figures(log):
    """The run's figures; a failed simulation or a missing figure raises."""
    if failure := FAILURE.search(log):
        raise ValueError(f"ngspice failed: {failure.group(0).strip()}")
    found = {}
    for name in FIGURES:
        match = re.search(rf"(?m)^{name}\s*=\s*({NUMBER})\s*$", log)
        if not match:
            raise ValueError(f"ngspice printed no {name}")
        found[name] = float(match.group(1))
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    for name, (calibrate, measure) in RUNS.items():
        path = folder / f"drift_{name}.sp"
        path.write_text(deck(header, netlist, calibrate, measure))
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        path.with_suffix(".log").write_text(log)
        if done.returncode:
            raise SystemExit(f"error: ngspice exited {done.returncode} in {path}")
        try:
            found = figures(log)
        except ValueError as error:
            raise SystemExit(f"error: {error} in {path}") from None
        print(f"{name}_pct = {found['drift_pct']:.4f}")
        print(f"{name}_trim = {found['trim_found']:.0f}")
        print(f"{name}_untrimmed_cold_pct = {found['untrimmed_cold_pct']:.4f}")


if __name__ == "__main__":
    sys.exit(main())
