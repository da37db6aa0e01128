"""nevbuf amplifier model

Small-signal equations after Aminzadeh and Lotfi, "On the Power Efficiency of Cascode
Compensation over Miller Compensation in Two-Stage Operational Amplifiers", Section 2,
Eqs. (1) to (17), with node A's pole, node A' and the mirror's pole and zero added, and a
large-signal step with the pair's steering and the class-A driver's cut-off.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy import integrate, optimize, signal

from .measure import MeasureError, Settling, loop_margins, settling


@dataclass(frozen=True)
class Parameters:
    """Small-signal and bias figures of the buffer at one operating point, SI units.

    gmi is one input device's g_m, so GBW = gmi / C_C (Eq. 6). gmb and gmb2 are
    g_m + g_mb of M_B and M_B', and cl is the whole output node without C_C. ctail is
    the tail node with both gates at AC ground, cgs the part of it to each gate. cbo is the
    driver's gate to drain capacitance, within cb and cl. gl is the output node's conductance and gsink the output sink's share of it. The
    output sink's gate line loads the output as cx in series with rx. b_headroom is
    how far node B can rise before the mirror's output device leaves saturation, and
    mirror_vdsat its saturation voltage.
    """
    gmi: float
    gmb: float
    gmb2: float
    gml: float
    gmm: float
    gb: float
    gl: float
    gsink: float
    ca: float
    ca2: float
    cb: float
    cbo: float
    cm: float
    cc: float
    cl: float
    ctail: float
    cgs: float
    cx: float
    rx: float
    i_tail: float
    i_out: float
    i_mirror: float
    b_headroom: float
    mirror_vdsat: float

    def __post_init__(self):
        for name, value in self.__dict__.items():
            if not (math.isfinite(value) and value > 0):
                raise MeasureError(f"model parameter {name} = {value!r} is not a positive number")

    def with_load(self, cl: float) -> "Parameters":
        return replace(self, cl=cl)


# Eqs. (1) to (7): the paper's third-order transfer function

def eq1(p: Parameters) -> tuple[np.ndarray, np.ndarray]:
    """Numerator and denominator of A_V(s), Eq. (1), highest power first."""
    r_ob, r_l = 1 / p.gb, 1 / p.gl
    gain = p.gmi * p.gml * r_ob * r_l
    numerator = gain * np.array([-p.cb * p.cc / (p.gmb * p.gml), 0.0, 1.0])
    dominant = np.array([p.gml * r_l * r_ob * p.cc, 1.0])
    pair = np.array([p.cl * p.cb / (p.gmb * p.gml), p.cb * (p.cl + p.cc) / (p.gml * p.cc), 1.0])
    return numerator, np.polymul(dominant, pair)


def dc_gain(p: Parameters) -> float:
    """A_DC, Eq. (3)."""
    return p.gmi * p.gml / (p.gb * p.gl)


def zero_magnitude(p: Parameters) -> float:
    """|z|, Eq. (4) read from the numerator of Eq. (1), rad/s."""
    return math.sqrt(p.gmb * p.gml / (p.cb * p.cc))


def dominant_pole(p: Parameters) -> float:
    """omega_0, Eq. (5), rad/s."""
    return p.gb * p.gl / (p.gml * p.cc)


def gbw(p: Parameters) -> float:
    """GBW = g_mi / C_C, Eq. (6), rad/s."""
    return p.gmi / p.cc


def damping(p: Parameters) -> tuple[float, float]:
    """(xi, omega_n) of the non-dominant pair, Eq. (7), omega_n in rad/s."""
    xi = 0.5 * math.sqrt(p.gmb * p.cb / (p.gml * p.cl)) * (1 + p.cl / p.cc)
    omega = math.sqrt(p.gmb * p.gml / (p.cl * p.cb))
    return xi, omega


# Eqs. (11) to (17): the zeros folded into the pair

def effective_damping(p: Parameters) -> tuple[float, float]:
    """(xi', omega'n), Eq. (12), omega'n in rad/s."""
    xi = 0.5 * math.sqrt(p.gmb * p.cb * (p.cc + p.cl) / (p.gml * p.cc ** 2))
    omega = math.sqrt(p.gmb * p.gml / (p.cb * (p.cc + p.cl)))
    return xi, omega


def eq15(p: Parameters) -> tuple[np.ndarray, np.ndarray]:
    """Numerator and denominator of the effective transfer function, Eq. (15)."""
    xi, omega = effective_damping(p)
    dominant = np.array([1 / dominant_pole(p), 1.0])
    pair = np.array([1 / omega ** 2, 2 * xi / omega, 1.0])
    return np.array([dc_gain(p)]), np.polymul(dominant, pair)


