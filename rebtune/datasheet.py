"""Rebtune datasheet generator

Writes doc/datasheet.md and its plots from the folders of a full sign-off run:
python3 -m rebtune.datasheet REBTUNE_RUN INT1_RUN "RUN NAME"
"""
import re
import sys
from pathlib import Path

import numpy

from . import measure
from .measure import MeasureError
from .model import bank
from .model_bench import needed, read_figures
from .report import (ROOT, ReportError, corner_of, is_sample, limit_text, read_config, read_report, read_values,
                     row_states, worst)
from .results import CONFIGS, netlists

DOC = ROOT / "doc"
CORNERS = ("tt", "slow", "fast")
NOMINAL_WORD = 16
ROW_NAME = re.compile(r"``([a-z0-9_]+)``")

PINS = """| pin | direction | function |
|---|---|---|
| inp, inn | in | electrode pair, common mode 0.3 V, 400 mVpp differential full scale |
| clk | in | 256 kHz sample clock |
| pd | in | power-down, asynchronous; a wake starts when pd falls |
| force_en, fw0 to fw4 | in | force the banks to fw at the next wake, skipping the search |
| chop_en | in | chop ota1 at 8 kHz from the next wake's release |
| vref | in | 0.6 V reference |
| vdd, vss | supply | 1.08 to 1.32 V |
| bs | out | bitstream, registered on the falling edge of clk |
| ready | out | the loop runs on its final word |
| w0 to w4 | out | the tuning word in use |"""

OPERATION = """Hold pd high while the supply ramps, then wait for the power-on reset and release pd with clk
running. The supply must rise from 0 V to 1.08 V within 1 ms. On a slower ramp at fast process
and 70 C the power-on reset can fail to assert, and the stored word and its flag then keep their
power-up state. A 10 ms ramp at ff, 1.08 V and 70 C fails this way (the por cell alone,
schematic, run by hand; the por bench ramps in 5 us and 1 ms).

After a 5 us ramp the power-on reset releases within 3.4 us of the supply passing 1.08 V at
every corner and mismatch sample. A faster ramp releases later. Wait 8 us after that point
before you release pd. The wake bench's first, forced wake releases pd 8 us after it at the
slow corner; the other whole-circuit benches release it 75 us after it.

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
it with a sinc2 filter of 256 clocks (two boxcars of 128) for one sample per millisecond.

To chop the first amplifier, hold chop_en high while pd is high. The wake samples it with
force_en and keeps it until the next power-down. From the release, ota1's input pair and its
loads are swapped between its two sides every 16 clocks, so its offset and flicker noise move
to 8 kHz (fs/32), where the sinc2 filter has a zero on every odd harmonic. The search always
runs unchopped. With chop_en low, every switch stays static and the circuit is the unchopped
one."""

SNDR_NOTE = """The SNDR rows come from the behavioural model (`doc/model.md`), with every parameter from this
run's own block simulations at the corner. The model includes the coefficients at the searched
word, each amplifier's gain and loop crossover, the comparator's offset, hysteresis and
decision time, the DAC's levels, lags and resistor mismatch, the virtual grounds' leakage and
the input-referred noise of int1 from .noise. It leaves out distortion: it holds one A0 up to
each output's clamp, although ota1's incremental gain is about 10 dB down at 0.35 V of output,
and it has no resistor voltage coefficient and no comparator kick. The SNDR is therefore in
effect a noise figure; a transistor record of the DC transfer over the input range is later
work."""


class DatasheetError(Exception):
    """A run folder that lacks what the datasheet needs."""


def spread(entries):
    """Least, typical (tt, or the mean of the samples) and greatest of a row's values."""
    numbers = [value for _, value, _ in entries]
    typical = [value for where, value, _ in entries if corner_of(where) == "tt" and not is_sample(where)]
    if not typical:
        typical = [float(numpy.mean(numbers))]
    return min(numbers), typical[0], max(numbers)


