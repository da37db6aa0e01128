"""Tests of the model bench's device discovery and readings"""

from pathlib import Path

import pytest

from nevbuf.measure import MeasureError
from nevbuf.model_bench import (NODES, core_devices, dc_figures, load_tags, loop_deck,
                                operating_deck, parameter_deck, roles, run_levels, set_params)
from nevbuf.ngspice import Setup, bench_deck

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


def test_range_1_adds_the_second_output_sink_segment(tmp_path):
    print("range 1: the segment on the go net joins the output sink, and must be there")
    devices = core_devices(core_netlist(tmp_path))
    assert [d.path for d in roles(devices)["output_sink"]] == ["xdut.xcore.xoutput.xsink"]
    sink = roles(devices, 1)["output_sink"]
    assert [d.path for d in sink] == ["xdut.xcore.xoutput.xsink", "xdut.xcore.xoutput.xsink1"]
    assert (sink[1].drain, sink[1].gate, sink[1].source) == ("vout", "xoutput_go", "vss")
    assert sink[1].area == pytest.approx(800 * 0.5)
    without = core_devices(core_netlist(tmp_path, drop="xsink1"))
    assert len(roles(without)["output_sink"]) == 1
    with pytest.raises(MeasureError, match="xoutput_go"):
        roles(without, 1)


def test_run_levels_from_the_environment():
    print("range and pin as the sign-off command sets them, 0 when unset")
    assert run_levels({}) == (0, 0)
    assert run_levels({"SIGNOFF_RANGE": "1.0", "SIGNOFF_PIN": "1.0"}) == (1, 1)
    assert run_levels({"SIGNOFF_RANGE": "1.0"}) == (1, 0)
    assert run_levels({"SIGNOFF_PIN": "1", "SIGNOFF_RANGE": ""}) == (0, 1)
    for name, text in (("SIGNOFF_RANGE", "0.5"), ("SIGNOFF_PIN", "one"), ("SIGNOFF_PIN", "2")):
        with pytest.raises(MeasureError, match=name):
            run_levels({name: text})


def bench_setup(folder: Path) -> Setup:
    return Setup(folder=folder, header=folder / "header.spice", netlist=folder / "cells.spice",
                 root=ROOT, corner="tt", vdd=1.8, temp=27.0)


def test_bench_deck_takes_the_run_levels(tmp_path):
    print("settle deck with range and pin set, and a .param the deck lacks")
    deck = bench_deck(bench_setup(tmp_path), ROOT / "benches" / "settle.sp")
    changed = set_params(deck, {"range": 1, "pin": 1})
    params = [line.split() for line in changed.splitlines() if line.startswith(".param")]
    assert params == [[".param", "cload=10p", "pin=1", "range=1"]]
    assert set_params(deck, {"range": 0, "pin": 0}).count("pin=0 range=0") == 1
    with pytest.raises(MeasureError, match="pin"):
        set_params(bench_deck(bench_setup(tmp_path), ROOT / "benches" / "offset.sp"),
                   {"range": 1, "pin": 1})


def analog_ports() -> list[str]:
    for line in (ROOT / "circuits" / "nevbuf_analog.spice").read_text().splitlines():
        if line.lower().startswith(".subckt nevbuf_analog"):
            return line.split()[2:]
    raise AssertionError("no .subckt nevbuf_analog")


def test_decks_drive_every_port_of_the_macro(tmp_path):
    print("the model's decks instantiate nevbuf_analog with its ports and drive range")
    setup = bench_setup(tmp_path)
    grouped = roles(core_devices(core_netlist(tmp_path)), 1)
    nodes = {key: name.replace("_", ".", 1) for key, name in NODES.items()}
    ports = analog_ports()
    decks = {"operating": operating_deck(setup, grouped, nodes, 0.4, 1),
             "parameter": parameter_deck(setup, grouped, nodes, 0.15, 1),
             "loop": loop_deck(setup, 0.15, 1, 1)}
    for name, deck in decks.items():
        instances = [line.split() for line in deck.splitlines() if line.startswith("xdut ")]
        assert len(instances) == 1, name
        nets = instances[0][1:-1]
        assert len(nets) == len(ports), name
        assert nets[ports.index("range")] == "range", name
        assert "vrange range_level 0 {1*vdd}" in deck, name
    assert "vrange range_level 0 {0*vdd}" in loop_deck(setup, 0.15)


def test_loop_deck_puts_the_pin_in_place_of_10_pf(tmp_path):
    print("loop deck: 2 pF, the pin and 20 pF with pin = 1, and no pin elements without it")
    setup = bench_setup(tmp_path)
    assert load_tags(0) == {"2p": 2e-12, "10p": 10e-12, "20p": 20e-12}
    assert load_tags(1) == {"2p": 2e-12, "pin": None, "20p": 20e-12}
    deck = loop_deck(setup, 0.15, 1, 1)
    alters = [line for line in deck.splitlines() if line.startswith("alter cload")
              or line.startswith("alter rpin")]
    assert alters == ["alter cload = 2e-12", "alter rpin = 1e+12",
                      "alter cload = 2e-12", "alter rpin = 0.5",
                      "alter cload = 2e-11", "alter rpin = 1e+12"]
    assert "lpin pin_wire board 3e-09" in deck and "cboard board 0 4.8e-11" in deck
    assert "write loop_v_pin.raw" in deck and "write loop_i_pin.raw" in deck
    assert deck.count("ac dec 200 10 2g") == 6
    plain = loop_deck(setup, 0.15)
    assert "rpin" not in plain and "write loop_v_10p.raw" in plain
