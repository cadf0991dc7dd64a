"""Sleep current of the tuner logic"""
import math
import os
import re
import subprocess
import sys
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .drift import compose
from .measure import MeasureError
from .model_bench import needed, read_figures, simulate

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "tuner.sv"
DECK = ROOT / "benches" / "leakage.sp"
TOP = "tuner"
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
LIBERTY = STDCELL / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_SPICE = STDCELL / "spice" / "sg13g2_stdcell.spice"
SYNTHESIS_SECONDS = 600

# cells that the kit's place-and-route platform keeps out of synthesis
DONT_USE = ("sg13g2_lgcp_1", "sg13g2_sighold", "sg13g2_slgcp_1", "sg13g2_dfrbp_2")
TIE_HIGH = ("sg13g2_tiehi", "L_HI")
TIE_LOW = ("sg13g2_tielo", "L_LO")
BUFFER = ("sg13g2_buf_1", "A", "X")

# kit cell supply pins and the subcircuit's own
CELL_SUPPLIES = ("VDD", "VSS")
SUPPLIES = ("vdd", "vss")

# the logic's instance in the deck
INSTANCE = "xlogic"

# the two stored words, the register that holds them and its flag
WORDS = (0, 31)
BITS = 5
LEVEL_MARGIN = 0.1

# the slave latch of each kit flop that can hold the register: the node at Q's level, and its complement
STORAGE = {"sg13g2_dfrbpq_1": ("net5", "net2"), "sg13g2_dfrbp_1": ("net5", "net2")}

# ngspice's notes when the operating point fails and it falls back on a transient one
FAILED_OPERATING_POINT = ("transient op started", "operating point could not be simulated", "gmin stepping failed")

# largest change between the two halves of the window
SETTLED = 0.01

TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+|[^\s]")


def log(text):
    print(f"leakage: {text}", file=sys.stderr, flush=True)


# Synthesis

def synthesis_script(rtl, liberty, netlist, top=TOP):
    dont_use = " ".join(f"-dont_use {cell}" for cell in DONT_USE)
    return "\n".join([
        f"read_liberty -lib {liberty}",
        f"read_slang {rtl}",
        f"hierarchy -check -top {top}",
        f"synth -top {top} -flatten",
        f"dfflibmap -liberty {liberty} {dont_use}",
        "opt",
        "setundef -zero",
        f"abc -liberty {liberty} {dont_use}",
        "splitnets",
        "opt_clean -purge",
        f"hilomap -singleton -hicell {' '.join(TIE_HIGH)} -locell {' '.join(TIE_LOW)}",
        f"insbuf -buf {' '.join(BUFFER)}",
        "check -assert -mapped",
        f"stat -liberty {liberty}",
        f"write_verilog -noattr -noexpr -nohex -nodec {netlist}",
    ]) + "\n"


