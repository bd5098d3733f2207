import math
import os
import re

import pya

CIRCUITS = "circuits"
OUTPUT = os.environ.get("LAYOUT_DIR", "build/gds")

LAYERS = {
    "GatPoly": (5, 0), "NWell": (31, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
}
LABEL_PURPOSE = 25
STACK = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
UNITS = {"n": 1e-3, "u": 1.0, "m": 1e3, "": 1e6}

# piece orders: the mirror about x = 0 exchanges A and B in CENTROID, and maps A and B each onto
# itself in INTERLEAVED and WELL; all three keep A and B on one centroid
CENTROID = "ABBABAAB"
INTERLEAVED = "ABABBABA"
WELL = "ABBA"

# pSD of two diffusions must lie 0.31 um apart
DIFFUSION_GAP = 0.7
# the quad's wells, whose nBuLay must lie 3.2 um apart
WELL_GAP = 2.8
GROUP_GAP = 4.0
# closest pitch of two risers of other nets, via stacks included
RISER_PITCH = 1.5
TRACK_PITCH = 1.4
# every fold of a rppd adds two heads of 35 ohm um to the simulated resistance, so folds are long
RESISTOR_SEGMENT = 25.0

# bias devices left to right above the bias lines; a device whose body differs from its left
# neighbour's opens a well or a substrate strip of its own
BIAS = ["XMb0", "XMbr", "XMb1", "XMse", "XMsw", "XMda", "XMfq", "XMdb", "XMfe", "XMn0", "XMsa", "XMsb", "XCa", "XCb"]


def microns(text):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([num]?)", text, re.IGNORECASE)
    if not match:
        raise ValueError(f"not a size: {text}")
    return float(match.group(1)) * UNITS[match.group(2).lower()]


def read_devices(cell, folder=CIRCUITS):
    """Nets, model and sizes in um of every device of circuits/CELL.spice."""
    statements = []
    with open(os.path.join(folder, f"{cell}.spice")) as handle:
        for line in handle.read().splitlines():
            line = line.split(";")[0].strip()
            if line.startswith("+") and statements:
                statements[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                statements.append(line)
    devices = {}
    for statement in statements:
        words = statement.split()
        if not words[0].upper().startswith("X"):
            continue
        nets = [word for word in words[1:] if "=" not in word]
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if int(params.get("m", "1")) != 1:
            raise ValueError(f"{words[0]} has m={params['m']}, which the layout draws as fingers only")
        devices[words[0]] = dict(nets=nets[:-1], model=nets[-1], w=microns(params["w"]), l=microns(params["l"]),
                                 ng=int(params.get("ng", "1")))
    if not devices:
        raise ValueError(f"{cell}.spice holds no device")
    return devices


def nm(value):
    # the kit's drawing grid is 5 nm
    return 5 * int(round(value * 200))


def footprint(drops, layer):
    """What a riser takes on each layer, as (layer, bottom, top): its wire, and the pads of the
    via stack at each of its drops."""
    ys = [y for y, _ in drops]
    shapes = [(layer, min(ys) - 0.35, max(ys) + 0.35)]
    for y, lower in drops:
        low, high = sorted((lower, layer), key=STACK.index)
        shapes += [(name, y - 0.35, y + 0.35) for name in STACK[STACK.index(low):STACK.index(high) + 1]]
    return shapes


class Cell:
    def __init__(self, layout, name, devices):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.devices = devices
        self.risers = []
        self.drawn = set()

    def box(self, layer, x1, y1, x2, y2):
        box = pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box)
        return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def pcell(self, name, params, x, y, mirror=False):
        variant = self.layout.create_cell(name, "SG13_dev", {key: value if isinstance(value, int) else str(value)
                                                              for key, value in params.items()})
        if variant is None:
            raise RuntimeError(f"the kit has no PCell {name}")
        self.cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans(0, mirror, nm(x), nm(y))))

    def via(self, x, y, bottom, top, columns=1, rows=1):
        self.pcell("via_stack", dict(b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows), x, y)

    def label(self, layer, x, y, text):
        self.cell.shapes(self.layout.layer(LAYERS[layer][0], LABEL_PURPOSE)).insert(pya.Text(text, pya.Trans(nm(x), nm(y))))

    def clashes(self, net, x, shapes):
        # risers of one net may share a place, but their via stacks must not half overlap
        return [(other, place) for other, place, taken in self.risers
                if abs(place - x) < RISER_PITCH and not (other == net and abs(place - x) < 1e-6)
                and any(mine[0] == theirs[0] and min(mine[2], theirs[2]) > max(mine[1], theirs[1])
                        for mine in shapes for theirs in taken)]

    def free(self, net, x, shapes):
        return not self.clashes(net, x, shapes)

    def nearest(self, net, x, drops, layer="Metal4", sign=1, room=1.5, within=None):
        """The place nearest x, within room (and the span within) and stepping first away from
        the centre on the right half, where a riser of net through drops clears the others."""
        for step in [0.25 * k * side for k in range(int(room / 0.25) + 1) for side in (1, -1)]:
            place = x + sign * step
            if within and not within[0] <= place <= within[1]:
                continue
            if self.free(net, place, footprint(drops, layer)):
                return place
        raise ValueError(f"no room for a {net} riser near x = {x:.2f}")

    def riser(self, net, x, drops, width=1.0, layer="Metal4"):
        """A vertical wire through each (y, lower layer) of drops, with a via stack at each."""
        shapes = footprint(drops, layer)
        # a riser of the same net close by takes this one's drops instead
        x = next((place for other, place in self.clashes(net, x, shapes) if other == net and self.free(net, place, shapes)), x)
        clash = self.clashes(net, x, shapes)
        if clash:
            raise ValueError(f"the {net} riser at x = {x:.2f} runs into the {clash[0][0]} riser at x = {clash[0][1]:.2f}")
        self.risers.append((net, x, shapes))
        bottom, top = shapes[0][1:]
        self.box(layer, x - width / 2, bottom, x + width / 2, top)
        for y, lower in drops:
            if lower == "Metal1":
                # one row across a strap, a tap or a resistor head
                self.via(x, y, "Metal1", "Metal2", columns=2)
                lower = "Metal2"
            if lower != layer:
                low, high = sorted((lower, layer), key=STACK.index)
                self.via(x, y, low, high, columns=2, rows=2)
        return x


