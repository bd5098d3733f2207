import math
import os

import pya

# device sizes, as in circuits/corr_mult_core.spice and circuits/corr_mult_cmfb.spice (um)
SIZES = {
    "XMb0": dict(w=1.67, l=0.13, ng=1),
    "XMb1": dict(w=1.67, l=0.13, ng=1),
    "XRx": dict(w=1, l=70),
    "XMn0": dict(w=10, l=2, ng=2),
    "XRa": dict(w=1, l=72),
    "XMda": dict(w=3.13, l=0.13, ng=1),
    "XMsa": dict(w=10, l=2, ng=2),
    "XCa": dict(w=20, l=20),
    "XMsw": dict(w=12, l=0.13, ng=2),
    "XRb": dict(w=1, l=32.5),
    "XMdb": dict(w=36.16, l=0.13, ng=4),
    "XMsb": dict(w=40, l=2, ng=8),
    "XCb": dict(w=10, l=10),
    "XMcp": dict(w=120, l=0.13, ng=24),
    "XMcn": dict(w=120, l=0.13, ng=24),
    "XMgp": dict(w=180, l=0.13, ng=36),
    "XMgn": dict(w=180, l=0.13, ng=36),
    "XQa1": dict(w=260, l=0.13, ng=52),
    "XQa2": dict(w=260, l=0.13, ng=52),
    "XQb1": dict(w=260, l=0.13, ng=52),
    "XQb2": dict(w=260, l=0.13, ng=52),
    "XCcp": dict(w=41, l=41),
    "XCcn": dict(w=41, l=41),
    "XRgp": dict(w=1, l=10),
    "XRgn": dict(w=1, l=10),
    "XMlp": dict(w=280, l=0.56, ng=56),
    "XMln": dict(w=280, l=0.56, ng=56),
    "XRlp": dict(w=4, l=2),
    "XRln": dict(w=4, l=2),
    "XCs": dict(w=36, l=36),
    "XMt": dict(w=1.67, l=0.13, ng=1),
    "XMfa": dict(w=60, l=0.5, ng=12),
    "XMfb": dict(w=60, l=0.5, ng=12),
    "XMld": dict(w=2.44, l=0.56, ng=1),
}

# longest straight rppd segment before a resistor is folded
SEGMENT_UM = 40

OUTPUT = os.environ.get("LAYOUT_DIR", "build/gds")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0),
}
LABEL_PURPOSE = 25
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def nm(value):
    # the kit's drawing grid is 5 nm
    return 5 * int(round(value * 200))


class Cell:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.claims = []

    def claim(self, plane, name, area):
        """Reserves an area for one group of devices, refusing one that lands on another."""
        for other_plane, other, taken in self.claims:
            if other_plane == plane and overlap(area, taken):
                raise ValueError(f"{name} lands on {other}")
        self.claims.append((plane, name, area))

    def box(self, layer, x1, y1, x2, y2):
        box = pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box)
        return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def pcell(self, name, params, x, y, rotation=0, mirror=False):
        variant = self.layout.create_cell(name, "SG13_dev", {key: str(value) if not isinstance(value, int) else value
                                                              for key, value in params.items()})
        if variant is None:
            raise RuntimeError(f"the kit has no PCell {name}")
        transform = pya.Trans(rotation, mirror, nm(x), nm(y))
        self.cell.insert(pya.CellInstArray(variant.cell_index(), transform))
        bbox = variant.bbox().transformed(transform)
        return (bbox.left / 1000, bbox.bottom / 1000, bbox.right / 1000, bbox.top / 1000)

    def via(self, x, y, bottom, top, columns=1, rows=1):
        return self.pcell("via_stack", dict(b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows), x, y)

    def label(self, layer, x, y, text):
        number = LAYERS[layer][0]
        self.cell.shapes(self.layout.layer(number, LABEL_PURPOSE)).insert(pya.Text(text, pya.Trans(nm(x), nm(y))))


def overlap(first, second):
    return min(first[2], second[2]) > max(first[0], second[0]) and min(first[3], second[3]) > max(first[1], second[1])


def pitch(length):
    return length + 0.38


def fingers(device):
    size = SIZES[device]
    return round(size["w"] / size["ng"], 3), size["l"]