def synthesise(folder, rtl=RTL, liberty=LIBERTY):
    """Map the RTL onto the kit's cells with yosys; return the netlist's path."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{TOP}.v"
    netlist.unlink(missing_ok=True)
    (folder / "synth.ys").write_text(synthesis_script(rtl, liberty, netlist))
    log(f"synthesising {Path(rtl).name}")

    # abc can stall on a private temporary folder, so yosys gets /tmp
    environment = dict(os.environ, TMPDIR="/tmp")
    with open(folder / "synth.log", "w") as output:
        result = subprocess.run(["yosys", "-q", "-l", "yosys.log", "-s", "synth.ys"], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, env=environment, timeout=SYNTHESIS_SECONDS)
    if result.returncode != 0 or not netlist.is_file():
        raise MeasureError(f"synthesis failed in {folder} (exit {result.returncode})")
    return netlist


# Netlist to SPICE

class Netlist:
    """A flat structural netlist: its module, port bits in order and cell instances."""

    def __init__(self, module, ports, instances):
        self.module, self.ports, self.instances = module, ports, instances


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"(?<!\\)//[^\n]*", " ", text)
    return TOKEN.findall(text)


def read_netlist(text):
    """Parse the structural Verilog that yosys writes with -noattr -noexpr.

    Every connection must be one bit of a named net; a constant, a concatenation or an
    assign fails, because synthesis must leave tie cells and buffers in their place.
    """
    words = tokens(text)
    position = 0

    def peek():
        return words[position] if position < len(words) else None

    def take(expected=None):
        nonlocal position
        if position >= len(words):
            raise MeasureError("the netlist ends inside a statement")
        word = words[position]
        if expected is not None and word != expected:
            raise MeasureError(f"netlist: '{expected}' expected, '{word}' found")
        position += 1
        return word

    def name():
        word = take()
        if not re.fullmatch(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*", word):
            raise MeasureError(f"netlist: a name expected, '{word}' found")
        return word.lstrip("\\")

    def number():
        word = take()
        if not word.isdigit():
            raise MeasureError(f"netlist: a number expected, '{word}' found")
        return int(word)

    take("module")
    module = name()
    order = []
    take("(")
    while peek() != ")":
        order.append(name())
        if peek() == ",":
            take(",")
    take(")")
    take(";")

    ranges, directions, instances = {}, {}, []
    while peek() != "endmodule":
        keyword = take()
        if keyword in ("input", "output", "inout", "wire"):
            bits = None
            if peek() == "[":
                take("[")
                first = number()
                take(":")
                last = number()
                take("]")
                step = -1 if first > last else 1
                bits = list(range(first, last + step, step))
            while True:
                declared = name()
                if declared in ranges and ranges[declared] != bits:
                    raise MeasureError(f"netlist: {declared} is declared twice with different widths")
                ranges[declared] = bits
                if keyword != "wire":
                    directions[declared] = keyword
                if peek() != ",":
                    break
                take(",")
            take(";")
        elif keyword == "assign":
            raise MeasureError("netlist: an assign statement, where a buffer cell belongs")
        else:
            cell = keyword.lstrip("\\")
            instance = name()
            connections = {}
            take("(")
            while peek() != ")":
                take(".")
                pin = name()
                take("(")
                if peek() == ")":
                    raise MeasureError(f"netlist: pin {pin} of {instance} is left open")
                net = name()
                index = None
                if peek() == "[":
                    take("[")
                    index = number()
                    take("]")
                take(")")
                if pin in connections:
                    raise MeasureError(f"netlist: pin {pin} of {instance} is connected twice")
                connections[pin] = (net, index)
                if peek() == ",":
                    take(",")
            take(")")
            take(";")
            instances.append((cell, instance, connections))
    take("endmodule")

    # check every bit against its declaration
    for cell, instance, connections in instances:
        for pin, (net, index) in connections.items():
            if net not in ranges:
                raise MeasureError(f"netlist: {instance}.{pin} is on {net}, which is not declared")
            bits = ranges[net]
            if (bits is None) != (index is None) or (index is not None and index not in bits):
                raise MeasureError(f"netlist: {instance}.{pin} is on a bit that {net} does not have")

    ports = []
    for port in order:
        if port not in directions:
            raise MeasureError(f"netlist: port {port} has no direction")
        bits = ranges[port]
        ports += [(port, None)] if bits is None else [(port, bit) for bit in bits]
    return Netlist(module, ports, instances)


def cell_ports(text):
    """Pin order of every subcircuit in a SPICE library, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    ports = {}
    for line in joined.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            ports[words[1].lower()] = [word for word in words[2:] if "=" not in word]
    return ports


def node(net, index):
    """A SPICE node for one bit: fw[4] becomes fw_4; other characters become underscores."""
    base = re.sub(r"[^A-Za-z0-9_]", "_", net)
    return base if index is None else f"{base}_{index}"


