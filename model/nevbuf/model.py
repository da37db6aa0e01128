"""nevbuf amplifier model

Small-signal equations after Aminzadeh and Lotfi, "On the Power Efficiency of Cascode
Compensation over Miller Compensation in Two-Stage Operational Amplifiers", Section 2,
Eqs. (1) to (17), with node A's pole, node A', the cascoded mirror's nodes, the mirror's
pole and zero and the input devices' gate-drain capacitance added, a large-signal step with
the pair's steering and the class-A driver's cut-off, and the DC gain and systematic offset
from the devices' output conductances.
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
    the tail node with both gates at AC ground, cgs the part of it to each gate, and cgd
    each input device's gate to drain capacitance, within ca and ca2. cbo is the
    driver's gate to drain capacitance, within cb and cl. gl is the output node's
    conductance and gsink the output sink's share of it. The output sink's gate line loads
    the output as cx in series with rx.

    The mirror is cascoded: gmm is its devices' transconductance with their degeneration,
    cm the mirror gate node (the diode side's cascode drain), gmc and gmc2 the cascodes'
    g_m + g_mb into their source nodes, and ccm and ccb those nodes' capacitances, ccb on
    the node B side. i_mirror is the output side's current. b_headroom is how far node B
    can rise before the output side's cascode leaves saturation, at cascode_vdsat, and
    cb_headroom how far its source node can rise before the mirror device follows, at
    mirror_vdsat.
    """
    gmi: float
    gmb: float
    gmb2: float
    gml: float
    gmm: float
    gmc: float
    gmc2: float
    gb: float
    gl: float
    gsink: float
    ca: float
    ca2: float
    cb: float
    cbo: float
    cm: float
    ccm: float
    ccb: float
    cc: float
    cl: float
    ctail: float
    cgs: float
    cgd: float
    cx: float
    rx: float
    i_tail: float
    i_out: float
    i_mirror: float
    b_headroom: float
    cascode_vdsat: float
    cb_headroom: float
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


# extended model: nodes A, A', B, the output, the cascoded mirror, the tail and the sink's
# gate line

# state order
NODE_A, NODE_A2, NODE_B, NODE_OUT, MIRROR, NODE_CM, NODE_CB, TAIL, LINE = range(9)
STATES = 9


def _capacitance(p: Parameters) -> np.ndarray:
    """Capacitance matrix."""
    e = np.zeros((STATES, STATES))
    e[NODE_A, NODE_A] = p.ca + p.cc
    e[NODE_A, NODE_OUT] = e[NODE_OUT, NODE_A] = -p.cc
    e[NODE_A2, NODE_A2] = p.ca2
    e[NODE_B, NODE_B] = p.cb
    e[NODE_B, NODE_OUT] = e[NODE_OUT, NODE_B] = -p.cbo
    e[NODE_OUT, NODE_OUT] = p.cl + p.cc
    e[MIRROR, MIRROR] = p.cm
    e[NODE_CM, NODE_CM] = p.ccm
    e[NODE_CB, NODE_CB] = p.ccb
    e[TAIL, TAIL] = p.ctail
    e[TAIL, NODE_OUT] = e[NODE_OUT, TAIL] = -p.cgs
    e[NODE_A2, NODE_OUT] = e[NODE_OUT, NODE_A2] = -p.cgd
    e[NODE_OUT, NODE_OUT] += p.cgs + p.cgd
    e[LINE, LINE] = p.cx
    return e


def _vin_coupling(p: Parameters) -> np.ndarray:
    """Node charges per volt on vin: the input device's gate to the tail and node A."""
    b = np.zeros(STATES)
    b[TAIL] = p.cgs
    b[NODE_A] = p.cgd
    return b


def _feedback_coupling(p: Parameters) -> np.ndarray:
    """Node charges per volt on fb, with the loop opened at fb."""
    b = np.zeros(STATES)
    b[TAIL] = p.cgs
    b[NODE_A2] = p.cgd
    return b