def row_table(rows, values, states, labels):
    lines = ["| row | limit | min | typ | max | unit | netlist | state |", "|---|---|---|---|---|---|---|---|"]
    for name, row in rows.items():
        label = row.get("about", name.replace("_", " "))
        if row.get("stretch") and ("min" in row or "max" in row):
            label += " (stretch)"
        if name not in values:
            lines.append(f"| {label} | {limit_text(row)} | | | | {row.get('unit', '')} | {labels[name]} | {states[name]} |")
            continue
        least, typical, greatest = spread(values[name])
        lines.append(f"| {label} | {limit_text(row)} | {least:.4g} | {typical:.4g} | {greatest:.4g} "
                     f"| {row.get('unit', '')} | {labels[name]} | {states[name]} |")
    return "\n".join(lines)


def review_findings(text):
    """Id, severity, covering text and state text of each finding in doc/design_review.rst."""
    findings = []
    for block in re.split(r"\n   \* - ", text)[1:]:
        cells = [" ".join(cell.split()) for cell in re.split(r"\n     - ", block)]
        if len(cells) < 6 or cells[0] == "id":
            continue
        findings.append({"id": cells[0], "severity": cells[1], "covered": cells[4],
                         "state": cells[5].replace("``", "`")})
    if not findings:
        raise DatasheetError("doc/design_review.rst has no findings")
    return findings


def finding_state(finding, rows, values, states):
    """State and figures of a finding from the rows that cover it, or its own text if no row does."""
    covering = [name for name in ROW_NAME.findall(finding["covered"]) if name in rows]
    if not covering:
        return f"record: {finding['state']}"
    figures, kinds = [], []
    for name in dict.fromkeys(covering):
        row, state = rows[name], states[name]
        kinds.append(state)
        if name not in values:
            figures.append(f"{name} not run")
        elif "min" in row or "max" in row:
            where, value, unit = worst(row, values[name])
            figures.append(f"{name} {value:.4g} {unit} at {where} ({limit_text(row)})")
        else:
            least, _, greatest = spread(values[name])
            figures.append(f"{name} {least:.4g} to {greatest:.4g} {row.get('unit', '')}")
    if finding["state"].startswith("later"):
        verdict = "later"
    elif any(kind == "missed" or kind.startswith("not run") for kind in kinds):
        verdict = "failing"
    elif finding["state"].startswith("open") or any(kind.startswith("open") for kind in kinds):
        verdict = "open"
    elif any(kind == "stretch missed" for kind in kinds):
        verdict = "closed, stretch missed"
    elif all(kind == "printed" for kind in kinds):
        verdict = "shown"
    else:
        verdict = "closed"
    return f"{verdict}: " + "; ".join(figures)


def corner_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise DatasheetError(f"{folder} is missing")
    return folder


def printed(run, bench, corner, name, log="post.log"):
    """A figure that a bench printed at a corner (or a sample's folder), read from its log."""
    path = corner_folder(run, bench, corner) / log
    if not path.exists():
        raise DatasheetError(f"{path} is missing")
    try:
        return needed(read_figures(path.read_text()), [name], str(path))[name]
    except MeasureError as error:
        raise DatasheetError(str(error)) from error


def sample_folders(run, bench):
    """The run folders of a bench's mismatch samples at tt."""
    folders = sorted((Path(run) / "spec" / bench).glob("tt_sample_*"))
    if not folders:
        raise DatasheetError(f"no mismatch samples of {bench} in {run}")
    return [folder.name for folder in folders]


def plot_noise(run, target):
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        for folder in sorted((Path(run) / "spec" / "noise").glob(f"{corner}_temp_*")):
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


def plot_tau(run, values, target):
    import matplotlib.pyplot as plt
    after, before = [], []
    for corner in CORNERS:
        taus = [value for where, value, _ in values.get("tau", []) if corner_of(where) == corner]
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


def area(int1_run):
    """int1's drawn area from its run's report, in um2."""
    figures = read_report(int1_run).get("figures", {})
    if "int1.area_um2" not in figures:
        raise DatasheetError(f"{int1_run}/report.json gives no int1.area_um2")
    return float(figures["int1.area_um2"])


