"""Results table from a signoff run"""
import sys
from pathlib import Path

from .report import (ROOT, ReportError, bench_netlist, corner_of, drawn_cells, is_sample, limit_text, read_config,
                     read_report, read_values, row_states, worst)

CONFIGS = {"rebtune": [ROOT / "signoff" / "rebtune.limits.toml", ROOT / "signoff" / "rebtune.toml",
                       ROOT / "cells" / "library.toml"],
           "int1": [ROOT / "signoff" / "int1.limits.toml", ROOT / "signoff" / "int1.toml"]}
CORNERS = ("tt", "slow", "fast")


def netlists(rows, benches, configs, whole_drawn):
    """The netlist of each row's figure; a drawn block's own configuration says 'extracted'."""
    drawn = drawn_cells(configs)
    labels = {}
    for name, row in rows.items():
        bench = row["figure"].split(".")[0]
        if bench not in benches:
            labels[name] = "layout" if bench in drawn else "unknown"
            continue
        label = bench_netlist(benches[bench], drawn)
        labels[name] = "extracted" if whole_drawn and label.startswith("extracted") else label
    return labels


def table(run, configs, whole_drawn=False):
    """Markdown table of every row: limit, the value at each corner and over the samples, the
    netlist and the state."""
    rows, benches = read_config(configs)
    values = read_values(run)
    states = row_states(read_report(run), rows)
    labels = netlists(rows, benches, configs, whole_drawn)
    lines = ["| row | limit | tt | slow | fast | samples | unit | netlist | state |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name, row in rows.items():
        cells = []
        for corner in CORNERS:
            found = [value for where, value, _ in values.get(name, [])
                     if corner_of(where) == corner and not is_sample(where)]
            cells.append(" / ".join(f"{value:.4g}" for value in found))
        samples = [value for where, value, _ in values.get(name, []) if is_sample(where)]
        cells.append(f"{min(samples):.4g} to {max(samples):.4g} ({len(samples)})" if samples else "")
        lines.append(f"| {name} | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {row.get('unit', '')} | {labels[name]} | {states[name]} |")
    return "\n".join(lines)


# README summary: a label, the limit as read, and the rows of each line, all of one configuration
SUMMARY = [
    ("function_typical: +0.9 FS, sinc2 of bs against the pin voltage", "±1.5% FS", ["function_typical"]),
    ("function: the same at every corner", "±1.5% FS", ["function"]),
    ("function_chop: the same with chop_en high", "±1.5% FS", ["function_chop"]),
    ("dc_neg / dc_zero / dc_pos, -0.7 / 0 / +0.7 FS from 1 kΩ", "±1.5% FS", ["dc_neg", "dc_zero", "dc_pos"]),
    ("the same, six mismatch samples at tt", "±1.5% FS", ["dc_neg_mismatch", "dc_zero_mismatch", "dc_pos_mismatch"]),
    ("tau: tuned RC against nominal", "±6%", ["tau"]),
    ("tau_mismatch: six samples at tt", "±6%", ["tau_mismatch"]),
    ("tune_drift: word found at one end of 0 to 70 C, used at the other", "±6%", ["tune_drift"]),
    ("cold_wake / warm_wake", "≤ 200 / ≤ 30 µs", ["cold_wake", "warm_wake"]),
    ("ready_after_valid: ready margin, worst wake", "≥ 0 µs", ["ready_after_valid"]),
    ("pd_keeps_word / force_bypass", "0 / 0", ["pd_keeps_word", "force_bypass"]),
    ("power at 1.2 V, 27 C", "≤ 100 µW", ["power"]),
    ("noise, 0.5-250 Hz, worse of 0 and 70 C (.noise estimate)", "≤ 10 µVrms", ["noise"]),
    ("noise_chop: the same with ota1 chopped at 8 kHz (.noise estimate)", "≤ 4.5 µVrms", ["noise_chop"]),
    ("offset_chop: int1 chopped, input shorted, six samples at tt and slow", "±20 µV", ["offset_chop"]),
    ("ota1_flicker_corner, worse of 0 and 70 C", "≤ 2667 Hz", ["ota1_flicker_corner"]),
    ("ota1_pm / ota1_cm_pm, worse of words 0 and 31", "≥ 50°", ["ota1_pm", "ota1_cm_pm"]),
    ("ota1_pm_extracted: the same on int1's extracted wiring, both chop phases", "≥ 50°", ["ota1_pm_extracted"]),
    ("ota2_pm / ota2_cm_pm, the same", "≥ 50°", ["ota2_pm", "ota2_cm_pm"]),
    ("bias_start", "≤ 10 µs", ["bias_start"]),
    ("por_release / por_trip", "≤ 8 µs / ≤ 0.93 V", ["por_release", "por_trip"]),
    ("the same, six mismatch samples at tt and slow", "≤ 8 µs / ≤ 0.93 V", ["por_release_mismatch", "por_trip_mismatch"]),
    ("ota1_gain / ota1_noise / ota1_offset (sigma of six)", "≥ 70 dB / ≤ 4 µVrms / ≤ 0.4 mV",
     ["ota1_gain", "ota1_noise", "ota1_offset"]),
    ("comparator decision at 1 mV / spread", "≤ 10 / ≤ 5 ns", ["comparator_decision", "comparator_spread"]),
    ("comparator kick at x2, on int2", "≤ 1 mV", ["comparator_kick"]),
    ("comparator offset (sigma of twelve samples at tt)", "≤ 1.5 mV", ["comparator_offset"]),
    ("dac Ron P / N, edge match", "≤ 1 kΩ / ≤ 1 kΩ / ≤ 2 ns", ["dac_ron_p", "dac_ron_n", "dac_edge_match"]),
    ("sndr / sndr_stretch: -6 dBFS, 40 Hz, 0.5-250 Hz", "≥ 72 / ≥ 78 dB", ["sndr", "sndr_stretch"]),
    ("model_dc: model against the whole circuit at +0.35 FS", "≤ 0.5% FS", ["model_dc"]),
    ("logic_bench / logic_reset", "0 / 0", ["logic_bench", "logic_reset"]),
    ("logic_slack / logic_route", "≥ 0 ns / 0", ["logic_slack", "logic_route"]),
    ("pd_current: analog blocks in power-down, fast (stretch)", "≤ 100 nA", ["pd_current"]),
    ("logic_pd: the tuner logic's own leakage in power-down (printed)", "", ["logic_pd"]),
    ("zin_p / zin_n: each pin at 10 Hz, the other held (printed)", "", ["zin_p", "zin_n"]),
    ("lead_current: DC at +1.0 FS, the larger lead (printed)", "", ["lead_current"]),
    ("cm_imbalance_50hz: common mode to input, 51 kΩ ∥ 47 nF in one lead (printed)", "", ["cm_imbalance_50hz"]),
    ("cm_balanced_50hz: the same with balanced leads, six samples at tt (printed)", "",
     ["cm_balanced_50hz_mismatch"]),
    ("vdd_rejection / vref_rejection at 50 Hz, referred to the input (printed)", "",
     ["vdd_rejection_50hz", "vref_rejection_50hz"]),
]
INT1_SUMMARY = [
    ("int1 alone: noise, worse of 0 and 70 C", "≤ 10 µVrms", ["noise"]),
    ("int1 alone: step overshoot after a DAC edge (stretch)", "≤ 25%", ["int1_step_overshoot"]),
]


def corner_value(row, entries):
    """One row's figure at one corner: the worst where it has several (the noise row's two temperatures)."""
    if len(entries) == 1 or ("min" not in row and "max" not in row):
        return entries[0][1]
    return worst(row, entries)[1]


def combined_state(names, states):
    """The state of a line of several rows, each kind once, an open row's reason left to signoff/pending."""
    kinds = [states[name].split(":")[0] if states[name].startswith("open") else states[name] for name in names]
    return " / ".join(dict.fromkeys(kinds))


def summary(run, configs, lines):
    rows, benches = read_config(configs)
    values = read_values(run)
    states = row_states(read_report(run), rows)
    labels = netlists(rows, benches, configs, configs is CONFIGS["int1"])
    out = []
    for label, limit, names in lines:
        missing = [name for name in names if name not in rows]
        if missing:
            raise ReportError(f"no rows {', '.join(missing)} in the configuration")
        cells = []
        for corner in CORNERS:
            parts = []
            for name in names:
                entries = [entry for entry in values.get(name, []) if corner_of(entry[0]) == corner]
                samples = [value for where, value, _ in entries if is_sample(where)]
                plain = [entry for entry in entries if not is_sample(entry[0])]
                if samples:
                    parts.append(f"{min(samples):.3g} to {max(samples):.3g}")
                elif plain:
                    parts.append(f"{corner_value(rows[name], plain):.3g}")
            cells.append(" / ".join(parts))
        netlist = " / ".join(dict.fromkeys(labels[name] for name in names))
        out.append(f"| {label} | {limit} | " + " | ".join(cells) + f" | {netlist} | {combined_state(names, states)} |")
    return out


def readme_table(rebtune_run, int1_run):
    lines = ["| row | limit | tt | slow | fast | netlist | state |", "|---|---|---|---|---|---|---|"]
    lines += summary(rebtune_run, CONFIGS["rebtune"], SUMMARY)
    lines += summary(int1_run, CONFIGS["int1"], INT1_SUMMARY)
    return "\n".join(lines)


def write_readme(path, rebtune_run, int1_run, run_name):
    """Put the summary table between the README's results markers."""
    text = Path(path).read_text()
    begin, end = "<!-- results begin -->", "<!-- results end -->"
    if text.count(begin) != 1 or text.count(end) != 1:
        raise ReportError(f"{path} has no single pair of results markers")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    table = readme_table(rebtune_run, int1_run)
    Path(path).write_text(f"{head}{begin}\nFrom {run_name}, written by `python3 -m rebtune.results`.\n\n"
                          f"{table}\n{end}{tail}")


def main(arguments):
    if len(arguments) not in (4, 5):
        raise SystemExit('usage: python3 -m rebtune.results REBTUNE_RUN INT1_RUN "RUN NAME" OUTPUT.md [README.md]')
    rebtune_run, int1_run, run_name, target = Path(arguments[0]), Path(arguments[1]), arguments[2], Path(arguments[3])
    print(f"results: reading {rebtune_run} and {int1_run}")
    try:
        if len(arguments) == 5:
            write_readme(arguments[4], rebtune_run, int1_run, run_name)
            print(f"results: wrote the summary table in {arguments[4]}")
        text = (f"Generated by `python3 -m rebtune.results` from {run_name}. Where a corner has several "
                "values (the noise row at 0 and 70 C), each is given.\n\n"
                "## The whole circuit and its blocks (`signoff/rebtune.toml`)\n\n"
                + table(rebtune_run, CONFIGS["rebtune"])
                + "\n\n## int1 on its own extraction (`signoff/int1.toml`)\n\n"
                + table(int1_run, CONFIGS["int1"], whole_drawn=True) + "\n")
    except ReportError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    target.write_text(text)
    print(f"results: wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