def _conductance(p: Parameters) -> np.ndarray:
    """Jacobian of the node currents at the operating point, vin at AC ground.

    The feedback input is the output itself, so this is the closed loop. A rise of node A'
    lets the mirror gate rise, which takes current out of node B.
    """
    j = np.zeros((STATES, STATES))

    # pair and tail
    j[NODE_A, TAIL] = p.gmi
    j[NODE_A2, TAIL] = p.gmi
    j[NODE_A2, NODE_OUT] = -p.gmi
    j[TAIL, TAIL] = -2 * p.gmi
    j[TAIL, NODE_OUT] = p.gmi

    # M_B and M_B' into node B and the mirror gate
    j[NODE_A, NODE_A] = -p.gmb
    j[NODE_B, NODE_A] = p.gmb
    j[NODE_A2, NODE_A2] = -p.gmb2
    j[MIRROR, NODE_A2] = p.gmb2

    # mirror devices into the cascode sources, cascodes into the mirror gate and node B
    j[NODE_CM, MIRROR] = -p.gmm
    j[NODE_CB, MIRROR] = -p.gmm
    j[NODE_CM, NODE_CM] = -p.gmc
    j[MIRROR, NODE_CM] = p.gmc
    j[NODE_CB, NODE_CB] = -p.gmc2
    j[NODE_B, NODE_CB] = p.gmc2

    # output stage and the sink's gate line
    j[NODE_B, NODE_B] = -p.gb
    j[NODE_OUT, NODE_B] = -p.gml
    j[NODE_OUT, NODE_OUT] = -p.gl - 1 / p.rx
    j[NODE_OUT, LINE] = 1 / p.rx
    j[LINE, NODE_OUT] = 1 / p.rx
    j[LINE, LINE] = -1 / p.rx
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
    e[NODE_A2, NODE_OUT] = e[NODE_OUT, NODE_A2] = 0.0
    e[NODE_OUT, NODE_OUT] -= p.cgs + p.cgd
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
    shift = inverse @ _feedback_coupling(p)
    output = np.eye(STATES)[NODE_OUT][None, :]
    return signal.StateSpace(inverse @ j, -(inverse @ (j @ shift + _feedback_input(p)))[:, None],
                             output, -np.array([[shift[NODE_OUT]]]))


def poles_and_zeros(p: Parameters) -> tuple[np.ndarray, np.ndarray, float]:
    """(zeros, poles, gain) of the loop gain in rad/s, from its state-space form."""
    system = _loop_state_space(p)
    zeros, poles, gain = signal.ss2zpk(system.A, system.B, system.C, system.D)
    return zeros, poles, float(np.real(gain))


def loop_gain(p: Parameters, frequency: np.ndarray, pin: PinLoad | None = None) -> np.ndarray:
    """Loop gain T(j 2 pi f) of the follower, broken at fb with vin at AC ground.

    With a pin, p.cl is the output node's own capacitance and the pin's admittance is
    added to it.
    """
    frequency = np.asarray(frequency, dtype=float)
    e, j = _open(p)
    b = _feedback_input(p)
    coupling = _feedback_coupling(p)
    load = np.zeros(len(frequency), dtype=complex) if pin is None else pin.admittance(frequency)
    values = np.empty(len(frequency), dtype=complex)
    for k, f in enumerate(frequency):
        s = 2j * math.pi * f
        matrix = s * e - j
        matrix[NODE_OUT, NODE_OUT] += load[k]
        state = np.linalg.solve(matrix, b + s * coupling)
        values[k] = -state[NODE_OUT]
    return values


def margins(p: Parameters, start: float = 1e3, stop: float = 2e9, per_decade: int = 200,
            pin: PinLoad | None = None):
    """UGB, phase and gain margin of the extended model on a log sweep."""
    frequency = np.logspace(math.log10(start), math.log10(stop),
                            int(per_decade * math.log10(stop / start)) + 1)
    return loop_margins(frequency, loop_gain(p, frequency, pin))


# external pin