def mos_row(cell, kind, x0, y0, width, length, pieces, bands):
    """Pieces on one diffusion, each sharing its outer stripe with the next.

    A piece is (name, fingers, source, drain, gate, strap side); stripe k of a piece is its
    source for even k. A number in place of a piece leaves that gap. A band is (net, bottom,
    top) above y0: Metal2 over each run of pieces that holds the net, with vias on its stripes;
    a band named with a trailing "+" is one bar over the whole row.
    """
    step = pitch(length)
    stripes = []
    straps = []
    ties = []
    x = x0
    owners = []
    for index, piece in enumerate(pieces):
        if not isinstance(piece, tuple):
            x += piece + 0.3
            stripes.append((None, None))
            continue
        name, count, source, drain, gate, side = piece
        owners.append([(x + k * step + 0.15, source if k % 2 == 0 else drain) for k in range(count + 1)])
        if gate == source:
            # the bar reaches over the gap between the strap and the outer stripe
            ties.append(((x + 0.07, x + 0.34) if index == 0 else (x + count * step - 0.04, x + count * step + 0.23), side))
        cell.pcell(kind, dict(model=f"sg13_lv_{kind}", w=f"{round(width * count, 3)}u", l=f"{length}u", ng=count), x, y0)
        for k in range(count + 1):
            net = source if k % 2 == 0 else drain
            centre = x + k * step + 0.15
            if k == 0 and stripes and stripes[-1][1] is not None:
                if stripes[-1][1] != net:
                    raise ValueError(f"{name} shares a stripe of {stripes[-1][1]} as {net}")
                continue
            stripes.append((centre, net))
        first = x + 0.34
        last = x + (count - 1) * step + 0.34 + length
        if straps and straps[-1][0] == gate and straps[-1][1] == side and abs(straps[-1][3] - (first - step + length)) < 1e-6:
            straps[-1][3] = last
        else:
            straps.append([gate, side, first, last])
        x += count * step

    # gate straps, poly bars with contacts under a Metal1 bar
    gates = {}
    for gate, side, first, last in straps:
        left = first - 0.1
        right = last + 0.1
        if right - left < 0.3:
            middle = (left + right) / 2
            left, right = middle - 0.15, middle + 0.15
        if side == "top":
            bar = (y0 + width + 0.10, y0 + width + 0.46)
            metal = (y0 + width + 0.20, y0 + width + 0.60)
        else:
            bar = (y0 - 0.46, y0 - 0.10)
            metal = (y0 - 0.60, y0 - 0.20)
        cell.box("GatPoly", left, bar[0], right, bar[1])
        columns = int((right - left - 0.30) / 0.34 + 1e-6) + 1
        cell.via((left + right) / 2, (bar[0] + bar[1]) / 2, "GatPoly", "Metal1", columns=columns)
        gates.setdefault(gate, []).append(cell.box("Metal1", left, metal[0], right, metal[1]))

    # dummy gates to their outer stripe
    for (left, right), side in ties:
        if side == "top":
            cell.box("Metal1", left, y0 + width - 0.02, right, y0 + width + 0.6)
        else:
            cell.box("Metal1", left, y0 - 0.6, right, y0 + 0.02)

    # source and drain bands, one box for each run of pieces that holds the net
    found = {}
    for net, bottom, top in bands:
        whole = net.endswith("+")
        net = net.rstrip("+")
        rows = max(1, int((top - bottom + 0.12) / 0.41 + 1e-6))
        runs = [[]]
        for piece in owners:
            xs = [centre for centre, stripe in piece if stripe == net]
            if xs:
                runs[-1].extend(xs)
            elif runs[-1] and not whole:
                runs.append([])
        for xs in [run for run in runs if run]:
            for centre in sorted({round(centre, 3) for centre in xs}):
                cell.via(centre, y0 + (bottom + top) / 2, "Metal1", "Metal2", rows=rows)
            found.setdefault(net, []).append(cell.box("Metal2", min(xs) - 0.15, y0 + bottom, max(xs) + 0.15, y0 + top))
    stripes = [stripe for stripe in stripes if stripe[1] is not None]
    sides = {side for _, side, _, _ in straps}
    names = sorted({piece[0] for piece in pieces if isinstance(piece, tuple)} - {"dummy"})
    cell.claim("front", " ".join(names), (x0, y0 - (0.6 if "bottom" in sides else 0), x + 0.3,
                                          y0 + width + (0.6 if "top" in sides else 0)))
    return dict(stripes=stripes, pieces=owners, gates=gates, bands=found, box=(x0, y0, x + 0.3, y0 + width))


def single(device):
    if SIZES[device]["ng"] != 1:
        raise ValueError(f"{device} is drawn with one finger")
    return fingers(device)


def halves(device):
    count = SIZES[device]["ng"]
    if count % 4:
        raise ValueError(f"{device} needs a multiple of 4 fingers to split into two pieces with sources outside")
    return count // 2


def thirds(width):
    return [(width * k / 3 + 0.2, width * (k + 1) / 3 - 0.2) for k in range(3)]


def tie(cell, row, net, tap, side, left, right):
    """Metal1 from each stripe of net to a tap strip at y = tap, on the given side of the row."""
    _, bottom, _, top = row["box"]
    for centre, stripe in row["stripes"]:
        if stripe == net and left + 0.2 < centre < right - 0.2:
            if side == "below":
                cell.box("Metal1", centre - 0.08, tap + 0.9, centre + 0.08, bottom + 0.05)
            else:
                cell.box("Metal1", centre - 0.08, top - 0.05, centre + 0.08, tap + 0.1)


def segments(device, room=SEGMENT_UM):
    return math.ceil(SIZES[device]["l"] / min(room, SEGMENT_UM) - 1e-9)


def resistor(cell, device, x, top, heads_up, room=SEGMENT_UM):
    """A rppd whose body ends at top, folded into segments no longer than room; returns its two
    terminal heads, first segment first."""
    size = SIZES[device]
    count = segments(device, room)
    # segments are whole 10 nm, since a third of 70 um put the PCell's shapes off the 5 nm grid
    length = round(size["l"] / count, 2)
    bottom = top - length
    cell.claim("front", device, (x - 0.2, bottom - 0.6, x + count * (size["w"] + 1) - 0.8, top + 0.6))
    params = dict(w=f"{size['w']}u", l=f"{length}u", b=0, NumberOfSegments=int(count),
                  SegmentConnection="Serial", SegmentSpacing=f"{size['w'] + 1}u")
    if heads_up:
        cell.pcell("rppd", params, x, top, mirror=True)
        near, far = top + 0.28, bottom - 0.28
    else:
        cell.pcell("rppd", params, x, bottom)
        near, far = bottom - 0.28, top + 0.28
    last = x + (count - 1) * (size["w"] + 1) + size["w"] / 2
    return (x + size["w"] / 2, near), (last, near if count % 2 == 0 else far)


