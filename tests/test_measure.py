"""Measurements and post scripts"""

import os

# Pin BLAS to one thread before numpy loads, because the test machine is shared
# and every post script started here inherits the setting.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq, minimize_scalar

from nevbuf import (
    MeasureError,
    band_entry,
    crossing_time,
    damping_from_effective,
    effective_damping,
    effective_damping_model,
    loop_margins,
    read_figure,
    settling,
    slew_rate,
    spice_number,
    tian_loop_gain,
    worst,
    write_raw,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
POST = ROOT / "benches" / "post"


def run_post(script: str, folder: Path, *args: str):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(POST / script), *args], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


# loop gain through the probe

def probe_runs(frequency, loop, z_in, z_out, z_load):
    """v(lx), v(ly), i(Vlg) of both probe runs around an inverting amplifier.

    The amplifier input loads lx with z_in; its output is a source -A v(lx)
    behind z_out into ly, loaded by z_load. A is chosen so that the return
    ratio of the source equals ``loop``.
    """
    parallel = z_in * z_load / (z_in + z_load)
    gain = loop * (z_out + parallel) / parallel
    y11, y12, y21, y22 = 1 / z_in, 0 * z_in, gain / z_out, 1 / z_out + 1 / z_load
    runs = []
    for vac, iac in ((1, 0), (0, 1)):
        values = []
        for n in range(len(frequency)):
            # vx - vy = vac; current into the input side is iac - i; into the output side is i
            matrix = np.array([[1, -1, 0], [y11[n], y12[n], 1], [y21[n], y22[n], -1]], complex)
            values.append(np.linalg.solve(matrix, [vac, iac, 0]))
        runs.append(np.array(values).T)
    return runs


def impedances(frequency):
    s = 2j * np.pi * frequency
    z_in = 1 / (1 / 20e3 + s * 0.5e-12)
    z_load = 1 / (1 / 10e3 + s * 2e-12)
    z_out = 10e3 + 0 * s
    return z_in, z_out, z_load


FREQUENCY = np.logspace(0, 10, 401)


def test_two_pole_loop_matches_analytic_margins():
    a0, p1, p2 = 1e4, 2 * np.pi * 1e3, 2 * np.pi * 20e6
    s = 2j * np.pi * FREQUENCY
    loop = a0 / ((1 + s / p1) * (1 + s / p2))
    voltage_run, current_run = probe_runs(FREQUENCY, loop, *impedances(FREQUENCY))

    # exact unity-gain frequency and phase margin
    b, c = 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a0 ** 2
    x = (-b + math.sqrt(b * b - 4 * c / (p1 * p2) ** 2)) / (2 / (p1 * p2) ** 2)
    omega = math.sqrt(x)
    pm = 180 - math.degrees(math.atan(omega / p1) + math.atan(omega / p2))

    measured = tian_loop_gain(*voltage_run, *current_run)
    assert np.allclose(measured, loop, rtol=1e-8)
    margins = loop_margins(FREQUENCY, measured)
    assert margins.ugb == pytest.approx(omega / (2 * np.pi), rel=5e-3)
    assert margins.pm_deg == pytest.approx(pm, abs=0.3)
    assert margins.dc_gain_db == pytest.approx(80, abs=1e-3)
    assert margins.f180 is None and not margins.gm_at_f180
    assert margins.gm_db == pytest.approx(-20 * np.log10(abs(loop[-1])), abs=1e-9)

    # either injection alone misses the margins by far more
    alone = loop_margins(FREQUENCY, -voltage_run[1] / voltage_run[0])
    assert abs(alone.ugb / margins.ugb - 1) > 0.05


def test_three_pole_loop_gain_margin():
    a0, p = 2.5, 2 * np.pi * 5e6
    s = 2j * np.pi * FREQUENCY
    loop = a0 / (1 + s / p) ** 3
    margins = loop_margins(FREQUENCY, tian_loop_gain(*np.concatenate(
        probe_runs(FREQUENCY, loop, *impedances(FREQUENCY)))))

    ratio = math.sqrt(a0 ** (2 / 3) - 1)
    assert margins.ugb == pytest.approx(p * ratio / (2 * np.pi), rel=5e-3)
    assert margins.pm_deg == pytest.approx(180 - 3 * math.degrees(math.atan(ratio)), abs=0.3)
    assert margins.gm_at_f180
    assert margins.f180 == pytest.approx(p * math.sqrt(3) / (2 * np.pi), rel=5e-3)
    assert margins.gm_db == pytest.approx(20 * math.log10(8 / a0), abs=0.05)


def test_gain_margin_without_phase_crossing_is_taken_at_the_peak():
    s = 2j * np.pi * FREQUENCY
    f0 = 100e6
    pair = (1 + s / (0.5 * 2 * np.pi * f0) + (s / (2 * np.pi * f0)) ** 2) / \
           (1 + s / (2 * 2 * np.pi * f0) + (s / (2 * np.pi * f0)) ** 2)
    loop = 1e4 / (1 + s / (2 * np.pi * 1e3)) * pair
    margins = loop_margins(FREQUENCY, tian_loop_gain(*np.concatenate(
        probe_runs(FREQUENCY, loop, *impedances(FREQUENCY)))))
    assert margins.f180 is None and not margins.gm_at_f180
    beyond = FREQUENCY > 3 * margins.ugb
    assert margins.gm_db == pytest.approx(-20 * np.log10(np.abs(loop[beyond]).max()), abs=1e-6)
    assert 5 < margins.gm_db < 12


