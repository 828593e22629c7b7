# ------------------------------------------------------------------
# read.py
# Read-path equations of otp16 from the lookup tables
# ------------------------------------------------------------------
"""The read trip is solved in two parts, every device at its own
operating point.

The threshold stage gives V_M. The replica (MPR) feeds the diode (MND)
at V_ND, the sink (MNS) mirrors it, and the input PMOS (MPI) with its
gate on BL carries the sink current when SO sits at the threshold of
the restoring inverter (MPV, MNV). V_M is the bit-line voltage there.

The cell branch then gives the trip. The load carries
I_pu = I(load, V_SG = VDD, V_SD = VDD - V_M), MN2 carries it with
V_GS = VDD - V_FN, V_DS = V_M - V_FN and V_SB = V_FN, the SL NMOS holds
SL at V_SL, and R_trip = (V_FN - V_SL) / I_pu.

VDD is the supply less the drop of the macro's own read current on the
routing. Mismatch is the kit's threshold mismatch of every device of the
path, A / sqrt(W L), applied as a gate offset to the equations.
"""

import math
from dataclasses import dataclass, field, replace

from scipy.optimize import brentq

from wakes import bench, lut

MODES = {"normal": "mp0", "test": "mp1"}

# Threshold mismatch of the kit, in V um (sw_mm_vth0 of each device).
MISMATCH = {"nfet": 8.2e-3, "pfet": 12.0e-3}

# Devices whose threshold moves the trip, with the cell that holds them.
MATCHED = {
    "mp0": ("bl_sense", "pfet"), "mp1": ("bl_sense", "pfet"),
    "mpr": ("bl_sense", "pfet"), "mnd": ("bl_sense", "nfet"),
    "mpi": ("bl_sense", "pfet"), "mns": ("bl_sense", "nfet"),
    "mpv": ("bl_sense", "pfet"), "mnv": ("bl_sense", "nfet"),
    "mn2": ("efuse_bit", "nfet"), "mn": ("sl_driver", "nfet"),
}
STAGE = ("mpr", "mnd", "mpi", "mns", "mpv", "mnv")
BRANCH = ("mp0", "mp1", "mn2", "mn")
OFFSET_STEP = 1e-3


class ReadError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    kind: str
    width: float
    finger: float
    length: float
    offset: float = 0.0


@dataclass(frozen=True)
class Path:
    devices: dict = field(default_factory=dict)

    def __getitem__(self, name):
        return self.devices[name]

    def shifted(self, name, offset):
        devices = dict(self.devices)
        devices[name] = replace(devices[name], offset=devices[name].offset + offset)
        return Path(devices)


def read_path(cells):
    """The matched devices of the read path from the sizes of `cells`."""
    devices = {}
    for name, (cell, kind) in MATCHED.items():
        try:
            size = cells[cell][name]
        except KeyError as error:
            raise ReadError(f"sizes have no {cell} {name}") from error
        devices[name] = Device(kind, size["w"] * size.get("fingers", 1), size["w"], size["l"])
    return Path(devices)


def current(table, device, vgs, vds, vsb=0.0):
    """Drain current of a device in A; a positive offset raises its threshold."""
    gate = max(vgs - device.offset, 0.0)
    return device.width * table(device.kind, "id", device.length, gate, vds, vsb, width=device.finger)


def solve(function, low, high, what):
    try:
        at_low, at_high = function(low), function(high)
    except (ValueError, lut.LutError) as error:
        raise ReadError(f"{what}: {error}") from error
    if at_low * at_high > 0:
        raise ReadError(f"{what}: no solution between {low:.4g} and {high:.4g}")
    return brentq(function, low, high, xtol=1e-9, rtol=1e-10)


# ------------------------------------------------------------------
# Threshold stage
# ------------------------------------------------------------------

def diode_voltage(table, path, vdd):
    """V_ND where the replica current equals the diode current."""
    replica, diode = path["mpr"], path["mnd"]
    return solve(lambda vnd: current(table, replica, vdd, vdd - vnd) - current(table, diode, vnd, vnd),
                 0.0, vdd, "replica into the diode")


def inverter_threshold(table, path, vdd):
    up, down = path["mpv"], path["mnv"]
    return solve(lambda v: current(table, up, vdd - v, vdd - v) - current(table, down, v, v),
                 0.0, vdd, "restoring inverter")


@dataclass(frozen=True)
class Stage:
    vm: float
    vnd: float
    replica: float
    sink: float


def switching_point(table, path, vdd):
    """BL voltage where the input PMOS carries the sink current with SO at the inverter threshold."""
    vnd = diode_voltage(table, path, vdd)
    vinv = inverter_threshold(table, path, vdd)
    sink = current(table, path["mns"], vnd, vinv)
    vm = solve(lambda vm: current(table, path["mpi"], vdd - vm, vdd - vinv) - sink,
               0.0, vdd, "input PMOS against the sink")
    return Stage(vm, vnd, current(table, path["mpr"], vdd, vdd - vnd), sink)


# ------------------------------------------------------------------
# Cell branch
# ------------------------------------------------------------------

def source_line(table, path, vdd, amps):
    """V_SL of the SL NMOS carrying `amps` with its gate at VDD."""
    return solve(lambda vsl: current(table, path["mn"], vdd, vsl) - amps, 0.0, vdd, "SL NMOS")


def cell_node(table, path, vdd, bl, amps):
    """V_FN at which MN2, gate at VDD and drain at `bl`, carries `amps`."""
    mn2 = path["mn2"]
    return solve(lambda vfn: current(table, mn2, vdd - vfn, bl - vfn, vfn) - amps,
                 0.0, bl, "MN2 at the trip")


