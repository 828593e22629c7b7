# ------------------------------------------------------------------
# program_hand.py
# Hand calculation of the program current
# ------------------------------------------------------------------
"""Program current as a series budget of the program path.

I = VPP / (R_route + R_fuse + R_MN1 + R_SL), with each transistor taken
as the on-resistance that a single-device operating point gives at
15 mA and a gate drive of VPP less the routing drop. The check
compares it with the sign-off program figures at the typical corner.

At 27 C, which the sign-off does not run, the program bench is run once
on the schematic and both the hand figure and the sizing tool's
prediction are compared with it.
"""

import argparse
import re
import sys
from pathlib import Path

from wakes import agree, bench, kit, lut, netlist, size, sizes
from wakes.values import (NUMBER, CheckError, largest, local_setting, read_text, row_conditions,
                          row_values)

# The budget reads 0.4 to 0.6 % high. The limit stays below the 4.6 %
# that separates 0 and 125 C at tt, so a swap of the two is caught.
TOLERANCE      = 0.025
TOOL_TOLERANCE = agree.PROGRAM_TOLERANCE
ROW            = "program_current"
CORNER         = "tt"
SPOT_TEMP      = 27.0
CELL           = "otp16"
R_ROUTE        = 10.0
R_FUSE         = 200.0
I_BIAS         = 15e-3
NFET           = "sky130_fd_pr__nfet_g5v0d10v5"
PFET           = "sky130_fd_pr__pfet_g5v0d10v5"
SIZED          = {"program": ("efuse_bit", "mn1"), "source": ("sl_driver", "mp")}
DEVICE = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\w+)\s+(.*)$",
                    re.MULTILINE | re.IGNORECASE)


# ------------------------------------------------------------------
# Drawn sizes
# ------------------------------------------------------------------

def fingers(path, model, drain, gate):
    """(w, l) of each finger of `model` whose gate is `gate` and one diffusion `drain`."""
    found = []
    for match in DEVICE.finditer(read_text(path)):
        first, gate_net, second, _, name, params = match.groups()
        if name.lower() != model or gate_net.upper() != gate \
                or drain not in (first.upper(), second.upper()):
            continue
        values = dict(re.findall(r"(\w+)\s*=\s*([0-9.eE+-]+)", params.lower()))
        if "m" in values or "nf" in values or "w" not in values or "l" not in values:
            raise CheckError(f"{path}: finger of {model} without plain w and l")
        found.append((float(values["w"]), float(values["l"])))
    if not found:
        raise CheckError(f"{path}: no {model} with gate {gate} on {drain}")
    return found


def path_devices(cell_dir):
    cell_dir = Path(cell_dir)
    return {
        "program": fingers(cell_dir / "efuse_bit.spice", NFET, "FN", "WWL"),
        "source": fingers(cell_dir / "sl_driver.spice", PFET, "SL", "GATE"),
    }


# ------------------------------------------------------------------
# Device operating points
# ------------------------------------------------------------------

