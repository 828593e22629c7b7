# ------------------------------------------------------------------
# bench.py
# Command benches of the otp16 sign-off
# ------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from wakes import kit, netlist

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


# The sign-off gives ngspice the kit's settings through SPICE_USERINIT_DIR.
# A run outside it gets the same settings in its own folder, so its
# figures agree with the sign-off's.
KIT_INIT = ["set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue", "set num_threads=1"]


class BenchError(Exception):
    pass


def spice_init(folder):
    if not os.environ.get("SPICE_USERINIT_DIR"):
        (Path(folder) / ".spiceinit").write_text("\n".join(KIT_INIT) + "\n")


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
    return only_expected(values, expected)


def only_expected(values, expected):
    """values, if it holds every expected measure and no other."""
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
    spice_init(folder)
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

# Resistor corners as the sign-off names them, and as the sizing does
RESISTOR_CORNERS = {"typ": "typical", "low": "low", "high": "high"}


# The decks take the supply from the header's .param vdd, so the bench
# reads no SIGNOFF_VDD of its own. The resistor corner and temperature
# are needed only for the fuse heads of an extraction.
@dataclass
class Setting:
    netlist: Path
    header: Path
    folder: Path
    res: str = None
    temp: float = None


def corner_from_environment():
    """Resistor corner and temperature of the run, None for each that is not set."""
    res, temp = os.environ.get("SIGNOFF_RES") or None, os.environ.get("SIGNOFF_TEMP") or None
    if res is not None and res not in RESISTOR_CORNERS:
        raise BenchError(f"SIGNOFF_RES={res} is no resistor corner ({', '.join(RESISTOR_CORNERS)})")
    if temp is not None:
        try:
            value = float(temp)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise BenchError(f"SIGNOFF_TEMP={temp} is no temperature")
        temp = value
    return RESISTOR_CORNERS.get(res), temp


def setting_from_environment():
    names = ["SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run this through signoff")
    setting = Setting(Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_HEADER"]),
                      Path(os.environ["SIGNOFF_DIR"]), *corner_from_environment())
    for path in (setting.netlist, setting.header):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    return setting


def control_model():
    if not CONTROL_MODEL.is_file():
        raise BenchError(f"{CONTROL_MODEL} is missing; run make first")
    return CONTROL_MODEL


def dut_line(ports, cell, tied, name="Xdut"):
    nodes = [tied.get(port, port) for port in ports]
    return f"{name} {' '.join(nodes)} {cell}"


def prepare(setting, cell, blown, tied, macro=None):
    """Flat copy of the macro with the named fuses replaced, its instance line and
    the number of source-line PMOS ammeters in it."""
    macro = macro or netlist.read(setting.netlist, cell)
    dut = setting.folder / "dut.spice"
    netlist.write(macro, dut, blown)
    return dut, dut_line(macro.ports, cell, tied), len(netlist.source_fingers(macro))


# Every bench feeds VDD through the 10 ohm routing of the specification.
ROUTE_OHMS = 10.0


def supply(suffix=""):
    return (f"Vsupply{suffix} vpp{suffix} 0 {{vdd}}\n"
            f"Rroute{suffix}  vpp{suffix} vdd{suffix} {ROUTE_OHMS:g}")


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

# Control outputs of a program access, held at their levels for the
# operating point of the unselected fuses.
PROGRAM_LEVELS = {"pgm_en": "{vdd}", "wlen_rd": 0, "load_n": 0, "load_t": 0,
                  "bl_pcg": "{vdd}", "saenb": "{vdd}"}
LATCH_NET = "xsense_ln"


# ------------------------------------------------------------------
# Fuse heads of an extraction
# ------------------------------------------------------------------

INPUTS = ROOT / "design" / "otp16_inputs.toml"

# cathode on FN, anode on SL
HEAD_SIDES = (("cathode", "cell_node"), ("anode", "sl_node"))


@dataclass(frozen=True)
class Head:
    bit: int
    name: str
    wires: tuple
    extracted: float
    figure: float


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def positive_number(value):
    return finite(value) and value > 0


def run_corner(setting):
    if setting.res not in RESISTOR_CORNERS.values() or not finite(setting.temp):
        raise BenchError(f"the fuse heads of an extraction need the resistor corner and temperature "
                         f"of the run, not {setting.res!r} and {setting.temp!r}; run this through signoff")
    return setting.res, float(setting.temp)


