# ------------------------------------------------------------------
# program_options.py
# Area of each way to the far-bit program margin
# ------------------------------------------------------------------

import argparse
import copy
import math
import re
import sys
from pathlib import Path

from wakes import kit, lut, size, sizes
from wakes.values import CheckError, read_text

FINGER_PITCH = 0.79
ROW_FINGERS  = 30
ROW_PITCH    = 14.0
MN1_RANGE    = [3, 24]
HELD_MN1     = 11

CELL_SIZE   = re.compile(r"^efuse_bit cell ([\d.]+) x ([\d.]+) um$", re.MULTILINE)
DRIVER_SIZE = re.compile(r"^sl_driver size ([\d.]+) x ([\d.]+) um, MP (\d+) fingers", re.MULTILINE)


class OptionError(Exception):
    pass


def met3_only(wiring):
    for rail in size.RAILS:
        wiring[rail] = {"layers": ["met3"], "width": wiring[rail]["width"]}


def widen_sl(wiring, width):
    wiring["sl"]["width"] = width


# name, edit of the wiring, extra cell width in um, and whether MN1 is
# held at the eleven fingers drawn before the far bit was sized
OPTIONS = [
    ("met3 rails, MN1 and SL PMOS sized", met3_only, 0.0, False),
    ("met3 rails, SL PMOS alone, MN1 held", met3_only, 0.0, True),
    ("met3 rails, SL column 5.42 um", lambda wiring: (met3_only(wiring), widen_sl(wiring, 5.42)),
     5.42 - 3.30, False),
    ("met3 rails, driver at mid-column", lambda wiring: (met3_only(wiring),
                                                         wiring.update(rows=wiring["rows"] / 2)),
     0.0, False),
    ("met3 and met4 rails", lambda wiring: None, 0.0, False),
]


def drawn_sizes(layout_dir):
    """Bit-cell width and height, and the driver's width, height and MP fingers, from the layout logs."""
    try:
        cell = CELL_SIZE.findall(read_text(Path(layout_dir) / "efuse_bit.log"))
        driver = DRIVER_SIZE.findall(read_text(Path(layout_dir) / "sl_driver.log"))
    except CheckError as error:
        raise OptionError(str(error)) from error
    if len(cell) != 1 or len(driver) != 1:
        raise OptionError(f"{layout_dir}: no single size line in efuse_bit.log and sl_driver.log")
    (width, height), (driver_width, driver_height, fingers) = cell[0], driver[0]
    return float(width), float(height), float(driver_width), float(driver_height), int(fingers)


def rows_of(fingers):
    return math.ceil(fingers / ROW_FINGERS)


def layout_area(drawn, drawn_mn1, mn1_fingers, sl_fingers, extra_width):
    """Column of 16 cells and the driver, scaled from the drawn cells."""
    width, height, driver_width, driver_height, driver_fingers = drawn
    cell = width + FINGER_PITCH * (mn1_fingers - drawn_mn1) + extra_width
    driver = driver_height + ROW_PITCH * (rows_of(sl_fingers) - rows_of(driver_fingers))
    return size.ROWS * cell * height + driver_width * driver


def study(args):
    cells, program, _ = size.read_inputs(args.inputs)
    limit, conditions = size.program_conditions(args.limits)
    tables = size.tables_for(args.lut, conditions)
    drawn = drawn_sizes(args.layout)
    drawn_mn1 = sizes.load(args.sizes)["efuse_bit"]["mn1"]["fingers"]
    lines = [f"{'option':40}{'MN1':>5}{'SL':>6}{'gate':>9}{'layout':>10}{'halved':>9}  fault",
             f"{'':40}{'':>5}{'':>6}{'um2':>9}{'um2':>10}{'mA':>9}"]
    for name, edit, extra_width, held in OPTIONS:
        option = copy.deepcopy(program)
        edit(option["wiring"])
        option["mn1_fingers"] = [HELD_MN1, HELD_MN1] if held else MN1_RANGE
        option["sl_fingers"] = [1, 1000]
        try:
            result = size.size_program({**cells, "program": option}, conditions, limit, tables,
                                       args.kit)
        except size.SizeError as error:
            lines.append(f"{name:40}  no counts in range: {error}")
            continue
        area = layout_area(drawn, drawn_mn1, result["mn1_fingers"], result["sl_fingers"], extra_width)
        lines.append(f"{name:40}{result['mn1_fingers']:5d}{result['sl_fingers']:6d}"
                     f"{result['area']:9.1f}{area:10.0f}{result['far_halved'] * 1e3:9.3f}  "
                     + ("caught" if result["fault_caught"] else "not caught"))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wakes.program_options")
    parser.add_argument("--inputs", default="design/otp16_inputs.toml")
    parser.add_argument("--sizes", default="design/otp16_sizes.toml")
    parser.add_argument("--limits", default="signoff/otp16.limits.toml")
    parser.add_argument("--lut", default="build/lut")
    parser.add_argument("--layout", default="build/layout")
    parser.add_argument("--kit", default=kit.KIT)
    args = parser.parse_args(argv)
    try:
        lines = study(args)
    except (OptionError, size.SizeError, sizes.SizesError, lut.LutError, kit.KitError,
            CheckError) as error:
        print(f"PROGRAM-OPTIONS FAIL {error}")
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