def device_deck(process, temp, vgs, devices):
    lines = ["Program path devices at 15 mA", kit.header(process), f".temp {temp:g}",
             f"Vgate g 0 {vgs:.6g}", f"Vsource s 0 {vgs:.6g}"]
    for index, (w, l) in enumerate(devices["program"]):
        lines.append(f"XMN{index} dn g 0 0 {NFET} w={w:g} l={l:g}")
    for index, (w, l) in enumerate(devices["source"]):
        lines.append(f"XMP{index} dp 0 s s {PFET} w={w:g} l={l:g}")
    lines += [f"Iprogram 0 dn {I_BIAS:g}", f"Isource dp 0 {I_BIAS:g}",
              ".control", "set num_threads=1", "op",
              "let m_program = v(dn)", "let m_source = v(s) - v(dp)",
              "print m_program m_source", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def device_drops(process, temp, vgs, devices, folder):
    """V_DS of MN1 and V_SD of the SL PMOS at 15 mA."""
    deck = device_deck(process, temp, vgs, devices)
    run_folder = Path(folder) / f"devices_{process}_{temp:g}"
    try:
        drops = bench.run_ngspice(deck, run_folder, ["m_program", "m_source"])
    except bench.BenchError as error:
        raise CheckError(f"device operating point failed at {process} {temp:g} C: {error}") from error
    return drops["m_program"], drops["m_source"]


def hand_current(vpp, drop_program, drop_source):
    """Series budget with each transistor as its resistance at 15 mA."""
    total = R_ROUTE + R_FUSE + (drop_program + drop_source) / I_BIAS
    return vpp / total


# ------------------------------------------------------------------
# Sign-off figures
# ------------------------------------------------------------------

def spec_points(limits):
    process, vdd, temps = row_conditions(limits, ROW, CORNER)
    if len(vdd) != 1 or process not in kit.PROCESSES:
        raise CheckError(f"{limits}: row {ROW} needs one program supply and a known "
                         f"process at {CORNER}")
    return process, vdd[0], temps


def bench_values(values_csv, vpp):
    """Every program_current value at the typical corner, by temperature."""
    figures = {}
    place = rf"(\w+) temp=({NUMBER}) vdd=({NUMBER})"
    for (corner, temp, vdd), value in row_values(values_csv, ROW, place):
        if corner != CORNER:
            continue
        if float(vdd) != vpp:
            raise CheckError(f"{values_csv}: {ROW} at {vdd} V, not at the program supply {vpp:g} V")
        figures.setdefault(float(temp), []).append(value)
    return figures


def compare(values_csv, limits, cell_dir, folder):
    """Rows of (temp, bench, hand, error), one for each bench value."""
    process, vpp, temps = spec_points(limits)
    figures = bench_values(values_csv, vpp)
    missing = [temp for temp in temps if temp not in figures]
    if missing:
        raise CheckError(f"{values_csv}: no {ROW} value at {CORNER} {missing} C")
    extra = sorted(set(figures) - set(temps))
    if extra:
        raise CheckError(f"{values_csv}: {ROW} at {CORNER} {extra} C, which the limits do not name")
    devices = path_devices(cell_dir)
    vgs = vpp - R_ROUTE * I_BIAS
    rows = []
    for temp in temps:
        drop_program, drop_source = device_drops(process, temp, vgs, devices, folder)
        hand = hand_current(vpp, drop_program, drop_source) * 1e3
        for figure in figures[temp]:
            rows.append((temp, figure, hand, figure / hand - 1))
    return rows


# ------------------------------------------------------------------
# Bench, hand and tool at 27 C
# ------------------------------------------------------------------

def sized_cells(sizes_path, cell_dir, devices):
    """The sizes file, if the netlists draw its MN1 and SL PMOS."""
    try:
        cells = sizes.load(sizes_path)
    except sizes.SizesError as error:
        raise CheckError(str(error)) from error
    for name, (cell, device) in SIZED.items():
        entry = cells[cell][device]
        if sorted(devices[name]) != [(entry["w"], entry["l"])] * entry["fingers"]:
            raise CheckError(f"{cell_dir} does not draw {cell} {device} as {sizes_path} gives it "
                             f"({entry['fingers']} x {entry['w']:g}/{entry['l']:g} um); "
                             f"run make netlists")
    return cells


def tool_current(cells, process, vpp, lut_dir):
    """Program current of the schematic, without fuse heads, from the lookup tables."""
    condition = size.Condition(CORNER, process, "typical", vpp, SPOT_TEMP)
    try:
        table = lut.load(lut_dir, process, SPOT_TEMP)
        rows = size.predictions(cells, [condition], {(process, SPOT_TEMP): table})
    except (lut.LutError, size.SizeError, ValueError) as error:
        raise CheckError(f"tool prediction at {CORNER} {SPOT_TEMP:g} C failed: {error}") from error
    return rows[0]["schematic"]


def bench_currents(process, vpp, cell_dir, folder):
    """(bit, i_fuse_ma) of each programmed bit from one run of the program bench."""
    folder = Path(folder) / f"bench_{process}_{SPOT_TEMP:g}"
    setting = local_setting(process, SPOT_TEMP, vpp, cell_dir, folder)

    # The program transient alone gives the fuse currents.
    try:
        deck, expected = bench.program_deck(setting, CELL)
        currents = bench.program_currents(bench.run_ngspice(deck, folder, expected))
    except (bench.BenchError, netlist.NetlistError) as error:
        raise CheckError(f"program bench at {CORNER} {vpp:g} V {SPOT_TEMP:g} C failed: "
                         f"{error}") from error
    bits = [bit for bit, _ in bench.PROGRAM_ACCESSES]
    if len(currents) != len(bits):
        raise CheckError(f"program bench gave {len(currents)} fuse currents for bits {bits}")
    return [(bit, current * 1e3) for bit, current in zip(bits, currents)]


def compare_spot(limits, cell_dir, sizes_path, lut_dir, folder):
    """Supply and rows of (bit, bench, hand, hand error, tool, tool error) at 27 C.

    Each error is that of the figure against the bench, as the sizing tool
    states its agreement.
    """
    process, vpp, _ = spec_points(limits)
    devices = path_devices(cell_dir)
    cells = sized_cells(sizes_path, cell_dir, devices)
    tool = tool_current(cells, process, vpp, lut_dir) * 1e3
    drop_program, drop_source = device_drops(process, SPOT_TEMP, vpp - R_ROUTE * I_BIAS,
                                             devices, folder)
    hand = hand_current(vpp, drop_program, drop_source) * 1e3
    rows = []
    for bit, figure in bench_currents(process, vpp, cell_dir, folder):
        rows.append((bit, figure, hand, hand / figure - 1, tool, tool / figure - 1))
    return vpp, rows


# ------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------

def verdict(passed):
    return "PASS" if passed else "FAIL"


def signoff_report(args):
    try:
        rows = compare(args.values, args.limits, args.cells, args.folder)
    except (CheckError, kit.KitError) as error:
        print(f"PROGRAM-HAND FAIL {error}")
        return False
    print(f"{'corner':8}{'temp':>8}{'bench':>10}{'hand':>10}{'error':>9}")
    for temp, figure, hand, error in rows:
        print(f"{CORNER:8}{temp:8.0f}{figure:10.3f}{hand:10.3f}{error * 100:8.2f}%")
    worst = largest(rows, 3)
    passed = abs(worst[3]) <= TOLERANCE
    print(f"PROGRAM-HAND {verdict(passed)} largest error {worst[3] * 100:.2f} % at {CORNER} "
          f"{worst[0]:.0f} C, limit {TOLERANCE * 100:.1f} %")
    return passed


def spot_report(args):
    try:
        vpp, rows = compare_spot(args.limits, args.cells, args.sizes, args.lut, args.folder)
    except (CheckError, kit.KitError) as error:
        print(f"PROGRAM-HAND FAIL {error}")
        return False
    print(f"{'corner':8}{'temp':>8}{'bit':>5}{'bench':>10}{'hand':>10}{'error':>9}"
          f"{'tool':>10}{'error':>9}")
    for bit, figure, hand, hand_error, tool, tool_error in rows:
        print(f"{CORNER:8}{SPOT_TEMP:8.0f}{bit:5d}{figure:10.3f}{hand:10.3f}{hand_error * 100:8.2f}%"
              f"{tool:10.3f}{tool_error * 100:8.2f}%")
    hand_worst, tool_worst = largest(rows, 3), largest(rows, 5)
    passed = abs(hand_worst[3]) <= TOLERANCE and abs(tool_worst[5]) <= TOOL_TOLERANCE
    print(f"PROGRAM-HAND {verdict(passed)} at {CORNER} {vpp:g} V {SPOT_TEMP:.0f} C, "
          f"largest hand error {hand_worst[3] * 100:.2f} % at bit {hand_worst[0]} "
          f"(limit {TOLERANCE * 100:.1f} %), largest tool error {tool_worst[5] * 100:.2f} % "
          f"at bit {tool_worst[0]} (limit {TOOL_TOLERANCE * 100:.1f} %)")
    return passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wakes.program_hand")
    parser.add_argument("values", help="spec/values.csv of a sign-off run")
    parser.add_argument("--limits", default="signoff/otp16.limits.toml")
    parser.add_argument("--cells", default="build/cells")
    parser.add_argument("--sizes", default="design/otp16_sizes.toml")
    parser.add_argument("--lut", default="build/lut")
    parser.add_argument("--folder", default="build/hand")
    args = parser.parse_args(argv)

    signoff = signoff_report(args)
    print()
    spot = spot_report(args)
    return 0 if signoff and spot else 1


if __name__ == "__main__":
    sys.exit(main())
