# ============================================================================
# tests/test_model.py    Model equations on known answers and bad parameters
# ============================================================================

import math

import numpy
import pytest

from piaq import model
from piaq.model import ModelError

LEVELS = (2.7, 2.2, 1.7)


def injection(**changes):
    values = dict(amp_gain=45000.0, gm=1.4e-6, gmb=0.3e-6, gm_amp=8e-6, gate_cap=0.35e-12,
                  drain_levels=LEVELS, gate_drain_caps=(1e-15,) * 3, gds_over_gm=(1e-3,) * 3,
                  bias_dark=20e-6, bias_lit=15e-6, lit_current=100e-9, detector_cap=1e-12)
    values.update(changes)
    return model.Injection(**values)


def pixel(**changes):
    values = dict(levels=LEVELS, node_caps=(0.25e-12,) * 3, hold_caps=(0.25e-12,) * 3,
                  drain_coupling=(0.0,) * 3, bus_coupling=(0.0,) * 3, release_kick=0.0,
                  reset_step=0.0, switch_levels=(2.7, 1.7), switch_steps=(0.0, 0.0), start=2.7)
    values.update(changes)
    return model.Pixel(**values)


# ----------------------------------------------------------------------------
# Injection
# ----------------------------------------------------------------------------

def test_loop_efficiency_is_the_equation():
    loop = 45000 * 1.4e-6 * 100e3
    assert model.loop_efficiency(45000, 1.4e-6) == pytest.approx(loop / (1 + loop), rel=1e-12)
    assert model.loop_efficiency(10, 1e-6) == pytest.approx(0.5)


def test_leak_capacitance_adds_coupling_and_gate_climb():
    # (1 fF + 0.35 pF * 1e-3) / (8 uS * 100 kOhm)
    assert model.leak_capacitance(1e-15, 0.35e-12, 1e-3, 8e-6) == pytest.approx(1.6875e-15, rel=1e-9)
    assert model.leak_capacitance(1e-15, 0.35e-12, 1e-3, 16e-6) == pytest.approx(0.84375e-15, rel=1e-9)


def test_loop_lag():
    # 0.35 pF * (10 + 1.4 + 0.3) uS / (1.4 uS * 8 uS)
    assert model.loop_lag(0.35e-12, 1.4e-6, 0.3e-6, 8e-6) == pytest.approx(3.65625e-7, rel=1e-9)


def test_leak_charge_of_a_ramp_with_and_without_lag():
    # C_leak is 1.6875 fF at every level, the drain falls 1 V
    leak = 1.6875e-15
    fast = injection(gate_cap=0.35e-12, gm=1.4e-6, gm_amp=8e-6)
    lag = model.loop_lag(fast.gate_cap, fast.gm, fast.gmb, fast.gm_amp)
    duration = 2.5e-6
    rate = 1.0 / duration
    settled = leak * (1 - lag / duration * (1 - math.exp(-duration / lag)))
    detector = fast.detector_cap * fast.shunt * leak * rate * (1 - math.exp(-duration / lag))
    assert model.leak_charge(fast, 2.7, 1.7) == pytest.approx(settled + detector, rel=1e-4)
    # twice the fall, twice the charge less the same lag share
    assert model.leak_charge(fast, 2.7, 1.7) < leak * 1.0 + detector
    with pytest.raises(ModelError, match="must fall"):
        model.leak_charge(fast, 1.7, 2.7)


def test_static_bias_between_and_past_the_points():
    inj = injection()
    assert model.static_bias(inj, 0) == pytest.approx(20e-6)
    assert model.static_bias(inj, 50e-9) == pytest.approx(17.5e-6)
    assert model.static_bias(inj, 100e-9) == pytest.approx(15e-6)
    slope = 100e3 * (1 - model.loop_efficiency(45000, 1.4e-6)) / 100e3
    assert model.static_bias(inj, 200e-9) == pytest.approx(15e-6 - 100e-9 * slope)


def test_injected_charge_signs():
    inj = injection(bias_dark=0.0, bias_lit=0.0, gate_drain_caps=(1e-21,) * 3, gds_over_gm=(1e-9,) * 3)
    assert model.injected_charge(inj, 100e-9, 2.7, 1.7) == pytest.approx(250e-15, rel=1e-5)
    # a detector held 1 mV above VREF draws 10 nA more through the shunt
    lifted = injection(bias_dark=1e-3, bias_lit=1e-3, gate_drain_caps=(1e-21,) * 3, gds_over_gm=(1e-9,) * 3)
    assert model.injected_charge(lifted, 100e-9, 2.7, 1.7) == pytest.approx(275e-15, rel=1e-5)
    # the leak takes charge away
    assert model.injected_charge(injection(), 100e-9, 2.7, 1.7) < 250e-15 + 15e-6 / 100e3 * 2.5e-6