def spice_subcircuit(netlist, library):
    """The netlist as a SPICE subcircuit on the library's cells, the supplies last."""
    nodes = {}
    for cell, instance, connections in netlist.instances:
        for bit in connections.values():
            nodes.setdefault(bit, node(*bit))
    for bit in netlist.ports:
        nodes.setdefault(bit, node(*bit))
    # SPICE nodes ignore case, and 0 is ground
    taken = Counter(name.lower() for name in nodes.values())
    clashes = sorted(name for name, count in taken.items() if count > 1 or name in SUPPLIES + ("0",))
    if clashes:
        raise MeasureError(f"netlist: nets that clash as SPICE nodes: {', '.join(clashes)}")

    pins = [nodes[bit] for bit in netlist.ports] + list(SUPPLIES)
    lines = [f".subckt {netlist.module} {' '.join(pins)}"]
    names = set()
    for cell, instance, connections in netlist.instances:
        order = library.get(cell.lower())
        if order is None:
            raise MeasureError(f"netlist: cell {cell} is not in the kit's SPICE")
        supplies = dict(zip(CELL_SUPPLIES, SUPPLIES))
        missing = [pin for pin in order if pin not in connections and pin not in supplies]
        unknown = [pin for pin in connections if pin not in order or pin in supplies]
        if missing or unknown:
            raise MeasureError(f"netlist: {instance} ({cell}) leaves {missing or 'no pin'} open and names "
                               f"{unknown or 'no pin'} that the cell does not have")
        label = instance_label(instance)
        if label.lower() in names:
            raise MeasureError(f"netlist: two instances become {label}")
        names.add(label.lower())
        connected = [supplies[pin] if pin in supplies else nodes[connections[pin]] for pin in order]
        lines.append(f"{label} {' '.join(connected)} {cell}")
    lines.append(f".ends {netlist.module}")
    return "\n".join(lines) + "\n"


def instance_nodes(deck_text, label=INSTANCE):
    """Nodes of one instance in a deck, continuation lines joined, without its subcircuit."""
    joined = re.sub(r"\n\+", " ", deck_text)
    for line in joined.splitlines():
        words = line.split()
        if words and words[0].lower() == label:
            return words[1:-1]
    raise MeasureError(f"the deck has no instance {label}")


def check_pins(deck_text, netlist):
    """Fail unless the deck's logic instance lists the netlist's port bits in their order.

    The deck writes fw4 where the subcircuit has fw_4, so underscores and case are ignored.
    """
    def plain(name):
        return name.replace("_", "").lower()

    nodes = instance_nodes(deck_text)
    expected = [node(*bit) for bit in netlist.ports]
    if [plain(name) for name in nodes[:-len(SUPPLIES)]] != [plain(name) for name in expected] \
            or len(nodes) != len(expected) + len(SUPPLIES):
        raise MeasureError(f"the deck connects {INSTANCE} to {' '.join(nodes)}, but the logic's pins are "
                           f"{' '.join(expected + list(SUPPLIES))}")


def cell_counts(netlist):
    return Counter(cell for cell, _, _ in netlist.instances)


def instance_label(instance):
    return "x" + re.sub(r"[^A-Za-z0-9_]", "_", instance)


def bit_name(net, index):
    """One name for a bit, whether synthesis kept it in a vector (word, 0) or split it (word[0])."""
    return net if index is None else f"{net}[{index}]"


def register_levels(word):
    """The level of each bit of the word register and of its flag, for a stored word."""
    levels = {f"word[{bit}]": word >> bit & 1 for bit in range(BITS)}
    levels["word_valid"] = 1
    return levels


def state_conditions(netlist, levels, vdd, storage=None, top=INSTANCE):
    """.ic lines that set the flops on the given nets to their levels, through their slave latches.

    In power-down every other flop is held by pd's asynchronous reset and the latch is
    transparent, so the word register and its flag are the logic's whole state.
    """
    storage = STORAGE if storage is None else storage
    drivers = {bit_name(*connections["Q"]): (cell, instance) for cell, instance, connections in netlist.instances
               if "Q" in connections}
    lines = []
    for bit, level in levels.items():
        if bit not in drivers:
            raise MeasureError(f"no flop drives {bit} from its Q, so the bench cannot set it")
        cell, instance = drivers[bit]
        if cell.lower() not in storage:
            raise MeasureError(f"{bit} is held by a {cell}, whose latch nodes the bench does not know")
        same, opposite = storage[cell.lower()]
        path = f"{top}.{instance_label(instance)}"
        lines.append(f".ic v({path}.{same})={level * vdd:g} v({path}.{opposite})={(1 - level) * vdd:g}")
    return "\n".join(lines) + "\n"


# Figures

def level_bit(value, vdd, label):
    """A logic level: 1 or 0 within LEVEL_MARGIN of a rail, otherwise a failure."""
    if not math.isfinite(value):
        raise MeasureError(f"{label} is not a number")
    if abs(value - vdd) <= LEVEL_MARGIN * vdd:
        return 1
    if abs(value) <= LEVEL_MARGIN * vdd:
        return 0
    raise MeasureError(f"{label} reads {value:.3g} V, off both logic levels")


