import importlib.util
import struct
import sys
import types
import zlib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "layout"


def load(name):
    # the helpers draw through the cell they are given, so KLayout itself is not needed here
    sys.modules.setdefault("pya", types.ModuleType("pya"))
    spec = importlib.util.spec_from_file_location(name, ROOT / "layout" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


layout = load("corr_mult")
picture = load("corr_mult_png")


class Recorder(layout.Cell):
    def __init__(self, devices=None):
        self.devices = devices or {}
        self.risers = []
        self.drawn = set()
        self.boxes = []
        self.pcells = []
        self.vias = []

    def box(self, layer, x1, y1, x2, y2):
        box = (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.boxes.append((layer, box))
        return box

    def pcell(self, name, params, x, y, mirror=False):
        self.pcells.append((name, params, x, y))

    def via(self, x, y, bottom, top, columns=1, rows=1):
        self.vias.append((round(x, 3), round(y, 3), bottom, top))


def core_devices():
    return layout.read_devices("corr_mult_core", ROOT / "circuits")


def resistor_bias_devices():
    return layout.read_devices("corr_mult_core", ROOT / "tests/cases/layout")


def test_coordinates_snap_to_the_5_nm_grid():
    assert layout.nm(1.8667) == 1865
    assert layout.nm(0.51) == 510
    assert layout.nm(-0.0026) == -5


def test_sizes_come_from_the_netlist():
    devices = layout.read_devices("resized", CASES)
    assert devices["XMb0"] == dict(nets=["ib", "ib", "vdd", "vdd"], model="sg13_lv_pmos", w=1.67, l=0.13, ng=1)
    # a continuation line and a size in nm
    assert (devices["XMcp"]["w"], devices["XMcp"]["l"], devices["XMcp"]["ng"]) == pytest.approx((96, 0.13, 24))
    assert layout.finger(Recorder(devices), "XMcp") == pytest.approx((4.0, 0.13))
    assert devices["XRa"]["nets"] == ["vdd", "na", "vss"] and devices["XRa"]["l"] == pytest.approx(72)
    assert devices["XCa"]["nets"] == ["vgcg", "vdd"] and devices["XCa"]["model"] == "cap_cmim"


@pytest.mark.parametrize("name, message", [("multiplied", "m=24"), ("empty", "holds no device")])
def test_a_netlist_the_layout_cannot_draw_is_refused(name, message):
    with pytest.raises(ValueError, match=message):
        layout.read_devices(name, CASES)


def test_a_garbled_size_is_refused():
    with pytest.raises(ValueError, match="not a size: 5um"):
        layout.microns("5um")


def test_every_device_of_the_core_has_a_place():
    devices = core_devices()
    drawn_by_core = {"XMcp", "XMcn", "XMgp", "XMgn", "XQa1", "XQa2", "XQb1", "XQb2", "XMlp", "XMln",
                     "XRlp", "XRln", "XRgp", "XRgn", "XCcp", "XCcn", "XCs"}
    assert set(devices) == drawn_by_core | set(layout.BIAS)


def test_stripes_alternate_and_a_turned_piece_starts_on_its_drain():
    assert layout.piece_nets(3, "s", "d", False) == ["s", "d", "s", "d"]
    assert layout.piece_nets(3, "s", "d", True) == ["d", "s", "d", "s"]


def letters(pieces, first):
    return "".join("A" if name == first else "B" for name, *_ in pieces[1:-1])


@pytest.mark.parametrize("order", [layout.CENTROID, layout.INTERLEAVED, layout.WELL])
def test_each_order_keeps_a_common_centroid(order):
    first = [index for index, letter in enumerate(order) if letter == "A"]
    second = [index for index, letter in enumerate(order) if letter == "B"]
    assert len(first) == len(second) and sum(first) == sum(second)


def test_the_mirror_exchanges_the_pair_in_the_centroid_order():
    swapped = layout.CENTROID[::-1].translate(str.maketrans("AB", "BA"))
    assert swapped == layout.CENTROID
    assert layout.INTERLEAVED[::-1] == layout.INTERLEAVED


def test_a_pattern_cuts_each_device_and_ends_on_dummies():
    cell = Recorder(core_devices())
    pieces = layout.pattern(cell, layout.CENTROID, "XMgp", "XMgn", 4, "bottom")
    assert letters(pieces, "XMgp") == "ABBABAAB"
    assert [count for _, count, *_ in pieces] == [1] + [cell.devices["XMgp"]["ng"] // 4] * 8 + [1]
    # odd pieces turn every other one, and each dummy takes its neighbour's outer stripe
    count = pieces[1][1]
    assert count % 2 == 1
    assert [item[5] for item in pieces[1:-1]] == [True, False] * 4
    # the sources are the echo pins, so the dummies sit on the gate line, clear of every signal net
    assert pieces[0][2:5] == pieces[-1][2:5] == ("vgcg",) * 3
    assert {"XMgp", "XMgn"} <= cell.drawn
    # the quad's sources are its well, which takes the dummies
    quad = layout.pattern(cell, layout.WELL, "XQa1", "XQa2", 4, "top")
    assert quad[0][2:5] == quad[-1][2:5] == ("qa",) * 3


def test_a_device_that_does_not_cut_evenly_is_refused():
    devices = core_devices()
    devices["XQa1"] = dict(devices["XQa1"], ng=26)
    devices["XQa2"] = dict(devices["XQa2"], ng=26)
    with pytest.raises(ValueError, match="26 fingers, which do not cut into 4"):
        layout.pattern(Recorder(devices), layout.WELL, "XQa1", "XQa2", 4, "top")


def test_a_pair_of_unequal_sizes_is_refused():
    devices = core_devices()
    devices["XMcn"] = dict(devices["XMcn"], w=100.0)
    with pytest.raises(ValueError, match="XMcp and XMcn differ in size"):
        layout.pattern(Recorder(devices), layout.CENTROID, "XMcp", "XMcn", 4, "bottom")


def test_pieces_of_other_nets_get_a_gap_and_the_row_is_as_wide_as_drawn():
    pieces = [("XA", 2, "qa", "out_p", "gn", False, "top"), ("XB", 2, "qb", "out_n", "gp", False, "top"),
              ("XB", 2, "qb", "out_n", "gp", False, "top")]
    cell = Recorder()
    row = layout.mos_row(cell, "pmos", 0, 0, 5, 0.13, pieces, [])
    assert [net for _, net in row["stripes"]] == ["qa", "out_p", "qa", "qb", "out_n", "qb", "out_n", "qb"]
    # a gap between qa and qb, a shared stripe between the two XB pieces
    assert row["stripes"][3][0] - row["stripes"][2][0] == pytest.approx(0.15 + layout.DIFFUSION_GAP + 0.15)
    assert row["stripes"][4][0] - row["stripes"][3][0] == pytest.approx(0.51)
    assert row["box"][2] == pytest.approx(layout.row_width(pieces, 0.13))
    # the two XB pieces merge into one gp strap
    assert len(row["gates"]["gp"]) == 1 and len(row["gates"]["gn"]) == 1


def test_a_dummy_apart_from_its_neighbour_ties_both_stripes():
    cell = Recorder()
    pieces = [("dummy", 1, "vgcg", "vgcg", "vgcg", False, "bottom"), ("XA", 2, "echo_p", "qa", "vgcg", False, "bottom")]
    row = layout.mos_row(cell, "pmos", 0, 0, 5, 0.13, pieces, [])
    assert [net for _, net in row["stripes"]][:2] == ["vgcg", "vgcg"]
    ties = [box for layer, box in cell.boxes if layer == "Metal1" and box[1] == pytest.approx(-0.6) and box[3] == pytest.approx(0.02)]
    assert ties == [pytest.approx((0.07, -0.6, 0.51 + 0.23, 0.02))]
    shared = Recorder()
    layout.mos_row(shared, "pmos", 0, 0, 5, 0.13, [("dummy", 1, "qa", "qa", "qa", False, "bottom"),
                                                   ("XA", 2, "qa", "out_p", "gn", False, "bottom")], [])
    ties = [box for layer, box in shared.boxes if layer == "Metal1" and box[3] == pytest.approx(0.02)]
    assert ties == [pytest.approx((0.07, -0.6, 0.34, 0.02))]


def test_bands_break_between_runs_unless_joined():
    pieces = [("XA", 2, "tail", "vss", "cms", False, "top"), ("XB", 2, "tail", "vgl", "vcmi", False, "top"),
              ("XA", 2, "tail", "vss", "cms", False, "top")]
    split = layout.mos_row(Recorder(), "pmos", 0, 0, 5, 0.5, pieces, [("vss", 2, 3)])
    joined = layout.mos_row(Recorder(), "pmos", 0, 0, 5, 0.5, pieces, [("vss+", 2, 3)])
    assert len(split["runs"]["vss"]) == 2 and len(joined["runs"]["vss"]) == 1
    assert joined["runs"]["vss"][0][0] == pytest.approx(split["runs"]["vss"][0][0])
    assert joined["runs"]["vss"][0][2] == pytest.approx(split["runs"]["vss"][1][2])


def test_a_number_leaves_a_gap_of_that_width():
    pieces = [("XA", 2, "vdd", "echo_p", "ib", False, "bottom"), 2.0, ("XB", 2, "vdd", "echo_n", "ib", False, "bottom")]
    row = layout.mos_row(Recorder(), "pmos", 0, 0, 5, 0.13, pieces, [])
    assert row["pieces"][1][1] - row["pieces"][0][2] == pytest.approx(2.0)
    assert len(row["gates"]["ib"]) == 2


def stacked(cs_fingers):
    devices = core_devices()
    for name in ("XMcp", "XMcn"):
        devices[name] = dict(devices[name], w=5.0 * cs_fingers, ng=cs_fingers)
    cell = Recorder(devices)
    cg = layout.pattern(cell, layout.CENTROID, "XMgp", "XMgn", 4, "bottom")
    cs = layout.pattern(cell, layout.CENTROID, "XMcp", "XMcn", 4, "bottom")
    return cell, [(cg, 0.13), (cs, 0.13)]


@pytest.mark.parametrize("cs_fingers", [24, 40, 64])
def test_stacked_rows_share_their_piece_centres(cs_fingers):
    cell, rows = stacked(cs_fingers)
    places = layout.shared_places(rows)
    assert places == pytest.approx([-x for x in places[::-1]])
    for pieces, length in rows:
        fitted, left = layout.fitted(pieces, length, places)
        row = layout.mos_row(cell, "pmos", left, 0, 5, length, fitted, [])
        assert layout.centres(row) == pytest.approx(places)
        assert all(gap > layout.DIFFUSION_GAP - 1e-9 for gap in fitted if not isinstance(gap, tuple))


def test_the_wider_row_is_drawn_as_it_stands():
    _, rows = stacked(24)
    assert layout.shared_places(rows) == pytest.approx(layout.piece_centres(*rows[0]))
    _, rows = stacked(64)
    assert layout.shared_places(rows) == pytest.approx(layout.piece_centres(*rows[1]))


def test_a_riser_steps_aside_away_from_the_centre_first():
    cell = Recorder()
    drops = [(0, "Metal2"), (5, "Metal3")]
    cell.riser("qa", 10, drops)
    assert cell.nearest("qb", 20, drops) == 20
    assert cell.nearest("qb", 9, drops, sign=1) == pytest.approx(8.5)
    assert cell.nearest("qb", 11, drops, sign=-1) == pytest.approx(11.5)
    assert cell.nearest("qb", 11, drops, sign=1, within=(11, 13)) == pytest.approx(11.5)
    cell.riser("out_p", 12.5, drops)
    with pytest.raises(ValueError, match="no room for a qb riser near x = 11.00"):
        cell.nearest("qb", 11, drops)


def test_a_riser_on_metal5_crosses_metal4_risers_away_from_its_via_stacks():
    cell = Recorder()
    cell.riser("qa", 0, [(15, "Metal3"), (20, "Metal2")])
    # a Metal5 riser from 1 to 10 passes beside it; one whose stack lands at 16 does not
    assert cell.free("qb", 0.5, layout.footprint([(1, "Metal2"), (10, "Metal3")], "Metal5"))
    assert not cell.free("qb", 0.5, layout.footprint([(1, "Metal2"), (16, "Metal3")], "Metal5"))
    # on Metal4 the two wires themselves would meet
    assert not cell.free("qb", 0.5, layout.footprint([(1, "Metal2"), (17, "Metal3")], "Metal4"))
    assert cell.free("qb", 0.5, layout.footprint([(1, "Metal2"), (17, "Metal3")], "Metal5")) is False


def test_risers_of_other_nets_must_keep_their_pitch():
    cell = Recorder()
    cell.riser("qa", 0, [(0, "Metal2"), (10, "Metal3")])
    with pytest.raises(ValueError, match="the qb riser at x = 1.00 runs into the qa riser at x = 0.00"):
        cell.riser("qb", 1.0, [(5, "Metal2"), (12, "Metal3")])
    # clear above the other one, or a pitch away
    cell.riser("qb", 1.0, [(11, "Metal2"), (12, "Metal3")])
    cell.riser("qb", -layout.RISER_PITCH, [(5, "Metal2"), (12, "Metal3")])


def test_a_riser_of_the_same_net_close_by_is_shared():
    cell = Recorder()
    cell.riser("out_p", 0, [(0, "Metal2"), (-3, "Metal3")])
    assert cell.riser("out_p", 0.8, [(-3, "Metal3"), (-8, "Metal2")]) == 0
    assert cell.riser("out_p", 5, [(-3, "Metal3"), (-8, "Metal2")]) == 5


def test_an_even_fold_ends_both_heads_at_the_bottom():
    cell = Recorder(resistor_bias_devices())
    first, last = layout.resistor(cell, "XRx", 0, 10, 4)
    (name, params, x, y), = cell.pcells
    assert (name, params["NumberOfSegments"], params["l"]) == ("rppd", 4, "17.5u")
    assert first == pytest.approx((0.5, 9.72))
    assert last == pytest.approx((6.5, 9.72))


def test_an_odd_fold_ends_at_the_far_side():
    cell = Recorder(core_devices())
    first, last = layout.resistor(cell, "XRgp", 0, 10, 1)
    assert first == pytest.approx((0.5, 9.72))
    assert last == pytest.approx((0.5, 10 + 10 + 0.28))


def test_a_fold_keeps_to_the_10_nm_grid():
    cell = Recorder(resistor_bias_devices())
    layout.resistor(cell, "XRx", 0, 10, 3)
    (_, params, _, _), = cell.pcells
    assert params["l"] == "23.33u"


def test_a_bias_resistor_folds_as_little_as_its_height_allows():
    cell = Recorder(resistor_bias_devices())
    slot, ((first_net, first_x, first_y, _), (last_net, last_x, last_y, _)) = layout.terminals(cell, "XRx", 50)
    # 70 um in three folds of 23.33 um; an odd fold ends at the top
    assert (first_net, last_net) == ("nbx", "nb")
    assert (first_x, first_y) == pytest.approx((0.8, 49.72))
    assert (last_x, last_y) == pytest.approx((4.8, 50 + 23.33 + 0.28))
    assert slot == pytest.approx(6.6)
    _, ((_, _, low, _), (_, _, high, _)) = layout.terminals(cell, "XRb", 50)
    assert low == high == pytest.approx(49.72)


def test_a_bias_transistor_drops_source_gate_and_drain_apart():
    cell = Recorder(core_devices())
    slot, places = layout.terminals(cell, "XMsb", 50)
    assert [(net, lower) for net, _, _, lower in places] == [("vss", "Metal2"), ("nb", "Metal1"), ("vgq", "Metal2")]
    offsets = [x for _, x, _, _ in places]
    assert offsets[1] - offsets[0] >= layout.RISER_PITCH and offsets[2] - offsets[1] >= layout.RISER_PITCH
    assert slot == pytest.approx(8 * 2.38 + 1.3)


def png(width=1, height=1):
    def chunk(kind, body):
        return struct.pack(">I", len(body)) + kind + body + struct.pack(">I", zlib.crc32(kind + body))
    header = struct.pack(">IIBBBBB", width, height, 8, 0, 0, 0, 0)
    return (picture.SIGNATURE + chunk(b"IHDR", header) + chunk(b"IDAT", zlib.compress(b"\0\0"))
            + chunk(b"IEND", b""))


def test_the_picture_says_which_generator_made_it():
    marked = picture.with_text(png(), "Comment", "made by layout/corr_mult_png.py")
    start = 8 + 12 + 13
    length, kind = struct.unpack(">I4s", marked[start:start + 8])
    body = marked[start + 8:start + 8 + length]
    assert kind == b"tEXt"
    assert body == b"Comment\0made by layout/corr_mult_png.py"
    assert struct.unpack(">I", marked[start + 8 + length:start + 12 + length])[0] == zlib.crc32(kind + body)
    assert marked[:start] == png()[:start]
    assert marked[start + 12 + length:] == png()[start:]


def test_a_garbled_picture_is_refused():
    with pytest.raises(ValueError, match="not a PNG"):
        picture.with_text(b"GIF89a" + bytes(40), "Comment", "x")
    with pytest.raises(ValueError, match="not a PNG"):
        picture.with_text(png()[:8] + b"\0\0\0\rIDAT" + png()[16:], "Comment", "x")


extraction = load("corr_mult_extract")

MERGED = """* NGSPICE file created from cell_flat.ext - technology: ihp-sg13g2
X0 out a_n10_20# tail$1.well vdd sg13_lv_pmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u
+ M=2
X1 vdd vdd vdd vdd sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u M=2
X2 out a_n10_20# vss rppd l=24u w=1u
X3 out vss cap_cmim l=10u w=10u M=2
C0 out vss 0.5f
C1 a_n40_20# out 1.5f $ **FLOATING
"""
FINGERS = """X0 out a_n10_20# tail$1.well vdd sg13_lv_pmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u
X1 tail$1.well a_n10_20# out vdd sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u
X2 vdd vdd vdd vdd sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u
X3 vdd vdd vdd vdd sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u
"""


def test_a_merged_group_takes_the_mean_junctions_of_its_fingers():
    netlist = extraction.convert(MERGED, FINGERS, "cell", ["vdd", "vss", "out"]).splitlines()
    assert netlist[0] == ".subckt cell vdd vss out"
    assert netlist[-1] == ".ends cell"
    # a finger with its drain on the source side still counts on the drain's net
    assert netlist[1] == ("X0 out a_n10_20 tail_1_well vdd sg13_lv_pmos w=5u l=0.13u m=2 ad=1.325e-12 as=9.5e-13 "
                          "pd=8.03e-06 ps=5.38e-06 pre_layout=0")
    assert netlist[2:4] == ["X2 out a_n10_20 vss rppd w=1u l=24u", "X3 out vss cap_cmim w=10u l=10u m=2"]
    assert netlist[4:6] == ["C0 out vss 5e-16", "C1 a_n40_20 out 1.5e-15"]
    assert netlist[6] == "Rfloating0 a_n40_20 vss 1e15"
    assert len(netlist) == 8


def test_numbers_take_their_suffix():
    assert extraction.value("0.09279f") == pytest.approx(9.279e-17)
    assert extraction.value("5.38u") == pytest.approx(5.38e-6)
    assert extraction.value("1e15") == pytest.approx(1e15)
    with pytest.raises(ValueError, match="not a number"):
        extraction.value("5.38um")


@pytest.mark.parametrize("merged, fingers, message", [
    (MERGED, FINGERS.splitlines()[0], "does not hold the 2 fingers of X0"),
    (MERGED.replace("rppd", "rhigh"), FINGERS, "the kit list does not hold"),
    (MERGED + "L1 out vss 1n\n", FINGERS, "unparsed line"),
    (MERGED.replace("w=1u", "w"), FINGERS, "unparsed parameter"),
    ("+ M=2\n" + MERGED, FINGERS, "continuation line opens"),
    (MERGED + "C2 a$1 a_1# 1f\n", FINGERS, "share a name"),
])
def test_a_garbled_netlist_is_refused(merged, fingers, message):
    with pytest.raises(ValueError, match=message):
        extraction.convert(merged, fingers, "cell", ["vdd", "vss", "out"])


def test_a_port_missing_from_the_layout_is_refused():
    with pytest.raises(ValueError, match="ports not found in the layout: ib"):
        extraction.convert(MERGED, FINGERS, "cell", ["vdd", "vss", "ib", "out"])


def test_the_port_order_comes_from_the_schematic(tmp_path):
    schematic = tmp_path / "cell.spice"
    schematic.write_text("* cell\n.subckt other a b\n.ends\n.subckt cell vdd vss out\n.ends cell\n")
    assert extraction.ports(schematic, "cell") == ["vdd", "vss", "out"]
    with pytest.raises(ValueError, match="no .subckt nokit_cell"):
        extraction.ports(schematic, "nokit_cell")


def test_a_missing_layout_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        extraction.extract("cell", tmp_path / "cell.gds", tmp_path / "cell.spice", tmp_path / "out.spice", tmp_path)
