"""Rebtune datasheet generator

Writes doc/datasheet.md and its plots from the folders of a full sign-off run:
python3 -m rebtune.datasheet REBTUNE_RUN INT1_RUN "RUN NAME"
"""
import csv
import json
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

import numpy

from . import measure
from .model import bank
from .model_bench import needed, read_figures

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
CONFIGS = [ROOT / "signoff" / "rebtune.limits.toml", ROOT / "signoff" / "rebtune.toml"]
INT1_CONFIGS = [ROOT / "signoff" / "int1.limits.toml", ROOT / "signoff" / "int1.toml"]

# Benches that simulate the whole circuit or int1's cells, with int1 extracted
EXTRACTED_INT1 = {"convert", "dc_neg", "dc_zero", "dc_pos", "tune", "wake", "drift", "noise"}
MODEL = {"model"}
CORNERS = ("tt", "slow", "fast")
NOMINAL_WORD = 16

PINS = """| pin | direction | function |
|---|---|---|
| inp, inn | in | electrode pair, common mode 0.3 V, 400 mVpp differential full scale |
| clk | in | 256 kHz sample clock |
| pd | in | power-down, asynchronous; a wake starts when pd falls |
| force_en, fw0 to fw4 | in | force the banks to fw at the next wake, skipping the search |
| vref | in | 0.6 V reference |
| vdd, vss | supply | 1.08 to 1.32 V |
| bs | out | bitstream, registered on the falling edge of clk |
| ready | out | the loop runs on its final word |
| w0 to w4 | out | the tuning word in use |"""

OPERATION = """Hold pd high while the supply ramps, then wait for the power-on reset (80 us after the
supply passes 1.08 V is enough at every corner) and release pd with clk running.

At the first release after power-up (a cold wake) the tuner holds both integrators in reset
for two clocks, then searches the 5-bit word. For each bit, the first integrator integrates
VREF/R against the switched-capacitor current of the tuning bank Csc(w) = C1(w)/10 for four
clocks, the second integrator holds the result and the comparator decides the bit. After five
bits the word is stored, every integrating capacitor bank takes it, both integrators leave
reset and ready rises once the loop has settled. A warm wake, any later release of pd, reuses
the stored word and skips the search. The word survives power-down as long as the supply stays
above the power-on reset's trip point.

To skip the search, hold force_en high and set fw0 to fw4 while pd is high. The next wake then
uses the pins' word. bs is valid from the first falling clock edge after ready rises; decimate
it with a sinc2 filter of 256 clocks (two boxcars of 128) for one sample per millisecond."""


class DatasheetError(Exception):
    """A run folder that lacks what the datasheet needs."""


def read_rows(configs):
    """The [[spec]] rows of a configuration and its limits file, by name."""
    rows = {}
    for path in configs:
        with path.open("rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                rows[row["name"]] = row
    return rows


def read_values(run):
    """Values of every row, as (where, value, unit) lists, from a run's spec/values.csv."""
    path = run / "spec" / "values.csv"
    if not path.exists():
        raise DatasheetError(f"{path} is missing")
    values = defaultdict(list)
    with path.open() as handle:
        for record in csv.DictReader(handle):
            values[record["row"]].append((record["where"], float(record["value"]), record["unit"]))
    if not values:
        raise DatasheetError(f"{path} has no values")
    return values


def netlist_of(row, drawn):
    bench = row["figure"].split(".")[0]
    if drawn:
        return "extracted"
    if bench in MODEL:
        return "model"
    if bench == "logic":
        return "RTL in Icarus"
    if bench == "flow":
        return "routed logic"
    if bench in EXTRACTED_INT1:
        return "extracted int1"
    return "schematic"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts)


def spread(entries):
    """Least, typical (tt, or the mean of the samples) and greatest of a row's values."""
    numbers = [value for _, value, _ in entries]
    typical = [value for where, value, _ in entries if where.split()[0] == "tt" and "sample" not in where]
    if not typical:
        typical = [float(numpy.mean(numbers))]
    return min(numbers), typical[0], max(numbers)


