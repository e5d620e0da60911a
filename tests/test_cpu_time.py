import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("cpu_time", ROOT / "scripts" / "cpu_time.py")
cpu_time = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_time)

# A child that spends one second of its own processor time, and one that sleeps
BURN = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 1.0: pass\n"
SLEEP = "import time\ntime.sleep(1.0)\n"


def seconds(line):
    return float(line.split("(")[1].split(" s ")[0])


def test_known_answer_of_a_busy_child(capsys):
    assert cpu_time.main(["--name", "busy", "--limit-minutes", "1", "--", sys.executable, "-c", BURN]) == 0
    line = capsys.readouterr().out.strip()
    assert line.startswith("busy: ")
    assert 0.9 <= seconds(line) <= 1.6


def test_sleep_is_not_processor_time(capsys):
    assert cpu_time.main(["--name", "idle", "--limit-minutes", "1", "--", sys.executable, "-c", SLEEP]) == 0
    line = capsys.readouterr().out.strip()
    assert seconds(line) < 0.5
    assert "1.0 minutes of wall time" not in line


def test_grandchildren_count(capsys):
    inner = f"import subprocess, sys\nsubprocess.run([sys.executable, '-c', {BURN!r}])\n"
    assert cpu_time.main(["--name", "nested", "--limit-minutes", "1", "--", sys.executable, "-c", inner]) == 0
    assert seconds(capsys.readouterr().out) >= 0.9


def test_over_limit_fails(capsys):
    assert cpu_time.main(["--name", "busy", "--limit-minutes", "0.005", "--", sys.executable, "-c", BURN]) == 1
    captured = capsys.readouterr()
    assert "busy: " in captured.out
    assert "error: busy took" in captured.err


def test_failed_command_keeps_its_status(capsys):
    assert cpu_time.main(["--name", "failing", "--limit-minutes", "1", "--", sys.executable, "-c", "raise SystemExit(3)"]) == 3
    assert "failing: " in capsys.readouterr().out


def test_missing_command_fails(capsys):
    assert cpu_time.main(["--name", "missing", "--limit-minutes", "1", "--", "/nonexistent/command"]) == 1
    assert "can't run" in capsys.readouterr().err


@pytest.mark.parametrize("argv", [
    ["--name", "x", "--limit-minutes", "ninety", "true"],
    ["--name", "x", "--limit-minutes", "0", "true"],
    ["--name", "x", "--limit-minutes", "90"],
    ["--limit-minutes", "90", "true"],
])
def test_garbled_arguments_fail(argv):
    with pytest.raises(SystemExit) as raised:
        cpu_time.main(argv)
    assert raised.value.code == 2


def test_overrun_open_in_pending_is_printed(tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("# open items\nci-run-time  over the limit\n")
    argv = ["--name", "busy", "--limit-minutes", "0.005", "--pending", str(pending), "ci-run-time", "--", sys.executable, "-c", BURN]
    assert cpu_time.main(argv) == 0
    assert "open in" in capsys.readouterr().out


@pytest.mark.parametrize("text", ["# ci-run-time\n", "ci-run-time-old  other\n", "other  ci-run-time\n", ""])
def test_overrun_not_open_fails(tmp_path, capsys, text):
    pending = tmp_path / "pending"
    pending.write_text(text)
    argv = ["--name", "busy", "--limit-minutes", "0.005", "--pending", str(pending), "ci-run-time", "--", sys.executable, "-c", BURN]
    assert cpu_time.main(argv) == 1
    assert "error: busy took" in capsys.readouterr().err


def test_missing_pending_list_fails(tmp_path):
    argv = ["--name", "busy", "--limit-minutes", "0.005", "--pending", str(tmp_path / "none"), "ci-run-time", "--", sys.executable, "-c", BURN]
    assert cpu_time.main(argv) == 1
