# ------------------------------------------------------------------
# netlist.py
# Flat reader of the otp16 netlist and its fuses
# ------------------------------------------------------------------
"""Reads the macro netlist in schematic or extracted form.

Own cells are flattened into the top cell with inner nets and devices
named <instance>_<name>, all in lower case. In an extracted netlist a
node BASE__suffix is a piece of net BASE. The fuse of bit k is found
from net wwl<k> through its program NMOS to the cell node, and the flat
copy written for a bench has a 0 V ammeter on the SL side of each fuse.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

BITS         = 16
KIT_PREFIX   = "sky130_fd_pr__"
PROGRAM_NMOS = "sky130_fd_pr__nfet_g5v0d10v5"
SOURCE_PMOS  = "sky130_fd_pr__pfet_g5v0d10v5"
FUSE_LINK    = "sky130_fd_pr__res_generic_po"
SOURCE_LINE  = "sl"
GROUND_NET   = "vss"
WORD_LINE    = "wwl{bit}"
GLOBAL_NODES = ("0", "gnd")
PIECE_MARK   = "__"
PORTS_A_LINE = 8


class NetlistError(Exception):
    pass


@dataclass
class Element:
    name: str
    nodes: tuple
    tail: tuple
    where: str

    @property
    def model(self):
        return self.tail[0]

    def line(self):
        return " ".join((self.name, *self.nodes, *self.tail))


@dataclass
class Cell:
    name: str
    ports: tuple
    elements: list
    where: str


@dataclass
class Netlist:
    path: str
    top: str
    ports: tuple
    elements: list


@dataclass(frozen=True)
class Fuse:
    bit: int
    device: str
    sl_node: str
    cell_node: str
    sl_pin: int

    @property
    def cell_net(self):
        return net_of(self.cell_node)


# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------

def logical_lines(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror or error}") from error
    except UnicodeDecodeError as error:
        raise NetlistError(f"{path}: not a text file") from error

    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = re.sub(r"\s*=\s*", "=", stripped.lower())
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation with no line before it")
            lines[-1][1].extend(stripped[1:].split())
        else:
            lines.append((f"{path}:{number}", stripped.split()))
    return lines


def parse_element(where, tokens):
    name = tokens[0]
    letter = name[0]
    if "=" in name or letter not in "xrcv":
        raise NetlistError(f"{where}: unknown element {name}")
    for token in tokens:
        if "=" in token and not re.fullmatch(r"[^=]+=[^=]+", token):
            raise NetlistError(f"{where}: {name} has a broken parameter {token}")

    if letter == "x":
        plain = [index for index, token in enumerate(tokens) if "=" not in token]
        model = plain[-1]
        if model < 2:
            raise NetlistError(f"{where}: {name} has too few fields")
        if plain != list(range(model + 1)):
            raise NetlistError(f"{where}: {name} has a parameter before its model")
        return Element(name, tuple(tokens[1:model]), tuple(tokens[model:]), where)

    if len(tokens) < 4:
        raise NetlistError(f"{where}: {name} has too few fields")
    if any("=" in token for token in tokens[:4]) or any("=" not in token for token in tokens[4:]):
        raise NetlistError(f"{where}: {name} is not of the form NAME NODE NODE VALUE")
    if letter == "v" and tokens[3:] != ["0"]:
        raise NetlistError(f"{where}: {name} is a source other than a 0 V ammeter")
    return Element(name, tuple(tokens[1:3]), tuple(tokens[3:]), where)


def read_cells(path):
    cells = {}
    cell = None
    for where, tokens in logical_lines(path):
        card = tokens[0]
        if card == ".subckt":
            if cell:
                raise NetlistError(f"{where}: .subckt inside .subckt {cell.name}")
            if len(tokens) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            name, ports = tokens[1], tokens[2:]
            if any("=" in port for port in ports):
                raise NetlistError(f"{where}: parameters of .subckt {name} are not supported")
            if len(set(ports)) != len(ports):
                raise NetlistError(f"{where}: .subckt {name} names a port twice")
            if name in cells:
                raise NetlistError(f"{where}: .subckt {name} is defined twice")
            cell = cells[name] = Cell(name, tuple(ports), [], where)
        elif card == ".ends":
            if cell is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            if tokens[1:] not in ([], [cell.name]):
                raise NetlistError(f"{where}: '{' '.join(tokens)}' closes .subckt {cell.name}")
            cell = None
        elif card.startswith("."):
            raise NetlistError(f"{where}: unknown card {card}")
        elif cell is None:
            raise NetlistError(f"{where}: {card} is outside any .subckt")
        else:
            cell.elements.append(parse_element(where, tokens))

    if cell:
        raise NetlistError(f"{cell.where}: .subckt {cell.name} is never closed")
    return cells


# ------------------------------------------------------------------
# Flattening
# ------------------------------------------------------------------

def device_name(name, prefix):
    # keep the element letter first, so ngspice still reads r, c and v lines as such
    if not prefix or name[0] == "x":
        return prefix + name
    return name[0] + prefix + name


def node_name(node, prefix, bound, origins, where):
    if node in bound:
        return bound[node]
    if node in GLOBAL_NODES:
        return node
    name = prefix + node
    if origins.setdefault(name, (prefix, node)) != (prefix, node):
        raise NetlistError(f"{where}: net {name} clashes with another net after flattening")
    return name


def expand(cells, cell, prefix, bound, stack, elements, origins, names):
    for element in cell.elements:
        where = element.where
        nodes = tuple(node_name(node, prefix, bound, origins, where) for node in element.nodes)
        own = cells.get(element.model) if element.name[0] == "x" else None

        if own:
            if len(element.tail) > 1:
                raise NetlistError(f"{where}: {element.name} sets {' '.join(element.tail[1:])} on "
                                   f"own cell {own.name}, which ngspice can drop silently")
            if len(nodes) != len(own.ports):
                raise NetlistError(f"{where}: {element.name} has {len(nodes)} nodes, "
                                   f"{own.name} has {len(own.ports)} ports")
            if own.name in stack:
                raise NetlistError(f"{where}: {own.name} contains itself")
            expand(cells, own, prefix + element.name + "_", dict(zip(own.ports, nodes)),
                   stack + (own.name,), elements, origins, names)
            continue

        if element.name[0] == "x" and not element.model.startswith(KIT_PREFIX):
            raise NetlistError(f"{where}: {element.name} uses {element.model}, which is "
                               f"neither defined in the file nor a kit device")
        name = device_name(element.name, prefix)
        if name in names:
            raise NetlistError(f"{where}: device {name} clashes with the one from {names[name]}")
        names[name] = where
        elements.append(Element(name, nodes, element.tail, where))


def read(path, top):
    """Flat Netlist of cell top, own cells expanded."""
    cells = read_cells(path)
    if not cells:
        raise NetlistError(f"{path}: no .subckt in the file")
    top = top.lower()
    if top not in cells:
        raise NetlistError(f"{path}: no .subckt {top}")

    cell = cells[top]
    elements = []
    origins = {port: ("", port) for port in cell.ports}
    expand(cells, cell, "", {port: port for port in cell.ports}, (top,), elements, origins, {})
    return Netlist(str(path), top, cell.ports, elements)


# ------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------

def net_of(node):
    base, mark, _ = node.partition(PIECE_MARK)
    return base if mark and base else node


def nets(netlist):
    """Every net, with the nodes that are its pieces."""
    grouped = {}
    for node in netlist.ports + tuple(node for element in netlist.elements for node in element.nodes):
        grouped.setdefault(net_of(node), set()).add(node)
    return grouped


# Nets are grouped by name alone, so no resistor joins two of them. A
# resistor to node 0, such as Rfloat in an extraction, is a tie that is
# written unchanged and leaves its other node on a net of its own.
def kind(element):
    """device, ammeter, capacitor, wire (inside one net), tie (to node 0) or resistor."""
    letter = element.name[0]
    if letter == "x":
        return "device"
    if letter == "v":
        return "ammeter"
    if letter == "c":
        return "capacitor"
    ends = {net_of(node) for node in element.nodes}
    if len(ends) == 1:
        return "wire"
    return "tie" if ends & set(GLOBAL_NODES) else "resistor"


# ------------------------------------------------------------------
# Fuses
# ------------------------------------------------------------------

def cell_net(netlist, bit, fingers):
    found = set()
    for finger in fingers:
        diffusions = {net_of(finger.nodes[0]), net_of(finger.nodes[2])} - {GROUND_NET}
        if not diffusions:
            raise NetlistError(f"{netlist.path}: bit {bit}: {finger.name} has both "
                               f"diffusions on {GROUND_NET}")
        found |= diffusions
    if len(found) != 1:
        raise NetlistError(f"{netlist.path}: bit {bit}: program NMOS reach {len(found)} "
                           f"cell nodes ({', '.join(sorted(found))})")
    cell = found.pop()
    if cell == SOURCE_LINE:
        raise NetlistError(f"{netlist.path}: bit {bit}: program NMOS drain is on {SOURCE_LINE}")
    return cell


def find_fuses(netlist):
    """The 16 fuses in bit order."""
    devices = [element for element in netlist.elements if element.name[0] == "x"]
    links = [device for device in devices if device.model == FUSE_LINK]
    program = [device for device in devices if device.model == PROGRAM_NMOS]
    for group, terminals in ((links, 2), (program, 4)):
        for device in group:
            if len(device.nodes) != terminals:
                raise NetlistError(f"{device.where}: {device.name} has {len(device.nodes)} "
                                   f"terminals, not {terminals}")
    known = nets(netlist)

    fuses = []
    for bit in range(BITS):
        word = WORD_LINE.format(bit=bit)
        if word not in known:
            raise NetlistError(f"{netlist.path}: bit {bit}: no net {word}")
        fingers = [device for device in program if net_of(device.nodes[1]) == word]
        if not fingers:
            raise NetlistError(f"{netlist.path}: bit {bit}: no {PROGRAM_NMOS} gated by {word}")
        cell = cell_net(netlist, bit, fingers)

        found = [(link, pin) for link in links for pin in (0, 1)
                 if net_of(link.nodes[pin]) == SOURCE_LINE and net_of(link.nodes[1 - pin]) == cell]
        if not found:
            raise NetlistError(f"{netlist.path}: bit {bit}: no fuse between {SOURCE_LINE} and {cell}")
        if len(found) > 1:
            names = ", ".join(sorted(link.name for link, _ in found))
            raise NetlistError(f"{netlist.path}: bit {bit}: {len(found)} fuses between "
                               f"{SOURCE_LINE} and {cell} ({names})")
        link, pin = found[0]
        fuses.append(Fuse(bit, link.name, link.nodes[pin], link.nodes[1 - pin], pin))

    owners = {}
    for fuse in fuses:
        if fuse.device in owners:
            raise NetlistError(f"{netlist.path}: bits {owners[fuse.device]} and {fuse.bit} "
                               f"share fuse {fuse.device}")
        owners[fuse.device] = fuse.bit
    return fuses


def source_fingers(netlist):
    """(device, pin) of each finger of the source-line PMOS, pin being its
    diffusion away from SL (the supply side)."""
    found = [(element, 2 - pin) for element in netlist.elements
             if element.name[0] == "x" and element.model == SOURCE_PMOS
             for pin in (0, 2) if net_of(element.nodes[pin]) == SOURCE_LINE]
    if not found:
        raise NetlistError(f"{netlist.path}: no {SOURCE_PMOS} on {SOURCE_LINE}")
    return found


# ------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------

def checked_ohms(ohms):
    for bit, value in ohms.items():
        if type(bit) is not int or not 0 <= bit < BITS:
            raise NetlistError(f"no fuse bit {bit!r} to replace")
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0:
            raise NetlistError(f"bit {bit}: fuse resistance {value!r} is not a positive number")
    return {bit: float(value) for bit, value in ohms.items()}


def write(netlist, path, ohms=None, subckt=None):
    """Flat copy with an ammeter at every fuse and the fuses in ohms (bit -> ohms) replaced.

    The copy is written as .subckt subckt, the top cell's name by default.

    Each finger of the source-line PMOS also gets an ammeter vsource<n> at
    its supply-side diffusion, positive for current into the PMOS. Placed
    there, it carries the channel current without the displacement current
    of the drain junction on SL.
    """
    ohms = checked_ohms(dict(ohms or {}))
    fuses = find_fuses(netlist)
    sources = {}
    for index, (element, pin) in enumerate(source_fingers(netlist)):
        sources.setdefault(element.name, []).append((index, pin))
    taken = set(nets(netlist)) | {node for element in netlist.elements for node in element.nodes}
    names = {element.name for element in netlist.elements}
    for fuse in fuses:
        for name in (f"vfuse{fuse.bit}", f"rfuse{fuse.bit}"):
            if name in names:
                raise NetlistError(f"{netlist.path}: device {name} already exists")
        if f"fuse{fuse.bit}_anode" in taken:
            raise NetlistError(f"{netlist.path}: node fuse{fuse.bit}_anode already exists")
    for index in (index for pins in sources.values() for index, _ in pins):
        if f"vsource{index}" in names or f"source{index}_supply" in taken:
            raise NetlistError(f"{netlist.path}: vsource{index} or source{index}_supply already exists")

    subckt = subckt or netlist.top
    if not re.fullmatch(r"[A-Za-z_]\w*", subckt):
        raise NetlistError(f"{subckt!r} is not a subcircuit name")
    ports = list(netlist.ports)
    lines = [f"* {netlist.top}, flat, written by wakes.netlist from {netlist.path}",
             " ".join([".subckt", subckt, *ports[:PORTS_A_LINE]])]
    lines += ["+ " + " ".join(ports[start:start + PORTS_A_LINE])
              for start in range(PORTS_A_LINE, len(ports), PORTS_A_LINE)]

    by_device = {fuse.device: fuse for fuse in fuses}
    for element in netlist.elements:
        fuse = by_device.get(element.name)
        if element.name in sources:
            nodes = list(element.nodes)
            for index, pin in sources[element.name]:
                lines.append(f"vsource{index} {nodes[pin]} source{index}_supply 0")
                nodes[pin] = f"source{index}_supply"
            lines.append(Element(element.name, tuple(nodes), element.tail, element.where).line())
            continue
        if fuse is None:
            lines.append(element.line())
            continue
        anode = f"fuse{fuse.bit}_anode"
        lines.append(f"vfuse{fuse.bit} {fuse.sl_node} {anode} 0")
        if fuse.bit in ohms:
            lines.append(f"rfuse{fuse.bit} {anode} {fuse.cell_node} {ohms[fuse.bit]!r}")
        else:
            nodes = list(element.nodes)
            nodes[fuse.sl_pin] = anode
            lines.append(Element(element.name, tuple(nodes), element.tail, element.where).line())
    lines.append(f".ends {subckt}")

    try:
        Path(path).write_text("\n".join(lines) + "\n")
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror or error}") from error
    return fuses


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="wakes.netlist")
    parser.add_argument("netlist", help="SPICE netlist, hierarchical or extracted")
    parser.add_argument("--top", default="otp16")
    args = parser.parse_args(argv)

    try:
        fuses = find_fuses(read(args.netlist, args.top))
    except NetlistError as error:
        print(f"NETLIST FAIL {error}")
        return 1
    for fuse in fuses:
        print(f"bit {fuse.bit:<3d} {fuse.device:<24} {SOURCE_LINE:<4} {fuse.cell_net}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
