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
    gmi=100e-6, gmb=1.0, gmb2=1.0, gml=1e-3, gmm=1.0, gmc=1.0, gmc2=1.0, gb=1e-6, gl=1e-4,
    gsink=5e-5, ca=TINY, ca2=TINY, cb=1e-12, cbo=TINY, cm=TINY, ccm=TINY, ccb=TINY, cc=TINY,
    cl=1e-12, ctail=TINY, cgs=TINY, cgd=TINY, cx=TINY, rx=1.0, i_tail=1.0, i_out=1.0, i_mirror=1.0,
    b_headroom=10.0, cascode_vdsat=0.1, cb_headroom=10.0, mirror_vdsat=0.1)

# figures of the order of the buffer's at tt
BUFFER = model.Parameters(
    gmi=223e-6, gmb=1.39e-3, gmb2=1.39e-3, gml=2.27e-3, gmm=224e-6, gmc=1.03e-3,
    gmc2=1.03e-3, gb=0.30e-6, gl=75e-6, gsink=40e-6, ca=0.55e-12, ca2=0.52e-12,
    cb=0.23e-12, cbo=45e-15, cm=0.63e-12, ccm=0.26e-12, ccb=0.26e-12, cc=2.0e-12,
    cl=10.3e-12, ctail=0.68e-12, cgs=0.30e-12, cgd=82e-15, cx=4.4e-12, rx=2.6e3, i_tail=31.2e-6,
    i_out=174e-6, i_mirror=55e-6, b_headroom=0.58, cascode_vdsat=0.10, cb_headroom=0.15,
    mirror_vdsat=0.077)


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
    p = replace(BUFFER, ca=TINY, ca2=TINY, cm=TINY, ccm=TINY, ccb=TINY, ctail=TINY, cgs=TINY,
                cgd=TINY, cbo=TINY, cx=TINY, gmm=1.0, gmb2=1.0, gmc=1.0, gmc2=1.0)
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
    # The sink's gate line is left out here, because it takes part of the sink's current
    # while the output falls.
    lineless = replace(BUFFER, cx=TINY)
    for step, limit in ((0.5, rise_limit), (-0.5, fall_limit)):
        t, v = model.large_step(lineless, step, 0.0, 2e-9, 400e-9, 8001)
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


def test_cascoded_mirror_transfer():
    print("cascoded mirror: current from node A' to node B against its closed form")
    p = BUFFER
    nodes = [model.MIRROR, model.NODE_CM, model.NODE_CB]
    e = model._capacitance(p)[np.ix_(nodes, nodes)]
    j = model._conductance(p)[np.ix_(nodes, nodes)]
    into_b = model._conductance(p)[model.NODE_B, model.NODE_CB]
    for f in (1e3, 30e6, 300e6, 1e9):
        s = 2j * math.pi * f
        state = np.linalg.solve(s * e - j, np.array([1.0, 0.0, 0.0]))
        found = into_b * state[2]
        expected = -p.gmm * p.gmc2 * (s * p.ccm + p.gmc) / (
            (s * p.ccb + p.gmc2) * (s * s * p.cm * p.ccm + s * p.cm * p.gmc + p.gmc * p.gmm))
        assert found == pytest.approx(expected, rel=1e-9)
    # a rise of node A' takes current out of node B
    assert model._conductance(p)[model.MIRROR, model.NODE_A2] == pytest.approx(p.gmb2)


def test_gate_drain_capacitance_of_the_feedback_device():
    print("input device's C_gd: s C_gd - g_mi into node A' per volt on fb")
    cgd = 0.1e-12
    p, bare = replace(BUFFER, cgd=cgd), replace(BUFFER, cgd=TINY)
    e, j = model._open(p)
    assert np.allclose(e, model._open(bare)[0], rtol=0, atol=1e-20)
    frequency = np.array([1e6, 16e6, 100e6])
    added = model.loop_gain(p, frequency) - model.loop_gain(bare, frequency)
    for f, difference in zip(frequency, added):
        s = 2j * math.pi * f
        unit = np.zeros(model.STATES)
        unit[model.NODE_A2] = 1.0
        through_a2 = np.linalg.solve(s * e - j, unit)[model.NODE_OUT]
        assert difference == pytest.approx(-s * (cgd - TINY) * through_a2, rel=1e-9)
    # closed, the capacitance joins node A' to the output and node A to vin
    closed = model._capacitance(p)
    assert closed[model.NODE_A2, model.NODE_OUT] == pytest.approx(-cgd)
    assert model._vin_coupling(p)[model.NODE_A] == pytest.approx(cgd)


