"""Chopped in-band noise of the first integrator"""
import bisect
import math
import re
import sys
from pathlib import Path

import numpy

from .measure import MeasureError, read_table
from .post import run_folder

CHOP_HZ = 256e3 / 32
BAND = (0.5, 250.0)

# files and instances of benches/noise_chop.sp
INT1_FILE = "noise_chop_int1.dat"
OTA1_FILE = "noise_chop_ota1.dat"
DECK_FILE = "run.sp"
INT1_ROOT = "xint1"
OTA1_ROOT = "xota"

# ota1's nets around its choppers
# Magic names a net of a flattened instance by the instance and the net, so the extraction
# of int1 holds ota1's gatep as xota_gatep.
AMPLIFIER_CELL = "ota1"
AMPLIFIER = "xota"
FIRST_STAGE = ("firstp", "firstn")
PAIR_GATES = ("gatep", "gaten")
CHOPPER_PHASES = ("straight", "crossed")
MOS_MODELS = ("sg13_lv_pmos", "sg13_lv_nmos", "sg13_hv_pmos", "sg13_hv_nmos")
VECTOR_START = re.compile(r"^(onoise_|inoise_|frequency$)")


def log(text):
    print(f"chop_noise: {text}", file=sys.stderr, flush=True)


# Densities

class Noise:
    """One .noise sweep: input-referred power density, gain and each device's output density."""

    def __init__(self, frequency, input_density, gain_squared, devices):
        self.frequency = frequency
        self.input_density = input_density
        self.gain_squared = gain_squared
        self.devices = devices

    def share(self, paths):
        """Input-referred power density of the devices at the given instance paths."""
        chosen = {element: density for element, density in self.devices.items() if parent(element) in paths}
        missing = set(paths) - {parent(element) for element in chosen}
        if missing:
            raise MeasureError(f"no noise of {', '.join(sorted(missing))}")
        return sum(chosen.values()) / self.gain_squared


def parent(element):
    """Instance path of a noise element: n.xint1.xota.xinputp.nsg13_lv_pmos is in xint1.xota.xinputp."""
    return ".".join(element.split(".")[1:-1])


def vector_names(header):
    """Vector names of a wrdata header.

    Some of the kit's resistor sources have spaces in their names ('nr1_body 1/f noise'), so
    a header word that starts no vector is joined to the one before.
    """
    names = []
    for word in header.split():
        if VECTOR_START.match(word) or not names:
            names.append(word)
        else:
            names[-1] += " " + word
    return names


def read_noise(path):
    """Read a wrdata file of a .noise density plot with every device's vector."""
    names, data = read_table(path, vector_names)

    # find the two spectra and the device totals
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name, []).append(index)
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in columns:
            raise MeasureError(f"{path} has no {name}")
    frequency = data[:, columns["frequency"][0]]
    if frequency.size < 2 or numpy.any(frequency <= 0) or numpy.any(numpy.diff(frequency) <= 0):
        raise MeasureError(f"{path}: the frequencies do not rise")
    input_density = data[:, columns["inoise_spectrum"][0]] ** 2
    output_density = data[:, columns["onoise_spectrum"][0]] ** 2
    if numpy.any(input_density <= 0) or numpy.any(output_density <= 0):
        raise MeasureError(f"{path}: a spectrum is not positive")
    return Noise(frequency, input_density, output_density / input_density, device_totals(columns, data, path))


def device_totals(columns, data, path):
    """Each noise element's total output power density, by its name (n.xint1.xota.xinputp.nsg13_lv_pmos).

    ngspice names a total onoise_<letter>.<path>.<element> and each of its sources
    onoise_<letter>.<path>.<element>_<source>.
    """
    names = sorted(name for name in columns if name.startswith("onoise_") and name != "onoise_spectrum")
    devices = {}
    for name in names:
        following = bisect.bisect_left(names, name + "_")
        if following == len(names) or not names[following].startswith(name + "_"):
            continue
        if len(columns[name]) != 1:
            raise MeasureError(f"{path}: the noise of {name} appears twice")
        devices[name[len("onoise_"):]] = data[:, columns[name][0]] ** 2
    if not devices:
        raise MeasureError(f"{path} has no device's noise; run .noise with its summary argument")
    return devices


# Netlist

