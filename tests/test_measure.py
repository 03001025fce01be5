# ============================================================================
# tests/test_measure.py    Measurement code on signals with known answers
# ============================================================================

import math

import pytest

from piaq.measure import (check_rising, check_sweep, deviations, edges, frame_transfer, linearity,
                          sample_reads, settling, span_end, steady_level, sweep_points, value_at,
                          wake_time)
from piaq.waveform import MeasurementError


def grid(stop, step):
    count = int(round(stop / step))
    return [index * step for index in range(count + 1)]


def pulse(time, rise, fall, high=3.3):
    return [high if rise <= t < fall else 0.0 for t in time]


def exponential_step(time, start, tau, before, after):
    return [before if t < start else after + (before - after) * math.exp(-(t - start) / tau)
            for t in time]


# ----------------------------------------------------------------------------
# Edges and interpolation
# ----------------------------------------------------------------------------

def test_edges_find_rise_and_fall_at_mid_level():
    time = grid(100e-9, 0.1e-9)
    signal = [0.0 if t < 20e-9 else (3.3 if t < 60e-9 else 0.0) for t in time]
    assert edges(time, signal, "rise") == pytest.approx([19.95e-9], abs=0.06e-9)
    assert edges(time, signal, "fall") == pytest.approx([59.95e-9], abs=0.06e-9)


def test_edges_of_a_flat_signal_fail():
    with pytest.raises(MeasurementError):
        edges([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], "rise")


def test_value_at_interpolates_and_refuses_outside():
    assert value_at([0.0, 1.0], [0.0, 2.0], 0.25) == pytest.approx(0.5)
    with pytest.raises(MeasurementError):
        value_at([0.0, 1.0], [0.0, 2.0], 1.5)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def settle_case(first_tau, second_tau):
    """CRST falls at 50 ns (output steps 0.3 V), SEL rises at 300 ns (1.1 V)."""
    time = grid(700e-9, 0.05e-9)
    crst = pulse(time, 0.0, 50e-9)
    sel = pulse(time, 300e-9, 650e-9)
    out = []
    for t in time:
        value = 0.5
        if t >= 50e-9:
            value += 0.3 * (1 - math.exp(-(t - 50e-9) / first_tau))
        if t >= 300e-9:
            value += 1.1 * (1 - math.exp(-(t - 300e-9) / second_tau))
        out.append(value)
    return time, out, sel, crst


@pytest.mark.parametrize("first_tau, second_tau", [(5e-9, 12e-9), (12e-9, 5e-9)])
def test_settling_picks_the_slower_edge_in_either_order(first_tau, second_tau):
    time, out, sel, crst = settle_case(first_tau, second_tau)
    worst, per_edge = settling(time, out, [(sel, "rise"), (crst, "fall")], [sel, crst])
    expected_first = first_tau * math.log(0.3 / 1e-3)
    expected_second = second_tau * math.log(1.1 / 1e-3)
    assert per_edge[0][1] == pytest.approx(expected_first, rel=0.01)
    assert per_edge[1][1] == pytest.approx(expected_second, rel=0.01)
    assert worst == pytest.approx(max(expected_first, expected_second), rel=0.01)


def test_settling_tolerance_is_one_millivolt_not_two():
    time, out, sel, crst = settle_case(5e-9, 10e-9)
    worst_1mv, _ = settling(time, out, [(sel, "rise"), (crst, "fall")], [sel, crst], tolerance=1e-3)
    worst_2mv, _ = settling(time, out, [(sel, "rise"), (crst, "fall")], [sel, crst], tolerance=2e-3)
    assert worst_1mv - worst_2mv == pytest.approx(10e-9 * math.log(2), rel=0.02)


def test_settling_timed_from_select_rise_not_fall():
    time, out, sel, crst = settle_case(5e-9, 10e-9)
    _, per_edge = settling(time, out, [(sel, "rise")], [sel, crst])
    assert per_edge[0][0] == pytest.approx(300e-9, abs=0.1e-9)
    assert per_edge[0][1] == pytest.approx(10e-9 * math.log(1100), rel=0.01)


def test_settling_fails_when_the_window_ends_first():
    time, out, sel, crst = settle_case(5e-9, 150e-9)
    with pytest.raises(MeasurementError):
        settling(time, out, [(sel, "rise"), (crst, "fall")], [sel, crst])


def test_settling_fails_without_a_trigger_edge():
    time = grid(100e-9, 1e-9)
    sel = pulse(time, 0.0, 200e-9)
    crst = pulse(time, 20e-9, 40e-9)
    with pytest.raises(MeasurementError):
        settling(time, [1.0] * len(time), [(sel, "rise")], [sel, crst])


# ----------------------------------------------------------------------------
# Wake-up
# ----------------------------------------------------------------------------

WAKE_STEPS = (0.02, -0.01, 0.015, 0.005)


def wake_case(taus):
    time = grid(14e-6, 2e-9)
    pd = [3.3 if t < 1e-6 else 0.0 for t in time]
    nodes = [exponential_step(time, 1e-6, tau, 1.2 + amplitude, 1.2)
             for tau, amplitude in zip(taus, WAKE_STEPS)]
    return time, pd, nodes


