import csv
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import records  # noqa: E402

LOG = """decision_48u        =  1.800778e-06 targ=  1.318018e-04 trig=  1.300010e-04
decision_48u_us = 1.8007780000e+00
decision_186u_us = none
vgnd_50u = 2.4673040000e-01
"""


def make_runs(folder, bench, logs):
    for point, text in logs.items():
        run = folder / "spec" / bench / point
        run.mkdir(parents=True)
        (run / "run.log").write_text(text)


def test_figures_known_answer():
    found = records.figures(LOG, ["decision_48u_us", "vgnd_50u"])
    assert found["decision_48u_us"] == pytest.approx(1.800778, rel=1e-6)
    assert found["vgnd_50u"] == pytest.approx(0.2467304, rel=1e-6)


def test_measure_line_is_not_taken_for_the_figure():
    # A .meas line carries seconds and its trig and targ times, so only a printed figure counts
    with pytest.raises(ValueError, match="no decision_48u in"):
        records.figures(LOG, ["decision_48u"])


def test_none_stays_none():
    assert records.figures(LOG, ["decision_186u_us"])["decision_186u_us"] is None


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="no decision_64u_us"):
        records.figures(LOG, ["decision_64u_us"])


def test_garbled_figure_fails():
    with pytest.raises(ValueError, match="no number"):
        records.figures("vgnd_50u = 0.2x4\n", ["vgnd_50u"])


def test_failed_run_fails():
    with pytest.raises(ValueError, match="the run failed"):
        records.figures("Error: timestep too small\nvgnd_50u = 0.25\n", ["vgnd_50u"])


def test_record_has_every_point(tmp_path):
    make_runs(tmp_path, "func", {"tt_domain_cap_1n": "decision_us = 6.57\n", "tt_domain_cap_200p": "decision_us = 1.81\n"})
    record = tmp_path / "record.csv"
    records.main([str(tmp_path), "func", str(record), "decision_us", "--made-by", "make datasheet-runs"])
    lines = record.read_text().splitlines()
    assert lines[0] == "# made by make datasheet-runs"
    rows = list(csv.DictReader(lines[1:]))
    assert [(row["point"], float(row["value"])) for row in rows] == [("tt_domain_cap_1n", 6.57), ("tt_domain_cap_200p", 1.81)]


def test_no_runs_fails(tmp_path):
    with pytest.raises(ValueError, match="no run of func"):
        records.runs(tmp_path, "func")


def test_one_bad_run_fails_the_record(tmp_path):
    make_runs(tmp_path, "func", {"tt": "decision_us = 1.81\n", "ss_cold": "decision_us = 1.8.1\n"})
    with pytest.raises(SystemExit, match="ss_cold"):
        records.main([str(tmp_path), "func", str(tmp_path / "r.csv"), "decision_us", "--made-by", "x"])