def test_reversed_probe_fails():
    s = 2j * np.pi * FREQUENCY
    loop = 1e3 / ((1 + s / 1e4) * (1 + s / 1e8))
    voltage_run, current_run = probe_runs(FREQUENCY, loop, *impedances(FREQUENCY))
    with pytest.raises(MeasureError, match="v\\(lx\\) - v\\(ly\\)"):
        tian_loop_gain(*(-voltage_run), *current_run)
    with pytest.raises(MeasureError, match="positive real"):
        loop_margins(FREQUENCY, tian_loop_gain(*voltage_run, *(-current_run)))
    with pytest.raises(MeasureError):
        tian_loop_gain(*current_run, *voltage_run)


@pytest.mark.parametrize("case, message", [
    ("two_crossings", "ends above unity"),
    ("never_below", "never falls"),
    ("below_at_dc", "below 1 at the lowest"),
    ("unstable", "unstable"),
    ("nan", "NaN"),
    ("too_sparse", "too sparse"),
])
def test_loop_margins_reject(case, message):
    f = np.logspace(0, 9, 181)

    def pole(f_pole):
        return 1 + 1j * f / f_pole

    loop = {
        "two_crossings": 1e3 / pole(1e3) * pole(3e6) ** 2 / pole(1e8) ** 2,
        "never_below": 1e3 + 0 * f,
        "below_at_dc": 0.5 / pole(1e3),
        "unstable": 1e4 / (pole(1e2) * pole(1e3) * pole(1e4)),
        "nan": np.where(f > 1e5, np.nan, 1e3 / pole(1e3)),
        "too_sparse": 1e4 / (pole(1e2) * (1 + 0.01j * f / 1.06e5 - (f / 1.06e5) ** 2)),
    }[case]
    with pytest.raises(MeasureError, match=message):
        loop_margins(f, loop)


# a pad, bond wire and board on the output

PIN_SWEEP = np.logspace(1, 10, 1801)
NOTCH, RESONANCE = (420e6, 16), (1.7e9, 12)
PEAK_ABOVE = dict(a0=1e5, poles=(250e6, 2.5e9))
PEAK_BELOW = dict(a0=1e5, poles=(150e6, 300e6, 2.5e9), zeros=(1e9,))


def pin_loop(f, a0, poles, zeros=(), delay=0.0):
    """T and its unwrapped phase in deg, with the board's series notch and the pad's peak."""
    f = np.asarray(f, dtype=float)
    s = 2j * np.pi * f
    loop = a0 / (1 + s / (2 * np.pi * 1e3)) * np.exp(-s * delay)
    phase = -np.arctan(f / 1e3) - 2 * np.pi * f * delay
    for pole in poles:
        loop = loop / (1 + s / (2 * np.pi * pole))
        phase = phase - np.arctan(f / pole)
    for zero in zeros:
        loop = loop * (1 + s / (2 * np.pi * zero))
        phase = phase + np.arctan(f / zero)
    for (centre, q), sign in ((NOTCH, 1), (RESONANCE, -1)):
        x = f / centre
        loop = loop * (1 - x * x + 1j * x / q) ** sign
        phase = phase + sign * np.arctan2(x / q, 1 - x * x)
    return loop, np.degrees(phase)


def pin_answer(**case):
    """Unity crossings, phase crossings and peak of pin_loop, solved on the formula."""
    def log_magnitude(f):
        return math.log10(abs(pin_loop(f, **case)[0]))

    def phase(f):
        return float(pin_loop(f, **case)[1])

    def distance(angle):
        return min(abs(angle + 180 - 360 * k) for k in range(-3, 4))

    # bracket on a dense grid, then solve
    dense = np.logspace(0, 10, 200001)
    loop, phases = pin_loop(dense, **case)
    above = np.abs(loop) >= 1
    unity = [brentq(log_magnitude, dense[i], dense[i + 1], xtol=1e-3, rtol=1e-14)
             for i in np.nonzero(above[:-1] != above[1:])[0]]
    turns = np.floor((phases + 180) / 360)
    crossings = []
    for i in np.nonzero(turns[:-1] != turns[1:])[0]:
        if dense[i] > unity[0]:
            level = -180 + 360 * max(turns[i], turns[i + 1])
            crossings.append(brentq(lambda f: phase(f) - level, dense[i], dense[i + 1],
                                    xtol=1e-3, rtol=1e-14))
    best = minimize_scalar(lambda x: -log_magnitude(10 ** x), method="bounded",
                           bounds=(math.log10(1.5e9), math.log10(1.9e9)),
                           options={"xatol": 1e-10})
    peak = 10 ** best.x
    return {
        "ugb": unity[0], "pm": 180 + phase(unity[0]),
        "later": [(f, phase(f), distance(phase(f))) for f in unity[1:]],
        "f180": crossings[0] if crossings else None,
        "gm": [-20 * log_magnitude(f) for f in crossings],
        "peak": (peak, 20 * log_magnitude(peak), phase(peak)),
    }


