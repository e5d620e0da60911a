"""Pieces shared by the model's records: the bench's parsing, and the CSV they write."""
import csv
import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


def write_csv(path, first_line, table):
    """A comment line naming what made the file, then a header and one row a dict; None is written as none."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# {first_line}\n")
        writer = csv.DictWriter(handle, fieldnames=list(table[0]))
        writer.writeheader()
        for row in table:
            writer.writerow({key: format_value(value) for key, value in row.items()})


def format_value(value):
    if value is None:
        return "none"
    if isinstance(value, float):
        return f"{value:.4f}"
    return str(value)
