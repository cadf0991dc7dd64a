"""Loop gain of ota1 on the drawn int1's wiring capacitance"""
import argparse
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

from .chop_noise import subcircuits
from .drift import compose
from .measure import MeasureError
from .model_bench import bench_environment, simulate

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "loop1_extracted.sp"
LOADS_FILE = "loads.spice"
CELL = "int1"
AMPLIFIER_CELL = "ota1"

# int1's nets at ota1 and the loop bench's nodes
# ota1's inputs sn and sp load the bench's summing nodes vgp and vgn, its outputs x1p and x1n
# the bench's outp and outn. A net of ota1's own is xota_NET in the flat extraction and
# xota.NET in the bench. Every other net of int1 is taken as AC ground.
PORTS = {"sn": "vgp", "sp": "vgn", "x1p": "outp", "x1n": "outn"}
AMPLIFIER = "xota"

# nets that a drawn int1 with its choppers must carry
REQUIRED = ("sn", "sp", "x1p", "x1n", "xota_gatep", "xota_gaten", "xota_drainp", "xota_drainn",
            "xota_firstp", "xota_firstn", "xota_zerop", "xota_zeron", "xota_sense", "xota_tail")

PHASES = ("straight", "crossed")
WORDS = (0, 31)
RESULT = re.compile(r"^(straight|crossed), word (\d+): pm (\S+) deg, cm pm (\S+) deg, crossover (\S+) MHz")
UNITS = {"p": 1e-12, "f": 1e-15, "n": 1e-9, "u": 1e-6, "a": 1e-18, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[pfnuam])?[a-z]*$")


def log(text):
    print(f"loop_extracted: {text}", file=sys.stderr, flush=True)


# Extraction

def spice_number(word):
    """A SPICE value such as 1.2e-15, 1.2f or 3.4fF, in SI units."""
    match = NUMBER.match(word.lower())
    if not match:
        raise MeasureError(f"{word} is not a SPICE value")
    scale = 1e6 if match.group(2) == "meg" else UNITS.get(match.group(2), 1.0)
    return float(match.group(1)) * scale


def capacitors(cells, cell=CELL):
    """Every capacitor element of a subcircuit as (net, net, farads)."""
    if cell not in cells:
        raise MeasureError(f"the netlist has no subcircuit {cell}")
    found = []
    for words in cells[cell][1]:
        if not words[0].startswith("c"):
            continue
        if len(words) < 4:
            raise MeasureError(f"capacitor {words[0]} of {cell} has no value")
        value = spice_number(words[3].removeprefix("c=").removeprefix("value="))
        if value < 0:
            raise MeasureError(f"capacitor {words[0]} of {cell} is negative")
        found.append((words[1], words[2], value))
    if not found:
        raise MeasureError(f"{cell} holds no capacitors: it is not an extraction")
    return found


def amplifier_nets(cells, cell=AMPLIFIER_CELL):
    """Nets of ota1's own, its ports left out."""
    if cell not in cells:
        raise MeasureError(f"the netlist has no subcircuit {cell}")
    ports, lines = cells[cell]
    nets = set()
    for words in lines:
        nodes = [word for word in words[1:] if "=" not in word]
        if words[0].startswith("x"):
            nets.update(nodes[:-1])
        elif words[0][0] in "rcl":
            nets.update(nodes[:2])
    return nets - set(ports) - {"0"}


def bench_nodes(nets, own):
    """The bench node of each extracted net, or None for AC ground."""
    nodes = {}
    for net in nets:
        if net in PORTS:
            nodes[net] = PORTS[net]
        elif net.startswith(AMPLIFIER + "_"):
            local = net[len(AMPLIFIER) + 1:]
            if local not in own:
                raise MeasureError(f"the extraction's {net} is no net of {AMPLIFIER_CELL}")
            nodes[net] = f"{AMPLIFIER}.{local}"
        else:
            nodes[net] = None
    return nodes


