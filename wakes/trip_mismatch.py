# ------------------------------------------------------------------
# trip_mismatch.py
# Monte Carlo of the read trip against the tool
# ------------------------------------------------------------------
"""Mismatch spread of the read trip by a Monte Carlo of the schematic.

One copy of the macro reads bit 0 statically, as in the trip bench, at
the upper edge of the trip window. The nominal trips come first, with
the kit's mismatch switch off as the header sets it. The switch is then
turned on with alterparam, and every sample sets its own seed and
re-loads the circuit, which draws AGAUSS of every device instance anew.
The process switch stays off throughout.

The spread of ln R_trip in both read modes and of ln(trip ratio) is
compared with wakes.read.spread at the same point.
"""

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

from wakes import bench, kit, lut, netlist, read, sizes
from wakes.values import CheckError, largest, local_setting

CORNER = "ss"
TEMP   = 125.0
VDD    = 1.62
RES    = "high"
CAP    = "high"
BIT    = 0
CELL   = "otp16"
MODES  = ("normal", "test")
SEEDS  = tuple(range(1001, 1041))

# Figure printed, and the key of read.spread that gives the tool's value.
FIGURES = {"r_trip_normal": "normal", "r_trip_test": "test", "trip_ratio": "ratio"}

# Each sample searches outward from the nominal trip in steps of 4 %,
# then halves the bracket on log R to 0.5 %.
SEARCH_FACTOR    = 1.04
SEARCH_STEPS     = 12
SEARCH_TOLERANCE = 0.005

# The sigma of N samples has a relative standard error of about
# 1/sqrt(2(N-1)), 11 % for 40 seeds. The band is three of those either
# side in ln(MC/tool), so 0.71 to 1.40, and a tool sigma off by a factor
# of 2 lies six standard errors out.
BAND = 3 / math.sqrt(2 * (len(SEEDS) - 1))

SWITCHES = (".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0")
SWITCH_ON = "alterparam mc_mm_switch=1"
RELOADED = re.compile(r"^Reset re-loads circuit .*$")
RELOAD_QUIET = re.compile(r"^(?:|Circuit: .*|option SCALE: .*)$")

DECK = """@title@

.include @header@
.include @swept@

* supply
@supply@

* VDD guessed at the supply, as in the trip bench
.nodeset v(vdd)={vdd}

* KLU, because Sparse reorders the 2,900 equations of the macro at every
* operating point and takes about 1.5 times as long for each. The trips
* are the same to six digits with either solver.
.option klu

@dut@

* control inputs, all at 0 V until a read is selected
@sources@

.end
"""


# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------

def setting(cell_dir, folder):
    """Local bench setting at the compared point, its header checked for both
    Monte Carlo switches off."""
    local = local_setting(CORNER, TEMP, VDD, cell_dir, folder, RES, CAP)
    lines = local.header.read_text().splitlines()
    for switch in SWITCHES:
        if lines.count(switch) != 1:
            raise CheckError(f"{local.header}: no single line '{switch}'")
    return local


def trip_deck(local):
    macro = netlist.read(local.netlist, CELL)
    swept = local.folder / "swept.spice"
    netlist.write(macro, swept, {BIT: 1e3})
    ports = [{"vss": "0"}.get(port, port) for port in macro.ports]
    sources = [f"V{port:<8} {port:<8} 0 0" for port in macro.ports
               if port not in ("vdd", "vss", "output")]
    return bench.render(DECK, {
        "title": "Static read trip with threshold mismatch",
        "header": local.header.resolve(),
        "swept": swept.resolve(),
        "supply": bench.supply(),
        "dut": f"Xdut {' '.join(ports)} {CELL}",
        "sources": "\n".join(sources),
    })


# ------------------------------------------------------------------
# Samples
# ------------------------------------------------------------------