def finger(cell, name):
    device = cell.devices[name]
    return round(device["w"] / device["ng"], 3), device["l"]


def piece(cell, name, count, side, flipped=False):
    """A piece of count fingers of a MOS of the netlist, as mos_row takes it."""
    drain, gate, source = cell.devices[name]["nets"][:3]
    cell.drawn.add(name)
    return (name, count, source, drain, gate, flipped, side)


def piece_nets(count, source, drain, flipped):
    return [source if (k % 2 == 0) != flipped else drain for k in range(count + 1)]


def placements(pieces, x, length):
    """Each piece with the left edge of its diffusion, its stripes' nets and whether it shares its
    first stripe with the piece before it."""
    last = None
    for item in pieces:
        if not isinstance(item, tuple):
            x += 0.3 + item
            last = None
            continue
        _, count, source, drain, _, flipped, _ = item
        nets = piece_nets(count, source, drain, flipped)
        shared = last == nets[0]
        if last is not None and not shared:
            x += 0.3 + DIFFUSION_GAP
        yield item, x, nets, shared
        x += count * (length + 0.38)
        last = nets[-1]


def row_width(pieces, length):
    item, x, _, _ = list(placements(pieces, 0.0, length))[-1]
    return x + item[1] * (length + 0.38) + 0.3


def piece_centres(pieces, length):
    """Centres of the pieces between the dummies, in a row centred on x = 0."""
    return [x + item[1] * (length + 0.38) / 2 + 0.15 for item, x, _, _ in placements(pieces, -row_width(pieces, length) / 2, length)
            if item[0] != "dummy"]


def as_drawn(pieces, length, places):
    return all(abs(x - place) < 1e-6 for x, place in zip(piece_centres(pieces, length), places))


def spread(pieces, length):
    return pieces[1][1] * (length + 0.38) + 0.3 + DIFFUSION_GAP


def shared_places(rows):
    """Piece centres for rows stacked above each other: one row as drawn where the others' pieces
    fit apart on its centres, or else every row spread to one pitch."""
    for pieces, length in rows:
        places = piece_centres(pieces, length)
        if all(as_drawn(other, size, places) or min(b - a for a, b in zip(places, places[1:])) >= spread(other, size)
               for other, size in rows):
            return places
    pitch = max(spread(pieces, length) for pieces, length in rows)
    return [(index - (len(places) - 1) / 2) * pitch for index in range(len(places))]


def fitted(pieces, length, places):
    """The pieces with gaps that put their centres on places, and the row's left edge."""
    if as_drawn(pieces, length, places):
        return pieces, -row_width(pieces, length) / 2
    width = spread(pieces, length) - DIFFUSION_GAP
    row = pieces[:2]
    for index, item in enumerate(pieces[2:-1]):
        row += [places[index + 1] - places[index] - width, item]
    row += pieces[-1:]
    first, x, _, _ = next(entry for entry in placements(row, 0.0, length) if entry[0][0] != "dummy")
    return row, places[0] - (x + first[1] * (length + 0.38) / 2 + 0.15)