def test_efficiency_lies_below_the_equation_by_the_end_leak():
    inj, pix = injection(), pixel()
    # without lag and detector terms, the loss is C_leak over the node capacitance
    expected = 1 - 1.6875e-15 / 0.25e-12
    value = model.efficiency(inj, pix)
    assert value < model.loop_efficiency(inj.amp_gain, inj.gm)
    assert value == pytest.approx(expected, abs=0.0015)
    assert model.efficiency(injection(gm_amp=16e-6), pix) > value


# ----------------------------------------------------------------------------
# Pixel
# ----------------------------------------------------------------------------

def test_node_fall_with_constant_and_rising_capacitance():
    assert model.node_fall(pixel(), 250e-15, 2.7) == pytest.approx(1.0, rel=1e-9)
    # C(V) = 0.2 pF + 0.1 pF/V * (2.7 - V): 1 V takes 0.2 + 0.05 = 0.25 pC
    sloped = pixel(node_caps=(0.2e-12, 0.25e-12, 0.3e-12))
    assert model.node_fall(sloped, 250e-15, 2.7) == pytest.approx(1.0, rel=1e-4)


def test_pixel_read_terms():
    inj = injection(bias_dark=0.0, bias_lit=0.0, gate_drain_caps=(1e-21,) * 3, gds_over_gm=(1e-9,) * 3)
    plain = model.pixel_read(inj, pixel(), 100e-9)
    assert plain.fall == pytest.approx(1.0, rel=1e-4)
    assert plain.swing == pytest.approx(1.0, rel=1e-4)
    assert plain.charge == pytest.approx(250e-15, rel=1e-4)
    # the switch steps: reset read up 3 mV, signal read up 4 mV at every level
    stepped = model.pixel_read(inj, pixel(reset_step=3e-3, switch_steps=(4e-3, 4e-3)), 100e-9)
    assert stepped.swing == pytest.approx(1.0 - 1e-3, rel=1e-4)
    # 2.5 fF to the drain of 250 fF lifts the signal read by 1 % of the fall
    coupled = model.pixel_read(inj, pixel(drain_coupling=(2.5e-15,) * 3), 100e-9)
    assert coupled.swing == pytest.approx(0.99, rel=1e-4)
    # the release kick shortens the fall from VRST by its step
    kicked = model.pixel_read(inj, pixel(release_kick=5e-3), 100e-9)
    assert kicked.swing == pytest.approx(1.0 - 5e-3, rel=1e-4)
    # bus coupling leaves the swing and lowers the charge
    bused = model.pixel_read(inj, pixel(bus_coupling=(25e-15,) * 3), 100e-9)
    assert bused.charge == pytest.approx(225e-15, rel=1e-4)


def test_switch_step_is_straight_through_two_levels():
    pix = pixel(switch_levels=(2.7, 1.7), switch_steps=(5e-3, -2e-3))
    assert model.switch_step(pix, 2.7) == pytest.approx(5e-3)
    assert model.switch_step(pix, 1.7) == pytest.approx(-2e-3)
    assert model.switch_step(pix, 2.2) == pytest.approx(1.5e-3)
    reversed_order = pixel(switch_levels=(1.7, 2.7), switch_steps=(-2e-3, 5e-3))
    assert model.switch_step(reversed_order, 2.2) == pytest.approx(1.5e-3)


def test_drain_share():
    pix = pixel(node_caps=(0.26e-12,) * 3, hold_caps=(0.25e-12,) * 3, drain_coupling=(1e-15,) * 3)
    assert model.drain_share(pix, 1.7, 2.7) == pytest.approx(1 - 0.249e-12 / 0.26e-12, rel=1e-6)


# ----------------------------------------------------------------------------
# Column and buffer
# ----------------------------------------------------------------------------

def column():
    return model.Column(charges=(50e-15, 290e-15), outputs=(1.4, 0.42), buses=(2.40, 1.42))


def test_column_transfer():
    col = column()
    assert model.feedback_capacitance(col) == pytest.approx(240e-15 / 0.98)
    assert model.column_output(col, 170e-15) == pytest.approx(0.91)
    assert model.column_output(col, 290e-15) == pytest.approx(0.42)
    with pytest.raises(ModelError, match="outside"):
        model.column_output(col, 400e-15)


