#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ctrl_netlist.py  gate-level Verilog of the ook_ctrl SPICE subcircuit
# ----------------------------------------------------------------------------

import argparse
import os
import re
from pathlib import Path

CELLS        = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd"
CELL_SPICE   = CELLS / "spice/sky130_fd_sc_hd.spice"
CELL_VERILOG = CELLS / "verilog/sky130_fd_sc_hd__blackbox_pp.v"

POWER  = {"VPWR", "VPB"}
GROUND = {"VGND", "VNB"}


# ---------------------------------------------------------------- SPICE reading
def spice_lines(text):
    """Logical lines, with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuit(text, name):
    """Ports and instance lines of one subcircuit."""
    ports, body, inside = None, [], False
    for line in spice_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1].lower() == name.lower():
            ports, inside = words[2:], True
        elif inside and keyword == ".ends":
            return ports, body
        elif inside:
            body.append(words)
    raise SystemExit(f"no subcircuit {name} that ends with .ends")


def cell_pins(names):
    """Pin order of each kit cell in its SPICE netlist."""
    wanted, pins = {name.lower() for name in names}, {}
    for line in spice_lines(CELL_SPICE.read_text()):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() in wanted:
            pins[words[1].lower()] = words[2:]
    return pins


def cell_outputs(names):
    """Output pins of each kit cell, from its Verilog black box."""
    text, outputs = CELL_VERILOG.read_text(), {}
    for name in names:
        found = re.search(rf"module\s+{re.escape(name)}\s*\((.*?)endmodule", text, re.S | re.I)
        if not found:
            raise SystemExit(f"cell {name} has no Verilog model in {CELL_VERILOG}")
        outputs[name] = set(re.findall(r"\boutput\s+(?:wire\s+)?(\w+)", found[1]))
    return outputs


# ---------------------------------------------------------------- Verilog writing
def identifier(net):
    net = net.lower()
    return net if re.fullmatch(r"[a-z_][a-z0-9_$]*", net) else f"\\{net} "


def netlist(spice_path, name):
    ports, body = subcircuit(Path(spice_path).read_text(), name)
    instances = []
    for words in body:
        if not words[0].lower().startswith("x"):
            raise SystemExit(f"{spice_path}: {words[0]} is not a cell instance")
        nodes = [word for word in words[1:] if "=" not in word]
        instances.append((words[0], nodes[-1].lower(), nodes[:-1]))

    kinds = sorted({kind for _, kind, _ in instances})
    pins, outputs = cell_pins(kinds), cell_outputs(kinds)
    missing = [kind for kind in kinds if kind not in pins]
    if missing:
        raise SystemExit(f"cells not in the kit's SPICE: {', '.join(missing)}")

    # connections, supplies and driven nets
    supplies, driven, connected = {}, set(), []
    for instance, kind, nets in instances:
        if len(nets) != len(pins[kind]):
            raise SystemExit(f"{instance}: {len(nets)} nets on {kind}, which has {len(pins[kind])} pins")
        pairs = []
        for pin, net in zip(pins[kind], nets):
            net = net.lower()
            if pin in POWER | GROUND:
                level = "supply1" if pin in POWER else "supply0"
                if supplies.setdefault(net, level) != level:
                    raise SystemExit(f"{instance}: net {net} is both a supply and a ground")
            if pin in outputs[kind]:
                driven.add(net)
            pairs.append((pin, net))
        connected.append((instance, kind, pairs))

    signals = [port.lower() for port in ports if port.lower() not in supplies]
    inner = sorted({net for _, _, pairs in connected for _, net in pairs} - set(signals) - set(supplies))

    lines = [f"// {name}, typed out of {Path(spice_path).name} by ctrl_netlist.py", "",
             f"module {name} ({', '.join(map(identifier, signals))});", ""]
    lines += [f"    {'output' if port in driven else 'input '} {identifier(port)};" for port in signals]
    lines += [f"    {level} {identifier(net)};" for net, level in sorted(supplies.items())]
    lines += [f"    wire   {identifier(net)};" for net in inner]
    lines.append("")
    for instance, kind, pairs in connected:
        body = ", ".join(f".{pin}({identifier(net)})" for pin, net in pairs)
        lines.append(f"    {kind} {identifier(instance)} ({body});")
    lines += ["", "endmodule", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spice", help="SPICE file that holds the subcircuit")
    parser.add_argument("verilog", help="Verilog file to write")
    parser.add_argument("--name", default="ook_ctrl")
    arguments = parser.parse_args()
    Path(arguments.verilog).write_text(netlist(arguments.spice, arguments.name))


if __name__ == "__main__":
    main()