def two_wakes(taus):
    """A frame with a slow wake, a sleep, and a second wake with the given
    time constants."""
    time = grid(30e-6, 2e-9)
    pd = [3.3 if t < 1e-6 or 14e-6 <= t < 16e-6 else 0.0 for t in time]
    nodes = [[first if t < 16e-6 else second for t, first, second in
              zip(time, exponential_step(time, 1e-6, 1e-6, 1.25, 1.2),
                  exponential_step(time, 16e-6, tau, 1.2 + amplitude, 1.2))]
             for tau, amplitude in zip(taus, WAKE_STEPS)]
    return time, pd, nodes


@pytest.mark.parametrize("taus", [(0.2e-6, 0.4e-6, 0.1e-6, 0.3e-6), (0.4e-6, 0.2e-6, 0.3e-6, 0.1e-6)])
@pytest.mark.parametrize("case, last", [(wake_case, False), (two_wakes, True)])
def test_wake_time_is_the_slowest_node(taus, case, last):
    time, pd, nodes = case(taus)
    expected = max(tau * math.log(abs(amplitude) / 1e-3) for tau, amplitude in zip(taus, WAKE_STEPS))
    assert wake_time(time, pd, nodes, last=last) == pytest.approx(expected, rel=0.01)


def test_wake_time_counts_from_release_not_from_start():
    time, pd, nodes = wake_case((0.2e-6,) * 4)
    assert wake_time(time, pd, nodes) == pytest.approx(0.2e-6 * math.log(20), rel=0.01)


def test_wake_time_fails_when_the_record_is_short():
    time, pd, nodes = wake_case((0.2e-6,) * 4)
    cut = len([t for t in time if t <= 8e-6])
    with pytest.raises(MeasurementError):
        wake_time(time[:cut], pd[:cut], [node[:cut] for node in nodes])


def test_wake_time_fails_on_two_releases_unless_last():
    time, pd, nodes = two_wakes((0.2e-6,) * 4)
    with pytest.raises(MeasurementError):
        wake_time(time, pd, nodes)


def test_wake_time_fails_without_release():
    time = grid(14e-6, 2e-9)
    with pytest.raises(MeasurementError):
        wake_time(time, [0.0] * len(time), [[1.2] * len(time)])
    with pytest.raises(MeasurementError):
        wake_time(time, [0.0] * len(time), [[1.2] * len(time)], last=True)


# ----------------------------------------------------------------------------
# Frame reads
# ----------------------------------------------------------------------------

def test_frame_reads_signal_minus_reset_scaled():
    time = grid(4e-6, 1e-9)
    selects = [pulse(time, 0.2e-6 + k * 0.3e-6, 0.3e-6 + k * 0.3e-6) +
               [0.0] * 0 for k in range(4)]
    # reset-level reads follow 2 us later
    selects = [[max(a, b) for a, b in zip(select, pulse(time, 2.2e-6 + k * 0.3e-6, 2.3e-6 + k * 0.3e-6))]
               for k, select in enumerate(selects)]
    signal_levels = [1.50, 1.40, 1.30, 1.20]
    out = []
    for t in time:
        value = 0.45
        for k, level in enumerate(signal_levels):
            if 0.2e-6 + k * 0.3e-6 <= t < 0.3e-6 + k * 0.3e-6:
                value = level
        out.append(value)
    samples = sample_reads(time, out, selects)
    assert [reads[0] for reads in samples] == pytest.approx(signal_levels)
    assert [reads[1] for reads in samples] == pytest.approx([0.45] * 4)
    transfers = frame_transfer(samples, [100e-9, 90e-9, 80e-9, 70e-9])
    assert transfers == pytest.approx([1.05, 0.95 * 100 / 90, 0.85 * 100 / 80, 0.75 * 100 / 70])


def test_frame_transfer_refuses_a_missing_read():
    with pytest.raises(MeasurementError):
        frame_transfer([[1.5]], [100e-9])
    with pytest.raises(MeasurementError):
        frame_transfer([[1.5, 0.5]], [100e-9, 90e-9])


# ----------------------------------------------------------------------------
# Linearity
# ----------------------------------------------------------------------------

def sweep(count=16, step=10e-9):
    return [index * step for index in range(count)]


def test_linearity_of_a_straight_line():
    current = sweep()
    output = [1e7 * x for x in current]
    inl, reach = linearity(current, output)
    assert inl == pytest.approx(0.0, abs=1e-12)
    assert reach == pytest.approx(1.5)


def test_linearity_of_a_known_bow():
    # y = u - b u^2 with u = 0.1 V per step: endpoint INL over 1.2 V is b * 1.2^2 / 4
    bow = 4e-3
    current = sweep()
    output = [u - bow * u * u for u in (1e7 * x for x in current)]
    inl, _ = linearity(current, output)
    assert inl == pytest.approx(bow * 1.2 ** 2 / 4, rel=0.03)