def head_inputs():
    # Imported at the call, because wakes.size imports this module.
    from wakes import size
    try:
        _, program, _ = size.read_inputs(INPUTS)
    except (size.SizeError, kit.KitError) as error:
        raise BenchError(f"fuse heads: {error}") from error
    return program["heads"]


def corner_figures(heads, res, temp, extracted):
    from wakes import size
    try:
        return size.head_figures(heads, res, temp, extracted=extracted)
    except (size.SizeError, kit.KitError) as error:
        raise BenchError(f"fuse heads at res {res}, {temp:g} C: {error}") from error


def wire_ohms(element):
    try:
        ohms = float(element.tail[0])
    except ValueError:
        ohms = math.nan
    if not positive_number(ohms):
        raise BenchError(f"{element.where}: wire {element.name} of {element.tail[0]} ohm "
                         f"is not a resistance")
    return ohms


def head_chain(start, wires):
    """Wires from a fuse terminal to the first node that is not a piece, or to
    the first piece past the terminal where the wiring branches, which is
    where Magic joins the head to the rest of its net (as wakes.heads)."""
    node, seen, chain = start, {start}, []
    while netlist.net_of(node) != node:
        steps = [(element, other) for element in wires.get(node, ()) for other in element.nodes
                 if other != node and other not in seen]
        if len(steps) > 1 and node != start:
            break
        if len(steps) != 1:
            raise BenchError(f"fuse terminal {start}: {len(steps)} wires from {node}, 1 expected")
        element, node = steps[0]
        chain.append(element)
        seen.add(node)
    return chain


def fuse_heads(macro, setting):
    """The macro with the head chains of every fuse scaled to their figures at
    the corner of the run, and the heads. A macro whose fuse terminals are
    on no wire piece is a schematic and comes back unchanged, with no heads.

    Each chain is scaled rather than given a resistor in series. Where the
    chain is the larger figure, a head at res low is below the chain at its
    nominal sheet, which no series resistor can give, and a chain left at
    its nominal sheet would be scaled once more with the rest of the
    wiring. Any later scaling of the extracted wiring to the corner must
    therefore leave the wires of the heads out.
    """
    fuses = netlist.find_fuses(macro)
    terminals = [getattr(fuse, side) for fuse in fuses for _, side in HEAD_SIDES]
    if all(netlist.net_of(node) == node for node in terminals):
        return macro, []
    res, temp = run_corner(setting)
    inputs = head_inputs()

    wires = {}
    for element in macro.elements:
        if netlist.kind(element) == "wire":
            for node in element.nodes:
                wires.setdefault(node, []).append(element)

    owners, factors, heads = {}, {}, []
    for fuse in fuses:
        chains = {}
        for name, side in HEAD_SIDES:
            node = getattr(fuse, side)
            if netlist.net_of(node) == node:
                raise BenchError(f"terminal {node} of bit {fuse.bit} is on no wire piece, "
                                 f"so its {name} head can't be traced")
            chains[name] = head_chain(node, wires)
            for element in chains[name]:
                if element.name in owners:
                    raise BenchError(f"wire {element.name} is in the heads of bits "
                                     f"{owners[element.name]} and {fuse.bit}")
                owners[element.name] = fuse.bit
        extracted = {name: sum(wire_ohms(element) for element in chain)
                     for name, chain in chains.items()}
        figures = corner_figures(inputs, res, temp, extracted)
        for name, chain in chains.items():
            figure = figures.get(name)
            if not positive_number(extracted[name]) or not positive_number(figure):
                raise BenchError(f"bit {fuse.bit}: {name} head of {figure!r} ohm from a chain of "
                                 f"{extracted[name]!r} ohm is not a positive number")
            factors.update((element.name, figure / extracted[name]) for element in chain)
            heads.append(Head(fuse.bit, name, tuple(element.name for element in chain),
                              extracted[name], figure))

    elements = [replace(element, tail=(repr(wire_ohms(element) * factors[element.name]),
                                       *element.tail[1:]))
                if element.name in factors else element for element in macro.elements]
    return replace(macro, elements=elements), heads


def print_heads(heads, setting):
    """The heads of the programmed bits, on stderr beside the figures."""
    bits = [bit for bit, _ in PROGRAM_ACCESSES]
    lines = [f"fuse heads at res {setting.res}, {setting.temp:g} C, each chain of wires "
             f"scaled to its figure (ohm)",
             "bit  head      extracted   figure"]
    lines += [f"{head.bit:<4d} {head.name:<8} {head.extracted:10.2f} {head.figure:8.2f}"
              for head in heads if head.bit in bits]
    print("\n".join(lines), file=sys.stderr)


