"""Tests of the amplifier model"""

import math
from dataclasses import replace

import numpy as np
import pytest

from nevbuf import model
from nevbuf.measure import MeasureError, loop_margins
from nevbuf.model_bench import read_parameters

TINY = 1e-22

# a two-stage loop with C_C, the tail, the mirror and node A made negligible: two poles exactly
TWO_POLE = model.Parameters(
    gmi=100e-6, gmb=1.0, gmb2=1.0, gml=1e-3, gmm=1.0, gb=1e-6, gl=1e-4, gsink=5e-5,
    ca=TINY, ca2=TINY, cb=1e-12, cbo=TINY, cm=TINY, cc=TINY, cl=1e-12, ctail=TINY, cgs=TINY,
    cx=TINY, rx=1.0, i_tail=1.0, i_out=1.0, i_mirror=1.0, b_headroom=10.0, mirror_vdsat=0.1)

# figures of the order of the buffer's at tt
BUFFER = model.Parameters(
    gmi=226e-6, gmb=1.46e-3, gmb2=1.47e-3, gml=2.09e-3, gmm=227e-6, gb=2.0e-6, gl=152e-6,
    gsink=112e-6, ca=0.71e-12, ca2=0.69e-12, cb=0.34e-12, cbo=38e-15, cm=0.66e-12,
    cc=2.1e-12, cl=10.3e-12, ctail=1.04e-12, cgs=0.32e-12, cx=2.6e-12, rx=2.6e3,
    i_tail=31.7e-6, i_out=174e-6, i_mirror=54.5e-6, b_headroom=0.76, mirror_vdsat=0.075)


def two_pole_answer(p):
    """Exact loop and closed-loop figures of the two-pole case."""
    gain = p.gmi * p.gml / (p.gb * p.gl)
    pole_b, pole_out = p.gb / p.cb, p.gl / p.cl
    # |T| = 1: (1 + w^2/pb^2)(1 + w^2/po^2) = A^2, a quadratic in w^2
    a = 1 / (pole_b * pole_out) ** 2
    b = 1 / pole_b ** 2 + 1 / pole_out ** 2
    w2 = (-b + math.sqrt(b * b + 4 * a * (gain * gain - 1))) / (2 * a)
    crossing = math.sqrt(w2)
    margin = 180 - math.degrees(math.atan(crossing / pole_b) + math.atan(crossing / pole_out))
    natural = math.sqrt(pole_b * pole_out * (1 + gain))
    damping = (pole_b + pole_out) / (2 * natural)
    return gain, crossing, margin, natural, damping


def exact_settling(natural, damping, band=1e-3):
    """Last exit from the band of an underdamped second-order step, s."""
    t = np.linspace(0, 40 / (damping * natural), 400001)
    damped = natural * math.sqrt(1 - damping ** 2)
    error = np.exp(-damping * natural * t) * (
        np.cos(damped * t) + damping / math.sqrt(1 - damping ** 2) * np.sin(damped * t))
    outside = np.nonzero(np.abs(error) > band)[0]
    return t[outside[-1] + 1]


def test_two_pole_loop_margin_is_exact():
    print("two-pole loop: phase margin against the exact answer")
    gain, crossing, margin, _, _ = two_pole_answer(TWO_POLE)
    found = model.margins(TWO_POLE, start=10, stop=1e10)
    assert found.ugb == pytest.approx(crossing / (2 * math.pi), rel=2e-3)
    assert found.pm_deg == pytest.approx(margin, abs=0.2)
    assert found.dc_gain_db == pytest.approx(20 * math.log10(gain), abs=0.01)


def test_two_pole_settling_is_exact():
    print("two-pole loop: settling of the follower against the exact answer")
    gain, _, _, natural, damping = two_pole_answer(TWO_POLE)
    assert 0.1 < damping < 0.9
    expected = exact_settling(natural, damping)
    t, v = model.linear_step(TWO_POLE, 0.5, 0.0, 1e-13, 40 / (damping * natural), 200001)
    found = model.settling_time(t, v, 0.5, 0.0)
    assert found.final == pytest.approx(0.5 * gain / (1 + gain), rel=1e-3)
    assert found.settle_time == pytest.approx(expected, rel=0.01)


