# ============================================================================
# tests/test_waveform.py    wrdata reader and the post command
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from piaq.waveform import MeasurementError, read_wrdata

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def test_reads_columns_by_name():
    wave = read_wrdata(CASES / "settle_good.txt")
    assert wave.time[:2] == [0.0, 5e-8]
    assert wave["v(out)"][-1] == pytest.approx(1.9)
    assert "v(crst)" in wave


@pytest.mark.parametrize("name", ["settle_garbled.txt", "settle_backwards.txt",
                                  "settle_short_row.txt", "settle_no_time.txt", "missing.txt"])
def test_refuses_garbled_or_missing_files(name):
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / name)


def test_unknown_vector_is_an_error():
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / "settle_good.txt")["v(nothing)"]


def post(*arguments):
    return subprocess.run([sys.executable, "-m", "piaq.post", "--dir", str(CASES), *arguments],
                          cwd=ROOT, capture_output=True, text=True)


def test_post_settle_prints_the_worse_edge():
    result = post("settle", "--file", "settle_good.txt")
    assert result.returncode == 0, result.stderr
    figures = [line for line in result.stdout.splitlines() if line.startswith("time_ns")]
    # SEL edge at 300.5 ns enters the band a third of the way from 340 to 350 ns;
    # the CRST edge at 50.5 ns settles in 9.46 ns
    assert len(figures) == 1
    assert float(figures[0].split("=")[1]) == pytest.approx(343.333 - 300.5, abs=0.01)


@pytest.mark.parametrize("name", ["settle_garbled.txt", "missing.txt"])
def test_post_fails_loudly(name):
    result = post("settle", "--file", name)
    assert result.returncode != 0
    assert "time_ns" not in result.stdout
    assert name.split(".")[0] in result.stderr or "missing" in result.stderr


def write_lin_point(folder, index, window, output, bow=0.0):
    """A frame with integration window `window` whose read difference is `output`."""
    rows = []
    reset_release, integrate_end = 0.5e-6, 0.5e-6 + window
    for step in range(0, 6001):
        t = step * 1e-9
        rst_n = 3.3 if reset_release <= t < integrate_end + 25e-9 else 0.0
        integrate = 3.3 if t < integrate_end else 0.0
        sel = 3.3 if (4.0e-6 <= t < 4.2e-6) or (5.0e-6 <= t < 5.2e-6) else 0.0
        out = 0.45 + output if 4.0e-6 <= t < 4.5e-6 else 0.45
        rows.append(f"{t:.9e} {out:.9e} {sel:.3f} {integrate:.3f} {rst_n:.3f}")
    path = folder / f"lin_{index:02d}.txt"
    path.write_text(" time v(out) v(sel1) v(int) v(rst_n)\n" + "\n".join(rows) + "\n")


def test_post_lin_of_a_known_bow(tmp_path):
    bow = 4e-3
    for index in range(16):
        x = 0.1 * index
        write_lin_point(tmp_path, index, 0.25e-6 * index, x - bow * x * x)
    result = subprocess.run([sys.executable, "-m", "piaq.post", "--dir", str(tmp_path), "lin"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["inl_mv"]) == pytest.approx(bow * 1.2 ** 2 / 4 * 1e3, rel=0.05)
    assert float(figures["range_v"]) > 1.2


def test_post_lin_fails_without_enough_points(tmp_path):
    write_lin_point(tmp_path, 0, 0.0, 0.0)
    result = subprocess.run([sys.executable, "-m", "piaq.post", "--dir", str(tmp_path), "lin"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "inl_mv" not in result.stdout
