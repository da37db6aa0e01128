"""Waveform and loop-gain measurements"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np


class MeasureError(ValueError):
    """A figure that cannot be measured: missing, unsettled, NaN or ambiguous."""


AVERAGE_SHARE = 0.1


# input checks

def _series(t, x, what: str):
    t = np.asarray(t, dtype=float)
    x = np.asarray(x)
    if t.ndim != 1 or x.shape != t.shape:
        raise MeasureError(f"{what}: time and values differ in shape")
    if len(t) < 2:
        raise MeasureError(f"{what}: fewer than two points")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(x)):
        raise MeasureError(f"{what}: NaN or infinite values")
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{what}: time is not increasing")
    return t, x.astype(float)


def _within(t, when: float, what: str, label: str) -> None:
    if not math.isfinite(when):
        raise MeasureError(f"{what}: {label} is not a number")
    if when < t[0] or when > t[-1]:
        raise MeasureError(
            f"{what}: {label} = {when:.6g} s lies outside the record [{t[0]:.6g}, {t[-1]:.6g}] s")


def _clip(t, x, start: float, stop: float):
    """Samples within [start, stop], with interpolated end points."""
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, x)], x[inside], [np.interp(stop, t, x)]))
    return times, values


# levels and crossings

def window_mean(t, x, start: float, stop: float, what: str = "signal") -> float:
    """Time-weighted mean of x over [start, stop]."""
    t, x = _series(t, x, what)
    _within(t, start, what, "window start")
    _within(t, stop, what, "window end")
    if not stop > start:
        raise MeasureError(f"{what}: empty averaging window [{start:.6g}, {stop:.6g}] s")
    if np.count_nonzero((t >= start) & (t <= stop)) < 2:
        raise MeasureError(
            f"{what}: fewer than two samples in the averaging window [{start:.6g}, {stop:.6g}] s")
    times, values = _clip(t, x, start, stop)
    area = np.sum(np.diff(times) * (values[1:] + values[:-1])) / 2
    return float(area / (stop - start))


def tail_mean(t, x, start: float, stop: float, what: str = "signal") -> float:
    """Mean of x over the last 10% of [start, stop]."""
    return window_mean(t, x, stop - AVERAGE_SHARE * (stop - start), stop, what)


def crossing_time(t, x, level, after: float, direction: str, before: float | None = None,
                  what: str = "signal") -> float:
    """First time after ``after`` at which x crosses ``level`` ('rise' or 'fall').

    ``level`` may be a number or a vector on the same time points (v(vdd)/2, for
    example). The crossing is interpolated linearly. A signal that is already
    past the level at ``after`` has no crossing and fails, because the edge it
    belongs to cannot be told.
    """
    t, x = _series(t, x, what)
    level = np.broadcast_to(np.asarray(level, dtype=float), t.shape)
    if not np.all(np.isfinite(level)):
        raise MeasureError(f"{what}: NaN or infinite crossing level")
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")
    stop = t[-1] if before is None else before
    _within(t, after, what, "search start")
    _within(t, stop, what, "search end")
    if not stop > after:
        raise MeasureError(f"{what}: search window [{after:.6g}, {stop:.6g}] s is empty")

    times, distance = _clip(t, x - level, after, stop)
    if direction == "fall":
        distance = -distance
    if distance[0] >= 0:
        side = "above" if direction == "rise" else "below"
        raise MeasureError(
            f"{what}: already {side} the crossing level at t = {after:.6g} s, "
            f"so no {direction} after it can be found")
    hits = np.nonzero((distance[:-1] < 0) & (distance[1:] >= 0))[0]
    if len(hits) == 0:
        raise MeasureError(
            f"{what}: no {direction} through the level in [{after:.6g}, {stop:.6g}] s")
    k = hits[0]
    share = -distance[k] / (distance[k + 1] - distance[k])
    return float(times[k] + share * (times[k + 1] - times[k]))


def _last_exit(times, values, centre: float, half_width: float, average_from: float, what: str):
    """Time at which x enters [centre - half_width, centre + half_width] for good.

    Returns None when x never leaves the band.
    """
    offset = values - centre
    outside = np.abs(offset) > half_width
    if not outside.any():
        return None
    if outside[-1]:
        raise MeasureError(
            f"{what}: still outside the band at the end of the window, never settles")
    k = int(np.nonzero(outside)[0][-1])
    edge = math.copysign(half_width, offset[k])
    share = (edge - offset[k]) / (offset[k + 1] - offset[k])
    crossing = times[k] + share * (times[k + 1] - times[k])
    if crossing >= average_from:
        raise MeasureError(
            f"{what}: last excursion at t = {crossing:.6g} s lies within the final averaging "
            f"window (from {average_from:.6g} s), so the run is not settled")
    return float(crossing)


# settling and slew

@dataclass(frozen=True)
class Settling:
    """Settling of one edge; times in seconds, levels in volts."""
    initial: float
    final: float
    band: float
    settle_time: float
    settled_at: float

    @property
    def step(self) -> float:
        return self.final - self.initial


def settling(t, v, t_edge: float, t_end: float, band: float = 1e-3,
             initial: float | None = None, t_before: float | None = None,
             direction: str | None = None, what: str = "output") -> Settling:
    """Settling time of the edge that starts at ``t_edge``.

    The initial level is the mean over the last 10% of [t_before, t_edge]
    (t_before defaults to the start of the record) unless ``initial`` is given.
    The final level is the mean over the last 10% of [t_edge, t_end]. The band
    is ``band`` times the step, and the settling time runs from ``t_edge`` to
    the last interpolated exit from the band. ``direction`` ('rise' or 'fall')
    makes a step of the other sign fail.
    """
    t, v = _series(t, v, what)
    _within(t, t_edge, what, "edge time")
    _within(t, t_end, what, "window end")
    if not t_end > t_edge:
        raise MeasureError(f"{what}: window end {t_end:.6g} s is not after the edge {t_edge:.6g} s")
    if not band > 0:
        raise ValueError("band must be positive")
    if direction not in (None, "rise", "fall"):
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")

    # levels
    if initial is None:
        start = t[0] if t_before is None else t_before
        _within(t, start, what, "start of the interval before the edge")
        initial = tail_mean(t, v, start, t_edge, f"{what} before the edge")
    elif not math.isfinite(initial):
        raise MeasureError(f"{what}: initial level is not a number")
    final = tail_mean(t, v, t_edge, t_end, f"{what} after the edge")
    step = final - initial
    if step == 0:
        raise MeasureError(f"{what}: no step at t = {t_edge:.6g} s")
    if direction == "rise" and step < 0 or direction == "fall" and step > 0:
        raise MeasureError(
            f"{what}: expected a {direction} at t = {t_edge:.6g} s, "
            f"the level moves from {initial:.6g} to {final:.6g}")

    # last exit from the band
    half_width = band * abs(step)
    times, values = _clip(t, v, t_edge, t_end)
    average_from = t_end - AVERAGE_SHARE * (t_end - t_edge)
    settled_at = _last_exit(times, values, final, half_width, average_from, what)
    if settled_at is None:
        raise MeasureError(
            f"{what}: never leaves the band after t = {t_edge:.6g} s, so the edge is not there")
    return Settling(initial, final, half_width, settled_at - t_edge, settled_at)


def slew_rate(t, v, t_edge: float, t_end: float, initial: float, final: float,
              what: str = "output") -> float:
    """Slew rate in V/s: 0.6 |step| / (t80 - t20).

    t20 and t80 are the first crossings of 20% and 80% of the step after t_edge.
    """
    step = final - initial
    if not math.isfinite(step) or step == 0:
        raise MeasureError(f"{what}: no step to take a slew rate of")
    direction = "rise" if step > 0 else "fall"
    t20 = crossing_time(t, v, initial + 0.2 * step, t_edge, direction, t_end, what)
    t80 = crossing_time(t, v, initial + 0.8 * step, t_edge, direction, t_end, what)
    if not t80 > t20:
        raise MeasureError(f"{what}: 80% crossing at {t80:.6g} s is not after the 20% crossing")
    return 0.6 * abs(step) / (t80 - t20)


def band_entry(t, x, t_start: float, rel: float, t_end: float | None = None,
               final: float | None = None, what: str = "signal") -> tuple[float, float]:
    """Time from ``t_start`` after which |x - x_final| <= rel |x_final| for good.

    x_final is the mean over the last 10% of [t_start, t_end] unless given.
    Returns (time, x_final); the time is 0 when x is inside the band from
    ``t_start`` on.
    """
    t, x = _series(t, x, what)
    stop = t[-1] if t_end is None else t_end
    _within(t, t_start, what, "start time")
    _within(t, stop, what, "window end")
    if not stop > t_start:
        raise MeasureError(f"{what}: window end is not after the start")
    if not rel > 0:
        raise ValueError("rel must be positive")
    if final is None:
        final = tail_mean(t, x, t_start, stop, what)
    if not math.isfinite(final) or final == 0:
        raise MeasureError(f"{what}: final value {final!r} gives no relative band")
    times, values = _clip(t, x, t_start, stop)
    average_from = stop - AVERAGE_SHARE * (stop - t_start)
    entered = _last_exit(times, values, final, rel * abs(final), average_from, what)
    return (0.0 if entered is None else entered - t_start), final


# loop gain

def tian_loop_gain(v_lx_1, v_ly_1, i_probe_1, v_lx_2, v_ly_2, i_probe_2) -> np.ndarray:
    """Loop gain T(f) from the two runs of Tian's double-injection probe.

    The probe breaks the feedback wire from vout to the amplifier's fb input::

        Vlg lx ly dc 0 ac {vac}
        Ilg 0 lx dc 0 ac {iac}

    lx is the fb (amplifier input) side and ly the vout side, so v(lx) - v(ly)
    equals vac and Ilg drives its current into lx. ``i_probe`` is the branch
    current of Vlg as ngspice reports it (from lx through the source to ly).
    Run 1 has vac = 1, iac = 0 and run 2 vac = 0, iac = 1. With
    X = 2 (i1 v2 - v1 i2) + v1 + i2 on v = v(lx), i = i(Vlg), the loop gain is
    T = -1 / (1 - 1/X), which is positive real at low frequency for a stable
    negative-feedback loop. v(ly) serves only to check the probe's polarity.
    When nothing couples back across the break except the wire itself, T is
    the return ratio of the loop's controlled source, which the tests check
    against an analytic loop.
    """
    arrays = [np.asarray(a, dtype=complex) for a in
              (v_lx_1, v_ly_1, i_probe_1, v_lx_2, v_ly_2, i_probe_2)]
    shape = arrays[0].shape
    if any(a.shape != shape for a in arrays) or len(shape) != 1 or shape[0] == 0:
        raise MeasureError("probe vectors differ in length or are empty")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise MeasureError("probe vectors hold NaN or infinite values")
    v1, vy1, i1, v2, vy2, i2 = arrays

    # probe polarity
    if np.max(np.abs(v1 - vy1 - 1)) > 1e-6:
        raise MeasureError(
            "voltage-injection run: v(lx) - v(ly) is not 1, so Vlg is not 'Vlg lx ly ac 1' "
            "or the runs are swapped")
    scale = np.maximum(np.abs(v2), 1e-30)
    if np.max(np.abs(v2 - vy2) / scale) > 1e-6:
        raise MeasureError("current-injection run: v(lx) differs from v(ly), so vac is not 0")

    x = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    with np.errstate(divide="ignore", invalid="ignore"):
        loop = x / (1 - x)
    if not np.all(np.isfinite(loop)):
        raise MeasureError("loop gain is infinite at some frequency")
    return loop


@dataclass(frozen=True)
class LoopMargins:
    """Figures of a loop gain; frequencies in Hz.

    ``later`` holds (frequency, phase margin in deg) of every unity crossing
    above ugb, and ``peak`` is (frequency, |T| in dB, phase in deg) of the
    highest local maximum of |T| above ugb, or None.
    """
    ugb: float
    pm_deg: float
    f180: float | None
    gm_db: float
    gm_at_f180: bool
    dc_gain_db: float
    later: tuple[tuple[float, float], ...] = ()
    peak: tuple[float, float, float] | None = None

    @property
    def crossings(self) -> int:
        return 1 + len(self.later)

    @property
    def pm_least_deg(self) -> float:
        return min([self.pm_deg, *(margin for _, margin in self.later)])


def _log_interp(f_a, f_b, y_a, y_b, y):
    share = (y - y_a) / (y_b - y_a)
    return 10 ** (math.log10(f_a) + share * (math.log10(f_b) - math.log10(f_a))), share


def _wrapped_margin(phase: float) -> float:
    """Distance of a phase from -180 deg modulo 360, in [0, 180]."""
    return abs((phase + 360) % 360 - 180)


def _phase_crossings(freqs, phases, logs):
    """(frequency, log10 |T|, level, falling) where the phase passes -180 deg + k 360.

    No segment moves more than 90 deg, so each passes at most one level.
    """
    hits = []
    for j in range(len(freqs) - 1):
        a, b = phases[j], phases[j + 1]
        if b < a:
            level = -180 + 360 * math.ceil((b + 180) / 360)
            if not level < a:
                continue
        elif b > a:
            level = -180 + 360 * math.floor((b + 180) / 360)
            if not level > a:
                continue
        else:
            continue
        frequency, share = _log_interp(freqs[j], freqs[j + 1], a, b, level)
        hits.append((frequency, logs[j] + share * (logs[j + 1] - logs[j]), level, b < a))
    return hits


def _vertex(x, y):
    """Vertex (x, y) of the parabola through three points, or the middle point when flat."""
    (x0, x1, x2), (y0, y1, y2) = x, y
    left, right = (x1 - x0) * (y1 - y2), (x1 - x2) * (y1 - y0)
    if left == right:
        return x1, y1
    at = x1 - 0.5 * ((x1 - x0) * left - (x1 - x2) * right) / (left - right)
    height = (y0 * (at - x1) * (at - x2) / ((x0 - x1) * (x0 - x2))
              + y1 * (at - x0) * (at - x2) / ((x1 - x0) * (x1 - x2))
              + y2 * (at - x0) * (at - x1) / ((x2 - x0) * (x2 - x1)))
    return at, height


def loop_margins(f, loop) -> LoopMargins:
    """Unity-gain frequency, phase and gain margin, DC gain and peak of T(f).

    f is a logarithmic sweep. The phase is unwrapped from the lowest frequency,
    and ugb is the first fall of |T| through 1, interpolated log-log. Every
    later crossing of 1, up or down, goes into ``later`` with its distance from
    -180 deg modulo 360 as its margin. |T| must end below 1 at the top of the
    sweep.

    f180 is the first fall of the phase through -180 deg above ugb. gm_db is
    the least -20 log10 |T| where the phase passes -180 deg + k 360 in either
    direction above ugb. When the phase never does, gm_db is the smallest
    -20 log10 |T| at the local peaks of |T| above ugb and at the highest
    frequency, and ``gm_at_f180`` is False. The peak is refined by a parabola
    in dB over log f through the highest sampled local maximum and its two
    neighbours.
    """
    f = np.asarray(f, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if f.ndim != 1 or loop.shape != f.shape or len(f) < 3:
        raise MeasureError("loop gain: frequency and T differ in shape or have fewer than 3 points")
    if not np.all(np.isfinite(f)) or not np.all(np.isfinite(loop)):
        raise MeasureError("loop gain: NaN or infinite values")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise MeasureError("loop gain: frequencies are not positive and increasing")
    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        raise MeasureError("loop gain: T is zero at some frequency")

    # phase from low frequency
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) >= 90:
        raise MeasureError(
            f"loop gain: T is not positive real at {f[0]:.6g} Hz (phase {phase[0]:.1f} deg); "
            "the probe is reversed or the loop has positive feedback")
    jumps = np.abs(np.diff(phase))
    if np.any(jumps > 90):
        k = int(np.argmax(jumps))
        raise MeasureError(
            f"loop gain: phase moves {jumps[k]:.0f} deg between {f[k]:.6g} and {f[k + 1]:.6g} Hz; "
            "the sweep is too sparse to unwrap it")

    # unity-gain crossing
    down = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    up = np.nonzero((magnitude[:-1] < 1) & (magnitude[1:] >= 1))[0]
    if magnitude[0] < 1:
        raise MeasureError(f"loop gain: |T| is below 1 at the lowest frequency {f[0]:.6g} Hz")
    if len(down) == 0:
        raise MeasureError(f"loop gain: |T| never falls through 1 below {f[-1]:.6g} Hz")
    if magnitude[-1] >= 1:
        raise MeasureError(
            f"loop gain: |T| rises back through 1 near {f[int(up[-1])]:.4g} Hz and ends above "
            f"unity ({20 * math.log10(magnitude[-1]):.2f} dB) at the sweep's top frequency "
            f"{f[-1]:.6g} Hz, so its last crossing cannot be seen")
    k = int(down[0])
    log_mag = np.log10(magnitude)
    ugb, share = _log_interp(f[k], f[k + 1], log_mag[k], log_mag[k + 1], 0.0)
    phase_ugb = phase[k] + share * (phase[k + 1] - phase[k])
    pm = 180 + phase_ugb
    if pm <= 0:
        raise MeasureError(
            f"loop gain: phase is {phase_ugb:.1f} deg at the unity-gain frequency {ugb:.6g} Hz, "
            "so the loop is unstable and no gain margin exists")

    # find the later unity crossings
    later = []
    for j in sorted(int(i) for i in np.concatenate((down[1:], up))):
        crossing, share = _log_interp(f[j], f[j + 1], log_mag[j], log_mag[j + 1], 0.0)
        margin = _wrapped_margin(phase[j] + share * (phase[j + 1] - phase[j]))
        later.append((float(crossing), float(margin)))

    # find the highest peak of |T| above ugb
    peaks = [j for j in range(k + 2, len(f) - 1)
             if log_mag[j] >= log_mag[j - 1] and log_mag[j] >= log_mag[j + 1]]
    peak = None
    if peaks:
        j = max(peaks, key=lambda i: log_mag[i])
        around = slice(j - 1, j + 2)
        at, height = _vertex(np.log10(f[around]), 20 * log_mag[around])
        peak = (float(10 ** at), float(height),
                float(np.interp(at, np.log10(f[around]), phase[around])))

    # take gm where the phase passes -180 deg modulo 360
    freqs = np.concatenate(([ugb], f[k + 1:]))
    phases = np.concatenate(([phase_ugb], phase[k + 1:]))
    logs = np.concatenate(([0.0], log_mag[k + 1:]))
    hits = _phase_crossings(freqs, phases, logs)
    f180 = next((frequency for frequency, _, level, falling in hits
                 if level == -180 and falling), None)
    if hits:
        gm_db = min(-20 * log for _, log, _, _ in hits)
        at_f180 = True
    else:
        # Just above ugb the margin is close to 0 dB, so take it at the peaks of |T|
        # and at the end of the sweep.
        gm_db = float(-20 * max(log_mag[[*peaks, len(f) - 1]]))
        at_f180 = False

    return LoopMargins(float(ugb), float(pm), None if f180 is None else float(f180),
                       float(gm_db), at_f180, float(20 * log_mag[0]), tuple(later), peak)


# damping after Aminzadeh and Lotfi, Section 2

def effective_damping(gmb: float, cc: float, f_natural: float) -> float:
    """xi' from Eq. (13), xi' omega'n = g_mB / (2 C_C), with omega'n = 2 pi f_natural.

    SI units (S, F, Hz). f_natural is taken where the loop phase crosses -180 deg.
    """
    for name, value in (("g_mB", gmb), ("C_C", cc), ("f_natural", f_natural)):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"damping: {name} = {value!r} is not a positive number")
    return gmb / (2 * cc * 2 * math.pi * f_natural)


def damping_from_effective(xi_eff: float, cc: float, cl: float) -> float:
    """xi from xi' by Eq. (14), xi'/xi = sqrt(C_L / (C_C + C_L)).

    In the paper C_L is the whole capacitance at the output node, so an
    external load alone leaves out the output stage's own capacitance.
    """
    for name, value in (("xi'", xi_eff), ("C_C", cc), ("C_L", cl)):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"damping: {name} = {value!r} is not a positive number")
    return xi_eff / math.sqrt(cl / (cc + cl))


def effective_damping_model(gmb: float, gml: float, cb: float, cc: float,
                            cl: float) -> tuple[float, float]:
    """(xi', omega'n) of the small-signal model by Eq. (12), SI units, omega'n in rad/s."""
    xi = 0.5 * math.sqrt(gmb * cb * (cc + cl) / (gml * cc ** 2))
    omega = math.sqrt(gmb * gml / (cb * (cc + cl)))
    return xi, omega
