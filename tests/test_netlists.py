import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rsil", "rhigh", "cap_cmim", "cparasitic"}
PORTS = {
    "corr_bias": "vdd vss en ib_mult ib_ota ib_dac vcmi vcmo",
    "corr_mult": "vdd vss ib echo_p echo_n rep_p rep_n vcmi out_p out_n",
    "corr_mult_core": "vdd vss ib echo_p echo_n rep_p rep_n out_p out_n cms vgl",
    "corr_mult_cmfb": "vdd vss ib cms vcmi vgl",
    "corr_ota": "vdd vss ib inp inn outp outn vcmo",
    "corr_intg": "vdd vss ib in_p in_n win dump vcmi vcmo out_p out_n",
    "corr_dac": "vdd vss ib t5 t4 t3 t2 t1 t0 half outp outn",
    "corr_comp": "vdd vss ib clk inp inn q qb",
    "corr_top": "vdd vss en echo_p echo_n rep_p rep_n win dump strobe t5 t4 t3 t2 t1 t0 half cmp out_p out_n",
}


def cards(path):
    text = re.sub(r"\n\+", " ", path.read_text())
    return [line.split(";")[0].strip() for line in text.split("\n") if line.strip() and not line.lstrip().startswith("*")]


def instances(path):
    """(instance, cell) for each card inside a subcircuit."""
    found = []
    for card in cards(path):
        words = card.split()
        if words[0].startswith("."):
            continue
        cell = [word for word in words[1:] if "=" not in word][-1]
        found.append((words[0], cell))
    return found


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_ports(cell):
    definitions = [card.split()[1:] for card in cards(ROOT / f"circuits/{cell}.spice") if card.lower().startswith(".subckt")]
    assert [cell, *PORTS[cell].split()] in definitions


def foreign(path):
    """Cards that are simulator primitives or cells that are neither the kit's nor the macro's."""
    local = {card.split()[1] for card in cards(path) if card.lower().startswith(".subckt")}
    return [instance for instance, name in instances(path) if instance[0].lower() != "x"
            or not (name in KIT_DEVICES or name in PORTS or name in local or name.startswith("sg13g2_"))]


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_only_kit_devices_and_own_cells(cell):
    assert foreign(ROOT / f"circuits/{cell}.spice") == []


def test_primitives_and_foreign_cells_are_refused(tmp_path):
    planted = tmp_path / "planted.spice"
    planted.write_text(".subckt planted a b\nr1 a b 1k\nxm1 a b b b sg13_lv_nmos w=1u l=0.13u\n"
                       "xs1 a b ideal_switch\nxc1 a b cap_cmim w=5u l=5u\n.ends\n")
    assert foreign(planted) == ["r1", "xs1"]
