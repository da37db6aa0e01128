#!/usr/bin/env python3
"""Wake-up figures"""

import argparse
import math
import os
import sys
from pathlib import Path

# Pin BLAS to one thread before numpy loads, because sign-off runs share the machine.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "model"))

from nevbuf import (  # noqa: E402
    MeasureError,
    crossing_time,
    spice_number,
    tail_mean,
    worst,
)
from nevbuf.post import emit, load, note, run, run_folder  # noqa: E402

SCRIPT = "wake.py"
VECTORS = ["time", "v(en)", "v(ready)", "v(vout)", "v(vdd)", "v(xdut.xanalog.bias_ok)",
           "v(xdut.xanalog.xpdsw.unclamp)", "v(xdut.xanalog.vbnc)"]
RAMP_BAND = 0.02


def ramp_end(time, vbnc, final, t_ok, t_release, what):
    """Time at which vbnc enters the band around its final level for good.

    The release kicks vbnc through the cascode gates, so only the samples up to
    the release count when vbnc is inside the band there. When it is not, the
    ramp has not ended by the release, and the whole record is searched.
    """
    if not final > 0:
        raise MeasureError(f"{what}: final level {final:.6g} V gives no band")
    half_width = RAMP_BAND * final
    offset = vbnc - final
    outside = (np.abs(offset) > half_width) & (time >= t_ok)
    if abs(float(np.interp(t_release, time, vbnc)) - final) <= half_width:
        outside &= time <= t_release
    if not outside.any():
        return t_ok
    k = int(np.nonzero(outside)[0][-1])
    if k == len(time) - 1:
        raise MeasureError(f"{what}: never settles within {RAMP_BAND:.0%} of {final:.6g} V")
    edge = math.copysign(half_width, offset[k])
    share = (edge - offset[k]) / (offset[k + 1] - offset[k])
    return float(time[k] + share * (time[k + 1] - time[k]))


def measure(path, en_at, band):
    """Return the figures of one run and the reason its wake time is void, if it is."""
    name = path.name
    time, en, ready, vout, vdd, bias_ok, unclamp, vbnc = load(path.parent, name, VECTORS)
    if not time[0] < en_at < time[-1]:
        raise MeasureError(f"{name}: --en-at {en_at:.6g} s lies outside the run")
    t_en = crossing_time(time, en, vdd / 2, en_at, "rise", what=f"{name} v(en)")

    # output while the clamp is on
    t_release = crossing_time(time, unclamp, vdd / 2, t_en, "rise", what=f"{name} unclamp")
    held = (time >= t_en) & (time <= t_release)
    clamped = max(float(np.max(vout[held])), float(np.interp(t_release, time, vout)))

    # cascode gate ramp from bias_ok
    t_ok = crossing_time(time, bias_ok, vdd / 2, t_en, "rise", what=f"{name} bias_ok")
    vbnc_final = tail_mean(time, vbnc, t_ok, time[-1], f"{name} vbnc")
    ramp = ramp_end(time, vbnc, vbnc_final, t_ok, t_release, f"{name} vbnc") - t_ok
    note(SCRIPT, f"{name}: bias_ok {(t_ok - t_en) * 1e9:.4g} ns and release "
                 f"{(t_release - t_en) * 1e9:.4g} ns after enable, v(vout) at most "
                 f"{clamped * 1e3:.4g} mV until the release, vbnc within {RAMP_BAND:.0%} of "
                 f"{vbnc_final:.4g} V {ramp * 1e9:.4g} ns after bias_ok")
    result = {"clamped": clamped, "ramp": ramp, "lead": t_release - t_ok - ramp}

    # ready edge and final output
    t_ready = crossing_time(time, ready, vdd / 2, en_at, "rise", what=f"{name} v(ready)")
    average_from = time[-1] - 0.1 * (time[-1] - time[0])
    if t_ready >= average_from:
        raise MeasureError(f"{name}: ready rises at {t_ready:.6g} s, within the final averaging "
                           "window, so the run is too short")
    final = tail_mean(time, vout, time[0], time[-1], f"{name} v(vout)")
    after = time > t_ready
    if np.any(ready[after] < vdd[after] / 2):
        raise MeasureError(f"{name}: ready falls again after {t_ready:.6g} s")

    # output error at ready and later
    error = abs(float(np.interp(t_ready, time, vout)) - final)
    result["error"] = error
    note(SCRIPT, f"{name}: ready {(t_ready - en_at) * 1e6:.6g} us after enable, "
                 f"v(vout) {error * 1e3:.4g} mV from its final {final:.6g} V")
    if error > band:
        return result, (f"{name}: v(vout) is {error * 1e3:.4g} mV from its final value when "
                        f"ready rises, outside the {band * 1e3:.4g} mV band")
    worst_later = float(np.max(np.abs(vout[after] - final)))
    if worst_later > band:
        return result, (f"{name}: v(vout) leaves the {band * 1e3:.4g} mV band after ready "
                        f"rises ({worst_later * 1e3:.4g} mV)")
    result["wake"] = t_ready - en_at
    return result, None


def main() -> int:
    parser = argparse.ArgumentParser(description="Wake-up time from enable to ready with "
                                     "v(vout) settled, over every wake_*.raw.")
    parser.add_argument("--en-at", required=True, type=spice_number, metavar="T",
                        help="start of the enable edge, s")
    parser.add_argument("--band-mv", type=float, default=0.5,
                        help="band around the final v(vout), mV (default 0.5)")
    args = parser.parse_args()

    def body():
        if not args.band_mv > 0:
            raise MeasureError("--band-mv must be positive")
        folder = run_folder()
        files = sorted(folder.glob("wake_*.raw"))
        if not files:
            raise MeasureError(f"no wake_*.raw in {folder}")
        runs = {path.name: measure(path, args.en_at, args.band_mv * 1e-3) for path in files}
        results = {name: result for name, (result, _) in runs.items()}
        reasons = [reason for _, reason in runs.values() if reason]

        def pick(key, sense):
            return worst({name: result[key] for name, result in results.items()}, sense)

        if not reasons:
            latest, wake = pick("wake", "max")
            note(SCRIPT, f"{latest} wakes last")
            emit("wake_us", wake * 1e6)
        _, error = pick("error", "max")
        emit("ready_error_mv", error * 1e3)
        highest, clamped = pick("clamped", "max")
        note(SCRIPT, f"{highest} has the highest v(vout) while clamped")
        emit("clamped_mv", clamped * 1e3)
        _, ramp = pick("ramp", "min")
        emit("ramp_ns", ramp * 1e9)
        _, lead = pick("lead", "min")
        emit("ramp_lead_ns", lead * 1e9)
        for reason in reasons:
            note(SCRIPT, f"error: {reason}; no wake time for this run")
        return 1 if reasons else 0

    return run(SCRIPT, body)


if __name__ == "__main__":
    sys.exit(main())