def lump(found, nodes, required=REQUIRED):
    """Capacitance per bench node to ground and per pair of bench nodes.

    A capacitor between two of ota1's nets stays between them; one from ota1's net to any
    other net of int1 goes to ground; one between two other nets is left out.
    """
    carried = {net for first, second, _ in found for net in (first, second)}
    missing = [net for net in required if net not in carried]
    if missing:
        raise MeasureError(f"the extraction has no capacitance on {', '.join(missing)}")
    ground, coupling = defaultdict(float), defaultdict(float)
    for first, second, value in found:
        one, other = nodes[first], nodes[second]
        if one == other:
            continue
        if one is None:
            ground[other] += value
        elif other is None:
            ground[one] += value
        else:
            coupling[tuple(sorted((one, other)))] += value
    return dict(ground), dict(coupling)


def loads_text(ground, coupling):
    """SPICE capacitors of the lumped loads."""
    lines = ["* int1's extracted wiring capacitance on ota1's nets, lumped"]
    for index, (node, value) in enumerate(sorted(ground.items())):
        lines.append(f"cground{index} {node} 0 {value:.6g}")
    for index, ((one, other), value) in enumerate(sorted(coupling.items())):
        lines.append(f"ccoupling{index} {one} {other} {value:.6g}")
    return "\n".join(lines) + "\n"


def loads(netlist_text, extraction_text=None):
    """Lumped loads from int1's extraction and the bench's ota1, with the capacitance on each node."""
    cells = subcircuits(netlist_text)
    extracted = subcircuits(extraction_text) if extraction_text is not None else cells
    found = capacitors(extracted)
    nodes = bench_nodes({net for first, second, _ in found for net in (first, second)}, amplifier_nets(cells))
    ground, coupling = lump(found, nodes)
    on_node = defaultdict(float, ground)
    for (one, other), value in coupling.items():
        on_node[one] += value
        on_node[other] += value
    return ground, coupling, dict(on_node)


# Results

def read_results(text):
    """Margins and crossover of each phase and word from the deck's output."""
    results = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if match:
            phase, word = match.group(1), int(match.group(2))
            try:
                values = tuple(float(match.group(index)) for index in (3, 4, 5))
            except ValueError as error:
                raise MeasureError(f"garbled result line: {line.strip()}") from error
            results[phase, word] = values
    missing = [f"{phase} word {word}" for phase in PHASES for word in WORDS if (phase, word) not in results]
    if missing:
        raise MeasureError(f"the loop deck gave no margins for {', '.join(missing)}")
    return results


def figures(results, on_node):
    """Worst margins over phases and words, then each one, and the loads for the record."""
    values = {
        "pm_deg": min(pm for pm, _, _ in results.values()),
        "cm_pm_deg": min(cm_pm for _, cm_pm, _ in results.values()),
    }
    for phase in PHASES:
        for word in WORDS:
            pm, cm_pm, _ = results[phase, word]
            values[f"pm{word}_{phase}_deg"] = pm
            values[f"cm_pm{word}_{phase}_deg"] = cm_pm
    values["ugf_mhz"] = max(crossover for _, _, crossover in results.values())
    values["lumped_pf"] = 1e12 * sum(on_node.values())
    values["summing_ff"] = 1e15 * max(on_node.get(PORTS["sn"], 0.0), on_node.get(PORTS["sp"], 0.0))
    values["output_ff"] = 1e15 * max(on_node.get(PORTS["x1p"], 0.0), on_node.get(PORTS["x1n"], 0.0))
    return values


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m rebtune.loop_extracted")
    parser.add_argument("--extraction", type=Path,
                        help="int1's extracted netlist; by default int1 in $SIGNOFF_NETLIST")
    options = parser.parse_args(arguments)
    try:
        header, netlist, folder, temperature = bench_environment()
        try:
            netlist_text = Path(netlist).read_text()
            extraction_text = options.extraction.read_text() if options.extraction else None
        except (OSError, UnicodeDecodeError) as error:
            raise MeasureError(f"cannot read the netlist: {error}") from error

        # lump the extraction onto the bench's nodes
        ground, coupling, on_node = loads(netlist_text, extraction_text)
        (folder / LOADS_FILE).write_text(loads_text(ground, coupling))
        for node, value in sorted(on_node.items()):
            log(f"{node}: {1e15 * value:.1f} fF")

        # run both phases at both words
        text = simulate(folder, compose(DECK, header, netlist, temperature))
        values = figures(read_results(text), on_node)
    except (MeasureError, subprocess.TimeoutExpired) as error:
        log(str(error))
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
