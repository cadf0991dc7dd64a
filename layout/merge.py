"""Parallel fingers of the extracted int1 merged into one device each"""
import re
import sys
from collections import OrderedDict

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def parameters(words):
    values = OrderedDict()
    for word in words:
        name, _, value = word.partition("=")
        values[name.lower()] = value
    return values


def scaled(value):
    """A SPICE number with its suffix, as a float."""
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", value)
    if not match:
        raise ValueError(f"cannot read the number {value!r}")
    suffixes = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    unit = match.group(2).lower()
    if unit not in suffixes:
        raise ValueError(f"cannot read the suffix of {value!r}")
    return float(match.group(1)) * suffixes[unit]


def merge(lines):
    """Fold MOS instances that share every terminal, model, length and finger width."""
    kept, groups = [], OrderedDict()
    for line in lines:
        words = line.split()
        if len(words) >= 6 and words[0][0] in "xX" and words[5] in MOS:
            name, drain, gate, source, bulk, model = words[:6]
            values = parameters(words[6:])
            if "m" in values or "ng" in values:
                raise ValueError(f"{name}: an extracted finger with m or ng is not expected")
            ends = tuple(sorted((drain, source)))
            key = (model, ends, gate, bulk, values["l"], values["w"])
            flipped = ends[0] != drain
            group = groups.setdefault(key, {"name": name, "count": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
            group["count"] += 1
            for side, other in (("ad", "as"), ("pd", "ps")):
                group[side] += scaled(values[other] if flipped else values[side])
                group[other] += scaled(values[side] if flipped else values[other])
            if group["count"] == 1:
                kept.append(key)
            continue
        kept.append(line)

    merged = []
    for item in kept:
        if isinstance(item, str):
            merged.append(item)
            continue
        model, (drain, source), gate, bulk, length, width = item
        group = groups[item]
        count = group["count"]
        merged.append(
            f"{group['name']} {drain} {gate} {source} {bulk} {model} "
            f"w={scaled(width) * count:.6g} l={length} ng={count} "
            f"ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g} pre_layout=0")
    return merged, sum(group["count"] for group in groups.values()), len(groups)


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: python3 layout/merge.py EXTRACTED MERGED")
    source, target = arguments
    with open(source) as handle:
        lines = handle.read().splitlines()
    if not any(line.lower().startswith(".subckt int1") for line in lines):
        raise SystemExit(f"merge: {source} holds no int1 subcircuit")
    merged, before, after = merge(lines)
    with open(target, "w") as handle:
        handle.write("\n".join(merged) + "\n")
    print(f"merge: {before} MOS fingers folded into {after} devices, written to {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