@pytest.mark.parametrize("delay", [0.0, 50e-12])
def test_pin_peak_above_unity_gives_later_crossings(delay):
    print(f"pin loop with a peak above unity, delay {delay * 1e12:.0f} ps")
    case = dict(PEAK_ABOVE, delay=delay)
    answer = pin_answer(**case)
    margins = loop_margins(PIN_SWEEP, pin_loop(PIN_SWEEP, **case)[0])

    # check the main crossing
    assert margins.ugb == pytest.approx(answer["ugb"], rel=1e-4)
    assert margins.pm_deg == pytest.approx(answer["pm"], abs=0.01)
    assert 60 < margins.pm_deg < 70

    # check an upward and a downward crossing around the peak, the second past -180 deg
    # when delayed
    assert len(answer["later"]) == 2 and margins.crossings == 3
    (f_up, phase_up, _), (f_down, phase_down, _) = answer["later"]
    assert -180 < phase_up < -60
    assert f_up < answer["peak"][0] < f_down
    assert (phase_down < -180) if delay else (-180 < phase_down < -150)
    for (frequency, margin), (f_exact, _, margin_exact) in zip(margins.later, answer["later"]):
        assert frequency == pytest.approx(f_exact, rel=3e-4)
        assert margin == pytest.approx(margin_exact, abs=0.5)
    assert margins.pm_least_deg == margins.later[1][1]
    assert margins.pm_least_deg == pytest.approx(answer["later"][1][2], abs=0.5)

    # check the peak between them
    f_peak, db_peak, phase_peak = answer["peak"]
    assert 0.5 < db_peak < 3
    assert margins.peak[0] == pytest.approx(f_peak, rel=5e-4)
    assert margins.peak[1] == pytest.approx(db_peak, abs=0.01)
    assert margins.peak[2] == pytest.approx(phase_peak, abs=0.3)

    # check the gain margin past the peak
    assert margins.gm_at_f180
    assert margins.f180 == pytest.approx(answer["f180"], rel=1e-3)
    assert margins.gm_db == pytest.approx(min(answer["gm"]), abs=0.1)


def test_pin_peak_below_unity_and_gain_margin_past_the_notch():
    print("pin loop with a peak below unity and three phase crossings")
    answer = pin_answer(**PEAK_BELOW)
    margins = loop_margins(PIN_SWEEP, pin_loop(PIN_SWEEP, **PEAK_BELOW)[0])
    assert answer["later"] == [] and margins.later == () and margins.crossings == 1
    assert margins.ugb == pytest.approx(answer["ugb"], rel=1e-4)
    assert margins.pm_deg == pytest.approx(answer["pm"], abs=0.01)
    assert margins.pm_least_deg == margins.pm_deg

    f_peak, db_peak, phase_peak = answer["peak"]
    assert -15 < db_peak < -5
    assert margins.peak[0] == pytest.approx(f_peak, rel=5e-4)
    assert margins.peak[1] == pytest.approx(db_peak, abs=0.01)
    assert margins.peak[2] == pytest.approx(phase_peak, abs=0.3)

    # expect the phase down before the notch, up through it and down past the peak, and take
    # the least margin at the last
    assert len(answer["gm"]) == 3 and min(answer["gm"]) < answer["gm"][0] - 3
    assert margins.f180 == pytest.approx(answer["f180"], rel=1e-3)
    assert margins.gm_db == pytest.approx(min(answer["gm"]), abs=0.1)


# real ngspice loop

@pytest.fixture(scope="module")
def loop_run(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("loop_probe")
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(CASES / "loop_probe.cir")], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    assert result.returncode == 0, (folder / "run.log").read_text()
    return folder


def deck_loop(frequency):
    """Return ratio of G1 in loop_probe.cir, from its element values."""
    s = 2j * np.pi * np.asarray(frequency)
    z_in = 1 / (1 / 20e3 + s * 0.5e-12)
    z_load = 1 / (1 / 50e3 + s * 1e-12)
    parallel = z_in * z_load / (z_in + z_load)
    return (1e-3 * 10e6 / (1 + s * 10e6 * 11.8e-12) / (1 + s * 1e3 * 1e-12)
            * parallel / (5e3 + parallel))


def test_loopgain_script_on_ngspice_probe(loop_run):
    result, figures = run_post("loopgain.py", loop_run, "--cload", "1p")
    assert result.returncode == 0, result.stderr

    # exact figures of the deck's loop
    def log_magnitude(f):
        return math.log10(abs(deck_loop(f)))

    def phase(f):
        return math.degrees(np.unwrap(np.angle(deck_loop(np.logspace(0, math.log10(f), 400))))[-1])

    ugb = brentq(log_magnitude, 1e6, 1e8, xtol=1, rtol=1e-12)
    f180 = brentq(lambda f: phase(f) + 180, 2 * ugb, 1e9, xtol=1, rtol=1e-12)
    assert figures["ugb_mhz"] == pytest.approx(ugb * 1e-6, rel=2e-3)
    assert figures["pm_deg"] == pytest.approx(180 + phase(ugb), abs=0.2)
    assert figures["wn_eff_mhz"] == pytest.approx(f180 * 1e-6, rel=2e-3)
    assert figures["gm_db"] == pytest.approx(-20 * log_magnitude(f180), abs=0.05)
    assert figures["dc_gain_db"] == pytest.approx(20 * log_magnitude(1.0), abs=1e-3)
    xi_eff = 400e-6 / (2 * 1.5e-12 * 2 * np.pi * f180)
    assert figures["xi_eff"] == pytest.approx(xi_eff, rel=2e-3)
    assert figures["xi"] == pytest.approx(xi_eff / math.sqrt(1 / 2.5), rel=2e-3)


