# ============================================================================
# tests/test_plot_data.py    Readers behind the datasheet plots
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from piaq.curves import (Crossover, crossover, lin_curve, lin_point, lin_sweep, loop_curves,
                         lowest_margin, read_columns, read_run, run_cells, run_corner, sources_text,
                         wake_curves, worst_index)
from piaq.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
CORNERS = ["tt", "slow_cold", "fast_hot"]


# ----------------------------------------------------------------------------
# Worst pick
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values, index", [([1.0, -3.0, 2.0], 1), ([-3.0, 1.0, 2.0], 0),
                                           ([2.0, 1.0, -3.0], 2), ([3.0, -3.0], 0)])
def test_worst_index_takes_the_largest_magnitude(values, index):
    assert worst_index(values) == index


def test_worst_of_nothing_fails():
    with pytest.raises(MeasurementError):
        worst_index([])


# ----------------------------------------------------------------------------
# Linearity sweep
# ----------------------------------------------------------------------------

def test_lin_point_reads_signal_minus_reset():
    current, output = lin_point(CASES / "curves_lin_point.txt")
    assert current == pytest.approx(50e-9)
    assert output == pytest.approx(0.45, abs=1e-9)


@pytest.mark.parametrize("name, words", [("curves_lin_garbled.txt", "fields"),
                                         ("curves_lin_short_window.txt", "integrates 2.0000 us"),
                                         ("missing.txt", "missing")])
def test_lin_point_refuses_bad_files(name, words):
    with pytest.raises(MeasurementError, match=words):
        lin_point(CASES / name)


def straight_sweep(bumps=None):
    """0 to 150 nA in 10 nA steps at 9 mV/nA, with bumps in volts by point."""
    current = [step * 10e-9 for step in range(16)]
    output = [9e6 * value for value in current]
    for index, bump in (bumps or {}).items():
        output[index] += bump
    return current, output


@pytest.mark.parametrize("bumps, worst, sign", [({5: 1.0e-3, 9: -1.5e-3}, 9, -1),
                                                ({5: 1.5e-3, 9: -1.0e-3}, 5, 1)])
def test_lin_curve_marks_the_worst_deviation(bumps, worst, sign):
    sweep = lin_curve(*straight_sweep(bumps))
    # 1.2 V lies nearest point 13 (1.17 V)
    assert sweep.end == 13
    assert sweep.worst == worst
    assert sweep.deviation[worst] == pytest.approx(sign * 1.5e-3, abs=1e-9)
    assert sweep.inl == pytest.approx(1.5e-3, abs=1e-9)
    assert sweep.reach == pytest.approx(1.35, abs=1e-9)


def test_lin_curve_range_stops_before_a_bent_end():
    sweep = lin_curve(*straight_sweep({15: 5e-3}))
    assert sweep.inl == pytest.approx(0.0, abs=1e-9)
    assert sweep.reach == pytest.approx(1.26, abs=1e-9)


def test_lin_curve_refuses_a_falling_output():
    current, output = straight_sweep()
    with pytest.raises(MeasurementError):
        lin_curve(current, [-value for value in output])


def write_point(folder, number, current, output):
    text = (CASES / "curves_lin_point.txt").read_text()
    text = text.replace("1.95", f"{1.5 + output:.6f}").replace("5.0e-08", f"{current:.6e}")
    (folder / f"lin_{number}.txt").write_text(text)


def test_lin_sweep_reads_a_folder(tmp_path):
    for number, (current, output) in enumerate(zip(*straight_sweep({9: -1.5e-3}))):
        write_point(tmp_path, number, current, output)
    sweep = lin_sweep(tmp_path)
    assert len(sweep.current) == 16
    assert sweep.worst == 9
    assert sweep.inl == pytest.approx(1.5e-3, abs=1e-8)