def draw(session, seed):
    """Re-load the circuit with the mismatch of one seed.

    A seed alone changes nothing, because AGAUSS of an instance parameter
    is drawn while the netlist is expanded, and ngspice 45 expands it
    again on reset. mc_source would do the same but keeps every earlier
    circuit in memory, about 15 MB a sample.
    """
    reloaded = 0
    for line in session.reply(["destroy all", f"setseed {seed}", "reset"]):
        if bench.PROMPT.match(line):
            continue
        stripped = line.strip()
        if bench.TROUBLE.search(stripped):
            raise bench.BenchError(f"seed {seed}: ngspice: {stripped}")
        if RELOADED.match(stripped):
            reloaded += 1
        elif not RELOAD_QUIET.match(stripped):
            raise bench.BenchError(f"seed {seed}: ngspice line not understood: {stripped}")
    if reloaded != 1:
        raise bench.BenchError(f"seed {seed}: reset did not re-load the circuit")


def switch_on(session):
    for line in session.reply([SWITCH_ON]):
        if not bench.PROMPT.match(line) and line.strip():
            raise bench.BenchError(f"{SWITCH_ON}: ngspice line not understood: {line.strip()}")


def search(reads_high, guess, factor=SEARCH_FACTOR, steps=SEARCH_STEPS,
           tolerance=SEARCH_TOLERANCE):
    """Trip of reads_high(ohms), found by stepping out from guess until the
    output changes and then halving on log R. The step is down from a high
    output and up from a low one, so an output that falls through the trip
    never changes."""
    # bisect_log reads both ends of the bracket again, so every reading is kept.
    known = {}

    def cached(ohms):
        if ohms not in known:
            known[ohms] = reads_high(ohms)
        return known[ohms]

    at_guess = cached(guess)
    ratio = 1 / factor if at_guess else factor
    near = guess
    for _ in range(steps):
        far = near * ratio
        if cached(far) != at_guess:
            break
        near = far
    else:
        raise bench.BenchError(f"OUTPUT does not change within a factor of {factor ** steps:.3g} "
                               f"of {guess:.6g} ohm")
    below, above, _ = bench.bisect_log(cached, min(near, far), max(near, far), tolerance)
    return math.sqrt(below * above)


def trip(session, mode, guess):
    """Trip resistance of bit 0 in one mode, searched from guess."""
    session.measure(bench.select(BIT, mode, VDD), [])

    def reads_high(ohms):
        values = session.measure([f"alter r.xdut.rfuse{BIT} = {ohms!r}", "op",
                                  "let m_output = v(output)", "print m_output"], ["m_output"])
        return values["m_output"] > VDD / 2

    try:
        return search(reads_high, guess)
    except bench.BenchError as error:
        raise bench.BenchError(f"{mode} read: {error}") from error


def simulate(local, seeds=SEEDS, program="ngspice"):
    """Nominal trips and the trips of each seed, every one a dict of mode to ohms."""
    deck = trip_deck(local)
    samples = []
    with bench.Session(deck, local.folder / "mc", program) as session:
        nominal = {}
        try:
            for mode in MODES:
                coarse, _ = bench.trip_search(session, BIT, mode, VDD)
                nominal[mode] = trip(session, mode, coarse)
        except bench.BenchError as error:
            raise bench.BenchError(f"nominal, {error}") from error

        switch_on(session)
        for seed in seeds:
            draw(session, seed)
            try:
                samples.append({mode: trip(session, mode, nominal[mode]) for mode in MODES})
            except bench.BenchError as error:
                raise bench.BenchError(f"seed {seed}, {error}") from error
    return nominal, samples


def record(folder, nominal, samples, seeds=SEEDS):
    """Trips of the nominal circuit and of each seed, in ohms, as trips.csv."""
    rows = [("nominal", nominal)] + list(zip(seeds, samples))
    lines = ["seed,r_trip_normal,r_trip_test"]
    lines += [f"{seed},{trips['normal']:.6g},{trips['test']:.6g}" for seed, trips in rows]
    path = Path(folder) / "trips.csv"
    try:
        path.write_text("\n".join(lines) + "\n")
    except OSError as error:
        raise CheckError(f"{path}: {error.strerror or error}") from error


# ------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------