def capacitor(cell, device, x, y):
    """A MIM with its lower left corner at (x, y); returns the MIM box."""
    size = SIZES[device]
    cell.pcell("cmim", dict(w=f"{size['w']}u", l=f"{size['l']}u"), x, y)
    mim = (x, y, x + size["w"], y + size["l"])
    cell.claim("mim", device, (mim[0] - 0.6, mim[1] - 0.6, mim[2] + 0.6, mim[3] + 0.6))
    return mim


def ntap(cell, x, y, width, height):
    cell.pcell("ntap1", dict(w=f"{width}u", l=f"{height}u"), x, y)
    cell.claim("front", "ntap", (x, y, x + width, y + height))


def ptap(cell, x, y, width, height):
    cell.pcell("ptap1", dict(w=f"{width}u", l=f"{height}u"), x, y)
    cell.claim("front", "ptap", (x, y, x + width, y + height))


def cmfb(layout):
    cell = Cell(layout, "corr_mult_cmfb")
    width, length = fingers("XMfa")
    piece = halves("XMfa")
    tail, sink, load = thirds(width)

    # input pair, interdigitated between dummies
    pair = mos_row(cell, "pmos", 0, 0, width, length, [
        ("dummy", 1, "tail", "tail", "tail", "top"),
        ("XMfa", piece, "tail", "vss", "cms", "bottom"),
        ("XMfb", piece, "tail", "vgl", "vcmi", "top"),
        ("XMfb", piece, "tail", "vgl", "vcmi", "top"),
        ("XMfa", piece, "tail", "vss", "cms", "bottom"),
        ("dummy", 1, "tail", "tail", "tail", "top"),
    ], [("tail", *tail), ("vss+", *sink), ("vgl", *load)])
    left, _, right, top = pair["box"]
    cms = pair["gates"]["cms"]
    cell.box("Metal1", cms[0][0], cms[0][1], cms[-1][2], cms[-1][3])
    cell.label("Metal1", cms[0][0] + 0.2, (cms[0][1] + cms[0][3]) / 2, "cms")
    vcmi = pair["gates"]["vcmi"][0]
    cell.label("Metal1", (vcmi[0] + vcmi[2]) / 2, (vcmi[1] + vcmi[3]) / 2, "vcmi")

    # tail source
    tail_width, tail_length = single("XMt")
    source = mos_row(cell, "pmos", left - 3.5, 0, tail_width, tail_length, [
        ("XMt", 1, "vdd", "tail", "ib", "top"),
    ], [("tail", *tail)])
    cell.box("Metal2", source["bands"]["tail"][0][0], tail[0], left + 1, tail[1])
    ib = source["gates"]["ib"][0]
    cell.label("Metal1", (ib[0] + ib[2]) / 2, (ib[1] + ib[3]) / 2, "ib")

    # well ties and the vdd rail below
    ntap(cell, left - 5.5, -1.6, 1, top + 1.6)
    ntap(cell, right + 0.8, -1.6, 1, top + 1.6)
    vdd_stripe = source["stripes"][0][0]
    cell.box("Metal1", left - 5.0, 0.6, vdd_stripe, 1.0)
    cell.box("Metal2", left - 5.5, -1.6, right + 1.8, -1.0)
    for x in (left - 5.0, right + 1.3):
        cell.via(x, -1.3, "Metal1", "Metal2")
    cell.label("Metal2", left, -1.3, "vdd")
    cell.box("NWell", left - 5.84, -1.94, right + 2.14, top + 0.9)

    # load diode and substrate tie
    diode_width, diode_length = single("XMld")
    x = right + 4
    diode = mos_row(cell, "nmos", x, sink[0], diode_width, diode_length, [
        ("XMld", 1, "vss", "vgl", "vgl", "top"),
    ], [("vss", 0, min(diode_width, sink[1] - sink[0]))])
    drain = diode["stripes"][1][0]
    cell.box("Metal1", drain - 0.13, min(sink[0] + diode_width - 0.1, load[0]), drain + 0.08,
             max(load[1], sink[0] + diode_width + 0.6))
    cell.via(drain, (load[0] + load[1]) / 2, "Metal1", "Metal2")
    cell.box("Metal2", pair["bands"]["vgl"][-1][2], load[0], drain + 0.15, load[1])
    ptap(cell, drain + 1, sink[0], 1, 1)
    cell.via(drain + 1.5, sink[0] + 0.5, "Metal1", "Metal2")
    cell.box("Metal2", pair["bands"]["vss"][-1][2], sink[0], drain + 2, sink[1])
    cell.label("Metal2", drain + 1.5, sink[0] + 0.5, "vss")
    cell.label("Metal2", right - 1, (load[0] + load[1]) / 2, "vgl")
    return cell


def riser(cell, x, bottom, top, drops, width=1.0, layer="Metal4"):
    """A vertical wire with a via stack to each (y, lower layer) in drops."""
    cell.box(layer, x - width / 2, bottom, x + width / 2, top)
    for y, lower in drops:
        if lower.startswith("Metal1"):
            # one row across a strap or a resistor head, one column up a stripe
            columns, rows = (1, 2) if lower == "Metal1 stripe" else (2, 1)
            cell.via(x, y, "Metal1", "Metal2", columns=columns, rows=rows)
            lower = "Metal2"
        bottom_layer, top_layer = sorted((lower, layer), key=STACK.index)
        cell.via(x, y, bottom_layer, top_layer, columns=2, rows=2)


def trunk(cell, y, left, right, width=1.0, layer="Metal3"):
    return cell.box(layer, left, y - width / 2, right, y + width / 2)


