import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("cal_bench", ROOT / "benches" / "cal.py")
cal = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cal)


def levels(sources, bit, time):
    """Level of TRIM_I bit at a time, read back from the written PWL source."""
    line = next(line for line in sources.split("\n") if line.startswith(f"vtrimi{bit} "))
    values = re.findall(r"(\S+) \{(\d)\*vdd\}", line.split("pwl(")[1])
    level = None
    for when, value in values:
        if float(when) <= time:
            level = int(value)
    return level


def code_at(sources, time):
    return sum(levels(sources, bit, time) << bit for bit in range(cal.TRIM_BITS))


def test_sources_present_each_code_for_one_step():
    codes = [29, 30, 31, 32, 33]
    sources = cal.trim_sources(codes)
    for index, code in enumerate(codes):
        assert code_at(sources, cal.FIRST + cal.STEP * index + cal.SAMPLE) == code
    assert code_at(sources, 0.0) == 29
    assert len(sources.split("\n")) == cal.TRIM_BITS


def test_window_is_clipped_to_the_range():
    assert cal.window(31) == [29, 30, 31, 32, 33]
    assert cal.window(0) == [0, 1, 2]
    assert cal.window(63) == [61, 62, 63]


def test_ideal_is_the_last_win():
    assert cal.ideal_code([29, 30, 31, 32, 33], [True, True, True, False, False]) == 31
    assert cal.ideal_code([29, 30, 31, 32, 33], [True, False, False, False, False]) == 29


def test_ideal_at_the_ends_of_the_range():
    assert cal.ideal_code([61, 62, 63], [True, True, True]) == 63
    assert cal.ideal_code([0, 1, 2], [False, False, False]) == -1


def test_scan_without_an_edge_asks_for_every_code():
    assert cal.ideal_code([29, 30, 31, 32, 33], [True] * 5) is None
    assert cal.ideal_code([29, 30, 31, 32, 33], [False] * 5) is None


def test_ideal_refuses_unmatched_or_gapped_codes():
    with pytest.raises(ValueError, match="decisions"):
        cal.ideal_code([29, 30, 31], [True, False])
    with pytest.raises(ValueError, match="consecutive"):
        cal.ideal_code([29, 31, 32], [True, False, False])


def test_figures_and_decisions_known_answer():
    log = "cycles = 5.5000000000e+01\nsearched = 3.1000000000e+01\nwins_0 = 1\nwins_1 = 0\n"
    assert cal.figure(log, "cycles") == 55
    assert cal.figure(log, "searched") == 31
    assert cal.decisions(log, 2) == [True, False]


@pytest.mark.parametrize("log, message", [
    ("cycles = none\n", "0 values of cycles"),
    ("cycles = 55\ncycles = 56\n", "2 values of cycles"),
    ("Error: measure done_time failed\ncycles = 55\n", "ngspice failed"),
    ("doAnalyses: Timestep too small\ncycles = 55\n", "ngspice failed"),
])
def test_figure_refuses_a_garbled_or_failed_log(log, message):
    with pytest.raises(ValueError, match=message):
        cal.figure(log, "cycles")


def test_decisions_refuse_a_missing_or_garbled_code():
    with pytest.raises(ValueError, match="wins_1"):
        cal.decisions("wins_0 = 1\n", 2)
    with pytest.raises(ValueError, match="not a decision"):
        cal.decisions("wins_0 = 0.5\n", 1)


def test_scan_deck_is_filled(tmp_path):
    fills = cal.scan_fills([30, 31, 32])
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt hemtrip_dac a b\n.ends\n")
    text = cal.model_bench.deck(cal.SCAN, "* tt\n.temp 27", str(netlist), netlist.read_text(), fills)
    assert "@" not in re.sub(r"@\w+\[", "", text)
    assert "while index lt 3" in text
    assert f"tran 0.1u {cal.FIRST + 3 * cal.STEP:.9g} 0 0.5u" in text
    assert str(ROOT / "build" / "rtl" / "hemtrip_ctrl.vvp") in text


def test_quiet_windows_known_answer():
    assert cal.quiet_windows(5) == (".param quiet_first_start=74 quiet_first_end=95 quiet_second_start=97 "
                                    "quiet_second_end=111 quiet_third_start=113 quiet_third_end=127 "
                                    "quiet_fourth_start=129 quiet_fourth_end=143")


@pytest.mark.parametrize("count", [1, 3, 5, 64])
def test_quiet_windows_clear_of_trim_edges(count):
    values = dict(item.split("=") for item in cal.quiet_windows(count).split()[1:])
    windows = [(int(values[f"quiet_{name}_start"]), int(values[f"quiet_{name}_end"]))
               for name in cal.QUIET_WINDOWS if f"quiet_{name}_start" in values]
    assert len(windows) == min(count, 4)
    edges = [round((cal.FIRST + cal.STEP * index) * 1e6, 6) for index in range(1, count + 1)]
    for start, end in windows:
        assert start < end
        assert not any(start - 1 < edge < end + 1 for edge in edges)