def row_table(rows, values, drawn, run_name):
    lines = ["| row | limit | min | typ | max | unit | netlist | run |", "|---|---|---|---|---|---|---|---|"]
    for name, row in rows.items():
        label = row.get("about", name)
        if row.get("stretch"):
            label += " (stretch)"
        if name not in values:
            lines.append(f"| {label} | {limit_text(row)} | | | | {row.get('unit', '')} | {netlist_of(row, drawn)} | not measured |")
            continue
        least, typical, greatest = spread(values[name])
        lines.append(f"| {label} | {limit_text(row)} | {least:.4g} | {typical:.4g} | {greatest:.4g} "
                     f"| {row.get('unit', '')} | {netlist_of(row, drawn)} | {run_name} |")
    return "\n".join(lines)


def review_states():
    """Finding, severity and state of each row of doc/design_review.rst."""
    text = (DOC / "design_review.rst").read_text()
    states = []
    for block in re.split(r"\n   \* - ", text)[1:]:
        cells = [cell.strip() for cell in re.split(r"\n     - ", block)]
        if len(cells) < 6 or cells[0] == "id":
            continue
        state = " ".join(cells[5].split()).replace("``", "`")
        states.append((cells[0], cells[1], state))
    if not states:
        raise DatasheetError("doc/design_review.rst has no rows")
    return states


def corner_folder(run, bench, corner):
    folder = run / "spec" / bench / corner
    if not folder.is_dir():
        raise DatasheetError(f"{folder} is missing")
    return folder


def plot_noise(run, target):
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        for folder in sorted((run / "spec" / "noise").glob(f"{corner}_temp_*")):
            data = numpy.loadtxt(folder / "noise_density.dat", skiprows=1)
            axes.loglog(data[:, 0], 1e9 * data[:, 1], label=f"{corner}, {folder.name.split('_')[-1]} C")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/√Hz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


def plot_wakes(run, target):
    import matplotlib.pyplot as plt
    waves = measure.read_waves(corner_folder(run, "wake", "tt") / "wake.dat")
    time = waves["time"]
    vdd = float(numpy.max(waves["v(vdd)"]))
    releases = measure.crossings(time, waves["v(pd)"], vdd / 2, rising=False)
    if releases.size < 4:
        raise DatasheetError("the wake record holds fewer than four releases")
    figure, panels = plt.subplots(1, 2, figsize=(7, 3.2), sharey=True, gridspec_kw={"width_ratios": [3, 1]})
    x1 = waves["v(xdut.x1p)"] - waves["v(xdut.x1n)"]
    for panel, release, span, title in ((panels[0], releases[2], 170e-6, "cold wake"),
                                        (panels[1], releases[3], 35e-6, "warm wake")):
        window = (time > release - 5e-6) & (time < release + span)
        shift = 1e6 * (time[window] - release)
        panel.plot(shift, waves["v(ready)"][window], label="ready")
        panel.plot(shift, waves["v(xdut.tunebuf)"][window], label="tune")
        panel.plot(shift, x1[window], label="x1 (V)")
        panel.set_title(title, fontsize=9)
        panel.set_xlabel("time after pd falls (µs)")
        panel.grid(True, alpha=0.3)
    panels[0].set_ylabel("V")
    panels[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


def printed(run, bench, corner, name):
    """A figure that a bench printed at a corner, read from its post log."""
    log = corner_folder(run, bench, corner) / "post.log"
    if not log.exists():
        raise DatasheetError(f"{log} is missing")
    return needed(read_figures(log.read_text()), [name], str(log))[name]


def plot_tau(run, values, target):
    import matplotlib.pyplot as plt
    after, before = [], []
    for corner in CORNERS:
        taus = [value for where, value, _ in values.get("tau", []) if where.split()[0] == corner]
        if not taus:
            raise DatasheetError(f"no tuned time constant at {corner}")
        after.append(taus[0])
        before.append(100 * ((1 + taus[0] / 100) * bank(1.0, NOMINAL_WORD) / bank(1.0, printed(run, "tune", corner, "word")) - 1))
    figure, axes = plt.subplots(figsize=(4.5, 3))
    positions = numpy.arange(len(CORNERS))
    axes.bar(positions - 0.2, before, 0.4, label=f"word {NOMINAL_WORD} (from the bank law)")
    axes.bar(positions + 0.2, after, 0.4, label="tuned (transistors)")
    axes.axhline(6, color="grey", linestyle=":")
    axes.axhline(-6, color="grey", linestyle=":")
    axes.set_xticks(positions, CORNERS)
    axes.set_ylabel("time constant error (%)")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)
    return before, after


def power_down(run):
    """Power-down current at each corner, as the wake bench prints it."""
    return {corner: printed(run, "wake", corner, "pd_na") for corner in CORNERS}