def core(layout):
    cell = Cell(layout, "corr_mult_core")

    # quad, two wells a row, each well tied to its own sources
    quad_width, quad_length = fingers("XQa1")
    step = pitch(quad_length)
    piece = halves("XQa1")
    well = (2 * piece + 2) * step + 0.3
    gap = 2.8
    lower, upper = 0.0, quad_width + 3.4
    half = quad_width / 2
    near, far = (0.25, half - 0.2), (half + 0.2, quad_width - 0.25)
    quad = {}
    for y0, side, wells in [
        (lower, "top", [("qb", "XQb2", "out_n", "gn", "XQb1", "out_p", "gp"), ("qa", "XQa2", "out_n", "gp", "XQa1", "out_p", "gn")]),
        (upper, "bottom", [("qa", "XQa1", "out_p", "gn", "XQa2", "out_n", "gp"), ("qb", "XQb1", "out_p", "gp", "XQb2", "out_n", "gn")]),
    ]:
        for x0, (source, first, first_drain, first_gate, second, second_drain, second_gate) in zip((-gap / 2 - well, gap / 2), wells):
            sources, drains = (near, far) if side == "top" else (far, near)
            row = mos_row(cell, "pmos", x0, y0, quad_width, quad_length, [
                ("dummy", 1, source, source, source, side),
                (first, piece, source, first_drain, first_gate, side),
                (second, piece, source, second_drain, second_gate, side),
                ("dummy", 1, source, source, source, side),
            ], [(source, *sources), (first_drain, *drains), (second_drain, *drains)])
            # the tap stops short of the gap between wells, whose nBuLay must lie 3.2 um apart
            tap = y0 - 1.4 if side == "top" else y0 + quad_width + 0.4
            tap_left, tap_right = (x0, x0 + well - 0.5) if x0 < 0 else (x0 + 0.5, x0 + well)
            ntap(cell, tap_left, tap, round(tap_right - tap_left, 3), 1)
            tie(cell, row, source, tap, "below" if side == "top" else "above", tap_left, tap_right)
            cell.box("NWell", x0 - 0.31, min(tap - 0.24, y0 - 0.31), x0 + well + 0.31, max(tap + 1.24, y0 + quad_width + 0.31))
            quad[(y0, x0 > 0)] = row


    # common-gate pair, common centroid, drains outside
    cg_width, cg_length = fingers("XMgp")
    cg = halves("XMgp")
    cg_y = upper + quad_width + 4.8
    cg_span = 4 * cg * pitch(cg_length) + 2 * 1.3 + 0.3
    gate_row = mos_row(cell, "pmos", -cg_span / 2, cg_y, cg_width, cg_length, [
        ("XMgp", cg, "qa", "echo_p", "vgcg", "bottom"), 1.0,
        ("XMgn", cg, "qb", "echo_n", "vgcg", "bottom"),
        ("XMgn", cg, "qb", "echo_n", "vgcg", "bottom"), 1.0,
        ("XMgp", cg, "qa", "echo_p", "vgcg", "bottom"),
    ], [("qa", 0.25, cg_width / 2 - 0.2), ("qb", 0.25, cg_width / 2 - 0.2),
        ("echo_p", cg_width / 2 + 0.2, cg_width - 0.25), ("echo_n", cg_width / 2 + 0.2, cg_width - 0.25)])
    vgcg = gate_row["gates"]["vgcg"]
    cell.box("Metal1", vgcg[0][0], vgcg[0][1], vgcg[-1][2], vgcg[-1][3])

    # current sources, common centroid between dummies, tied to vdd on top
    cs_width, cs_length = fingers("XMcp")
    cs = halves("XMcp")
    cs_y = cg_y + cg_width + 1.2
    cs_span = (4 * cs + 2) * pitch(cs_length) + 0.3
    source_row = mos_row(cell, "pmos", -cs_span / 2, cs_y, cs_width, cs_length, [
        ("dummy", 1, "vdd", "vdd", "vdd", "bottom"),
        ("XMcp", cs, "vdd", "echo_p", "ib", "bottom"),
        ("XMcn", cs, "vdd", "echo_n", "ib", "bottom"),
        ("XMcn", cs, "vdd", "echo_n", "ib", "bottom"),
        ("XMcp", cs, "vdd", "echo_p", "ib", "bottom"),
        ("dummy", 1, "vdd", "vdd", "vdd", "bottom"),
    ], [("echo_p", 0.25, cs_width / 2 - 0.2), ("echo_n", 0.25, cs_width / 2 - 0.2), ("vdd+", cs_width / 2 + 0.2, cs_width - 0.25)])
    vdd_tap = cs_y + cs_width + 0.4
    ntap(cell, -cg_span / 2, vdd_tap, round(cg_span, 3), 1)
    tie(cell, source_row, "vdd", vdd_tap, "above", -cg_span / 2, cg_span / 2)
    cell.box("NWell", -cg_span / 2 - 0.31, cg_y - 0.31, cg_span / 2 + 0.31, vdd_tap + 1.24)

    # echo pins: each half joins its current source to its common-gate source
    echo_y = (cs_y + cs_width / 2 + 0.2 + cs_y + cs_width - 0.25) / 2
    cg_echo = cg_y + (cg_width / 2 + 0.2 + cg_width - 0.25) / 2
    cs_echo = cs_y + (0.25 + cs_width / 2 - 0.2) / 2
    sides = []
    for band, upper_band in zip(gate_row["bands"]["echo_p"], source_row["bands"]["echo_p"][::len(source_row["bands"]["echo_p"]) - 1]):
        x = (band[0] + band[2]) / 2
        cell.box("Metal2", min(x - 0.5, upper_band[0]), upper_band[1], max(x + 0.5, upper_band[2]), upper_band[3])
        riser(cell, x, cg_echo - 0.5, echo_y + 0.5, [(cg_echo, "Metal2"), (cs_echo, "Metal2")])
        cell.via(x, echo_y, "Metal4", "Metal5", columns=2, rows=2)
        sides.append(x)
    cell.box("Metal5", sides[0] - 0.5, echo_y - 0.5, sides[1] + 0.5, echo_y + 0.5)
    cell.label("Metal5", 0, echo_y, "echo_p")
    riser(cell, 0, cg_echo - 0.5, cs_echo + 0.5, [(cg_echo, "Metal2"), (cs_echo, "Metal2")])
    cell.label("Metal4", 0, (cg_echo + cs_echo) / 2, "echo_n")

    # loads, common centroid between dummies, sources tied to a substrate strip above
    load_width, load_length = fingers("XMlp")
    load = halves("XMlp")
    load_span = (4 * load + 2) * pitch(load_length) + 0.3
    substrate = lower - 1.64 - 3.0 - 1.0
    load_y = substrate - 0.4 - load_width
    load_row = mos_row(cell, "nmos", -load_span / 2, load_y, load_width, load_length, [
        ("dummy", 1, "vss", "vss", "vss", "bottom"),
        ("XMlp", load, "vss", "out_p", "vgl", "bottom"),
        ("XMln", load, "vss", "out_n", "vgl", "bottom"),
        ("XMln", load, "vss", "out_n", "vgl", "bottom"),
        ("XMlp", load, "vss", "out_p", "vgl", "bottom"),
        ("dummy", 1, "vss", "vss", "vss", "bottom"),
    ], [("vss+", 0.25, load_width / 2 - 0.2), ("out_p", load_width / 2 + 0.2, load_width - 0.25),
        ("out_n", load_width / 2 + 0.2, load_width - 0.25)])
    ptap(cell, -load_span / 2, substrate, round(load_span, 3), 1)
    tie(cell, load_row, "vss", substrate, "above", -load_span / 2, load_span / 2)
    vgl = load_row["gates"]["vgl"][0]
    cell.label("Metal1", (vgl[0] + vgl[2]) / 2, (vgl[1] + vgl[3]) / 2, "vgl")

    # quad sources from the common-gate drains
    cg_drain = cg_y + (0.25 + cg_width / 2 - 0.2) / 2
    upper_source = upper + (far[0] + far[1]) / 2
    upper_drain = upper + (near[0] + near[1]) / 2
    lower_source = lower + (near[0] + near[1]) / 2
    lower_drain = lower + (far[0] + far[1]) / 2
    link = (upper + quad_width + 1.4 + cg_y - 0.6) / 2
    qa = [(band[0] + band[2]) / 2 for band in gate_row["bands"]["qa"]]
    qb_band = gate_row["bands"]["qb"][0]
    qb = [(3 * qb_band[0] + qb_band[2]) / 4, (qb_band[0] + 3 * qb_band[2]) / 4]
    riser(cell, qa[0], upper_source - 0.5, cg_drain + 0.5, [(cg_drain, "Metal2"), (link, "Metal3"), (upper_source, "Metal2")])
    riser(cell, qa[1], lower_source - 0.5, cg_drain + 0.5, [(cg_drain, "Metal2"), (link, "Metal3"), (lower_source, "Metal2")])
    trunk(cell, link, qa[0] - 0.5, qa[1] + 0.5)
    riser(cell, qb[0], lower_source - 0.5, cg_drain + 0.5, [(cg_drain, "Metal2"), (lower_source, "Metal2")])
    riser(cell, qb[1], upper_source - 0.5, cg_drain + 0.5, [(cg_drain, "Metal2"), (upper_source, "Metal2")])

    # quad drains down to the output trunks; the right wells mirror the left ones with out_p
    # and out_n exchanged
    out_y = {"out_p": lower - 2.6, "out_n": lower - 3.9}
    other = {"out_p": "out_n", "out_n": "out_p"}
    drains = []
    for y0, drop, share in [(upper, upper_drain, 0.3), (lower, lower_drain, 0.7)]:
        for net in ("out_p", "out_n"):
            box = quad[(y0, False)]["bands"][net][0]
            x = box[0] + share * (box[2] - box[0])
            riser(cell, x, out_y[net] - 0.5, drop + 0.5, [(drop, "Metal2"), (out_y[net], "Metal3")])
            riser(cell, -x, out_y[other[net]] - 0.5, drop + 0.5, [(drop, "Metal2"), (out_y[other[net]], "Metal3")])
            drains += [x, -x]


    # load resistors side by side under the loads, their common-mode ends joined on Metal1
    rl_top = load_y - 1.6
    ends = {}
    for sign, device, net in ((-1, "XRlp", "out_p"), (1, "XRln", "out_n")):
        width = SIZES[device]["w"]
        (xa, ya), (xb, yb) = resistor(cell, device, -0.5 - width if sign < 0 else 0.5, rl_top, heads_up=False)
        riser(cell, xb, yb - 0.3, out_y[net] + 0.5, [(yb, "Metal1"), (out_y[net], "Metal3")], width=0.8)
        drains.append(xb)
        ends[net] = (xa, ya, width)
    cms_y = ends["out_p"][1]
    cell.box("Metal1", ends["out_p"][0] - ends["out_p"][2] / 2 + 0.02, cms_y - 0.15,
             ends["out_n"][0] + ends["out_n"][2] / 2 - 0.02, cms_y + 0.15)
    cell.label("Metal1", 0, cms_y, "cms")

    # common-mode capacitor, with its top plate lifted to the joined resistor ends
    plates = cms_y - 1.8
    sense = capacitor(cell, "XCs", -SIZES["XCs"]["w"] / 2, plates - SIZES["XCs"]["l"])
    cell.box("TopMetal1", -0.82, plates - 1.0, 0.82, cms_y + 0.82)
    cell.via(0, cms_y, "Metal1", "TopMetal1", columns=2, rows=2)
    vss_band = load_row["bands"]["vss"][0]
    crossings = list(drains)
    for x in (-sense[2] / 2, sense[2] / 2):
        y = (vss_band[1] + vss_band[3]) / 2
        riser(cell, x, plates + 0.3 - 0.5, y + 0.5, [(y, "Metal2"), (plates + 0.3, "Metal5")])
        crossings.append(x)

    # gate channel: gp in the middle of both quad rows, gn at their ends
    lower_strap = lower + quad_width + 0.4
    upper_strap = upper - 0.4
    for y0, y in ((lower, lower_strap), (upper, upper_strap)):
        centres = []
        for right in (False, True):
            strap = quad[(y0, right)]["gates"]["gp"][0]
            centres.append((strap[0] + strap[2]) / 2)
            cell.via(centres[-1], y, "Metal1", "Metal2", columns=3)
        cell.box("Metal2", centres[0] - 0.5, y - 0.2, centres[1] + 0.5, y + 0.2)
    cell.box("Metal2", -0.3, lower_strap, 0.3, upper_strap)
    gn_y = lower_strap + 0.75
    gp_y = upper_strap - 0.75
    gn_x = []
    for right in (False, True):
        strap = quad[(lower, right)]["gates"]["gn"][0]
        x = (strap[0] + strap[2]) / 2
        for y in (lower_strap, upper_strap):
            cell.via(x, y, "Metal1", "Metal2", columns=3)
        cell.box("Metal2", x - 0.3, lower_strap, x + 0.3, upper_strap)
        cell.via(x, gn_y, "Metal2", "Metal3")
        gn_x.append(x)
    cell.via(0, gp_y, "Metal2", "Metal3")

    # inner net names, for the extracted netlist's pair capacitance
    for net in ("gp", "gn"):
        strap = quad[(lower, False)]["gates"][net][0]
        cell.label("Metal1", (strap[0] + strap[2]) / 2, (strap[1] + strap[3]) / 2, net)
    for net in ("qa", "qb"):
        band = gate_row["bands"][net][0]
        cell.label("Metal2", (band[0] + band[2]) / 2, (band[1] + band[3]) / 2, net)

    # resistor columns beside the quad, heads up to the bias lines
    bus = vdd_tap + 0.5
    tracks = {net: bus + 1.4 * k for k, net in enumerate(["vdd", "ib", "vgcg", "nb", "nbx", "na", "vgq", "nq", "top"])}
    column = gap / 2 + well + 0.31 + 2.0
    res_top = bus - 1.8
    # the columns fold to end level with the quad's lower tap, because the loads below may be wider
    # than the quad
    room = res_top - (lower - 1.4) - 0.6
    heads = []
    x = -column - 1
    for device, nets in (("XRgp", ("vgq", "gp")), ("XRx", ("nbx", "nb")), ("XRa", ("vdd", "na"))):
        x -= (segments(device, room) - 1) * (SIZES[device]["w"] + 1)
        first, last = resistor(cell, device, x, res_top, heads_up=True, room=room)
        heads.append((device, nets, first, last))
        x -= SIZES[device]["w"] + 1
    resistor_left = x
    x = column
    for device, nets in (("XRgn", ("vgq", "gn")), ("XRb", ("top", "nq"))):
        first, last = resistor(cell, device, x, res_top, heads_up=True, room=room)
        heads.append((device, nets, first, last))
        x += segments(device, room) * (SIZES[device]["w"] + 1)
    reach = {}
    spans = []

    def attach(net, places, width=0.6):
        """A riser from the first of places, (x, y, layer), that clears the others, up or down to
        the bias line of net."""
        track = tracks[net]
        for x, y, lower_layer in places:
            bottom, top = min(y, track) - 0.3, max(y, track) + 0.3
            # risers from above and below share the band of bias lines, so each one, with its 0.9 um
            # via stacks, must keep 0.25 um from those of other nets
            shapes = [(x - width / 2 - 0.125, bottom, x + width / 2 + 0.125, top)]
            shapes += [(x - 0.575, end - 0.575, x + 0.575, end + 0.575) for end in (y, track)]
            if not any(other != net and overlap(shape, area) for other, taken in spans for shape in shapes for area in taken):
                spans.append((net, shapes))
                riser(cell, x, bottom, top, [(y, lower_layer), (track, "Metal3")], width=width)
                reach.setdefault(net, []).append(x)
                return
        raise ValueError(f"every riser of {net} would run into the riser of another net")

    for device, nets, first, last in heads:
        for net, (hx, hy) in zip(nets, (first, last)):
            if net in tracks:
                attach(net, [(hx, hy, "Metal1")])

    # gp and gn out to their resistors and coupling capacitors
    for net, device, sign in (("gp", "XCcp", -1), ("gn", "XCcn", 1)):
        head = [last for _, nets, first, last in heads if nets[1] == net][0]
        x = head[0]
        y = gp_y if net == "gp" else gn_y
        trunk(cell, y, min(x, 0 if net == "gp" else gn_x[0]) - 0.4, max(x, 0 if net == "gp" else gn_x[0]) + 0.4,
              width=0.6)
        width = SIZES[device]["w"]
        inner = sense[2] + 2.4
        left = min(-inner - width, x - width / 2) if sign < 0 else max(inner, x - width / 2)
        if not left + 1 < x < left + width - 1:
            raise ValueError(f"{device} does not reach under the {net} riser")
        mim = capacitor(cell, device, left, plates - SIZES[device]["l"])
        riser(cell, x, plates + 0.3 - 0.5, max(y, head[1]) + 0.3,
              [(y, "Metal3"), (head[1], "Metal1"), (plates + 0.3, "Metal5")])
        crossings.append(x)
        cell.label("TopMetal1", (mim[0] + mim[2]) / 2, (mim[1] + mim[3]) / 2, "rep_p" if net == "gp" else "rep_n")

    # load drains up to the trunks, each riser nearest the middle that clears the risers crossing the loads
    for net, boxes in (("out_p", load_row["bands"]["out_p"]), ("out_n", [load_row["bands"]["out_n"][0]] * 2)):
        for index, box in enumerate(boxes):
            left, right = box[0] + 0.5, box[2] - 0.5
            if net == "out_n":
                middle = (box[0] + box[2]) / 2
                left, right = (left, middle - 0.5) if index == 0 else (middle + 0.5, right)
            clear = [x for x in (left + (right - left) * k / 100 for k in range(101))
                     if min(abs(x - t) for t in crossings) >= 1.3]
            if not clear:
                raise ValueError(f"no room in the {net} band of the loads for a riser clear of the others")
            x = min(clear, key=abs)
            y = (box[1] + box[3]) / 2
            riser(cell, x, y - 0.5, out_y[net] + 0.5, [(y, "Metal2"), (out_y[net], "Metal3")])
            crossings.append(x)
            drains.append(x)
    span = max(abs(x) for x in drains) + 0.5
    for net, y in out_y.items():
        trunk(cell, y, -span, span)
        cell.label("Metal3", 0, y, net)

    # bias devices above the bias lines, gates down, left to right from the common-gate bias riser
    top = bus + 1.4 * (len(tracks) - 1) + 1.6
    gate_riser = -cg_span / 2 - 3.0
    tap_left = gate_riser + 2.0
    x = tap_left + 1.4
    pieces = {}
    for device, source, drain, gate, lifted in (("XMda", "na", "vgcg", "vgcg", "na"), ("XMb1", "vdd", "nbx", "ib", "nbx"),
                                                ("XMb0", "vdd", "ib", "ib", None), ("XMsw", "vdd", "top", "ib", "top")):
        width, length = fingers(device)
        bands = [(lifted, width / 2 - 0.3, width / 2 + 0.3)] if lifted else []
        pieces[device] = mos_row(cell, "pmos", x, top, width, length,
                                 [(device, SIZES[device]["ng"], source, drain, gate, "bottom")], bands)
        if lifted:
            attach(lifted, [(centre, top + width / 2, "Metal2") for centre, net in pieces[device]["stripes"] if net == lifted])
        if gate == drain:
            # diode: drain stripes down into the strap, strap out to its riser
            stripes = pieces[device]["stripes"]
            for centre, net in stripes:
                if net == drain:
                    cell.box("Metal1", centre - 0.16, top - 0.5, centre + 0.08, top + 0.2)
            strap = pieces[device]["gates"][gate][0]
            cell.box("Metal1", strap[0], strap[1], stripes[-1][0] + 1.3, strap[3])
            attach(gate, [(stripes[-1][0] + 0.7, top - 0.4, "Metal1")])
        x = pieces[device]["box"][2] + 2.2
    tap_right = x - 1.8
    mirror_tap = top + max(fingers(device)[0] for device in pieces) + 0.45
    ntap(cell, tap_left, mirror_tap, round(tap_right - tap_left, 3), 1)
    for device in ("XMb1", "XMb0", "XMsw"):
        tie(cell, pieces[device], "vdd", mirror_tap, "above", tap_left, tap_right)
    cell.box("NWell", tap_left - 0.24, top - 0.4, tap_right + 0.24, mirror_tap + 1.24)
    attach("vdd", [(tap_left + 0.5, mirror_tap + 0.5, "Metal1")])
    cell.box("Metal1", pieces["XMb1"]["gates"]["ib"][0][0], top - 0.6, pieces["XMsw"]["gates"]["ib"][0][2], top - 0.2)

    # chain sinks, sharing sources, under one gate strap
    width, length = fingers("XMn0")
    chain = (("XMn0", "nb"), ("XMsa", "vgcg"), ("XMsb", "vgq"))
    for device, _ in chain:
        if fingers(device) != (width, length):
            raise ValueError(f"{device} needs the fingers of XMn0 to share its row")
    sink_left = tap_right + 2.5
    sinks = mos_row(cell, "nmos", sink_left, top, width, length,
                    [(device, SIZES[device]["ng"], "vss", drain, "nb", "bottom") for device, drain in chain],
                    [("vgcg", width / 2 - 0.3, width / 2 + 0.3), ("vgq", width / 2 - 0.3, width / 2 + 0.3)])
    sink_span = sinks["box"][2] - sink_left
    nb = [centre for centre, net in sinks["stripes"] if net == "nb"]
    for centre in nb:
        cell.box("Metal1", centre - 0.08, top - 0.3, centre + 0.08, top + 0.05)
    attach("nb", [(centre, top - 0.4, "Metal1") for centre in nb])
    for net in ("vgcg", "vgq"):
        attach(net, [(centre, top + width / 2, "Metal2") for centre, stripe in sinks["stripes"] if stripe == net])
    ground = top + width + 0.4
    ptap(cell, sink_left - 0.5, ground, round(sink_span + 1, 3), 1)
    tie(cell, sinks, "vss", ground, "above", sink_left - 0.5, sink_left + sink_span + 0.5)

    # quad-gate diode in its own well, tied to its source
    width, length = fingers("XMdb")
    x = sink_left + sink_span + 5.0
    diode = mos_row(cell, "pmos", x, top, width, length, [("XMdb", SIZES["XMdb"]["ng"], "nq", "vgq", "vgq", "bottom")],
                    [("nq", width / 2 - 0.3, width / 2 + 0.3)])
    stripes = diode["stripes"]
    for centre, net in stripes:
        if net == "vgq":
            cell.box("Metal1", centre - 0.16, top - 0.5, centre + 0.08, top + 0.2)
    strap = diode["gates"]["vgq"][0]
    cell.box("Metal1", strap[0], strap[1], stripes[-1][0] + 1.3, strap[3])
    attach("vgq", [(stripes[-1][0] + 0.7, top - 0.4, "Metal1")])
    ntap(cell, x - 2.0, top, 1, round(width, 3))
    cell.box("Metal1", x - 1.5, top + width / 2 - 0.3, stripes[0][0] + 0.08, top + width / 2 + 0.3)
    cell.box("NWell", x - 2.3, top - 0.4, diode["box"][2] + 0.4, top + width + 0.4)
    attach("nq", [(x - 1.5, top + 1.0, "Metal1")] + [(centre, top + width / 2, "Metal2") for centre, net in stripes if net == "nq"])

    # current-source gates and common-gate gates to their bias lines
    attach("ib", [(sides[0] / 2, cs_y - 0.4, "Metal1")])
    cell.box("Metal1", gate_riser - 0.5, cg_y - 0.6, vgcg[0][0] + 0.1, cg_y - 0.2)
    attach("vgcg", [(gate_riser, cg_y - 0.4, "Metal1")])

    # vdd from the current-source tap strip
    for x in range(int(-cg_span / 2) + 2, int(cg_span / 2) - 1, 4):
        cell.via(x, tracks["vdd"], "Metal1", "Metal3", columns=2, rows=2)
    reach["vdd"] += [-cg_span / 2, cg_span / 2]

    # bypass capacitors above the resistor columns, each moved outward until its drop to vdd
    # clears the risers below, with its via to the bias line stepped inward the same way
    bypass = {}
    for device, net, sign in (("XCa", "vgcg", -1), ("XCb", "vgq", 1)):
        size = SIZES[device]
        taken = [x for xs in reach.values() for x in xs]
        inner = -column - 0.4 if sign < 0 else column
        shift = next((0.5 * k for k in range(100)
                      if min(abs(inner + sign * (size["w"] + 0.3 + 0.5 * k) - x) for x in taken) >= 1.4), None)
        if shift is None:
            raise ValueError(f"no room beside {device} for the drop to vdd")
        mim = capacitor(cell, device, inner - size["w"] - shift if sign < 0 else inner + shift, bus + 0.35)
        bypass[device] = mim
        inner = mim[2] if sign < 0 else mim[0]
        places = [inner - sign * (1.6 + 0.5 * k) for k in range(40)]
        via_x = next((x for x in places if min(abs(x - other) for other in taken) >= 1.4), None)
        if via_x is None:
            raise ValueError(f"no room beside {device} for the via to the {net} line")
        cell.box("TopMetal1", min(inner + 1.0 * sign, via_x), tracks[net] - 0.82, max(inner + 1.0 * sign, via_x), tracks[net] + 0.82)
        cell.via(via_x, tracks[net], "Metal3", "TopMetal1", columns=2, rows=2)
        reach[net].append(via_x)
        # the bottom plate drops to vdd from its outer margin
        x = (mim[0] if sign < 0 else mim[2]) + 0.3 * sign
        cell.via(x, bus, "Metal3", "Metal5", columns=2, rows=2)
        reach["vdd"].append(x)

    # substrate line from the chain sinks round the left side to the loads
    edge = min(bypass["XCa"][0], resistor_left, -load_span / 2) - 2.0
    # the line passes above the mirror tap strip, whose vdd via reaches Metal3
    rail = max(ground + 1.7, mirror_tap + 1.6)
    for k in range(1, int(sink_span / 3) + 1):
        x = sink_left + k * sink_span / (int(sink_span / 3) + 1)
        riser(cell, x, ground + 0.2, rail + 0.4, [(ground + 0.5, "Metal1"), (rail, "Metal3")], width=0.8)
    trunk(cell, rail, edge - 0.4, x + 0.4, width=0.8)
    cell.label("Metal3", sink_left, rail, "vss")
    low = load_y + 1.9
    riser(cell, edge, low - 0.4, rail + 0.4, [(rail, "Metal3"), (low, "Metal3")], width=0.8)
    trunk(cell, low, edge - 0.4, vss_band[0] + 0.6, width=0.8)
    cell.via(vss_band[0] + 0.3, low, "Metal2", "Metal3", columns=2)

    # bias lines
    for net, xs in reach.items():
        trunk(cell, tracks[net], min(xs) - 0.4, max(xs) + 0.4, width=0.8)
    cell.label("Metal3", 0, tracks["vdd"], "vdd")
    cell.label("Metal3", sides[0] / 2, tracks["ib"], "ib")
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