def phase_margin_eq16(p: Parameters, beta: float = 1.0) -> float:
    """Phase margin in degrees, Eq. (16), with the loop crossing at beta GBW."""
    xi, omega = effective_damping(p)
    crossing = beta * gbw(p)
    ratio = crossing / omega
    pair = math.degrees(math.atan2(2 * xi * ratio, 1 - ratio ** 2))
    return 180 - math.degrees(math.atan(crossing / dominant_pole(p))) - pair


def phase_margin_eq17(p: Parameters, beta: float = 1.0) -> float:
    """Phase margin in degrees, Eq. (17), the dominant pole taken at DC."""
    xi, omega = effective_damping(p)
    ratio = beta * gbw(p) / omega
    return 90 - math.degrees(math.atan2(2 * xi * ratio, 1 - ratio ** 2))


# extended model: nodes A, A', B, the output, the mirror, the tail and the sink's gate line

# state order
NODE_A, NODE_A2, NODE_B, NODE_OUT, MIRROR, TAIL, LINE = range(7)
STATES = 7


def _capacitance(p: Parameters) -> np.ndarray:
    """Capacitance matrix; the mirror row holds its time constant C_M / g_mm."""
    e = np.zeros((STATES, STATES))
    e[NODE_A, NODE_A] = p.ca + p.cc
    e[NODE_A, NODE_OUT] = e[NODE_OUT, NODE_A] = -p.cc
    e[NODE_A2, NODE_A2] = p.ca2
    e[NODE_B, NODE_B] = p.cb
    e[NODE_B, NODE_OUT] = e[NODE_OUT, NODE_B] = -p.cbo
    e[NODE_OUT, NODE_OUT] = p.cl + p.cc
    e[MIRROR, MIRROR] = p.cm / p.gmm
    e[TAIL, TAIL] = p.ctail
    e[TAIL, NODE_OUT] = e[NODE_OUT, TAIL] = -p.cgs
    e[NODE_OUT, NODE_OUT] += p.cgs
    e[LINE, LINE] = p.cx
    return e


def _vin_coupling(p: Parameters) -> np.ndarray:
    """Node charges per volt on vin: the input device's gate to the tail."""
    b = np.zeros(STATES)
    b[TAIL] = p.cgs
    return b


def _conductance(p: Parameters) -> np.ndarray:
    """Jacobian of the node currents at the operating point, vin at AC ground.

    The feedback input is the output itself, so this is the closed loop.
    """
    j = np.zeros((STATES, STATES))
    j[NODE_A, NODE_A] = -p.gmb
    j[NODE_A, TAIL] = p.gmi
    j[NODE_A2, NODE_A2] = -p.gmb2
    j[NODE_A2, TAIL] = p.gmi
    j[NODE_A2, NODE_OUT] = -p.gmi
    j[TAIL, TAIL] = -2 * p.gmi
    j[TAIL, NODE_OUT] = p.gmi
    j[NODE_B, NODE_A] = p.gmb
    j[NODE_B, NODE_B] = -p.gb
    j[NODE_B, MIRROR] = 1.0
    j[NODE_OUT, NODE_B] = -p.gml
    j[NODE_OUT, NODE_OUT] = -p.gl - 1 / p.rx
    j[NODE_OUT, LINE] = 1 / p.rx
    j[LINE, NODE_OUT] = 1 / p.rx
    j[LINE, LINE] = -1 / p.rx
    j[MIRROR, NODE_A2] = -p.gmb2
    j[MIRROR, MIRROR] = -1.0
    return j


def _vin_input(p: Parameters) -> np.ndarray:
    """Node currents per volt on vin: the input device and the tail."""
    b = np.zeros(STATES)
    b[NODE_A] = -p.gmi
    b[TAIL] = p.gmi
    return b


def _feedback_input(p: Parameters) -> np.ndarray:
    """Node currents per volt on fb, with the loop opened at fb."""
    b = np.zeros(STATES)
    b[NODE_A2] = -p.gmi
    b[TAIL] = p.gmi
    return b


def _open(p: Parameters) -> tuple[np.ndarray, np.ndarray]:
    """Capacitance and conductance matrices with fb cut from the output."""
    e = _capacitance(p)
    e[TAIL, NODE_OUT] = e[NODE_OUT, TAIL] = 0.0
    e[NODE_OUT, NODE_OUT] -= p.cgs
    j = _conductance(p)
    j[NODE_A2, NODE_OUT] = 0.0
    j[TAIL, NODE_OUT] = 0.0
    return e, j


