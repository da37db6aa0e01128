"""nevbuf model against the transistors"""

from __future__ import annotations

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from . import model  # noqa: E402
from .figures import read_figure  # noqa: E402
from .measure import MeasureError, loop_margins, settling, slew_rate, tian_loop_gain  # noqa: E402
from .ngspice import Setup, SimulationError, bench_deck, run  # noqa: E402
from .noise import NoiseError, run_noise  # noqa: E402
from .post import emit, note  # noqa: E402
from .rawfile import RawFileError, read_raw  # noqa: E402

# input edges of benches/settle.sp, which the settling run simulates
RISE_AT, FALL_AT, END = 0.2e-6, 1.2e-6, 2.2e-6
EDGE = 2e-9
LOW, HIGH = 0.15, 0.65
OFFSET_VIN = 0.4
CLOAD = 10e-12
LOADS = (2e-12, 10e-12, 20e-12)
XDUT = "vdd 0 vin {fb} {out} en range ready vdd_seq rst_n unclamp_raw ready_raw nevbuf_analog"

SOURCES = """* supply, enabled and released
vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 1k
vrel relsrc 0 {vdd}
rrel relsrc unclamp_raw 1k
rrdy unclamp_raw ready_raw 1k
rseq vdd_seq 0 1meg
crst rst_n 0 5f
cready ready 0 50f

* start from the bias's on state
* The bias detector has an unstable equilibrium with bias_ok low, which the operating point
* can land on with some mismatch draws, so det is steered to its on level.
.nodeset v(xdut.xbias.det)=0
"""


def progress(message: str) -> None:
    note("model", message)


def run_levels(environment=os.environ) -> tuple[int, int]:
    """(range, pin) of the run, as the sign-off command sets them for --at, 0 when unset."""
    levels = []
    for name in ("SIGNOFF_RANGE", "SIGNOFF_PIN"):
        text = environment.get(name, "").strip()
        if not text:
            levels.append(0)
            continue
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{name} = {text!r} is not a number") from None
        if value not in (0.0, 1.0):
            raise MeasureError(f"{name} = {text!r} must be 0 or 1")
        levels.append(int(value))
    return levels[0], levels[1]


def range_source(level: int) -> str:
    return f"""* range pin, static
vrange range_level 0 {{{level}*vdd}}
rrange range_level range 1k
"""


def set_params(deck: str, values: dict[str, float]) -> str:
    """The deck with each named .param set to its value, failing on a name it lacks."""
    found = set()
    lines = []
    for line in deck.splitlines():
        words = line.split()
        if words and words[0].lower() == ".param":
            for k, word in enumerate(words[1:], start=1):
                name = word.split("=", 1)[0].lower()
                if "=" in word and name in values:
                    words[k] = f"{name}={values[name]:g}"
                    found.add(name)
            line = " ".join(words)
        lines.append(line)
    missing = sorted(set(values) - found)
    if missing:
        raise MeasureError(f"the deck has no .param {', '.join(missing)}")
    return "\n".join(lines) + "\n"


# devices of the core by role

@dataclass(frozen=True)
class Device:
    path: str
    kind: str
    drain: str
    gate: str
    source: str
    area: float

    @property
    def inner(self) -> str:
        return f"@m.{self.path}.msky130_fd_pr__{self.kind}_01v8"


def _cards(text: str) -> list[str]:
    cards: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            cards.append(line.strip())
    return cards


def _subckts(text: str) -> dict[str, tuple[list[str], list[str]]]:
    subckts: dict[str, tuple[list[str], list[str]]] = {}
    name = None
    for card in _cards(text):
        words = card.split()
        if words[0].lower() == ".subckt":
            name = words[1].lower()
            subckts[name] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif words[0].lower() == ".ends":
            name = None
        elif name is not None:
            subckts[name][1].append(card.lower())
    return subckts


def core_devices(netlist: Path, top: str = "nevbuf_core", prefix: str = "xdut.xcore"):
    """MOSFETs of the core, flattened, with nets named as in the extraction."""
    subckts = _subckts(netlist.read_text())
    if top not in subckts:
        raise MeasureError(f"{netlist} has no .subckt {top}")
    devices: list[Device] = []

    def walk(name: str, path: str, nets: dict[str, str], inner: str):
        for card in subckts[name][1]:
            words = card.split()
            if not words[0].startswith("x"):
                continue
            terminals = [w for w in words[1:] if "=" not in w]
            cell = terminals.pop()
            mapped = [nets.get(t, f"{inner}{t}") for t in terminals]
            instance = f"{path}.{words[0]}"
            if cell in subckts:
                ports = subckts[cell][0]
                walk(cell, instance, dict(zip(ports, mapped)), f"{inner}{words[0][0:]}_")
                continue
            kind = re.fullmatch(r"sky130_fd_pr__([np]fet)_01v8", cell)
            if not kind:
                continue
            values = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            area = float(values["w"]) * float(values["l"])
            devices.append(Device(instance, kind.group(1), *mapped[:3], area))

    ports = subckts[top][0]
    walk(top, prefix, {port: port for port in ports}, "")
    return devices