def test_loopgain_script_needs_run_log_figures(loop_run, tmp_path):
    for name in ("loop_v.raw", "loop_i.raw"):
        shutil.copy(loop_run / name, tmp_path / name)
    (tmp_path / "run.log").write_text("gmb_us = 400\ncc_pf = 1.5\ncc_pf = 1.6\n")
    result, figures = run_post("loopgain.py", tmp_path, "--cload", "10p")
    assert result.returncode != 0 and "cc_pf" in result.stderr and not figures


def test_loopgain_script_without_phase_crossing_gives_margins_only(tmp_path):
    s = 2j * np.pi * FREQUENCY
    loop = 1e4 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 20e6)))
    runs = probe_runs(FREQUENCY, loop, *impedances(FREQUENCY))
    for name, run in zip(("loop_v.raw", "loop_i.raw"), runs):
        write_raw(tmp_path / name, {"frequency": FREQUENCY, "v(lx)": run[0], "v(ly)": run[1],
                                    "i(vlg)": run[2]})
    (tmp_path / "run.log").write_text("gmb_us = 400\ncc_pf = 1.5\n")
    result, figures = run_post("loopgain.py", tmp_path, "--cload", "10p")
    assert result.returncode == 0
    assert "wn_eff_mhz" not in figures and "xi" not in figures and "xi_eff" not in figures
    assert figures["pm_deg"] == pytest.approx(loop_margins(FREQUENCY, loop).pm_deg, abs=1e-4)
    assert "does not reach -180" in result.stderr


def write_probe_runs(folder, frequency, loop):
    runs = probe_runs(frequency, loop, *impedances(frequency))
    for name, run in zip(("loop_v.raw", "loop_i.raw"), runs):
        write_raw(folder / name, {"frequency": frequency, "v(lx)": run[0], "v(ly)": run[1],
                                  "i(vlg)": run[2]})
    (folder / "run.log").write_text("gmb_us = 400\ncc_pf = 1.5\n")


def test_loopgain_script_reports_the_pin_peak(tmp_path):
    print("loopgain.py on a pin loop with a peak above unity")
    case = dict(PEAK_ABOVE, delay=50e-12)
    answer = pin_answer(**case)
    write_probe_runs(tmp_path, PIN_SWEEP, pin_loop(PIN_SWEEP, **case)[0])
    result, figures = run_post("loopgain.py", tmp_path, "--cload", "10p")
    assert result.returncode == 0, result.stderr
    assert {"ugb_mhz", "gm_db", "dc_gain_db", "wn_eff_mhz", "xi_eff", "xi"} <= set(figures)

    # expect the least margin at the downward crossing past the peak
    least = min(margin for _, _, margin in answer["later"])
    assert figures["pm_deg"] == pytest.approx(least, abs=0.5)
    assert figures["pm_second_deg"] == figures["pm_deg"]
    assert figures["pm_main_deg"] == pytest.approx(answer["pm"], abs=0.01)
    assert figures["pm_main_deg"] > figures["pm_deg"] + 30
    assert figures["crossings"] == 3
    f_peak, db_peak, phase_peak = answer["peak"]
    assert figures["peak_mhz"] == pytest.approx(f_peak * 1e-6, rel=5e-4)
    assert figures["peak_db"] == pytest.approx(db_peak, abs=0.01)
    assert figures["peak_deg"] == pytest.approx(phase_peak, abs=0.3)
    assert "crosses 1 again" in result.stderr


def test_loopgain_script_with_the_pin_peak_below_unity(tmp_path):
    print("loopgain.py on a pin loop with a peak below unity")
    answer = pin_answer(**PEAK_BELOW)
    write_probe_runs(tmp_path, PIN_SWEEP, pin_loop(PIN_SWEEP, **PEAK_BELOW)[0])
    result, figures = run_post("loopgain.py", tmp_path, "--cload", "10p")
    assert result.returncode == 0, result.stderr
    assert figures["pm_deg"] == figures["pm_main_deg"]
    assert figures["pm_deg"] == pytest.approx(answer["pm"], abs=0.01)
    assert "pm_second_deg" not in figures and "crossings" not in figures
    assert figures["peak_db"] == pytest.approx(answer["peak"][1], abs=0.01)
    assert figures["gm_db"] == pytest.approx(min(answer["gm"]), abs=0.1)
    assert "crosses 1 again" not in result.stderr