def test_column_reads_in_either_order():
    swapped = model.Column(charges=(290e-15, 50e-15), outputs=(0.42, 1.4), buses=(1.42, 2.40))
    assert model.feedback_capacitance(swapped) == pytest.approx(240e-15 / 0.98)
    assert model.column_output(swapped, 170e-15) == pytest.approx(0.91)


def test_buffer_inl_of_a_bent_transfer():
    buf = model.Buffer(inputs=(0.2, 0.6, 1.0, 1.4, 1.8), outputs=(1.2, 1.6, 2.003, 2.4, 2.8))
    assert model.buffer_inl(buf, 0.2, 1.8) == pytest.approx(3e-3)
    straight = model.Buffer(inputs=(0.2, 1.0, 1.8), outputs=(1.2, 2.0, 2.8))
    assert model.buffer_inl(straight, 0.3, 1.5) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(ModelError, match="no table point"):
        model.buffer_inl(straight, 0.3, 0.5)


def test_buffer_and_bias_kick():
    buf = model.Buffer(inputs=(0.2, 1.0, 1.8), outputs=(1.2, 2.0, 2.8))
    assert model.buffer_output(buf, 0.6) == pytest.approx(1.6)
    assert model.buffer_gain(buf, 0.42, 1.4) == pytest.approx(1.0)
    with pytest.raises(ModelError, match="outside"):
        model.buffer_output(buf, 1.9)
    # the test reads carry 2 mV more swing than the DC transfer
    col = model.Column(charges=(50e-15, 290e-15), outputs=(1.4, 0.42), buses=(2.402, 1.42))
    assert model.bias_kick(col, buf) == pytest.approx(2e-3)


def test_frame_rises_with_light_and_keeps_its_sign():
    inj = injection(bias_dark=0.0, bias_lit=0.0, gate_drain_caps=(1e-21,) * 3, gds_over_gm=(1e-9,) * 3)
    pix = pixel()
    buf = model.Buffer(inputs=(0.2, 1.8), outputs=(1.2, 2.8))
    reset_charge = 0.25e-12 * 1.1
    col = model.Column(charges=(reset_charge - 250e-15, reset_charge), outputs=(1.6 - 0.025 / 0.25, 1.6 - 1.1),
                       buses=(2.6 - 0.1, 2.6 - 1.1))
    full = model.frame(inj, pix, col, buf, 100e-9, reset_charge)
    assert full.output == pytest.approx(1.0, rel=1e-3)
    assert full.column_gain == pytest.approx(1.0, rel=1e-3)
    half = model.frame(inj, pix, col, buf, 60e-9, reset_charge)
    assert 0 < half.output < full.output
    assert half.output == pytest.approx(0.6, rel=1e-3)


# ----------------------------------------------------------------------------
# Offset
# ----------------------------------------------------------------------------

def test_offset_current_and_rules():
    assert model.shunt_current(1e-3) == pytest.approx(10e-9)
    assert model.shunt_current(-1e-3) == pytest.approx(-10e-9)
    assert model.injection_current(10e-9, -0.5e-3) == pytest.approx(5e-9)
    assert model.injection_current(10e-9, -2e-3) == 0
    # a common 1 mV below VREF brings a -1.5 mV pixel back to 5 nA
    assert model.injection_current(10e-9, -1.5e-3, common=1e-3) == pytest.approx(5e-9)
    assert list(model.injection_current(100e-9, numpy.array([1e-3, -1e-3]))) == pytest.approx([110e-9, 90e-9])
    assert list(model.cut_off([0.009, 0.011])) == [True, False]
    assert list(model.over_range([1.21, 1.19])) == [True, False]


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def test_ktc_of_the_integration_capacitor():
    assert model.ktc(27, 0.25e-12) == pytest.approx(128.7e-6, rel=1e-3)
    assert model.ktc(27, 1e-12) == pytest.approx(128.7e-6 / 2, rel=1e-3)


def test_window_weight():
    assert model.window_weight(0.0) == pytest.approx((2.5e-6) ** 2)
    assert model.window_weight(1 / 2.5e-6) == pytest.approx(0.0, abs=1e-24)
    assert model.window_weight(0.5 / 2.5e-6) == pytest.approx(1 / (math.pi * 2e5) ** 2)


