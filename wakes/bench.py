# ------------------------------------------------------------------
# bench.py
# Command benches of the otp16 sign-off
# ------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from wakes import netlist

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CONTROL_MODEL = ROOT / "build" / "rtl" / "otp_ctrl.so"
BITS = 16
SETTLE_TOLERANCE = 0.002

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURE = re.compile(rf"^(m_\w+)\s*=\s*({NUMBER})(?:\s+(?:at|from|to)\s*=\s*{NUMBER})*\s*$")
TROUBLE = re.compile(r"error|fail|singular|timestep too small|aborted|no such vector",
                     re.IGNORECASE)
PLACEHOLDER = re.compile(r"@(\w+)@")


class BenchError(Exception):
    pass


# ------------------------------------------------------------------
# Deck and run
# ------------------------------------------------------------------

def render(template, values):
    """Template text with every @key@ replaced; unknown or unused keys are errors."""
    text = Path(template).read_text() if isinstance(template, Path) else template
    used = set(PLACEHOLDER.findall(text))
    missing = sorted(used - set(values))
    unused = sorted(set(values) - used)
    if missing:
        raise BenchError(f"template has no value for {', '.join(missing)}")
    if unused:
        raise BenchError(f"template does not use {', '.join(unused)}")
    return PLACEHOLDER.sub(lambda match: str(values[match.group(1)]), text)


def parse_measures(output, expected):
    """Values of the m_* measures in ngspice output; every expected one exactly once."""
    values = {}
    for number, line in enumerate(output.splitlines(), 1):
        if TROUBLE.search(line):
            raise BenchError(f"ngspice line {number}: {line.strip()}")
        stripped = line.strip()
        if not stripped.startswith("m_"):
            continue
        match = MEASURE.match(stripped)
        if not match:
            raise BenchError(f"ngspice line {number} not understood: {stripped}")
        name = match.group(1)
        if name in values:
            raise BenchError(f"measure {name} printed twice")
        values[name] = float(match.group(2))
    absent = [name for name in expected if name not in values]
    if absent:
        raise BenchError(f"ngspice printed no value for {', '.join(absent[:4])}"
                         + (f" and {len(absent) - 4} more" if len(absent) > 4 else ""))
    extra = sorted(set(values) - set(expected))
    if extra:
        raise BenchError(f"ngspice printed unexpected measures {', '.join(extra[:4])}")
    return values


def run_ngspice(deck, folder, expected):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, check=False)
    except FileNotFoundError as error:
        raise BenchError("ngspice is not on the path") from error
    output = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(output)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {folder / 'ngspice.out'}")
    return parse_measures(output, expected)


# ------------------------------------------------------------------
# Sign-off environment
# ------------------------------------------------------------------

# The decks take the supply from the header's .param vdd, so the bench
# reads no SIGNOFF_VDD of its own.
@dataclass
class Setting:
    netlist: Path
    header: Path
    folder: Path


def setting_from_environment():
    names = ["SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run this through signoff")
    setting = Setting(Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_HEADER"]),
                      Path(os.environ["SIGNOFF_DIR"]))
    for path in (setting.netlist, setting.header):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    return setting


def control_model():
    if not CONTROL_MODEL.is_file():
        raise BenchError(f"{CONTROL_MODEL} is missing; run make first")
    return CONTROL_MODEL


def dut_line(ports, cell, tied):
    nodes = [tied.get(port, port) for port in ports]
    return f"Xdut {' '.join(nodes)} {cell}"


def prepare(setting, cell, blown, tied):
    """Flat copy of the macro with the named fuses replaced, its instance line and
    the number of source-line PMOS ammeters in it."""
    macro = netlist.read(setting.netlist, cell)
    dut = setting.folder / "dut.spice"
    netlist.write(macro, dut, blown)
    return dut, dut_line(macro.ports, cell, tied), len(netlist.source_fingers(macro))


def pwl(points):
    return "pwl(" + " ".join(f"{time:g}n {level}" for time, level in points) + ")"


def word_sources(selected, vdd_node="{vdd}"):
    """WERP sources, each word high over its (start, end) window in ns."""
    lines = []
    for bit in range(BITS):
        if bit in selected:
            start, end = selected[bit]
            wave = pwl([(0, 0), (start, 0), (start + 1, vdd_node), (end, vdd_node), (end + 1, 0)])
            lines.append(f"Vwerp{bit:<3d} werp{bit:<3d} 0 {wave}")
        else:
            lines.append(f"Vwerp{bit:<3d} werp{bit:<3d} 0 0")
    return "\n".join(lines)


def fuse_current(bit):
    return f"i(v.xdut.vfuse{bit})"


# ------------------------------------------------------------------
# Program bench
# ------------------------------------------------------------------

# Bits 0 and 15 are programmed in turn, each with PE and WERP set up
# before ACCESS. Times in ns.
PROGRAM_ACCESSES = [(0, 10.0), (15, 170.0)]
PROGRAM_PULSE = 130.0
PROGRAM_EARLY = 100.0
PROGRAM_FINAL = 125.0
PROGRAM_FUSE_OHMS = 200.0
PROGRAM_ROUTE_OHMS = 10.0


