import pytest

from measure import pair_caps
from measure.pair_caps import NetlistError

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "pair_caps"


def figures(name):
    return pair_caps.pair_figures(pair_caps.net_totals((CASES / name).read_text(), "corr_mult_core"))


def test_known_netlist():
    known = figures("known.spice")
    # the 10 fF between echo_p and echo_n counts on both; the MIM and the cmfb's 1 pF on gp do not
    assert known["echo_p_ff"] == pytest.approx(50.0)
    assert known["echo_n_ff"] == pytest.approx(50.4)
    assert known["echo_mismatch_pct"] == pytest.approx(0.4 / 50.2 * 100)
    assert (known["gp_ff"], known["gn_ff"]) == pytest.approx((51.0, 51.0))
    assert known["gate_mismatch_pct"] == pytest.approx(0.0)
    assert (known["out_p_ff"], known["out_n_ff"]) == pytest.approx((100.0, 120.0))
    assert (known["qa_ff"], known["qb_ff"]) == pytest.approx((130.0, 120.0))
    assert known["quad_source_mismatch_pct"] == pytest.approx(8.0)
    assert known["worst_mismatch_pct"] == pytest.approx(20 / 110 * 100)


@pytest.mark.parametrize("first, second", [(100e-15, 120e-15), (120e-15, 100e-15)])
def test_unequal_pairs_in_both_orders(first, second):
    totals = {"echo_p": 50e-15, "echo_n": 50e-15, "gp": 64e-15, "gn": 62e-15,
              "out_p": first, "out_n": second, "qa": second, "qb": first}
    result = pair_caps.pair_figures(totals)
    assert result["out_mismatch_pct"] == pytest.approx(20 / 110 * 100)
    assert result["quad_source_mismatch_pct"] == pytest.approx(20 / 110 * 100)
    assert result["gate_mismatch_pct"] == pytest.approx(2 / 63 * 100)
    assert result["worst_mismatch_pct"] == pytest.approx(20 / 110 * 100)


@pytest.mark.parametrize("worst", ["echo", "gate", "out", "quad_source"])
def test_the_worst_is_whichever_pair_is_worst(worst):
    totals = {}
    for name, (positive, negative) in pair_caps.PAIRS.items():
        totals[positive] = 100e-15
        totals[negative] = 97e-15 if name == worst else 99e-15
    result = pair_caps.pair_figures(totals)
    assert result["worst_mismatch_pct"] == pytest.approx(3 / 98.5 * 100)


def test_a_missing_net_fails():
    with pytest.raises(NetlistError, match="no capacitance on gp"):
        figures("missing_gp.spice")


@pytest.mark.parametrize("name, message", [
    ("garbled.spice", "not a capacitance: 100fF"),
    ("truncated.spice", "unparsed capacitor: C4 gn"),
])
def test_a_garbled_netlist_fails(name, message):
    with pytest.raises(NetlistError, match=message):
        figures(name)


def test_a_netlist_without_the_cell_fails():
    with pytest.raises(NetlistError, match="no .subckt nokit_cell"):
        pair_caps.net_totals((CASES / "known.spice").read_text(), "nokit_cell")


def test_the_command_prints_figures_or_fails(capsys):
    pair_caps.main([str(CASES / "known.spice"), "corr_mult_core"])
    assert "worst_mismatch_pct = 18.18" in capsys.readouterr().out
    with pytest.raises(SystemExit, match="no capacitance on gp"):
        pair_caps.main([str(CASES / "missing_gp.spice"), "corr_mult_core"])
    with pytest.raises(SystemExit, match="No such file"):
        pair_caps.main([str(CASES / "absent.spice"), "corr_mult_core"])