def test_window_charge_of_white_noise():
    # one-sided white density S over a window T leaves S * sqrt(T / 2)
    frequency = numpy.logspace(0, 10, 201)
    density = numpy.full_like(frequency, 1e-13)
    assert model.window_charge(frequency, density) == pytest.approx(1e-13 * math.sqrt(1.25e-6), rel=1e-3)
    assert model.window_charge(frequency, 2 * density) == pytest.approx(2e-13 * math.sqrt(1.25e-6), rel=1e-3)


def test_window_charge_of_flicker_noise():
    # S^2 = a / f from 1 Hz to 1 kHz, where the weight is T^2 within 1e-5
    a = 1e-22
    expected = math.sqrt(a * 2.5e-6 ** 2 * math.log(1000))
    density = [math.sqrt(a), math.sqrt(a / 1000)]
    assert model.window_charge([1.0, 1000.0], density) == pytest.approx(expected, rel=1e-3)
    # the same band inside a wider white tail keeps its share
    frequency = [1.0, 1000.0, 1e9]
    wide = model.window_charge(frequency, [math.sqrt(a), math.sqrt(a / 1000), math.sqrt(a / 1000)])
    assert wide > expected
    assert wide < math.hypot(expected, math.sqrt(a / 1000) * math.sqrt(1.25e-6)) * 1.01


def test_window_charge_refuses_a_bad_spectrum():
    with pytest.raises(ModelError, match="rise"):
        model.window_charge([1.0, 10.0, 5.0], [1e-13] * 3)
    with pytest.raises(ModelError, match="finite"):
        model.window_charge([1.0, 10.0], [1e-13, math.nan])
    with pytest.raises(ModelError, match="equal"):
        model.window_charge([1.0, 10.0], [1e-13])
    with pytest.raises(ModelError, match="negative"):
        model.window_charge([1.0, 10.0], [1e-13, -1e-13])


def test_readout_noise_sums_in_power():
    pixel_noise, ktc_noise, total = model.readout_noise(1e-16, 0.25e-12, 0.25e-12, 0.25e-12, 0.25e-12, 27)
    assert pixel_noise == pytest.approx(400e-6)
    assert ktc_noise == pytest.approx(2 * model.ktc(27, 0.25e-12))
    assert total == pytest.approx(math.hypot(400e-6, ktc_noise))


# ----------------------------------------------------------------------------
# Missing and garbled parameters
# ----------------------------------------------------------------------------

def mapping():
    return dict(amp_gain=45000.0, gm=1.4e-6, gmb=0.3e-6, gm_amp=8e-6, gate_cap=0.35e-12,
                drain_levels=list(LEVELS), gate_drain_caps=[1e-15] * 3, gds_over_gm=[1e-3] * 3,
                bias_dark=20e-6, bias_lit=15e-6)


def test_a_complete_mapping_builds():
    assert model.Injection.from_mapping(mapping()).gm_amp == 8e-6


def test_a_missing_parameter_is_named():
    values = mapping()
    del values["gm_amp"]
    with pytest.raises(ModelError, match="missing parameter gm_amp"):
        model.Injection.from_mapping(values)


def test_an_unknown_parameter_is_named():
    with pytest.raises(ModelError, match="unknown parameter gain"):
        model.Injection.from_mapping({**mapping(), "gain": 1.0})


@pytest.mark.parametrize("name, value, message", [
    ("gm", "1.4u", "not a number"),
    ("gm", None, "not a number"),
    ("gm", math.nan, "not finite"),
    ("gm", -1.4e-6, "must be positive"),
    ("gate_cap", 0.0, "must be positive"),
    ("amp_gain", True, "not a number"),
    ("gds_over_gm", [1e-3, 1e-3], "3 levels but 2 values"),
    ("gds_over_gm", "0.001", "not a list"),
    ("drain_levels", [2.7, 2.7, 1.7], "appears twice"),
    ("drain_levels", [], "empty"),
])
def test_a_garbled_parameter_fails_clearly(name, value, message):
    values = mapping()
    values[name] = value
    with pytest.raises(ModelError, match=message):
        model.Injection.from_mapping(values)


def test_a_mapping_that_is_not_one_fails():
    with pytest.raises(ModelError, match="must be a mapping"):
        model.Pixel.from_mapping([1, 2, 3])


def test_a_column_with_one_read_fails():
    with pytest.raises(ModelError, match="two reads"):
        model.Column(charges=(1e-13,), outputs=(1.0,), buses=(2.0,))
