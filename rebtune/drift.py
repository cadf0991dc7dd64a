"""Tuning drift over temperature"""
import os
import re
import subprocess
import sys
from pathlib import Path

from . import measure, post
from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
COLD, HOT = 0, 70
SEARCH_DECK = ROOT / "benches" / "tune.sp"
FORCED_DECK = ROOT / "benches" / "forced.sp"
OSDI = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]
SIMULATION_SECONDS = 3600


def flattened(text, supplied=()):
    """Deck text with the project's own includes written out and $ROOT resolved.

    ngspice would read $ROOT in an include as an environment variable, and never resolves it
    inside the d_cosim model's arguments. A cell that the netlist supplies (the extracted int1)
    is not included again from cells/.
    """
    lines = []
    for line in text.replace("$ROOT", str(ROOT)).splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith(str(ROOT)):
            if Path(words[1]).stem in supplied and Path(words[1]).parent.name == "cells":
                continue
            lines.append(flattened(Path(words[1]).read_text(), supplied))
        else:
            lines.append(line)
    return "\n".join(lines)


def supplied_cells(netlist):
    """Names of the subcircuits that a netlist defines."""
    names = re.findall(r"^\s*\.subckt\s+(\S+)", Path(netlist).read_text(errors="replace"), flags=re.I | re.M)
    return {name.lower() for name in names}


def compose(deck, header, netlist, temperature, parameters=None):
    """A run deck: the bench's body after the corner's models, this temperature and the cells."""
    try:
        lines = Path(deck).read_text().splitlines()
        title = lines[0]
        body = flattened("\n".join(lines[1:]), supplied_cells(netlist))
        models = Path(header).read_text()
    except (OSError, IndexError) as error:
        raise MeasureError(f"cannot compose a run of {deck}: {error}") from error
    settings = "".join(f".param {name}={value}\n" for name, value in (parameters or {}).items())
    return f"{title} at {temperature} C\n{models}\n.temp {temperature}\n{settings}.include {netlist}\n{body}\n"


def spice_init():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {kit / name}.osdi" for name in OSDI]
    return "\n".join(lines) + "\n"


def simulate(folder, deck_text):
    """Run one deck in its own folder; return the folder, or fail on any simulation error."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice_init())
    (folder / "run.sp").write_text(deck_text)
    print(f"drift: simulating {folder.name}", file=sys.stderr, flush=True)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                timeout=SIMULATION_SECONDS)
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0 or "simulation(s) aborted" in text or "Error:" in text:
        raise MeasureError(f"ngspice failed in {folder} (exit {result.returncode})")
    return folder


def word_bits(word):
    """fw0 to fw4 as deck parameters."""
    if not 0 <= int(word) < 32:
        raise MeasureError(f"word {word} is not a 5-bit word")
    return {f"fw{bit}": (int(word) >> bit) & 1 for bit in range(5)}


def searched_word(folder):
    figures = post.tune(folder)
    return int(figures["word"])


def forced_error(folder):
    waves = measure.read_waves(folder / "tune.dat")
    return post.time_constants(waves)["tau_err_pct"]


def worse(first, second):
    """The direction of larger magnitude, with its sign."""
    return measure.worst([first, second])


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        base = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        print(f"drift: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        words, errors = {}, {}
        for temperature in (COLD, HOT):
            deck = compose(SEARCH_DECK, header, netlist, temperature)
            words[temperature] = searched_word(simulate(base / f"search_{temperature}", deck))
            print(f"drift: word {words[temperature]} found at {temperature} C", file=sys.stderr, flush=True)
        for found, used in ((COLD, HOT), (HOT, COLD)):
            deck = compose(FORCED_DECK, header, netlist, used, word_bits(words[found]))
            errors[found, used] = forced_error(simulate(base / f"forced_{found}_at_{used}", deck))
    except (MeasureError, subprocess.TimeoutExpired) as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1
    print(f"word_cold = {words[COLD]}")
    print(f"word_hot = {words[HOT]}")
    print(f"cold_word_hot_pct = {errors[COLD, HOT]:.6g}")
    print(f"hot_word_cold_pct = {errors[HOT, COLD]:.6g}")
    print(f"drift_err_pct = {worse(errors[COLD, HOT], errors[HOT, COLD]):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
