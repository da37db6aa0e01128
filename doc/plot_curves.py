#!/usr/bin/env python3
"""Datasheet curves"""

import argparse
import io
import os
import shlex
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

# Pin BLAS to one thread before numpy loads, because sign-off runs share the machine.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import matplotlib  # noqa: E402

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from nevbuf import (  # noqa: E402
    MeasureError,
    RawFileError,
    crossing_time,
    loop_margins,
    read_figure,
    read_raw,
    settling,
    spice_number,
    tian_loop_gain,
)

CONFIG = "signoff/nevbuf.toml"
DOC = ROOT / "doc"
LOADS = ["2p", "10p", "20p"]
LOOP_VIN = "0.15"
PIN_LOOP_CASES = [
    ("range 1, 50 pF pin", {"range": "1", "pin": "1", "cload": "50p"}),
    ("range 1, 20 pF", {"range": "1", "cload": "20p"}),
    ("range 0, 50 pF pin", {"range": "0", "pin": "1", "cload": "50p"}),
]
SETTLE_CORNERS = ["tt", "ss_cold"]
SETTLE_PIN = {"range": "1", "pin": "1"}
WAKE_COUNTS = {4: "wake_n4.raw", 1: "wake_n1.raw"}
BIAS_OK = "v(xdut.xanalog.bias_ok)"
UNCLAMP = "v(xdut.xanalog.xpdsw.unclamp)"
SIZE = (8, 5)
DPI = 100
PALETTE = 64
COLORS = ["tab:blue", "tab:orange", "tab:green", "tab:red"]


class PlotError(Exception):
    pass


# Give each value as the row's at gives it, because signoff names a run's folder after that
# text (range = 1 makes range_1, not range_1.0).
def case_label(corner: str, conditions: dict) -> str:
    return "_".join([corner, *(f"{name}_{value}" for name, value in sorted(conditions.items()))])


@dataclass
class Run:
    bench: str
    corner: str
    options: list = field(default_factory=list)
    schematic: bool = False

    @property
    def folder(self) -> Path:
        return ROOT / "build" / "signoff" / f"nevbuf.plots.{self.bench}.{self.corner}"

    @property
    def log(self) -> Path:
        return self.folder / "signoff.log"

    @property
    def command(self) -> list:
        return ["signoff", "sim", CONFIG, self.bench, "--corner", self.corner, *self.options,
                *["--schematic"] * self.schematic]

    @property
    def name(self) -> str:
        return shlex.join(self.command)

    def case(self, label: str) -> Path:
        cases = self.folder / "spec" / self.bench
        folder = cases / label
        if not folder.is_dir():
            found = sorted(path.name for path in cases.glob("*") if path.is_dir())
            raise PlotError(f"the run of {self.name} has no folder {label} in "
                            f"{cases.relative_to(ROOT)}; it has {', '.join(found) or 'none'}")
        return folder


@dataclass
class Plan:
    loop: Run
    settles: list
    wake: Run

    @property
    def runs(self) -> list:
        return [self.loop, *self.settles, self.wake]


def make_plan(schematic: bool) -> Plan:
    # Set only vin, so the loop gain rows of both ranges run at tt and each load runs once.
    loop = Run("loopgain", "tt", ["--at", f"vin={LOOP_VIN}"], schematic)
    # Leave the mismatch rows out, because --corner moves their 40 samples to the corner given.
    settles = [Run("settle", corner, ["--samples", "0"], schematic) for corner in SETTLE_CORNERS]
    return Plan(loop, settles, Run("wake", "tt", schematic=schematic))


# runs

def simulate(run: Run, jobs: int) -> None:
    command = [*run.command, "-j", str(jobs), "--out", str(run.folder.relative_to(ROOT))]
    print(f"running {shlex.join(command)}", flush=True)
    start = time.monotonic()
    if run.log.is_file():
        run.log.unlink()
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True)
    for line in result.stdout.splitlines():
        print(f"  {line}")
    if result.returncode != 0:
        raise PlotError(f"{run.name} exited with status {result.returncode}")
    if not run.folder.is_dir():
        raise PlotError(f"{run.name} left no folder {run.folder}")
    run.log.write_text(f"{run.name}\n{result.stdout}")
    print(f"  done in {time.monotonic() - start:.0f} s", flush=True)


