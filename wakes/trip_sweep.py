# ------------------------------------------------------------------
# trip_sweep.py
# Second simulation of the trip bench figures
# ------------------------------------------------------------------
"""Trip, bit-line switching voltage and read current by other means.

The trip and V_M come from a plain DC sweep of the bit 0 fuse in one
batch run, read where OUTPUT crosses half the supply, instead of the
bisection of the trip bench. The read current is the current of MP0
alone at full gate drive with the supply across it, because in a normal
read of an unblown cell MP0 is the only source of the bit-line current
and the bit line sits within a few tens of millivolts of VSS. The check
compares them at the typical corner with the figures that the sign-off
recorded there: the trip, ratio and read-current rows of spec/values.csv,
and V_M from the log of the same trip run, because no row holds it.
"""

import argparse
import re
import sys
from pathlib import Path

from wakes import bench, kit, netlist
from wakes.values import NUMBER, CheckError, local_setting, read_text, row_conditions, row_values

CORNER = "tt"
TEMP = 27.0
BIT = 0
CELL = "otp16"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"

# The sweep runs over 0.4 to 2.5 times the recorded trip in steps of 1 %,
# so a trip off by a factor of 2 still falls inside it.
SWEEP_LOW = 0.4
SWEEP_HIGH = 2.5
SWEEP_STEP = 0.01

# Limits on recorded over second less 1. The bench brackets each trip to
# 1 %, and MP0 alone sees the whole supply where the cell leaves it a
# few tens of millivolts less.
FIGURES = {"r_trip_normal_kohm": 0.02, "trip_ratio": 0.03, "v_m_v": 0.03, "i_read_ua": 0.05}
ROWS = {"r_trip_normal_kohm": "trip_normal", "trip_ratio": "trip_ratio", "i_read_ua": "read_current"}


# ------------------------------------------------------------------
# Drawn sizes
# ------------------------------------------------------------------

