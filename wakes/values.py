# ------------------------------------------------------------------
# values.py
# Limits and sign-off figures read by the hand checks
# ------------------------------------------------------------------

import csv
import math
import re
import tomllib
from pathlib import Path

from wakes import bench, kit


class CheckError(Exception):
    pass


CELL_FILES = ["efuse_bit", "wl_driver", "sl_driver", "bl_sense", "otp16"]


NUMBER = r"-?\d+(?:\.\d+)?"


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise CheckError(f"{path}: {error.strerror}") from error
    except UnicodeDecodeError as error:
        raise CheckError(f"{path}: not a text file") from error


def read_limits(limits):
    try:
        return tomllib.loads(read_text(limits))
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{limits}: unreadable limits ({error})") from error


def numbers(values, what):
    """A number or a list of numbers as a list of floats."""
    values = values if isinstance(values, list) else [values]
    if not values or any(isinstance(value, bool) or not isinstance(value, (int, float))
                         for value in values):
        raise CheckError(f"{what} is not a number or a list of numbers: {values!r}")
    return [float(value) for value in values]


def largest(rows, column):
    """Row with the largest magnitude in `column`, a value that is not a number counting as largest."""
    return max(rows, key=lambda row: math.inf if math.isnan(row[column]) else abs(row[column]))


def row_values(values_csv, row, place, netlist=None):
    """(place groups, value) of every line of one row in spec/values.csv, where
    place is the regular expression that the 'where' column must match, and
    netlist, if given, the netlist that every value must come from."""
    try:
        with open(values_csv, newline="") as handle:
            lines = list(csv.DictReader(handle))
    except OSError as error:
        raise CheckError(f"{values_csv}: {error.strerror}") from error
    except (UnicodeDecodeError, csv.Error) as error:
        raise CheckError(f"{values_csv}: not a readable table ({error})") from error
    found = []
    for line in lines:
        if line.get("row") != row:
            continue
        match = re.fullmatch(place, line.get("where") or "")
        if not match:
            raise CheckError(f"{values_csv}: unreadable place '{line.get('where')}'")
        try:
            value = float(line.get("value"))
        except (TypeError, ValueError) as error:
            raise CheckError(f"{values_csv}: unreadable value '{line.get('value')}'") from error
        if netlist is not None and line.get("netlist") != netlist:
            raise CheckError(f"{values_csv}: {row} at {line.get('where')} measured on "
                             f"{line.get('netlist')}, not on the {netlist}")
        found.append((match.groups(), value))
    return found


def row_conditions(limits, row, corner):
    """Process of a corner and the supplies and temperatures that a row is run at."""
    spec = read_limits(limits)
    corners = {entry.get("name"): entry for entry in spec.get("corner", [])}
    rows = [entry for entry in spec.get("spec", []) if entry.get("name") == row]
    if corner not in corners or len(rows) != 1:
        raise CheckError(f"{limits}: no corner {corner} or no row {row}")
    at = rows[0].get("at", {})
    temps = numbers(at.get("temp", []), f"{limits}: temp of {row}")
    supplies = numbers(at.get("vdd", []), f"{limits}: vdd of {row}")
    return corners[corner].get("process"), supplies, temps


def local_setting(process, temp, vdd, cell_dir, folder, res="typical", cap="typical"):
    """Bench setting for a run outside the sign-off: the kit at one corner,
    the temperature and supply, and every cell netlist in one file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit.header(process, res, cap) + f".temp {temp:g}\n.param vdd={vdd!r}\n")
    cells = folder / "cells.spice"
    cells.write_text("\n".join(read_text(Path(cell_dir) / f"{name}.spice") for name in CELL_FILES))
    return bench.Setting(cells, header, folder)
