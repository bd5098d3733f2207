import math

import pytest

from conftest import ROOT
from measure import noise, noise_bench

CASES = ROOT / "tests/cases/noise"


def test_quad_gates_from_coupling_capacitors():
    assert noise_bench.quad_gates(CASES / "coupling.spice") == ("a_n6510_3614", "a_n5698_1020")


@pytest.mark.parametrize("name", ["coupling_one_side.spice", "missing.spice"])
def test_quad_gates_need_both_capacitors(name):
    with pytest.raises((noise_bench.BenchError, OSError)):
        noise_bench.quad_gates(CASES / name)


def kit_values(ratio, gamma):
    values = {"kit_temp_c": 27.0}
    unit = 4 * noise.BOLTZMANN * 300.15
    for port in noise_bench.KIT_FREQUENCY:
        values[f"kit_{port}_g"] = 1e-4
        values[f"kit_{port}_gm"] = 1e-3
        if port in ("nmos", "pmos"):
            values[f"kit_{port}_in2"] = gamma * unit * 1e-3
        else:
            values[f"kit_{port}_in2"] = ratio * unit * 1e-4
    return values


def test_kit_within_bounds():
    figures, failures = noise_bench.kit_figures(kit_values(1.0, 0.8))
    assert failures == []
    assert figures["kit_rppd_thermal_ratio"] == pytest.approx(1.0)
    assert figures["kit_nmos_gamma"] == pytest.approx(0.8)


@pytest.mark.parametrize("ratio, gamma", [(0.5, 0.8), (2.0, 0.8), (1.0, -0.8), (1.0, 8.0)])
def test_kit_out_of_bounds_fails(ratio, gamma):
    _, failures = noise_bench.kit_figures(kit_values(ratio, gamma))
    assert failures


def test_parse_figures():
    text = "kit_temp_c = 27\nnoise words\nsteer_ua = 47.1\n"
    assert noise_bench.parse_figures(text, ["kit_temp_c", "steer_ua"]) == {"kit_temp_c": 27.0, "steer_ua": 47.1}


@pytest.mark.parametrize("text", ["steer_ua = 47.1\n", "kit_temp_c = nan\nsteer_ua = 1\n", "kit_temp_c = 2x7\nsteer_ua = 1\n"])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(noise_bench.BenchError):
        noise_bench.parse_figures(text, ["kit_temp_c", "steer_ua"])


def test_decision_takes_the_worse_state_in_both_orders():
    strobe = {"comp_input_uv": 300.0, "direct_uv": 0.0}
    quiet, loud = {"burst_uv": 400.0}, {"burst_uv": 800.0}
    first = noise_bench.decision_figures(3.0, quiet, loud, strobe, 0.0)
    second = noise_bench.decision_figures(3.0, loud, quiet, strobe, 0.0)
    assert first == second
    # sqrt(800^2 + 300^2) = 854.4 uV, Q(3/0.8544) = 2.23e-4, and 1e-3 needs 3.090 sigma
    assert first["total_uv"] == pytest.approx(854.4, rel=1e-3)
    assert first["error_rate_log10"] == pytest.approx(math.log10(2.23e-4), abs=0.01)
    # one window of the louder state is 100 uV against 3 mV / 64 a pulse
    assert first["window_input_mvpp"] == pytest.approx(170 * 0.1 / (3 / 64), rel=1e-3)
    assert first["echo_for_rate_mvpp"] == pytest.approx(170 * 3.0902 * 0.8544 / 3, rel=1e-3)
    assert first["echo_for_rate_offset_mvpp"] == pytest.approx(170 * (10 + 3.0902 * 0.8544) / 3, rel=1e-3)


def test_source_noise_is_counted_once():
    strobe = {"comp_input_uv": 0.0, "direct_uv": 0.0}
    figures = noise_bench.decision_figures(100.0, {"burst_uv": 300.0}, {"burst_uv": 300.0}, strobe, 400.0)
    assert figures["total_uv"] == pytest.approx(500.0)
    assert figures["total_without_source_uv"] == pytest.approx(300.0)