def check_folder(run: Run) -> None:
    # The log is written only after a run that exited cleanly, so its first line names it.
    if not run.log.is_file():
        raise PlotError(f"{run.folder} holds no finished run of {run.name}; run without --no-sim")
    recorded = run.log.read_text().splitlines()[:1]
    if recorded != [run.name]:
        found = recorded[0] if recorded else "nothing"
        raise PlotError(f"{run.folder} holds a run of {found}, not of {run.name}")
    print(f"reading the run of {run.name} in {run.folder.relative_to(ROOT)}", flush=True)


def figure_of(run: Run, label: str, name: str) -> float:
    return read_figure(run.case(label) / "post.log", name)


def has_figure(run: Run, label: str, name: str) -> bool:
    log = run.case(label) / "post.log"
    try:
        lines = log.read_text(errors="replace").splitlines()
    except OSError as error:
        raise PlotError(f"{log}: cannot read ({error.strerror})") from None
    return any(line.split("=")[0].strip().lower() == name for line in lines if "=" in line)


def post_option(bench: str, option: str) -> float:
    with open(ROOT / CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    for entry in config.get("bench", []):
        if entry.get("name") == bench:
            words = shlex.split(entry.get("post", ""))
            if option in words[:-1]:
                return spice_number(words[words.index(option) + 1])
            raise PlotError(f"the post command of bench {bench} in {CONFIG} has no {option}")
    raise PlotError(f"{CONFIG} has no bench {bench}")


def save(fig, path: Path, runs: list) -> None:
    names = "; ".join(run.name for run in runs)
    fig.text(0.01, 0.01, names, fontsize=7, color="0.4", ha="left", va="bottom")
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI)
    plt.close(fig)

    # reduce to a palette to keep the committed file small
    image = Image.open(buffer).convert("RGB")
    image = image.quantize(colors=PALETTE, method=Image.Quantize.MEDIANCUT,
                           dither=Image.Dither.NONE)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", "generated by doc/plot_curves.py")
    info.add_text("Source", names)
    image.save(path, optimize=True, pnginfo=info)
    print(f"wrote {path.relative_to(ROOT)} ({path.stat().st_size // 1024} kB)", flush=True)


# loop gain

def draw_loopgain(run: Run, cases: list, path: Path, pads: bool):
    fig, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=SIZE,
                                           gridspec_kw={"height_ratios": [3, 2]})
    lowest = -270
    for color, (name, conditions) in zip(COLORS, cases):
        label = case_label(run.corner, conditions | {"vin": LOOP_VIN})
        folder = run.case(label)
        raws = [read_raw(folder / file) for file in ("loop_v.raw", "loop_i.raw")]
        frequency = raws[0].scale.real
        loop = tian_loop_gain(*(raw.vector(vector) for raw in raws
                                for vector in ("v(lx)", "v(ly)", "i(vlg)")))
        ugb = figure_of(run, label, "ugb_mhz")
        margin = figure_of(run, label, "pm_main_deg")
        text = f"{name}: UGB {ugb:.3g} MHz, PM {margin:.1f} deg"
        report = f"{name}: UGB {ugb:.3g} MHz, phase margin {margin:.1f} deg"

        # draw and mark the unity-gain point
        gain_db = 20 * np.log10(np.abs(loop))
        degrees = np.degrees(np.unwrap(np.angle(loop)))
        if pads:
            lowest = min(lowest, 90 * np.floor(degrees.min() / 90))
        line, = magnitude.semilogx(frequency, gain_db, color=color)
        phase.semilogx(frequency, degrees, color=color)
        magnitude.plot(ugb * 1e6, 0, "o", color=color, markersize=4)
        phase.plot(ugb * 1e6, margin - 180, "o", color=color, markersize=4)
        phase.vlines(ugb * 1e6, -180, margin - 180, color=color, linewidth=1.5)

        # mark the pad resonance
        if pads and "pin" in conditions:
            peak_db = figure_of(run, label, "peak_db")
            peak_mhz = figure_of(run, label, "peak_mhz")
            peak_deg = figure_of(run, label, "peak_deg")
            text += f"\npeak {peak_db:.1f} dB at {peak_mhz * 1e-3:.2f} GHz"
            report += f", peak {peak_db:.1f} dB at {peak_mhz * 1e-3:.2f} GHz ({peak_deg:.0f} deg)"
            magnitude.plot(peak_mhz * 1e6, peak_db, "^", color=color, markersize=5)
            phase.plot(peak_mhz * 1e6, peak_deg, "^", color=color, markersize=5)

        # mark the later unity crossings
        if has_figure(run, label, "pm_second_deg"):
            second = figure_of(run, label, "pm_second_deg")
            crossings = figure_of(run, label, "crossings")
            later = loop_margins(frequency, loop).later
            if len(later) + 1 != crossings:
                raise PlotError(f"{folder.relative_to(ROOT)}: post.log gives {crossings:g} unity "
                                f"crossings, and the loop gain drawn has {len(later) + 1}")
            plural = "s" * (crossings > 2)
            text += f", {crossings - 1:g} later crossing{plural}, PM {second:.1f} deg"
            report += f", least phase margin of the later crossings {second:.1f} deg"
            for place, _ in later:
                magnitude.plot(place, 0, "s", color=color, markersize=4, fillstyle="none")
                phase.plot(place, np.interp(np.log10(place), np.log10(frequency), degrees), "s",
                           color=color, markersize=4, fillstyle="none")

        line.set_label(text)
        print(f"{report} (from {run.name}, {label})")

    magnitude.axhline(0, color="0.5", linewidth=0.8)
    magnitude.set_ylabel("|T| (dB)")
    magnitude.set_ylim(-60, 80)
    magnitude.grid(True, which="major", color="0.85")
    magnitude.legend(loc="lower left", fontsize=8 if pads else 9)
    phase.axhline(-180, color="0.5", linewidth=0.8)
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_ylim(lowest, 0)
    phase.set_yticks(np.arange(lowest, 1, 90))
    phase.set_xlim(frequency[0], frequency[-1])
    phase.grid(True, which="major", color="0.85")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    return fig, path, [run]