def mos_row(cell, kind, x0, y0, width, length, pieces, bands=()):
    """Pieces on one diffusion where their outer stripes agree, and across a gap where they do not.

    A piece is (name, fingers, source, drain, gate, flipped, strap side); stripe k is its source for
    even k, or for odd k if flipped. A number in place of a piece leaves that gap. A band is (net,
    bottom, top) above y0: Metal2 over each run of pieces that holds the net, with a via on each of
    its stripes, or one bar over the whole row for a net written with a trailing "+".
    """
    step = length + 0.38
    stripes, owners, straps, ties = [], [], [], []
    placed = list(placements(pieces, x0, length))
    for index, (item, x, nets, shared) in enumerate(placed):
        name, count, source, drain, gate, flipped, side = item
        cell.pcell(kind, dict(model=f"sg13_lv_{kind}", w=f"{round(width * count, 3)}u", l=f"{length}u", ng=count), x, y0)
        centres = [x + k * step + 0.15 for k in range(count + 1)]
        owners.append((name, x, x + count * step + 0.3, list(zip(centres, nets)), drain))
        stripes += list(zip(centres, nets))[1 if shared else 0:]
        if gate == source == drain:
            # the dummy's gate reaches over to each of its stripes that no neighbour shares
            alone = index + 1 == len(placed) or not placed[index + 1][3]
            left = x + 0.07 if not shared else x + count * step - 0.04
            right = x + count * step + 0.23 if alone else x + 0.34
            ties.append(((left, right), side))
        first, end = x + 0.34, x + (count - 1) * step + 0.34 + length
        if straps and straps[-1][:2] == [gate, side] and abs(straps[-1][3] - (first - step + length)) < 1e-6:
            straps[-1][3] = end
        else:
            straps.append([gate, side, first, end])
    x += count * step

    # gate straps, poly bars with contacts under a Metal1 bar
    gates = {}
    for gate, side, first, end in straps:
        left, right = first - 0.1, end + 0.1
        if right - left < 0.3:
            left, right = (left + right) / 2 - 0.15, (left + right) / 2 + 0.15
        if side == "top":
            bar, metal = (y0 + width + 0.10, y0 + width + 0.46), (y0 + width + 0.20, y0 + width + 0.60)
        else:
            bar, metal = (y0 - 0.46, y0 - 0.10), (y0 - 0.60, y0 - 0.20)
        cell.box("GatPoly", left, bar[0], right, bar[1])
        cell.via((left + right) / 2, sum(bar) / 2, "GatPoly", "Metal1", columns=int((right - left - 0.30) / 0.34 + 1e-6) + 1)
        gates.setdefault(gate, []).append(cell.box("Metal1", left, metal[0], right, metal[1]))
    for (left, right), side in ties:
        if side == "top":
            cell.box("Metal1", left, y0 + width - 0.02, right, y0 + width + 0.6)
        else:
            cell.box("Metal1", left, y0 - 0.6, right, y0 + 0.02)

    # source and drain bands
    runs = {}
    for net, bottom, top in bands:
        whole = net.endswith("+")
        net = net.rstrip("+")
        groups = [[]]
        for owner in owners:
            xs = [centre for centre, stripe in owner[3] if stripe == net]
            if xs:
                groups[-1].extend(xs)
            elif groups[-1] and not whole:
                groups.append([])
        for xs in [group for group in groups if group]:
            for centre in sorted({round(centre, 3) for centre in xs}):
                cell.via(centre, y0 + (bottom + top) / 2, "Metal1", "Metal2", rows=max(1, int((top - bottom + 0.12) / 0.41 + 1e-6)))
            runs.setdefault(net, []).append(cell.box("Metal2", min(xs) - 0.15, y0 + bottom, max(xs) + 0.15, y0 + top))
    return dict(stripes=stripes, pieces=owners, gates=gates, runs=runs, box=(x0, y0, x + 0.3, y0 + width))


def pattern(cell, order, first, second, cuts, side):
    """The pieces of two matched devices in order, A for first and B for second, between dummies.

    Each device is cut into cuts equal pieces. Pieces of an odd finger count alternate in direction,
    so that neighbours meet on a shared stripe where their nets allow it. The dummies sit on the
    body net where the sources are on it, and on the gate net elsewhere, so that they load no
    signal net.
    """
    sizes = {(cell.devices[name]["w"], cell.devices[name]["l"], cell.devices[name]["ng"]) for name in (first, second)}
    if len(sizes) > 1:
        raise ValueError(f"{first} and {second} differ in size")
    fingers = cell.devices[first]["ng"]
    if fingers % cuts:
        raise ValueError(f"{first} has {fingers} fingers, which do not cut into {cuts} equal pieces")
    count = fingers // cuts
    pieces = [piece(cell, first if letter == "A" else second, count, side, flipped=count % 2 == 1 and index % 2 == 0)
              for index, letter in enumerate(order)]
    drain, gate, source, body = cell.devices[first]["nets"]
    net = body if source == body else gate
    return [("dummy", 1, net, net, net, False, side)] + pieces + [("dummy", 1, net, net, net, False, side)]


def centres(row):
    return [(owner[1] + owner[2]) / 2 for owner in row["pieces"] if owner[0] != "dummy"]


def drain(row, index):
    return [owner[4] for owner in row["pieces"] if owner[0] != "dummy"][index]


def tie(cell, row, net, tap, left, right):
    """Metal1 from each stripe of net to a tap strip 1 um high at y = tap."""
    _, bottom, _, top = row["box"]
    for centre, stripe in row["stripes"]:
        if stripe == net and left + 0.2 < centre < right - 0.2:
            if tap < bottom:
                cell.box("Metal1", centre - 0.08, tap + 0.9, centre + 0.08, bottom + 0.05)
            else:
                cell.box("Metal1", centre - 0.08, top - 0.05, centre + 0.08, tap + 0.1)