ROLES = {
    "pair": lambda d: d.kind == "pfet" and d.gate == "vin" and d.drain != d.source,
    "pair2": lambda d: d.kind == "pfet" and d.gate == "fb" and d.drain != d.source,
    "tail": lambda d: d.kind == "pfet" and d.gate == "vbp",
    "sink": lambda d: d.kind == "nfet" and d.gate == "vbn" and "a" in (d.drain, d.source),
    "sink2": lambda d: (d.kind == "nfet" and d.gate == "vbn"
                        and "xstage1_a2" in (d.drain, d.source)),
    "cascode": lambda d: d.kind == "nfet" and d.gate == "vbnc" and "a" in (d.drain, d.source),
    "cascode2": lambda d: (d.kind == "nfet" and d.gate == "vbnc"
                           and "xstage1_a2" in (d.drain, d.source)),
    "mirror": lambda d: (d.kind == "pfet" and d.gate == "xstage1_m"
                         and "xstage1_cb" in (d.drain, d.source)),
    "diode": lambda d: (d.kind == "pfet" and d.gate == "xstage1_m"
                        and "xstage1_cm" in (d.drain, d.source)),
    "mirror_cascode": lambda d: (d.kind == "pfet" and d.gate == "vbpc"
                                 and "b" in (d.drain, d.source)),
    "diode_cascode": lambda d: (d.kind == "pfet" and d.gate == "vbpc"
                                and "xstage1_m" in (d.drain, d.source)),
    "driver": lambda d: d.kind == "pfet" and d.gate == "b",
    "output_sink": lambda d: d.kind == "nfet" and d.gate == "vbo",
}


# second output sink segment, switched onto vbo in range 1
SEGMENT = "xoutput_go"


def roles(devices: list[Device], range_level: int = 0) -> dict[str, list[Device]]:
    grouped = {role: [d for d in devices if test(d)] for role, test in ROLES.items()}
    empty = [role for role, members in grouped.items() if not members]
    if empty:
        raise MeasureError(f"no device of the core found for {', '.join(empty)}")

    # add the second segment to the output sink in range 1
    if range_level:
        segment = [d for d in devices if d.kind == "nfet" and d.gate == SEGMENT]
        if not segment:
            raise MeasureError(f"range 1: no output sink segment with its gate on {SEGMENT}")
        grouped["output_sink"] = grouped["output_sink"] + segment
    return grouped


# block benches: operating point and node admittances

def operating_point(grouped: dict[str, list[Device]], nodes: dict[str, str]) -> str:
    """Control lines that print each role's current, g_m, g_mb and g_ds, and node voltages."""
    lines = []
    for role, members in grouped.items():
        for figure in ("id", "gm", "gmbs", "gds"):
            lines.append(f"let {figure}_{role} = 0")
            lines += [f"let {figure}_{role} = {figure}_{role} + abs({device.inner}[{figure}])"
                      for device in members]
        lines += [f"let scaled = 1e6*id_{role}", f'echo "id_{role}_ua = $&scaled"']
        for figure in ("gm", "gmbs", "gds"):
            lines += [f"let scaled = 1e6*{figure}_{role}", f'echo "{figure}_{role}_us = $&scaled"']
    lines.append(f"let cascode_vdsat = abs({grouped['mirror_cascode'][0].inner}[vdsat])")
    lines.append(f"let vdsat = abs({grouped['mirror'][0].inner}[vdsat])")
    lines += ['echo "cascode_vdsat_v = $&cascode_vdsat"', 'echo "mirror_vdsat_v = $&vdsat"']
    for key in ("m", "cb", "sb", "sm"):
        lines += [f"let v_{key} = v(xdut.xcore.{nodes[key]})", f'echo "v_{key}_v = $&v_{key}"']
    lines += ["let v_b = v(xdut.b)", 'echo "v_b_v = $&v_b"',
              "let v_out = v(vout)", 'echo "vout_v = $&v_out"',
              "let v_in = v(vin)", 'echo "vin_v = $&v_in"',
              "let r_mirror = (v(vdd) - v_sb)/id_mirror", 'echo "r_mirror_ohm = $&r_mirror"',
              "let r_diode = (v(vdd) - v_sm)/id_diode", 'echo "r_diode_ohm = $&r_diode"',
              "let headroom = v_cb - v_b - cascode_vdsat", 'echo "b_headroom_v = $&headroom"',
              "let headroom = v_sb - v_cb - vdsat", 'echo "cb_headroom_v = $&headroom"']
    return "\n".join(lines)


def operating_deck(setup: Setup, grouped: dict[str, list[Device]], nodes: dict[str, str],
                   vin: float, range_level: int = 0) -> str:
    """Operating point of the follower alone, with the devices' figures."""
    return f"""nevbuf model operating point, vin = {vin}, range = {range_level}
{setup.includes()}
.param vdd={setup.vdd}

{SOURCES}
* DAC source, 2 kOhm
vsrc src 0 dc {vin}
rsrc src vin 2k

{range_source(range_level)}
xdut {XDUT.format(fb="vout", out="vout")}
cload vout 0 {CLOAD}

.control
op
{operating_point(grouped, nodes)}
.endc
.end
"""


