# ============================================================================
# tests/test_subarray.py    Sub-array spreads, draws and offset rules
# ============================================================================

import shutil
from pathlib import Path

import numpy
import pytest

from piaq import subarray
from piaq.subarray import PixelTable
from piaq.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"


# ----------------------------------------------------------------------------
# Offset runs
# ----------------------------------------------------------------------------

def test_offset_log_known_values():
    sample = subarray.read_sample(CASES / "model_offset_good.log", 1)
    assert sample.biases == pytest.approx((0.735e-3, -0.184e-3, 1.178e-3, 0.076e-3))
    assert sample.dim[2] == pytest.approx(0.197143)
    assert sample.bright[0] == pytest.approx(0.988436)
    assert (sample.cut_off, sample.over_range) == (0, 0)


def test_offset_log_missing_a_bias_fails():
    with pytest.raises(MeasurementError, match="bias_pixel4_mv printed 0 times"):
        subarray.read_sample(CASES / "model_offset_missing.log", 1)


def test_offset_log_garbled_swing_fails():
    with pytest.raises(MeasurementError, match="cannot read"):
        subarray.read_sample(CASES / "model_offset_garbled.log", 1)


def test_a_short_set_of_samples_fails(tmp_path):
    for number in (1, 2):
        folder = tmp_path / f"tt_sample_{number}"
        folder.mkdir()
        shutil.copy(CASES / "model_offset_good.log", folder / "run.log")
    assert len(subarray.read_samples(tmp_path, 2)) == 2
    with pytest.raises(MeasurementError, match="2 sample runs, expected 30"):
        subarray.read_samples(tmp_path)


# ----------------------------------------------------------------------------
# Spreads and draws
# ----------------------------------------------------------------------------

def test_split_of_equal_pixels_is_all_common():
    biases = numpy.array([[1e-3] * 4, [-1e-3] * 4, [0.0] * 4])
    spread = subarray.split(biases)
    assert spread.pixel == pytest.approx(0.0, abs=1e-12)
    assert spread.common == pytest.approx(1e-3)
    assert spread.mean == pytest.approx(0.0, abs=1e-12)


def test_split_recovers_common_pixel_and_positions():
    generator = numpy.random.default_rng(7)
    quads = 20000
    positions = numpy.array([0.2e-3, -0.1e-3, 0.0, -0.1e-3])
    biases = (0.05e-3 + 1.6e-3 * generator.standard_normal(quads)[:, None] + positions[None, :]
              + 0.8e-3 * generator.standard_normal((quads, 4)))
    spread = subarray.split(biases)
    assert spread.common == pytest.approx(1.6e-3, rel=0.03)
    assert spread.pixel == pytest.approx(0.8e-3, rel=0.02)
    assert spread.mean == pytest.approx(0.05e-3, abs=0.03e-3)
    assert spread.positions == pytest.approx(tuple(positions), abs=0.02e-3)
    # the draw from those parts has their spreads again
    drawn = subarray.draw(spread, quads=quads)
    assert subarray.split(drawn).common == pytest.approx(spread.common, rel=0.03)
    assert subarray.split(drawn).pixel == pytest.approx(spread.pixel, rel=0.02)


def test_draw_is_fixed_by_its_seed():
    spread = subarray.Spread(0.0, 1e-3, 1e-3, (0.0,) * 4)
    first, second = subarray.draw(spread), subarray.draw(spread)
    assert first.shape == (6912, 4)
    assert numpy.array_equal(first, second)
    assert not numpy.array_equal(first, subarray.draw(spread, seed=3))


def test_split_refuses_a_wrong_shape():
    with pytest.raises(MeasurementError, match="quads of four"):
        subarray.split(numpy.zeros((5, 3)))


# ----------------------------------------------------------------------------
# Offset rules on a plain pixel
# ----------------------------------------------------------------------------

def plain_table():
    """0.25 pF, no leak, no steps: 100 nA for 2.5 us is 1 V."""
    currents = numpy.linspace(0, 300e-9, 301)
    falls = currents * 2.5e-6 / 0.25e-12
    return PixelTable(currents, falls, falls, 0.0, 1.0, 0.0, 0.25e-12)


def test_node_swing_and_output_follow_the_bias():
    table = plain_table()
    assert subarray.node_swing(table, 100e-9, numpy.array([0.0]))[0] == pytest.approx(1.0)
    assert subarray.node_swing(table, 100e-9, numpy.array([1e-3]))[0] == pytest.approx(1.1)
    assert subarray.node_swing(table, 10e-9, numpy.array([-2e-3]))[0] == pytest.approx(0.0)
    assert subarray.output(table, 100e-9, numpy.array([-1e-3]), common=1e-3)[0] == pytest.approx(1.0)


def test_cut_off_bias_and_prediction():
    table = plain_table()
    # 10 mV of swing takes 1 nA, so the cut lies at -0.9 mV
    assert subarray.cut_off_bias(table) == pytest.approx(-0.9e-3)
    biases = numpy.array([[-1.0e-3, -0.8e-3, 0.0, 2.5e-3]])
    result = subarray.predict(table, biases)
    assert result.cut_off == pytest.approx(0.25)
    assert result.over_range == pytest.approx(0.25)
    shifted = subarray.predict(table, biases, common=0.5e-3)
    assert shifted.cut_off == 0
    assert shifted.over_range == pytest.approx(0.25)
    # clamped pixels share the pedestal only past their cut
    assert shifted.pedestal - result.pedestal == pytest.approx((0.05 + 0.05) / 4, rel=1e-6)
    lit = numpy.array([[0.0, 0.5e-3, 1e-3, 0.2e-3]])
    step = subarray.predict(table, lit, common=0.5e-3).pedestal - subarray.predict(table, lit).pedestal
    assert step == pytest.approx(0.05, rel=1e-6)
