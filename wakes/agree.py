# ------------------------------------------------------------------
# agree.py
# Tool predictions against simulation of the schematic
# ------------------------------------------------------------------
"""The tool's program current, trips and read current beside a second
simulation of the schematic at every corner (`--simulate`), and beside
the figures of a sign-off run (`--values` and `--report`).

The trips are held to 5 %, a third of the 15 % that the acceptance of
the tool allows, because the sizing keeps only a 10 % margin inside the
trip window for the tool's error and for draws beyond three sigma.
"""

import argparse
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from wakes import bench, kit, lut, netlist, read, size, sizes
from wakes.values import (NUMBER, CheckError, largest, local_setting, numbers, read_limits,
                          read_text, row_values)

PROGRAM_TOLERANCE = 0.10
TRIP_TOLERANCE    = 0.05
LEVEL_TOLERANCE   = 0.005
READ_TOLERANCE    = 0.10
CELL              = "otp16"
PROGRAM_VDD       = 5.0

# The second simulation runs where the sign-off does not, so it repeats
# no sign-off run: reads at the middle supply and 0 C, programs at 27 C.
READ_SUPPLY  = 1.8
READ_TEMP    = 0.0
PROGRAM_TEMP = 27.0

# Bit 0 alone: on the schematic every bit reads the same, and the
# sign-off reads bits 0 and 15.
TRIP_BITS = (0,)

# Figure, sign-off row, limit class and the key of the tool's prediction.
READ_FIGURES = [("normal trip", size.TRIP_ROW, "trip", "normal"),
                ("trip ratio", size.RATIO_ROW, "trip", "ratio"),
                ("read current", size.READ_ROW, "read", "read")]
SIMULATED = [("normal trip", "normal", "trip", "r_trip_normal_kohm"),
             ("test trip", "test", "trip", "r_trip_test_kohm"),
             ("trip ratio", "ratio", "trip", "trip_ratio"),
             ("V_M", "vm", "level", "v_m_v"),
             ("read current", "read", "read", "i_read_ua")]
LIMITS = {"trip": TRIP_TOLERANCE, "level": LEVEL_TOLERANCE, "program": PROGRAM_TOLERANCE,
          "read": READ_TOLERANCE}
PLACE = rf"(\w+) temp=({NUMBER}) vdd=({NUMBER})"
WORST_PLACE = re.compile(rf" at (\w+) temp=({NUMBER}) vdd=({NUMBER});")


@dataclass(frozen=True)
class Pair:
    figure: str
    kind: str
    where: str
    bench: float
    tool: float

    @property
    def error(self):
        """Relative error, or the difference in V for a bit-line level."""
        if not math.isfinite(self.bench) or not math.isfinite(self.tool):
            return math.nan
        if self.kind == "level":
            return self.tool - self.bench
        if not self.bench:
            return math.nan
        return self.tool / self.bench - 1

    def shown(self):
        if self.kind == "level":
            return f"{self.error * 1e3:8.2f} mV"
        return f"{self.error * 100:8.2f} %"

    @property
    def passed(self):
        return abs(self.error) <= LIMITS[self.kind]


# ------------------------------------------------------------------
# Tool
# ------------------------------------------------------------------

class Tool:
    """The tool's figures for the sizes file, one table per process and temperature."""

    def __init__(self, sizes_path, lut_folder, kit_name=kit.KIT):
        try:
            self.cells = sizes.load(sizes_path)
        except sizes.SizesError as error:
            raise CheckError(str(error)) from error
        self.path = read.read_path(self.cells)
        self.lut_folder = lut_folder
        self.kit_name = kit_name
        self.tables = {}

    def table(self, process, temp):
        if (process, temp) not in self.tables:
            self.tables[process, temp] = lut.load(self.lut_folder, process, temp)
        return self.tables[process, temp]

    def program(self, corner, process, res, temp):
        """Program current of the schematic, without fuse heads, in mA."""
        condition = size.Condition(corner, process, res, PROGRAM_VDD, temp)
        rows = size.predictions(self.cells, [condition], {(process, temp): self.table(process, temp)})
        return rows[0]["schematic"] * 1e3

    def read(self, corner, process, res, vdd, temp):
        """Trips in kohm, ratio and read current in uA at one condition."""
        condition = size.ReadCondition(corner, process, res, vdd, temp)
        table = self.table(process, temp)
        found = read.trips(table, self.path, vdd)
        current = read.read_current(table, self.path, vdd,
                                    size.fuse_ohms(self.cells, condition, self.kit_name))
        return {"normal": found["normal"].ohms / 1e3, "test": found["test"].ohms / 1e3,
                "ratio": found["test"].ohms / found["normal"].ohms, "read": current.fuse * 1e6,
                "vm": found["normal"].vm}


# ------------------------------------------------------------------
# Second simulation
# ------------------------------------------------------------------