@dataclass(frozen=True)
class Trip:
    ohms: float
    vm: float
    vfn: float
    vsl: float
    load: float
    vdd: float


def branch(table, path, vdd, vm, mode):
    """Trip of the cell branch with the load of `mode` and BL at `vm`."""
    pull = current(table, path[MODES[mode]], vdd, vdd - vm)
    vsl = source_line(table, path, vdd, pull)
    vfn = cell_node(table, path, vdd, vm, pull)
    if vfn <= vsl:
        raise ReadError(f"{mode} read: MN2 and the SL NMOS take all of V_M = {vm:.3f} V")
    return Trip((vfn - vsl) / pull, vm, vfn, vsl, pull, vdd)


def trips(table, path, supply, modes=tuple(MODES), route=bench.ROUTE_OHMS):
    """Trip of each read mode at one table and supply.

    VDD is the supply less the drop of the load, replica and sink currents
    on the routing, found in a second pass from the first at the supply.
    """
    unknown = [mode for mode in modes if mode not in MODES]
    if unknown:
        raise ReadError(f"no read mode {unknown[0]!r}")
    first = switching_point(table, path, supply)
    found = {}
    for mode in modes:
        pull = current(table, path[MODES[mode]], supply, supply - first.vm)
        vdd = supply - route * (pull + first.replica + first.sink)
        found[mode] = branch(table, path, vdd, switching_point(table, path, vdd).vm, mode)
    return found


def trip(table, path, supply, mode, route=bench.ROUTE_OHMS):
    """Trip resistance of one read mode at one table and supply."""
    return trips(table, path, supply, (mode,), route)[mode]


@dataclass(frozen=True)
class Read:
    fuse: float
    supply: float


def read_current(table, path, supply, fuse_ohms, route=bench.ROUTE_OHMS):
    """Fuse current and VDD current of a normal read of an unblown fuse of `fuse_ohms`, in A.

    BL sits low, so the input PMOS is on and the sink carries its mirror
    current with SO near VDD.
    """
    load, mn2 = path["mp0"], path["mn2"]

    def bit_line(vdd, amps):
        vsl = source_line(table, path, vdd, amps)
        vfn = vsl + amps * fuse_ohms
        return vfn + solve(lambda vds: current(table, mn2, vdd - vfn, vds, vfn) - amps,
                           0.0, vdd - vfn, "MN2 in a read")

    def fuse_current(vdd):
        ceiling = current(table, load, vdd, vdd)
        return solve(lambda amps: current(table, load, vdd, vdd - bit_line(vdd, amps)) - amps,
                     ceiling * 1e-3, ceiling, "load against the cell")

    def stage_current(vdd):
        vnd = diode_voltage(table, path, vdd)
        return current(table, path["mpr"], vdd, vdd - vnd) + current(table, path["mns"], vnd, vdd)

    amps = fuse_current(supply)
    vdd = supply - route * (amps + stage_current(supply))
    amps = fuse_current(vdd)
    return Read(amps, amps + stage_current(vdd))


# ------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------

def sigma_vth(device):
    return MISMATCH[device.kind] / math.sqrt(device.width * device.length)


def stage_slopes(table, path, supply):
    """dV_M / dV_th of each device of the threshold stage, at the supply.

    They hold no load, so a search over load widths can keep them.
    """
    base = switching_point(table, path, supply).vm
    return {name: (switching_point(table, path.shifted(name, OFFSET_STEP), supply).vm - base)
            / OFFSET_STEP for name in STAGE}


def level_slope(table, path, supply, mode="normal"):
    """dln(R_trip)/dV_M in 1/V: how far an offset of the bit-line level moves the trip."""
    found = trip(table, path, supply, mode)
    moved = branch(table, path, found.vdd, found.vm + OFFSET_STEP, mode)
    return (math.log(moved.ohms) - math.log(found.ohms)) / OFFSET_STEP


def spread(table, path, supply, slopes=None):
    """Sigma of ln R_trip in each mode and of ln ratio, from the threshold mismatch.

    A stage device moves the trip through V_M, and a device of the cell
    branch moves it directly. Each sensitivity is a small step of one
    threshold, and the kit's sigmas are combined as independent draws.
    """
    slopes = stage_slopes(table, path, supply) if slopes is None else slopes
    if set(slopes) != set(STAGE):
        raise ReadError(f"stage slopes of {sorted(slopes)}, not of {sorted(STAGE)}")
    sensitivity = {}
    for mode, found in trips(table, path, supply).items():
        base = math.log(found.ohms)

        def moved(moved_path, vm):
            return (math.log(branch(table, moved_path, found.vdd, vm, mode).ohms) - base) / OFFSET_STEP

        through_vm = moved(path, found.vm + OFFSET_STEP)
        sensitivity[mode] = {name: through_vm * slopes[name] for name in STAGE}
        sensitivity[mode].update({name: moved(path.shifted(name, OFFSET_STEP), found.vm)
                                  for name in BRANCH})
    terms = {"normal": 0.0, "test": 0.0, "ratio": 0.0}
    for name, device in path.devices.items():
        sigma = sigma_vth(device)
        normal, test = sensitivity["normal"][name], sensitivity["test"][name]
        terms["normal"] += (normal * sigma) ** 2
        terms["test"] += (test * sigma) ** 2
        terms["ratio"] += ((test - normal) * sigma) ** 2
    return {key: math.sqrt(value) for key, value in terms.items()}