def plot_loopgain(plan: Plan):
    cases = [(f"{spice_number(load) * 1e12:g} pF", {"cload": load}) for load in LOADS]
    return draw_loopgain(plan.loop, cases, DOC / "loopgain.png", pads=False)


def plot_loopgain_pin(plan: Plan):
    return draw_loopgain(plan.loop, PIN_LOOP_CASES, DOC / "loopgain_pin.png", pads=True)


# settling

def draw_settle(runs: list, conditions: dict, path: Path, title: str = ""):
    rise_at = post_option("settle", "--rise-at")
    fall_at = post_option("settle", "--fall-at")
    end = post_option("settle", "--end")
    fig, (waves, error) = plt.subplots(1, 2, figsize=SIZE, gridspec_kw={"width_ratios": [1, 1]})

    for color, run in zip(COLORS, runs):
        label = case_label(run.corner, conditions)
        raw = read_raw(run.case(label) / "settle.raw")
        t = raw.scale
        vout = raw.vector("v(vout)")
        vin = raw.vector("v(vin)")
        waves.plot(t * 1e6, vin, color=color, linestyle=":", linewidth=1)
        waves.plot(t * 1e6, vout, color=color, label=f"{run.corner} vout")

        # error against each final value
        edges = {"rise": (rise_at, fall_at, None), "fall": (fall_at, end, rise_at)}
        for edge, style in (("rise", "-"), ("fall", "--")):
            start, stop, before = edges[edge]
            final = settling(t, vout, start, stop, t_before=before, direction=edge,
                             what=f"{label} v(vout) {edge}").final
            settle_ns = figure_of(run, label, f"{edge}_ns")
            print(f"{label} {edge}: settles to 0.1% in {settle_ns:.1f} ns (from {run.name})")
            inside = (t >= start) & (t <= stop)
            after_ns = (t[inside] - start) * 1e9
            error_mv = (vout[inside] - final) * 1e3
            error.plot(after_ns, error_mv, color=color, linestyle=style,
                       label=f"{run.corner} {edge}, {settle_ns:.1f} ns")
            error.plot(settle_ns, np.interp(settle_ns, after_ns, error_mv), "o", color=color,
                       markersize=5)

    waves.plot([], [], color="0.3", linestyle=":", linewidth=1, label="vin")
    waves.set_xlabel("time (us)")
    waves.set_ylabel("voltage (V)")
    waves.set_xlim(0, end * 1e6)
    waves.grid(True, color="0.85")
    waves.legend(loc="upper right", fontsize=9)
    error.axhspan(-0.5, 0.5, color="0.9")
    error.axhline(0, color="0.5", linewidth=0.8)
    error.set_ylim(-2, 2)
    error.set_xlim(0, 300)
    error.set_xlabel("time after the input edge (ns)")
    error.set_ylabel("vout - final value (mV)")
    error.grid(True, color="0.85")
    error.legend(loc="upper right", fontsize=9)
    if title:
        fig.suptitle(title, fontsize=10)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    return fig, path, runs


