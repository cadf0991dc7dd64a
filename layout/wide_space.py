# Wide-line metal spaces
#
# Checks the kit's rules M1.e, M1.f, Mn.e and Mn.f on a GDS: the space beside a metal line
# wider than a width, over a parallel run longer than a length. The kit's KLayout deck, which
# signoff's drc runs, tests each as the separation of a metal from its own wide part, which
# finds a space beside a narrow line but none between two wide ones. The rule values are the
# kit's.
#
#   python3 layout/wide_space.py build/layout/int1.gds [TOP]
#
# Exit 0: no space under a rule. Exit 1: spaces under a rule. Exit 2: the check could not run.

import json
import os
import sys
from pathlib import Path

import klayout.db as db

METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}
KIT_RULES = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
SHOWN = 3


class CheckError(Exception):
    pass


def kit_rules(pdk_root):
    """Name, metal, width, run and space in um of each rule, from the kit's rule values."""
    path = Path(pdk_root) / KIT_RULES
    try:
        values = json.loads(path.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise CheckError(f"can't read the kit's rule values in {path}: {error}") from error
    rules = []
    for metal in METALS:
        level = metal[-1]
        for letter in "ef":
            key = f"M1_{letter}" if level == "1" else f"Mn_{letter}"
            try:
                rule = (values[f"{key}_w"], values[f"{key}_cr"], values[key])
            except KeyError as error:
                raise CheckError(f"the kit's rule values have no {error}") from error
            rules.append((f"M{level}.{letter}", metal, *map(float, rule)))
    return rules


def read_top(path, top_name=None):
    """The layout and its top cell."""
    if not Path(path).is_file():
        raise CheckError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"can't read {path}: {error}") from error
    if top_name is not None:
        top = layout.cell(top_name)
        if top is None:
            raise CheckError(f"{path} has no cell {top_name}")
        return layout, top
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise CheckError(f"{path} has {len(tops)} top cells; name one")
    return layout, layout.cell(tops[0])


def band(edge):
    """A strip 1 nm either side of an edge, 2 nm short of its ends."""
    dx, dy = edge.dx(), edge.dy()
    length = edge.length()
    ux, uy = dx / length, dy / length
    points = []
    for along, across in ((2, -1), (length - 2, -1), (length - 2, 1), (2, 1)):
        points.append(db.Point(round(edge.p1.x + ux * along - uy * across),
                               round(edge.p1.y + uy * along + ux * across)))
    return db.Region(db.Polygon(points))


def violations(metal, width, run, space, dbu):
    """Edge pairs closer than space over a run longer than run, with one side on a part of the
    metal wider than width."""
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half) & metal
    pairs = metal.space_check(round(space / dbu), False, db.Metrics.Projection, None,
                              round(run / dbu) + 1, None)
    return [pair for pair in pairs.each()
            if any(not (band(edge) & wide).is_empty() for edge in (pair.first, pair.second))]


def check(path, pdk_root, top_name=None):
    """Rule, metal, rule values and the places under it, for every rule."""
    rules = kit_rules(pdk_root)
    layout, top = read_top(path, top_name)
    metals = {}
    for metal, (layer, datatype) in METALS.items():
        region = db.Region(top.begin_shapes_rec(layout.layer(layer, datatype)))
        region.merge()
        metals[metal] = region
    if all(region.is_empty() for region in metals.values()):
        raise CheckError(f"{path} has no shapes on Metal1 to Metal5")
    results = []
    for name, metal, width, run, space in rules:
        pairs = violations(metals[metal], width, run, space, layout.dbu)
        places = [pair.bbox().center().to_dtype(layout.dbu) for pair in pairs]
        results.append((name, metal, width, run, space, places))
    return results


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: python3 layout/wide_space.py GDS [TOP]", file=sys.stderr)
        return 2
    pdk_root = os.environ.get("PDK_ROOT")
    try:
        if not pdk_root:
            raise CheckError("PDK_ROOT is not set")
        results = check(arguments[0], pdk_root, *arguments[1:])
    except CheckError as error:
        print(f"wide_space: {error}", file=sys.stderr)
        return 2
    failed = False
    for name, metal, width, run, space, places in results:
        shown = ", ".join(f"({place.x:.3f}, {place.y:.3f})" for place in places[:SHOWN])
        more = f" and {len(places) - SHOWN} more" if len(places) > SHOWN else ""
        print(f"wide_space: {name} {len(places)} spaces under {space:g} um beside {metal} wider than "
              f"{width:g} um over a run of more than {run:g} um" + (f" at {shown}{more}" if places else ""))
        failed = failed or bool(places)
    print(f"wide_space: {'FAIL' if failed else 'PASS'} {arguments[0]}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
