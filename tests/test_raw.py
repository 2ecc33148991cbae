import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from shuquad import raw
from shuquad.measure import frequency, harmonics, thd_pct

CASES = Path(__file__).parent / "cases"


def test_missing_file_fails(tmp_path):
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "none.raw")


def test_truncated_binary_fails():
    with pytest.raises(raw.RawError):
        raw.read(CASES / "truncated.bin")


def test_garbled_header_fails():
    with pytest.raises(raw.RawError):
        raw.read(CASES / "garbled_header.txt")


def test_garbled_ascii_value_fails():
    with pytest.raises(raw.RawError):
        raw.read(CASES / "garbled_value.ascii")


def test_ascii_case_reads():
    plot = raw.last_plot(CASES / "two_points.ascii")
    assert list(plot) == ["time", "v(a)"]
    assert np.allclose(plot["v(a)"], [0.5, -0.25])


@pytest.fixture(scope="module")
def linear_run(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("linear")
    shutil.copy(CASES / "linear_rc.sp", folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "linear_rc.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    return raw.last_plot(folder / "linear_rc.raw")


def test_thd_floor_on_a_linear_circuit(linear_run):
    time, signal = linear_run["time"], linear_run["v(out)"] - linear_run["v(mid)"]
    f0 = frequency(time, signal, 3e-3, 4e-3)
    assert f0 == pytest.approx(50e3, rel=1e-4)
    values = harmonics(time, signal, f0, 4e-3, 50)
    assert thd_pct(values) < 0.03
