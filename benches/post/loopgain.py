#!/usr/bin/env python3
"""Loop gain figures"""

import argparse
import os
import sys
from pathlib import Path

# Pin BLAS to one thread before numpy loads, because sign-off runs share the machine.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "model"))

from nevbuf import (  # noqa: E402
    MeasureError,
    damping_from_effective,
    effective_damping,
    loop_margins,
    read_figure,
    spice_number,
    tian_loop_gain,
)
from nevbuf.post import emit, load, note, run, run_folder  # noqa: E402

SCRIPT = "loopgain.py"
VECTORS = ["frequency", "v(lx)", "v(ly)", "i(vlg)"]


def main() -> int:
    parser = argparse.ArgumentParser(description="Loop gain margins and effective damping from "
                                     "loop_v.raw, loop_i.raw and run.log.")
    parser.add_argument("--cload", required=True, type=spice_number, metavar="C",
                        help="load capacitance, F (10p)")
    args = parser.parse_args()

    def body():
        folder = run_folder()
        if not args.cload > 0:
            raise MeasureError(f"--cload must be positive, not {args.cload}")
        f_v, v_lx_1, v_ly_1, i_1 = load(folder, "loop_v.raw", VECTORS)
        f_i, v_lx_2, v_ly_2, i_2 = load(folder, "loop_i.raw", VECTORS)
        if f_v.shape != f_i.shape or not np.allclose(f_v, f_i, rtol=1e-9, atol=0):
            raise MeasureError("loop_v.raw and loop_i.raw have different frequency sweeps")

        loop = tian_loop_gain(v_lx_1, v_ly_1, i_1, v_lx_2, v_ly_2, i_2)
        margins = loop_margins(f_v, loop)
        gmb_us = read_figure(folder / "run.log", "gmb_us")
        cc_pf = read_figure(folder / "run.log", "cc_pf")
        if not margins.gm_at_f180:
            note(SCRIPT, f"phase does not reach -180 deg below {f_v[-1]:.6g} Hz; gm_db is the "
                         "smallest -20 log10 |T| above the unity-gain frequency")
        if margins.later:
            places = ", ".join(f"{frequency * 1e-6:.4g} MHz ({margin:.1f} deg)"
                               for frequency, margin in margins.later)
            note(SCRIPT, f"|T| crosses 1 again above the unity-gain frequency at {places}; "
                         "pm_deg is the least margin of every crossing")

        emit("ugb_mhz", margins.ugb * 1e-6)
        emit("pm_deg", margins.pm_least_deg)
        emit("pm_main_deg", margins.pm_deg)
        if margins.later:
            emit("pm_second_deg", min(margin for _, margin in margins.later))
            emit("crossings", margins.crossings)
        emit("gm_db", margins.gm_db)
        emit("dc_gain_db", margins.dc_gain_db)
        if margins.peak is not None:
            frequency, height, phase = margins.peak
            emit("peak_db", height)
            emit("peak_mhz", frequency * 1e-6)
            emit("peak_deg", phase)
        if margins.f180 is None:
            note(SCRIPT, "no -180 deg crossing, so wn_eff_mhz, xi_eff and xi are not read "
                         "at this load")
            return 0

        xi_eff = effective_damping(gmb_us * 1e-6, cc_pf * 1e-12, margins.f180)
        xi = damping_from_effective(xi_eff, cc_pf * 1e-12, args.cload)
        note(SCRIPT, f"g_mB {gmb_us:.6g} uS, C_C {cc_pf:.6g} pF, C_L {args.cload:.6g} F")
        emit("wn_eff_mhz", margins.f180 * 1e-6)
        emit("xi_eff", xi_eff)
        emit("xi", xi)

    return run(SCRIPT, body)


if __name__ == "__main__":
    sys.exit(main())
