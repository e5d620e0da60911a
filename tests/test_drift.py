import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("drift", ROOT / "benches" / "drift.py")
drift = importlib.util.module_from_spec(spec)
spec.loader.exec_module(drift)

HEADER = ".lib models.lib mos_tt_mismatch\n.option seed=7\n.temp 27\n.param vdd=1.2\n"

LOG = """
Doing analysis at TEMP = 0.000000 and TNOM = 27.000000
cold_to_hot_trim = 3.5000000000e+01
cold_to_hot_pct = -1.2500000000e+00
hot_to_cold_trim = 3.4000000000e+01
hot_to_cold_pct = 2.7500000000e+00
"""


def test_deck_fills_both_ends():
    text = drift.deck(HEADER, "/run/cells.spice", (0, 1.08), (70, 1.32))
    assert "let cold_temp = 0\n" in text
    assert "let cold_supply = 1.08\n" in text
    assert "let hot_temp = 70\n" in text
    assert "let hot_supply = 1.32\n" in text
    assert f".include {ROOT / 'benches'}/reference_sink.spice" in text
    assert "@" not in text


def test_deck_takes_out_header_temperature_only():
    text = drift.deck(HEADER, "/run/cells.spice", (0, 1.08), (70, 1.32))
    assert ".temp" not in text
    assert ".option seed=7" in text
    assert ".include /run/cells.spice" in text
    assert text.rstrip().endswith(".end")


def test_deck_refuses_unfilled_placeholder(tmp_path, monkeypatch):
    template = tmp_path / "drift.sp"
    template.write_text("* title\nlet x = @UNKNOWN@\n")
    monkeypatch.setattr(drift, "DECK", template)
    with pytest.raises(ValueError, match="placeholder"):
        drift.deck(HEADER, "cells.spice", (0, 1.08), (70, 1.32))


def test_figures_known_answer_and_sign():
    found = drift.figures(LOG)
    assert found["cold_to_hot_trim"] == 35
    assert found["cold_to_hot_pct"] == pytest.approx(-1.25, abs=1e-9)
    assert found["hot_to_cold_trim"] == 34
    assert found["hot_to_cold_pct"] == pytest.approx(2.75, abs=1e-9)


@pytest.mark.parametrize("missing", drift.FIGURES)
def test_figures_missing_figure_fails(missing):
    log = "\n".join(line for line in LOG.split("\n") if not line.startswith(missing + " "))
    with pytest.raises(ValueError, match=missing):
        drift.figures(log)


@pytest.mark.parametrize("garbled", ["cold_to_hot_pct = nan", "cold_to_hot_pct = failed", "cold_to_hot_pct = -1.2e+00,-3"])
def test_figures_garbled_figure_fails(garbled):
    log = LOG.replace("cold_to_hot_pct = -1.2500000000e+00", garbled)
    with pytest.raises(ValueError):
        drift.figures(log)


@pytest.mark.parametrize("failure", ["Error: measure decided failed", "doAnalyses: TRAN:  Timestep too small",
                                     "error: the threshold lies outside 0.5 to 1.5 of 32 uA"])
def test_figures_failed_simulation_fails(failure):
    with pytest.raises(ValueError, match="ngspice failed"):
        drift.figures(LOG + failure + "\n")
