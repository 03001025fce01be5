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


# ----------------------------------------------------------------------------
# Linearity sweep
# ----------------------------------------------------------------------------

def write_lin_point(folder, index, current, output, amplifier, pixel, window=2.5e-6,
                    reads=2, drift=0.0):
    """One sweep point: reset at 0.5 us, integration for `window`, a signal read
    and, after the pixel reset, a reset-level read, each 125 ns of SEL."""
    integrate_end = 0.5e-6 + window
    signal_read = (integrate_end + 0.25e-6, integrate_end + 0.375e-6)
    reset_read = (integrate_end + 1.0e-6, integrate_end + 1.125e-6)
    windows = [signal_read, reset_read][:reads]
    rows = []
    for step in range(int((integrate_end + 1.2e-6) / 1e-9) + 1):
        t = step * 1e-9
        rst_n = 3.3 if 0.5e-6 <= t < integrate_end + 25e-9 else 0.0
        integrate = 3.3 if t < integrate_end else 0.0
        sel = 3.3 if any(start <= t < stop for start, stop in windows) else 0.0
        if signal_read[0] <= t < signal_read[1]:
            levels = (1.2 + output, 0.4 + amplifier, 1.6)
        elif reset_read[0] <= t < reset_read[1]:
            levels = (1.2, 0.4, 1.6)
        else:
            stored = 2.7 - pixel if integrate_end <= t < signal_read[0] else 2.7
            levels = (2.4, 1.6, stored)
        photocurrent = current + drift * t
        rows.append(f"{t:.9e} {levels[0]:.9e} {levels[1]:.9e} {levels[2]:.9e} "
                    f"{sel:.3f} {integrate:.3f} {rst_n:.3f} {photocurrent:.6e}")
    path = folder / f"lin_{index}.txt"
    path.write_text(" time v(out) v(xdut.csaout) v(xdut.xquad.xpix1_x) v(sel1) v(int) v(rst_n)"
                    " v(photocurrent)\n" + "\n".join(rows) + "\n")
    return path


def write_sweep(folder, count=16, skip=None, **options):
    """Output bows by 4e-3, the amplifier by 2e-3 and the pixel by 1e-3."""
    for index in range(count):
        if index == skip:
            continue
        u = 0.1 * index
        write_lin_point(folder, index, 10e-9 * index, u - 4e-3 * u * u, u - 2e-3 * u * u,
                        u - 1e-3 * u * u, **options)


def post_lin(folder, *arguments):
    result = subprocess.run([sys.executable, "-m", "piaq.post", "--dir", str(folder), "lin",
                             *arguments], cwd=ROOT, capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result, {name: float(value) for name, value in figures.items()}


def test_post_lin_of_known_bows(tmp_path):
    write_sweep(tmp_path)
    result, figures = post_lin(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["inl_mv"] == pytest.approx(4e-3 * 1.2 ** 2 / 4 * 1e3, rel=0.03)
    assert figures["csa_inl_mv"] == pytest.approx(2e-3 * 1.2 ** 2 / 4 * 1e3, rel=0.03)
    assert figures["pixel_inl_mv"] == pytest.approx(1e-3 * 1.2 ** 2 / 4 * 1e3, rel=0.03)
    assert figures["range_v"] > 1.2


def test_post_lin_range_stops_at_compression(tmp_path):
    for index in range(16):
        u = 0.1 * index
        level = u if u <= 1.3 + 1e-9 else 1.3 + 0.5 * (u - 1.3)
        write_lin_point(tmp_path, index, 10e-9 * index, level, level, level)
    result, figures = post_lin(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["range_v"] == pytest.approx(1.3, abs=1e-4)
    assert figures["inl_mv"] == pytest.approx(0.0, abs=1e-3)


def test_post_lin_refuses_a_pixel_read_of_the_wrong_sign(tmp_path):
    for index in range(16):
        u = 0.1 * index
        write_lin_point(tmp_path, index, 10e-9 * index, u, u, -u)
    result, figures = post_lin(tmp_path)
    assert result.returncode != 0
    assert "inl_mv" not in figures


@pytest.mark.parametrize("options", [
    {"count": 2},
    {"skip": 5},
    {"window": 2.0e-6},
    {"reads": 1},
    {"drift": 1e-3},
])
def test_post_lin_fails_on_a_bad_sweep(tmp_path, options):
    write_sweep(tmp_path, **options)
    result, figures = post_lin(tmp_path)
    assert result.returncode != 0
    assert "inl_mv" not in figures and "range_v" not in figures


def test_post_lin_fails_on_a_garbled_or_short_file(tmp_path):
    write_sweep(tmp_path)
    path = tmp_path / "lin_7.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    result, figures = post_lin(tmp_path)
    assert result.returncode != 0
    assert "inl_mv" not in figures

    write_sweep(tmp_path)
    path.write_text(" time v(out) v(sel1) v(int) v(rst_n)\n0 1 0 0 0\n1e-9 1 0 0 0\n")
    result, figures = post_lin(tmp_path)
    assert result.returncode != 0
    assert "inl_mv" not in figures