def parameter_deck(setup: Setup, grouped: dict[str, list[Device]], nodes: dict[str, str],
                   vin: float, range_level: int = 0) -> str:
    """Operating point, device figures and the small-signal figures of the model."""
    a2, mirror, tail = nodes["a2"], nodes["m"], nodes["tail"]
    cm, cb = nodes["cm"], nodes["cb"]
    output_points = "\n".join(
        f"ac lin 1 {point} {point}\n"
        f"let cout = imag(1/v(vout))/(2*pi*{point}) - $cc_value - {CLOAD}\n"
        f'echo "cout_{point}_f = $&cout"' for point in ("1meg", "30meg", "300meg"))
    return f"""nevbuf model block bench, vin = {vin}, range = {range_level}
{setup.includes()}
.param vdd={setup.vdd}

{SOURCES}
* DAC source, 2 kOhm
vsrc src 0 dc {vin} ac 0
rsrc src vin 2k

* feedback closed at DC and opened for AC by the hold on fb
lfb vout fb 1meg
cfb fb 0 1e-18

* probes and AC holds, idle until each reading
ia 0 xdut.xcore.a dc 0 ac 0
ia2 0 xdut.xcore.{a2} dc 0 ac 0
ib 0 xdut.b dc 0 ac 0
im 0 xdut.xcore.{mirror} dc 0 ac 0
icm 0 xdut.xcore.{cm} dc 0 ac 0
icb 0 xdut.xcore.{cb} dc 0 ac 0
io 0 vout dc 0 ac 0
it 0 xdut.xcore.{tail} dc 0 ac 0
cha xdut.xcore.a ha 1e-18
cht xdut.xcore.{tail} ht 1e-18
vht ht 0 0
vha ha 0 0
chb xdut.b 0 1e-18
chm xdut.xcore.{mirror} 0 1e-18
chcm xdut.xcore.{cm} 0 1e-18
chcb xdut.xcore.{cb} hcb 1e-18
vhcb hcb 0 0
cho vout ho 1e-18
vho ho 0 0
chc xdut.vbnc 0 1e-18
chpc xdut.vbpc 0 1e-18

{range_source(range_level)}
xdut {XDUT.format(fb="fb", out="vout")}
cload vout 0 {CLOAD}

.options reltol=1e-4
.control
op
{operating_point(grouped, nodes)}

* g_mi: input device current into held node A, both cascode gate lines held
alter @vsrc[acmag] = 1
alter cfb = 1
alter cha = 1
alter chb = 1
alter cho = 1
alter chc = 1
alter chpc = 1
ac lin 1 1k 1k
let gmi = 2*abs(i(vha))/abs(v(vin))
echo "gmi_s = $&gmi"
alter @vsrc[acmag] = 0

* g_mB, C_A and C_C from node A with the output and node B held
alter cha = 1e-18
alter @ia[acmag] = 1
ac lin 1 1k 1k
let gmb = real(1/v(xdut.xcore.a))
echo "gmb_s = $&gmb"
ac lin 1 10meg 10meg
let cc = abs(imag(i(vho)/v(xdut.xcore.a)))/(2*pi*1e7)
echo "cc_f = $&cc"
set cc_value = $&cc
ac lin 1 100meg 100meg
let ca = imag(1/v(xdut.xcore.a))/(2*pi*1e8) - $cc_value
echo "ca_f = $&ca"
alter @ia[acmag] = 0

* node A' with the mirror gate held
alter chm = 1
alter @ia2[acmag] = 1
ac lin 1 1k 1k
let gmb2 = real(1/v(xdut.xcore.{a2}))
echo "gmb2_s = $&gmb2"
ac lin 1 100meg 100meg
let ca2 = imag(1/v(xdut.xcore.{a2}))/(2*pi*1e8)
echo "ca2_f = $&ca2"
alter @ia2[acmag] = 0

* cascode source on the diode side with the mirror gate held
alter @icm[acmag] = 1
ac lin 1 1k 1k
let gmc = real(1/v(xdut.xcore.{cm}))
echo "gmc_s = $&gmc"
ac lin 1 100meg 100meg
let ccm = imag(1/v(xdut.xcore.{cm}))/(2*pi*1e8)
echo "ccm_f = $&ccm"
alter @icm[acmag] = 0

* cascode source on the node B side with the mirror gate and node B held
alter @icb[acmag] = 1
ac lin 1 1k 1k
let gmc2 = real(1/v(xdut.xcore.{cb}))
echo "gmc2_s = $&gmc2"
ac lin 1 100meg 100meg
let ccb = imag(1/v(xdut.xcore.{cb}))/(2*pi*1e8)
echo "ccb_f = $&ccb"
alter @icb[acmag] = 0
alter chm = 1e-18

* mirror gate: g_m into the held source of the node B side's cascode, and C_M with both
* cascode sources and node B held
alter chcm = 1
alter chcb = 1
alter @im[acmag] = 1
ac lin 1 1k 1k
let gmm = abs(i(vhcb))/abs(v(xdut.xcore.{mirror}))
echo "gmm_s = $&gmm"
ac lin 1 10meg 10meg
let cm = imag(1/v(xdut.xcore.{mirror}))/(2*pi*1e7)
echo "cm_f = $&cm"
alter @im[acmag] = 0
alter chcm = 1e-18
alter chcb = 1e-18

* node B: g_mL into the held output, R_oB with every stage-1 node free, C_B with node A and
* the cascode source held
alter chb = 1e-18
alter @ib[acmag] = 1
ac lin 1 1k 1k
let gb = real(1/v(xdut.b))
let gml = abs(i(vho))/abs(v(xdut.b))
echo "gb_s = $&gb"
echo "gml_s = $&gml"
alter cha = 1
alter chcb = 1
ac lin 1 10meg 10meg
let cb = imag(1/v(xdut.b))/(2*pi*1e7)
echo "cb_f = $&cb"
let cbo = imag(i(vho)/v(xdut.b))/(2*pi*1e7)
echo "cbo_f = $&cbo"
alter @ib[acmag] = 0
alter chcb = 1e-18

* output node with node B and node A held, at three frequencies for the sink's gate line
alter chb = 1
alter cho = 1e-18
alter @io[acmag] = 1
ac lin 1 1k 1k
let gl = real(1/v(vout))
echo "gl_s = $&gl"
{output_points}
alter @io[acmag] = 0

* gate to tail and gate to drain of the input device, with the tail and node A held
alter cht = 1
alter @vsrc[acmag] = 1
ac lin 1 10meg 10meg
let cgs = abs(imag(i(vht)/v(vin)))/(2*pi*1e7)
echo "cgs_f = $&cgs"
let cgd = abs(imag(i(vha)/v(vin)))/(2*pi*1e7)
echo "cgd_f = $&cgd"
alter @vsrc[acmag] = 0
alter cht = 1e-18

* tail node with vin and fb at AC ground
alter @it[acmag] = 1
ac lin 1 10meg 10meg
let ctail = imag(1/v(xdut.xcore.{tail}))/(2*pi*1e7)
echo "ctail_f = $&ctail"
.endc
.end
"""


