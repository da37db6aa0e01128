#!/usr/bin/env python3
"""nevbuf_seq SPICE netlister"""

import argparse
import json
import os
import re
import sys
from pathlib import Path

TOP = "nevbuf_seq"
SUBCKT_PORTS = ["clk", "rst_n", "count0", "count1", "count2", "count3",
                "unclamp", "ready", "vdd_seq", "vss"]
SUPPLY_PINS = {"VPWR": "vdd_seq", "VPB": "vdd_seq", "VGND": "vss", "VNB": "vss"}
CELL_PREFIX = "sky130_fd_sc_hd__"


class NetlistError(Exception):
    pass


def progress(message):
    print(f"seq_spice: {message}", flush=True)


def read_kit(path):
    """Return {name: (ports, lines)} for every .subckt in the kit file."""
    subckts = {}
    current = None
    lines = []
    with open(path) as kit:
        raw = kit.read().splitlines()

    # Join continuation lines so each card is one line
    cards = []
    for line in raw:
        if line.startswith("+") and cards:
            cards[-1] = (cards[-1][0] + " " + line[1:].strip(), cards[-1][1] + [line])
        else:
            cards.append((line, [line]))

    for card, source in cards:
        words = card.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}: .subckt {words[1]} inside {current}")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            lines = list(source)
        elif current is not None:
            lines.extend(source)
            if keyword == ".ends":
                subckts[current] = (ports, lines)
                current = None
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current} has no .ends")
    return subckts


def kit_children(lines, subckts):
    """Names of kit subcircuits instantiated inside one kit subcircuit."""
    children = []
    card = ""
    for line in lines[1:] + ["*"]:
        if line.startswith("+"):
            card += " " + line[1:]
            continue
        words = [word for word in card.split() if "=" not in word]
        if words and words[0][0] in "xX" and words[-1] in subckts:
            children.append(words[-1])
        card = line
    return children


def spice_name(name):
    cleaned = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))
    return re.sub(r"_+", "_", cleaned).strip("_") or "n"


def name_nets(module):
    """Map every bit of the module to a SPICE net name."""
    names = {}
    taken = set(SUBCKT_PORTS)

    # Name port bits as the subcircuit does
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            label = port if len(bits) == 1 else f"{port}{index}"
            if label not in SUBCKT_PORTS:
                raise NetlistError(f"port bit {label} is not a port of .subckt {TOP}")
            if not isinstance(bit, int):
                raise NetlistError(f"port bit {label} is tied to constant {bit!r}")
            if bit in names:
                raise NetlistError(f"port bits {names[bit]} and {label} share one net")
            names[bit] = label
    missing = [port for port in SUBCKT_PORTS if port not in names.values()
               and port not in ("vdd_seq", "vss")]
    if missing:
        raise NetlistError(f"netlist lacks ports {' '.join(missing)}")

    # Name internal nets, public names first
    entries = sorted(module["netnames"].items(), key=lambda item: (item[1].get("hide_name", 0), item[0]))
    for name, info in entries:
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            if info.get("hide_name", 0):
                base = f"n{bit}"
            else:
                base = spice_name(name if len(bits) == 1 else f"{name}_{index}")
            label = base
            suffix = 1
            while label in taken:
                label = f"{base}_{suffix}"
                suffix += 1
            taken.add(label)
            names[bit] = label
    return names, taken


def pin_direction(design, cell_type, pin):
    definition = design["modules"].get(cell_type)
    if definition is None or pin not in definition.get("ports", {}):
        return None
    return definition["ports"][pin]["direction"]