def corners(limits):
    """(name, process, res, cap, vdd, temp) of every corner of the limits."""
    found = []
    for corner in read_limits(limits).get("corner", []):
        try:
            found.append((corner["name"], corner["process"], corner.get("res", "typical"),
                          corner.get("cap", "typical"), float(corner["vdd"]), float(corner["temp"])))
        except (KeyError, TypeError, ValueError) as error:
            raise CheckError(f"{limits}: corner {corner.get('name')} has no supply or "
                             f"temperature") from error
    if not found:
        raise CheckError(f"{limits}: no corners")
    return found


def figures_of(pairs, names, what):
    """Values of each figure name in a bench's (name, value) list, in order."""
    found = {name: [value for key, value in pairs if key == name] for name in names}
    missing = [name for name, values in found.items() if not values]
    if missing:
        raise CheckError(f"{what} printed no {missing[0]}")
    return found


def simulate_corner(corner, cell_dir, folder):
    """Trip and program bench figures at one corner."""
    name, process, res, cap, _, _ = corner
    try:
        trip = bench.trip_run(local_setting(process, READ_TEMP, READ_SUPPLY, cell_dir,
                                            Path(folder) / name / "trip", res, cap), CELL,
                              bits=TRIP_BITS)
        program = bench.program_run(local_setting(process, PROGRAM_TEMP, PROGRAM_VDD, cell_dir,
                                                  Path(folder) / name / "program", res, cap), CELL)
    except (bench.BenchError, netlist.NetlistError, kit.KitError, OSError) as error:
        raise CheckError(f"bench at {name} failed: {error}") from error
    return (figures_of(trip, ["r_trip_normal_kohm", "r_trip_test_kohm", "trip_ratio", "i_read_ua",
                              "v_m_v"], f"trip bench at {name}"),
            figures_of(program, ["i_fuse_ma"], f"program bench at {name}"))


def corner_pairs(tool, corner, trip, program):
    name, process, res, _, _, _ = corner
    predicted = tool.read(name, process, res, READ_SUPPLY, READ_TEMP)
    pairs = []
    for figure, key, kind, bench_name in SIMULATED:
        pairs += bit_pairs(figure, kind, f"{name} {READ_SUPPLY:g} V {READ_TEMP:g} C",
                           TRIP_BITS, trip[bench_name], predicted[key])
    program_bits = [bit for bit, _ in bench.PROGRAM_ACCESSES]
    pairs += bit_pairs("program current", "program", f"{name} {PROGRAM_VDD:g} V {PROGRAM_TEMP:g} C",
                       program_bits, program["i_fuse_ma"],
                       tool.program(name, process, res, PROGRAM_TEMP))
    return pairs


def simulated_pairs(tool, limits, cell_dir, folder, jobs):
    """Pairs of every figure of both benches at every corner, in the order of the corners.

    Once a corner holds a pair past its limit, the corners not yet started
    are dropped, because the check has failed.
    """
    points = corners(limits)
    found = {}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {pool.submit(simulate_corner, corner, cell_dir, folder): corner for corner in points}
        for future in as_completed(futures):
            corner = futures[future]
            found[corner] = corner_pairs(tool, corner, *future.result())
            if not all(pair.passed for pair in found[corner]):
                for other in futures:
                    other.cancel()
                break
    return [pair for corner in points if corner in found for pair in found[corner]]


def bit_pairs(figure, kind, where, bits, values, tool):
    if len(values) != len(bits):
        raise CheckError(f"{figure} at {where}: {len(values)} values for bits {list(bits)}")
    return [Pair(figure, kind, f"{where} bit {bit}", value, tool) for bit, value in zip(bits, values)]


# ------------------------------------------------------------------
# Sign-off figures
# ------------------------------------------------------------------

def expected_places(limits, row):
    """(corner, temp, vdd) of every condition that a row is run at."""
    spec = read_limits(limits)
    rows = [entry for entry in spec.get("spec", []) if entry.get("name") == row]
    if len(rows) != 1:
        raise CheckError(f"{limits}: no single row {row}")
    at = rows[0].get("at", {})
    supplies = numbers(at.get("vdd", []), f"{limits}: vdd of {row}")
    temps = numbers(at.get("temp", []), f"{limits}: temp of {row}")
    return {(corner[0], temp, vdd) for corner in corners(limits) for vdd in supplies for temp in temps}


def signoff_values(values_csv, limits, row):
    """{(corner, temp, vdd): [values]} of one row, every condition of the limits present.

    After extraction the benches see the fuse heads and the wiring, which
    the schematic prediction leaves out, so other netlists are refused.
    """
    found = {}
    for (corner, temp, vdd), value in row_values(values_csv, row, PLACE, netlist="schematic"):
        found.setdefault((corner, float(temp), float(vdd)), []).append(value)
    expected = expected_places(limits, row)
    extra = sorted(set(found) - expected)
    if extra:
        raise CheckError(f"{values_csv}: {row} at {extra[0]}, which the limits do not name")
    missing = sorted(expected - set(found))
    if missing:
        corner, temp, vdd = missing[0]
        raise CheckError(f"{values_csv}: no {row} value at {corner} {temp:g} C {vdd:g} V")
    return found


