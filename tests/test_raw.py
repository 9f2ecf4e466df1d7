import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from dayguard.raw import read_raw
from dayguard.waveform import WaveformError

CASES = Path(__file__).parent / "cases"


def raw_bytes(names, rows, points=None):
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    return ("\n".join(lines) + "\nBinary:\n").encode() + np.asarray(rows, "<f8").tobytes()


def test_reads_vectors_by_name(tmp_path):
    path = tmp_path / "a.raw"
    path.write_bytes(raw_bytes(["time", "V(A)"], [[0, 1], [1, 2], [2, 4]]))
    vectors = read_raw(path)
    assert list(vectors["v(a)"]) == [1, 2, 4]
    assert list(vectors["time"]) == [0, 1, 2]


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_bytes(raw_bytes(["time", "v(a)"], [[0, 1], [1, 2], [2, 4]], points=5))
    with pytest.raises(WaveformError, match="bytes"):
        read_raw(path)


def test_text_file_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text("Title: test\nValues:\n 0 0\n")
    with pytest.raises(WaveformError, match="binary"):
        read_raw(path)


def test_an_ngspice_rc_step(tmp_path):
    shutil.copy(CASES / "rc_step.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "rc_step.sp"], cwd=tmp_path, check=True, capture_output=True,
                   env={**os.environ, "HOME": str(tmp_path)})
    vectors = read_raw(tmp_path / "rc_step.raw")
    t, v = vectors["time"], vectors["v(out)"]
    at = np.searchsorted(t, 1e-9)
    assert v[at] == pytest.approx(1 - np.exp(-1), abs=0.01)