def area(int1_run):
    """int1's drawn area from its run's report, in um2."""
    report = int1_run / "report.json"
    if not report.exists():
        raise DatasheetError(f"{report} is missing")
    figures = json.loads(report.read_text()).get("figures", {})
    if "int1.area_um2" not in figures:
        raise DatasheetError(f"{report} gives no int1.area_um2")
    return float(figures["int1.area_um2"])


def write(run, int1_run, run_name, target=DOC / "datasheet.md"):
    rows = read_rows(CONFIGS)
    values = read_values(run)
    int1_rows = read_rows(INT1_CONFIGS)
    int1_values = read_values(int1_run)

    print("datasheet: plotting the noise density, the wakes and the time constants")
    plot_noise(run, DOC / "datasheet_noise.png")
    plot_wakes(run, DOC / "datasheet_wake.png")
    before, after = plot_tau(run, values, DOC / "datasheet_tau.png")
    leak = power_down(run)

    lines = [
        "# Rebtune datasheet", "",
        f"Generated by `python3 -m rebtune.datasheet` from {run_name}. Do not edit by hand.", "",
        "Rebtune is a direct-digitizing ECG front end for a duty-cycled wearable patch on the IHP "
        "SG13G2 kit: a second-order continuous-time delta-sigma modulator that turns a 400 mVpp "
        "differential electrode signal into a 1-bit stream at 256 kHz (OSR 512, 0.5 to 250 Hz), "
        "with an RC tuner that sets every integrating capacitor bank at a cold wake.", "",
        "## Pins", "", PINS, "",
        "## Operation", "", OPERATION, "",
        "## Characteristics", "",
        "Each row gives the least, the typical (tt, or the mean of the mismatch samples where only "
        "samples are run) and the greatest value over the corners tt, slow and fast and the "
        "mismatch samples. *extracted int1* is the whole circuit or int1's cells with int1 "
        "extracted and every other block as a schematic.", "",
        row_table(rows, values, drawn=False, run_name=run_name), "",
        "The first integrator on its own extraction (`signoff run signoff/int1.toml`):", "",
        row_table(int1_rows, int1_values, drawn=True, run_name=run_name), "",
        "## Power-down current", "",
        "| corner | current (nA) |", "|---|---|",
    ]
    lines += [f"| {corner} | {leak[corner]:.4g} |" for corner in CORNERS if corner in leak]
    lines += ["", "Measured by the wake bench with the clock stopped, 20 us after pd rises "
              "(extracted int1). The tuner logic is co-simulated, so the leakage of its own kit "
              "cells is not in these figures.", "",
              "## Area", "",
              f"int1 as drawn: {area(int1_run):.4g} um2. The other blocks are not drawn yet.", "",
              "## Tuning", "",
              "| corner | word 16 (%) | tuned (%) |", "|---|---|---|"]
    lines += [f"| {corner} | {first:+.2f} | {second:+.2f} |" for corner, first, second in zip(CORNERS, before, after)]
    lines += ["", "The tuned time constant is the tune bench's fit on the transistors; the value at "
              "word 16 is derived from it with the bank law C(w) = Cnom (0.7 + 0.6 w / 31).", "",
              "![Time constant against corner](datasheet_tau.png)", "",
              "## Plots", "",
              "![Input-referred noise density](datasheet_noise.png)", "",
              "![Cold and warm wake at tt](datasheet_wake.png)", ""]
    for name, title in (("model_spectrum.png", "Output spectrum at the worst corner (model)"),
                        ("model_dc.png", "DC transfer, model against transistors"),
                        ("int1_layout.png", "int1 as drawn")):
        if (DOC / name).exists():
            lines += [f"![{title}]({name})", ""]
        else:
            lines += [f"{title}: not produced by this run.", ""]
    lines += ["## Design review", "", "| finding | severity | state |", "|---|---|---|"]
    lines += [f"| {finding} | {severity} | {state} |" for finding, severity, state in review_states()]
    target.write_text("\n".join(lines) + "\n")
    print(f"datasheet: wrote {target}")


def main(arguments):
    if len(arguments) != 3:
        raise SystemExit('usage: python3 -m rebtune.datasheet REBTUNE_RUN INT1_RUN "RUN NAME"')
    try:
        write(Path(arguments[0]), Path(arguments[1]), arguments[2])
    except (DatasheetError, measure.MeasureError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