def test_large_signal_currents_match_the_small_signal_matrix():
    print("large-signal node currents: slope at the operating point is the conductance matrix")
    p = BUFFER
    linear = model._linear_part(p)
    step = 1e-7
    slopes = np.empty((model.STATES, model.STATES))
    for k in range(model.STATES):
        x = np.zeros(model.STATES)
        x[k] = step
        slopes[:, k] = (model._currents(p, linear, x, 0.0)
                        - model._currents(p, linear, -x, 0.0)) / (2 * step)
    expected = model._conductance(p)
    assert np.allclose(slopes, expected, rtol=1e-4, atol=1e-9)


def test_mirror_output_leaves_saturation():
    print("large signal: node B side of the mirror in triode")
    p = BUFFER
    # node B risen by its headroom and half the cascode's V_SD,sat: 3/4 of the current
    half = p.b_headroom + p.cascode_vdsat / 2
    assert model._cascode_current(p, 0.0, half) == pytest.approx(-0.25 * p.i_mirror)
    assert model._cascode_current(p, 0.0, -half) == pytest.approx(0.0)
    assert model._cascode_current(p, 0.0, 2.0) == pytest.approx(-p.i_mirror)
    # the cascode source risen likewise against the mirror device
    rise = p.cb_headroom + p.mirror_vdsat / 2
    assert model._mirror_current(p, 0.0, rise) == pytest.approx(-0.25 * p.i_mirror)
    assert model._mirror_current(p, -1e-3, 0.0) == pytest.approx(p.gmm * 1e-3)


# DC gain and systematic offset

# one side of the folded cascode at tt, g_mb apart from g_m where a source moves
SIDE = {"gmi": 226e-6, "gds_pair": 29e-6, "g_tail": 1.0e-6, "gds_sink": 7.3e-6,
        "gm_cascode": 1.14e-3, "gmb_cascode": 0.22e-3, "gds_cascode": 10.8e-6,
        "gm_mirror_cascode": 0.83e-3, "gmb_mirror_cascode": 0.18e-3,
        "gds_mirror_cascode": 6.6e-6, "gm_mirror": 0.92e-3, "gmb_mirror": 0.23e-3,
        "gds_mirror": 13.5e-6, "r_degeneration": 2.68e3, "gml": 2.2e-3,
        "gds_driver": 32e-6, "gds_output_sink": 48e-6}


def dc_of(side):
    return model.DcFigures(
        gmi=side["gmi"], gds_pair=side["gds_pair"], gds_sink=side["gds_sink"],
        gm_cascode=side["gm_cascode"] + side["gmb_cascode"], gds_cascode=side["gds_cascode"],
        gm_mirror_cascode=side["gm_mirror_cascode"] + side["gmb_mirror_cascode"],
        gds_mirror_cascode=side["gds_mirror_cascode"],
        gm_mirror=side["gm_mirror"] + side["gmb_mirror"], gds_mirror=side["gds_mirror"],
        r_degeneration=side["r_degeneration"], gml=side["gml"],
        gds_driver=side["gds_driver"], gds_output_sink=side["gds_output_sink"])


