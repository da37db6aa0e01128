"""Tests of the model bench's device discovery and readings"""

from pathlib import Path

import pytest

from nevbuf.measure import MeasureError
from nevbuf.model_bench import core_devices, dc_figures, roles

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CORE = ["nevbuf_core", "nevbuf_stage1", "nevbuf_comp", "nevbuf_output"]


def core_netlist(folder: Path, drop: str | None = None) -> Path:
    text = "\n".join((ROOT / "circuits" / f"{cell}.spice").read_text() for cell in CORE)
    if drop:
        text = "\n".join(line for line in text.splitlines() if not line.startswith(drop + " "))
    path = folder / "cells.spice"
    path.write_text(text)
    return path


def test_roles_of_the_schematic_core(tmp_path):
    print("devices of the core by their nets, one instance a role on the schematic")
    grouped = roles(core_devices(core_netlist(tmp_path)))
    found = {role: [d.path for d in members] for role, members in grouped.items()}
    stage1 = "xdut.xcore.xstage1"
    assert found == {
        "pair": [f"{stage1}.xin"], "pair2": [f"{stage1}.xfb"], "tail": [f"{stage1}.xtail"],
        "sink": [f"{stage1}.xsink"], "sink2": [f"{stage1}.xsink2"],
        "cascode": [f"{stage1}.xmb"], "cascode2": [f"{stage1}.xmb2"],
        "mirror": [f"{stage1}.xmir2"], "diode": [f"{stage1}.xmir"],
        "mirror_cascode": [f"{stage1}.xmc2"], "diode_cascode": [f"{stage1}.xmc"],
        "driver": ["xdut.xcore.xoutput.xdrv"], "output_sink": ["xdut.xcore.xoutput.xsink"]}
    mirror = grouped["mirror"][0]
    assert (mirror.drain, mirror.gate, mirror.source) == ("xstage1_cb", "xstage1_m", "xstage1_sb")
    cascode = grouped["mirror_cascode"][0]
    assert (cascode.drain, cascode.gate, cascode.source) == ("b", "vbpc", "xstage1_cb")
    assert mirror.area == pytest.approx(240 * 0.5)


def test_missing_cascode_fails(tmp_path):
    print("a core without the node B side's mirror cascode")
    with pytest.raises(MeasureError, match="mirror_cascode"):
        roles(core_devices(core_netlist(tmp_path, drop="xmc2")))
    (tmp_path / "cells.spice").write_text(".subckt other a b\n.ends other\n")
    with pytest.raises(MeasureError, match="no .subckt nevbuf_core"):
        core_devices(tmp_path / "cells.spice")


def test_dc_figures_from_an_operating_point():
    print("DC figures of both sides from an operating point's log")
    sides, figures = dc_figures(CASES / "model_op.log")
    dc, diode = sides["b"], sides["m"]
    assert dc.gmi == pytest.approx(226.594e-6)
    assert dc.gds_pair == pytest.approx(29.3298e-6)
    assert dc.gds_sink == pytest.approx(7.28848e-6)
    assert dc.gm_cascode == pytest.approx((1138.15 + 220.173) * 1e-6)
    assert dc.gds_cascode == pytest.approx(10.8346e-6)
    assert dc.gm_mirror_cascode == pytest.approx((833.371 + 182.196) * 1e-6)
    assert dc.gds_mirror_cascode == pytest.approx(6.60955e-6)
    assert dc.gm_mirror == pytest.approx((922.452 + 225.963) * 1e-6)
    assert dc.gml == pytest.approx(2207.34e-6)
    assert dc.gds_driver == pytest.approx(32.2468e-6)
    assert dc.gds_output_sink == pytest.approx(47.7465e-6)
    assert dc.r_degeneration == pytest.approx(2678.29)
    # the diode side's own devices
    assert diode.gmi == pytest.approx(226.446e-6)
    assert diode.gds_sink == pytest.approx(7.32864e-6)
    assert diode.gds_cascode == pytest.approx(13.0283e-6)
    assert diode.gds_mirror_cascode == pytest.approx(6.13619e-6)
    assert diode.gds_mirror == pytest.approx(13.4645e-6)
    assert figures["v_b_v"] - figures["v_m_v"] == pytest.approx(0.120868)


def test_dc_figures_missing_or_garbled(tmp_path):
    print("operating point log with a figure missing or garbled")
    lines = (CASES / "model_op.log").read_text().splitlines()
    log = tmp_path / "op.log"
    log.write_text("\n".join(line for line in lines if not line.startswith("gds_cascode_us")))
    with pytest.raises(MeasureError, match="gds_cascode_us"):
        dc_figures(log)
    log.write_text("\n".join(line.replace("6.60955", "6.6O955") for line in lines))
    with pytest.raises(MeasureError, match="does not parse"):
        dc_figures(log)
    log.write_text("\n".join(line.replace("13.5115", "-13.5115") for line in lines))
    with pytest.raises(MeasureError, match="gds_mirror"):
        dc_figures(log)
