#!/usr/bin/env python3
"""Write a Yosys gate-level netlist of kit cells as a SPICE subcircuit."""

import argparse
import re
import sys
from pathlib import Path


def kit_ports(spice_text):
    return {match[1]: match[2].split() for match in re.finditer(r"(?m)^\.subckt\s+(\S+)\s+(.*)$", spice_text)}


def spice_net(name):
    name = name.strip().lstrip("\\")
    if match := re.fullmatch(r"(\w+)\s*\[(\d+)\]", name):
        return f"{match[1]}{match[2]}"
    if re.fullmatch(r"_\w+_", name):
        return "n" + name.strip("_")
    if not re.fullmatch(r"[A-Za-z]\w*", name):
        raise ValueError(f"net name {name!r} can't be written in SPICE")
    return name


def expand(declaration):
    """Port and wire names of one declaration, bit by bit, most significant first as Verilog lists them."""
    match = re.fullmatch(r"(?:\[(\d+):(\d+)\]\s*)?(.+)", declaration.strip())
    names = [name.strip() for name in match[3].split(",")]
    if match[1] is None:
        return names
    high, low = int(match[1]), int(match[2])
    step = -1 if high >= low else 1
    return [f"{name}[{bit}]" for name in names for bit in range(high, low + step, step)]


def read_netlist(text, top):
    module = re.search(rf"(?ms)^module\s+{top}\s*\((.*?)\);(.*?)^endmodule", text)
    if not module:
        raise ValueError(f"no module {top}")
    order = [name.strip() for name in module[1].split(",")]
    body = module[2]
    widths, directions = {}, {}
    for kind, declaration in re.findall(r"(?m)^\s*(input|output|inout)\s+([^;]+);", body):
        for bit in expand(declaration):
            directions[bit] = kind
        widths[expand(declaration)[0].split("[")[0]] = expand(declaration)
    ports = [bit for name in order for bit in reversed(widths[name])]

    aliases = {}
    for left, right in re.findall(r"(?m)^\s*assign\s+(\S+(?:\s*\[\d+\])?)\s*=\s*(\S+(?:\s*\[\d+\])?)\s*;", body):
        aliases[spice_net(left)] = spice_net(right)
    if any(key in map(spice_net, ports) and value in map(spice_net, ports) for key, value in aliases.items()):
        raise ValueError("two ports are joined by an assign; give one of them a buffer")

    instances = []
    for cell, name, pins in re.findall(r"(?ms)^\s*(sg13g2_\w+)\s+(\S+)\s*\((.*?)\);", body):
        connections = {pin: net for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", pins)}
        instances.append((cell, name.lstrip("\\"), connections))
    leftover = re.sub(r"(?ms)^\s*(sg13g2_\w+)\s+(\S+)\s*\((.*?)\);", "", body)
    leftover = re.sub(r"(?m)^\s*(input|output|inout|wire|assign)\b[^;]*;", "", leftover)
    if leftover.strip():
        raise ValueError(f"unread netlist text: {leftover.strip()[:80]!r}")
    return ports, aliases, instances


def write_spice(top, ports, aliases, instances, cells, power=("vddd", "vssd")):
    def resolve(net):
        net = spice_net(net)
        while net in aliases:
            net = aliases[net]
        return net

    port_names = [spice_net(port) for port in ports]
    lines = [f"* {top}: written by scripts/netlist_spice.py from the Yosys netlist; do not edit",
             f".subckt {top} {' '.join(power)} {' '.join(port_names)}"]
    for cell, name, connections in instances:
        if cell not in cells:
            raise ValueError(f"{cell} is not a kit cell")
        nets = []
        for pin in cells[cell]:
            if pin == "VDD":
                nets.append(power[0])
            elif pin == "VSS":
                nets.append(power[1])
            elif pin in connections:
                if not connections[pin]:
                    raise ValueError(f"{name}.{pin} is unconnected")
                nets.append(resolve(connections[pin]))
            else:
                raise ValueError(f"{name} has no connection for {cell}.{pin}")
        lines.append(f"x{re.sub(r'[^A-Za-z0-9_]', '_', name)} {' '.join(nets)} {cell}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--top", required=True)
    parser.add_argument("--cells", type=Path, required=True, help="the kit's standard-cell SPICE file")
    parser.add_argument("--output", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        ports, aliases, instances = read_netlist(args.netlist.read_text(), args.top)
        text = write_spice(args.top, ports, aliases, instances, kit_ports(args.cells.read_text()))
    except ValueError as error:
        print(f"netlist_spice: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text)
    print(f"{args.output}: {len(instances)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
