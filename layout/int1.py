# First integrator layout
#
# Run with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout:
#   klayout -zz -r layout/int1.py
# Every device is a kit PCell (SG13_dev). Device pins rise to Metal4 and run straight to
# Metal3 rails in the channel beside their row; nets that leave a channel meet on Metal4
# spines along the left edge, where the ports are labelled.

import os
import pya

OUTPUT = os.environ.get("INT1_GDS", "build/layout/int1.gds")

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("int1")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0),
    "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0), "metal4.pin": (50, 2),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
VIAS = ["via1", "via2", "via3", "via4"]
PAD_W, PAD_H = 0.29, 0.52
RAIL_PITCH = 1.0
SPINE_PITCH = 1.2
TRACK_PITCH = 0.6
C1_PITCH = 21.4
CSC_PITCH = 14.0


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(
        pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pcell(cell, name, x, y, **params):
    device = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(x, y)))
    return device


def stack(cell, x, y, low, high=4):
    """Via stack from metal index low up to high (1 is Metal1), with a pad on each metal."""
    for level in range(low, high):
        box(cell, VIAS[level - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for level in range(low, high + 1):
        box(cell, METALS[level - 1], x - PAD_W / 2, y - PAD_H / 2, x + PAD_W / 2, y + PAD_H / 2)


def topvia(cell, x, y):
    """TopMetal1 down to a Metal5 island and on to Metal4."""
    box(cell, "topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    box(cell, "topmetal1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)
    box(cell, "metal5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
    box(cell, "via4", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, "metal4", x - PAD_W / 2, y - PAD_H / 2, x + PAD_W / 2, y + PAD_H / 2)


def junction(x, y):
    """A Metal4 column landing on a Metal3 rail."""
    box(top, "via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(top, "metal3", x - PAD_H / 2, y - PAD_W / 2, x + PAD_H / 2, y + PAD_W / 2)
    box(top, "metal4", x - PAD_W / 2, y - PAD_H / 2, x + PAD_W / 2, y + PAD_H / 2)


class Pin:
    def __init__(self, net, x, y):
        self.net, self.x, self.y = net, x, y

    def moved(self, dx, dy):
        return Pin(self.net, self.x + dx, self.y + dy)


def base_net(net):
    """A shield rail is named vss:k; it is vss."""
    return net.split(":")[0]


class Channel:
    """Metal3 rails above (direction 1) or below (direction -1) a base line. Nets in shared
    take the rail of another net, which must lie clear of it along x."""

    def __init__(self, base, direction, order=(), shared=None):
        self.base, self.direction, self.pins = base, direction, []
        self.nets, self.shared = list(order), dict(shared or {})

    def add(self, pins):
        for pin in pins:
            self.pins.append(pin)
            if pin.net not in self.nets and pin.net not in self.shared:
                self.nets.append(pin.net)

    def members(self):
        return self.nets + list(self.shared)

    def rail_y(self, net):
        slot = self.nets.index(self.shared.get(net, net))
        return self.base + self.direction * (0.4 + RAIL_PITCH * slot)

    def far_edge(self):
        return self.base + self.direction * (0.4 + RAIL_PITCH * len(self.nets))


channels = []


def risers(channel, pins):
    """Metal4 spans from each pin to its rail: (x, low, high, net)."""
    spans = []
    for pin in pins:
        rail = channel.rail_y(pin.net)
        spans.append((pin.x, min(pin.y, rail) - PAD_H / 2, max(pin.y, rail) + PAD_H / 2, pin.net))
    return sorted(spans)


def clashes(spans, others=None):
    """Pairs of risers closer than the Metal4 pitch where they overlap, unless they are one
    net on one line."""
    found = []
    for index, first in enumerate(spans):
        for second in (spans[index + 1:] if others is None else others):
            gap = abs(second[0] - first[0])
            apart = first[2] + 0.21 < second[1] or second[2] + 0.21 < first[1]
            if gap <= 0.5 and not apart and (first[3] != second[3] or gap > 0.001):
                found.append((first, second))
    return found


def new_channel(base, direction, pins=(), order=(), shared=None):
    channel = Channel(base, direction, order, shared)
    channel.add(pins)
    channels.append(channel)
    return channel


# devices

def mos(cell, kind, x, y, w, l, ng, drain, gate, source, spread=0.0, reach=0.0):
    """A MOS PCell with its gate fingers joined in poly, sources on a Metal2 bar below and
    drains on a Metal2 bar above, whose pin sits spread further right. The gate contact sits
    reach further left. Returns the pins and the right edge."""
    finger = w / ng
    pitch = l + 0.38
    pcell(cell, kind, x, y, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
    stripes = [x + 0.15 + k * pitch for k in range(ng + 1)]
    top_edge = y + finger

    # join the gates above the channel
    gate_x = x - 0.6 - reach
    box(cell, "poly", gate_x - 0.25, top_edge + 0.1, x + 0.34 + (ng - 1) * pitch + l, top_edge + 0.5)
    box(cell, "cont", gate_x - 0.08, top_edge + 0.22, gate_x + 0.08, top_edge + 0.38)
    box(cell, "metal1", gate_x - PAD_W / 2, top_edge + 0.04, gate_x + PAD_W / 2, top_edge + 0.56)

    # sources down, drains up
    for k, stripe in enumerate(stripes):
        via_y = y + 0.2 if k % 2 == 0 else top_edge - 0.2
        via_y = y + finger / 2 if finger < 0.5 else via_y
        box(cell, "metal1", stripe - PAD_W / 2, via_y - PAD_H / 2, stripe + PAD_W / 2, via_y + PAD_H / 2)
        box(cell, "via1", stripe - 0.095, via_y - 0.095, stripe + 0.095, via_y + 0.095)
        end, start = (y - 0.99, via_y + 0.15) if k % 2 == 0 else (top_edge + 1.29, via_y - 0.15)
        box(cell, "metal2", stripe - PAD_W / 2, start, stripe + PAD_W / 2, end)
    box(cell, "metal2", stripes[0] - PAD_W / 2, y - 0.99, stripes[-1 - (ng % 2)] + PAD_W / 2, y - 0.7)
    drain_x = stripes[1] + spread
    box(cell, "metal2", stripes[1] - PAD_W / 2, top_edge + 1.0, max(stripes[-1 - (1 - ng % 2)], drain_x) + PAD_W / 2, top_edge + 1.29)

    pins = [Pin(gate, gate_x, top_edge + 0.3), Pin(source, stripes[0], y - 0.845), Pin(drain, drain_x, top_edge + 1.145)]
    stack(cell, pins[0].x, pins[0].y, 1)
    stack(cell, pins[1].x, pins[1].y, 2)
    stack(cell, pins[2].x, pins[2].y, 2)
    return pins, max(stripes[-1], drain_x) + 0.3


def row(y, devices, kind, x=0.0, cell=None, spread=0.0, shield=False):
    """One row of devices, each (drain, gate, source, bulk, w, l, ng), tied below to its
    substrate or well. Wells of different bulk nets are kept apart. A shielded device has its
    gate contact moved left, and a grounded Metal4 stub rises between the gate's riser and
    the source's to the channel's vss rail."""
    cell = cell or top
    pins = []
    heights = [w / ng for (_, _, _, _, w, _, ng) in devices]
    top_edge = y + max(heights)
    groups = []
    for device in devices:
        if not groups or groups[-1][0] != device[3]:
            groups.append((device[3], []))
        groups[-1][1].append(device)

    for bulk, members in groups:
        start = x
        x += 1.5
        reach = 0.75 if shield else 0.0
        for drain, gate, source, _, w, l, ng in members:
            device_pins, right = mos(cell, kind, x + 1.0 + reach, y, w, l, ng, drain, gate, source, spread, reach)
            pins += device_pins
            if shield:
                gate_pin = device_pins[0]
                stack(cell, gate_pin.x + reach, gate_pin.y, 4)
                pins.append(Pin("vss", gate_pin.x + reach, gate_pin.y))
            x = right + 1.6 + spread

        # tie the well or the substrate along the group
        tap = "ntap1" if kind == "pmos" else "ptap1"
        pcell(cell, tap, start, y - 2.6, w=f"{x - start:.2f}u", l="1u")
        pins.append(Pin(bulk, start + 0.5, y - 2.1))
        stack(cell, start + 0.5, y - 2.1, 1)
        if kind == "pmos":
            box(cell, "nwell", start - 0.4, y - 2.9, x + 0.4, top_edge + 0.45)
            x += 3.0
    return pins, top_edge + 1.8, x


# arrays

def unit_order(size, groups, dummy):
    """Common-centroid placement on a size x size grid: every cell pairs with its mirror
    image through the centre, and each pair goes to the group furthest behind its share,
    so that every group spreads over the array. Odd groups take the centre, then a mirror
    pair between two of them. Dummies take what is left, at the corners."""
    centre = (size - 1) / 2
    cells = sorted(((c, r) for c in range(size) for r in range(size)),
                   key=lambda cell: ((cell[0] - centre) ** 2 + (cell[1] - centre) ** 2, cell))
    total = dict(groups)
    remaining = dict(groups)
    singles = [name for name, count in groups if count % 2]
    grid = {}
    for cell in cells:
        if cell in grid:
            continue
        mirror = (size - 1 - cell[0], size - 1 - cell[1])
        if mirror == cell:
            chosen = [singles.pop(0)]
        elif singles:
            chosen = [singles.pop(0), singles.pop(0)]
        else:
            candidates = [name for name in total if remaining[name] >= 2 and name != dummy] or [dummy]
            name = max(candidates, key=lambda name: remaining[name] / total[name])
            chosen = [name, name]
        for spot, name in zip((cell, mirror), chosen):
            grid[spot] = name
            remaining[name] -= 1
    assert all(count == 0 for count in remaining.values()), remaining
    return grid


def c1_array(out, virtual_ground, switched):
    """A C1 bank: 9 x 9 units, 67 used, inside a ring of dummies tied to the output.
    Bottom plates reach Metal4 tracks beside each column; top plates share a TopMetal1 strap
    down each column, joined by a bar above the array and led down its left side."""
    cell = layout.create_cell(f"c1_{out}")
    pitch_x, pitch_y = C1_PITCH, 13.4
    nets = [virtual_ground] + switched[::-1]
    groups = [(switched[0], 1), (switched[1], 2), (switched[2], 4), (switched[3], 8), (switched[4], 16), (virtual_ground, 36), (out, 14)]
    inner = unit_order(9, groups, out)
    pins = []
    top_bar = 10 * pitch_y + 9.0
    for column in range(11):
        x = column * pitch_x
        for row_index in range(11):
            y = row_index * pitch_y
            net = inner.get((column - 1, row_index - 1), out)
            pcell(cell, "cmim", x, y, w="11.175u", l="11.175u")

            # a dummy's bottom plate rises to its own top plate, so no output track runs beside the others
            if net == out:
                box(cell, "topmetal1", x + 10.0, y + 0.545, x + 12.905, y + 2.185)
                box(cell, "topvia1", x + 11.875, y + 1.155, x + 12.295, y + 1.575)
                box(cell, "metal5", x + 11.7, y + 1.0, x + 12.4, y + 1.73)
                continue

            # bottom plate to its track, the track with most units first
            track = x + 13.6 + 2 * TRACK_PITCH * nets.index(net)
            box(cell, "metal5", x + 11.0, y + 5.3, track + 0.25, y + 5.8)
            box(cell, "via4", track - 0.095, y + 5.455, track + 0.095, y + 5.645)
            box(cell, "metal4", track - PAD_W / 2, y + 5.29, track + PAD_W / 2, y + 5.81)
            pins.append(Pin(net, track, y + 5.55))

        # Grounded tracks on both sides of every signal track, because a coupling between the
        # virtual ground's side and the output's side adds to C1 and not to Csc.
        for k in range(len(nets) + 1):
            shield = x + 13.0 + 2 * TRACK_PITCH * k
            stack(cell, shield, 10 * pitch_y + 11.0, 4, 4)
            pins.append(Pin("vss", shield, 10 * pitch_y + 11.0))

        # top plates joined down the column, over the units rather than across the tracks
        box(cell, "topmetal1", x + 4.77, 0.545, x + 6.41, top_bar + 2.0)

    box(cell, "topmetal1", -4.0, top_bar, 10 * pitch_x + 10.625, top_bar + 2.0)
    box(cell, "topmetal1", -4.0, 1.2, -2.0, top_bar + 2.0)
    topvia(cell, -3.0, 2.0)
    pins.append(Pin(out, -3.0, 2.0))
    return cell, pins


def csc_array(far, near, switched):
    """A Csc half bank: 9 x 9 units, 34 fixed, a trim unit and 31 switched, inside a ring of
    dummies tied to the far plate. Far plates share Metal5 columns, joined by a bar below the
    array and led off at its left end. Near plates leave on TopMetal1 for Metal4 tracks beside
    each column. The units are 3.5u, the schematic's 3.498u on the kit's 5 nm grid, and the
    trim unit 1.445u, whose own TopMetal1 is widened to the 1.64u minimum."""
    cell = layout.create_cell(f"csc_{far}")
    pitch_x, pitch_y = CSC_PITCH, 5.3
    nets = [near] + switched[::-1]
    trim = near + "_trim"
    groups = [(switched[0], 1), (switched[1], 2), (switched[2], 4), (switched[3], 8), (switched[4], 16), (near, 34), (trim, 1), (far, 15)]
    inner = unit_order(9, groups, far)
    pins = []

    # far plates
    box(cell, "metal5", -1.8, -1.6, 10 * pitch_x + 4.1, -0.6)
    stack(cell, -1.5, -1.1, 4, 5)
    pins.append(Pin(far, -1.5, -1.1))

    for column in range(11):
        x = column * pitch_x
        box(cell, "metal5", x - 0.6, -0.6, x + 4.1, 10 * pitch_y + 4.1)

        # Grounded tracks on both sides of every near-plate track, the first one against the
        # far plate, because any near-to-far coupling adds to Csc and not to C1.
        for k in range(len(nets) + 1):
            shield = x + 4.85 + 2 * TRACK_PITCH * k
            stack(cell, shield, -0.3, 4, 4)
            pins.append(Pin("vss", shield, -0.3))

        # A grounded Metal5 plane over the tracks, open only round each via, keeps the
        # TopMetal1 leads and pads off the tracks of the other near plates. It keeps 0.24 um from
        # the far plates' columns and bar, the space beside a line wider than 0.39 um (M5.e).
        plane = pya.Region(pya.DBox(x + 4.34, -0.36, x + 13.16, 10 * pitch_y + 4.1).to_itype(layout.dbu))
        for row_index in range(11):
            y = row_index * pitch_y
            net = inner.get((column - 1, row_index - 1), far)
            hole = (x + 4.91 if net == far else x + 5.45 + 2 * TRACK_PITCH * nets.index(near if net == trim else net), y + 1.75)
            plane -= pya.Region(pya.DBox(hole[0] - 0.52 if net != far else x + 4.0, hole[1] - 0.56,
                                         hole[0] + 0.52 if net != far else hole[0], hole[1] + 0.56).to_itype(layout.dbu))
            for k in range(len(nets) + 1 if row_index < 10 else 0):
                box(cell, "via4", x + 4.755 + 2 * TRACK_PITCH * k, y + 4.305, x + 4.945 + 2 * TRACK_PITCH * k, y + 4.495)
        cell.shapes(layout.layer(*LAYERS["metal5"])).insert(plane)

        for row_index in range(11):
            y = row_index * pitch_y
            net = inner.get((column - 1, row_index - 1), far)
            if net == trim:
                pcell(cell, "cmim", x, y, w="1.445u", l="1.445u")
                box(cell, "topmetal1", x - 0.1, y - 0.1, x + 1.545, y + 2.57)
                net = near
            else:
                pcell(cell, "cmim", x, y, w="3.5u", l="3.5u")

            # a dummy's top plate drops to its own column, so no far track runs beside the near tracks
            if net == far:
                box(cell, "topmetal1", x + 1.2, y + 0.93, x + 5.17, y + 2.57)
                box(cell, "topvia1", x + 4.14, y + 1.54, x + 4.56, y + 1.96)
                box(cell, "metal5", x + 4.1, y + 1.4, x + 4.7, y + 2.1)
                continue

            # near plate to its track, the track with most units first
            track = x + 5.45 + 2 * TRACK_PITCH * nets.index(net)
            box(cell, "topmetal1", x + 1.2, y + 0.93, track + 0.82, y + 2.57)
            topvia(cell, track, y + 1.75)
            pins.append(Pin(net, track, y + 1.75))

    return cell, pins


def mim(cell, x, y, size, top_net, bottom_net):
    """One MIM capacitor with its top plate led off to the right."""
    pcell(cell, "cmim", x, y, w=f"{size}u", l=f"{size}u")
    box(cell, "topmetal1", x + size / 2, y + size / 2 - 0.82, x + size + 2.4, y + size / 2 + 0.82)
    topvia(cell, x + size + 1.8, y + size / 2)
    stack(cell, x + 1.0, y - 0.3, 4, 5)
    return [Pin(top_net, x + size + 1.8, y + size / 2), Pin(bottom_net, x + 1.0, y - 0.3)]


def resistor_array():
    """R1 and Rdac1 units interdigitated with a dummy at each end, then the OTA's sensing and
    nulling resistors. Every unit has both ends at its foot."""
    cell = layout.create_cell("resistors")
    pins = []

    # a 0.4 MOhm unit folded three times: 194u a leg
    def unit(x, first, second, **params):
        device = pcell(cell, "rppd", x, 0, **params)
        ends = []
        shapes = device.begin_shapes_rec(layout.layer(*LAYERS["metal1"]))
        while not shapes.at_end():
            ends.append(shapes.shape().dbbox().transformed(shapes.dtrans()).center())
            shapes.next()
        ends.sort(key=lambda point: point.x)
        for net, point in zip((first, second), ends):
            stack(cell, x + point.x, point.y, 1)
            pins.append(Pin(net, x + point.x, point.y))

    # chains: R1 of two units, Rdac1 of five, each side interleaved
    chains = {"r1p": ["inp", "r1pm", "r1p"], "r1n": ["inn", "r1nm", "r1n"],
              "rdp": ["dacp", "rdp1", "rdp2", "rdp3", "rdp4", "sp"], "rdn": ["dacn", "rdn1", "rdn2", "rdn3", "rdn4", "sn"]}
    order = ["rdp", "rdn", "r1p", "r1n", "rdp", "rdn", "rdp", "rdn", "rdp", "rdn", "r1p", "r1n", "rdp", "rdn"]
    used = {name: 0 for name in chains}
    unit_params = {"w": "0.5u", "l": "194u", "b": 3}
    x = 0.0
    unit(x, "vss", "vss", **unit_params)
    for name in order:
        x += 3.6
        k = used[name]
        used[name] += 1
        unit(x, chains[name][k], chains[name][k + 1], **unit_params)
    x += 3.6
    unit(x, "vss", "vss", **unit_params)

    # CMFB sensing, 2 MOhm each, and the Miller nulling resistors
    x += 6.0
    unit(x, "x1p", "ota_sense", w="0.5u", l="193.9u", b=19)
    x += 17.0
    unit(x, "x1n", "ota_sense", w="0.5u", l="193.9u", b=19)
    x += 17.0
    unit(x, "ota_zerop", "ota_firstp", w="1u", l="129.3u", b=1)
    x += 6.0
    unit(x, "ota_zeron", "ota_firstn", w="1u", l="129.3u", b=1)
    return cell, pins


def place(cell, pins, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return [pin.moved(x, y) for pin in pins]


def array_band(floor, blocks, height=None, order=(), shared=None):
    """Arrays whose pins run to a channel below them, or above them where the band's height
    is given: blocks are (cell, pins, x, y). Returns the channel and the arrays' floor."""
    nets = {pin.net for _, pins, _, _ in blocks for pin in pins} | set(order)
    if height is None:
        lift = floor + 0.4 + RAIL_PITCH * len(nets) + 3.0
        channel = new_channel(lift - 1.5, -1, order=order, shared=shared)
    else:
        lift = floor + 3.0
        channel = new_channel(lift + height + 1.5, 1, order=order, shared=shared)
    for cell, pins, x, y in blocks:
        channel.add(place(cell, pins, x, lift + y))
    return channel, lift


# floor plan, bottom up
BLOCK_X = 110.0
CSC_GAP = 103.0
CSC_A_X = BLOCK_X + CSC_GAP
CSC_B_X = CSC_A_X + 11 * CSC_PITCH + CSC_GAP

# Tuning bank halves. Their rails stay in the channel between the arrays and their own
# switches, nearest the arrays the near plate, then the switched units, far plate last, with
# a grounded rail between every two. The halves share the rails, half a on the left. Each
# half's switches sit left of it, over no array track.
csc_order = ["vss", "csc_na"]
for k in (4, 3, 2, 1, 0):
    csc_order += [f"vss:{k}", f"csc_na{k}"]
csc_order += ["vss:far", "csc_fa"]
csc_shared = {net.replace("csc_na", "csc_nb").replace("csc_fa", "csc_fb"): net for net in csc_order if net.startswith("csc_")}
csc_a, csc_a_pins = csc_array("csc_fa", "csc_na", [f"csc_na{k}" for k in range(5)])
csc_b, csc_b_pins = csc_array("csc_fb", "csc_nb", [f"csc_nb{k}" for k in range(5)])
csc_channel, _ = array_band(0.0, [(csc_a, csc_a_pins, CSC_A_X, 0.0), (csc_b, csc_b_pins, CSC_B_X, 0.0)], 10 * 5.3 + 4.1,
                            csc_order, csc_shared)
assert len(csc_channel.nets) == len(csc_order), "the tuning bank's channel gained a rail"


def csc_switches(far, near, far_phase, to_sn, to_sp):
    """A half bank's switches, left to right: near-plate switches, unit switches, unit shorts
    and the far-plate pull-down. The near plate's pins then lie left of every unit's rail and
    the far rail starts right of every near-plate pin."""
    devices = [(near, to_sn, "sn", "vss", 1.0, 0.13, 1), (near, to_sp, "sp", "vss", 1.0, 0.13, 1)]
    devices += [(f"{near}{k}", f"w{k}", near, "vss", 1.0, 0.13, 1) for k in range(5)]
    devices += [(f"{near}{k}", f"wb{k}", far, "vss", 0.5, 0.13, 1) for k in range(5)]
    devices += [(far, far_phase, "vss", "vss", 1.0, 0.13, 1)]
    return devices


def csc_pmos(far, near, far_phase):
    """A half bank's park switch, which ties the near plate to the far one while tune is
    low, and the far-plate pull-up, in one well on vref."""
    return [(near, "tune", far, "vref", 0.5, 0.13, 1), (far, far_phase, "vref", "vref", 2.0, 0.13, 1)]


# A switch's source and drain pins often run to their rails side by side. The drain pin moves
# 1.2 um right, because at the 0.51 um finger pitch each micron of that run adds about 0.2 fF
# between a bank's two plates.
SWITCH_SPREAD = 1.2

# Switches of the banks, the input and the reset, in one row of pieces. The tuning bank's
# switches sit left of their own half with the park switch and far-plate pull-up beside them,
# and their bank pins drop to the tuning bank's channel, every other pin rises. The
# integrating banks' switches sit over half a.
y = csc_channel.far_edge() + 4.5
c1_switches = []
for side, vg, out in (("bp", "sp", "x1p"), ("bn", "sn", "x1n")):
    for k in range(5):
        width = 1.0 if k < 3 else 2.0
        c1_switches.append((f"{side}_g{k}", f"w{k}", vg, "vss", width, 0.13, 1))
        c1_switches.append((f"{side}_g{k}", f"wb{k}", out, "vss", width, 0.13, 1))
c1_switches += [("r1p", "tuneb", "sp", "vss", 2.0, 0.13, 1), ("r1n", "tuneb", "sn", "vss", 2.0, 0.13, 1),
                ("tuneb", "tune", "vss", "vss", 0.4, 0.13, 1),
                ("x1p", "rst", "sp", "vss", 1.0, 0.13, 1), ("x1n", "rst", "sn", "vss", 1.0, 0.13, 1)]
pieces = [(BLOCK_X, csc_switches("csc_fa", "csc_na", "ph2", "ph1", "ph2"), "nmos", None),
          (None, csc_pmos("csc_fa", "csc_na", "ph2"), "pmos", CSC_A_X - 3.0),
          (None, c1_switches, "nmos", None),
          (CSC_B_X - CSC_GAP + 2.0, csc_switches("csc_fb", "csc_nb", "ph1", "ph2", "ph1"), "nmos", None),
          (None, csc_pmos("csc_fb", "csc_nb", "ph1"), "pmos", CSC_B_X - 3.0)]
rising, bases, x = [], [], BLOCK_X
array_risers = risers(csc_channel, csc_channel.pins)
for start, devices, kind, limit in pieces:
    start = x + 2.0 if start is None else start
    assert start >= x, f"switch piece at {start:.1f} overlaps the one before, which ends at {x:.1f}"

    # slide the piece in 0.1 um steps until none of its dropping pins meets an array track
    for step in range(40):
        trial = layout.create_cell("trial")
        pins, _, _ = row(y, devices, kind, start + 0.1 * step, trial, SWITCH_SPREAD)
        layout.delete_cell(trial.cell_index())
        dropping = [pin for pin in pins if pin.net.startswith("csc_")]
        if not clashes(risers(csc_channel, dropping), array_risers):
            break
    else:
        raise AssertionError(f"no place for the switch piece at {start:.1f}")
    pins, channel_base, x = row(y, devices, kind, start + 0.1 * step, spread=SWITCH_SPREAD)
    assert limit is None or x < limit, f"the tuning bank's switches run to {x:.1f}, into its array"
    csc_channel.add(pin for pin in pins if pin.net.startswith("csc_"))
    rising += [pin for pin in pins if not pin.net.startswith("csc_")]
    bases.append(channel_base)
assert len(csc_channel.nets) == len(csc_order), "the tuning bank's channel gained a rail"

# the integrating banks' nets rise to rails between grounded rails
bank_nets = ["sp", "sn", "x1p", "x1n"] + [f"b{side}_g{k}" for side in "pn" for k in range(5)]
channel = new_channel(max(bases), 1, rising, order=["vss"] + [name for net in bank_nets for name in (net, f"vss:{net}")])

y = channel.far_edge() + 4.5
pins, channel_base, _ = row(y, [("tuneb", "tune", "vdd", "vdd", 0.6, 0.13, 1)], "pmos", BLOCK_X)
channel = new_channel(channel_base, 1, pins)

# integrating banks and the OTA's capacitors
c1_p, c1_p_pins = c1_array("x1p", "sp", [f"bp_g{k}" for k in range(5)])
c1_n, c1_n_pins = c1_array("x1n", "sn", [f"bn_g{k}" for k in range(5)])
cap_x = BLOCK_X + 22 * C1_PITCH + 30.0
ota_caps = layout.create_cell("ota_caps")
cap_pins = (mim(ota_caps, 0.0, 0.0, 51.6, "ota_zerop", "x1p") + mim(ota_caps, 60.0, 0.0, 51.6, "ota_zeron", "x1n") +
            mim(ota_caps, 0.0, 60.0, 18.2, "ota_sense", "x1p") + mim(ota_caps, 60.0, 60.0, 18.2, "ota_sense", "x1n"))
# the integrating banks' rails, each between grounded rails
c1_order = ["vss"]
for side, vg, out in (("p", "sp", "x1p"), ("n", "sn", "x1n")):
    for net in [vg] + [f"b{side}_g{k}" for k in (4, 3, 2, 1, 0)] + [out]:
        c1_order += [net, f"vss:{net}"]
_, c1_y = array_band(channel.far_edge() + 3.0, [(c1_p, c1_p_pins, BLOCK_X + 4.0, 0.0), (c1_n, c1_n_pins, BLOCK_X + 11 * C1_PITCH + 14.0, 0.0),
                                                (ota_caps, cap_pins, cap_x, 0.0)], order=c1_order)

# OTA: CMFB, replica and drivers
y = c1_y + 11 * 13.4 + 4.5
pins, channel_base, _ = row(y, [
    ("ota_load_gate", "ota_load_gate", "ota_replica1", "vss", 6.0, 4, 3),
    ("ota_replica1", "ota_load_gate", "ota_replica2", "vss", 2.0, 8, 1),
    ("ota_replica2", "ota_load_gate", "ota_replica3", "vss", 2.0, 8, 1),
    ("ota_replica3", "ota_load_gate", "ota_replica4", "vss", 2.0, 8, 1),
    ("ota_replica4", "ota_load_gate", "vss", "vss", 2.0, 8, 1),
    ("x1p", "ota_firstp", "vss", "vss", 5.4, 8, 1),
    ("x1n", "ota_firstn", "vss", "vss", 5.4, 8, 1),
    ("ota_cmfb_dump", "ota_cmfb_dump", "ota_dump_source", "vss", 4.0, 2, 1),
    ("ota_dump_source", "ota_cmfb_dump", "vss", "vss", 1.0, 8, 1),
    ("ota_cmfb_mirror", "ota_cmfb_mirror", "ota_diode_source", "vss", 4.0, 2, 1),
    ("ota_diode_source", "ota_cmfb_mirror", "vss", "vss", 1.0, 8, 1),
    ("ota_tail_gate", "ota_cmfb_mirror", "ota_mirror_source", "vss", 4.0, 2, 1),
    ("ota_mirror_source", "ota_cmfb_mirror", "vss", "vss", 1.0, 8, 1),
], "nmos", BLOCK_X)
channel = new_channel(channel_base, 1, pins)

def chopper_order(pins, phases):
    """The row's nets in order of appearance, then vss and the chopper's drive lines at the
    far side of the channel, under a grounded cover rail. The cover keeps the drive lines off
    the gate fingers of the row above, which face them across the gap."""
    tail = ["vss"] + phases + ["vss:cover"]
    return [net for net in dict.fromkeys(pin.net for pin in pins) if net not in tail] + tail


# one chopper switch, drawn once
switch_cell = layout.create_cell("chopper_switch")
switch_pins, switch_base, switch_width = row(0.0, [("drain", "gate", "source", "vss", 2.0, 0.13, 1)], "nmos",
                                             cell=switch_cell, shield=True)


def chopper_switches(y, x, devices):
    """Chopper switches, each (drain, gate, source), side by side on one substrate tie. The
    second half are mirror images of the first, so the piece is symmetric about its middle.
    Returns the pins, the channel's base and the right edge."""
    pins = []
    for k, (drain, gate, source) in enumerate(devices):
        names = {"drain": drain, "gate": gate, "source": source, "vss": "vss"}
        trans = pya.DTrans(pya.DTrans.M90, x + switch_width, y) if 2 * k >= len(devices) else pya.DTrans(x, y)
        top.insert(pya.DCellInstArray(switch_cell.cell_index(), trans))
        for pin in switch_pins:
            point = trans * pya.DPoint(pin.x, pin.y)
            pins.append(Pin(names[pin.net], point.x, point.y))
        x += switch_width
    return pins, y + switch_base, x


# OTA: output and load choppers beside the matched load stacks, the two sides side by side
# at every level
# Each chopper's switches mirror about their middle with p and n exchanged, so each drive
# line meets both sides alike. The load chopper sits next to the stacks, whose cascodes it
# serves.
y = channel.far_edge() + 4.5
chopper = [("ota_firstp", "straight", "ota_drainp"), ("ota_firstn", "crossed", "ota_drainp"),
           ("ota_firstp", "crossed", "ota_drainn"), ("ota_firstn", "straight", "ota_drainn")]
load_chopper = [("ota_firstp", "straight", "ota_cascodep"), ("ota_firstn", "crossed", "ota_cascodep"),
                ("ota_firstp", "crossed", "ota_cascoden"), ("ota_firstn", "straight", "ota_cascoden")]
loads = []
for level in range(5):
    for side in ("p", "n"):
        above = f"ota_cascode{side}" if level == 0 else f"ota_load{side}{level}"
        below = f"ota_load{side}{level + 1}" if level < 4 else "vss"
        loads.append((above, "ota_load_gate", below, "vss", 24.0, 4, 12) if level == 0 else
                     (above, "ota_load_gate", below, "vss", 8.0, 8, 4))
pins, chopper_base, x = chopper_switches(y, BLOCK_X, chopper)
load_chopper_pins, _, x = chopper_switches(y, x, load_chopper)
load_pins, channel_base, _ = row(y, loads, "nmos", x)
pins += load_chopper_pins + load_pins
channel = new_channel(max(chopper_base, channel_base), 1, pins, order=chopper_order(pins, ["straight", "crossed"]))

# OTA: input pair, common centroid over two rows of ten segments, with the input chopper's
# switches of one phase in the middle of each row. Each switch sits beside a segment of its
# own side, so the four mirror through the pair's centre.
segments = {"p": ("ota_drainp", "ota_gatep", "ota_tail", "vdd", 25.0, 4, 5),
            "n": ("ota_drainn", "ota_gaten", "ota_tail", "vdd", 25.0, 4, 5)}
chopper_inputs = {("straight", "p"): "sn", ("straight", "n"): "sp", ("crossed", "p"): "sp", ("crossed", "n"): "sn"}
for pattern, phase in (("pnpnpnpnpn", "straight"), ("npnpnpnpnp", "crossed")):
    y = channel.far_edge() + 5.0
    pins, left_base, x = row(y, [segments[side] for side in pattern[:5]], "pmos", BLOCK_X)
    switches = [(f"ota_gate{side}", phase, chopper_inputs[phase, side]) for side in pattern[4:6]]
    middle_pins, _, x = chopper_switches(y, x, switches)
    right_pins, right_base, _ = row(y, [segments[side] for side in pattern[5:]], "pmos", x + 3.0)
    pins += middle_pins + right_pins

    # The gates and virtual grounds take the rails nearest the row and the drive line the
    # furthest, beyond vss, so that only the drive line's own riser crosses them.
    first = ["ota_gatep", "ota_gaten", "sn", "sp"]
    order = first + [net for net in chopper_order(pins, [phase]) if net not in first]
    channel = new_channel(max(left_base, right_base), 1, pins, order=order)

# OTA: current sources, tail and CMFB pair
y = channel.far_edge() + 5.0
pins, channel_base, _ = row(y, [
    ("x1p", "ib", "vdd", "vdd", 11.9, 4, 7),
    ("ib", "ib", "vdd", "vdd", 3.4, 4, 2),
    ("x1n", "ib", "vdd", "vdd", 11.9, 4, 7),
    ("ota_load_gate", "ib", "vdd", "vdd", 1.7, 4, 1),
    ("ota_cmfb_tail", "ib", "vdd", "vdd", 3.4, 4, 2),
    ("ota_tail", "ota_tail_gate", "vdd", "vdd", 6.0, 2, 8),
    ("ota_tail_gate", "ota_tail_gate", "vdd", "vdd", 0.75, 2, 1),
    ("ota_cmfb_dump", "ota_sense", "ota_cmfb_tail", "ota_cmfb_tail", 8.0, 4, 1),
    ("ota_cmfb_mirror", "vcm", "ota_cmfb_tail", "ota_cmfb_tail", 8.0, 4, 1),
], "pmos", BLOCK_X)
channel = new_channel(channel_base, 1, pins)

# resistors, their ends down to a channel below
resistors, resistor_pins = resistor_array()
array_band(channel.far_edge() + 3.0, [(resistors, resistor_pins, BLOCK_X, 0.0)])


# routing: pins to rails, rails to spines
PORTS = ["inp", "inn", "x1p", "x1n", "tune", "rst", "ph1", "ph2", "straight", "crossed",
         "w0", "w1", "w2", "w3", "w4", "wb0", "wb1", "wb2", "wb3", "wb4", "vref", "vcm", "ib", "dacp", "dacn", "vdd", "vss"]
uses = {}
for channel in channels:
    for net in {base_net(net) for net in channel.members()}:
        uses[net] = uses.get(net, 0) + 1
spines = [net for net in PORTS] + sorted(net for net, count in uses.items() if count > 1 and net not in PORTS)
spine_x = {net: 2.0 + SPINE_PITCH * k for k, net in enumerate(spines)}
assert spine_x[spines[-1]] < BLOCK_X - 2.0, f"{len(spines)} spines run into the blocks"

# The near plates' rails run on Metal2 under a grounded Metal3 cover, because every unit's
# track crosses them on its way up; the cover is open round the near plates' own vias and
# tied to the grounded rail below.
BURIED = {"csc_na", "csc_nb"}


def buried_rail(channel, net, left, right):
    rail = channel.rail_y(net)
    ground = rail - channel.direction * RAIL_PITCH
    assert channel.nets[channel.nets.index(channel.shared.get(net, net)) - 1] == "vss", net
    box(top, "metal2", left - 0.3, rail - PAD_W / 2, right + 0.3, rail + PAD_W / 2)
    vias = sorted({pin.x for pin in channel.pins if pin.net == net})
    edges = [left - 0.3] + [edge for via in vias for edge in (via - 0.55, via + 0.55)] + [right + 0.3]
    for start, end in zip(edges[0::2], edges[1::2]):
        if end - start < 1.0:
            continue
        box(top, "metal3", start, rail - 0.3, end, rail + 0.3)
        middle = (start + end) / 2
        box(top, "metal3", middle - PAD_W / 2, min(rail, ground), middle + PAD_W / 2, max(rail, ground))


spine_span = {}
for channel in channels:
    right = max(pin.x for pin in channel.pins)
    for net in channel.members():
        name = base_net(net)
        rail = channel.rail_y(net)
        xs = [pin.x for pin in channel.pins if pin.net == net] or [right]
        left = spine_x[name] if name in spine_x else min(xs)
        if name in BURIED:
            buried_rail(channel, net, min(xs), max(xs))
            continue
        box(top, "metal3", left - PAD_W / 2, rail - PAD_W / 2, max(xs) + PAD_W / 2, rail + PAD_W / 2)
        if name in spine_x:
            junction(spine_x[name], rail)
            low, high = spine_span.get(name, (rail, rail))
            spine_span[name] = (min(low, rail), max(high, rail))
    for pin in channel.pins:
        rail = channel.rail_y(pin.net)
        box(top, "metal4", pin.x - PAD_W / 2, min(pin.y, rail), pin.x + PAD_W / 2, max(pin.y, rail))
        junction(pin.x, rail)
        if pin.net in BURIED:
            box(top, "via2", pin.x - 0.095, rail - 0.095, pin.x + 0.095, rail + 0.095)
            box(top, "metal2", pin.x - PAD_H / 2, rail - PAD_W / 2, pin.x + PAD_H / 2, rail + PAD_W / 2)

    # rails sharing a slot must not meet
    for net, owner in channel.shared.items():
        spans = [[pin.x for pin in channel.pins if pin.net == name] for name in (net, owner)]
        assert max(spans[1]) + 1.0 < min(spans[0]) or max(spans[0]) + 1.0 < min(spans[1]), (net, owner)

    # risers must not meet, unless they are one net on one line
    assert not clashes(risers(channel, channel.pins)), clashes(risers(channel, channel.pins))[0]

for net in spines:
    low, high = spine_span.get(net, (0.0, 0.0))
    x = spine_x[net]
    box(top, "metal4", x - PAD_W / 2, low - PAD_H / 2, x + PAD_W / 2, high + PAD_H / 2)
    if net in PORTS:
        box(top, "metal4.pin", x - PAD_W / 2, low - PAD_H / 2, x + PAD_W / 2, low + PAD_H / 2)
        top.shapes(layout.layer(*LAYERS["metal4.pin"])).insert(pya.DText(net, pya.DTrans(x, low)))

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
print(f"int1: wrote {OUTPUT}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
