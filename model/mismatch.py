#!/usr/bin/env python3
"""Mismatch record: the model's threshold error over codes 4 to 31 across draws of its parameters."""
import argparse
import dataclasses
import re
import sys
from pathlib import Path

import numpy as np

import hemtrip_model as model
from model_records import bench, write_csv

# Parameters that vary together, one group a source of mismatch. The bias
# block's reference units set the calibration source and the DAC alike.
GROUPS = {
    "reference": ("iref", "calibration_source_error", "unit_gain", "trim_weights", "code_weights",
                  "dac_calibration_shift", "dac_conductance"),
    "mirror": ("calibration_leak", "sense", "copy", "copy_conductance"),
    "comparator": ("comparator_reference", "comparator_rising", "comparator_falling"),
}
FIXED = ("domain",)
LIMIT_PCT = 4


def sample_logs(folder):
    """Blocks log of each mismatch sample, in the order of the samples."""
    def number(path):
        return int(re.search(r"sample_(\d+)", path.parent.name).group(1))
    return sorted(Path(folder).glob("*sample_*/model_blocks.log"), key=number)


def flatten(parameters, fields):
    return np.concatenate([np.atleast_1d(np.asarray(getattr(parameters, field), dtype=float)) for field in fields])


def unflatten(vector, template, fields):
    """Fields of template replaced by the pieces of vector, in the order of fields."""
    total = sum(np.size(getattr(template, field)) for field in fields)
    if total != len(vector):
        raise ValueError(f"{len(vector)} values for fields that hold {total}")
    changes = {}
    start = 0
    for field in fields:
        old = getattr(template, field)
        size = np.size(old)
        piece = vector[start:start + size]
        if isinstance(old, tuple):
            changes[field] = tuple(float(value) for value in piece)
        elif isinstance(old, np.ndarray):
            changes[field] = piece.copy()
        else:
            changes[field] = float(piece[0])
        start += size
    return dataclasses.replace(template, **changes)


def draws(samples, count, seed):
    """Parameter sets drawn with each group's mean and covariance over the samples, groups independent.

    A draw of a group is its mean plus the samples' deviations weighted by
    independent normal numbers, scaled by 1/sqrt(N - 1), which has the
    samples' covariance.
    """
    if len(samples) < 2:
        raise ValueError("at least two samples are needed for a spread")
    for field in FIXED:
        if any(not np.array_equal(getattr(sample, field), getattr(samples[0], field)) for sample in samples):
            raise ValueError(f"{field} differs between samples")
    generator = np.random.default_rng(seed)
    template = samples[0]
    drawn = [template] * count
    for fields in GROUPS.values():
        values = np.array([flatten(sample, fields) for sample in samples])
        mean = values.mean(axis=0)
        deviations = values - mean
        weights = generator.standard_normal((count, len(samples))) / np.sqrt(len(samples) - 1)
        for index, vector in enumerate(mean + weights @ deviations):
            drawn[index] = unflatten(vector, drawn[index], fields)
    return drawn


def errors_of(parameter_sets):
    """Error at each code 4 to 31 for each set; a set whose trip leaves the window gives None."""
    found = []
    for parameters in parameter_sets:
        try:
            found.append(model.code_errors(parameters))
        except ValueError:
            found.append(None)
    return found


def summary(name, values):
    """Mean, sigma and range of one set of errors; no sigma from a single value."""
    values = np.asarray(values, dtype=float)
    mean = float(values.mean())
    sigma = float(values.std(ddof=1)) if len(values) > 1 else None
    return {"code": name, "draws": len(values), "mean_pct": mean, "sigma_pct": sigma,
            "mean_minus_3sigma_pct": None if sigma is None else mean - 3 * sigma,
            "mean_plus_3sigma_pct": None if sigma is None else mean + 3 * sigma,
            "min_pct": float(values.min()), "max_pct": float(values.max()),
            "outside_limit": int(np.sum(np.abs(values) > LIMIT_PCT))}


def table(sample_errors, draw_errors):
    """Statistics over the draws at each code and of their signed worst, then of the samples' own worst."""
    good = [errors for errors in draw_errors if errors is not None]
    if not good:
        raise ValueError("no draw gave a threshold at every code")
    rows = [summary(code, [errors[code] for errors in good]) for code in model.SWEEP_CODES]
    # The signed worst flips sign from draw to draw, so its sigma says little;
    # the magnitude's does.
    worst = [model.signed_worst(errors.values()) for errors in good]
    rows.append(summary("worst", worst))
    rows.append(summary("worst_magnitude", np.abs(worst)))
    samples = [errors for errors in sample_errors if errors is not None]
    rows.append(summary("worst_of_samples", [model.signed_worst(errors.values()) for errors in samples]))
    return rows


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("samples", help="folder of the model_blocks runs, one a mismatch sample")
    parser.add_argument("output", help="CSV to write")
    parser.add_argument("--draws", type=int, default=300)
    parser.add_argument("--seed", type=int, default=1)
    options = parser.parse_args(arguments)

    logs = sample_logs(options.samples)
    try:
        samples = [bench.parameters(bench.points(path.read_text())) for path in logs]
        drawn = draws(samples, options.draws, options.seed)
        draw_errors = errors_of(drawn)
        sample_errors = errors_of(samples)
        rows = table(sample_errors, draw_errors)
    except ValueError as error:
        raise SystemExit(f"error: {error}") from None
    failed = sum(errors is None for errors in draw_errors) + sum(errors is None for errors in sample_errors)
    first_line = (f"Made by make model-mismatch: the model's threshold error after calibration, {options.draws} "
                  f"draws (numpy seed {options.seed}) with the spreads of {len(samples)} mismatch samples of the "
                  f"blocks at tt (signoff/records/hemtrip_records.toml, bench model_blocks); {failed} draws or "
                  f"samples gave no threshold")
    write_csv(options.output, first_line, rows)
    if failed:
        print(f"error: {failed} draws or samples gave no threshold at some code", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