def sleep_section(run, values):
    """Power-down current of the analog blocks, of the logic, and their sum, at each corner."""
    lines = ["| corner | analog blocks (nA) | tuner logic (nA) | sum (nA) |", "|---|---|---|---|"]
    for corner, logic in zip(CORNERS, at_corners(values, "logic_pd", "{!r}")):
        analog, logic = printed(run, "wake", corner, "pd_na"), float(logic)
        lines.append(f"| {corner} | {analog:.4g} | {logic:.4g} | {analog + logic:.4g} |")
    return lines


def vref_section(run):
    """VREF's load converting, in the search and in power-down, at each corner."""
    lines = ["| corner | converting (uA) | search (uA) | power-down (nA) |", "|---|---|---|---|"]
    for corner in CORNERS:
        lines.append(f"| {corner} | {printed(run, 'convert', corner, 'vref_ua'):.3g} "
                     f"| {printed(run, 'wake', corner, 'vref_tune_ua'):.3g} "
                     f"| {printed(run, 'wake', corner, 'vref_pd_na'):.3g} |")
    return lines


def at_corners(values, name, unit_format="{:.4g}"):
    """A printed row's value at tt, slow and fast, as table cells."""
    cells = []
    for corner in CORNERS:
        found = [value for where, value, _ in values.get(name, []) if where == corner]
        if len(found) != 1:
            raise DatasheetError(f"row {name} has no single value at {corner}")
        cells.append(unit_format.format(found[0]))
    return cells


def over_samples(values, name):
    """The least and greatest of a row's mismatch samples."""
    found = [value for where, value, _ in values.get(name, []) if is_sample(where)]
    if not found:
        raise DatasheetError(f"row {name} has no mismatch samples")
    return min(found), max(found)


def worst_at(rows, values, name, corner):
    """A row's worst value at one corner, over its temperatures."""
    entries = [entry for entry in values.get(name, []) if corner_of(entry[0]) == corner and not is_sample(entry[0])]
    if not entries:
        raise DatasheetError(f"row {name} has no value at {corner}")
    return worst(rows[name], entries)[1]


def chop_section(run, rows, values):
    """The chopped mode against the unchopped one at each corner, and the offset of each sample."""
    lines = ["| figure | tt | slow | fast |", "|---|---|---|---|"]
    for name, label in (("function", "conversion error at +0.9 FS, chop_en low (% FS)"),
                        ("function_chop", "the same, chop_en high (% FS)"),
                        ("noise", "input noise 0.5-250 Hz, worse of 0 and 70 C, chop_en low (uVrms)"),
                        ("noise_chop", "the same, chop_en high (uVrms)"),
                        ("ota1_flicker_corner", "ota1's flicker corner, worse of 0 and 70 C (Hz)"),
                        ("ota1_pm_extracted", "ota1's phase margin on int1's extracted wiring, both phases (deg)")):
        cells = [f"{worst_at(rows, values, name, corner):.4g}" for corner in CORNERS]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    lines += ["", "The offset of each mismatch sample, unchopped and chopped, and the mismatch of the choppers' "
              "charge injection that would give the chopped residual on its own, 2 f_ch dq R1:", "",
              "| sample | unchopped at tt (uV) | chopped at tt (uV) | dq at tt (fC) | unchopped at slow (uV) "
              "| chopped at slow (uV) | dq at slow (fC) |", "|---|---|---|---|---|---|---|"]
    for sample in range(1, 7):
        cells = [f"{printed(run, 'offset_chop', f'{corner}_sample_{sample}', name, 'run.log'):.3g}"
                 for corner in ("tt", "slow") for name in ("offset_unchopped_uv", "residual_uv", "injection_fc")]
        lines.append(f"| {sample} | " + " | ".join(cells) + " |")
    return lines


def input_resistance(values, corner):
    """Each input's resistance to its virtual ground, from the single-ended impedance at 10 Hz.

    With the other pin held, the virtual grounds' common mode follows a third of the driven pin,
    so the pin sees 1.5 Rin.
    """
    found = [value for name in ("zin_p", "zin_n") for where, value, _ in values.get(name, []) if where == corner]
    if len(found) != 2:
        raise DatasheetError(f"no input impedance of both pins at {corner}")
    return 1e6 * min(found) / 1.5


