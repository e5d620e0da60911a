#!/usr/bin/env python3
"""Draws the datasheet's plots from the records in doc/records."""
import csv
import re
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RECORDS = ROOT / "doc" / "records"
PLOTS = ROOT / "doc"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
SIZE = (4.8, 3.2)


def record_lines(name):
    """The CSV lines of a record, after the first line that says what made it."""
    path = RECORDS / name
    lines = path.read_text().splitlines()
    if not lines or not lines[0].lower().startswith("# made by"):
        raise SystemExit(f"error: {path} does not say what made it")
    return path, lines[1:]


def read_record(name):
    """{point: {figure: value}} of one record; a figure printed as none is left out."""
    path, lines = record_lines(name)
    table = defaultdict(dict)
    for row in csv.DictReader(lines):
        if row["value"] != "none":
            table[row["point"]][row["figure"]] = float(row["value"])
    if not table:
        raise SystemExit(f"error: {path} holds no figure")
    return table


def read_table(name):
    """Rows of a record with one line a code."""
    path, lines = record_lines(name)
    rows = list(csv.DictReader(lines))
    if not rows:
        raise SystemExit(f"error: {path} holds no row")
    return rows


def corner_of(point):
    return next((corner for corner in CORNERS if point == corner or point.startswith(corner + "_")), point)


def series(figures, pattern):
    """(x, y) pairs of the figures whose names match pattern, x from its first group."""
    pairs = sorted((float(match.group(1)), value) for name, value in figures.items() if (match := re.fullmatch(pattern, name)))
    return [x for x, _ in pairs], [y for _, y in pairs]


def save(figure, name):
    figure.tight_layout()
    figure.savefig(PLOTS / name, dpi=110)
    plt.close(figure)


def decision_time():
    figure, axes = plt.subplots(figsize=SIZE)
    for point, figures in read_record("current_sweep.csv").items():
        currents, times = series(figures, r"decision_(\d+)u_us")
        axes.plot(currents, times, marker="o", label=f"code 8, 200 pF, {corner_of(point)}")
    for point, figures in sorted(read_record("decision_time.csv").items()):
        if not point.startswith("tt_"):
            continue
        capacitance = point.split("domain_cap_")[1]
        codes = [(6, "decision_code1_us"), (48, "decision_us"), (186, "decision_code31_us")]
        pairs = [(current, figures[name]) for current, name in codes if name in figures]
        axes.plot(*zip(*pairs), linestyle=":", marker="s", label=f"codes 1, 8, 31, {capacitance}F, tt")
    axes.set_xscale("log")
    axes.set_yscale("log")
    for axis in (axes.xaxis, axes.yaxis):
        axis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
        axis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("Domain current (uA)")
    axes.set_ylabel("Decision time (us)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=6)
    save(figure, "decision_time.png")


def vgnd():
    figure, axes = plt.subplots(figsize=SIZE)
    for point, figures in read_record("current_sweep.csv").items():
        currents, volts = series(figures, r"vgnd_(\d+)u")
        axes.plot(currents, volts, marker="o", label=corner_of(point))
    axes.axhline(0.5, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Domain current (uA)")
    axes.set_ylabel("VGND while sensing (V)")
    axes.set_ylim(0, 0.6)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, "vgnd.png")


def supply_current():
    figure, axes = plt.subplots(figsize=SIZE)
    for point, figures in read_record("supply_sweep.csv").items():
        for state, style in (("high", "-"), ("low", ":")):
            codes, currents = series(figures, rf"{state}_code(\d+)_ua")
            axes.plot(codes, currents, style, marker="o", label=f"PASS_FAIL {state}, {corner_of(point)}")
    axes.axhline(6, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("CODE")
    axes.set_ylabel("Supply in test mode, logic excluded (uA)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, "supply_current.png")


def threshold_code():
    rows = read_table("code_sweep.csv")
    codes = [int(row["code"]) for row in rows]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(codes, [float(row["transistors_error_pct"]) for row in rows], marker="o", markersize=3, label="transistors, tt")
    axes.plot(codes, [float(row["model_error_pct"]) for row in rows], marker="s", markersize=3, label="model, tt")
    for limit in (-4, 4):
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axes.axvspan(0.5, 3.5, color="grey", alpha=0.1)
    axes.set_xlabel("CODE")
    axes.set_ylabel("Threshold error after calibration (%)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, "threshold_code.png")


def threshold_mismatch():
    rows = [row for row in read_table("model_mismatch.csv") if row["code"].isdigit()]
    codes = [int(row["code"]) for row in rows]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.fill_between(codes, [float(row["mean_minus_3sigma_pct"]) for row in rows],
                      [float(row["mean_plus_3sigma_pct"]) for row in rows], alpha=0.3, label="mean +-3 sigma")
    axes.plot(codes, [float(row["mean_pct"]) for row in rows], label="mean")
    axes.plot(codes, [float(row["min_pct"]) for row in rows], ":", color="black", linewidth=0.8, label="least and greatest draw")
    axes.plot(codes, [float(row["max_pct"]) for row in rows], ":", color="black", linewidth=0.8)
    for limit in (-4, 4):
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("CODE")
    axes.set_ylabel("Threshold error after calibration (%)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, "threshold_mismatch.png")


def main():
    threshold_code()
    threshold_mismatch()
    decision_time()
    vgnd()
    supply_current()


if __name__ == "__main__":
    sys.exit(main())
