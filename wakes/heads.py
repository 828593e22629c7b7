# ------------------------------------------------------------------
# heads.py
# Fuse head resistance of an extracted bit cell
# ------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

FUSE = "sky130_fd_pr__res_generic_po"


class HeadsError(Exception):
    pass


def elements(text):
    """(name, nodes, rest) of every element line, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw)
    return [line.split() for line in lines if not line.startswith(".")]


def resistance(ohms):
    return math.isfinite(ohms) and ohms > 0


def wire_chain(start, wires):
    """Ohms from a fuse terminal along wire resistors to the net.

    The head ends at the first node that is not a piece, or at the first
    piece where the wiring branches, which is where Magic joins the head
    to the rest of the net.
    """
    node, total, seen = start, 0.0, {start}
    while "__" in node:
        steps = [(other, ohms) for ends, ohms in wires for other in ends
                 if node in ends and other != node and other not in seen]
        if len(steps) > 1 and node != start:
            break
        if len(steps) != 1:
            raise HeadsError(f"fuse terminal {start}: {len(steps)} wires from {node}, 1 expected")
        node, ohms = steps[0]
        total += ohms
        seen.add(node)
    return node, total


def heads(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise HeadsError(f"{path}: {error.strerror}") from error
    fuses = [words for words in elements(text) if len(words) > 3 and words[3] == FUSE]
    if len(fuses) != 1:
        raise HeadsError(f"{path}: {len(fuses)} fuses, 1 expected")
    wires = []
    for words in elements(text):
        if words[0].lower().startswith("rw"):
            try:
                ohms = float(words[3])
            except (IndexError, ValueError) as error:
                raise HeadsError(f"{path}: unreadable wire {' '.join(words)}") from error
            if not resistance(ohms):
                raise HeadsError(f"{path}: wire {words[0]} of {words[3]} ohm is not a resistance")
            wires.append(((words[1], words[2]), ohms))

    # A chain of huge wires can sum past the float range, and a terminal
    # named for its net has no wire at all.
    found = []
    for terminal in fuses[0][1:3]:
        net, ohms = wire_chain(terminal, wires)
        if not resistance(ohms):
            raise HeadsError(f"{path}: head from {terminal} to {net} of {ohms:g} ohm is not a resistance")
        found.append((net, ohms))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wakes.heads",
                                     description="Wire resistance between each fuse terminal and its net.")
    parser.add_argument("netlist", help="efuse_bit extracted with parasitics rc")
    args = parser.parse_args(argv)
    try:
        found = heads(args.netlist)
    except HeadsError as error:
        print(f"HEADS FAIL {error}")
        return 1
    for net, ohms in found:
        print(f"head to {net:6} {ohms:8.2f} ohm")
    print(f"both heads {sum(ohms for _, ohms in found):8.2f} ohm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