# AAMI EC11's input impedance at 10 Hz (Ohm) and DC current in any input lead (nA)
EC11_IMPEDANCE = 2.5e6
EC11_LEAD_CURRENT = 100


def against_ec11(values):
    """Where Rebtune meets and misses AAMI EC11's input impedance and lead current, in a sentence."""
    low = [corner for corner in CORNERS if input_resistance(values, corner) < EC11_IMPEDANCE]
    high = [corner for corner, value in zip(CORNERS, at_corners(values, "lead_current", "{!r}"))
            if float(value) > EC11_LEAD_CURRENT]
    def where(corners):
        return "every corner" if len(corners) == len(CORNERS) else ", ".join(corners)

    impedance = (f"The input resistance is below EC11's 2.5 MOhm at {where(low)}" if low
                 else "The input resistance meets EC11's 2.5 MOhm at every corner")
    current = (f"the lead current at full scale is above its 0.1 uA at {where(high)}" if high
               else "the lead current at full scale stays within its 0.1 uA at every corner")
    advice = " A patch that must meet them needs a buffer at each electrode." if low or high else ""
    return f"{impedance}, and {current}.{advice}"


def electrode_section(values):
    """Input impedance, gain against source impedance, lead current and common-mode conversion."""
    lines = ["| figure | tt | slow | fast | limit of AAMI EC11 |", "|---|---|---|---|---|"]
    for name, label, limit in (
            ("zin_p", "input impedance of inp at 10 Hz, inn held (MOhm)", ""),
            ("zin_n", "input impedance of inn at 10 Hz, inp held (MOhm)", ""),
            (None, "input resistance of each lead to its virtual ground, Rin (MOhm)", "≥ 2.5 at 10 Hz, each lead"),
            ("electrode_gain", "gain through the benches' electrode, 1 Hz (% of reading)", ""),
            ("lead_current", "DC current in a lead at +1.0 FS (nA)", "≤ 100 in any input lead"),
            ("cm_imbalance_50hz", "common mode to differential, 51 kOhm ∥ 47 nF in one lead, 50 Hz (dB)", ""),
            ("cm_imbalance_60hz", "the same at 60 Hz (dB)", ""),
            ("cm_balanced_50hz", "common mode to differential, balanced leads, 50 Hz (dB)", ""),
            ("cm_balanced_60hz", "the same at 60 Hz (dB)", "")):
        if name is None:
            cells = [f"{1e-6 * input_resistance(values, corner):.4g}" for corner in CORNERS]
        else:
            cells = at_corners(values, name)
        lines.append(f"| {label} | " + " | ".join(cells) + f" | {limit} |")
    for name in ("cm_balanced_50hz_mismatch", "cm_balanced_60hz_mismatch"):
        least, greatest = over_samples(values, name)
        frequency = name.split("_")[2].replace("hz", " Hz")
        lines.append(f"| balanced leads, {frequency}, six mismatch samples at tt (dB) | {least:.4g} to {greatest:.4g} | | | |")
    rin = input_resistance(values, "tt")
    lines += ["", "Gain against the source impedance of each lead, 1 - Zs / (Rin + Zs), with Rin at tt:", "",
              "| source impedance a lead | gain error (% of reading) |", "|---|---|"]
    for source, label in ((1e3, "1 kOhm"), (10e3, "10 kOhm"), (52e3, "52 kOhm, the benches' electrode settled"),
                          (100e3, "100 kOhm"), (620e3, "620 kOhm, the impedance test network of AAMI EC11")):
        lines.append(f"| {label} | {-100 * source / (rin + source):.2f} |")
    return lines


def supply_section(run, values):
    """Rejection of vdd and vref ripple at the outputs and referred to the input."""
    lines = ["| ripple | frequency | at x1 (dB) | at x2 (dB) | referred to the input, tt / slow / fast (dB) "
             "| six samples at tt (dB) |", "|---|---|---|---|---|---|"]
    for supply in ("vdd", "vref"):
        for frequency, label in (("50hz", "50 Hz"), ("1khz", "1 kHz"), ("128khz", "128 kHz (fs/2)")):
            outputs = [printed(run, "supply", "tt", f"{supply}_{stage}_{frequency}_db", log="run.log")
                       for stage in ("x1", "x2")]
            referred = " / ".join(at_corners(values, f"{supply}_rejection_{frequency}", "{:.1f}"))
            least, greatest = over_samples(values, f"{supply}_rejection_{frequency}_mismatch")
            lines.append(f"| {supply} | {label} | {outputs[0]:.1f} | {outputs[1]:.1f} | {referred} "
                         f"| {least:.1f} to {greatest:.1f} |")
    return lines