# roles of each side of the folded cascode, node B's and the diode's
SIDES = {
    "b": {"pair": "pair", "sink": "sink", "cascode": "cascode",
          "mirror_cascode": "mirror_cascode", "mirror": "mirror", "resistor": "r_mirror"},
    "m": {"pair": "pair2", "sink": "sink2", "cascode": "cascode2",
          "mirror_cascode": "diode_cascode", "mirror": "diode", "resistor": "r_diode"},
}


def dc_figures(log_path: Path) -> tuple[dict[str, model.DcFigures], dict[str, float]]:
    """Each side's DC figures, and the node voltages, from an operating point's log."""
    names = ["v_b_v", "v_m_v", "vout_v", "vin_v"]
    for side in SIDES.values():
        names.append(f"{side['resistor']}_ohm")
        for key in ("pair", "sink", "cascode", "mirror_cascode", "mirror"):
            names += [f"{figure}_{side[key]}_us" for figure in ("gm", "gmbs", "gds")]
    names += [f"{figure}_{role}_us"
              for role in ("driver", "output_sink") for figure in ("gm", "gds")]
    figures = {name: read_figure(log_path, name) for name in names}

    def siemens(role: str, figure: str) -> float:
        return figures[f"{figure}_{role}_us"] * 1e-6

    def with_body(role: str) -> float:
        return siemens(role, "gm") + siemens(role, "gmbs")

    sides = {}
    for name, side in SIDES.items():
        sides[name] = model.DcFigures(
            gmi=siemens(side["pair"], "gm"), gds_pair=siemens(side["pair"], "gds"),
            gds_sink=siemens(side["sink"], "gds"),
            gm_cascode=with_body(side["cascode"]), gds_cascode=siemens(side["cascode"], "gds"),
            gm_mirror_cascode=with_body(side["mirror_cascode"]),
            gds_mirror_cascode=siemens(side["mirror_cascode"], "gds"),
            gm_mirror=with_body(side["mirror"]), gds_mirror=siemens(side["mirror"], "gds"),
            r_degeneration=figures[f"{side['resistor']}_ohm"],
            gml=siemens("driver", "gm"), gds_driver=siemens("driver", "gds"),
            gds_output_sink=siemens("output_sink", "gds"))
    return sides, figures