def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """{name: (ports, lines)} of every subcircuit in a netlist, the lines outside any under "".

    Each line is its list of words, continuations joined and comments dropped.
    """
    cells, current = {"": ([], [])}, ""
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt" and len(words) >= 2:
            current = words[1]
            cells[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            current = ""
        else:
            cells[current][1].append(words)
    return cells


def read_netlist(deck):
    """Subcircuits and top-level instances of a run deck and the files it includes.

    Returns {cell: (ports, instances)} with the top level under the name "", and each
    instance as (name, nets, model). The deck's first line is its title.
    """
    deck = Path(deck)
    cells = {"": ([], [])}

    def read(path, seen, title=False):
        try:
            text = path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise MeasureError(f"cannot read {path}: {error}") from error
        if title:
            text = text.partition("\n")[2]
        for cell, (ports, lines) in subcircuits(text).items():
            if cell:
                cells[cell] = (ports, [])
            for words in lines:
                if words[0] == ".include" and len(words) == 2:
                    included = (path.parent / words[1].strip("'\"")).resolve()
                    if included not in seen:
                        seen.add(included)
                        read(included, seen)
                elif words[0].startswith("x"):
                    nodes = [word for word in words[1:] if "=" not in word]
                    if len(nodes) < 2:
                        raise MeasureError(f"{path}: instance without a model: {' '.join(words)}")
                    cells[cell][1].append((words[0], nodes[:-1], nodes[-1]))

    read(deck, {deck.resolve()}, title=True)
    return cells


class Device:
    """A kit device under the bench: its path, model, nets as its cell names them, and nets resolved.

    A resolved net is (cell, name, instance path) of the cell in which it is internal; a
    net of the deck's top level has the cell "".
    """

    def __init__(self, path, model, local, nets):
        self.path, self.model, self.local, self.nets = path, model, local, nets

    def is_switch(self):
        return self.model in MOS_MODELS and len(self.local) == 4 and self.local[1] in CHOPPER_PHASES

    def channel(self):
        return (self.nets[0], self.nets[2]) if self.model in MOS_MODELS and len(self.nets) == 4 else ()


def leaf_devices(cells, root):
    """Kit devices under a top-level instance."""
    instances = {name: (nets, model) for name, nets, model in cells[""][1]}
    if root not in instances:
        raise MeasureError(f"the deck has no instance {root}")
    nets, model = instances[root]
    if model not in cells:
        raise MeasureError(f"the deck's {root} is a {model}, which no netlist defines")
    devices = []

    def walk(path, cell, outer):
        ports, inner = cells[cell]
        if len(ports) != len(outer):
            raise MeasureError(f"{path} has {len(outer)} nets for the {len(ports)} ports of {cell}")
        binding = dict(zip(ports, outer))
        for name, local, model in inner:
            resolved = [binding.get(net, (cell, net, path)) for net in local]
            if model in cells:
                walk(f"{path}.{name}", model, resolved)
            else:
                devices.append(Device(f"{path}.{name}", model, local, resolved))

    walk(root, model, [("", net, "") for net in nets])
    return devices


def amplifier_net(net, names):
    """Whether a resolved net is one of ota1's own nets of these names, drawn or flat."""
    cell, local, _ = net
    return (cell == AMPLIFIER_CELL and local in names) or local in {f"{AMPLIFIER}_{name}" for name in names}


def chopped_paths(cells, root):
    """Paths of the devices between the choppers under a top-level instance.

    The output-side switches connect firstp and firstn to the nets between the choppers. From
    those, every device channel is followed, except through a switch or into a net outside
    the instance (the supplies), so the pair, its tail and any chopped load are found.
    """
    devices = leaf_devices(cells, root)
    switches = [device for device in devices if device.is_switch()]
    seeds = set()
    for device in switches:
        drain, source = device.channel()
        if amplifier_net(drain, FIRST_STAGE):
            seeds.add(source)
        elif amplifier_net(source, FIRST_STAGE):
            seeds.add(drain)
    if not seeds:
        raise MeasureError(f"{root}: no chopper switch meets ota1's first stage; ota1 is not chopped")

    # follow the channels from the seeds
    reached, chopped, frontier = set(seeds), set(), list(seeds)
    while frontier:
        net = frontier.pop()
        for device in devices:
            ends = device.channel()
            if device.is_switch() or net not in ends:
                continue
            chopped.add(device.path)
            for end in ends:
                if end not in reached and end[0] != "":
                    reached.add(end)
                    frontier.append(end)

    # the input pair must be among them
    gates = {device.nets[1][1] for device in devices
             if device.path in chopped and device.model in MOS_MODELS and amplifier_net(device.nets[1], PAIR_GATES)}
    if len(gates) != 2:
        raise MeasureError(f"{root}: the devices between the choppers hold no input pair on gatep and gaten")
    return sorted(chopped)


# Spectra

def interpolate(frequency, density, at):
    """Power density at the given frequencies, straight lines on log-log axes."""
    at = numpy.atleast_1d(numpy.asarray(at, dtype=float))
    if numpy.any(at < frequency[0] * (1 - 1e-9)) or numpy.any(at > frequency[-1] * (1 + 1e-9)):
        raise MeasureError(f"a frequency lies outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    return numpy.exp(numpy.interp(numpy.log(at), numpy.log(frequency), numpy.log(density)))


def integrate(frequency, density, low, high):
    """Integral of a power density from low to high, as power laws between the points."""
    if not frequency[0] * (1 - 1e-9) <= low < high <= frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"the band {low:g} to {high:g} Hz is not within the sweep")
    if numpy.any(density <= 0):
        raise MeasureError("a density is not positive")
    inside = (frequency > low) & (frequency < high)
    points = numpy.concatenate(([low], frequency[inside], [high]))
    values = interpolate(frequency, density, points)
    total = 0.0
    for first, second, start, stop in zip(points[:-1], points[1:], values[:-1], values[1:]):
        ratio = second / first
        exponent = math.log(stop / start) / math.log(ratio)
        if abs(exponent + 1) < 1e-9:
            total += start * first * math.log(ratio)
        else:
            total += start * first * (ratio ** (exponent + 1) - 1) / (exponent + 1)
    return total


def chop_weights(count):
    """Weights of the odd harmonics 1, 3, ... of a square wave, 8 / (pi k)^2."""
    harmonics = numpy.arange(1, 2 * count, 2)
    return harmonics, 8 / (math.pi ** 2 * harmonics ** 2)


def chopped(frequency, density, at, chop_hz=CHOP_HZ):
    """Power density modulated by a +-1 square wave at chop_hz, at the given frequencies.

    Each odd harmonic k moves the density at k chop_hz +- f to f. Harmonics past the sweep
    take the density at its top point, which bounds a falling density from above. Returns the
    density and the weight that the top point carried.
    """
    at = numpy.atleast_1d(numpy.asarray(at, dtype=float))
    count = int((frequency[-1] - at.max()) // chop_hz + 1) // 2
    if count < 1:
        raise MeasureError(f"the sweep ends at {frequency[-1]:g} Hz, below the chopper's {chop_hz:g} Hz")
    harmonics, weights = chop_weights(count)
    below = interpolate(frequency, density, numpy.abs(at[:, None] - harmonics[None, :] * chop_hz).ravel())
    above = interpolate(frequency, density, (at[:, None] + harmonics[None, :] * chop_hz).ravel())
    folded = (below + above).reshape(at.size, count) / 2
    tail = 1 - weights.sum()
    return folded @ weights + tail * density[-1], tail


def flicker_corner(frequency, density):
    """Frequency at which the density falls to twice its white floor, the sweep's lowest value."""
    white = density.min()
    above = density > 2 * white
    if not above[0]:
        raise MeasureError(f"the density at {frequency[0]:g} Hz is already within twice its floor")
    last = int(numpy.argmin(above)) - 1
    first, second = frequency[last], frequency[last + 1]
    start, stop = density[last], density[last + 1]
    fraction = math.log(2 * white / start) / math.log(stop / start)
    return math.exp(math.log(first) + fraction * math.log(second / first)), white


# Estimate

def estimate(int1, int1_chopped, ota1, ota1_chopped, chop_hz=CHOP_HZ, band=BAND):
    """Figures of the chopped integrator from its own sweep and that of ota1 alone.

    The share of int1's input density that the devices between the choppers give is scaled,
    at each frequency, by their own chopped density over their plain one, both taken from
    ota1 alone. Every other device keeps its share.
    """
    frequency = int1.frequency
    total = int1.input_density
    share = int1.share(int1_chopped)
    if numpy.any(share > total * (1 + 1e-9)):
        raise MeasureError("the chopped devices' share exceeds the whole input density")

    own = ota1.share(ota1_chopped)
    folded, tail = chopped(ota1.frequency, own, frequency, chop_hz)
    ratio = folded / interpolate(ota1.frequency, own, frequency)
    estimated = total + share * (ratio - 1)
    log(f"chopped devices: {100 * share[0] / total[0]:.1f}% of the density at {frequency[0]:g} Hz, "
        f"scaled by {ratio[0]:.3g} there and by {ratio[-1]:.3g} at {frequency[-1]:g} Hz; "
        f"weight of the sweep's top point {100 * tail:.2f}%")

    corner, white = flicker_corner(ota1.frequency, ota1.input_density)
    low, high = band
    return {
        "noise_uvrms": 1e6 * math.sqrt(integrate(frequency, estimated, low, high)),
        "unchopped_uvrms": 1e6 * math.sqrt(integrate(frequency, total, low, high)),
        "share_uvrms": 1e6 * math.sqrt(integrate(frequency, share, low, high)),
        "share_chopped_uvrms": 1e6 * math.sqrt(integrate(frequency, share * ratio, low, high)),
        "ota1_corner_hz": corner,
        "ota1_white_nv": 1e9 * math.sqrt(white),
    }


def measure_folder(folder):
    """The estimate from the files of one run of benches/noise_chop.sp."""
    folder = Path(folder)
    cells = read_netlist(folder / DECK_FILE)
    int1_chopped = chopped_paths(cells, INT1_ROOT)
    ota1_chopped = chopped_paths(cells, OTA1_ROOT)
    log(f"between the choppers in int1: {', '.join(int1_chopped)}")
    int1 = read_noise(folder / INT1_FILE)
    ota1 = read_noise(folder / OTA1_FILE)
    return estimate(int1, int1_chopped, ota1, ota1_chopped)


def main():
    try:
        folder = run_folder()
        log(f"reading the noise densities in {folder}")
        figures = measure_folder(folder)
    except MeasureError as error:
        log(str(error))
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
