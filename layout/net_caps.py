#!/usr/bin/env python3
# Capacitance of the sensitive core nets

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "nevbuf_core.spice"
LEAVES = ["nevbuf_bias", "nevbuf_core", "nevbuf_pdsw"]
BIAS_LINES = ["vbp", "vbn", "vbnc", "vbpc", "vbo"]
LAYOUT = ROOT / "build" / "layout" / "nevbuf_core"

# extracted name: (layout label, budget for the routes in fF)
NETS = {
    "a": ("a", 30.0),
    "b": ("b", 20.0),
    "xstage1_m": ("m", 30.0),
    "xstage1_cm": ("cm", 20.0),
    "xstage1_cb": ("cb", 20.0),
    "xcomp_ccr": ("ccr", 10.0),
}

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)[fF]?$")


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def farads(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def net_totals(path):
    """Sum every capacitor on each net of a flat SPICE netlist, in fF."""
    totals = defaultdict(float)
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        if len(fields) < 4:
            fail(f"{path}:{number}: unreadable capacitor: {line}")
        try:
            value = farads(fields[3]) * 1e15
        except ValueError:
            fail(f"{path}:{number}: unreadable value: {line}")
        for node in fields[1:3]:
            totals[node] += value
    return totals


def mag_shapes(text, layer):
    """Centres of the rectangles of one layer in a .mag file, in its internal units."""
    centres = []
    section = None
    for line in text.splitlines():
        if line.startswith("<<"):
            section = line.strip("<> ")
        elif section == layer and line.startswith("rect "):
            x1, y1, x2, y2 = map(int, line.split()[1:5])
            centres.append(((x1 + x2) // 2, (y1 + y2) // 2))
    return centres


def mag_caps(text):
    """Boxes of the MIM instances of the top cell."""
    boxes = []
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if not (line.startswith("use ") and "cap_mim" in line):
            continue
        transform = lines[index + 2].split()
        box = lines[index + 3].split()
        if transform[0] != "transform" or transform[1:3] != ["1", "0"] or transform[4:6] != ["0", "1"]:
            fail(f"MIM instance {line.split()[2]} is rotated or unreadable")
        dx, dy = int(transform[3]), int(transform[6])
        x1, y1, x2, y2 = map(int, box[1:5])
        boxes.append((x1 + dx, y1 + dy, x2 + dx, y2 + dy))
    return boxes


MAGIC_SCRIPT = """\
snap internal
load nevbuf_core
select top cell
expand
proc node_at {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    select clear
    select area $layer
    set node [lindex [getnode] 0]
    if {$node eq {}} {
        puts "NO NODE $layer $x1 $y1"
        quit -noprompt
    }
    return [string map {/ _} $node]
}

# name each stripe under a via1, and each MIM plate, by its routed net
set named {}
foreach point {%(vias)s} {
    lassign $point x y
    lappend named [list metal1 $x $y [node_at via1 [expr {$x - 2}] [expr {$y - 2}] [expr {$x + 2}] [expr {$y + 2}]]]
}
foreach cap {%(caps)s} {
    lassign $cap x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    set y [expr {($y1 + $y2) / 2}]
    set edge [expr {$x2 - 10}]
    lappend named [list metal4 $x $y [node_at mimcapcontact [expr {$x - 2}] [expr {$y - 2}] [expr {$x + 2}] [expr {$y + 2}]]]
    lappend named [list metal3 $edge $y [node_at metal3 [expr {$edge - 2}] [expr {$y - 2}] [expr {$edge + 2}] [expr {$y + 2}]]]
}

# drop the routes above metal 1, keeping the names on small squares
select clear
box values -100000 -100000 100000 100000
foreach layer {metal2 metal3 metal4 via1 via2 via3} {
    erase $layer
}
foreach item $named {
    lassign $item layer x y node
    box values [expr {$x - 8}] [expr {$y - 8}] [expr {$x + 8}] [expr {$y + 8}]
    paint $layer
    label $node c $layer
}
flatten generators
load generators
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o generators.spice
puts "GENERATORS DONE"
quit -noprompt
"""


def generator_totals():
    """Extract the layout with every route above metal 1 removed."""
    top = LAYOUT / "nevbuf_core.mag"
    if not top.is_file():
        fail(f"{top} is missing, run make layout first")
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    if not rcfile.is_file():
        fail(f"{rcfile} is missing")
    text = top.read_text()
    vias = mag_shapes(text, "via1")
    caps = mag_caps(text)
    if not vias or not caps:
        fail(f"{top} has no via1 or no MIM instance")

    with tempfile.TemporaryDirectory(prefix="net_caps_") as work:
        work = Path(work)
        for mag in LAYOUT.glob("*.mag"):
            shutil.copy(mag, work)
        script = work / "generators.tcl"
        script.write_text(MAGIC_SCRIPT % {
            "vias": " ".join(f"{{{x} {y}}}" for x, y in vias),
            "caps": " ".join("{%d %d %d %d}" % box for box in caps),
        })
        print(f"extracting the generator cells alone ({len(vias)} via1 names, {len(caps)} MIM units)")
        run = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
            cwd=work, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
        if "GENERATORS DONE" not in run.stdout:
            missing = [line for line in run.stdout.splitlines() if line.startswith("NO NODE")]
            fail("the generator extraction did not finish: " + (missing[0] if missing else run.stdout[-500:]))
        return net_totals(work / "generators.spice")


def bias_lines():
    """Print the wiring capacitance of each bias line in every drawn leaf that carries it."""
    shares = {}
    for cell in LEAVES:
        path = ROOT / "build" / "extracted" / f"{cell}.spice"
        if not path.is_file():
            fail(f"{path} is missing, run signoff extract first")
        shares[cell] = net_totals(path)
    print("bias lines, capacitors of each extraction in fF")
    print(f"{'net':<12}" + "".join(f"{cell:>14}" for cell in LEAVES) + f"{'sum':>10}")
    for net in BIAS_LINES:
        values = [shares[cell].get(net, 0.0) for cell in LEAVES]
        if values[0] == 0.0 or values[1] == 0.0:
            fail(f"net {net} is missing from the bias's or the core's extraction")
        print(f"{net:<12}" + "".join(f"{value:>14.1f}" for value in values) + f"{sum(values):>10.1f}")


def main():
    parser = argparse.ArgumentParser(description="Print the capacitance of nodes A, B, the mirror node, the mirror cascodes' sources and the switched C_C unit's plate, and the share of the routes.")
    parser.add_argument("netlist", nargs="?", type=Path, default=EXTRACTED)
    parser.add_argument("--totals-only", action="store_true",
                        help="skip the extraction of the generator cells alone")
    args = parser.parse_args()

    if not args.netlist.is_file():
        fail(f"{args.netlist} is missing, run signoff extract first")
    print(f"reading {args.netlist}")
    totals = net_totals(args.netlist)
    for net in NETS:
        if net not in totals:
            fail(f"net {net} is not in {args.netlist}")

    if args.totals_only:
        print(f"{'net':<12}{'total fF':>10}")
        for net in NETS:
            print(f"{net:<12}{totals[net]:>10.1f}")
        return

    generators = generator_totals()
    over = []
    print(f"{'net':<12}{'total fF':>10}{'generators fF':>15}{'routes fF':>11}{'budget fF':>11}")
    for net, (label, budget) in NETS.items():
        if label not in generators:
            fail(f"net {label} is not in the generator extraction")
        routes = totals[net] - generators[label]
        print(f"{net:<12}{totals[net]:>10.1f}{generators[label]:>15.1f}{routes:>11.1f}{budget:>11.1f}")
        if routes > budget:
            over.append(net)
    if over:
        fail("routes over budget on " + ", ".join(over))
    print("every route share is within its budget")
    bias_lines()


if __name__ == "__main__":
    main()