def read_parameters(log_path: Path, cload: float = CLOAD):
    names = ["gmi_s", "gmb_s", "gmb2_s", "gml_s", "gmm_s", "gmc_s", "gmc2_s", "gb_s", "gl_s",
             "ca_f", "ca2_f", "cb_f", "cbo_f", "cm_f", "ccm_f", "ccb_f", "cc_f", "ctail_f",
             "cgs_f", "cgd_f", "cout_1meg_f", "cout_30meg_f", "cout_300meg_f",
             "id_tail_ua", "id_output_sink_ua", "id_driver_ua", "id_cascode_ua", "id_sink_ua",
             "id_pair_ua", "id_mirror_ua", "gm_pair_us", "gm_sink_us", "gm_mirror_us",
             "r_mirror_ohm", "vout_v", "b_headroom_v", "cb_headroom_v", "cascode_vdsat_v",
             "mirror_vdsat_v", "gds_output_sink_us"]
    figures = {name: read_figure(log_path, name) for name in names}

    # sink gate line as C_X in series with R_X, from the output's capacitance at three points
    c_low, c_mid, c_high = (figures[f"cout_{point}_f"] for point in ("1meg", "30meg", "300meg"))
    c_line = c_low - c_high
    if not 0 < c_mid - c_high < c_line:
        raise MeasureError(f"{log_path}: output capacitance {c_low:.4g}, {c_mid:.4g}, "
                           f"{c_high:.4g} F at 1, 30 and 300 MHz does not fall as one RC branch")
    r_line = math.sqrt(c_line / (c_mid - c_high) - 1) / (2 * math.pi * 30e6 * c_line)
    figures["cx_f"], figures["rx_ohm"] = c_line, r_line

    parameters = model.Parameters(
        gmi=figures["gmi_s"], gmb=figures["gmb_s"], gmb2=figures["gmb2_s"],
        gml=figures["gml_s"], gmm=figures["gmm_s"], gmc=figures["gmc_s"],
        gmc2=figures["gmc2_s"], gb=figures["gb_s"], gl=figures["gl_s"],
        gsink=figures["gds_output_sink_us"] * 1e-6,
        ca=figures["ca_f"], ca2=figures["ca2_f"], cb=figures["cb_f"], cbo=figures["cbo_f"],
        cm=figures["cm_f"], ccm=figures["ccm_f"], ccb=figures["ccb_f"], cc=figures["cc_f"],
        cl=cload + c_high, ctail=figures["ctail_f"], cgs=figures["cgs_f"],
        cgd=figures["cgd_f"], cx=c_line,
        rx=r_line, i_tail=figures["id_tail_ua"] * 1e-6,
        i_out=figures["id_output_sink_ua"] * 1e-6, i_mirror=figures["id_mirror_ua"] * 1e-6,
        b_headroom=figures["b_headroom_v"], cascode_vdsat=figures["cascode_vdsat_v"],
        cb_headroom=figures["cb_headroom_v"], mirror_vdsat=figures["mirror_vdsat_v"])
    return parameters, figures


# transistor runs: settling and loop gain

def load_tags(pin: int) -> dict[str, float | None]:
    """Loads of the loop gain run by tag, None for the external pin in place of 10 pF."""
    tags = {f"{load * 1e12:.0f}p": load for load in LOADS}
    if pin:
        tags = {("pin" if load == CLOAD else tag): (None if load == CLOAD else load)
                for tag, load in tags.items()}
    return tags


def loop_deck(setup: Setup, vin: float, range_level: int = 0, pin: int = 0) -> str:
    runs = []
    for tag, load in load_tags(pin).items():
        lines = [f"alter cload = {model.PIN.c_pad if load is None else load}"]
        if pin:
            lines.append(f"alter rpin = {model.PIN.r_wire if load is None else 1e12:g}")
        runs.append("\n".join(lines + [
            "alter @vlg[acmag] = 1", "alter @ilg[acmag] = 0", "ac dec 200 10 2g",
            f"write loop_v_{tag}.raw v(lx) v(ly) i(vlg)",
            "alter @vlg[acmag] = 0", "alter @ilg[acmag] = 1", "ac dec 200 10 2g",
            f"write loop_i_{tag}.raw v(lx) v(ly) i(vlg)"]))
    body = "\n\n".join(runs)
    wire = ""
    if pin:
        wire = f"""
* external pin behind the pad, opened by rpin for the on-chip loads
rpin ly pin_wire 1e12
lpin pin_wire board {model.PIN.l_wire:g}
cboard board 0 {model.PIN.c_board:g}
"""
    return f"""nevbuf model loop gain by double injection, vin = {vin}, range = {range_level}
{setup.includes()}
.param vdd={setup.vdd}

{SOURCES}
* DAC source, 2 kOhm
vsrc src 0 {vin}
rsrc src vin 2k

* Tian probe, lx on the fb side
vlg lx ly dc 0 ac 1
ilg 0 lx dc 0 ac 0

{range_source(range_level)}
xdut {XDUT.format(fb="lx", out="ly")}
cload ly 0 {CLOAD}
{wire}
.options reltol=1e-4
.control
op
{body}
.endc
.end
"""