def test_lin_sweep_refuses_a_gap_or_an_empty_folder(tmp_path):
    with pytest.raises(MeasurementError, match="need three"):
        lin_sweep(tmp_path)
    for number, (current, output) in enumerate(zip(*straight_sweep())):
        if number != 7:
            write_point(tmp_path, number, current, output)
    with pytest.raises(MeasurementError, match="differs"):
        lin_sweep(tmp_path)


# ----------------------------------------------------------------------------
# Wake-up
# ----------------------------------------------------------------------------

# pixel 4 ramps from its release value at 1 ns and enters the band 0.9 of the way to 0.5 us
PIXEL4 = 1e-9 + 0.9 * (0.5e-6 - 1e-9)


def test_wake_curves_time_each_pixel_from_release():
    wake = wake_curves(CASES / "curves_wake.txt")
    assert wake.time[0] == pytest.approx(-2e-6)
    assert wake.final == pytest.approx([1.2] * 4)
    assert wake.settle == pytest.approx([1.8e-6, 0.9e-6, 2.25e-6, PIXEL4], abs=1e-12)
    assert wake.worst == 2


def test_wake_curves_worst_follows_the_pixel():
    wake = wake_curves(CASES / "curves_wake_reversed.txt")
    assert wake.settle == pytest.approx([PIXEL4, 2.25e-6, 0.9e-6, 1.8e-6], abs=1e-12)
    assert wake.worst == 1


def test_wake_band_is_one_millivolt():
    wake = wake_curves(CASES / "curves_wake.txt", tolerance=2e-3)
    # pixel 3 enters a 2 mV band at 2.0 us, pixel 1 at 1.6 us
    assert wake.settle[2] == pytest.approx(2.0e-6, abs=1e-12)
    assert wake.settle[0] == pytest.approx(1.6e-6, abs=1e-12)


@pytest.mark.parametrize("name, words", [("curves_wake_garbled.txt", "not finite"),
                                         ("curves_wake_short.txt", "before the horizon"),
                                         ("curves_lin_point.txt", "no vector"),
                                         ("missing.txt", "missing")])
def test_wake_curves_refuse_bad_files(name, words):
    with pytest.raises(MeasurementError, match=words):
        wake_curves(CASES / name)


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def test_loop_curves_find_each_crossover():
    frequency, curves = loop_curves(CASES / "curves_loop.txt")
    assert frequency[0] == 10.0
    single, common = curves["single"][2], curves["common"][2]
    assert single.frequency == pytest.approx(15e3)
    assert single.phase == pytest.approx(-120.0)
    assert single.margin == pytest.approx(60.0)
    assert common.frequency == pytest.approx(40e3)
    assert common.margin == pytest.approx(55.0)


def test_crossover_takes_the_first_fall():
    cross = crossover([1.0, 2.0, 3.0, 4.0], [-5.0, 5.0, -5.0, -10.0], [0.0, -90.0, -110.0, -120.0])
    assert cross.frequency == pytest.approx(2.5)
    assert cross.margin == pytest.approx(80.0)


@pytest.mark.parametrize("first, second, lowest", [(60.0, 55.0, "b"), (55.0, 60.0, "a")])
def test_lowest_margin_in_both_orders(first, second, lowest):
    margins = {"a": Crossover(1e5, first - 180, first), "b": Crossover(2e5, second - 180, second)}
    assert lowest_margin(margins) == lowest


@pytest.mark.parametrize("name, words", [("curves_loop_garbled.txt", "fields"),
                                         ("curves_loop_no_crossing.txt", "never falls"),
                                         ("curves_wake.txt", "not frequency"),
                                         ("missing.txt", "missing")])
def test_loop_curves_refuse_bad_files(name, words):
    with pytest.raises(MeasurementError, match=words):
        loop_curves(CASES / name)