def nodal(side, fb="fb", inputs=None, injections=None, gates=None):
    """Small-signal DC solution of the whole amplifier with every device written out.

    Node 0 is both supplies and vin. inputs holds known node voltages, injections currents
    into nodes, and gates a voltage on one device's gate (a threshold shift, sign reversed).
    With fb = "out" the amplifier is a follower.
    """
    inputs = {"0": 0.0, **(inputs or {})}
    gates = gates or {}
    unknown = ["tail", "a", "a2", "m", "cm", "cb", "sm", "sb", "b", "out"]
    column = rows = {name: k for k, name in enumerate(unknown)}
    g = np.zeros((len(rows), len(unknown)))
    rhs = np.zeros(len(rows))

    def flow(node_from, node_to, terms):
        # current node_from -> node_to = sum of coefficient * voltage
        for node, sign in ((node_from, 1.0), (node_to, -1.0)):
            if node not in rows:
                continue
            for name, coefficient in terms:
                if name in column:
                    g[rows[node], column[name]] += sign * coefficient
                else:
                    rhs[rows[node]] -= sign * coefficient * inputs[name]

    def device(name, drain, gate, source, gm, gmb=0.0, gds=0.0):
        shift = gates.get(name, 0.0)
        flow(drain, source, [(gate, gm), (source, -(gm + gmb + gds)), ("0", gmb),
                             (drain, gds)])
        if shift:
            for node, sign in ((drain, 1.0), (source, -1.0)):
                if node in rows:
                    rhs[rows[node]] -= sign * gm * shift

    s = side
    flow("tail", "0", [("tail", s["g_tail"])])
    device("xin", "a", "0", "tail", s["gmi"], 0.0, s["gds_pair"])
    device("xfb", "a2", fb, "tail", s["gmi"], 0.0, s["gds_pair"])
    flow("a", "0", [("a", s["gds_sink"])])
    flow("a2", "0", [("a2", s["gds_sink"])])
    device("xmb", "b", "0", "a", s["gm_cascode"], s["gmb_cascode"], s["gds_cascode"])
    device("xmb2", "m", "0", "a2", s["gm_cascode"], s["gmb_cascode"], s["gds_cascode"])
    device("xmc", "m", "0", "cm", s["gm_mirror_cascode"], s["gmb_mirror_cascode"],
           s["gds_mirror_cascode"])
    device("xmc2", "b", "0", "cb", s["gm_mirror_cascode"], s["gmb_mirror_cascode"],
           s["gds_mirror_cascode"])
    device("xmir", "cm", "m", "sm", s["gm_mirror"], s["gmb_mirror"], s["gds_mirror"])
    device("xmir2", "cb", "m", "sb", s["gm_mirror"], s["gmb_mirror"], s["gds_mirror"])
    flow("sm", "0", [("sm", 1 / s["r_degeneration"])])
    flow("sb", "0", [("sb", 1 / s["r_degeneration"])])
    device("xdrv", "out", "b", "0", s["gml"], 0.0, s["gds_driver"])
    flow("out", "0", [("out", s["gds_output_sink"])])
    for node, current in (injections or {}).items():
        rhs[rows[node]] += current
    solution = np.linalg.solve(g, rhs)
    return {name: solution[k] for name, k in column.items()}


def test_stacked_resistance_by_hand():
    print("r_o + R + g_m r_o R")
    assert model.stacked_resistance(10e3, 1e-3, 1e-5) == pytest.approx(1.11e6, rel=1e-12)


def test_dc_gain_by_hand():
    print("DC gain terms of a case worked by hand")
    d = model.DcFigures(gmi=1e-4, gds_pair=1e-6, gds_sink=0.5e-6, gm_cascode=1e-3,
                        gds_cascode=1e-5, gm_mirror_cascode=1e-3, gds_mirror_cascode=1e-5,
                        gm_mirror=1e-3, gds_mirror=1e-5, r_degeneration=10e3, gml=2e-3,
                        gds_driver=30e-6, gds_output_sink=70e-6)
    gain = model.open_loop_gain(d)
    # node A: 0.5 + 0.5 uS, 1 MOhm; M_B over it (1 + 1.01e-3 * 1e6) / 1e-5
    assert 1 / gain.g_down == pytest.approx(1.011e8, rel=1e-12)
    # half the input device's 1 uS times 1 MOhm comes back through the mirror
    assert gain.g_mirrored == pytest.approx(0.5 * gain.g_down, rel=1e-12)
    # up: 1.11 MOhm under the cascode, (1 + 1.01e-3 * 1.11e6) / 1e-5
    assert 1 / gain.g_up == pytest.approx((1 + 1.01e-3 * 1.11e6) / 1e-5, rel=1e-12)
    assert gain.stage2 == pytest.approx(20.0, rel=1e-12)
    assert gain.stage1 == pytest.approx(1e-4 / gain.g_node_b, rel=1e-12)


