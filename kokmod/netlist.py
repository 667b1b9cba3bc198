"""Make the flow's CDL of kokmod_logic an ngspice netlist with the kit cells it uses."""

import argparse
import re
import sys
from pathlib import Path

DIFFUSION_UM = 0.29            # source and drain length beside the gate, as in spice/
OUTPUT_WIRE_FF = 5             # local route from a cell to the analog block it drives
SUPPLIES = ("vdd", "vss")
SPICE_SCALE = {"": 1.0, "u": 1e-6, "n": 1e-9, "m": 1e-3}


def width_um(text):
    """A kit netlist width (SI value with an optional suffix, read by the models as micrometres)."""
    match = re.fullmatch(r"([0-9.eE+-]+)([unm]?)", text)
    if not match:
        raise ValueError(f"unreadable width {text}")
    return float(match.group(1)) * SPICE_SCALE[match.group(2)]


def with_junctions(body):
    """Add drain and source areas and perimeters to kit transistors that have none."""
    lines = []
    for line in body.splitlines():
        fet = re.search(r"sky130_fd_pr__[np]fet\S*\s.*\bw=(\S+)", line)
        if fet and not re.search(r"\bad=", line):
            w = width_um(fet.group(1))
            area, perimeter = w * DIFFUSION_UM, 2 * (w + DIFFUSION_UM)
            line += f" ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"
        lines.append(line)
    return "\n".join(lines)


def cell_bodies(library_text, names):
    """The subcircuit text of each named cell, in the library's own order."""
    bodies = []
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*$", library_text, re.M | re.S | re.I):
        if match.group(1) in names:
            bodies.append(match.group(0))
    missing = set(names) - {re.match(r"\.subckt\s+(\S+)", b, re.I).group(1) for b in bodies}
    if missing:
        raise ValueError(f"cells not in the library: {sorted(missing)}")
    return bodies


def node_name(name):
    """A flat ngspice node name: therm[3] becomes therm3, outputs.code[2] outputs_code2."""
    plain = name.replace("\\", "")
    if plain.lower() in SUPPLIES:
        return plain.lower()
    plain = re.sub(r"\[(\d+)\]", r"\1", plain)
    plain = re.sub(r"[^A-Za-z0-9_]", "_", plain)
    if not re.fullmatch(r"[A-Za-z_]\w*", plain):
        raise ValueError(f"net {name} has no plain node name")
    return plain


def rtl_ports(verilog_text, top):
    """Port bits of the top module in declaration order, least significant bit first."""
    header = re.search(rf"^module\s+{top}\s*\(([^)]*)\);", verilog_text, re.M)
    if not header:
        raise ValueError(f"no module {top}")
    widths = {}
    for direction, msb, lsb, name in re.findall(
            r"^\s*(input|output|inout)\s+(?:\[(\d+):(\d+)\]\s+)?(\w+)\s*;", verilog_text, re.M):
        low, high = sorted((int(msb or 0), int(lsb or 0)))
        widths[name] = (direction, range(low, high + 1), bool(msb))
    bits = []
    for name in (port.strip() for port in header.group(1).split(",")):
        if name not in widths:
            raise ValueError(f"port {name} has no declaration")
        direction, indices, bus = widths[name]
        bits += [(f"{name}[{index}]" if bus else name, direction) for index in indices]
    return bits


def cdl_lines(cdl_text):
    """CDL statements with their continuation lines joined and comments left out."""
    lines = []
    for line in cdl_text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation before any statement")
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


def to_spice(cdl_text, ports, top, library_text):
    lines = cdl_lines(cdl_text)
    header = [line for line in lines if line.lower().startswith(".subckt")]
    if len(header) != 1 or header[0].split()[1] != top:
        raise ValueError(f"expected one subcircuit {top} in the CDL")
    written = {node_name(pin) for pin in header[0].split()[2:]}
    order = [node_name(name) for name, _ in ports] + list(SUPPLIES)
    if written != set(order) or len(order) != len(set(order)):
        raise ValueError(f"CDL pins {sorted(written)} are not the ports {order}")

    body = [f".subckt {top} {' '.join(order)}"]
    used = []
    names = {}
    for line in lines:
        fields = line.split()
        if fields[0].lower() in (".subckt", ".ends"):
            continue
        if not fields[0].upper().startswith("X") or len(fields) < 3:
            raise ValueError(f"unexpected CDL line {line!r}")
        nodes = []
        for net in fields[1:-1]:
            node = node_name(net)
            if names.setdefault(node, net) != net:
                raise ValueError(f"nets {names[node]} and {net} would share node {node}")
            nodes.append(node)
        if fields[-1] not in used:
            used.append(fields[-1])
        body.append(f"{fields[0]} {' '.join(nodes)} {fields[-1]}")
    for name, direction in ports:
        if direction == "output":
            node = node_name(name)
            body.append(f"Cwire_{node} {node} vss {OUTPUT_WIRE_FF}f")
    body.append(f".ends {top}")

    cells = [with_junctions(text) for text in cell_bodies(library_text, used)]
    return "\n".join(body) + "\n\n" + "\n\n".join(cells) + "\n"


