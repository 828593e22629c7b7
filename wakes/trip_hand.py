# ------------------------------------------------------------------
# trip_hand.py
# Hand calculation of the read trip
# ------------------------------------------------------------------
"""Read trip of otp16 at tt, 1.8 V and 27 C from square-law devices.

Every device of the read path is given a threshold V_t and a factor k
from two operating points of its own drawn fingers, at |V_GS| of 1.2 V
and 1.8 V with |V_DS| at the supply, by a straight line through
sqrt(I_D) against V_GS. A device then carries k/2 (V_GS - V_t)^2 in
saturation and k (V_GS - V_t - V_DS / 2) V_DS in triode, and the trip
is solved in two parts without simulating the stage or the macro.

The threshold stage gives V_M. The replica MPR, in triode with its
gate at VSS, and the diode MND give V_ND as the smaller root of a
quadratic. The restoring inverter switches at
V_inv = (V_tn + r (VDD - V_tp)) / (1 + r), with r = sqrt(k_p / k_n). The
sink MNS, just in triode, carries its current at V_GS = V_ND and
V_DS = V_inv, and V_M is the bit-line voltage at which the input PMOS
MPI, in saturation, carries the same current.

The cell branch then gives the trip. The load (MP0 in a normal read,
MP1 in a test read) carries k/2 (VDD - V_t)^2. MN2 and the SL NMOS are
in triode with their gates at VDD, so V_DS of MN2 and V_SL are each
the root of a quadratic, and R_trip = (V_FN - V_SL) / I_load.

The simplifications are these:

- Channel-length modulation is left out. Every k holds at full drain
  bias, while MPI and the loads sit well below it, so the load current
  and V_M read high.
- MN2 keeps the threshold of V_SB = 0, although its source sits a few
  hundred millivolts up, so its drop and the trip read a little low.
- The square law holds down to V_t. The inverter devices switch in
  moderate inversion, so V_inv is the least certain figure.
- VDD is the supply at the pin, without the drop of the read current on
  the 10 ohm routing.
- Only the selected cell, its load and the SL NMOS carry the bit-line
  current. MN0, the unselected cells and leakage are left out.

The sign-off reads trips at 1.62 and 1.98 V, and at 1.8 V only in the
mismatch draws of tt at -40 and 125 C, so it never runs tt, 1.8 V and
27 C. The trip bench is run there once on the schematic, and both the
hand figures and the sizing tool's are compared with it.
"""

import argparse
import math
import re
import sys
import traceback
from dataclasses import dataclass
from pathlib import Path

from wakes import bench, kit, lut, netlist, read, sizes
from wakes.values import CheckError, largest, local_setting, read_text

PROCESS   = "tt"
SUPPLY    = 1.8
TEMP      = 27.0
CELL      = "otp16"
NFET      = "sky130_fd_pr__nfet_g5v0d10v5"
PFET      = "sky130_fd_pr__pfet_g5v0d10v5"
FIT_GATES = (1.2, 1.8)
MODES     = {"normal": "mp0", "test": "mp1"}

# Each device by its terminals in the drawn cell: (cell, model, drain,
# gate, source, body).
DRAWN = {
    "mp0": ("bl_sense",  PFET, "BL", "GN",   "VDD", "VDD"),
    "mp1": ("bl_sense",  PFET, "BL", "GT",   "VDD", "VDD"),
    "mpr": ("bl_sense",  PFET, "ND", "GR",   "VDD", "VDD"),
    "mnd": ("bl_sense",  NFET, "ND", "ND",   "VSS", "VSS"),
    "mns": ("bl_sense",  NFET, "SO", "ND",   "VSS", "VSS"),
    "mpi": ("bl_sense",  PFET, "SO", "BL",   "VDD", "VDD"),
    "mpv": ("bl_sense",  PFET, "D",  "SO",   "VDD", "VDD"),
    "mnv": ("bl_sense",  NFET, "D",  "SO",   "VSS", "VSS"),
    "mn2": ("efuse_bit", NFET, "BL", "RWL",  "FN",  "VSS"),
    "mn":  ("sl_driver", NFET, "SL", "GATE", "VSS", "VSS"),
}