def tap(cell, kind, x, y, width):
    cell.pcell("ntap1" if kind == "pmos" else "ptap1", dict(w=f"{round(width, 3)}u", l="1u"), x, y)


def resistor(cell, name, x, bottom, count, width=None):
    """A rppd of count serial segments standing on bottom, by default as wide as the netlist's;
    returns its heads, first segment first."""
    device = cell.devices[name]
    cell.drawn.add(name)
    width = width or device["w"]
    # segments are whole 10 nm, since a third of 70 um put the PCell's shapes off the 5 nm grid
    length = round(device["l"] / count, 2)
    cell.pcell("rppd", dict(w=f"{width}u", l=f"{length}u", b=0, NumberOfSegments=count, SegmentConnection="Serial",
                            SegmentSpacing=f"{width + 1}u"), x, bottom)
    last = x + (count - 1) * (width + 1) + width / 2
    return (x + width / 2, bottom - 0.28), (last, bottom - 0.28 if count % 2 == 0 else bottom + length + 0.28)


def capacitor(cell, name, x, y):
    """A MIM with its lower left corner at (x, y); returns the MIM box."""
    device = cell.devices[name]
    cell.drawn.add(name)
    cell.pcell("cmim", dict(w=f"{device['w']}u", l=f"{device['l']}u"), x, y)
    return (x, y, x + device["w"], y + device["l"])


def trunk(cell, y, xs, width=0.8, layer="Metal3"):
    return cell.box(layer, min(xs) - 0.5, y - width / 2, max(xs) + 0.5, y + width / 2)


def folds(device):
    return math.ceil(device["l"] / RESISTOR_SEGMENT)


def terminals(cell, name, y):
    """The slot width of a bias device, and each terminal as (net, x in the slot, y)."""
    device = cell.devices[name]
    nets = device["nets"]
    if device["model"].endswith("mos"):
        width, length = finger(cell, name)
        slot = max(device["ng"] * (length + 0.38) + 1.3, 4.8)
        return slot, [(nets[2], 0.8, y + 0.3 * width, "Metal2"), (nets[1], slot / 2, y - 0.4, "Metal1"),
                      (nets[0], slot - 0.8, y + 0.7 * width, "Metal2")]
    if device["model"] == "rppd":
        pitch = device["w"] + 1
        count = folds(device)
        far = y - 0.28 if count % 2 == 0 else y + round(device["l"] / count, 2) + 0.28
        return count * pitch + 0.6, [(nets[0], 0.3 + device["w"] / 2, y - 0.28, "Metal1"),
                                     (nets[1], 0.3 + (count - 1) * pitch + device["w"] / 2, far, "Metal1")]
    middle = 0.6 + device["w"] / 2
    return device["w"] + 1.2, [(nets[0], middle + 1.5, y, "TopMetal1"), (nets[1], middle - 1.5, y + 1.2, "Metal5")]


def bias(cell, tracks, y, x):
    """The devices of BIAS left to right from x, each terminal dropped straight to its bias line."""
    groups = []
    for name in BIAS:
        device = cell.devices[name]
        body = device["nets"][3] if device["model"].endswith("mos") else None
        if not groups or groups[-1][0] != body:
            groups.append((body, []))
        groups[-1][1].append(name)
    for body, names in groups:
        start = x
        if body:
            x += 1.6
        height = 0
        for name in names:
            device = cell.devices[name]
            slot, places = terminals(cell, name, y)
            # the slot moves right until its drops clear the risers that come up from the core
            while not all(cell.free(net, x + offset, footprint([(tracks[net], "Metal3"), (level, lower)], "Metal4"))
                          for net, offset, level, lower in places):
                x += 0.5
            places = [(net, x + offset, level, lower) for net, offset, level, lower in places]
            kind = device["model"].split("_")[-1]
            if kind in ("nmos", "pmos"):
                width, length = finger(cell, name)
                (source_net, _, source_y, _), (gate_net, gate_x, _, _), (drain_net, _, drain_y, _) = places
                span = device["ng"] * (length + 0.38) + 0.3
                row = mos_row(cell, kind, x + (slot - span) / 2, y, width, length, [piece(cell, name, device["ng"], "bottom")],
                              [(source_net + "+", source_y - y - 0.15, source_y - y + 0.15),
                               (drain_net + "+", drain_y - y - 0.15, drain_y - y + 0.15)])
                strap = row["gates"][gate_net][0]
                cell.box("Metal1", min(strap[0], gate_x - 0.4), strap[1], max(strap[2], gate_x + 0.4), strap[3])
                for net, place, _, _ in (places[0], places[2]):
                    band = row["runs"][net][0]
                    cell.box("Metal2", min(band[0], place - 0.4), band[1], max(band[2], place + 0.4), band[3])
                height = max(height, width)
            elif kind == "rppd":
                resistor(cell, name, x + 0.3, y, folds(device))
            else:
                capacitor(cell, name, x + 0.6, y + 1.5)
                _, top_x, top_y, _ = places[0]
                cell.box("TopMetal1", top_x - 0.82, top_y, top_x + 0.82, y + 2.5)
            for net, place, level, lower in places:
                cell.riser(net, place, [(tracks[net], "Metal3"), (level, lower)])
            x += slot

        # well or substrate strip over the group, tied to the body line from its left end
        if body:
            kind = cell.devices[names[0]]["model"].split("_")[-1]
            strip = y + height + 0.4
            tap(cell, kind, start, strip, x - start)
            cell.riser(body, start + 0.8, [(tracks[body], "Metal3"), (strip + 0.5, "Metal1")])
            if kind == "pmos":
                cell.box("NWell", start - 0.31, y - 0.31, x + 0.31, strip + 1.24)
        x += GROUP_GAP
    return x