def logs(trips):
    """ln of each figure of one set of trips."""
    return {"r_trip_normal": math.log(trips["normal"]), "r_trip_test": math.log(trips["test"]),
            "trip_ratio": math.log(trips["test"] / trips["normal"])}


def spread(nominal, samples):
    """(mean of ln less ln nominal, sigma of ln) of each figure over the samples."""
    if len(samples) < 2:
        raise CheckError(f"{len(samples)} samples give no spread")
    centre = logs(nominal)
    values = [logs(sample) for sample in samples]
    result = {}
    for name in FIGURES:
        column = [value[name] for value in values]
        result[name] = (statistics.fmean(column) - centre[name], statistics.stdev(column))
    return result


def tool_spread(lut_dir, sizes_file):
    """read.spread at the compared point, by figure."""
    table = lut.load(lut_dir, CORNER, TEMP)
    figures = read.spread(table, read.read_path(sizes.load(sizes_file)), VDD)
    missing = [key for key in FIGURES.values() if key not in figures]
    if missing:
        raise CheckError(f"read.spread gives no {', '.join(missing)}")
    return {name: figures[key] for name, key in FIGURES.items()}


def deviation(measured, tool):
    """ln(measured / tool), or NaN when either is not a positive number."""
    if not (0 < measured < math.inf and 0 < tool < math.inf):
        return math.nan
    return math.log(measured / tool)


def compare(measured, tool):
    """Rows of (figure, MC sigma, tool sigma, ln of their ratio)."""
    return [(name, measured[name][1], tool[name], deviation(measured[name][1], tool[name]))
            for name in FIGURES]


def worst(rows):
    """The row furthest from the tool, or None if every row lies inside the band."""
    row = largest(rows, 3)
    return None if abs(row[3]) <= BAND else row


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def band_text():
    return f"{math.exp(-BAND):.2f} to {math.exp(BAND):.2f}"


def report(nominal, measured, rows):
    print(f"{'figure':15}{'nominal':>10}{'mean':>9}{'sigma':>9}{'tool':>9}{'MC/tool':>9}")
    centre = {"r_trip_normal": nominal["normal"] / 1e3, "r_trip_test": nominal["test"] / 1e3,
              "trip_ratio": nominal["test"] / nominal["normal"]}
    for name, sigma, tool, error in rows:
        shift = measured[name][0]
        print(f"{name:15}{centre[name]:10.4g}{shift * 100:8.2f}%{sigma * 100:8.2f}%"
              f"{tool * 100:8.2f}%{math.exp(error):9.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wakes.trip_mismatch")
    parser.add_argument("--cells", default="build/cells")
    parser.add_argument("--lut", default="build/lut")
    parser.add_argument("--sizes", default="design/otp16_sizes.toml")
    parser.add_argument("--folder", default="build/trip_mismatch")
    parser.add_argument("--ngspice", default="ngspice", help="ngspice executable")
    args = parser.parse_args(argv)
    place = f"{CORNER} {VDD:g} V {TEMP:g} C"

    try:
        tool = tool_spread(args.lut, args.sizes)
        local = setting(args.cells, args.folder)
        nominal, samples = simulate(local, program=args.ngspice)
        record(local.folder, nominal, samples)
        measured = spread(nominal, samples)
    except (CheckError, bench.BenchError, netlist.NetlistError, kit.KitError, lut.LutError,
            read.ReadError, sizes.SizesError) as error:
        print(f"TRIP-MISMATCH FAIL {error}")
        return 1

    print(f"Bit {BIT} at {place}, {len(samples)} seeds ({SEEDS[0]} to {SEEDS[-1]}). Nominal "
          f"trips in kohm, mean less nominal and sigma of ln in per cent.")
    rows = compare(measured, tool)
    report(nominal, measured, rows)
    row = worst(rows)
    if row:
        print(f"TRIP-MISMATCH FAIL {row[0]} MC/tool {math.exp(row[3]):.3g} outside "
              f"{band_text()} at {place}")
        return 1
    print(f"TRIP-MISMATCH PASS every MC/tool within {band_text()} at {place}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
