import importlib.util
import struct
import sys
import types
import zlib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    # the helpers draw through the cell they are given, so KLayout itself is not needed here
    sys.modules.setdefault("pya", types.ModuleType("pya"))
    spec = importlib.util.spec_from_file_location(name, ROOT / "layout" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


layout = load("corr_mult")
picture = load("corr_mult_png")


class Recorder:
    def __init__(self):
        self.boxes = []
        self.pcells = []
        self.vias = []
        self.claims = []

    def box(self, layer, x1, y1, x2, y2):
        box = (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.boxes.append((layer, box))
        return box

    def pcell(self, name, params, x, y, rotation=0, mirror=False):
        self.pcells.append((name, params, x, y, mirror))

    def via(self, x, y, bottom, top, columns=1, rows=1):
        self.vias.append((round(x, 3), round(y, 3), bottom, top))

    def claim(self, plane, name, area):
        self.claims.append((plane, name, area))


def test_coordinates_snap_to_the_5_nm_grid():
    assert layout.nm(1.8667) == 1865
    assert layout.nm(0.51) == 510
    assert layout.nm(0.0024) == 0
    assert layout.nm(-0.0026) == -5


def test_abutted_pieces_must_agree_on_the_shared_stripe():
    with pytest.raises(ValueError, match="shares a stripe"):
        layout.mos_row(Recorder(), "pmos", 0, 0, 5, 0.13, [
            ("XA", 2, "qa", "out_p", "gn", "top"),
            ("XB", 2, "qb", "out_n", "gp", "top"),
        ], [])


def test_a_gap_lets_pieces_of_other_sources_meet():
    row = layout.mos_row(Recorder(), "pmos", 0, 0, 5, 0.13, [
        ("XA", 2, "qa", "out_p", "gn", "top"), 1.0,
        ("XB", 2, "qb", "out_n", "gp", "top"),
    ], [])
    assert [net for _, net in row["stripes"]] == ["qa", "out_p", "qa", "qb", "out_n", "qb"]
    # each outer stripe sits 0.15 um inside its diffusion, and the diffusions lie 1 um apart
    assert row["stripes"][3][0] - row["stripes"][2][0] == pytest.approx(0.15 + 1.0 + 0.15)


def test_bands_break_between_runs_unless_joined():
    pieces = [("XA", 2, "tail", "vss", "cms", "top"), ("XB", 2, "tail", "vgl", "vcmi", "top"),
              ("XA", 2, "tail", "vss", "cms", "top")]
    cell = Recorder()
    split = layout.mos_row(cell, "pmos", 0, 0, 5, 0.5, pieces, [("vss", 2, 3)])
    assert len(split["bands"]["vss"]) == 2
    assert len({(x, y) for x, y, bottom, top in cell.vias if bottom == "Metal1" and top == "Metal2"}) == 2
    joined = layout.mos_row(Recorder(), "pmos", 0, 0, 5, 0.5, pieces, [("vss+", 2, 3)])
    assert len(joined["bands"]["vss"]) == 1
    assert joined["bands"]["vss"][0][0] == pytest.approx(split["bands"]["vss"][0][0])
    assert joined["bands"]["vss"][0][2] == pytest.approx(split["bands"]["vss"][1][2])


def test_straps_merge_only_for_one_gate_on_one_side():
    same = layout.mos_row(Recorder(), "pmos", 0, 0, 5, 0.13, [
        ("XA", 2, "vdd", "echo_p", "ib", "bottom"), ("XB", 2, "vdd", "echo_n", "ib", "bottom"),
    ], [])
    assert len(same["gates"]["ib"]) == 1
    other = layout.mos_row(Recorder(), "pmos", 0, 0, 5, 0.13, [
        ("XA", 2, "qa", "out_p", "gn", "top"), ("XB", 2, "qa", "out_n", "gp", "top"),
    ], [])
    (gn,), (gp,) = other["gates"]["gn"], other["gates"]["gp"]
    # neighbouring straps of other gates keep the kit's 0.18 um poly space
    assert gp[0] - gn[2] == pytest.approx(0.18)


def test_a_split_device_needs_a_multiple_of_four_fingers(monkeypatch):
    assert layout.halves("XQa1") == layout.SIZES["XQa1"]["ng"] // 2
    monkeypatch.setitem(layout.SIZES, "XQa1", dict(w=130, l=0.13, ng=26))
    with pytest.raises(ValueError, match="multiple of 4"):
        layout.halves("XQa1")


def test_a_long_resistor_folds_into_equal_segments(monkeypatch):
    monkeypatch.setitem(layout.SIZES, "XRb", dict(w=1, l=140))
    cell = Recorder()
    first, last = layout.resistor(cell, "XRb", 0, 10, heads_up=True)
    (name, params, x, y, mirror), = cell.pcells
    assert (name, params["NumberOfSegments"], params["l"], mirror) == ("rppd", 4, "35.0u", True)
    assert first == pytest.approx((0.5, 10.28))
    assert last == pytest.approx((6.5, 10.28))


def test_an_odd_fold_ends_at_the_far_side(monkeypatch):
    monkeypatch.setitem(layout.SIZES, "XRgp", dict(w=1, l=40))
    first, last = layout.resistor(Recorder(), "XRgp", 0, 10, heads_up=True)
    assert first == pytest.approx((0.5, 10.28))
    assert last == pytest.approx((0.5, 10 - 40 - 0.28))


def test_a_resistor_folds_to_the_room_on_the_10_nm_grid(monkeypatch):
    monkeypatch.setitem(layout.SIZES, "XRx", dict(w=1, l=70))
    cell = Recorder()
    first, last = layout.resistor(cell, "XRx", 0, 10, heads_up=True, room=30)
    (name, params, x, y, mirror), = cell.pcells
    assert (params["NumberOfSegments"], params["l"]) == (3, "23.33u")
    # an odd fold ends at the bottom of its third segment
    assert last == pytest.approx((4.5, 10 - 23.33 - 0.28))
    (plane, device, area), = cell.claims
    assert area[1] < 10 - 23.33 - 0.28 and area[2] > 4.5


class Layout:
    def create_cell(self, name):
        return name


def test_a_device_that_lands_on_another_is_refused():
    cell = layout.Cell(Layout(), "corr_mult_core")
    cell.claim("front", "XMlp", (-50, -11, 50, -6))
    cell.claim("front", "ptap", (-50, -5, 50, -4))
    cell.claim("mim", "XCa", (-40, 0, -20, 20))
    cell.claim("front", "XRa", (-40, -3.5, -38, 25))
    with pytest.raises(ValueError, match="XRx lands on XMlp"):
        cell.claim("front", "XRx", (-36, -7, -34, 25))


def test_a_row_claims_its_gate_straps():
    cell = Recorder()
    layout.mos_row(cell, "pmos", 0, 0, 5, 0.13, [
        ("XA", 2, "qa", "out_p", "gn", "top"), ("XB", 2, "qa", "out_n", "gp", "top"),
    ], [])
    (plane, names, area), = cell.claims
    assert (plane, names) == ("front", "XA XB")
    assert area[1] == pytest.approx(0) and area[3] == pytest.approx(5.6)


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