@dataclass(frozen=True)
class PinLoad:
    """The external pin: pad and ESD at vout, then bond wire and package, then the board.

    Y_L(s) = s C_pad + 1 / (R + s L + 1 / (s C_board)), SI units.
    """
    c_pad: float = 2e-12
    r_wire: float = 0.5
    l_wire: float = 3e-9
    c_board: float = 48e-12

    def __post_init__(self):
        for name in ("c_pad", "c_board"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise MeasureError(f"pin load {name} = {value!r} is not a positive number")
        for name in ("r_wire", "l_wire"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value >= 0):
                raise MeasureError(f"pin load {name} = {value!r} is not a number of at least 0")

    @property
    def total(self) -> float:
        """Capacitance that the pin presents well below its resonances, F."""
        return self.c_pad + self.c_board

    def admittance(self, frequency) -> np.ndarray:
        """Y_L(j 2 pi f) in S, for frequencies above 0."""
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        if not np.all(np.isfinite(frequency) & (frequency > 0)):
            raise MeasureError("pin load: frequencies must be finite and above 0")
        s = 2j * math.pi * frequency
        return s * self.c_pad + 1 / (self.r_wire + s * self.l_wire + 1 / (s * self.c_board))

    def _inductance(self) -> float:
        if self.l_wire == 0:
            raise MeasureError("pin load: no resonance without the wire's inductance")
        return self.l_wire

    def wire_resonance(self) -> float:
        """Series resonance of the wire with the board, Hz, where |Y_L| peaks."""
        return 1 / (2 * math.pi * math.sqrt(self._inductance() * self.c_board))

    def pad_resonance(self, c_node: float = 0.0) -> float:
        """Parallel resonance of the wire with the pad and c_node, Hz, where |Y_L| dips."""
        c_near = self.c_pad + c_node
        return 1 / (2 * math.pi * math.sqrt(self._inductance() * c_near * self.c_board
                                            / (c_near + self.c_board)))


PIN = PinLoad()


def with_pin(p: Parameters, pin: PinLoad) -> Parameters:
    """Figures for the large step into the pin, its whole capacitance on the output.

    p.cl is the output node's own capacitance. The wire's resonance with the board near
    420 MHz, and its resonance with the pad and the output node near 1.7 GHz, lie far above
    the loop's unity-gain frequency of 10 to 16 MHz, so the step sees the pin as its 50 pF.
    """
    return p.with_load(p.cl + pin.total)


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


def _triode_share(v_sd: float, vdsat: float) -> float:
    """Share of the saturated current that a device keeps at v_sd, square law in triode."""
    if v_sd >= vdsat:
        return 1.0
    return max(0.0, 1 - (1 - v_sd / vdsat) ** 2)


def _mirror_current(p: Parameters, v_m: float, v_cb: float) -> float:
    """Change of the output side's mirror current into its cascode's source."""
    v_sd = p.cb_headroom + p.mirror_vdsat - v_cb
    return (p.i_mirror - p.gmm * v_m) * _triode_share(v_sd, p.mirror_vdsat) - p.i_mirror


def _cascode_current(p: Parameters, v_cb: float, v_b: float) -> float:
    """Change of the output side's cascode current into node B, with its triode region."""
    v_sd = p.b_headroom + p.cascode_vdsat + v_cb - v_b
    drive = max(0.0, p.i_mirror + p.gmc2 * v_cb)
    return drive * _triode_share(v_sd, p.cascode_vdsat) - p.i_mirror


def _linear_part(p: Parameters) -> np.ndarray:
    """The conductance matrix less the terms that the large-signal model replaces."""
    linear = _conductance(p)
    for row, column in ((NODE_A, TAIL), (NODE_A2, TAIL), (NODE_A2, NODE_OUT), (TAIL, TAIL),
                        (TAIL, NODE_OUT), (NODE_OUT, NODE_B), (NODE_CB, MIRROR),
                        (NODE_CB, NODE_CB), (NODE_B, NODE_CB)):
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

    # output side of the mirror, which stops node B once its cascode and then the mirror
    # device leave saturation
    mirror = _mirror_current(p, x[MIRROR], x[NODE_CB])
    cascode = _cascode_current(p, x[NODE_CB], x[NODE_B])
    current[NODE_CB] += mirror - cascode
    current[NODE_B] += cascode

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
    off when node B rises, and node B stops where the mirror's output side leaves
    saturation.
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


# DC gain and systematic offset

@dataclass(frozen=True)
class DcFigures:
    """Operating-point figures of the low-frequency gain, S and Ohm.

    Each g_m of a device whose source moves includes its g_mb. The figures belong to one
    side of the folded cascode (one input device, sink, cascode, mirror cascode and mirror
    device), and r_degeneration is that side's mirror source resistor.
    """
    gmi: float
    gds_pair: float
    gds_sink: float
    gm_cascode: float
    gds_cascode: float
    gm_mirror_cascode: float
    gds_mirror_cascode: float
    gm_mirror: float
    gds_mirror: float
    r_degeneration: float
    gml: float
    gds_driver: float
    gds_output_sink: float

    def __post_init__(self):
        for name, value in self.__dict__.items():
            if not (math.isfinite(value) and value > 0):
                raise MeasureError(f"DC figure {name} = {value!r} is not a positive number")


@dataclass(frozen=True)
class DcGain:
    """Node B's conductance in its parts, and the gain of each stage."""
    g_up: float
    g_down: float
    g_mirrored: float
    stage1: float
    stage2: float

    @property
    def g_node_b(self) -> float:
        return self.g_up + self.g_down + self.g_mirrored

    @property
    def gain(self) -> float:
        return self.stage1 * self.stage2


def stacked_resistance(r_source: float, gm: float, gds: float) -> float:
    """Output resistance of a device over r_source: r_o + r_source + g_m r_o r_source."""
    return (1 + (gm + gds) * r_source) / gds


def open_loop_gain(d: DcFigures) -> DcGain:
    """Open-loop DC gain g_mi R_B g_mL R_L from the devices' output conductances.

    Looking up, node B sees the cascode over the degenerated mirror device. Looking down it
    sees M_B over node A, where the sink and the input device's drain conductance meet.
    A rise of node A takes g_ds v_A from the input device. The tail current is fixed, so the
    tail node rises until each input device carries half of that change: g_ds / 2 acts at
    node A, and the other device puts g_ds v_A / 2 more into node A'. The mirror returns
    that current onto node B, which is g_mirrored.
    """
    r_up = stacked_resistance(stacked_resistance(d.r_degeneration, d.gm_mirror, d.gds_mirror),
                              d.gm_mirror_cascode, d.gds_mirror_cascode)
    r_a = 1 / (d.gds_sink + d.gds_pair / 2)
    g_down = 1 / stacked_resistance(r_a, d.gm_cascode, d.gds_cascode)
    g_mirrored = g_down * r_a * d.gds_pair / 2
    r_b = 1 / (1 / r_up + g_down + g_mirrored)
    return DcGain(1 / r_up, g_down, g_mirrored, d.gmi * r_b,
                  d.gml / (d.gds_driver + d.gds_output_sink))


def systematic_offset(node_b_side: DcFigures, mirror_side: DcFigures,
                      b_over_m: float) -> dict[str, float]:
    """Systematic input offset vout - vin of the follower, V, by the path it takes.

    b_over_m is V(B) - V(m) at the operating point. Both sides of the folded cascode are
    alike when node B sits at the mirror gate, so the pair must supply the current that
    this gap drives through node B's conductance, and the offset is the gap over stage 1's
    gain. Node B is read at the output level, where the output stage's finite gain put it,
    so the follower's gain error is in this figure and is not added again.

    The node B side's devices sit at one end of the gap and the diode side's at the other,
    so each conductance is the mean of the two sides' figures.
    """
    gains = [open_loop_gain(side) for side in (node_b_side, mirror_side)]
    gmi = (node_b_side.gmi + mirror_side.gmi) / 2
    return {path: b_over_m * sum(getattr(gain, f"g_{path}") for gain in gains) / 2 / gmi
            for path in ("up", "down", "mirrored")}


def cascode_offset_gains(d: DcFigures) -> tuple[float, float]:
    """Input-referred gains of a threshold shift in M_B and in the mirror's cascode.

    A cascode moves its current only as far as its source node lets it, so each gain is
    about the source node's conductance over g_mi. g_m + g_mb stands for g_m in the
    numerator, which bounds both from above.
    """
    r_a = 1 / (d.gds_sink + d.gds_pair / 2)
    cascode = d.gm_cascode / (1 + d.gm_cascode * r_a) * (1 + r_a * d.gds_pair / 2)
    r_mirror = stacked_resistance(d.r_degeneration, d.gm_mirror, d.gds_mirror)
    mirror_cascode = d.gm_mirror_cascode / (1 + d.gm_mirror_cascode * r_mirror)
    return cascode / d.gmi, mirror_cascode / d.gmi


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