def cmfb(layout):
    cell = Cell(layout, "corr_mult_cmfb", read_devices("corr_mult_cmfb"))
    width, length = finger(cell, "XMfa")
    count = cell.devices["XMfa"]["ng"] // 2
    if count % 2 or cell.devices["XMfb"]["ng"] != 2 * count:
        raise ValueError("XMfa and XMfb need equal finger counts in two pieces each with sources outside")
    tail, sink, load = [(width * k / 3 + 0.2, width * (k + 1) / 3 - 0.2) for k in range(3)]

    # input pair, common centroid between dummies
    pair = mos_row(cell, "pmos", 0, 0, width, length, [
        ("dummy", 1, "tail", "tail", "tail", False, "top"),
        piece(cell, "XMfa", count, "bottom"),
        piece(cell, "XMfb", count, "top"),
        piece(cell, "XMfb", count, "top"),
        piece(cell, "XMfa", count, "bottom"),
        ("dummy", 1, "tail", "tail", "tail", False, "top"),
    ], [("tail", *tail), ("vss+", *sink), ("vgl", *load)])
    left, _, right, top = pair["box"]
    cms = pair["gates"]["cms"]
    cell.box("Metal1", cms[0][0], cms[0][1], cms[-1][2], cms[-1][3])
    cell.label("Metal1", cms[0][0] + 0.2, (cms[0][1] + cms[0][3]) / 2, "cms")
    vcmi = pair["gates"]["vcmi"][0]
    cell.label("Metal1", (vcmi[0] + vcmi[2]) / 2, (vcmi[1] + vcmi[3]) / 2, "vcmi")

    # tail source
    tail_width, tail_length = finger(cell, "XMt")
    source = mos_row(cell, "pmos", left - 3.5, 0, tail_width, tail_length,
                     [piece(cell, "XMt", cell.devices["XMt"]["ng"], "top")], [("tail", *tail)])
    cell.box("Metal2", source["runs"]["tail"][0][0], tail[0], left + 1, tail[1])
    ib = source["gates"]["ib"][0]
    cell.label("Metal1", (ib[0] + ib[2]) / 2, (ib[1] + ib[3]) / 2, "ib")

    # well ties and the vdd rail below
    for x in (left - 5.5, right + 0.8):
        cell.pcell("ntap1", dict(w="1u", l=f"{round(top + 1.6, 3)}u"), x, -1.6)
    cell.box("Metal1", left - 5.0, 0.6, source["stripes"][0][0], 1.0)
    cell.box("Metal2", left - 5.5, -1.6, right + 1.8, -1.0)
    for x in (left - 5.0, right + 1.3):
        cell.via(x, -1.3, "Metal1", "Metal2")
    cell.label("Metal2", left, -1.3, "vdd")
    cell.box("NWell", left - 5.84, -1.94, right + 2.14, top + 0.9)

    # load diode and substrate tie
    diode_width, diode_length = finger(cell, "XMld")
    diode = mos_row(cell, "nmos", right + 4, sink[0], diode_width, diode_length,
                    [piece(cell, "XMld", cell.devices["XMld"]["ng"], "top")], [("vss", 0, min(diode_width, sink[1] - sink[0]))])
    drain_x = diode["stripes"][1][0]
    cell.box("Metal1", drain_x - 0.13, min(sink[0] + diode_width - 0.1, load[0]), drain_x + 0.08,
             max(load[1], sink[0] + diode_width + 0.6))
    cell.via(drain_x, (load[0] + load[1]) / 2, "Metal1", "Metal2")
    cell.box("Metal2", pair["runs"]["vgl"][-1][2], load[0], drain_x + 0.15, load[1])
    tap(cell, "nmos", drain_x + 1, sink[0], 1)
    cell.via(drain_x + 1.5, sink[0] + 0.5, "Metal1", "Metal2")
    cell.box("Metal2", pair["runs"]["vss"][-1][2], sink[0], drain_x + 2, sink[1])
    cell.label("Metal2", drain_x + 1.5, sink[0] + 0.5, "vss")
    cell.label("Metal2", right - 1, (load[0] + load[1]) / 2, "vgl")
    return cell