def plot_settle(plan: Plan):
    return draw_settle(plan.settles, {}, DOC / "settle.png")


def plot_settle_pin(plan: Plan):
    return draw_settle(plan.settles, SETTLE_PIN, DOC / "settle_pin.png",
                       "range 1, 50 pF pin")


# wake-up

def plot_wake(plan: Plan):
    run = plan.wake
    en_at = post_option("wake", "--en-at")
    wake_us = figure_of(run, run.corner, "wake_us")
    print(f"wake-up {wake_us:.3f} us, the latest of the counts that the deck runs (from {run.name})")

    rows = ["en", "bias_ok", "unclamp", "ready"]
    fig, axes = plt.subplots(len(rows) + 1, 1, sharex=True, figsize=SIZE,
                             gridspec_kw={"height_ratios": [1] * len(rows) + [3]})
    for count, style in zip(WAKE_COUNTS, ("-", "--")):
        raw = read_raw(run.case(run.corner) / WAKE_COUNTS[count])
        t = raw.scale
        vdd = raw.vector("v(vdd)")
        signals = {"en": raw.vector("v(en)"), "bias_ok": raw.vector(BIAS_OK),
                   "unclamp": raw.vector(UNCLAMP), "ready": raw.vector("v(ready)")}
        after = (t - en_at) * 1e6
        for axis, row in zip(axes, rows):
            axis.plot(after, signals[row], color="tab:blue", linestyle=style)

        # mark the edges at half the supply
        times = {row: crossing_time(t, signals[row], vdd / 2, en_at, "rise",
                                    what=f"{WAKE_COUNTS[count]} {row}") - en_at
                 for row in rows[1:]}
        axes[-1].plot(after, raw.vector("v(vout)"), color="tab:blue", linestyle=style,
                      label=f"count = {count}, ready at {times['ready'] * 1e6:.3f} us")
        print(f"count = {count}: " + ", ".join(f"{row} {value * 1e6:.3f} us"
                                               for row, value in times.items())
              + f" after en (from {run.name}, {WAKE_COUNTS[count]})")
        for value in times.values():
            for axis in axes:
                axis.axvline(value * 1e6, color="0.6", linestyle=style, linewidth=0.8)

    for axis, row in zip(axes, rows):
        axis.set_ylim(-0.3, 2.1)
        axis.set_yticks([0, 1.8], ["0 V", "1.8 V"])
        axis.set_ylabel(row, rotation=0, ha="right", va="center")
        axis.tick_params(axis="y", labelsize=7)
    axes[-1].set_ylabel("vout (V)")
    axes[-1].set_xlabel("time after en rises (us)")
    axes[-1].set_xlim(-0.2, 1.6)
    axes[-1].grid(True, color="0.85")
    axes[-1].legend(loc="center right", fontsize=9)
    fig.tight_layout(rect=(0, 0.03, 1, 1), h_pad=0.2)
    return fig, DOC / "wake.png", [run]


def main() -> int:
    parser = argparse.ArgumentParser(description="Draw the datasheet's loop gain, settling and "
                                     "wake-up curves from runs of signoff sim.")
    parser.add_argument("--no-sim", action="store_true",
                        help="plot from the run folders of the last runs instead of simulating")
    parser.add_argument("-j", "--jobs", type=int, default=2,
                        help="cores for each signoff sim (default 2)")
    parser.add_argument("--schematic", action="store_true",
                        help="simulate the core from its schematic, for trials; the datasheet's "
                        "curves come from the extracted core")
    args = parser.parse_args()
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    start = time.monotonic()
    plan = make_plan(args.schematic)
    try:
        for run in plan.runs:
            if args.no_sim:
                check_folder(run)
            else:
                simulate(run, args.jobs)

        # draw every plot before writing any, so a bad run leaves the old files
        plots = [draw(plan) for draw in (plot_loopgain, plot_loopgain_pin, plot_settle,
                                         plot_settle_pin, plot_wake)]
        for fig, path, plotted in plots:
            save(fig, path, plotted)
    except (PlotError, MeasureError, RawFileError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"finished in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