def test_dc_gain_against_the_whole_circuit():
    print("DC gain and node B's conductance against a nodal solution of every device")
    d = dc_of(SIDE)
    gain = model.open_loop_gain(d)
    loop = nodal(SIDE, inputs={"fb": 1.0})
    print(f"model {20 * math.log10(gain.gain):.2f} dB, "
          f"circuit {20 * math.log10(-loop['out']):.2f} dB")
    assert -loop["out"] == pytest.approx(gain.gain, rel=0.02)
    held = nodal(SIDE, inputs={"fb": 0.0}, injections={"b": 1e-9})
    assert 1e-9 / held["b"] == pytest.approx(gain.g_node_b, rel=0.02)
    # without the path back through the pair and the mirror node B looks 60% stiffer
    assert gain.g_mirrored > 0.5 * gain.g_down


def test_systematic_offset_against_the_whole_circuit():
    print("systematic offset of the follower from V(B) - V(m), both signs")
    d = dc_of(SIDE)
    for current in (1e-6, -2e-6):
        # A current into the output moves node B off the mirror gate.
        follower = nodal(SIDE, fb="out", injections={"out": current})
        terms = model.systematic_offset(d, d, follower["b"] - follower["m"])
        offset = follower["out"]
        print(f"{current * 1e6:+.0f} uA: circuit {offset * 1e6:+.3f} uV, "
              f"model {sum(terms.values()) * 1e6:+.3f} uV")
        assert sum(terms.values()) == pytest.approx(offset, rel=0.02)
        assert np.sign(offset) == np.sign(follower["b"] - follower["m"])
    assert terms["up"] + terms["down"] + terms["mirrored"] == pytest.approx(
        (follower["b"] - follower["m"]) * model.open_loop_gain(d).g_node_b / d.gmi)


def test_systematic_offset_takes_the_mean_of_both_sides():
    print("systematic offset: conductances of the two sides averaged, in both orders")
    d = dc_of(SIDE)
    stiff = replace(d, gds_cascode=2 * d.gds_cascode, gds_mirror_cascode=3 * d.gds_mirror_cascode)
    alone = {side: model.systematic_offset(side, side, 0.1) for side in (d, stiff)}
    for first, second in ((d, stiff), (stiff, d)):
        both = model.systematic_offset(first, second, 0.1)
        for path in ("up", "down", "mirrored"):
            assert both[path] == pytest.approx((alone[d][path] + alone[stiff][path]) / 2)
    assert alone[stiff]["up"] > 2 * alone[d]["up"]
    # a gap of the other sign reverses every term
    reversed_gap = model.systematic_offset(d, stiff, -0.1)
    assert all(reversed_gap[path] == pytest.approx(-both[path]) for path in both)


def test_cascode_offset_gains_against_the_whole_circuit():
    print("input-referred gain of a threshold shift in M_B and in the mirror cascode")
    d = dc_of(SIDE)
    cascode, mirror_cascode = model.cascode_offset_gains(d)
    shift = 1e-3
    for name, gain, gm, gmb in (
            ("xmb", cascode, SIDE["gm_cascode"], SIDE["gmb_cascode"]),
            ("xmc2", mirror_cascode, SIDE["gm_mirror_cascode"], SIDE["gmb_mirror_cascode"])):
        follower = nodal(SIDE, fb="out", gates={name: shift})
        found = abs(follower["out"]) / shift
        print(f"{name}: circuit {found:.4g}, model {gain:.4g}")
        assert found == pytest.approx(gain * gm / (gm + gmb), rel=0.05)


def test_dc_figures_that_are_not_positive_fail():
    print("DC figures that are zero, negative or NaN")
    d = dc_of(SIDE)
    for name, value in (("gds_pair", 0.0), ("gml", -1e-3), ("r_degeneration", float("nan"))):
        with pytest.raises(MeasureError):
            replace(d, **{name: value})


# external pin

def test_pin_without_wire_is_its_whole_capacitance():
    print("pin with no wire: Y_L is exactly s times 50 pF")
    bare = model.PinLoad(r_wire=0.0, l_wire=0.0)
    frequency = np.logspace(3, 9.3, 64)
    expected = 2j * np.pi * frequency * 50e-12
    assert np.allclose(bare.admittance(frequency), expected, rtol=1e-12, atol=0)
    assert model.PIN.total == pytest.approx(50e-12, rel=1e-12)