def measured_loop(folder: Path, tag: str):
    vectors = ["frequency", "v(lx)", "v(ly)", "i(vlg)"]
    first = read_raw(folder / f"loop_v_{tag}.raw")
    second = read_raw(folder / f"loop_i_{tag}.raw")
    f, lx1, ly1, i1 = (first.vector(v) for v in vectors)
    _, lx2, ly2, i2 = (second.vector(v) for v in vectors)
    return loop_margins(np.real(f), tian_loop_gain(lx1, ly1, i1, lx2, ly2, i2))


# offset

def kit_slopes() -> dict[str, float]:
    """Threshold mismatch slopes of nfet_01v8 and pfet_01v8 from the kit, V um."""
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
        "sky130A/libs.tech/combined/continuous/models_global.spice"
    text = path.read_text()
    slopes = {}
    for kind in ("nfet", "pfet"):
        found = re.search(rf"sw_mm_vth0_sky130_fd_pr__{kind}_01v8\s*=\s*([0-9.eE+-]+)", text)
        if not found:
            raise MeasureError(f"{path}: no threshold mismatch slope for {kind}_01v8")
        slopes[kind] = float(found.group(1))
    return slopes


def offset_groups(grouped, figures, dc: model.DcFigures) -> list[model.OffsetGroup]:
    slopes = kit_slopes()
    gmi = figures["gm_pair_us"]
    mirror_gm = figures["gm_mirror_us"] * 1e-6
    mirror_gain = mirror_gm / (1 + mirror_gm * figures["r_mirror_ohm"]) / (gmi * 1e-6)
    cascode_gain, mirror_cascode_gain = model.cascode_offset_gains(dc)
    roles_by_group = {"pair": "pair", "sinks": "sink", "mirror": "mirror",
                      "cascodes": "cascode", "mirror_cascodes": "mirror_cascode"}
    area = {group: sum(d.area for d in grouped[role]) for group, role in roles_by_group.items()}
    return [
        model.OffsetGroup("pair", model.pelgrom_sigma(slopes["pfet"], area["pair"]), 1.0),
        model.OffsetGroup("sinks", model.pelgrom_sigma(slopes["nfet"], area["sinks"]),
                          figures["gm_sink_us"] / gmi),
        model.OffsetGroup("mirror", model.pelgrom_sigma(slopes["pfet"], area["mirror"]),
                          mirror_gain),
        model.OffsetGroup("cascodes", model.pelgrom_sigma(slopes["nfet"], area["cascodes"]),
                          cascode_gain),
        model.OffsetGroup("mirror_cascodes",
                          model.pelgrom_sigma(slopes["pfet"], area["mirror_cascodes"]),
                          mirror_cascode_gain),
    ]


# the bench

