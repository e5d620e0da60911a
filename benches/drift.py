#!/usr/bin/env python3
"""Trim drift: one mismatch sample, calibrated at each end of the range and tripped at the other."""
import os
import re
import subprocess
import sys
from pathlib import Path

DECK = Path(__file__).with_name("drift.sp")

# Ends of the range: temperature (C) and supply (V)
COLD = (0, 1.08)
HOT = (70, 1.32)
FIGURES = ("cold_to_hot_trim", "cold_to_hot_pct", "hot_to_cold_trim", "hot_to_cold_pct")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PLACEHOLDER = re.compile(r"@[A-Z_]+@")
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector", re.I | re.M)


def deck(header, netlist, cold, hot):
    """The whole deck. The header's own temperature goes, since .control sets it."""
    body = DECK.read_text().split("\n", 1)[1]
    fills = (("BENCHES", DECK.parent), ("COLD_TEMP", cold[0]), ("COLD_SUPPLY", cold[1]),
             ("HOT_TEMP", hot[0]), ("HOT_SUPPLY", hot[1]))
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
    path = folder / "drift.sp"
    path.write_text(deck(header, netlist, COLD, HOT))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    path.with_suffix(".log").write_text(log)
    if done.returncode:
        raise SystemExit(f"error: ngspice exited {done.returncode} in {path}")
    try:
        found = figures(log)
    except ValueError as error:
        raise SystemExit(f"error: {error} in {path}") from None
    for name in ("cold_to_hot", "hot_to_cold"):
        print(f"{name}_pct = {found[name + '_pct']:.4f}")
        print(f"{name}_trim = {found[name + '_trim']:.0f}")


if __name__ == "__main__":
    sys.exit(main())