def test_pin_resonances():
    print("pin: |Y_L| peaks at the wire's resonance and dips at the pad's")
    pin = model.PIN
    f_wire = pin.wire_resonance()
    assert f_wire == pytest.approx(1 / (2 * math.pi * math.sqrt(3e-9 * 48e-12)), rel=1e-12)
    assert f_wire == pytest.approx(419.4e6, rel=1e-3)

    # the series branch is R alone at its resonance
    at_wire = pin.admittance(f_wire)[0]
    assert at_wire == pytest.approx(1 / 0.5 + 2j * math.pi * f_wire * 2e-12, rel=1e-9)

    frequency = np.logspace(8, 10, 400001)
    magnitude = np.abs(pin.admittance(frequency))
    below = frequency < 1e9
    assert frequency[below][np.argmax(magnitude[below])] == pytest.approx(f_wire, rel=1e-4)
    assert magnitude[below].max() == pytest.approx(abs(at_wire), rel=1e-5)

    # above it the wire resonates with the pad, and R (omega C_pad)^2 is left
    f_pad = pin.pad_resonance()
    assert f_pad == pytest.approx(
        1 / (2 * math.pi * math.sqrt(3e-9 * 2e-12 * 48e-12 / 50e-12)), rel=1e-12)
    above = frequency > 1e9
    print(f"wire {f_wire * 1e-6:.1f} MHz, pad {f_pad * 1e-6:.1f} MHz, "
          f"least |Y_L| {magnitude[above].min() * 1e3:.4g} mS")
    assert frequency[above][np.argmin(magnitude[above])] == pytest.approx(f_pad, rel=1e-3)
    assert magnitude[above].min() == pytest.approx(
        0.5 * (2 * math.pi * f_pad * 2e-12) ** 2, rel=0.01)


def test_pin_in_the_loop_gain():
    print("loop gain with the pin: 50 pF lumped without the wire and below the resonances")
    own = BUFFER.with_load(0.3e-12)
    frequency = np.logspace(2, 9, 141)
    lumped = model.loop_gain(model.with_pin(own, model.PIN), frequency)
    bare = model.loop_gain(own, frequency, model.PinLoad(r_wire=0.0, l_wire=0.0))
    assert np.allclose(bare, lumped, rtol=1e-9, atol=0)
    wired = model.loop_gain(own, frequency, model.PIN)
    low = frequency < 50e6
    assert np.allclose(wired[low], lumped[low], rtol=0.01, atol=0)
    assert not np.allclose(wired[~low], lumped[~low], rtol=0.1, atol=0)

    # The pad's resonance leaves a second peak of |T| that the lumped load lacks.
    found = model.margins(own, pin=model.PIN)
    plain = model.margins(model.with_pin(own, model.PIN))
    print(f"ugb {found.ugb * 1e-6:.2f} MHz, pm {found.pm_deg:.1f} deg, peak {found.peak}")
    assert found.ugb == pytest.approx(plain.ugb, rel=0.005)
    assert found.pm_deg == pytest.approx(plain.pm_deg, abs=0.5)
    assert plain.peak is None
    assert found.peak is not None
    assert model.PIN.pad_resonance(own.cl + own.cc) < found.peak[0] < \
        model.PIN.pad_resonance(own.cl)


def test_pin_with_bad_figures_fails():
    print("pin load with figures that are negative, zero or NaN, and frequencies at 0 Hz")
    for name, value in (("c_pad", -2e-12), ("c_board", 0.0), ("l_wire", float("nan")),
                        ("r_wire", -0.5)):
        with pytest.raises(MeasureError, match=name):
            model.PinLoad(**{name: value})
    with pytest.raises(MeasureError, match="inductance"):
        model.PinLoad(l_wire=0.0).wire_resonance()
    with pytest.raises(MeasureError, match="frequencies"):
        model.PIN.admittance(np.array([0.0, 1e6]))
    with pytest.raises(MeasureError, match="frequencies"):
        model.loop_gain(BUFFER, np.array([1e3, float("nan")]), model.PIN)