# ENCODER ALONE
# The whole-modulator benches simulate the encoder as the flow's cells and the registers as their
# RTL, so the encoder is the cone of cells behind up and dn, which must reach back to rst and
# therm alone.
ENCODER = "kokmod_encoder"
ENCODER_INPUTS = ("rst",) + tuple(f"therm{bit}" for bit in range(8))
ENCODER_OUTPUTS = tuple(f"up{bit}" for bit in range(4)) + tuple(f"dn{bit}" for bit in range(4))


def pin_directions(cdl_library_text):
    """{cell: [direction of each port]} from the kit CDL's PININFO lines."""
    directions = {}
    for match in re.finditer(r"^\.SUBCKT\s+(\S+)[^\n]*\n\*\.PININFO\s+([^\n]*)$", cdl_library_text, re.M | re.I):
        directions[match.group(1)] = {pin: kind for pin, kind in (item.split(":") for item in match.group(2).split())}
    if not directions:
        raise ValueError("no PININFO lines in the cell library")
    return directions


def encoder(spice_text, library_text, directions):
    """The cone of instances that drive the selects, as a subcircuit of its own."""
    body = re.search(r"^\.subckt kokmod_logic\b[^\n]*\n(.*?)^\.ends", spice_text, re.M | re.S)
    if not body:
        raise ValueError("no kokmod_logic subcircuit")
    ports = cell_ports(library_text)
    driver = {}
    instances = [line.split() for line in body.group(1).splitlines() if line.startswith("X")]
    for fields in instances:
        cell = fields[-1]
        if cell not in directions or cell not in ports:
            raise ValueError(f"no pin directions for {cell}")
        for pin, node in zip(ports[cell], fields[1:-1]):
            if directions[cell].get(pin) == "O":
                driver[node] = fields
    chosen, inputs, pending = [], set(), list(ENCODER_OUTPUTS)
    while pending:
        node = pending.pop()
        if node in ENCODER_INPUTS or node in SUPPLIES:
            inputs.add(node)
            continue
        if node not in driver:
            raise ValueError(f"the encoder net {node} is neither driven nor an input")
        fields = driver[node]
        if fields in chosen:
            continue
        cell = fields[-1]
        if cell.startswith("sky130_fd_sc_hd__df"):
            raise ValueError(f"a register ({fields[0]}) lies between therm and the selects")
        chosen.append(fields)
        pending += [net for pin, net in zip(ports[cell], fields[1:-1]) if directions[cell].get(pin) == "I"]
    lines = [f".subckt {ENCODER} {' '.join(ENCODER_INPUTS + ENCODER_OUTPUTS + SUPPLIES)}"]
    lines += [" ".join(fields) for fields in instances if fields in chosen]
    lines += [f"Cwire_{node} {node} vss {OUTPUT_WIRE_FF}f" for node in ENCODER_OUTPUTS]
    lines.append(f".ends {ENCODER}")
    return "\n".join(lines) + "\n"


def cell_ports(library_text):
    """Port order of every subcircuit in a SPICE library."""
    return {match.group(1): match.group(2).split()
            for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)$", library_text, re.M | re.I)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cdl", help="the flow's 6_final.cdl")
    parser.add_argument("verilog", help="the flow's synthesised netlist, for the port order")
    parser.add_argument("top")
    parser.add_argument("library", help="the kit's cell SPICE")
    parser.add_argument("pininfo", help="the kit's cell CDL, for the pin directions")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    ports = rtl_ports(Path(args.verilog).read_text(), args.top)
    library = Path(args.library).read_text()
    text = to_spice(Path(args.cdl).read_text(), ports, args.top, library)
    cone = encoder(text, library, pin_directions(Path(args.pininfo).read_text()))
    header = (f"* {args.top} as routed, written by OpenROAD write_cdl as {args.cdl}\n"
              "* Node names, kit cells with junction areas and output wire loads by kokmod/netlist.py,\n"
              f"* which also writes {ENCODER}, the cells of {args.top} that drive up and dn\n")
    Path(args.output).write_text(header + cone + "\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