def core(layout):
    cell = Cell(layout, "corr_mult_core", read_devices("corr_mult_core"))

    # quad: each pair in its own well, tied to its sources; the wells cross over, so that every
    # device has pieces on both sides of the centre and in both rows
    quad_width, quad_length = finger(cell, "XQa1")
    upper = quad_width + 3.4
    near, far = (0.25, quad_width / 2 - 0.2), (quad_width / 2 + 0.2, quad_width - 0.25)
    rows = {"lower": (0.0, "top", near, far, -1.4), "upper": (upper, "bottom", far, near, upper + quad_width + 0.4)}
    wells = {("lower", -1): ("XQb1", "XQb2"), ("lower", 1): ("XQa1", "XQa2"),
             ("upper", -1): ("XQa2", "XQa1"), ("upper", 1): ("XQb2", "XQb1")}
    well = row_width(pattern(cell, WELL, "XQa1", "XQa2", 4, "top"), quad_length)
    quad = {}
    for (row, sign), (first, second) in wells.items():
        y0, side, sources, drains, strip = rows[row]
        x0 = -WELL_GAP / 2 - well if sign < 0 else WELL_GAP / 2
        pieces = pattern(cell, WELL, first, second, 4, side)
        source = pieces[1][2]
        quad[row, sign] = mos_row(cell, "pmos", x0, y0, quad_width, quad_length, pieces,
                                  [(source + "+", *sources)] + [(net, *drains) for net in sorted({pieces[1][3], pieces[2][3]})])
        # the tap stops short of the gap between the wells
        left, right = (x0, x0 + well - 0.5) if sign < 0 else (x0 + 0.5, x0 + well)
        tap(cell, "pmos", left, strip, right - left)
        tie(cell, quad[row, sign], source, strip, left, right)
        cell.box("NWell", x0 - 0.31, min(strip - 0.24, y0 - 0.31), x0 + well + 0.31, max(strip + 1.24, y0 + quad_width + 0.31))

    # gate channel: each gate strap of the lower row runs up to the same gate's strap above it,
    # and a Metal2 line for each gate joins them
    lines = {"gp": quad_width + 1.3, "gn": quad_width + 2.1}
    links = {"gp": [], "gn": []}
    for sign in (-1, 1):
        for net in links:
            for strap in quad["lower", sign]["gates"][net]:
                x = (strap[0] + strap[2]) / 2
                cell.box("Metal1", x - 0.15, quad_width + 0.2, x + 0.15, upper - 0.2)
                cell.via(x, lines[net], "Metal1", "Metal2")
                links[net].append(x)

    # rows above: common-gate pair and current sources, one piece above the other
    cg_width, cg_length = finger(cell, "XMgp")
    cs_width, cs_length = finger(cell, "XMcp")
    cg_y = upper + quad_width + 4.8
    cs_y = cg_y + cg_width + 3.6
    cg_pieces = pattern(cell, CENTROID, "XMgp", "XMgn", 4, "bottom")
    cs_pieces = pattern(cell, CENTROID, "XMcp", "XMcn", 4, "bottom")
    places = shared_places([(cg_pieces, cg_length), (cs_pieces, cs_length)])
    cg_pieces, cg_left = fitted(cg_pieces, cg_length, places)
    cs_pieces, cs_left = fitted(cs_pieces, cs_length, places)
    cg = mos_row(cell, "pmos", cg_left, cg_y, cg_width, cg_length, cg_pieces,
                 [("qa", *near), ("qb", *near), ("echo_p", *far), ("echo_n", *far)])
    cs = mos_row(cell, "pmos", cs_left, cs_y, cs_width, cs_length, cs_pieces,
                 [("echo_p", *near), ("echo_n", *near), ("vdd+", *far)])
    span = max(cg["box"][2], cs["box"][2])
    for row, net in ((cg, "vgcg"), (cs, "ib")):
        straps = row["gates"][net]
        cell.box("Metal1", straps[0][0], straps[0][1], straps[-1][2], straps[-1][3])
    strip = cs_y + cs_width + 0.4
    tap(cell, "pmos", -span, strip, 2 * span)
    tie(cell, cs, "vdd", strip, -span, span)
    cell.box("NWell", -span - 0.31, cg_y - 0.31, span + 0.31, strip + 1.24)

    # echo pins: one riser a piece from the current source's drain to the common-gate source,
    # each on its own line between the rows
    echo = {"echo_p": cg_y + cg_width + 1.1, "echo_n": cg_y + cg_width + 2.3}
    q_lines = {"qa": upper + quad_width + 2.1, "qb": upper + quad_width + 3.3}
    reach = {net: [] for net in ("echo_p", "echo_n", "qa", "qb", "out_p", "out_n", "gp", "gn")}
    for index, x in enumerate(places):
        net = drain(cs, index)
        reach[net].append(cell.riser(net, x, [(cs_y + sum(near) / 2, "Metal2"), (echo[net], "Metal3"),
                                              (cg_y + sum(far) / 2, "Metal2")]))
        q = drain(cg, index)
        reach[q].append(cell.riser(q, x, [(cg_y + sum(near) / 2, "Metal2"), (q_lines[q], "Metal3")]))

    # loads, interleaved between dummies, sources tied to a substrate strip above
    out = {"out_p": -2.6, "out_n": -3.9}
    load_width, load_length = finger(cell, "XMlp")
    load_pieces = pattern(cell, INTERLEAVED, "XMlp", "XMln", 4, "bottom")
    load_span = row_width(load_pieces, load_length)
    substrate = -5.64
    load_y = substrate - 0.4 - load_width
    loads = mos_row(cell, "nmos", -load_span / 2, load_y, load_width, load_length, load_pieces,
                    [("vss+", 0.25, load_width / 2 - 0.2), ("out_p", load_width / 2 + 0.2, load_width - 0.25),
                     ("out_n", load_width / 2 + 0.2, load_width - 0.25)])
    tap(cell, "nmos", -load_span / 2, substrate, load_span)
    tie(cell, loads, "vss", substrate, -load_span / 2, load_span / 2)
    vgl = loads["gates"]["vgl"][0]
    cell.label("Metal1", (vgl[0] + vgl[2]) / 2, (vgl[1] + vgl[3]) / 2, "vgl")

    # load resistors under the loads, each in two halves of its width about the centre, between
    # dummies shorted to cms; their common-mode ends joined on Metal1
    if {(cell.devices[name]["w"], cell.devices[name]["l"]) for name in ("XRlp", "XRln")} != {(cell.devices["XRlp"]["w"], cell.devices["XRlp"]["l"])}:
        raise ValueError("XRlp and XRln differ in size")
    width = cell.devices["XRlp"]["w"] / 2
    bottom = load_y - 1.6 - cell.devices["XRlp"]["l"]
    pitch = width + 1.0
    for index, name in enumerate(["XRlp", "XRln", "XRln", "XRlp"]):
        x = (index - 2) * pitch + 0.5
        low, high = resistor(cell, name, x, bottom, 1, width)
        net = cell.devices[name]["nets"][0]
        reach[net].append(cell.riser(net, high[0], [(high[1], "Metal1"), (out[net], "Metal3")]))
    for x in (-3 * pitch + 0.5, 2 * pitch + 0.5):
        low, high = resistor(cell, "XRlp", x, bottom, 1, width)
        side = x - 0.6 if x < 0 else x + width + 0.3
        cell.box("Metal1", side, low[1] - 0.15, side + 0.3, high[1] + 0.15)
        cell.box("Metal1", min(side, x + 0.5), high[1] - 0.15, max(side + 0.3, x + width - 0.5), high[1] + 0.15)
    cms_y = low[1]
    cell.box("Metal1", -3 * pitch - 0.1, cms_y - 0.15, 3 * pitch + 0.1, cms_y + 0.15)
    cell.label("Metal1", 0, cms_y, "cms")

    # quad drains down to the output lines, then sources up to theirs on Metal5, over the risers
    # that come down from the common-gate pair
    for row, offset in (("lower", -RISER_PITCH / 2), ("upper", RISER_PITCH / 2)):
        y0, _, sources, drains, _ = rows[row]
        for sign in (-1, 1):
            for index, centre in enumerate(centres(quad[row, sign])):
                net = drain(quad[row, sign], index)
                drops = [(y0 + sum(drains) / 2, "Metal2"), (out[net], "Metal3")]
                x = cell.nearest(net, centre + sign * offset, drops, sign=sign)
                reach[net].append(cell.riser(net, x, drops))
    for sign in (-1, 1):
        real = [owner[1:3] for owner in quad["lower", sign]["pieces"] if owner[0] != "dummy"]
        edges = [real[0][0] + 0.15] + [right - 0.15 for _, right in real]
        # an odd piece ends on a drain stripe, so the outer source risers step inside
        edges[0] += 0.6
        edges[-1] -= 0.6
        for row, places_source in (("lower", edges[1::2]), ("upper", edges[0::2])):
            y0, _, sources, drains, _ = rows[row]
            source = cell.devices[wells[row, sign][0]]["nets"][2]
            for x in places_source:
                drops = [(y0 + sum(sources) / 2, "Metal2"), (q_lines[source], "Metal3")]
                x = cell.nearest(source, x, drops, "Metal5", sign, room=edges[-1] - edges[0], within=(edges[0], edges[-1]))
                reach[source].append(cell.riser(source, x, drops, layer="Metal5"))

    # load drains up to the output lines, clear of the risers above them
    drain_y = load_y + (load_width / 2 + 0.2 + load_width - 0.25) / 2
    for index, centre in enumerate(centres(loads)):
        net = drain(loads, index)
        drops = [(drain_y, "Metal2"), (out[net], "Metal3")]
        x = cell.nearest(net, centre, drops, sign=1 if centre > 0 else -1, room=4.5)
        reach[net].append(cell.riser(net, x, drops))

    # common-mode capacitor, its top plate lifted to the joined resistor ends, its bottom plate up
    # to the substrate line between the load risers
    plates = cms_y - 1.8
    capacitor(cell, "XCs", -cell.devices["XCs"]["w"] / 2, plates - cell.devices["XCs"]["l"])
    cell.box("TopMetal1", -0.82, plates - 1.0, 0.82, cms_y + 0.82)
    cell.via(0, cms_y, "Metal1", "TopMetal1", columns=2, rows=2)
    boundary = (centres(loads)[2] + centres(loads)[3]) / 2
    vss_low = substrate + 0.5
    for x in (boundary, -boundary):
        cell.riser("vss", x, [(plates + 0.3, "Metal5"), (vss_low, "Metal3")])

    # gate resistors and replica capacitors beside the quad, mirror images
    edge = WELL_GAP / 2 + well + 0.31 + 2.0
    heads = {}
    outer = 0
    for sign, resistor_name, capacitor_name, net in ((-1, "XRgp", "XCcp", "gp"), (1, "XRgn", "XCcn", "gn")):
        device = cell.devices[resistor_name]
        count = math.ceil(device["l"] / RESISTOR_SEGMENT)
        count += 1 - count % 2
        width = count * (device["w"] + 1) - 1
        low, high = resistor(cell, resistor_name, -edge - width if sign < 0 else edge, lines[net] + 0.28, count)
        cell.via(low[0], lines[net], "Metal1", "Metal2", columns=2)
        reach[net].append(low[0])
        mim = cell.devices[capacitor_name]
        inner = edge + width + 3.0
        plate = capacitor(cell, capacitor_name, -inner - mim["w"] if sign < 0 else inner, -3.0)
        via_x = sign * (inner - 0.3)
        cell.via(via_x, lines[net], "Metal2", "Metal5", columns=2, rows=2)
        reach[net].append(via_x)
        cell.label("TopMetal1", (plate[0] + plate[2]) / 2, (plate[1] + plate[3]) / 2, cell.devices[capacitor_name]["nets"][0])
        heads[net] = high
        outer = max(outer, inner + mim["w"] + 2.0)
    mim_top = -3.0 + max(cell.devices[name]["l"] for name in ("XCcp", "XCcn"))

    # lines of the differential nets, and their labels
    for net, y in list(out.items()) + list(echo.items()) + list(q_lines.items()) + list(lines.items()):
        layer = "Metal2" if net in lines else "Metal3"
        trunk(cell, y, reach[net] + links.get(net, []), width=0.5 if net in lines else 0.6, layer=layer)
        cell.label(layer, sum(reach[net]) / len(reach[net]), y, net)

    # bias lines above the replica capacitors; the core's nets first
    nets = ["vdd", "ib", "vgcg", "vgq"]
    for name in BIAS:
        nets += [net for net in cell.devices[name]["nets"][:3] if net not in nets and net != "vss"]
    nets.append("vss")
    base = max(strip + 1.9, mim_top + 1.6)
    tracks = {net: base + TRACK_PITCH * index for index, net in enumerate(nets)}
    for x in (-span + 0.5, span - 0.5):
        cell.riser("vdd", x, [(strip + 0.5, "Metal1"), (tracks["vdd"], "Metal3")])
    cell.riser("vgcg", 0, [(cg_y - 0.4, "Metal1"), (tracks["vgcg"], "Metal3")])
    for x in ((places[1] + places[2]) / 2, (places[5] + places[6]) / 2):
        cell.riser("ib", x, [(cs_y - 0.4, "Metal1"), (tracks["ib"], "Metal3")])
    for net in ("gp", "gn"):
        cell.riser("vgq", heads[net][0], [(heads[net][1], "Metal1"), (tracks["vgq"], "Metal3")])

    # substrate rails down both sides, so that the replica capacitors see the same surroundings
    rail = outer + 1.0
    for x in (-rail, rail):
        cell.riser("vss", x, [(vss_low, "Metal3"), (tracks["vss"], "Metal3")])
    trunk(cell, vss_low, [-rail, rail])
    for x in [-load_span / 2 + 0.5, load_span / 2 - 0.5]:
        cell.via(x, vss_low, "Metal1", "Metal3", columns=2, rows=2)
    cell.label("Metal3", 1 - rail, vss_low, "vss")

    right = bias(cell, tracks, tracks["vss"] + 2.0, -outer + 2.0)
    if right > rail:
        raise ValueError(f"the bias devices reach x = {right:.1f}, beyond the substrate rail")
    for y in tracks.values():
        trunk(cell, y, [-rail, rail])
    cell.label("Metal3", 0, tracks["vdd"], "vdd")
    cell.label("Metal3", 0, tracks["ib"], "ib")

    missing = sorted(set(cell.devices) - cell.drawn)
    if missing:
        raise ValueError(f"the layout has no place for {' '.join(missing)}; add it to BIAS")
    return cell


def main():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    os.makedirs(OUTPUT, exist_ok=True)
    for build in (cmfb, core):
        cell = build(layout)
        options = pya.SaveLayoutOptions()
        options.select_cell(cell.cell.cell_index())
        layout.write(os.path.join(OUTPUT, f"{cell.cell.name}.gds"), options)


if __name__ == "__main__":
    main()
