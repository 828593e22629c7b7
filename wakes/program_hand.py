# ------------------------------------------------------------------
# program_hand.py
# Hand calculation of the program current
# ------------------------------------------------------------------
"""Program current as a series budget of the program path.

I = VPP / (R_route + R_fuse + R_MN1 + R_SL), with each transistor taken
as the on-resistance that a single-device operating point gives at
15 mA and a gate drive of VPP less the routing drop. The check
compares it with the program bench figures at the typical corner.
"""

import argparse
import re
import sys
from pathlib import Path

from wakes import bench, kit
from wakes.values import NUMBER, CheckError, read_text, row_conditions, row_values

TOLERANCE = 0.05
ROW = "program_current"
CORNER = "tt"
R_ROUTE = 10.0
R_FUSE = 200.0
I_BIAS = 15e-3
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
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
        for bench in figures[temp]:
            rows.append((temp, bench, hand, bench / hand - 1))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wakes.program_hand")
    parser.add_argument("values", help="spec/values.csv of a sign-off run")
    parser.add_argument("--limits", default="signoff/otp16.limits.toml")
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--folder", default="build/hand")
    args = parser.parse_args(argv)

    try:
        rows = compare(args.values, args.limits, args.cells, args.folder)
    except (CheckError, kit.KitError) as error:
        print(f"PROGRAM-HAND FAIL {error}")
        return 1
    print(f"{'corner':8}{'temp':>8}{'bench':>10}{'hand':>10}{'error':>9}")
    for temp, bench, hand, error in rows:
        print(f"{CORNER:8}{temp:8.0f}{bench:10.3f}{hand:10.3f}{error * 100:8.2f}%")
    worst = max(rows, key=lambda row: abs(row[3]))
    verdict = "PASS" if abs(worst[3]) <= TOLERANCE else "FAIL"
    print(f"PROGRAM-HAND {verdict} largest error {worst[3] * 100:.2f} % at {CORNER} "
          f"{worst[0]:.0f} C, limit {TOLERANCE * 100:.1f} %")
    return 0 if verdict == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main())