# ------------------------------------------------------------------
# Program decks
# ------------------------------------------------------------------

def program_deck(setting, cell):
    blown = {bit: PROGRAM_FUSE_OHMS for bit, _ in PROGRAM_ACCESSES}
    macro, heads = fuse_heads(netlist.read(setting.netlist, cell), setting)
    if heads:
        print_heads(heads, setting)
    dut, instance, _ = prepare(setting, cell, blown, {"vss": "0"}, macro)

    access = [(0, 0)]
    words = {}
    measures = []
    for index, (bit, start) in enumerate(PROGRAM_ACCESSES):
        end = start + PROGRAM_PULSE
        access += [(start, 0), (start + 0.1, "{vdd}"), (end, "{vdd}"), (end + 0.1, 0)]
        words[bit] = (start - 5, end + 15)
        measures.append(f"meas tran m_early_{index} find {fuse_current(bit)} "
                        f"at={start + PROGRAM_EARLY:g}n")
        measures.append(f"meas tran m_final_{index} find {fuse_current(bit)} "
                        f"at={start + PROGRAM_FINAL:g}n")
    stop = PROGRAM_ACCESSES[-1][1] + PROGRAM_PULSE + 30

    deck = render(BENCHES / "program.sp", {
        "title": "Program current of the selected fuse",
        "header": setting.header.resolve(),
        "netlist": dut.resolve(),
        "supply": supply(),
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


def program_currents(values):
    """Settled current of each programmed fuse in the transient, bit 0 first."""
    currents = []
    for index, (bit, _) in enumerate(PROGRAM_ACCESSES):
        final, early = values[f"m_final_{index}"], values[f"m_early_{index}"]
        if not final > 0:
            raise BenchError(f"bit {bit}: no program current ({final:.3e} A)")
        if not abs(final - early) <= SETTLE_TOLERANCE * abs(final):
            raise BenchError(f"bit {bit}: current not settled ({early:.4e} A, then {final:.4e} A)")
        currents.append(final)
    return currents


def latch_node(macro):
    """A node of the latch net, which the operating point starts from a set state."""
    pieces = netlist.nets(macro).get(LATCH_NET)
    if not pieces:
        raise BenchError(f"{macro.path}: no latch net {LATCH_NET} to start the operating point from")
    return LATCH_NET if LATCH_NET in pieces else sorted(pieces)[0]


def static_deck(setting, cell):
    """Operating point of a program access of each programmed bit, one copy of the
    macro for each, with the control outputs held at their program levels."""
    macro = netlist.read(setting.netlist, cell)
    dut = setting.folder / "dut.spice"
    if not dut.is_file():
        raise BenchError(f"{dut} is missing; the program transient writes it")
    latch = latch_node(macro)
    lines, nodesets, measures = [], [], []
    for index, (bit, _) in enumerate(PROGRAM_ACCESSES):
        tied = {"vdd": f"vdd{index}", "vss": "0", "output": f"output{index}",
                **{f"werp{other}": f"werp{other}_{index}" for other in range(BITS)}}
        lines += [supply(index), dut_line(macro.ports, cell, tied, f"Xdut{index}"),
                  f"Rout{index} output{index} 0 1g"]
        lines += [f"Vwerp{other}_{index} werp{other}_{index} 0 {'{vdd}' if other == bit else 0}"
                  for other in range(BITS)]
        nodesets.append(f"v(xdut{index}.{latch})=0")
        measures += [f"let m_static_{index}_{other} = i(v.xdut{index}.vfuse{other})"
                     for other in range(BITS)]
    unknown = sorted(set(PROGRAM_LEVELS) - set(macro.ports))
    if unknown:
        raise BenchError(f"{cell} has no port {', '.join(unknown)}")
    lines += [f"V{port:<8} {port:<8} 0 {level}" for port, level in PROGRAM_LEVELS.items()]
    deck = render(BENCHES / "program_op.sp", {
        "title": "Program access at its operating point",
        "header": setting.header.resolve(),
        "netlist": dut.resolve(),
        "circuit": "\n".join(lines),
        "nodeset": " ".join(nodesets),
        "measures": "\n".join(measures),
        "print": "print " + " ".join(name.split()[1] for name in measures),
    })
    return deck, [line.split()[1] for line in measures]


def program_figures(currents, static):
    """i_fuse_ma from the transient and i_unselected_ua from the operating point,
    for each programmed bit. The selected current of the operating point must
    equal the settled transient, or the two are not the same access."""
    figures = []
    for index, (bit, _) in enumerate(PROGRAM_ACCESSES):
        selected = static[f"m_static_{index}_{bit}"]
        if not abs(selected - currents[index]) <= SETTLE_TOLERANCE * abs(currents[index]):
            raise BenchError(f"bit {bit}: operating point gives {selected:.4e} A, the transient "
                             f"{currents[index]:.4e} A")
        unselected = max(abs(static[f"m_static_{index}_{other}"])
                         for other in range(BITS) if other != bit)
        figures.append(("i_fuse_ma", currents[index] * 1e3))
        figures.append(("i_unselected_ua", unselected * 1e6))
    return figures


def program_run(setting, cell):
    deck, expected = program_deck(setting, cell)
    currents = program_currents(run_ngspice(deck, setting.folder / "program", expected))
    deck, expected = static_deck(setting, cell)
    return program_figures(currents, run_ngspice(deck, setting.folder / "program_op", expected))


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
        "supply": supply(),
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
    # Vsupply reads the current that it delivers as negative.
    delivered = -values["m_supply_peak"]
    if not delivered > 0:
        raise BenchError(f"supply delivers no current in the access (peak {delivered:.3e} A)")
    if not values["m_source_peak"] >= 0:
        raise BenchError(f"source-line PMOS current of {values['m_source_peak']:.3e} A flows "
                         f"from SL into the supply")
    return [("i_vdd_peak_ma", delivered * 1e3), ("i_source_peak_ua", values["m_source_peak"] * 1e6)]


# ------------------------------------------------------------------
# Interactive ngspice
# ------------------------------------------------------------------

DONE = "@@done"
PROMPT = re.compile(r"^ngspice \d+ -> ")
QUIET = re.compile(r"^(?:|Doing analysis at TEMP = .*|Using (?:SPARSE|KLU) .*"
                   r"|No\. of Data Rows : \d+|Reference value : .*"
                   r"|Note: .*(?:gmin|[Ss]ource) step.*|Trying gmin = .*|Supplies reduced to .*)$")


class Session:
    """One ngspice process in pipe mode, given commands and read back between them.

    Each batch of commands ends with an echo of a marker, so the reply of a
    batch is every line up to the marker. ngspice runs on after most errors,
    so every line of a reply must be a measure or a known quiet line.
    """

    def __init__(self, deck, folder, program="ngspice"):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "deck.sp").write_text(deck)
        spice_init(self.folder)
        self.log = open(self.folder / "ngspice.out", "w")
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            self.process = subprocess.Popen([program, "-p", "deck.sp"], cwd=self.folder,
                                            env=environment, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                            text=True, bufsize=1)
        except FileNotFoundError as error:
            self.log.close()
            raise BenchError(f"{program} is not on the path") from error
        except OSError as error:
            self.log.close()
            raise BenchError(f"{program} does not start: {error.strerror or error}") from error
        try:
            loading = self.reply(["set num_threads=1"])
            for number, line in enumerate(loading, 1):
                if TROUBLE.search(line):
                    raise BenchError(f"ngspice while loading, line {number}: {line.strip()}")
        except BenchError:
            self.close()
            raise

    def reply(self, commands):
        try:
            self.process.stdin.write("\n".join([*commands, f"echo {DONE}"]) + "\n")
            self.process.stdin.flush()
        except (BrokenPipeError, ValueError) as error:
            raise BenchError("ngspice stopped taking commands") from error
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise BenchError(f"ngspice ended before {DONE}, see {self.folder / 'ngspice.out'}")
            self.log.write(line)
            line = line.rstrip("\n")
            if line.strip() == DONE:
                return lines
            lines.append(line)

    def measure(self, commands, expected):
        """Values of the m_* vectors that the commands print, each expected one exactly once."""
        values = {}
        for line in self.reply(commands):
            if PROMPT.match(line):
                continue
            stripped = line.strip()
            if TROUBLE.search(stripped):
                raise BenchError(f"ngspice: {stripped}")
            if stripped.startswith("m_"):
                match = MEASURE.match(stripped)
                if not match:
                    raise BenchError(f"ngspice line not understood: {stripped}")
                if match.group(1) in values:
                    raise BenchError(f"measure {match.group(1)} printed twice")
                values[match.group(1)] = float(match.group(2))
                continue
            if not QUIET.match(stripped):
                raise BenchError(f"ngspice line not understood: {stripped}")
        return only_expected(values, expected)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except (BrokenPipeError, ValueError):
                pass
            self.process.stdout.read()
            self.process.wait()
        self.process.stdout.close()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


# ------------------------------------------------------------------
# Trip bench
# ------------------------------------------------------------------

# Static reads of bits 0 and 15 with the latch transparent, in one copy
# of the macro. The fuses of the swept bits are resistors, and each read
# current is taken at the next bit inward, whose fuse stays the kit device
# as drawn.
TRIP_BITS = (0, 15)
READ_BITS = {0: 1, 15: 14}
TRIP_LOW = 100.0
TRIP_HIGH = 1e6
TRIP_TOLERANCE = 0.01
TRIP_STEPS = 40

# Search brackets. The first search spans the whole range, the test read
# starts from the normal trip times the load ratio of about 2, and bit 15
# from bit 0 in the same mode. A bracket without a crossing is widened by
# WIDEN on both sides, up to the whole range.
TEST_BRACKET = (1.5, 2.7)
NEIGHBOUR_BRACKET = (1 / 1.03, 1.03)
WIDEN = 4.0


def bisect_log(reads_high, low, high, tolerance=TRIP_TOLERANCE, steps=TRIP_STEPS):
    """Bracket (below, above, rising) of the one change of reads_high(ohms) between
    low and high, halved on log R until above / below is within 1 + tolerance."""
    if not 0 < low < high:
        raise BenchError(f"search range {low!r} to {high!r} is not increasing and positive")
    at_low, at_high = reads_high(low), reads_high(high)
    if at_low == at_high:
        state = "high" if at_low else "low"
        raise BenchError(f"no crossing between {low:g} and {high:g} ohm, the output is {state} at both")
    for _ in range(steps):
        if high / low <= 1 + tolerance:
            break
        middle = math.sqrt(low * high)
        if reads_high(middle) == at_low:
            low = middle
        else:
            high = middle
    if high / low > 1 + tolerance:
        raise BenchError(f"no bracket within {tolerance:.0%} after {steps} steps")
    return low, high, at_high


def bracket_log(reads_high, low, high, least=TRIP_LOW, most=TRIP_HIGH, widen=WIDEN):
    """Pair of neighbouring resistances between least and most at which reads_high
    differs, found from low to high and widened until the pair holds the one change.

    Every resistance read lies in a sorted list, and two changes along it
    fail the search, because the output must change once between the ends.
    """
    if not 0 < least < most:
        raise BenchError(f"search range {least!r} to {most!r} is not increasing and positive")
    if not least <= low < high <= most:
        raise BenchError(f"start {low!r} to {high!r} is not increasing inside {least:g} to {most:g} ohm")
    if not widen > 1:
        raise BenchError(f"widening factor {widen!r} is not above 1")
    read = {}
    while True:
        for ohms in (low, high):
            if ohms not in read:
                read[ohms] = reads_high(ohms)
        points = sorted(read)
        changes = [(below, above) for below, above in zip(points, points[1:])
                   if read[below] != read[above]]
        if len(changes) > 1:
            found = ", ".join(f"{below:g} to {above:g}" for below, above in changes)
            raise BenchError(f"the output changes more than once, between {found} ohm")
        if changes:
            return changes[0]
        if low == least and high == most:
            state = "high" if read[low] else "low"
            raise BenchError(f"no crossing between {least:g} and {most:g} ohm, the output is {state} at both")
        low, high = max(least, low / widen), min(most, high * widen)


def trip_deck(setting, cell, bits=TRIP_BITS):
    macro = netlist.read(setting.netlist, cell)
    swept = setting.folder / "swept.spice"
    netlist.write(macro, swept, {bit: 1e3 for bit in bits})
    ports = [{"vss": "0", "output": "output"}.get(port, port) for port in macro.ports]
    sources = [f"V{port:<8} {port:<8} 0 0" for port in macro.ports
               if port not in ("vdd", "vss", "output")]
    return render(BENCHES / "trip.sp", {
        "title": "Static read trip of the selected fuse",
        "header": setting.header.resolve(),
        "swept": swept.resolve(),
        "supply": supply(),
        "dut": f"Xdut   {' '.join(ports)} {cell}",
        "sources": "\n".join(sources),
    })


def select(bit, mode, vdd):
    """Control outputs of a static read of one bit, the latch transparent."""
    loads = {"normal": "load_n", "test": "load_t"}
    if mode not in loads:
        raise BenchError(f"no read mode {mode!r}")
    on = {f"werp{bit}", "wlen_rd", loads[mode]}
    names = [f"werp{other}" for other in range(BITS)] + ["wlen_rd", "load_n", "load_t"]
    return [f"alter v{name} dc = {vdd!r}" if name in on else f"alter v{name} dc = 0"
            for name in names]


def trip_search(session, bit, mode, vdd, start=(TRIP_LOW, TRIP_HIGH)):
    """Trip resistance of one bit in one mode and the bit-line voltage there, the
    search starting from the bracket `start`."""
    session.measure(select(bit, mode, vdd), [])
    levels, states = {}, {}

    def reads_high(ohms):
        if ohms not in states:
            values = session.measure([f"alter r.xdut.rfuse{bit} = {ohms!r}", "op",
                                      "let m_output = v(output)", "let m_bl = v(xdut.bl)",
                                      "print m_output m_bl"], ["m_output", "m_bl"])
            levels[ohms] = values["m_bl"]
            states[ohms] = values["m_output"] > vdd / 2
        return states[ohms]

    low, high = bracket_log(reads_high, *start)
    below, above, rising = bisect_log(reads_high, low, high)
    if not rising:
        raise BenchError(f"bit {bit}, {mode} read: OUTPUT is high below the trip and low above it")
    return math.sqrt(below * above), (levels[below] + levels[above]) / 2


def around(ohms, factors):
    """Start bracket of ohms times each factor, held inside the search range."""
    low, high = (min(max(ohms * factor, TRIP_LOW), TRIP_HIGH) for factor in factors)
    if low >= high:
        return TRIP_LOW, TRIP_HIGH
    return low, high


def read_current(session, bit, vdd):
    """Current of the drawn fuse of `bit` in a normal read, positive from the cell
    node to SL."""
    session.measure(select(bit, "normal", vdd), [])
    values = session.measure(["op", f"let m_fuse = -i(v.xdut.vfuse{bit})", "print m_fuse"],
                             ["m_fuse"])
    if not values["m_fuse"] > 0:
        raise BenchError(f"bit {bit}: read current of {values['m_fuse']:.3e} A does not flow "
                         f"from the cell node to SL")
    return values["m_fuse"]


def trip_run(setting, cell, program="ngspice", bits=TRIP_BITS):
    """Figures of the trip bench, in the order of `bits`."""
    unknown = [bit for bit in bits if bit not in READ_BITS]
    if unknown:
        raise BenchError(f"no drawn bit to read beside bit {unknown[0]}")
    deck = trip_deck(setting, cell, bits)
    figures = []
    found = {}
    with Session(deck, setting.folder / "trip", program) as session:
        vdd = session.measure(["let m_vdd = @vsupply[dc]", "print m_vdd"], ["m_vdd"])["m_vdd"]
        if not vdd > 0:
            raise BenchError(f"supply of {vdd!r} V")
        for bit in bits:
            start = around(found["normal"], NEIGHBOUR_BRACKET) if found else (TRIP_LOW, TRIP_HIGH)
            normal, level = trip_search(session, bit, "normal", vdd, start)
            start = around(found["test"], NEIGHBOUR_BRACKET) if found else around(normal, TEST_BRACKET)
            test, _ = trip_search(session, bit, "test", vdd, start)
            found = {"normal": normal, "test": test}
            current = read_current(session, READ_BITS[bit], vdd)
            figures += [("r_trip_normal_kohm", normal / 1e3), ("r_trip_test_kohm", test / 1e3),
                        ("trip_ratio", test / normal), ("i_read_ua", current * 1e6),
                        ("v_m_v", level)]
    return figures


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

BENCH_TABLE = {
    "access": (access_deck, access_figures),
}
RUNS = {
    "program": program_run,
    "trip": trip_run,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wakes.bench",
                                     description="Run one command bench under signoff.")
    parser.add_argument("bench", choices=sorted([*BENCH_TABLE, *RUNS]))
    parser.add_argument("--cell", default="otp16")
    args = parser.parse_args(argv)

    try:
        setting = setting_from_environment()
        if args.bench in RUNS:
            figures = RUNS[args.bench](setting, args.cell)
        else:
            make_deck, figures_of = BENCH_TABLE[args.bench]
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