def state_space(p: Parameters) -> signal.StateSpace:
    """The unity-gain follower, from vin to vout.

    The gate coupling enters as E dx/dt = J x + b u + b1 du/dt, so the state is shifted
    by E^-1 b1 u to take the derivative out.
    """
    inverse = np.linalg.inv(_capacitance(p))
    j = _conductance(p)
    shift = inverse @ _vin_coupling(p)
    output = np.eye(STATES)[NODE_OUT][None, :]
    return signal.StateSpace(inverse @ j, (inverse @ (j @ shift + _vin_input(p)))[:, None],
                             output, np.array([[shift[NODE_OUT]]]))


def _loop_state_space(p: Parameters) -> signal.StateSpace:
    """From fb to vout with the loop opened at fb and vin at AC ground, sign included."""
    e, j = _open(p)
    inverse = np.linalg.inv(e)
    shift = inverse @ _vin_coupling(p)
    output = np.eye(STATES)[NODE_OUT][None, :]
    return signal.StateSpace(inverse @ j, -(inverse @ (j @ shift + _feedback_input(p)))[:, None],
                             output, -np.array([[shift[NODE_OUT]]]))


def poles_and_zeros(p: Parameters) -> tuple[np.ndarray, np.ndarray, float]:
    """(zeros, poles, gain) of the loop gain in rad/s, from its state-space form."""
    system = _loop_state_space(p)
    zeros, poles, gain = signal.ss2zpk(system.A, system.B, system.C, system.D)
    return zeros, poles, float(np.real(gain))


def loop_gain(p: Parameters, frequency: np.ndarray) -> np.ndarray:
    """Loop gain T(j 2 pi f) of the follower, broken at fb with vin at AC ground."""
    frequency = np.asarray(frequency, dtype=float)
    e, j = _open(p)
    b = _feedback_input(p)
    coupling = _vin_coupling(p)
    values = np.empty(len(frequency), dtype=complex)
    for k, f in enumerate(frequency):
        s = 2j * math.pi * f
        state = np.linalg.solve(s * e - j, b + s * coupling)
        values[k] = -state[NODE_OUT]
    return values


def margins(p: Parameters, start: float = 1e3, stop: float = 2e9, per_decade: int = 200):
    """UGB, phase and gain margin of the extended model on a log sweep."""
    frequency = np.logspace(math.log10(start), math.log10(stop),
                            int(per_decade * math.log10(stop / start)) + 1)
    return loop_margins(frequency, loop_gain(p, frequency))


# slew and settling

def slew_rates(p: Parameters) -> tuple[float, float]:
    """(rise, fall) slew limits in V/s.

    A rising edge is held to the tail current into C_C and the tail node, which rises
    with the output. A falling edge is held to the tail current into C_C, and to the
    class-A sink, which discharges C_L and C_C once the driver is cut off.
    """
    rise = p.i_tail / (p.cc + p.ctail)
    return rise, min(p.i_tail / p.cc, p.i_out / (p.cl + p.cc))


def ramp(t: np.ndarray | float, edge: float, rise_time: float, step: float):
    """Input step with a linear edge of rise_time from t = edge."""
    return step * np.clip((np.asarray(t) - edge) / rise_time, 0.0, 1.0)


def linear_step(p: Parameters, step: float, edge: float, rise_time: float,
                stop: float, points: int = 20001) -> tuple[np.ndarray, np.ndarray]:
    """Small-signal response of the follower to the input edge, as deviations."""
    t = np.linspace(0.0, stop, points)
    _, y, _ = signal.lsim(state_space(p), ramp(t, edge, rise_time, step), t)
    return t, y


def _side_current(p: Parameters, v_source_gate: float) -> float:
    """Change of one input device's current with its source-to-gate voltage change.

    An exponential law whose slope is the measured g_mi, so the pair steers as tanh.
    """
    slope = p.i_tail / (2 * p.gmi)
    return 0.5 * p.i_tail * (math.exp(min(v_source_gate / slope, 30.0)) - 1)


def _driver_current(p: Parameters, v_b: float) -> float:
    """Change of the PMOS driver's current, square law about I_out, cut off at zero."""
    drive = 1 - p.gml * v_b / (2 * p.i_out)
    return p.i_out * (drive * drive if drive > 0 else 0.0) - p.i_out


