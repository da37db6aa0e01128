"""Report parsing of the sequencer's flow and logic bench scripts"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


seq_flow = load("flow/seq_flow.py", "seq_flow")
run_bench = load("rtl/run_bench.py", "run_bench")


# timing report

def test_timing_known_answer():
    kinds, setup, hold = seq_flow.parse_timing((CASES / "seq_timing.log").read_text())
    assert setup == pytest.approx(5.455)
    assert hold == pytest.approx(-0.042)
    assert kinds["gating_hold"] == pytest.approx(-0.042)
    assert kinds["latch_hold"] == pytest.approx(1.269)
    assert kinds["removal"] == pytest.approx(0.868)
    assert sorted(kinds) == sorted(seq_flow.TIMING_KINDS)


@pytest.mark.parametrize("old, new", [
    ("seq_timing gating_hold -0.0420\n", ""),
    ("seq_timing gating_hold -0.0420", "seq_timing gating_hold none"),
    ("seq_timing latch_setup 29.9500", "seq_timing latch_setup 29.95ns"),
    ("seq_timing recovery 60.5320", "seq_timing recovery nan"),
    ("seq_timing removal 0.8680", "seq_timing removal 0.8680\nseq_timing removal 0.9000"),
    ("seq_timing reset_bound 5.4550", "seq_timing reset_bound 5.4550\nseq_timing skew 0.1"),
    ("worst slack min -0.0420\n", ""),
    ("worst slack max 5.4550", "worst slack max INF"),
])
def test_timing_garbled(old, new):
    text = (CASES / "seq_timing.log").read_text()
    assert old in text
    with pytest.raises(seq_flow.FlowError):
        seq_flow.parse_timing(text.replace(old, new))


def test_timing_empty():
    with pytest.raises(seq_flow.FlowError):
        seq_flow.parse_timing("")


# route metrics

def test_route_known_answer():
    assert seq_flow.route_violations((CASES / "seq_route.json").read_text()) == 3


@pytest.mark.parametrize("text", [
    "",
    "{\"detailedroute__route__drc_errors\": 3",
    "{\"detailedroute__route__drc_errors__iter:0\": 7}",
    "{\"detailedroute__route__drc_errors\": \"3\"}",
    "{\"detailedroute__route__drc_errors\": -1}",
    "[3]",
])
def test_route_garbled(text):
    with pytest.raises(seq_flow.FlowError):
        seq_flow.route_violations(text)


# KLayout report

def test_klayout_known_answer():
    assert seq_flow.klayout_violations((CASES / "seq_drc.lyrdb").read_text()) == 3


def test_klayout_clean():
    text = (CASES / "seq_drc.lyrdb").read_text()
    start = text.index(" <items>")
    end = text.index(" </items>")
    assert seq_flow.klayout_violations(text[:start] + " <items>\n" + text[end:]) == 0


@pytest.mark.parametrize("cut", ["truncated", "no_items", "bad_multiplicity", "other_root"])
def test_klayout_garbled(cut):
    text = (CASES / "seq_drc.lyrdb").read_text()
    if cut == "truncated":
        text = text[: len(text) // 2]
    elif cut == "no_items":
        text = text[: text.index(" <items>")] + "</report-database>\n"
    elif cut == "bad_multiplicity":
        text = text.replace("<multiplicity>2</multiplicity>", "<multiplicity>two</multiplicity>")
    else:
        text = text.replace("report-database>", "database>")
    with pytest.raises(seq_flow.FlowError):
        seq_flow.klayout_violations(text)


# flow variables

def test_make_vars_known_answer():
    text = "make: Entering directory\nCORNERS: slow fast\nSLOW_LIB_FILES: /lib/ss.lib\nmake: Leaving directory\n"
    values = seq_flow.parse_make_vars(text, ["CORNERS", "SLOW_LIB_FILES"])
    assert values == {"CORNERS": ["slow", "fast"], "SLOW_LIB_FILES": ["/lib/ss.lib"]}


@pytest.mark.parametrize("text", ["", "CORNERS: slow fast\n", "CORNERS: slow fast\nSLOW_LIB_FILES: \n"])
def test_make_vars_missing(text):
    with pytest.raises(seq_flow.FlowError):
        seq_flow.parse_make_vars(text, ["CORNERS", "SLOW_LIB_FILES"])


# logic bench figure

def test_figure_known_answer():
    text = "seq_bench: 5051 comparisons\nfailures = 2\n/rtl/nevbuf_seq_tb.sv:240: $finish called\n"
    assert run_bench.read_figure(text, "failures") == 2


@pytest.mark.parametrize("text", [
    "",
    "seq_bench: 5051 comparisons\n",
    "failures = 0\nfailures = 0\n",
    "failures = x\n",
    "failures = -1\n",
    "unknowns = 0\n",
])
def test_figure_garbled(text):
    with pytest.raises(run_bench.BenchError):
        run_bench.read_figure(text, "failures")