def program_deck(setting, cell):
    blown = {bit: PROGRAM_FUSE_OHMS for bit, _ in PROGRAM_ACCESSES}
    dut, instance, _ = prepare(setting, cell, blown, {"vss": "0"})

    access = [(0, 0)]
    words = {}
    measures = []
    for index, (bit, start) in enumerate(PROGRAM_ACCESSES):
        end = start + PROGRAM_PULSE
        access += [(start, 0), (start + 0.1, "{vdd}"), (end, "{vdd}"), (end + 0.1, 0)]
        words[bit] = (start - 5, end + 15)
        measures.append(f"meas tran m_early_{index} find {fuse_current(bit)} "
                        f"at={start + PROGRAM_EARLY:g}n")
        for other in range(BITS):
            measures.append(f"meas tran m_final_{index}_{other} find {fuse_current(other)} "
                            f"at={start + PROGRAM_FINAL:g}n")
    stop = PROGRAM_ACCESSES[-1][1] + PROGRAM_PULSE + 30

    deck = render(BENCHES / "program.sp", {
        "title": "Program current of the selected fuse",
        "header": setting.header.resolve(),
        "netlist": dut.resolve(),
        "supply": f"Vsupply vpp 0 {{vdd}}\nRroute  vpp vdd {PROGRAM_ROUTE_OHMS:g}",
        "dut": instance,
        "control": control_model(),
        "words": word_sources(words),
        "access": pwl(access),
        "pe": 0,
        "t1": 0,
        "tran": f"tran 0.1n {stop:g}n",
        "measures": "\n".join(measures),
    })
    expected = [line.split()[2] for line in measures]
    return deck, expected


def program_figures(values):
    """i_fuse_ma and i_unselected_ua of each programmed bit."""
    figures = []
    for index, (bit, _) in enumerate(PROGRAM_ACCESSES):
        final = values[f"m_final_{index}_{bit}"]
        early = values[f"m_early_{index}"]
        if final <= 0:
            raise BenchError(f"bit {bit}: no program current ({final:.3e} A)")
        if abs(final - early) > SETTLE_TOLERANCE * abs(final):
            raise BenchError(f"bit {bit}: current not settled ({early:.4e} A, then {final:.4e} A)")
        unselected = max(abs(values[f"m_final_{index}_{other}"])
                         for other in range(BITS) if other != bit)
        figures.append(("i_fuse_ma", final * 1e3))
        figures.append(("i_unselected_ua", unselected * 1e6))
    return figures


# ------------------------------------------------------------------
# Access bench
# ------------------------------------------------------------------

# A normal read of bit 3 at the corner supply whose PE rises 5 ns after
# ACCESS. A program access would pass through the source-line PMOS, so
# its channel current is printed beside the peak supply current. The
# fuse currents are not used, because the end of a read couples about
# 0.1 mA into the selected fuse for a few hundred picoseconds.
LATE_BIT = 3
LATE_START = 10.0
LATE_PE_DELAY = 5.0
LATE_PULSE = 100.0
ACCESS_STEP = "20p"


def access_deck(setting, cell):
    dut, instance, fingers = prepare(setting, cell, {}, {"vss": "0"})
    start, end = LATE_START, LATE_START + LATE_PULSE
    access = [(0, 0), (start, 0), (start + 0.1, "{vdd}"), (end, "{vdd}"), (end + 0.1, 0)]
    pe = [(0, 0), (start + LATE_PE_DELAY, 0), (start + LATE_PE_DELAY + 0.1, "{vdd}")]
    stop = end + 30
    total = " + ".join(f"i(v.xdut.vsource{index})" for index in range(fingers))
    measures = [f"meas tran m_supply_peak min i(vsupply) from={start:g}n to={stop:g}n",
                f"let source_current = {total}",
                f"meas tran m_source_peak max source_current from={start:g}n to={stop:g}n"]
    deck = render(BENCHES / "program.sp", {
        "title": "Read access with a late PE",
        "header": setting.header.resolve(),
        "netlist": dut.resolve(),
        "supply": "Vsupply vdd 0 {vdd}",
        "dut": instance,
        "control": control_model(),
        "words": word_sources({LATE_BIT: (start - 5, end + 15)}),
        "access": pwl(access),
        "pe": pwl(pe),
        "t1": "{vdd}",
        "tran": f"tran {ACCESS_STEP} {stop:g}n 0 {ACCESS_STEP}",
        "measures": "\n".join(measures),
    })
    return deck, ["m_supply_peak", "m_source_peak"]


def access_figures(values):
    """Peak supply current of the access and the largest source-line PMOS current."""
    return [("i_vdd_peak_ma", max(-values["m_supply_peak"], 0.0) * 1e3),
            ("i_source_peak_ua", max(values["m_source_peak"], 0.0) * 1e6)]


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

BENCH_TABLE = {
    "program": (program_deck, program_figures),
    "access": (access_deck, access_figures),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wakes.bench",
                                     description="Run one command bench under signoff.")
    parser.add_argument("bench", choices=sorted(BENCH_TABLE))
    parser.add_argument("--cell", default="otp16")
    args = parser.parse_args(argv)

    make_deck, figures_of = BENCH_TABLE[args.bench]
    try:
        setting = setting_from_environment()
        deck, expected = make_deck(setting, args.cell)
        values = run_ngspice(deck, setting.folder / args.bench, expected)
        figures = figures_of(values)
    except (BenchError, netlist.NetlistError) as error:
        print(f"BENCH FAIL {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