def _mirror_current(p: Parameters, v_b: float, signal_current: float) -> float:
    """Change of the mirror's output current into node B, with its triode region."""
    v_sd = p.b_headroom + p.mirror_vdsat - v_b
    share = 1.0 if v_sd >= p.mirror_vdsat else max(0.0, 1 - (1 - v_sd / p.mirror_vdsat) ** 2)
    return (p.i_mirror + signal_current) * share - p.i_mirror


def _linear_part(p: Parameters) -> np.ndarray:
    """The conductance matrix less the terms that the large-signal model replaces."""
    linear = _conductance(p)
    for row, column in ((NODE_A, TAIL), (NODE_A2, TAIL), (NODE_A2, NODE_OUT), (TAIL, TAIL),
                        (TAIL, NODE_OUT), (NODE_OUT, NODE_B), (NODE_B, MIRROR)):
        linear[row, column] = 0.0
    linear[NODE_OUT, NODE_OUT] = -1 / p.rx
    return linear


def _currents(p: Parameters, linear: np.ndarray, x: np.ndarray, vin: float) -> np.ndarray:
    """Node currents of the large-signal model at state x and input vin, as deviations."""
    current = linear @ x
    side_a = _side_current(p, x[TAIL] - vin)
    side_a2 = _side_current(p, x[TAIL] - x[NODE_OUT])
    current[NODE_A] += side_a
    current[NODE_A2] += side_a2
    current[TAIL] -= side_a + side_a2
    current[NODE_B] += _mirror_current(p, x[NODE_B], x[MIRROR])

    # The driver's output conductance scales with its current, and is gone at cut-off.
    driver = _driver_current(p, x[NODE_B])
    share = (p.i_out + driver) / p.i_out
    current[NODE_OUT] += driver - (p.gsink + (p.gl - p.gsink) * share) * x[NODE_OUT]
    return current


def large_step(p: Parameters, step: float, edge: float, rise_time: float, stop: float,
               points: int = 20001) -> tuple[np.ndarray, np.ndarray]:
    """Follower response to the input edge with slewing, as deviations of v_out.

    The figures p belong to the final level, so the run starts from the operating point
    at -step and ends at zero. The pair steers at most the tail current, the driver cuts
    off when node B rises, and node B stops where the mirror leaves saturation.
    """
    e_inverse = np.linalg.inv(_capacitance(p))
    start = -step

    # operating point at the starting level
    guess = np.linalg.solve(_conductance(p), -_vin_input(p) * start)
    linear = _linear_part(p)
    x0, _, found, message = optimize.fsolve(lambda x: _currents(p, linear, x, start), guess,
                                            full_output=True, xtol=1e-12)
    if found != 1:
        raise MeasureError(f"model step: no operating point at the starting level: {message}")

    coupling = _vin_coupling(p)

    def derivative(t, x):
        slope = step / rise_time if edge <= t < edge + rise_time else 0.0
        vin = start + float(ramp(t, edge, rise_time, step))
        return e_inverse @ (_currents(p, linear, x, vin) + coupling * slope)

    t = np.linspace(0.0, stop, points)
    solution = integrate.solve_ivp(derivative, (0.0, stop), x0, method="Radau",
                                   t_eval=t, rtol=1e-7, atol=1e-9,
                                   max_step=rise_time / 2, first_step=rise_time / 100)
    if not solution.success:
        raise MeasureError(f"model step: did not integrate: {solution.message}")
    return solution.t, solution.y[NODE_OUT] - start


def settling_time(t: np.ndarray, v: np.ndarray, step: float, edge: float,
                  band: float = 1e-3) -> Settling:
    """Settling of a model edge to band of its step, measured as on the transistors."""
    direction = "rise" if step > 0 else "fall"
    return settling(t, v, edge, t[-1], band=band, initial=float(v[0]), direction=direction,
                    what=f"model {direction}")


# input offset

@dataclass(frozen=True)
class OffsetGroup:
    """A matched pair's share of the input offset."""
    name: str
    sigma_vt: float
    gain: float

    @property
    def sigma_input(self) -> float:
        """Input-referred sigma of the pair's two devices, V."""
        return math.sqrt(2) * self.sigma_vt * self.gain


def pelgrom_sigma(slope: float, area_um2: float) -> float:
    """Threshold sigma of one device, V, from the kit's slope in V um and its gate area."""
    if not (area_um2 > 0 and slope > 0):
        raise MeasureError("offset: gate area and mismatch slope must be positive")
    return slope / math.sqrt(area_um2)


def offset_sigma(groups: list[OffsetGroup]) -> float:
    """Input offset sigma, V, the groups added in power."""
    return math.sqrt(sum(group.sigma_input ** 2 for group in groups))