def test_linearity_range_stops_at_compression():
    current = sweep()
    output = [u if u <= 1.3 + 1e-9 else 1.3 + 0.5 * (u - 1.3) for u in (1e7 * x for x in current)]
    inl, reach = linearity(current, output)
    assert inl == pytest.approx(0.0, abs=1e-9)
    assert reach == pytest.approx(1.3)


def test_linearity_ignores_the_order_of_points():
    current = sweep()
    output = [u + 3e-3 * u * u for u in (1e7 * x for x in current)]
    assert linearity(current, output) == pytest.approx(linearity(current[::-1], output[::-1]))


@pytest.mark.parametrize("first, second", [(2e-3, -1e-3), (-1e-3, 2e-3), (-2e-3, 1e-3), (1e-3, -2e-3)])
def test_linearity_picks_the_larger_deviation(first, second):
    current = sweep()
    output = [1e7 * x for x in current]
    output[3] += first
    output[8] += second
    inl, _ = linearity(current, output)
    assert inl == pytest.approx(2e-3, rel=1e-6)


def test_deviations_keep_their_sign():
    points = [(0.0, 0.0), (1.0, 1.002), (2.0, 2.0)]
    assert deviations(points) == pytest.approx([0.0, 2e-3, 0.0])
    assert span_end(sweep_points([0.0, 1.0, 2.0, 3.0], [0.0, 0.6, 1.2, 1.8]), 1.2) == 2


def test_a_falling_read_is_refused():
    check_rising([(0.0, 0.0), (1.0, 0.5)])
    with pytest.raises(MeasurementError):
        check_rising([(0.0, 0.0), (1.0, -0.5)], "pixel")


def test_linearity_refuses_a_falling_output():
    current = sweep()
    output = [2.6 - 1e7 * x for x in current]
    with pytest.raises(MeasurementError):
        linearity(current, output)


@pytest.mark.parametrize("current, output", [
    ([0.0, 10e-9], [0.0, 0.1]),
    ([0.0, 10e-9, 10e-9, 20e-9], [0.0, 0.1, 0.1, 0.2]),
    ([0.0, 10e-9, 20e-9, 30e-9], [0.0, 0.1, 0.2, 0.3]),
    ([0.0, 10e-9, float("nan"), 150e-9], [0.0, 0.1, 0.5, 1.5]),
    ([0.0, 10e-9, 20e-9], [0.0, 0.1]),
])
def test_linearity_refuses_bad_sweeps(current, output):
    with pytest.raises(MeasurementError):
        linearity(current, output)


def test_sweep_step_of_a_good_sweep():
    assert check_sweep(sweep()[::-1]) == pytest.approx(10e-9)
    assert check_sweep(sweep(step=40e-9)) == pytest.approx(40e-9)


@pytest.mark.parametrize("current", [
    [0.0, 10e-9, 20e-9, 40e-9, 50e-9],
    [10e-9, 20e-9, 30e-9, 40e-9],
    [0.0, 0.0, 0.0],
    [0.0, 10e-9],
])
def test_sweep_with_a_gap_or_no_dark_point_fails(current):
    with pytest.raises(MeasurementError):
        check_sweep(current)


def test_steady_level_returns_the_level_and_refuses_a_moving_one():
    assert steady_level([40e-9] * 5) == 40e-9
    with pytest.raises(MeasurementError):
        steady_level([40e-9, 40e-9, 50e-9])
    with pytest.raises(MeasurementError):
        steady_level([])


def test_edge_time_of_a_slow_ramp_is_at_mid_level():
    time = grid(60e-9, 1e-9)
    signal = [min(3.3, max(0.0, 3.3 * (t - 20e-9) / 20e-9)) for t in time]
    assert edges(time, signal, "rise") == pytest.approx([30e-9], abs=1e-12)


def test_band_entry_is_interpolated_between_coarse_samples():
    from piaq.measure import last_excursion
    time = [0.0, 10e-9, 20e-9, 30e-9]
    signal = [0.5, 0.998, 1.0, 1.0]
    assert last_excursion(time, signal, 0.0, 30e-9, 1.0, 1e-3) == pytest.approx(15e-9)


def test_integration_window_runs_from_reset_release_to_integrate_fall():
    from piaq.measure import integration_window
    time = grid(5e-6, 1e-9)
    reset_n = pulse(time, 0.5e-6, 3.025e-6)
    integrate = [3.3 if t < 3.0e-6 else 0.0 for t in time]
    assert integration_window(time, reset_n, integrate) == pytest.approx(2.5e-6, abs=1e-9)


def test_integration_window_of_zero_length():
    from piaq.measure import integration_window
    time = grid(2e-6, 1e-9)
    reset_n = pulse(time, 0.5e-6, 0.525e-6)
    integrate = [3.3 if (t < 0.499e-6 or 1.0e-6 <= t < 1.5e-6) else 0.0 for t in time]
    assert integration_window(time, reset_n, integrate) == pytest.approx(0.0, abs=1e-9)
