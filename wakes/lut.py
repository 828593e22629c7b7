# ------------------------------------------------------------------
# lut.py
# Lookup tables of the two 5 V devices
# ------------------------------------------------------------------
"""Drain current, gm, gds, gmbs and the gate and drain capacitances of
nfet_g5v0d10v5 and pfet_g5v0d10v5 per um of width, on a grid of VGS,
VDS, VSB, L and finger width, one archive per process corner and
temperature. The current is that of the drain terminal.

The per-um figures of a narrow device differ from those of a wide one by
several per cent, so a device is looked up at its own finger width,
interpolated in 1/W between the two nearest widths of the grid.

Voltages of the pfet are stored as magnitudes (VSG, VSD, VBS), so both
devices are looked up the same way.
"""

import argparse
import bisect
import math
import os
import subprocess
import sys
import tempfile
import time
import zipfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from wakes import kit

FORMAT = 2
DEVICES = {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"}
PARAMS = ("id", "gm", "gds", "gmbs", "cgg", "cdd")
SAVED = ("id", "isub", "igidl", "ibd", "gm", "gds", "gmbs", "cgg", "cdd", "cgso", "cgdo", "capbd")
AXES = ("vsb", "vds", "vgs")
MARKER = "@@lut done"


class LutError(Exception):
    pass


# ------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------

def segment(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 6)


@dataclass(frozen=True)
class Grid:
    """Sweep segments (start, stop, step) of VGS and VDS, and the VSB, L, width and temperature points."""
    vgs: tuple
    vds: tuple
    vsb: tuple
    lengths: tuple
    temps: tuple
    widths: tuple = (1.0, 2.5, 10.0)

    def axis(self, name):
        if name in ("vgs", "vds"):
            return np.concatenate([segment(*part) for part in getattr(self, name)])
        return np.array(getattr(self, name), dtype=float)

    def sizes(self):
        return [(width, length) for width in self.widths for length in self.lengths]

    def points(self):
        """Operating points solved per corner, every length at once."""
        return len(self.axis("vgs")) * len(self.axis("vds")) * len(self.vsb) * len(self.temps)


# VDS is fine below 0.3 V, where MN2 and the replica sit at the trip.
FULL = Grid(vgs=((0.0, 2.5, 0.05), (2.6, 5.0, 0.1)),
            vds=((0.0, 0.3, 0.01), (0.32, 1.0, 0.02), (1.05, 2.0, 0.05), (2.1, 5.0, 0.1)),
            vsb=(0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.5, 2.0),
            lengths=(0.5, 1.0, 2.0),
            temps=(-40, 0, 27, 125))


def archive_name(corner, temp):
    return f"{corner}_{temp:g}C.npz"


# ------------------------------------------------------------------
# Sweep deck
# ------------------------------------------------------------------

def instance(device, width, length):
    return f"x{device}_{width:g}_{length:g}".replace(".", "p")


def vector(device, width, length, param):
    return f"@m.{instance(device, width, length)}.m{DEVICES[device]}[{param}]"


def sweep_deck(process, grid, raw, kit_name=kit.KIT):
    """Deck that sweeps every segment at every VSB and temperature into one raw file."""
    lines = [f"Lookup tables at {process}", kit.header(process, kit=kit_name).rstrip(),
             "", "Vgs g 0 0", "Vds d 0 0", "Vsb b 0 0",
             "Egp gp 0 g 0 -1", "Edp dp 0 d 0 -1", "Ebp bp 0 b 0 -1"]
    for width, length in grid.sizes():
        lines.append(f"X{instance('nfet', width, length)[1:]} d g 0 b {DEVICES['nfet']} "
                     f"w={width:g} l={length:g}")
        lines.append(f"X{instance('pfet', width, length)[1:]} dp gp 0 bp {DEVICES['pfet']} "
                     f"w={width:g} l={length:g}")
    saved = ["v(g)", "v(d)", "v(b)"]
    saved += [vector(device, width, length, param)
              for device in DEVICES for width, length in grid.sizes() for param in SAVED]
    lines += ["", ".control", "set num_threads=1", "set filetype=binary", "set appendwrite",
              "save " + " ".join(saved)]

    # The bulk source sits below the source, so VSB is its negative.
    for temp in grid.temps:
        lines.append(f"option temp={temp:g}")
        for vsb in grid.vsb:
            lines.append(f"alter vsb dc={-vsb:g}")
            for vds in grid.vds:
                for vgs in grid.vgs:
                    lines.append(f"dc vds {vds[0]:g} {vds[1]:g} {vds[2]:g} "
                                 f"vgs {vgs[0]:g} {vgs[1]:g} {vgs[2]:g}")
                    lines.append(f"write {raw}")
                    lines.append("destroy all")
    lines += [f"echo {MARKER}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------
# Raw file
# ------------------------------------------------------------------

def read_raw(path):
    """Plots of an ngspice binary raw file, each a dict of vector name to array."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise LutError(f"{path}: {error.strerror}") from error
    plots = []
    position = 0
    while position < len(data):
        end = data.find(b"Binary:\n", position)
        if end < 0:
            raise LutError(f"{path}: plot {len(plots) + 1} has no binary section")
        header = data[position:end].decode("ascii", "replace").splitlines()
        fields = {}
        names = []
        for line in header:
            if line.startswith("\t"):
                names.append(line.split("\t")[2])
            elif ":" in line:
                key, _, value = line.partition(":")
                fields[key.strip()] = value.strip()
        try:
            count = int(fields["No. Variables"])
            points = int(fields["No. Points"])
        except (KeyError, ValueError) as error:
            raise LutError(f"{path}: plot {len(plots) + 1} has a garbled header") from error
        if fields.get("Flags") != "real" or len(names) != count:
            raise LutError(f"{path}: plot {len(plots) + 1} is not a real plot of {count} vectors")
        start = end + len(b"Binary:\n")
        size = count * points * 8
        if start + size > len(data):
            raise LutError(f"{path}: plot {len(plots) + 1} is truncated")
        values = np.frombuffer(data, dtype="<f8", count=count * points, offset=start)
        values = values.reshape(points, count)
        plots.append({name: values[:, index] for index, name in enumerate(names)})
        position = start + size
    return plots


# ------------------------------------------------------------------
# Tables from the sweeps
# ------------------------------------------------------------------

def place(axis, values, what):
    """Indices of values on an axis; every value must be a grid point."""
    index = np.searchsorted(axis, values - 1e-9)
    index = np.clip(index, 0, len(axis) - 1)
    if not np.allclose(axis[index], values, atol=1e-6):
        raise LutError(f"swept {what} is off the grid")
    return index


def tables(plots, grid):
    """Arrays [W, L, VSB, VDS, VGS] per unit width for each temperature, device and parameter."""
    vgs_axis, vds_axis = grid.axis("vgs"), grid.axis("vds")
    expected = len(grid.temps) * len(grid.vsb) * len(grid.vds) * len(grid.vgs)
    if len(plots) != expected:
        raise LutError(f"{len(plots)} sweeps in the raw file, {expected} expected")
    shape = (len(grid.widths), len(grid.lengths), len(grid.vsb), len(vds_axis), len(vgs_axis))
    result = {}
    plot = iter(plots)
    for temp in grid.temps:
        arrays = {(device, param): np.full(shape, np.nan)
                  for device in DEVICES for param in PARAMS}
        for vsb_index, vsb in enumerate(grid.vsb):
            for _ in range(len(grid.vds) * len(grid.vgs)):
                vectors = next(plot)
                try:
                    gate, drain, bulk = vectors["v(g)"], vectors["v(d)"], vectors["v(b)"]
                except KeyError as error:
                    raise LutError(f"sweep has no vector {error}") from error
                if not np.allclose(bulk, -vsb, atol=1e-9):
                    raise LutError(f"sweep at VSB {vsb:g} V has the bulk at {bulk[0]:g} V")
                rows = place(vds_axis, drain, "VDS")
                columns = place(vgs_axis, gate, "VGS")
                for device in DEVICES:
                    for index, (width, length) in enumerate(grid.sizes()):
                        width_index, length_index = divmod(index, len(grid.lengths))
                        get = lambda param: sweep_vector(vectors, device, width, length, param)
                        values = {param: get(param) for param in PARAMS[1:4]}

                        # Terminal current, so an off device also leaks
                        # through its substrate, GIDL and junction terms.
                        values["id"] = get("id") + get("isub") + get("igidl") - get("ibd")
                        values["cgg"] = get("cgg") + get("cgso") + get("cgdo")
                        values["cdd"] = get("cdd") + get("cgdo") + get("capbd")
                        for param in PARAMS:
                            arrays[device, param][width_index, length_index, vsb_index, rows,
                                                  columns] = values[param] / width
        for key, array in arrays.items():
            if not np.all(np.isfinite(array)):
                raise LutError(f"{key[0]} {key[1]} at {temp:g} C has grid points with no value")
        result[temp] = arrays
    return result


def sweep_vector(vectors, device, width, length, param):
    name = vector(device, width, length, param)
    for key in (name, f"i({name})"):
        if key in vectors:
            return vectors[key]
    raise LutError(f"sweep has no vector {name}")


def save_archive(path, arrays, grid, kit_name, corner, temp):
    content = {"format": np.array(FORMAT), "kit": np.array(kit_name), "corner": np.array(corner),
               "temp": np.array(float(temp)), "width": grid.axis("widths"),
               "length": grid.axis("lengths"), "vsb": grid.axis("vsb"),
               "vds": grid.axis("vds"), "vgs": grid.axis("vgs")}
    # Single precision keeps each archive near 10 MB with 7 digits to spare.
    for (device, param), array in arrays.items():
        content[f"{device}.{param}"] = array.astype(np.float32)
    with open(path, "wb") as handle:
        np.savez(handle, **content)


# ------------------------------------------------------------------
# Build
# ------------------------------------------------------------------

def run_corner(process, grid, folder, kit_name):
    """One ngspice process for every sweep of a corner; the tables of each temperature."""
    folder.mkdir(parents=True, exist_ok=True)
    raw = folder / "sweeps.raw"
    raw.unlink(missing_ok=True)
    deck = folder / "sweeps.sp"
    deck.write_text(sweep_deck(process, grid, raw.name, kit_name))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or MARKER not in result.stdout:
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        raise LutError(f"ngspice sweep at {process} failed: {' / '.join(tail)}")
    temps = [line.split("=")[1].split()[0] for line in result.stdout.splitlines()
             if line.startswith("Doing analysis at TEMP")]
    expected = [temp for temp in grid.temps
                for _ in range(len(grid.vsb) * len(grid.vds) * len(grid.vgs))]
    if [float(temp) for temp in temps] != [float(temp) for temp in expected]:
        raise LutError(f"ngspice sweep at {process} ran at other temperatures than {grid.temps}")
    result = tables(read_raw(raw), grid)
    raw.unlink()
    return result


def build(out, corners=kit.PROCESSES, grid=FULL, jobs=None, kit_name=kit.KIT, progress=print):
    """Every archive of every corner, written only when all corners succeed."""
    kit.combined_dir(kit_name)
    unknown = [corner for corner in corners if corner not in kit.PROCESSES]
    if unknown:
        raise LutError(f"unknown process corner {unknown[0]}")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    work = out / "runs"
    jobs = jobs or os.cpu_count() or 1

    def one(corner):
        start = time.perf_counter()
        result = run_corner(corner, grid, work / corner, kit_name)
        progress(f"lut {corner}: {grid.points()} points at {len(grid.temps)} temperatures "
                 f"in {time.perf_counter() - start:.1f} s")
        return corner, result

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(pool.map(one, corners))

    staged = []
    with tempfile.TemporaryDirectory(dir=out) as stage:
        for corner in corners:
            for temp, arrays in results[corner].items():
                path = Path(stage) / archive_name(corner, temp)
                save_archive(path, arrays, grid, kit_name, corner, temp)
                staged.append(path)
        for path in staged:
            os.replace(path, out / path.name)
    return [out / path.name for path in staged]


# ------------------------------------------------------------------
# Lookup
# ------------------------------------------------------------------

class Table:
    """Tables of one corner and temperature, read through scipy's regular-grid interpolation."""

    def __init__(self, path):
        self.path = Path(path)
        try:
            with np.load(self.path, allow_pickle=False) as archive:
                content = {key: archive[key] for key in archive.files}
        except FileNotFoundError as error:
            raise LutError(f"{path}: no such archive; run `wakes lut`") from error
        except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
            raise LutError(f"{path}: truncated or not a table archive ({error})") from error
        required = ["format", "kit", "corner", "temp", "width", "length", *AXES]
        required += [f"{device}.{param}" for device in DEVICES for param in PARAMS]
        missing = [key for key in required if key not in content]
        if missing:
            raise LutError(f"{path}: archive has no {missing[0]}")
        if int(content["format"]) != FORMAT:
            raise LutError(f"{path}: archive format {int(content['format'])}, not {FORMAT}")
        self.kit = str(content["kit"])
        self.corner = str(content["corner"])
        self.temp = float(content["temp"])
        self.widths = np.atleast_1d(content["width"]).astype(float)
        self.lengths = content["length"]
        self.axes = tuple(content[axis] for axis in AXES)
        shape = (len(self.widths), len(self.lengths)) + tuple(len(axis) for axis in self.axes)
        for axis_name, axis in zip(("width", "length") + AXES, (self.widths, self.lengths) + self.axes):
            if axis.ndim != 1 or len(axis) < 2 and axis_name not in ("width", "length") \
                    or np.any(np.diff(axis) <= 0) or axis_name == "width" and axis[0] <= 0:
                raise LutError(f"{path}: axis {axis_name} is not strictly increasing")
        self.values = {}
        for device in DEVICES:
            for param in PARAMS:
                array = content[f"{device}.{param}"]
                if array.shape != shape or not np.all(np.isfinite(array)):
                    raise LutError(f"{path}: {device} {param} does not fill the grid")
                self.values[device, param] = array
        self.interpolators = {}
        self.axis_lists = tuple([float(value) for value in axis] for axis in self.axes)

    def interpolator(self, device, param, width_index, length):
        known = self.interpolators.get((device, param, width_index, length))
        if known is not None:
            return known
        if device not in DEVICES:
            raise LutError(f"no device {device} in the tables")
        if param not in PARAMS:
            raise LutError(f"no parameter {param} in the tables")
        matches = np.flatnonzero(np.isclose(self.lengths, length, rtol=0, atol=1e-9))
        if len(matches) != 1:
            raise LutError(f"L = {length:g} um is not a table length "
                           f"({', '.join(f'{value:g}' for value in self.lengths)} um)")
        self.interpolators[device, param, width_index, length] = RegularGridInterpolator(
            self.axes, self.values[device, param][width_index, matches[0]].astype(float),
            method="linear", bounds_error=True)
        return self.interpolators[device, param, width_index, length]

    def neighbours(self, width):
        """(index, weight) pairs that blend the two nearest widths linearly in 1/W."""
        if not isinstance(width, (int, float)) or isinstance(width, bool) or not math.isfinite(width):
            raise LutError(f"finger width {width!r} is not a number")
        matches = np.flatnonzero(np.isclose(self.widths, width, rtol=0, atol=1e-9))
        if len(matches) == 1:
            return [(int(matches[0]), 1.0)]
        if not self.widths[0] < width < self.widths[-1]:
            raise LutError(f"W = {width:g} um is outside the table widths "
                           f"({self.widths[0]:g} to {self.widths[-1]:g} um) of {self.path.name}")
        upper = int(np.searchsorted(self.widths, width))
        narrow, wide = self.widths[upper - 1], self.widths[upper]
        weight = (1 / narrow - 1 / width) / (1 / narrow - 1 / wide)
        return [(upper - 1, 1.0 - weight), (upper, weight)]

    def point(self, device, param, width_index, length, vsb, vds, vgs):
        """Trilinear value at one point, as the interpolator gives it, without its overhead."""
        cube = self.interpolator(device, param, width_index, length).values
        corners = []
        for axis, value in zip(self.axis_lists, (vsb, vds, vgs)):
            upper = min(max(bisect.bisect_right(axis, value), 1), len(axis) - 1)
            low, high = axis[upper - 1], axis[upper]
            corners.append((upper - 1, (value - low) / (high - low)))
        (i, x), (j, y), (k, z) = corners
        total = 0.0
        for di, wx in ((0, 1 - x), (1, x)):
            for dj, wy in ((0, 1 - y), (1, y)):
                for dk, wz in ((0, 1 - z), (1, z)):
                    total += wx * wy * wz * cube[i + di, j + dj, k + dk]
        return float(total)

    def __call__(self, device, param, length, vgs, vds, vsb=0.0, *, width):
        """Per-um value of a device with fingers `width` um wide, at the given magnitudes
        of VGS, VDS and VSB (scalars or arrays)."""
        if all(isinstance(value, (int, float)) and not isinstance(value, bool)
               for value in (vgs, vds, vsb)):
            for name, value, axis in zip(AXES, (vsb, vds, vgs), self.axis_lists):
                if not axis[0] <= value <= axis[-1]:
                    raise LutError(f"{name.upper()} = {value:g} V is outside the table "
                                   f"({axis[0]:g} to {axis[-1]:g} V) of {self.path.name}")
            return sum(weight * self.point(device, param, index, length, vsb, vds, vgs)
                       for index, weight in self.neighbours(width))
        vgs, vds, vsb = np.broadcast_arrays(np.asarray(vgs, float), np.asarray(vds, float),
                                            np.asarray(vsb, float))
        for name, values, axis in zip(AXES, (vsb, vds, vgs), self.axes):
            outside = (values < axis[0]) | (values > axis[-1])
            if np.any(outside):
                value = values[outside].flat[0]
                raise LutError(f"{name.upper()} = {value:g} V is outside the table "
                               f"({axis[0]:g} to {axis[-1]:g} V) of {self.path.name}")
        points = np.stack([vsb, vds, vgs], axis=-1)
        value = sum(weight * self.interpolator(device, param, index, length)(np.atleast_2d(points))
                    for index, weight in self.neighbours(width))
        if points.ndim == 1:
            return float(value[0])
        return value


def load(folder, corner, temp):
    return Table(Path(folder) / archive_name(corner, temp))


# ------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------

# One off-grid point of each device, both between two grid widths: the
# nfet as MN2 at a read, the pfet as the load MP0 near the trip.
CHECK_POINTS = {"nfet": {"length": 0.5, "vgs": 1.83, "vds": 0.137, "vsb": 0.31, "width": 7.5},
                "pfet": {"length": 0.5, "vgs": 1.77, "vds": 1.13, "vsb": 0.0, "width": 2.6}}
CHECK_TOLERANCE = 0.02

# The model's gm is taken at the inner source and drain, while the table
# current is that of the terminals. In deep triode at a few mA the two
# differ by up to 8 %, so the slope is compared in saturation, where
# the source resistance still leaves the model gm up to 2 % high.
SLOPE_POINT = {"length": 0.5, "vgs": 1.525, "vds": 1.5, "vsb": 0.0, "width": 10.0}
SLOPE_TOLERANCE = 0.03


def direct_deck(process, temps, kit_name=kit.KIT):
    """Operating points of one device of each kind at the check points, at every temperature."""
    nfet, pfet = CHECK_POINTS["nfet"], CHECK_POINTS["pfet"]
    lines = ["Direct operating points", kit.header(process, kit=kit_name).rstrip(),
             f"Vgn gn 0 {nfet['vgs']:g}", f"Vdn dn 0 {nfet['vds']:g}", f"Vbn bn 0 {-nfet['vsb']:g}",
             f"Vgp gp 0 {-pfet['vgs']:g}", f"Vdp dp 0 {-pfet['vds']:g}", f"Vbp bp 0 {pfet['vsb']:g}",
             f"Xn dn gn 0 bn {DEVICES['nfet']} w={nfet['width']:g} l={nfet['length']:g}",
             f"Xp dp gp 0 bp {DEVICES['pfet']} w={pfet['width']:g} l={pfet['length']:g}",
             ".control", "set num_threads=1"]
    for temp in temps:
        lines += [f"option temp={temp:g}", "op",
                  f"print -i(vdn) @m.xn.m{DEVICES['nfet']}[gm] i(vdp) @m.xp.m{DEVICES['pfet']}[gm]"]
    lines += [f"echo {MARKER}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def direct_points(process, temps, folder, kit_name=kit.KIT):
    """{temp: {device: (id per um, gm per um)}} from a fresh ngspice run."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "direct.sp").write_text(direct_deck(process, temps, kit_name))
    result = subprocess.run(["ngspice", "-b", "direct.sp"], cwd=folder, capture_output=True,
                            text=True, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    if result.returncode != 0 or MARKER not in result.stdout:
        raise LutError(f"direct operating point at {process} failed")
    values = [float(line.split("=")[1]) for line in result.stdout.splitlines()
              if " = " in line and ("i(vd" in line or "[gm]" in line)]
    if len(values) != 4 * len(temps):
        raise LutError(f"direct operating point at {process} printed {len(values)} values, "
                       f"{4 * len(temps)} expected")
    points = {}
    for index, temp in enumerate(temps):
        current_n, gm_n, current_p, gm_p = values[4 * index:4 * index + 4]
        points[temp] = {
            "nfet": (current_n / CHECK_POINTS["nfet"]["width"], gm_n / CHECK_POINTS["nfet"]["width"]),
            "pfet": (current_p / CHECK_POINTS["pfet"]["width"], gm_p / CHECK_POINTS["pfet"]["width"])}
    return points


def slope_check(table, device, point=SLOPE_POINT):
    """Table gm beside the slope of the table current, at the middle of one VGS step."""
    vgs_axis = table.axes[2]
    upper = int(np.searchsorted(vgs_axis, point["vgs"]))
    low, high = vgs_axis[upper - 1], vgs_axis[upper]
    args = (point["vds"], point["vsb"])
    width = point["width"]
    current = [table(device, "id", point["length"], vgs, *args, width=width) for vgs in (low, high)]
    slope = (current[1] - current[0]) / (high - low)
    gm = table(device, "gm", point["length"], (low + high) / 2, *args, width=width)
    return gm, slope


def check(folder, corners=kit.PROCESSES, temps=FULL.temps, kit_name=kit.KIT, work=None):
    """Rows (what, table, reference, error, limit); errors are relative."""
    folder = Path(folder)
    work = Path(work) if work else folder / "runs"
    rows = []
    for corner in corners:
        direct = direct_points(corner, temps, work / corner / "direct", kit_name)
        for temp in temps:
            table = load(folder, corner, temp)
            for device, point in CHECK_POINTS.items():
                args = (point["length"], point["vgs"], point["vds"], point["vsb"])
                current, gm = direct[temp][device]
                where = f"{corner} {temp:g} C {device}"
                width = point["width"]
                rows.append((f"{where} id", table(device, "id", *args, width=width), current,
                             CHECK_TOLERANCE))
                rows.append((f"{where} gm", table(device, "gm", *args, width=width), gm,
                             CHECK_TOLERANCE))
                table_gm, slope = slope_check(table, device)
                rows.append((f"{where} gm/slope", table_gm, slope, SLOPE_TOLERANCE))
    if "ss" in corners and "ff" in corners:
        for temp in temps:
            slow, fast = load(folder, "ss", temp), load(folder, "ff", temp)
            for device, point in CHECK_POINTS.items():
                args = (point["length"], point["vgs"], point["vds"], point["vsb"])
                rows.append((f"ss below ff {temp:g} C {device}",
                             slow(device, "id", *args, width=point["width"]),
                             fast(device, "id", *args, width=point["width"]), None))
    return [(what, value, reference, (value / reference - 1) if reference else float("inf"), limit)
            for what, value, reference, limit in rows]


def verdict(row):
    what, value, reference, error, limit = row
    if limit is None:
        return value < reference
    return abs(error) <= limit


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="wakes lut", description="Build and check the lookup tables.")
    parser.add_argument("--out", default="build/lut", help="folder of the archives")
    parser.add_argument("--corners", default=",".join(kit.PROCESSES),
                        help="process corners, comma separated")
    parser.add_argument("--jobs", type=int, default=None, help="corners run at once")
    parser.add_argument("--kit", default=kit.KIT, help="process kit under PDK_ROOT")
    parser.add_argument("--check-only", action="store_true", help="check existing archives")
    args = parser.parse_args(argv)
    corners = [corner for corner in args.corners.split(",") if corner]

    try:
        if not args.check_only:
            build(args.out, corners, jobs=args.jobs, kit_name=args.kit,
                  progress=lambda line: print(line, flush=True))
        rows = check(args.out, corners, kit_name=args.kit)
    except (LutError, kit.KitError) as error:
        print(f"LUT FAIL {error}")
        return 1
    failed = [row for row in rows if not verdict(row)]
    for row in failed:
        print(f"LUT FAIL {row[0]}: table {row[1]:.6g}, reference {row[2]:.6g}")
    worst = max((row for row in rows if row[4] is not None), key=lambda row: abs(row[3]) / row[4])
    print(f"LUT {'FAIL' if failed else 'PASS'} {len(rows)} checks, largest error "
          f"{worst[3] * 100:.2f} % ({worst[0]}, limit {worst[4] * 100:.0f} %)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
