#!/usr/bin/env python3
"""Calibration: cycles to CAL_DONE, and the searched trim code against the ideal code of the same circuit."""
import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
SEARCH = BENCHES / "cal_search.sp"
SCAN = BENCHES / "cal_scan.sp"

# Model testbench's deck writer, which inlines the fixture and fills $ROOT
_spec = importlib.util.spec_from_file_location("model_bench", BENCHES / "model.py")
model_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model_bench)

TRIM_BITS = 6
LAST_CODE = (1 << TRIM_BITS) - 1
# Scan timing: after the search and a reset pulse at 66 us, the first code
# 12 us after its release, each sampled 15.5 us after it is presented. Near
# the edge the comparator needs up to about 8 us, so a shorter wait would
# read a code that the copy loses by a hair as a win.
FIRST = 80e-6
STEP = 16e-6
SAMPLE = 15.5e-6
RISE = 2e-9
# Codes each side of the searched one; the check needs the edge within one
WINDOW = 2
# The logic loads the first code about 72.5 us; the fixture takes four quiet
# windows, each ending a clock period before TRIM_I next changes
QUIET_FIRST = 74e-6
QUIET_WINDOWS = ("first", "second", "third", "fourth")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector", re.I | re.M)


def trim_sources(codes):
    """TRIM_I sources that present each code in turn for one step, from FIRST."""
    lines = []
    for bit in reversed(range(TRIM_BITS)):
        points = [(0.0, (codes[0] >> bit) & 1)]
        for index in range(1, len(codes)):
            before, after = (codes[index - 1] >> bit) & 1, (codes[index] >> bit) & 1
            if before != after:
                edge = FIRST + STEP * index
                points += [(edge, before), (edge + RISE, after)]
        text = " ".join(f"{time:.9g} {{{level}*vdd}}" for time, level in points)
        lines.append(f"vtrimi{bit} trimi{bit}_src 0 pwl({text})")
    return "\n".join(lines)


def window(searched):
    """Codes scanned around the searched code, inside the trim's range."""
    return list(range(max(0, searched - WINDOW), min(LAST_CODE, searched + WINDOW) + 1))


def ideal_code(codes, wins):
    """Last code at which the copy still wins, or None where the scan holds no edge from a win to a loss.

    The trim is monotonic, so a scan that starts on a win (or at code 0) and ends
    on a loss (or at the last code) holds the ideal code of a scan of every code.
    """
    if len(codes) != len(wins) or not codes:
        raise ValueError(f"{len(wins)} decisions for {len(codes)} codes")
    if codes != list(range(codes[0], codes[-1] + 1)):
        raise ValueError("the scanned codes are not consecutive")
    if (codes[0] > 0 and not wins[0]) or (codes[-1] < LAST_CODE and wins[-1]):
        return None
    ideal = -1
    for code, copy_wins in zip(codes, wins):
        if copy_wins:
            ideal = code
    return ideal


def figure(log, name):
    """One figure printed as 'name = number'; a failed simulation or a missing figure raises."""
    if failure := FAILURE.search(log):
        raise ValueError(f"ngspice failed: {failure.group(0).strip()}")
    found = re.findall(rf"(?m)^{name}\s*=\s*({NUMBER})\s*$", log)
    if len(found) != 1:
        raise ValueError(f"ngspice printed {len(found)} values of {name}, not one")
    return float(found[0])


def decisions(log, count):
    """The scan's decisions, one a code; each must be 0 or 1."""
    wins = []
    for index in range(count):
        value = figure(log, f"wins_{index}")
        if value not in (0.0, 1.0):
            raise ValueError(f"wins_{index} is {value}, not a decision")
        wins.append(value == 1.0)
    return wins


def quiet_windows(count):
    """Quiet windows in clock periods over the first codes of a scan, clear of every TRIM_I edge."""
    windows = []
    for index, name in zip(range(count), QUIET_WINDOWS):
        start = QUIET_FIRST if index == 0 else FIRST + STEP * index + 1e-6
        end = FIRST + STEP * (index + 1) - 1e-6
        windows.append(f"quiet_{name}_start={round(start * 1e6)} quiet_{name}_end={round(end * 1e6)}")
    return ".param " + " ".join(windows)


def scan_fills(codes):
    stop = FIRST + STEP * len(codes)
    return {"TRIM_SOURCES": trim_sources(codes), "COUNT": len(codes), "FIRST": f"{FIRST:.9g}",
            "STEP": f"{STEP:.9g}", "SAMPLE": f"{SAMPLE:.9g}", "STOP": f"{stop:.9g}",
            "QUIET": quiet_windows(len(codes))}


def run(folder, name, text):
    path = folder / f"cal_{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    path.with_suffix(".log").write_text(log)
    if done.returncode:
        raise ValueError(f"ngspice exited {done.returncode} in {path}")
    return log


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist_path = os.environ["SIGNOFF_NETLIST"]
    netlist = Path(netlist_path).read_text()

    def simulate(name, template, fills):
        return run(folder, name, model_bench.deck(template, header, netlist_path, netlist, fills))

    try:
        log = simulate("search", SEARCH, {})
        cycles = int(figure(log, "cycles"))
        searched = int(figure(log, "searched"))

        # A scan that holds no edge is repeated over every code, which
        # gives the true distance however far the search landed
        codes = window(searched)
        ideal = ideal_code(codes, decisions(simulate("scan", SCAN, scan_fills(codes)), len(codes)))
        if ideal is None:
            codes = list(range(LAST_CODE + 1))
            ideal = ideal_code(codes, decisions(simulate("full_scan", SCAN, scan_fills(codes)), len(codes)))
    except ValueError as error:
        raise SystemExit(f"error: {error}") from None

    print(f"cycles = {cycles}")
    print(f"searched = {searched}")
    print(f"ideal = {ideal}")
    print(f"scanned_codes = {len(codes)}")
    print(f"code_error_steps = {abs(searched - ideal)}")


if __name__ == "__main__":
    sys.exit(main())