def load_size(cell_dir, name="XMP0"):
    """(w, l) of a load in bl_sense, the strong one by default."""
    text = read_text(Path(cell_dir) / "bl_sense.spice")
    match = re.search(rf"^{name}\s+BL\s+\S+\s+VDD\s+VDD\s+{PFET}\s+w=({NUMBER})\s+l=({NUMBER})\s*$",
                      text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise CheckError(f"{cell_dir}/bl_sense.spice: no {name} from VDD to BL with plain w and l")
    return float(match.group(1)), float(match.group(2))


# ------------------------------------------------------------------
# Second simulation
# ------------------------------------------------------------------

def sweep_deck(header, flat, ports, vdd, guess_ohms, load):
    """DC sweep of the fuse of bit 0 around guess_ohms, with load the enabled load pin."""
    sources = []
    for port in ports:
        if port in ("vdd", "vss", "output"):
            continue
        level = vdd if port in (f"werp{BIT}", "wlen_rd", load) else 0
        sources.append(f"V{port:<8} {port:<8} 0 {level!r}")
    low, high, step = (factor * guess_ohms for factor in (SWEEP_LOW, SWEEP_HIGH, SWEEP_STEP))
    half = f"{vdd / 2!r}"
    lines = ["Trip by a DC sweep of the selected fuse", header, f".include {flat}",
             f"Vsupply vpp 0 {vdd!r}", f"Rroute vpp vdd {bench.ROUTE_OHMS:g}",
             "Xdut " + " ".join({"vss": "0"}.get(port, port) for port in ports) + f" {CELL}",
             *sources, ".control",
             f"dc r.xdut.rfuse{BIT} {low:.6g} {high:.6g} {step:.6g}",
             f"meas dc m_rise when v(output)={half} rise=1",
             f"meas dc m_level find v(xdut.bl) when v(output)={half} rise=1",
             "let m_start = v(output)[0]", "let m_end = v(output)[length(v(output)) - 1]",
             "print m_start m_end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def device_deck(header, vdd, size):
    width, length = size
    lines = ["Strong load at full gate drive", header, f"Vsupply vpp 0 {vdd!r}",
             f"Rroute vpp vdd {bench.ROUTE_OHMS:g}",
             "Vbl bl 0 0", f"XMP0 bl 0 vdd vdd {PFET} w={width:g} l={length:g}",
             ".control", "op", "let m_load = i(vbl)", "print m_load", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(header, flat, ports, vdd, guess_ohms, load, folder):
    """(trip, V_M) where OUTPUT first rises through half the supply."""
    deck = sweep_deck(header, flat, ports, vdd, guess_ohms, load)
    try:
        values = bench.run_ngspice(deck, folder, ["m_rise", "m_level", "m_start", "m_end"])
    except bench.BenchError as error:
        raise CheckError(f"sweep with {load} failed: {error}") from error
    if not (values["m_start"] < vdd / 2 < values["m_end"]):
        raise CheckError(f"sweep with {load}: OUTPUT goes from {values['m_start']:.3g} V "
                         f"to {values['m_end']:.3g} V, not from low to high")
    return values["m_rise"], values["m_level"]


def read_point(limits):
    """Process and supply of the compared point: the typical corner at 27 C and
    the highest supply of the normal-trip row."""
    process, supplies, temps = row_conditions(limits, "trip_normal", CORNER)
    if TEMP not in temps or process not in kit.PROCESSES:
        raise CheckError(f"{limits}: trip_normal is not run at {TEMP:g} C, or {CORNER} "
                         f"has no known process")
    return process, max(supplies)


def recorded(values_csv, runs, vdd):
    """Figures of the sign-off at the compared point, each name with every value."""
    place = rf"(\w+) temp=({NUMBER}) vdd=({NUMBER})"
    figures = {}
    for name, row in ROWS.items():
        values = [value for (corner, temp, supply), value
                  in row_values(values_csv, row, place, "schematic")
                  if corner == CORNER and float(temp) == TEMP and float(supply) == vdd]
        if not values:
            raise CheckError(f"{values_csv}: no {row} value at {CORNER} {TEMP:g} C {vdd:g} V")
        figures[name] = values

    log = Path(runs) / f"{CORNER}_temp_{TEMP:g}_vdd_{vdd:g}" / "command.log"
    lines = [line.strip() for line in read_text(log).splitlines() if line.startswith("v_m_v")]
    levels = [re.fullmatch(rf"v_m_v = ({NUMBER}(?:[eE][-+]?\d+)?)", line) for line in lines]
    if not lines or not all(levels):
        raise CheckError(f"{log}: the trip run printed no readable v_m_v")
    figures["v_m_v"] = [float(level.group(1)) for level in levels]
    return figures


def compare(values_csv, limits, cell_dir, folder, runs):
    """Rows of (figure, recorded, second, error) at the compared point, one for
    each recorded value."""
    process, vdd = read_point(limits)
    first = recorded(values_csv, runs, vdd)
    folder = Path(folder)
    setting = local_setting(process, TEMP, vdd, cell_dir, folder)
    header, cells = setting.header, setting.netlist

    try:
        macro = netlist.read(cells, CELL)
        flat = folder / "swept_once.spice"
        netlist.write(macro, flat, {BIT: 1e3})
    except netlist.NetlistError as error:
        raise CheckError(f"flat copy of {CELL} failed: {error}") from error

    # The test-read sweep is centred by the drawn load ratio, not by the
    # recorded one, so a recorded ratio of the wrong sense still meets it.
    text = header.read_text()
    guess = first["r_trip_normal_kohm"][0] * 1e3
    load_ratio = load_size(cell_dir)[0] / load_size(cell_dir, "XMP1")[0]
    normal, level = sweep(text, flat.resolve(), macro.ports, vdd, guess, "load_n",
                          folder / "sweep_normal")
    test, _ = sweep(text, flat.resolve(), macro.ports, vdd, guess * load_ratio,
                    "load_t", folder / "sweep_test")
    try:
        load = bench.run_ngspice(device_deck(text, vdd, load_size(cell_dir)), folder / "load",
                                 ["m_load"])["m_load"]
    except bench.BenchError as error:
        raise CheckError(f"load operating point failed: {error}") from error
    second = {"r_trip_normal_kohm": normal / 1e3, "trip_ratio": test / normal,
              "v_m_v": level, "i_read_ua": load * 1e6}
    return process, vdd, [(name, value, second[name], value / second[name] - 1)
                          for name in FIGURES for value in first[name]]


def past_limit(rows):
    """Figures whose error is past its limit or not a number."""
    return [name for name, _, _, error in rows if not abs(error) <= FIGURES[name]]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wakes.trip_sweep")
    parser.add_argument("values", help="spec/values.csv of a sign-off run")
    parser.add_argument("--runs", default=None,
                        help="folder of the sign-off's trip runs, beside the values file by default")
    parser.add_argument("--limits", default="signoff/otp16.limits.toml")
    parser.add_argument("--cells", default="build/cells")
    parser.add_argument("--folder", default="build/trip_sweep")
    args = parser.parse_args(argv)
    runs = args.runs or Path(args.values).parent / "trip"

    try:
        process, vdd, rows = compare(args.values, args.limits, args.cells, args.folder, runs)
    except (CheckError, kit.KitError) as error:
        print(f"TRIP-SWEEP FAIL {error}")
        return 1
    print(f"{'figure':22}{'sign-off':>11}{'second':>11}{'error':>9}{'limit':>8}")
    for name, first, second, error in rows:
        print(f"{name:22}{first:11.4g}{second:11.4g}{error * 100:8.2f}%{FIGURES[name] * 100:7.1f}%")
    failed = list(dict.fromkeys(past_limit(rows)))
    place = f"{CORNER} {vdd:g} V {TEMP:g} C"
    if failed:
        print(f"TRIP-SWEEP FAIL {', '.join(failed)} past the limit at {place}")
        return 1
    print(f"TRIP-SWEEP PASS every figure within its limit at {place}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