def stored_word(figures, vdd):
    """The word on bank[4:0] and the valid flag at the end of the run."""
    names = [f"bank{bit}" for bit in range(BITS)] + ["word_valid"]
    values = needed(figures, names, "the leakage deck")
    word = sum(level_bit(values[f"bank{bit}"], vdd, f"bank{bit}") << bit for bit in range(BITS))
    return word, level_bit(values["word_valid"], vdd, "word_valid")


def check_state(figures, vdd, expected):
    """Fail unless the logic sleeps, ready low, with the expected word and its flag."""
    ready = needed(figures, ["ready"], "the leakage deck")["ready"]
    if level_bit(ready, vdd, "ready") != 0:
        raise MeasureError("ready is high in power-down")
    word, valid = stored_word(figures, vdd)
    if word != expected or valid != 1:
        raise MeasureError(f"the logic holds word {word} with word_valid {valid}, "
                           f"word {expected} with word_valid 1 expected")


def sleep_current(figures):
    """Supply current in nA over the settled window; both halves must be positive and agree."""
    values = needed(figures, ["first_na", "second_na"], "the leakage deck")
    first, second = values["first_na"], values["second_na"]
    if first <= 0 or second <= 0:
        raise MeasureError(f"the logic draws {first:.4g} and {second:.4g} nA, not a positive current")
    if abs(second - first) > SETTLED * (first + second) / 2:
        raise MeasureError(f"the current moves from {first:.4g} to {second:.4g} nA, so it has not settled")
    return (first + second) / 2


def worse(currents):
    """The word that leaks more and its current."""
    if not currents:
        raise MeasureError("no currents to compare")
    word = max(currents, key=currents.get)
    return word, currents[word]


def run_word(word, base, deck, vdd):
    """Simulate one stored word; return its sleep current in nA."""
    folder = base / f"word{word}"
    figures = read_figures(simulate(folder, deck))
    text = "".join((folder / name).read_text(errors="replace") for name in ("run.log", "run.err")).lower()
    if "timestep too small" in text:
        raise MeasureError(f"ngspice stopped with 'timestep too small' in {folder}")
    failed = [note for note in FAILED_OPERATING_POINT if note in text]
    if failed:
        raise MeasureError(f"the operating point failed in {folder} ({failed[0]})")
    check_state(figures, vdd, word)
    return sleep_current(figures)


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        base = Path(os.environ["SIGNOFF_DIR"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"leakage: {error.args[0]} is not set", file=sys.stderr)
        return 1
    started = time.time()
    try:
        # map the logic and write it on the kit's cells
        mapped = read_netlist(synthesise(base / "synthesis").read_text())
        check_pins(DECK.read_text(), mapped)
        library = cell_ports(CELL_SPICE.read_text())
        counts = cell_counts(mapped)
        log(f"{sum(counts.values())} cells: " + ", ".join(f"{count} {cell}" for cell, count in sorted(counts.items())))
        logic = f"* tuner logic on the kit's cells\n.include {CELL_SPICE}\n" + spice_subcircuit(mapped, library)
        for word in WORDS:
            (base / f"word{word}").mkdir(parents=True, exist_ok=True)
            (base / f"word{word}" / "logic.spice").write_text(logic)
            (base / f"word{word}" / "state.spice").write_text(
                f"* word {word} and its flag in the register\n" + state_conditions(mapped, register_levels(word), vdd))

        # sleep with each word, both runs at once
        deck = compose(DECK, header, netlist, temperature)
        with ThreadPoolExecutor(max_workers=len(WORDS)) as pool:
            runs = {word: pool.submit(run_word, word, base, deck, vdd) for word in WORDS}
            currents = {word: run.result() for word, run in runs.items()}
        word, current = worse(currents)
    except (MeasureError, subprocess.TimeoutExpired, OSError) as error:
        print(f"leakage: {error}", file=sys.stderr)
        return 1
    log(f"done in {time.time() - started:.0f} s, word {word} leaks more")
    for stored, value in sorted(currents.items()):
        print(f"word{stored}_na = {value:.6g}")
    print(f"logic_pd_na = {current:.6g}")
    print(f"logic_cells = {sum(counts.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
