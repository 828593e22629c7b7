#!/usr/bin/env python3
# ------------------------------------------------------------------
# make_otp16_rc.py
# Extracted-form otp16 netlist from the schematic cells
# ------------------------------------------------------------------
"""Writes otp16_rc.spice, or the file named on the command line.

The result has the shape of an RC extraction by Magic: one flat cell,
kit devices renumbered X0.. in shuffled order, nets split into pieces
NET__labelNxtM joined by Rw resistors, Cw capacitors, a floating well
under each fuse tied to node 0 by Rfloat, and each fuse head as a chain
of two Rw from the fuse terminal to a piece of its net. It reads the cells with
its own parser, so the netlist reader under test is not used.
"""

import random
import sys
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[2]
OUT    = Path(__file__).with_name("otp16_rc.spice")
CELLS  = ["efuse_bit", "wl_driver", "sl_driver", "bl_sense", "otp16"]
TOP    = "otp16"
BIT    = "efuse_bit"
SEED   = 16
PIECES = 3
POWER  = ("VDD", "VSS")
FUSE   = "sky130_fd_pr__res_generic_po"


def read_cells():
    cells = {}
    for name in CELLS:
        lines = []
        for raw in (ROOT / "cells" / f"{name}.spice").read_text().splitlines():
            if raw.startswith("+"):
                lines[-1] += " " + raw[1:]
            elif raw.strip() and not raw.startswith("*"):
                lines.append(raw)
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                current = words[1]
                cells[current] = (words[2:], [])
            elif words[0].lower() == ".ends":
                current = None
            else:
                cells[current][1].append(words)
    return cells


def flatten(cells, name, prefix, bound, devices, bits):
    for words in cells[name][1]:
        plain = [word for word in words if "=" not in word]
        params = [word for word in words if "=" in word]
        model = plain[-1]
        nodes = [bound.get(node) or ((prefix + node).lower() if prefix else node)
                 for node in plain[1:-1]]
        if model in cells:
            inner = (prefix + plain[0] + "_").lower()
            if model == BIT:
                bits.append(inner)
            flatten(cells, model, inner, dict(zip(cells[model][0], nodes)), devices, bits)
        else:
            devices.append([model, nodes, params])


def number(rng, low, high):
    return f"{rng.uniform(low, high):.6g}"


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else OUT
    rng = random.Random(SEED)
    cells = read_cells()
    ports = cells[TOP][0]
    devices, bits = [], []
    flatten(cells, TOP, "", {}, devices, bits)

    # device order and terminal order
    rng.shuffle(devices)
    for model, nodes, _ in devices:
        if rng.random() < 0.5:
            if "fet" in model:
                nodes[0], nodes[2] = nodes[2], nodes[0]
            else:
                nodes.reverse()

    # pieces of each net, one per terminal group
    terminals = {}
    for index, (_, nodes, _) in enumerate(devices):
        for pin, net in enumerate(nodes):
            terminals.setdefault(net, []).append((index, pin))
    wires, pieces, hubs = [], {}, {}
    for label, (net, places) in enumerate(terminals.items()):
        hub = f"{net}__label{label}xn0"
        count = min(PIECES, len(places))
        pieces[net] = [f"{net}__label{label}xt{piece}" for piece in range(count)]
        hubs[net] = hub
        rng.shuffle(places)
        for order, (index, pin) in enumerate(places):
            devices[index][1][pin] = pieces[net][order % count]
        # The program current flows in the supplies, SL and each FN, so their
        # pieces stay low-ohmic as in a real extraction.
        highest = 2 if net in POWER or net == "SL" or net.endswith("_fn") else 900
        wires.append((net, hub, number(rng, 0.05, 2)))
        wires += [(hub, piece, number(rng, 1 if highest > 2 else 0.05, highest))
                  for piece in pieces[net]]
        if count > 1:
            wires.append((pieces[net][0], pieces[net][-1], number(rng, 1, 900)))

    # coupling to ground, between nets, and to the fuse wells
    ground = pieces["VSS"] + [hubs["VSS"], "VSS"]
    caps = [(hubs[net], rng.choice(ground), number(rng, 1e-16, 5e-15))
            for net in terminals if net != "VSS"]
    names = [net for net in terminals if net != "VSS"]
    for _ in range(len(names)):
        first, second = rng.sample(names, 2)
        caps.append((rng.choice(pieces[first]), rng.choice(pieces[second]),
                     number(rng, 1e-18, 1e-15)))
    wells = []
    for index, prefix in enumerate(bits):
        well = f"well_{11 + 40 * index}_82_3_5"
        wells.append(well)
        caps.append((rng.choice(pieces["SL"]), well, number(rng, 1e-15, 3e-15)))
        caps.append((rng.choice(ground), well, number(rng, 5e-15, 9e-15)))
        caps.append((hubs[prefix + "fn"], well, number(rng, 1e-16, 9e-16)))

    # Heads come last, so every other line keeps its figures. The chain
    # holds about the 22.7 ohm that Magic gives a head of efuse_bit.
    label = len(terminals)
    for model, nodes, _ in devices:
        if model != FUSE:
            continue
        for pin, piece in enumerate(nodes):
            net = piece.split("__")[0]
            end, middle = f"{net}__label{label}xh0", f"{net}__label{label}xh1"
            label += 1
            nodes[pin] = end
            wires += [(end, middle, number(rng, 12, 16)), (middle, piece, number(rng, 6, 9))]

    lines = [f"* {TOP}, extracted form made from the schematic cells",
             f"* Generated by tests/cases/make_otp16_rc.py from cells/*.spice, seed {SEED}",
             "* Regenerate with: python3 tests/cases/make_otp16_rc.py",
             f".subckt {TOP} {' '.join(ports)}"]
    for index, (model, nodes, params) in enumerate(devices):
        if "fet" in model:
            width = float(next(param for param in params if param.startswith("w="))[2:])
            params = [f"ad={0.145 * width:g}", f"pd={width + 0.29:g}",
                      f"as={0.145 * width:g}", f"ps={width + 0.29:g}"] + params
        lines.append(" ".join([f"X{index}", *nodes, model, *params]))
    lines += [f"Rw{index} {a} {b} {value}" for index, (a, b, value) in enumerate(wires)]
    lines += [f"Cw{index} {a} {b} {value}" for index, (a, b, value) in enumerate(caps)]
    lines += [f"Rfloat{index} {well} 0 1e15" for index, well in enumerate(wells)]
    lines.append(f".ends {TOP}")
    out.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv)