def test_loopgain_script_fails_on_a_bad_pin_run(tmp_path):
    print("loopgain.py on a sweep that stops in the peak, a damaged run and a missing run")
    stopped = PIN_SWEEP[PIN_SWEEP <= 1.7e9]
    write_probe_runs(tmp_path, stopped, pin_loop(stopped, **PEAK_ABOVE)[0])
    result, figures = run_post("loopgain.py", tmp_path, "--cload", "10p")
    assert result.returncode != 0 and not figures and "ends above unity" in result.stderr

    write_probe_runs(tmp_path, PIN_SWEEP, pin_loop(PIN_SWEEP, **PEAK_ABOVE)[0])
    data = (tmp_path / "loop_i.raw").read_bytes()
    (tmp_path / "loop_i.raw").write_bytes(data[:len(data) // 2])
    result, figures = run_post("loopgain.py", tmp_path, "--cload", "10p")
    assert result.returncode != 0 and not figures and "loop_i.raw" in result.stderr

    (tmp_path / "loop_i.raw").unlink()
    result, figures = run_post("loopgain.py", tmp_path, "--cload", "10p")
    assert result.returncode != 0 and not figures and "loop_i.raw" in result.stderr


# damping after Aminzadeh and Lotfi

def test_damping_equations_agree():
    gmb, gml, cb, cc, cl = 400e-6, 2e-3, 0.2e-12, 1.5e-12, 10e-12
    xi_eff, omega_eff = effective_damping_model(gmb, gml, cb, cc, cl)
    assert effective_damping(gmb, cc, omega_eff / (2 * np.pi)) == pytest.approx(xi_eff, rel=1e-12)

    # Eq. (7) gives xi of the same model
    xi = 0.5 * math.sqrt(gmb * cb / (gml * cl)) * (1 + cl / cc)
    assert damping_from_effective(xi_eff, cc, cl) == pytest.approx(xi, rel=1e-12)
    with pytest.raises(MeasureError):
        effective_damping(gmb, cc, float("nan"))


# settling and slew

def step_response(tau, zeta, omega):
    tau = np.maximum(tau, 0)
    damped = omega * math.sqrt(1 - zeta ** 2)
    decay = np.exp(-zeta * omega * tau)
    quadrature = zeta / math.sqrt(1 - zeta ** 2)
    return 1 - decay * (np.cos(damped * tau) + quadrature * np.sin(damped * tau))


RISE = (0.6, 2 * np.pi * 8e6)
FALL = (0.35, 2 * np.pi * 5e6)
T_RISE, T_FALL, T_END = 0.5e-6, 3e-6, 6e-6


def step_record(seed=7):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2e-9, 0.8e-9, size=int(T_END / 0.5e-9) + 100)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.union1d(time[time < T_END], [T_RISE, T_FALL, T_END])
    rise = 0.5 * step_response(time - T_RISE, *RISE)
    fall = 0.5 * step_response(time - T_FALL, *FALL)
    return time, 0.15 + np.where(time < T_FALL, rise, rise - fall)


def exact_settling(zeta, omega, band=1e-3):
    """Last exit of |s - 1| > band, from a dense evaluation refined by root finding."""
    tau = np.linspace(0, 2e-6, 2_000_001)
    error = np.abs(step_response(tau, zeta, omega) - 1) - band
    k = np.nonzero(error > 0)[0][-1]
    return brentq(lambda x: abs(step_response(x, zeta, omega) - 1) - band, tau[k], tau[k + 1],
                  xtol=1e-15)


def exact_slew(zeta, omega, swing=0.5):
    def at(level):
        return brentq(lambda x: step_response(x, zeta, omega) - level, 0, math.pi / omega,
                      xtol=1e-16)
    return 0.6 * swing / (at(0.8) - at(0.2))


def test_rising_and_falling_settling():
    time, vout = step_record()
    exact_rise, exact_fall = exact_settling(*RISE), exact_settling(*FALL)
    assert abs(exact_fall / exact_rise - 1) > 0.2

    rise = settling(time, vout, T_RISE, T_FALL, direction="rise")
    fall = settling(time, vout, T_FALL, T_END, t_before=T_RISE, direction="fall")
    assert rise.settle_time == pytest.approx(exact_rise, rel=0.01)
    assert fall.settle_time == pytest.approx(exact_fall, rel=0.01)
    assert (rise.initial, rise.final) == pytest.approx((0.15, 0.65), abs=1e-9)
    assert (fall.initial, fall.final) == pytest.approx((0.65, 0.15), abs=1e-9)

    with pytest.raises(MeasureError, match="expected a rise"):
        settling(time, vout, T_FALL, T_END, t_before=T_RISE, direction="rise")


def test_slew_of_a_ramp():
    time = np.linspace(0, 2e-6, 4001)
    rising = np.clip(0.15 + 4e6 * (time - 0.5e-6), 0.15, 0.65)
    assert slew_rate(time, rising, 0.5e-6, 2e-6, 0.15, 0.65) == pytest.approx(4e6, rel=1e-9)
    falling = np.clip(0.65 - 2e6 * (time - 0.5e-6), 0.15, 0.65)
    assert slew_rate(time, falling, 0.5e-6, 2e-6, 0.65, 0.15) == pytest.approx(2e6, rel=1e-9)


def test_unsettled_step_fails():
    time = np.linspace(0, 4e-6, 8001)
    ringing = 0.15 + 0.5 * step_response(time - 0.5e-6, 0.02, 2 * np.pi * 5e6)
    with pytest.raises(MeasureError, match="not settled|never settles"):
        settling(time, ringing, 0.5e-6, 4e-6)

    # a late glitch within the averaging window
    clean = 0.15 + 0.5 * step_response(time - 0.5e-6, 0.7, 2 * np.pi * 10e6)
    glitch = clean + 0.01 * np.exp(-(((time - 3.8e-6) / 5e-9) ** 2))
    with pytest.raises(MeasureError, match="averaging window"):
        settling(time, glitch, 0.5e-6, 4e-6)

    with pytest.raises(MeasureError, match="NaN"):
        settling(time, np.where(time > 1e-6, np.nan, clean), 0.5e-6, 4e-6)
    with pytest.raises(MeasureError, match="never leaves"):
        settling(time, clean, 0.2e-6, 0.4e-6, initial=0.15 + 1e-9)


def test_band_entry_of_an_exponential():
    time = np.linspace(0, 5e-6, 5001)
    tau = 0.2e-6
    current = np.where(time < 1e-6, 0.0, 100e-6 * (1 - np.exp(-(time - 1e-6) / tau)))
    start, final = band_entry(time, current, 1e-6, 0.1)
    assert final == pytest.approx(100e-6, rel=1e-9)
    assert start == pytest.approx(tau * math.log(10), rel=5e-3)

    assert band_entry(time, current, 4e-6, 0.1)[0] == 0.0
    with pytest.raises(MeasureError):
        band_entry(time, np.zeros_like(time), 1e-6, 0.1)


def test_crossing_time():
    time = np.linspace(0, 1, 11)
    ramp = time.copy()
    assert crossing_time(time, ramp, 0.45, 0.0, "rise") == pytest.approx(0.45)
    with pytest.raises(MeasureError, match="already above"):
        crossing_time(time, ramp, 0.45, 0.5, "rise")
    with pytest.raises(MeasureError, match="no fall"):
        crossing_time(time, ramp, 0.45, 0.0, "fall")


# worst case, run.log and numbers

def test_worst_is_independent_of_order():
    figures = [("tt_rise", 120.0), ("ss_fall", 180.5), ("ff_rise", 95.0), ("ss_rise", 180.0)]
    for sense, expected in (("max", ("ss_fall", 180.5)), ("min", ("ff_rise", 95.0))):
        assert worst(figures, sense) == expected
        assert worst(list(reversed(figures)), sense) == expected
        assert worst(dict(figures), sense) == expected
    tied = [("b", 1.0), ("a", 1.0)]
    assert worst(tied, "max") == worst(tied[::-1], "max") == ("a", 1.0)


@pytest.mark.parametrize("figures", [[], [("a", float("nan"))], [("a", 1.0), ("a", 2.0)],
                                     [("a", "high")]])
def test_worst_rejects(figures):
    with pytest.raises(MeasureError):
        worst(figures, "max")


def test_read_figure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: bench\ngmb_us = 4.123000e+02\n  cc_pf   =  1.5\ngmb_us = 412.3\n")
    assert read_figure(log, "gmb_us") == pytest.approx(412.3)
    assert read_figure(log, "cc_pf") == 1.5


@pytest.mark.parametrize("text", ["cc_pf = 1.5\ncc_pf = 1.6\n", "other = 1\n", "cc_pf = abc\n",
                                  "cc_pf = 1.5 pF\n", "cc_pf = nan\n", "cc_pf =\n"])
def test_read_figure_rejects(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(MeasureError):
        read_figure(log, "cc_pf")


def test_spice_number():
    assert spice_number("10p") == pytest.approx(10e-12)
    assert spice_number("2MEG") == pytest.approx(2e6)
    assert spice_number("1.5u") == pytest.approx(1.5e-6)
    assert spice_number("3e-9") == pytest.approx(3e-9)
    with pytest.raises(ValueError):
        spice_number("10pF")


# post scripts on written raw files

def test_settle_script(tmp_path):
    time, vout = step_record()
    vin = np.where((time >= T_RISE) & (time < T_FALL), 0.65, 0.15)
    write_raw(tmp_path / "settle.raw", {"time": time, "v(vout)": vout, "v(vin)": vin})
    result, figures = run_post("settle.py", tmp_path, "--rise-at", "0.5u", "--fall-at", "3u")
    assert result.returncode == 0, result.stderr
    assert figures["rise_ns"] == pytest.approx(exact_settling(*RISE) * 1e9, rel=0.01)
    assert figures["fall_ns"] == pytest.approx(exact_settling(*FALL) * 1e9, rel=0.01)
    assert figures["settle_ns"] == max(figures["rise_ns"], figures["fall_ns"])
    assert figures["slew_rise_vus"] == pytest.approx(exact_slew(*RISE) * 1e-6, rel=0.01)
    assert figures["slew_fall_vus"] == pytest.approx(exact_slew(*FALL) * 1e-6, rel=0.01)

    # swapped edges
    result, figures = run_post("settle.py", tmp_path, "--rise-at", "3u", "--fall-at", "0.5u")
    assert result.returncode != 0 and not figures


def test_settle_script_fails_when_unsettled(tmp_path):
    time = np.linspace(0, 4e-6, 8001)
    vin = np.where((time >= 0.5e-6) & (time < 2e-6), 0.65, 0.15)
    vout = (0.15 + 0.5 * step_response(time - 0.5e-6, 0.02, 2 * np.pi * 5e6)
            - 0.5 * step_response(time - 2e-6, 0.7, 2 * np.pi * 10e6))
    write_raw(tmp_path / "settle.raw", {"time": time, "v(vout)": vout, "v(vin)": vin})
    result, figures = run_post("settle.py", tmp_path, "--rise-at", "0.5u", "--fall-at", "2u")
    assert result.returncode != 0 and not figures
    assert "not settled" in result.stderr or "never settles" in result.stderr


def startup_record(path, event, tau, bias_ok_at, ramp_end=None):
    time = np.linspace(0, 3e-6, 6001)
    if ramp_end is None:
        vdd = np.full_like(time, 1.8)
        en = np.clip((time - event) / 1e-9, 0, 1) * 1.8
    else:
        vdd = np.clip(time / ramp_end, 0, 1) * 1.8
        en = vdd.copy()
    current = np.where(time < event, 0.0, 300e-6 * (1 - np.exp(-(time - event) / tau)))
    bias_ok = np.clip((time - bias_ok_at) / 1e-9, 0, 1) * vdd
    write_raw(path, {"time": time, "v(en)": en, "v(bias_ok)": bias_ok, "v(vdd)": vdd,
                     "i(vdd)": -current})


def test_startup_script(tmp_path):
    startup_record(tmp_path / "startup_en.raw", 0.5e-6, 0.1e-6, 0.8e-6)
    startup_record(tmp_path / "startup_ramp.raw", 1e-6, 0.15e-6, 1.1e-6, ramp_end=1e-6)
    result, figures = run_post("startup.py", tmp_path, "--en-at", "0.5u", "--ramp-end", "1u")
    assert result.returncode == 0, result.stderr
    assert figures["start_us"] == pytest.approx(0.15 * math.log(10), rel=5e-3)
    assert figures["bias_ok_us"] == pytest.approx(0.3005, rel=5e-3)

    result, figures = run_post("startup.py", tmp_path, "--en-at", "0.5u", "--ramp-end", "0.5u")
    assert result.returncode != 0 and not figures and "ramp" in result.stderr


def edge(time, at, level=1.8):
    return np.clip((time - at) / 1e-9, 0, 1) * level


def wake_record(path, ready_at, tau, release_at, bump=(0.0, 0.3e-6), ok_at=0.28e-6,
                ramp_tau=30e-9, kick=0.0, en_at=0.2e-6, end=4e-6, skip=()):
    """A wake-up run: vout held at 0 but for a bump, then a rise from the release.

    vbnc rises from the bias_ok crossing to 0.95 V with ``ramp_tau`` and takes a
    kick of ``kick`` V 20 ns after the release. Every edge takes 1 ns, so each
    crossing lies 0.5 ns after its start. Returns the error of vout at the ready
    crossing.
    """
    time = np.linspace(0, end, 8001)
    height, bump_at = bump
    vout = np.where(time < release_at, 0.0, 0.65 * (1 - np.exp(-(time - release_at) / tau)))
    vout = vout + height * np.exp(-(((time - bump_at) / 5e-9) ** 2))
    # a larger bump before enable, which the clamped figure must leave out
    vout = vout + 0.02 * np.exp(-(((time - 0.1e-6) / 5e-9) ** 2))
    ok_cross = ok_at + 0.5e-9
    vbnc = np.where(time < ok_cross, 0.0, 0.95 * (1 - np.exp(-(time - ok_cross) / ramp_tau)))
    vbnc = vbnc + kick * np.exp(-(((time - release_at - 20e-9) / 5e-9) ** 2))
    vectors = {"time": time, "v(en)": edge(time, en_at), "v(ready)": edge(time, ready_at),
               "v(vout)": vout, "v(vdd)": np.full_like(time, 1.8),
               "v(xdut.xanalog.bias_ok)": edge(time, ok_at),
               "v(xdut.xanalog.xpdsw.unclamp)": edge(time, release_at),
               "v(xdut.xanalog.vbnc)": vbnc}
    write_raw(path, {name: value for name, value in vectors.items() if name not in skip})
    return 0.65 * math.exp(-(ready_at + 0.5e-9 - release_at) / tau)


def test_wake_script(tmp_path):
    errors = [wake_record(tmp_path / "wake_tt.raw", 1.4e-6, 0.1e-6, 0.45e-6,
                          bump=(4e-3, 0.3e-6), ramp_tau=30e-9, kick=0.1),
              wake_record(tmp_path / "wake_ss.raw", 1.8e-6, 0.12e-6, 0.55e-6,
                          bump=(7e-3, 0.35e-6), ok_at=0.3e-6, ramp_tau=25e-9)]
    result, figures = run_post("wake.py", tmp_path, "--en-at", "0.2u")
    assert result.returncode == 0, result.stderr
    assert figures["wake_us"] == pytest.approx(1.6005, rel=1e-3)
    assert figures["ready_error_mv"] == pytest.approx(max(errors) * 1e3, rel=0.02)
    assert figures["clamped_mv"] == pytest.approx(7, rel=0.01)
    # the shorter ramp and the smaller lead come from different runs, and the kick after the
    # release leaves the ramp of its run alone
    assert figures["ramp_ns"] == pytest.approx(25 * math.log(50), abs=0.5)
    assert figures["ramp_lead_ns"] == pytest.approx(170 - 30 * math.log(50), abs=0.5)

    # the larger bump in the other run
    wake_record(tmp_path / "wake_tt.raw", 1.4e-6, 0.1e-6, 0.45e-6, bump=(9e-3, 0.3e-6))
    result, figures = run_post("wake.py", tmp_path, "--en-at", "0.2u")
    assert result.returncode == 0, result.stderr
    assert figures["clamped_mv"] == pytest.approx(9, rel=0.01)

    # ready before the output is within the band
    wake_record(tmp_path / "wake_ff.raw", 0.9e-6, 0.1e-6, 0.45e-6)
    result, figures = run_post("wake.py", tmp_path, "--en-at", "0.2u")
    assert result.returncode != 0
    assert "wake_us" not in figures and "outside the 0.5 mV band" in result.stderr


def test_wake_script_ramp_past_the_release(tmp_path):
    wake_record(tmp_path / "wake_tt.raw", 1.4e-6, 0.1e-6, 0.45e-6, ramp_tau=60e-9, kick=0.1)
    result, figures = run_post("wake.py", tmp_path, "--en-at", "0.2u")
    assert result.returncode == 0, result.stderr
    assert figures["ramp_ns"] == pytest.approx(60 * math.log(50), abs=0.5)
    assert figures["ramp_lead_ns"] == pytest.approx(170 - 60 * math.log(50), abs=0.5)


def test_wake_script_needs_a_run(tmp_path):
    result, figures = run_post("wake.py", tmp_path, "--en-at", "0.2u")
    assert result.returncode != 0 and not figures and "wake_" in result.stderr


@pytest.mark.parametrize("case, message", [
    ({"release_at": 5e-6}, "unclamp"),
    ({"en_at": 5e-6}, "v(en)"),
    ({"skip": ("v(xdut.xanalog.vbnc)",)}, "vbnc"),
    ({"skip": ("v(xdut.xanalog.xpdsw.unclamp)",)}, "unclamp"),
])
def test_wake_script_fails_without_an_edge(tmp_path, case, message):
    arguments = {"release_at": 0.45e-6, **case}
    wake_record(tmp_path / "wake_tt.raw", 1.4e-6, 0.1e-6, **arguments)
    result, figures = run_post("wake.py", tmp_path, "--en-at", "0.2u")
    assert result.returncode != 0 and not figures and message in result.stderr


# supply steps while on

def droop_record(path, kicks, tau=0.1e-6, dip=None):
    time = np.linspace(0, 10e-6, 20001)
    vdd = np.where((time >= 4e-6) & (time < 7e-6), 1.62, 1.98)
    ready = np.clip((time - 1e-6) / 1e-9, 0, 1) * vdd
    if dip is not None:
        ready = np.where((time >= dip[0]) & (time < dip[1]), 0.0, ready)
    vout = np.full_like(time, 0.4)
    for start, kick in zip((4e-6, 7e-6), kicks):
        after = time > start + 2e-9
        vout[after] += kick * np.exp(-(time[after] - start) / tau)
    write_raw(path, {"time": time, "v(ready)": ready, "v(vout)": vout, "v(vdd)": vdd})


def test_droop_script(tmp_path):
    for kicks in ((20e-3, -5e-3), (-5e-3, 20e-3)):
        droop_record(tmp_path / "droop.raw", kicks)
        result, figures = run_post("droop.py", tmp_path, "--steps", "4u,7u")
        assert result.returncode == 0, result.stderr
        assert figures["ready_low_ns"] == 0
        assert figures["recover_us"] == pytest.approx(0.1 * math.log(20 / 0.5), rel=5e-3)
        assert figures["vout_error_mv"] < 1e-6

    droop_record(tmp_path / "droop.raw", (20e-3, -5e-3), dip=(5e-6, 5.2e-6))
    result, figures = run_post("droop.py", tmp_path, "--steps", "4u,7u")
    assert result.returncode == 0, result.stderr
    assert figures["ready_low_ns"] == pytest.approx(200, abs=1)


def test_droop_script_fails(tmp_path):
    # the output never returns within the band
    droop_record(tmp_path / "droop.raw", (20e-3, -5e-3), tau=3e-6)
    result, figures = run_post("droop.py", tmp_path, "--steps", "4u,7u")
    assert result.returncode != 0 and not figures

    # ready still low at the first step
    droop_record(tmp_path / "droop.raw", (20e-3, -5e-3))
    result, figures = run_post("droop.py", tmp_path, "--steps", "0.5u,7u")
    assert result.returncode != 0 and not figures

    # a vector is missing
    time = np.linspace(0, 10e-6, 101)
    write_raw(tmp_path / "droop.raw", {"time": time, "v(vout)": time, "v(vdd)": time})
    result, figures = run_post("droop.py", tmp_path, "--steps", "4u,7u")
    assert result.returncode != 0 and not figures and "v(ready)" in result.stderr