def vref_noise(run, values):
    """VREF noise allowed in band, and the signal-proportional sensitivity it follows from."""
    gain = 10 ** (printed(run, "supply", "tt", "vref_gain_50hz_db", log="run.log") / 20)
    noise = max(value for where, value, _ in values.get("noise", []) if corner_of(where) == "tt")
    full_scale = gain * measure.FULL_SCALE / measure.DAC_LEVEL
    return gain, full_scale, noise, noise / 10 ** 0.5 / full_scale


def write(run, int1_run, run_name, target=DOC / "datasheet.md"):
    try:
        rows, benches = read_config(CONFIGS["rebtune"])
        values = read_values(run)
        states = row_states(read_report(run), rows)
        labels = netlists(rows, benches, CONFIGS["rebtune"], False)
        int1_rows, int1_benches = read_config(CONFIGS["int1"])
        int1_values = read_values(int1_run)
        int1_states = row_states(read_report(int1_run), int1_rows)
        int1_labels = netlists(int1_rows, int1_benches, CONFIGS["int1"], True)
    except ReportError as error:
        raise DatasheetError(str(error)) from error

    print("datasheet: plotting the noise density, the wakes and the time constants")
    plot_noise(run, DOC / "datasheet_noise.png")
    plot_wakes(run, DOC / "datasheet_wake.png")
    before, after = plot_tau(run, values, DOC / "datasheet_tau.png")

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
        "mismatch samples, the netlist its figure is made on, and its state in this run. *extracted "
        "int1* is the whole circuit or int1's cells with int1 extracted and every other block as a "
        "schematic. *open* rows are listed in `signoff/pending` with the reason given; a stretch "
        "row gates nothing; a printed row has no limit.", "",
        row_table(rows, values, states, labels), "",
        SNDR_NOTE, "",
        "The first integrator on its own extraction (`signoff run signoff/int1.toml`):", "",
        row_table(int1_rows, int1_values, int1_states, int1_labels), "",
    ]
    lines += ["## Chopped mode", "",
              "With chop_en high, ota1 carries three choppers, each four NMOS switches driven by the "
              "top level's kit cells: one between its inputs and the pair's gates, one between the "
              "pair's drains and the first-stage nodes, and one that swaps the two loads under those "
              "nodes. The pair's offset and flicker noise and those of its loads move to 8 kHz. What "
              "is left is the drivers' offset divided by the first stage's gain and the switches' "
              "charge injection. The conversion rows are the whole circuit at +0.9 FS through the "
              "benches' electrode. The chopped noise is an estimate from two .noise runs: the "
              "density of the devices between the choppers, from ota1 alone, is modulated by the "
              "chopping square wave (odd harmonics k of 8 kHz with weights 8/(pi^2 k^2)), and their "
              "share of int1's input density is scaled by the same ratio, every other source as "
              ".noise gives it. The offset is int1 alone with its input shorted and x1 fed back "
              "through Rdac1, referred to the modulator's input, for the same mismatch samples "
              "unchopped and chopped.", ""]
    lines += chop_section(run, rows, values)
    lines += ["", "## Input at the electrodes", "",
              "The rows are referred to the pins. Each input is Rin, about 1 MOhm of rppd, into a "
              "virtual ground, and Rdac1 = 2 Rin ties the virtual grounds' common mode to the DAC's "
              "0.3 V, so it sits at (2 Vc + 0.3)/3 for an electrode common mode Vc. The electrode "
              "bench (AC, input_rc and the extracted int1 on the bias and vcm cells, driven through "
              "the benches' electrode model of 1 kOhm and 51 kOhm ∥ 47 nF a lead) gives the figures "
              "below. The limits in the last column are those of AAMI EC11, Diagnostic "
              "electrocardiographic devices, section 3.2 and its summary table (input impedance at "
              f"10 Hz and DC current in any input lead), for comparison. {against_ec11(values)} The "
              "conversion judged against the settled electrode source is a record outside CI "
              "(`make settled`, `doc/electrode.md`).", ""]
    lines += electrode_section(values)
    lines += ["", "## Power-down current", "",
              "The analog blocks' current is the wake bench's, from vdd and vref with the clock stopped, "
              "20 us after pd rises (extracted int1). The tuner logic's is the leakage bench's: "
              "rtl/tuner.sv synthesised by Yosys onto the kit's cells and simulated at transistor "
              "level in power-down with the clock stopped, started with word 0 or word 31 and its "
              "flag in the register, the worse of the two. The stretch row judges the analog "
              "figure at fast, as locked; the sum is what a patch draws. The logic's figure leaves "
              "out the clock-tree and hold buffers that place and route adds.", ""]
    lines += sleep_section(run, values)
    lines += ["", "## Reference", "",
              "VREF feeds the DAC drivers, the tuning bank and the common-mode divider. Its load, "
              "from the benches' 10 Ohm and 100 nF reference (extracted int1):", ""]
    lines += vref_section(run)
    gain, full_scale, noise, allowed = vref_noise(run, values)
    lines += ["", "The figures assume the benches' reference: 10 Ohm in series and 100 nF at the pin. DAC1 "
              f"turns VREF into an input error in proportion to the signal: {gain:.3f} V a volt of VREF at "
              f"the loop's all-ones level (supply bench, tt), {full_scale:.3f} at full scale. For that "
              f"error to stay a tenth of the input noise power ({noise:.2f} uVrms at tt), VREF may carry at "
              f"most {allowed:.1f} uVrms over 0.5 to 250 Hz. DAC1 also multiplies VREF by the bitstream, "
              "whose power lies near fs/2, so VREF noise from DC to a few times fs folds into the band "
              "at about half its density whatever the input: keep its density below about 0.2 uV/√Hz "
              "up to 1 MHz. These two figures are estimates from the supply bench's sensitivity, not "
              "simulated noise.", "",
              "## Supply and reference rejection", "",
              "The supply bench (AC, int1 extracted and int2 at word 16 on the bias, vcm and dac cells, "
              "the input from 1 kOhm a lead) puts ripple on the vdd or vref pin and reads the "
              "differential outputs of both integrators. Each figure is the ripple over the output it "
              "causes; referred to the input, it is the ripple over the differential input that gives "
              "the same output at x2, which carries int1's error through int2. The DAC takes the mean "
              "of its two states, as it does at zero input. At x1 and x2 the figures are tt.", ""]
    lines += supply_section(run, values)
    lines += ["", "## Area", "",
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
                        ("chop_waveforms.png", "x1 and the virtual grounds with chop_en high at slow and fast"),
                        ("int1_layout.png", "int1 as drawn")):
        if (DOC / name).exists():
            lines += [f"![{title}]({name})", ""]
        else:
            lines += [f"{title}: not produced by this run.", ""]
    every_row = {**rows, **int1_rows}
    every_value = {**values, **int1_values}
    every_state = {**states, **int1_states}
    lines += ["## Design review", "",
              "Each finding of `doc/design_review.rst` with the rows that cover it, their worst value "
              "in this run and their state. A finding covered by a record or a test outside the run "
              "keeps the state that the review file gives.", "",
              "| finding | severity | state in this run |", "|---|---|---|"]
    for finding in review_findings((DOC / "design_review.rst").read_text()):
        lines.append(f"| {finding['id']} | {finding['severity']} | "
                     f"{finding_state(finding, every_row, every_value, every_state)} |")
    target.write_text("\n".join(lines) + "\n")
    print(f"datasheet: wrote {target}")


def main(arguments):
    if len(arguments) != 3:
        raise SystemExit('usage: python3 -m rebtune.datasheet REBTUNE_RUN INT1_RUN "RUN NAME"')
    try:
        write(Path(arguments[0]), Path(arguments[1]), arguments[2])
    except (DatasheetError, ReportError, MeasureError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
