# ---------------------------------------------------------------------------
# conftest.py             raw file writers for the measurement tests
# ---------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))


def raw_text(names, columns, binary=True, title="test case"):
    """Bytes of an ngspice raw file holding the given real vectors."""
    table = np.column_stack([np.asarray(column, dtype=float) for column in columns])
    points, count = table.shape
    header = [
        f"Title: {title}",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {count}",
        f"No. Points: {points}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if index == 0 else ("current" if name.startswith("i(") else "voltage")
        header.append(f"\t{index}\t{name}\t{kind}")
    if binary:
        header.append("Binary:")
        return ("\n".join(header) + "\n").encode() + table.astype("<f8").tobytes()
    header.append("Values:")
    lines = []
    for point, row in enumerate(table):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    return ("\n".join(header + lines) + "\n").encode()


@pytest.fixture
def write_raw(tmp_path):
    def write(name, names, columns, binary=True):
        path = tmp_path / name
        path.write_bytes(raw_text(names, columns, binary))
        return path
    return write


@pytest.fixture(scope="session")
def sine_raw(tmp_path_factory):
    """The raw file that ngspice writes from tests/cases/sine.sp, made afresh for each session."""
    folder = tmp_path_factory.mktemp("sine")
    shutil.copy(CASES / "sine.sp", folder)
    done = subprocess.run(["ngspice", "-b", "sine.sp"], cwd=folder, capture_output=True, text=True)
    path = folder / "sine.raw"
    if done.returncode or not path.is_file():
        pytest.fail(f"ngspice did not write sine.raw from tests/cases/sine.sp: {done.stderr[-300:]}")
    return path