def test_extended_model_reduces_to_eq1():
    print("extended model against Eq. (1) with the added nodes made fast, up to the crossing")
    # Above it they part: half the signal reaches node B through the mirror and skips
    # node A, which moves the zeros of this single-ended stage away from Eq. (4).
    p = replace(BUFFER, ca=TINY, ca2=TINY, cm=TINY, ctail=TINY, cgs=TINY, cbo=TINY, cx=TINY,
                gmm=1.0, gmb2=1.0)
    frequency = np.logspace(3, 7, 13)
    numerator, denominator = model.eq1(p)
    s = 2j * np.pi * frequency
    ratio = model.loop_gain(p, frequency) / (np.polyval(numerator, s) / np.polyval(denominator, s))
    assert np.all(np.abs(np.abs(ratio) - 1) < 0.03)
    assert np.all(np.abs(np.angle(ratio, deg=True)) < 3)


def test_effective_damping_identities():
    print("Eqs. (12) to (14) and (16), (17)")
    xi, omega = model.effective_damping(BUFFER)
    assert xi * omega == pytest.approx(BUFFER.gmb / (2 * BUFFER.cc), rel=1e-12)
    plain, _ = model.damping(BUFFER)
    assert xi / plain == pytest.approx(math.sqrt(BUFFER.cl / (BUFFER.cc + BUFFER.cl)), rel=1e-12)
    assert model.phase_margin_eq16(BUFFER) == pytest.approx(model.phase_margin_eq17(BUFFER),
                                                            abs=0.1)
    assert 60 < model.phase_margin_eq17(BUFFER) < 90


def test_slew_limits_of_both_edges():
    print("large step: rising edge on the tail current, falling edge on the sink")
    rise_limit, fall_limit = model.slew_rates(BUFFER)
    assert rise_limit == pytest.approx(BUFFER.i_tail / (BUFFER.cc + BUFFER.ctail))
    assert fall_limit == pytest.approx(BUFFER.i_out / (BUFFER.cl + BUFFER.cc))
    for step, limit in ((0.5, rise_limit), (-0.5, fall_limit)):
        t, v = model.large_step(BUFFER, step, 0.0, 2e-9, 400e-9, 8001)
        middle = (np.abs(v) > 0.3 * abs(step)) & (np.abs(v) < 0.7 * abs(step))
        slope = abs(np.polyfit(t[middle], v[middle], 1)[0])
        assert slope == pytest.approx(limit, rel=0.15)
    # a starved sink slows only the falling edge
    starved = replace(BUFFER, i_out=BUFFER.i_out / 4)
    _, v_fall = model.large_step(starved, -0.5, 0.0, 2e-9, 400e-9, 8001)
    _, v_base = model.large_step(BUFFER, -0.5, 0.0, 2e-9, 400e-9, 8001)
    assert model.settling_time(np.linspace(0, 400e-9, 8001), v_fall, -0.5, 0.0).settle_time > \
        2 * model.settling_time(np.linspace(0, 400e-9, 8001), v_base, -0.5, 0.0).settle_time


def test_loop_gain_sign():
    print("loop gain is positive real at low frequency")
    loop = model.loop_gain(BUFFER, np.array([10.0, 100.0, 1e3]))
    assert np.all(np.real(loop) > 0)
    assert loop_margins(np.logspace(1, 9, 801), model.loop_gain(BUFFER, np.logspace(1, 9, 801))
                        ).pm_deg > 45


def test_offset_adds_in_power():
    print("offset groups")
    sigma = model.pelgrom_sigma(5e-3, 100.0)
    assert sigma == pytest.approx(0.5e-3)
    groups = [model.OffsetGroup("a", 3e-3 / math.sqrt(2), 1.0),
              model.OffsetGroup("b", 8e-3 / math.sqrt(2), 0.5)]
    assert model.offset_sigma(groups) == pytest.approx(5e-3)
    with pytest.raises(MeasureError):
        model.pelgrom_sigma(5e-3, 0.0)


def test_bad_parameters_fail():
    print("parameters that are not positive numbers")
    with pytest.raises(MeasureError):
        replace(BUFFER, gmb=float("nan"))
    with pytest.raises(MeasureError):
        replace(BUFFER, cc=-1e-12)


def test_parameter_log_missing_or_garbled(tmp_path):
    print("block bench log with a figure missing or garbled")
    log = tmp_path / "params.log"
    log.write_text("gmi_s = 2e-4\n")
    with pytest.raises(MeasureError):
        read_parameters(log)
    log.write_text("gmi_s = 2e-4x\n")
    with pytest.raises(MeasureError):
        read_parameters(log)
