import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("logic", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

BENCH_LOG = (CASES / "logic_bench.log").read_text()
RESET_LOG = (CASES / "logic_reset.log").read_text()


def test_figure_known_answers():
    assert logic.figure(BENCH_LOG, "failures") == 3
    assert logic.figure(BENCH_LOG, "checks") == 25534
    assert logic.figure(RESET_LOG, "unknown_outputs") == 2


def test_figure_missing_fails():
    log = BENCH_LOG.replace("failures = 3\n", "")
    with pytest.raises(ValueError, match="0 lines of failures"):
        logic.figure(log, "failures")


@pytest.mark.parametrize("garbled", ["failures = x", "failures = -1", "failures = 2.5", "failures ="])
def test_figure_garbled_fails(garbled):
    with pytest.raises(ValueError, match="failures"):
        logic.figure(BENCH_LOG.replace("failures = 3", garbled), "failures")


def test_figure_repeated_fails():
    with pytest.raises(ValueError, match="2 lines"):
        logic.figure(BENCH_LOG + "failures = 0\n", "failures")


def test_main_adds_both_reset_counts(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic, "kit_cells", lambda: ("typ.lib", []))
    monkeypatch.setattr(logic, "testbench", lambda folder, models: (3, 25534))
    monkeypatch.setattr(logic, "reset_test", lambda folder, liberty, models: (2, 5))
    monkeypatch.setattr("sys.argv", ["logic.py", str(tmp_path)])
    logic.main()
    printed = capsys.readouterr().out
    assert "failures = 3\n" in printed
    assert "unknown_outputs_rtl = 2\n" in printed
    assert "unknown_outputs_gate = 5\n" in printed
    assert "unknown_outputs = 7\n" in printed


def test_run_fails_on_exit_code(tmp_path):
    with pytest.raises(RuntimeError, match="exited 1"):
        logic.run(["false"], tmp_path, "tool")
    assert (tmp_path / "tool.log").exists()


def test_main_fails_without_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    monkeypatch.setattr("sys.argv", ["logic.py", str(tmp_path / "run")])
    with pytest.raises(SystemExit, match="error: no "):
        logic.main()


def test_main_fails_on_missing_figure(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "kit_cells", lambda: ("typ.lib", []))
    monkeypatch.setattr(logic, "run", lambda command, folder, name: "checks = 10\n")
    monkeypatch.setattr("sys.argv", ["logic.py", str(tmp_path)])
    with pytest.raises(SystemExit, match="failures"):
        logic.main()