def main() -> int:
    try:
        setup = Setup.from_environment()
        range_level, pin = run_levels()
        load_text = "the external pin" if pin else f"{CLOAD * 1e12:.0f} pF"
        progress(f"range = {range_level}, pin = {pin}: settling into {load_text}")
        devices = core_devices(setup.netlist)
        grouped = roles(devices, range_level)
        flat = all(d.path.count(".") == 2 for d in devices)
        nodes = NODES if flat else {key: name.replace("_", ".", 1) for key, name in NODES.items()}
        progress(", ".join(f"{role} {len(members)}" for role, members in grouped.items())
                 + " devices by role")

        # block benches at both ends of the step
        parameters = {}
        for vin in (LOW, HIGH):
            tag = f"params_{int(round(vin * 100)):03d}"
            run(parameter_deck(setup, grouped, nodes, vin, range_level), tag, setup.folder)
            parameters[vin] = read_parameters(setup.folder / f"{tag}.log")
        high, _ = parameters[HIGH]
        low, _ = parameters[LOW]
        dc_low, _ = dc_figures(setup.folder / "params_015.log")

        # operating point at mid-range for the offset, and the offset bench's own deck
        run(operating_deck(setup, grouped, nodes, OFFSET_VIN, range_level), "op_040",
            setup.folder)
        dc_mid, mid = dc_figures(setup.folder / "op_040.log")
        deck = bench_deck(setup, setup.root / "benches" / "offset.sp")
        run(set_params(deck, {"range": range_level}), "offset", setup.folder)
        offset_mv = read_figure(setup.folder / "offset.log", "offset_mv")

        # transistor settling
        deck = bench_deck(setup, setup.root / "benches" / "settle.sp")
        run(set_params(deck, {"range": range_level, "pin": pin}), "settle", setup.folder)
        raw = read_raw(setup.folder / "settle.raw")
        t, vout = raw.vector("time"), raw.vector("v(vout)")
        rise = settling(t, vout, RISE_AT, FALL_AT, direction="rise", what="v(vout) rising")
        fall = settling(t, vout, FALL_AT, END, t_before=RISE_AT, direction="fall",
                        what="v(vout) falling")
        slew_rise = slew_rate(t, vout, RISE_AT, FALL_AT, rise.initial, rise.final)
        slew_fall = slew_rate(t, vout, FALL_AT, END, fall.initial, fall.final)

        # model settling, each edge with the figures of its final level
        step_high, step_low = high, low
        if pin:
            step_high = model.with_pin(high.with_load(high.cl - CLOAD), model.PIN)
            step_low = model.with_pin(low.with_load(low.cl - CLOAD), model.PIN)
        step = HIGH - LOW
        span = FALL_AT - RISE_AT
        t_rise, v_rise = model.large_step(step_high, step, 0.0, EDGE, span)
        t_fall, v_fall = model.large_step(step_low, -step, 0.0, EDGE, span)
        model_rise = model.settling_time(t_rise, v_rise, step, 0.0)
        model_fall = model.settling_time(t_fall, v_fall, -step, 0.0)
        t_lin, v_lin = model.linear_step(step_high, step, 0.0, EDGE, span)
        linear_rise = model.settling_time(t_lin, v_lin, step, 0.0)
        t_lin, v_lin = model.linear_step(step_low, -step, 0.0, EDGE, span)
        linear_fall = model.settling_time(t_lin, v_lin, -step, 0.0)
        model_slew_rise = slew_rate(t_rise, v_rise, 0.0, span, 0.0, model_rise.final)
        model_slew_fall = slew_rate(t_fall, v_fall, 0.0, span, 0.0, model_fall.final)
        limit_rise, _ = model.slew_rates(step_high)
        _, limit_fall = model.slew_rates(step_low)

        # transistor loop gain at the bottom of the range, the pin in place of 10 pF
        loads = load_tags(pin)
        run(loop_deck(setup, LOW, range_level, pin), "loop", setup.folder)
        measured = {tag: measured_loop(setup.folder, tag) for tag in loads}

        # model loop gain beside it
        own = low.with_load(low.cl - CLOAD)
        extended, lumped = {}, {}
        for tag, load in loads.items():
            if load is None:
                lumped[tag] = model.with_pin(own, model.PIN)
                extended[tag] = model.margins(own, pin=model.PIN)
            else:
                lumped[tag] = own.with_load(own.cl + load)
                extended[tag] = model.margins(lumped[tag])
    except (MeasureError, RawFileError, SimulationError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr, flush=True)
        return 1

    # parameters at the top of the range
    for name in ("gmi", "gmb", "gmb2", "gml", "gmm", "gmc", "gmc2", "gb", "gl", "gsink"):
        emit(f"{name}_us_065", getattr(high, name) * 1e6)
    for name in ("ca", "ca2", "cb", "cbo", "cm", "ccm", "ccb", "cc", "cl", "ctail", "cgs", "cgd",
                 "cx"):
        emit(f"{name}_pf_065", getattr(high, name) * 1e12)
    emit("rx_kohm_065", high.rx * 1e-3)
    emit("b_headroom_v_065", high.b_headroom)
    emit("cb_headroom_v_065", high.cb_headroom)
    emit("i_tail_ua_065", high.i_tail * 1e6)
    emit("i_out_ua_065", high.i_out * 1e6)
    emit("i_out_ua_015", low.i_out * 1e6)
    emit("gmi_us_015", low.gmi * 1e6)
    emit("gmb_us_015", low.gmb * 1e6)

    # settling, model beside transistors
    if pin:
        progress("settling into the external pin; the model takes its 50 pF lumped")
    model_settle = max(model_rise.settle_time, model_fall.settle_time)
    settle = max(rise.settle_time, fall.settle_time)
    emit("model_rise_ns", model_rise.settle_time * 1e9)
    emit("model_fall_ns", model_fall.settle_time * 1e9)
    emit("model_linear_rise_ns", linear_rise.settle_time * 1e9)
    emit("model_linear_fall_ns", linear_fall.settle_time * 1e9)
    emit("rise_ns", rise.settle_time * 1e9)
    emit("fall_ns", fall.settle_time * 1e9)
    emit("model_slew_rise_vus", model_slew_rise * 1e-6)
    emit("model_slew_fall_vus", model_slew_fall * 1e-6)
    emit("model_slew_limit_rise_vus", limit_rise * 1e-6)
    emit("model_slew_limit_fall_vus", limit_fall * 1e-6)
    emit("slew_rise_vus", slew_rise * 1e-6)
    emit("slew_fall_vus", slew_fall * 1e-6)
    emit("model_settle_ns", model_settle * 1e9)
    emit("settle_ns", settle * 1e9)
    emit("settle_error_pct", abs(model_settle - settle) / settle * 100)

    # damping and margins, Eqs. (12) to (16) beside the loop gain run
    for tag in loads:
        p = lumped[tag]
        xi_eff, omega_eff = model.effective_damping(p)
        emit(f"xi_eff_eq12_{tag}", xi_eff)
        emit(f"xi_eq14_{tag}", xi_eff / math.sqrt(p.cl / (p.cc + p.cl)))
        emit(f"wn_eff_eq12_mhz_{tag}", omega_eff / (2 * math.pi) * 1e-6)
        emit(f"pm_eq16_deg_{tag}", model.phase_margin_eq16(p))
        emit(f"gbw_eq6_mhz_{tag}", model.gbw(p) / (2 * math.pi) * 1e-6)
        for prefix, margins in (("model_", extended[tag]), ("", measured[tag])):
            emit(f"{prefix}ugb_mhz_{tag}", margins.ugb * 1e-6)
            emit(f"{prefix}pm_deg_{tag}", margins.pm_least_deg)
            emit(f"{prefix}gm_db_{tag}", margins.gm_db)
            if margins.later:
                emit(f"{prefix}pm_main_deg_{tag}", margins.pm_deg)
                emit(f"{prefix}pm_second_deg_{tag}", min(m for _, m in margins.later))
                emit(f"{prefix}crossings_{tag}", margins.crossings)
            if loads[tag] is not None:
                continue
            if margins.peak is None:
                progress(f"{tag}, {prefix or 'run '}loop gain: |T| has no peak above the "
                         "unity-gain frequency")
                continue
            frequency, height, phase = margins.peak
            emit(f"{prefix}peak_db_{tag}", height)
            emit(f"{prefix}peak_mhz_{tag}", frequency * 1e-6)
            emit(f"{prefix}peak_deg_{tag}", phase)
        if extended[tag].f180 is not None:
            emit(f"model_wn_eff_mhz_{tag}", extended[tag].f180 * 1e-6)
            emit(f"model_xi_eff_{tag}", p.gmb / (2 * p.cc * 2 * math.pi * extended[tag].f180))
        run_margins = measured[tag]
        if run_margins.f180 is not None:
            measured_xi = low.gmb / (2 * low.cc * 2 * math.pi * run_margins.f180)
            emit(f"wn_eff_mhz_{tag}", run_margins.f180 * 1e-6)
            emit(f"xi_eff_{tag}", measured_xi)
            emit(f"xi_{tag}", measured_xi / math.sqrt(p.cl / (p.cc + p.cl)))
        else:
            progress(f"{tag}: the loop phase never reaches -180 deg, so omega'n and xi' of the "
                     "run are not read")

    # DC gain at the bottom of the range: devices, node admittances (Eq. (3)) and loop gain
    gain = model.open_loop_gain(dc_low["b"])
    emit("r_b_up_model_mohm", 1e-6 / gain.g_up)
    emit("r_b_down_model_mohm", 1e-6 / gain.g_down)
    emit("r_b_mirrored_model_mohm", 1e-6 / gain.g_mirrored)
    emit("r_b_model_mohm", 1e-6 / gain.g_node_b)
    emit("r_b_mohm", 1e-6 / low.gb)
    emit("dc_gain_stage1_model_db", 20 * math.log10(gain.stage1))
    emit("dc_gain_stage2_model_db", 20 * math.log10(gain.stage2))
    emit("dc_gain_model_db", 20 * math.log10(gain.gain))
    emit("dc_gain_eq3_db", 20 * math.log10(model.dc_gain(low)))
    emit("dc_gain_db", measured["pin" if pin else "10p"].dc_gain_db)

    # systematic offset at mid-range, model terms beside the offset bench's deck
    b_over_m = mid["v_b_v"] - mid["v_m_v"]
    terms = model.systematic_offset(dc_mid["b"], dc_mid["m"], b_over_m)
    emit("b_over_m_mv", b_over_m * 1e3)
    for path, value in terms.items():
        emit(f"offset_systematic_{path}_model_mv", value * 1e3)
    emit("offset_systematic_model_mv", sum(terms.values()) * 1e3)
    emit("offset_systematic_mv", offset_mv)

    # offset sigma
    groups = offset_groups(grouped, mid, dc_mid["b"])
    for group in groups:
        emit(f"offset_{group.name}_mv", group.sigma_input * 1e3)
    emit("model_offset_mv", model.offset_sigma(groups) * 1e3)

    # noise, an estimate from .noise
    if range_level or pin:
        progress("the noise deck holds range at 0 and drives 10 pF, so the noise figures are "
                 "those of range 0")
    try:
        noise = run_noise(setup)
    except (NoiseError, RawFileError, SimulationError, OSError) as error:
        print(f"model: error: noise: {error}", file=sys.stderr, flush=True)
        return 1
    low_edge, high_edge = noise.band
    emit("noise_uv_rms", noise.rms * 1e6)
    emit("noise_band_low_hz", low_edge)
    emit("noise_band_high_hz", high_edge)
    emit("noise_nv_rthz_1khz", noise.density_1khz * 1e9)
    emit("noise_nv_rthz_1mhz", noise.density_1mhz * 1e9)
    emit("noise_resistor_share_pct", noise.resistor_share * 100)
    progress("the noise figures are an estimate from .noise, because ngspice's devices are "
             "silent in transient")
    return 0


# internal nets of the core as the extraction names them
NODES = {"a2": "xstage1_a2", "m": "xstage1_m", "sb": "xstage1_sb", "tail": "xstage1_tail",
         "sm": "xstage1_sm", "cm": "xstage1_cm", "cb": "xstage1_cb"}


if __name__ == "__main__":
    sys.exit(main())