def build(json_path, kit_path, out_path):
    progress(f"reading {json_path}")
    with open(json_path) as source:
        design = json.load(source)
    if TOP not in design.get("modules", {}):
        raise NetlistError(f"{json_path}: no module {TOP}")
    module = design["modules"][TOP]

    progress(f"reading {kit_path}")
    subckts = read_kit(kit_path)
    progress(f"found {len(subckts)} kit subcircuits")

    names, taken = name_nets(module)

    # Map each instance onto the kit's own port order
    instances = []
    used = []
    instance_names = set()
    generated = 0
    for cell_name, cell in sorted(module["cells"].items()):
        cell_type = cell["type"]
        if not cell_type.startswith(CELL_PREFIX) or cell_type not in subckts:
            raise NetlistError(f"cell {cell_name}: type {cell_type} is not a kit cell")
        kit_ports, _ = subckts[cell_type]
        connections = cell["connections"]
        unknown = sorted(set(connections) - set(kit_ports))
        if unknown:
            raise NetlistError(f"cell {cell_name} ({cell_type}): pins {' '.join(unknown)} "
                               "are not in the kit subcircuit")

        if cell_name.startswith("$"):
            generated += 1
            base = f"Xg{generated}"
        else:
            base = "X" + spice_name(cell_name.split("$")[0])
        label = base
        suffix = 1
        while label.lower() in instance_names:
            label = f"{base}_{suffix}"
            suffix += 1
        instance_names.add(label.lower())

        nodes = []
        for pin in kit_ports:
            if pin in SUPPLY_PINS:
                if pin in connections:
                    raise NetlistError(f"cell {cell_name}: supply pin {pin} is connected in the netlist")
                nodes.append(SUPPLY_PINS[pin])
                continue
            if pin not in connections:
                if pin_direction(design, cell_type, pin) != "output":
                    raise NetlistError(f"cell {cell_name} ({cell_type}): pin {pin} is unconnected")
                open_net = f"{label[1:]}_{pin}_open"
                if open_net in taken:
                    raise NetlistError(f"cell {cell_name}: net name {open_net} is taken")
                taken.add(open_net)
                nodes.append(open_net)
                continue
            bits = connections[pin]
            if len(bits) != 1:
                raise NetlistError(f"cell {cell_name}: pin {pin} has {len(bits)} bits")
            bit = bits[0]
            if not isinstance(bit, int):
                raise NetlistError(f"cell {cell_name}: pin {pin} is tied to constant {bit!r}, "
                                   "which needs a tie cell")
            if bit not in names:
                label_bit = f"n{bit}"
                if label_bit in taken:
                    raise NetlistError(f"cell {cell_name}: net name {label_bit} is taken")
                taken.add(label_bit)
                names[bit] = label_bit
            nodes.append(names[bit])
        instances.append(f"{label} {' '.join(nodes)} {cell_type}")
        if cell_type not in used:
            used.append(cell_type)
    progress(f"mapped {len(instances)} instances of {len(used)} cell types")

    # Collect the kit subcircuits, with any that they instantiate
    needed = []
    pending = sorted(used)
    while pending:
        cell_type = pending.pop(0)
        if cell_type in needed:
            continue
        needed.append(cell_type)
        pending.extend(child for child in kit_children(subckts[cell_type][1], subckts)
                       if child not in needed)

    # Write the subcircuit and the kit definitions
    text = [
        f"* {TOP}: generated by flow/seq_spice.py from {json_path}",
        f"* kit cells copied from {kit_path}",
        "",
        f".subckt {TOP} {' '.join(SUBCKT_PORTS)}",
        *instances,
        f".ends {TOP}",
    ]
    for cell_type in sorted(needed):
        text.append("")
        text.extend(subckts[cell_type][1])
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text("\n".join(text) + "\n")
    progress(f"wrote {out_path} with {len(needed)} kit subcircuits")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="Yosys JSON netlist")
    parser.add_argument("output", type=Path, help="SPICE file to write")
    parser.add_argument("--kit", type=Path, help="kit SPICE file of sky130_fd_sc_hd")
    args = parser.parse_args()

    kit = args.kit
    if kit is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            print("seq_spice: error: PDK_ROOT is not set and --kit is not given", file=sys.stderr)
            return 1
        kit = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

    try:
        build(args.netlist, kit, args.output)
    except (NetlistError, OSError, json.JSONDecodeError) as error:
        print(f"seq_spice: error: {error}", file=sys.stderr)
        if args.output.exists():
            args.output.unlink()
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