# Limits on figure over bench less 1, (hand, tool). On dbe0a18,
# `make check-trip-hand` gave hand errors of -1.78 % on V_M, -7.88 % on
# the normal trip and -6.52 % on the test trip. The tool is held to the
# trip limit of the agreement check. Test over normal trip is about 2,
# so a swap of the two modes is an error of +100 % or -50 %, as is a
# factor of 2, and both stay far outside every limit.
FIGURES = {
    "v_m_v":              ("V_M",         "V",    0.10, 0.05),
    "r_trip_normal_kohm": ("normal trip", "kohm", 0.15, 0.05),
    "r_trip_test_kohm":   ("test trip",   "kohm", 0.15, 0.05),
}

DEVICE = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\w+)\s+(.*)$",
                    re.MULTILINE | re.IGNORECASE)


def place():
    return f"{PROCESS} {SUPPLY:g} V {TEMP:g} C"


# ------------------------------------------------------------------
# Drawn sizes
# ------------------------------------------------------------------

def fingers(cell_dir, name):
    """(w, l) of each finger of one read-path device in its cell netlist."""
    cell, model, drain, gate, source, body = DRAWN[name]
    path = Path(cell_dir) / f"{cell}.spice"
    found = []
    for match in DEVICE.finditer(read_text(path)):
        nets = tuple(net.upper() for net in match.groups()[:4])
        if match.group(5).lower() != model or nets != (drain, gate, source, body):
            continue
        values = dict(re.findall(r"(\w+)\s*=\s*([0-9.eE+-]+)", match.group(6).lower()))
        if "m" in values or "nf" in values or "w" not in values or "l" not in values:
            raise CheckError(f"{path}: finger of {name} without plain w and l")
        found.append((float(values["w"]), float(values["l"])))
    if not found:
        raise CheckError(f"{path}: no {model} from {drain} to {source} with gate {gate} ({name})")
    return found


def drawn_devices(cell_dir):
    return {name: fingers(cell_dir, name) for name in DRAWN}


def sized_cells(sizes_path, cell_dir, devices):
    """The sizes file, if the netlists draw every read-path device as it gives it."""
    try:
        cells = sizes.load(sizes_path)
    except sizes.SizesError as error:
        raise CheckError(str(error)) from error
    for name, drawn in devices.items():
        cell = DRAWN[name][0]
        entry = cells.get(cell, {}).get(name)
        if entry is None:
            raise CheckError(f"{sizes_path}: no {cell} {name}")
        if sorted(drawn) != [(entry["w"], entry["l"])] * entry["fingers"]:
            raise CheckError(f"{cell_dir} does not draw {cell} {name} as {sizes_path} gives it "
                             f"({entry['fingers']} x {entry['w']:g}/{entry['l']:g} um); "
                             f"run make netlists")
    return cells


# ------------------------------------------------------------------
# Device figures
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Fit:
    threshold: float
    factor: float