def signoff_pairs(tool, values_csv, limits):
    """Pairs of every schematic value of the program, trip, ratio and read rows."""
    processes = {corner[0]: corner for corner in corners(limits)}
    pairs = []
    for (corner, temp, vdd), values in sorted(signoff_values(values_csv, limits, size.ROW).items()):
        _, process, res, _, _, _ = processes[corner]
        current = tool.program(corner, process, res, temp)
        pairs += [Pair("program current", "program", f"{corner} {vdd:g} V {temp:g} C", value,
                       current) for value in values]
    for figure, row, kind, key in READ_FIGURES:
        for (corner, temp, vdd), values in sorted(signoff_values(values_csv, limits, row).items()):
            _, process, res, _, _, _ = processes[corner]
            predicted = tool.read(corner, process, res, vdd, temp)[key]
            pairs += [Pair(figure, kind, f"{corner} {vdd:g} V {temp:g} C", value, predicted)
                      for value in values]
    return pairs


def report_pairs(tool, report_json, limits):
    """The bounding figure of each row in report.json beside the tool at the place it names."""
    try:
        report = json.loads(read_text(report_json))
        items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
        figures = report["figures"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise CheckError(f"{report_json}: not a sign-off report with spec items ({error})") from error
    processes = {corner[0]: corner for corner in corners(limits)}
    rows = [("program current", size.ROW, "program", None)] + \
        [(figure, row, kind, key) for figure, row, kind, key in READ_FIGURES]
    pairs = []
    for figure, row, kind, key in rows:
        name = f"{row}/schematic"
        figure_key = f"spec.{row}.schematic"
        if name not in items or figure_key not in figures:
            raise CheckError(f"{report_json}: no {name} item or figure")
        found = WORST_PLACE.search(items[name].get("text", ""))
        value = figures[figure_key]
        if not found or isinstance(value, bool) or not isinstance(value, (int, float)):
            raise CheckError(f"{report_json}: {name} names no place or no figure")
        corner, temp, vdd = found.group(1), float(found.group(2)), float(found.group(3))
        if corner not in processes:
            raise CheckError(f"{report_json}: {name} at corner {corner}, which the limits do not name")
        _, process, res, _, _, _ = processes[corner]
        if kind == "program":
            predicted = tool.program(corner, process, res, temp)
        else:
            predicted = tool.read(corner, process, res, vdd, temp)[key]
        pairs.append(Pair(f"{figure} (report)", kind, f"{corner} {vdd:g} V {temp:g} C", float(value),
                          predicted))
    return pairs


# ------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------

def verdicts(pairs):
    """(kind, worst pair, limit, passed) for each limit class present."""
    found = []
    for kind, limit in LIMITS.items():
        chosen = [(pair, pair.error) for pair in pairs if pair.kind == kind]
        if not chosen:
            continue
        worst, _ = largest(chosen, 1)
        found.append((kind, worst, limit, worst.passed))
    return found


def print_pairs(pairs, title):
    print(title)
    print(f"{'figure':26}{'where':28}{'bench':>11}{'tool':>11}{'error':>11}")
    for pair in pairs:
        print(f"{pair.figure:26}{pair.where:28}{pair.bench:11.4g}{pair.tool:11.4g} {pair.shown()}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wakes agree",
                                     description="Compare the tool's predictions with simulation.")
    parser.add_argument("--simulate", metavar="FOLDER",
                        help="run the trip and program benches at every corner in FOLDER")
    parser.add_argument("--values", help="spec/values.csv of a sign-off run")
    parser.add_argument("--report", help="report.json of the same sign-off run")
    parser.add_argument("--cells", default="build/cells")
    parser.add_argument("--sizes", default="design/otp16_sizes.toml")
    parser.add_argument("--lut", default="build/lut")
    parser.add_argument("--limits", default="signoff/otp16.limits.toml")
    parser.add_argument("--jobs", type=int, default=None)
    args = parser.parse_args(argv)
    if not args.simulate and not args.values:
        parser.error("give --simulate, --values or both")
    if bool(args.values) != bool(args.report):
        parser.error("--values and --report name the same sign-off run, so both are given")

    pairs = []
    try:
        tool = Tool(args.sizes, args.lut)
        if args.simulate:
            found = simulated_pairs(tool, args.limits, args.cells, args.simulate,
                                    args.jobs or len(os.sched_getaffinity(0)))
            print_pairs(found, "Second simulation of the schematic at each corner")
            pairs += found
        if args.values:
            found = signoff_pairs(tool, args.values, args.limits)
            found += report_pairs(tool, args.report, args.limits)
            print_pairs(found, f"Sign-off figures of {args.values} and {args.report}")
            pairs += found
    except (CheckError, size.SizeError, lut.LutError, kit.KitError, read.ReadError) as error:
        print(f"AGREE FAIL {error}")
        return 1
    passed = True
    for kind, worst, limit, met in verdicts(pairs):
        passed = passed and met
        bound = f"{limit * 1e3:g} mV" if kind == "level" else f"{limit * 100:g} %"
        print(f"AGREE {'PASS' if met else 'FAIL'} {kind}, largest error {worst.shown().strip()} "
              f"({worst.figure} at {worst.where}), limit {bound}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
