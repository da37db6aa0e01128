"""Tests of the command benches' deck handling"""

from pathlib import Path

from nevbuf.ngspice import Setup, bench_deck


def test_bench_deck_swaps_models_and_corner_supply(tmp_path):
    print("bench deck: own models, cells and vdd dropped, the rest kept in order")
    deck = tmp_path / "step.sp"
    deck.write_text("step title\n.lib /kit/models.lib tt\n.include circuits/block.spice\n"
                    ".param vdd=1.8 cload=10p\n.param vdd=1.8\nvdd vdd 0 {vdd}\n.end\n")
    setup = Setup(folder=tmp_path, header=Path("/run/header.spice"),
                  netlist=Path("/run/cells.spice"), root=Path("/project"), corner="ss_cold",
                  vdd=1.62, temp=-40)
    lines = bench_deck(setup, deck).splitlines()
    assert lines[0] == "step title"
    assert lines[1:4] == [".include /run/header.spice", ".include /run/cells.spice",
                          ".include /project/circuits/nevbuf_analog.spice"]
    assert lines[4:] == [".param cload=10p", "vdd vdd 0 {vdd}", ".end"]