def fit_deck(process, temp, supply, devices):
    lines = ["Read path devices at two gate voltages", kit.header(process), f".temp {temp:g}",
             f"Vsupply vdd 0 {supply:.6g}"]

    # gate sources
    for index, gate in enumerate(FIT_GATES):
        lines += [f"Vgn{index} gn{index} 0 {gate:.6g}", f"Vgp{index} gp{index} 0 {supply - gate:.6g}"]

    # one copy of every device at each gate voltage
    measures = []
    for name, drawn in devices.items():
        model = DRAWN[name][1]
        for index in range(len(FIT_GATES)):
            node = f"{name}_{index}"
            for finger, (w, l) in enumerate(drawn, 1):
                if model == PFET:
                    lines.append(f"X{node}_{finger} d{node} gp{index} vdd vdd {PFET} w={w:g} l={l:g}")
                else:
                    lines.append(f"X{node}_{finger} d{node} gn{index} 0 0 {NFET} w={w:g} l={l:g}")

            # drain ammeters, positive into the device
            if model == PFET:
                lines.append(f"V{node} d{node} 0 0")
                measures.append((f"m_{node}", f"i(v{node})"))
            else:
                lines.append(f"V{node} d{node} 0 {supply:.6g}")
                measures.append((f"m_{node}", f"-i(v{node})"))
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let {measure} = {expression}" for measure, expression in measures]
    lines += ["print " + " ".join(measure for measure, _ in measures), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def fit(name, currents):
    """Threshold and factor of the square law through two saturation points."""
    (gate_low, low), (gate_high, high) = zip(FIT_GATES, currents)
    if not 0 < low < high:
        raise CheckError(f"{name}: drain currents {low:.4g} A and {high:.4g} A at "
                         f"|V_GS| = {gate_low:g} V and {gate_high:g} V do not rise from zero")
    slope = (math.sqrt(high) - math.sqrt(low)) / (gate_high - gate_low)
    return Fit(gate_high - math.sqrt(high) / slope, 2 * slope ** 2)


def device_fits(process, temp, supply, devices, folder):
    """Fit of every read-path device from one run of single-device operating points."""
    deck = fit_deck(process, temp, supply, devices)
    expected = [f"m_{name}_{index}" for name in devices for index in range(len(FIT_GATES))]
    try:
        values = bench.run_ngspice(deck, Path(folder) / f"devices_{process}_{temp:g}", expected)
    except bench.BenchError as error:
        raise CheckError(f"device operating points failed at {process} {temp:g} C: {error}") from error
    return {name: fit(name, [values[f"m_{name}_{index}"] for index in range(len(FIT_GATES))])
            for name in devices}


def drain_current(device, vgs, vds):
    overdrive = vgs - device.threshold
    if overdrive <= 0:
        return 0.0
    if vds >= overdrive:
        return device.factor / 2 * overdrive ** 2
    return device.factor * (overdrive - vds / 2) * vds


# ------------------------------------------------------------------
# Threshold stage
# ------------------------------------------------------------------

def diode_voltage(replica, diode, vdd):
    """V_ND where the replica, gate at VSS, feeds the diode."""
    drive, diode_drive = vdd - replica.threshold, vdd - diode.threshold
    if drive <= 0 or diode_drive <= 0:
        raise CheckError("the replica or the diode is off at the supply")

    # V_SD of the replica, smaller root in triode, else saturation
    kr, kd = replica.factor, diode.factor
    middle = kr * drive + kd * diode_drive
    discriminant = middle ** 2 - (kr + kd) * kd * diode_drive ** 2
    if discriminant >= 0 and (middle - math.sqrt(discriminant)) / (kr + kd) <= drive:
        drop = (middle - math.sqrt(discriminant)) / (kr + kd)
    else:
        drop = diode_drive - drive * math.sqrt(kr / kd)
    return vdd - drop


def inverter_threshold(up, down, vdd):
    ratio = math.sqrt(up.factor / down.factor)
    vinv = (down.threshold + ratio * (vdd - up.threshold)) / (1 + ratio)
    if not down.threshold < vinv < vdd - up.threshold:
        raise CheckError(f"restoring inverter has no switching point at {vdd:g} V")
    return vinv


def switching_voltage(sink, vdd, vinv, device):
    """V_M at which the input PMOS carries `sink` with SO at V_inv."""
    if not sink > 0:
        raise CheckError("the sink carries no current at V_inv")
    drop = vdd - vinv
    overdrive = math.sqrt(2 * sink / device.factor)
    if drop < overdrive:
        overdrive = sink / (device.factor * drop) + drop / 2
    vm = vdd - device.threshold - overdrive
    if not 0 < vm < vdd:
        raise CheckError(f"input PMOS gives V_M = {vm:.3f} V, outside the supply")
    return vm


@dataclass(frozen=True)
class Stage:
    vnd: float
    vinv: float
    sink: float
    vm: float


def stage(fits, vdd):
    vnd = diode_voltage(fits["mpr"], fits["mnd"], vdd)
    vinv = inverter_threshold(fits["mpv"], fits["mnv"], vdd)
    sink = drain_current(fits["mns"], vnd, vinv)
    return Stage(vnd, vinv, sink, switching_voltage(sink, vdd, vinv, fits["mpi"]))


# ------------------------------------------------------------------
# Cell branch
# ------------------------------------------------------------------

def source_line(device, vdd, amps):
    """V_SL of the SL NMOS, gate at VDD, in triode."""
    drive = vdd - device.threshold
    if drive <= 0 or drive ** 2 < 2 * amps / device.factor:
        raise CheckError(f"SL NMOS cannot hold SL with {amps * 1e6:.1f} uA")
    return drive - math.sqrt(drive ** 2 - 2 * amps / device.factor)


def cell_drop(device, vdd, vm, amps):
    """V_DS of MN2, gate at VDD and drain at V_M, carrying `amps`."""
    drive = vdd - vm - device.threshold
    if drive >= 0:
        return -drive + math.sqrt(drive ** 2 + 2 * amps / device.factor)
    return vm - (vdd - device.threshold - math.sqrt(2 * amps / device.factor))


@dataclass(frozen=True)
class Branch:
    load: float
    vfn: float
    vsl: float
    ohms: float


def branch(fits, vdd, vm, mode):
    load = drain_current(fits[MODES[mode]], vdd, vdd - vm)
    if not load > 0:
        raise CheckError(f"{mode} read: the load carries no current")
    vsl = source_line(fits["mn"], vdd, load)
    vfn = vm - cell_drop(fits["mn2"], vdd, vm, load)
    if vfn <= vsl:
        raise CheckError(f"{mode} read: MN2 and the SL NMOS take all of V_M = {vm:.3f} V")
    return Branch(load, vfn, vsl, (vfn - vsl) / load)


def hand_trip(fits, vdd=SUPPLY):
    """Stage and the branch of each mode, and the compared figures."""
    threshold = stage(fits, vdd)
    branches = {mode: branch(fits, vdd, threshold.vm, mode) for mode in MODES}
    figures = {"v_m_v": threshold.vm,
               "r_trip_normal_kohm": branches["normal"].ohms / 1e3,
               "r_trip_test_kohm": branches["test"].ohms / 1e3}
    return threshold, branches, figures


# ------------------------------------------------------------------
# Tool and bench
# ------------------------------------------------------------------

def tool_figures(cells, lut_dir):
    try:
        table = lut.load(lut_dir, PROCESS, TEMP)
        path = read.read_path(cells)
        normal = read.trip(table, path, SUPPLY, "normal")
        test = read.trip(table, path, SUPPLY, "test")
    except (read.ReadError, lut.LutError, ValueError) as error:
        raise CheckError(f"tool trip at {place()} failed: {error}") from error
    return {"v_m_v": normal.vm, "r_trip_normal_kohm": normal.ohms / 1e3,
            "r_trip_test_kohm": test.ohms / 1e3}


def by_bit(figures):
    """{bit: {figure: value}} of the flat figures of the trip bench, bit 0 first."""
    groups = [{}]
    for name, value in figures:
        if name in groups[-1]:
            groups.append({})
        groups[-1][name] = value
    bits = list(bench.TRIP_BITS)
    if len(groups) != len(bits):
        raise CheckError(f"trip bench gave figures of {len(groups)} bits, not of bits {bits}")
    for bit, group in zip(bits, groups):
        missing = [name for name in FIGURES if name not in group]
        if missing:
            raise CheckError(f"trip bench gave no {', '.join(missing)} for bit {bit}")
    return dict(zip(bits, groups))


def bench_figures(cell_dir, folder):
    folder = Path(folder) / f"bench_{PROCESS}_{TEMP:g}"
    setting = local_setting(PROCESS, TEMP, SUPPLY, cell_dir, folder)
    try:
        figures = bench.trip_run(setting, CELL)
    except (bench.BenchError, netlist.NetlistError) as error:
        raise CheckError(f"trip bench at {place()} failed: {error}") from error
    return by_bit(figures)


# ------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------

@dataclass
class Result:
    devices: dict
    fits: dict
    stage: Stage
    branches: dict
    rows: list


def compare(cell_dir, sizes_path, lut_dir, folder):
    """Rows of (figure, bit, bench, hand, hand error, tool, tool error)."""
    devices = drawn_devices(cell_dir)
    cells = sized_cells(sizes_path, cell_dir, devices)

    # hand figures
    fits = device_fits(PROCESS, TEMP, SUPPLY, devices, folder)
    threshold, branches, hand = hand_trip(fits)

    # tool and bench
    tool = tool_figures(cells, lut_dir)
    measured = bench_figures(cell_dir, folder)

    rows = []
    for name in FIGURES:
        for bit, figures in measured.items():
            figure = figures[name]
            rows.append((name, bit, figure, hand[name], hand[name] / figure - 1,
                         tool[name], tool[name] / figure - 1))
    return Result(devices, fits, threshold, branches, rows)


def worst(rows, column):
    """{figure: row} with the largest error in `column` of each figure."""
    return {name: largest([row for row in rows if row[0] == name], column) for name in FIGURES}


def failures(rows):
    """(source, figure, row) of every largest error past its limit or not a number."""
    failed = []
    for source, column, limit in (("hand", 4, 2), ("tool", 6, 3)):
        for name, row in worst(rows, column).items():
            if not abs(row[column]) <= FIGURES[name][limit]:
                failed.append((source, name, row))
    return failed


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

def print_devices(devices, fits):
    print(f"{'device':8}{'fingers':>8}{'W/L (um)':>12}{'V_t (V)':>10}{'k (uA/V2)':>12}")
    for name, drawn in devices.items():
        w, l = drawn[0]
        print(f"{name:8}{len(drawn):8d}{f'{w:g}/{l:g}':>12}{fits[name].threshold:10.3f}"
              f"{fits[name].factor * 1e6:12.1f}")


def print_hand(threshold, branches):
    print(f"V_ND {threshold.vnd:.4f} V, V_inv {threshold.vinv:.4f} V, "
          f"I_sink {threshold.sink * 1e6:.2f} uA, V_M {threshold.vm:.4f} V")
    print(f"{'mode':8}{'I_load (uA)':>12}{'V_FN (V)':>10}{'V_SL (mV)':>11}{'R_trip (kohm)':>15}")
    for mode, result in branches.items():
        print(f"{mode:8}{result.load * 1e6:12.2f}{result.vfn:10.4f}{result.vsl * 1e3:11.2f}"
              f"{result.ohms / 1e3:15.3f}")


def print_rows(rows):
    print(f"{'figure':20}{'bit':>4}{'bench':>10}{'hand':>10}{'error':>9}{'tool':>10}{'error':>9}")
    for name, bit, figure, hand, hand_error, tool, tool_error in rows:
        label = f"{FIGURES[name][0]} ({FIGURES[name][1]})"
        print(f"{label:20}{bit:4d}{figure:10.4f}{hand:10.4f}{hand_error * 100:8.2f}%"
              f"{tool:10.4f}{tool_error * 100:8.2f}%")
    for source, column, limit in (("hand", 4, 2), ("tool", 6, 3)):
        for name, row in worst(rows, column).items():
            print(f"largest {source} error of {FIGURES[name][0]} {row[column] * 100:.2f} % "
                  f"at bit {row[1]}, limit {FIGURES[name][limit] * 100:.0f} %")


def report(args):
    try:
        result = compare(args.cells, args.sizes, args.lut, args.folder)
    except (CheckError, kit.KitError) as error:
        print(f"TRIP-HAND FAIL {error}")
        return False
    print_devices(result.devices, result.fits)
    print()
    print_hand(result.stage, result.branches)
    print()
    print_rows(result.rows)
    failed = failures(result.rows)
    if failed:
        print(f"TRIP-HAND FAIL at {place()}, past the limit: "
              + ", ".join(f"{source} {FIGURES[name][0]}" for source, name, _ in failed))
        return False
    print(f"TRIP-HAND PASS at {place()}, every figure within its limit")
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wakes.trip_hand")
    parser.add_argument("--cells", default="build/cells")
    parser.add_argument("--sizes", default="design/otp16_sizes.toml")
    parser.add_argument("--lut", default="build/lut")
    parser.add_argument("--folder", default="build/trip_hand")
    args = parser.parse_args(argv)

    # A crash in the tool or the bench must still end on a verdict line.
    try:
        passed = report(args)
    except Exception as error:
        traceback.print_exc()
        print(f"TRIP-HAND FAIL {type(error).__name__}: {error}")
        passed = False
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