def test_read_columns_refuses_a_falling_scale(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text(" frequency single_db\n 10 1\n 5 2\n")
    with pytest.raises(MeasurementError, match="not increasing"):
        read_columns(path)


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

CELLS = """* The cells of bench loop
* piaq_quad, extracted by Magic
.subckt piaq_quad A B
.ends piaq_quad

* piaq_csa
.subckt piaq_csa A B
.ends piaq_csa
"""


def run_folder(tmp_path, name="slow_cold_iph_1e-07", deck="header.spice", cells=CELLS):
    folder = tmp_path / name
    folder.mkdir()
    (folder / deck).write_text("* run\n.temp -40\n.param vdd=3.0\n.param iph=1e-07\n")
    (folder / "cells.spice").write_text(cells)
    (folder / "loop_run.sp").write_text("loop\n.include /repo/ip/piaq_bias.sp\n")
    return folder


def test_read_run_names_corner_and_netlist(tmp_path):
    run = read_run(run_folder(tmp_path), CORNERS)
    assert run.corner == "slow_cold"
    assert (run.temp, run.vdd) == (-40.0, 3.0)
    assert run.extracted == ["piaq_quad"]
    assert run.schematic == ["piaq_csa", "piaq_bias"]
    assert run.netlist() == "extracted quad, schematic column amplifier and bias tree"


def test_run_corner_takes_the_longest_name():
    assert run_corner("build/tt_gn_1", CORNERS) == "tt"
    assert run_corner("build/fast_hot", CORNERS + ["fast"]) == "fast_hot"
    with pytest.raises(MeasurementError):
        run_corner("build/nokit_gn_1", CORNERS)


def test_run_without_a_cell_list_fails(tmp_path):
    folder = run_folder(tmp_path, cells="* nothing here\n")
    (folder / "loop_run.sp").unlink()
    with pytest.raises(MeasurementError, match="names no cell"):
        run_cells(folder)
    (folder / "cells.spice").unlink()
    with pytest.raises(MeasurementError, match="missing"):
        read_run(folder, CORNERS)


def test_sources_text_keeps_the_common_folder():
    text = sources_text(["build/plots/wake_tt/wake.txt", "build/plots/wake_fast_hot/wake.txt"])
    assert text == "build/plots/ (wake_tt/wake.txt, wake_fast_hot/wake.txt)"


# ----------------------------------------------------------------------------
# Plot scripts
# ----------------------------------------------------------------------------

def plot(script, *arguments):
    return subprocess.run([sys.executable, f"doc/{script}", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def test_plot_loop_draws_a_small_png(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "loop.txt").write_text((CASES / "curves_loop.txt").read_text())
    target = tmp_path / "loop.png"
    result = plot("plot_loop.py", target, folder / "loop.txt")
    assert result.returncode == 0, result.stderr
    assert "pm_deg = 55.0000" in result.stdout
    assert 1000 < target.stat().st_size < 80_000


@pytest.mark.parametrize("script, name", [("plot_wake.py", "curves_wake_garbled.txt"),
                                          ("plot_loop.py", "curves_loop_garbled.txt"),
                                          ("plot_loop.py", "missing.txt")])
def test_plot_scripts_fail_without_drawing(tmp_path, script, name):
    folder = run_folder(tmp_path)
    source = folder / name
    if (CASES / name).exists():
        source.write_text((CASES / name).read_text())
    target = tmp_path / "out.png"
    result = plot(script, target, source)
    assert result.returncode != 0
    assert result.stderr.startswith(script.replace(".py", ":"))
    assert not target.exists()


def test_plot_transfer_needs_both_gains(tmp_path):
    folder = tmp_path / "slow_cold_gn_1"
    folder.mkdir()
    (folder / "run.sp").write_text("* run\n.temp -40\n.param vdd=3.0\n.param gn=1\n")
    (folder / "cells.spice").write_text(CELLS)
    for number, (current, output) in enumerate(zip(*straight_sweep())):
        write_point(folder, number, current, output)
    result = plot("plot_transfer.py", tmp_path / "t.png", tmp_path / "i.png", folder)
    assert result.returncode != 0
    assert result.stderr.startswith("plot_transfer: runs at gn = [1], both gains are needed")
    assert not (tmp_path / "t.png").exists()
